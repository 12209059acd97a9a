Design failures
===============

Each entry gives what failed, its cause and its fix, with the run that showed it. All runs
are on the schematic.

Column sink mirrored to the wrong device
----------------------------------------

The first whole-channel frames at tt gave an HG gain of 13.7 uV/e- against 23 uV/e- a run
before, and the 400 ke- HG read clipped at 0.42 V. The bias block fed vbcol from a diode
copy of a W 2 / L 8 sink, while the column sink had been widened to W 40 / L 8 to meet its
0.12 V saturation limit, so the column carried about 100 uA. The diode copy in dg_bias is now
the same W 40 / L 8 device fed with 5 uA (chain at tt, ``signoff sim signoff/dualgain.toml
chain --corner tt``).

LG output bent near full scale
------------------------------

At tt and 1.71 V the full-scale testbench found 616 ke- moved, but the check frame at 100 %
of that charge fell 1.48 % of full scale below the line through 5 and 50 %. With its body on
vss the lvt follower needed 0.67 V of VGS at SN 0.8 V, so the column fell to 0.13 V and the
sink left saturation. The follower's body is now tied to its source (a p-well on deep n-well),
and the same run gives 614 ke- with the check frame 0.31 % off the line.

Trim bank with a floating plate parasitic
-----------------------------------------

A plain binary bank with floating inactive plates steps by C^2/(C+Cp), so with about 1 fF of
switch and wire parasitic on each plate the step from code 15 to 16 is 2.8 % of 114 fF. Each
bit now swaps a square capacitor for a strip of equal perimeter, each with its own switch and
holder, so the idle plate's parasitic is present in both states and the step is the MIM area
capacitance times the area difference. ``trimsteps`` gives steps from 0.97 to 1.06 % at tt.

Storage node pushed above vdd at ff and 85 C
--------------------------------------------

A dark frame at ff gave an HG output of 43 mV. When hdr was released, the hole charge of the
HDR gate's pfet and the overlap of the reset pfet lifted SN to 2.04 V, 150 mV above vdd, so
the reset pfet conducted backwards and SN fell by 35 mV between the two HG samples. At L 0.15
the same pfets also leaked 0.75 nA into SN. The reset and HDR gate devices are now L 0.5, and
the pull-ups of their drivers are long (W 0.42 / L 4), so the gates turn off over a few ns
while the channel charge shares between SN, HDR and vdd. SN then peaks at 1.96 V and the dark
HG output is 12.5 mV (frame at ff, dark packet).

LG output bent near full scale at ff
------------------------------------

At ff, 85 C and 1.71 V the 100 % check frame sat 2.1 % of full scale below the line through
5 and 50 %, while the samples on the hold capacitors were linear within 0.3 %. Node m of the
read stack lost charge that depended on the signal, because the L 0.15 switches around it
leak at 85 C once m and x rise during a bright read. The switches of dg_sh are now L 0.35,
and the check frame is 0.56 % off the line (``signoff sim signoff/dualgain.toml lgfs --corner
ff``).

Sampling gate too weak at ss, -20 C and 1.71 V
----------------------------------------------

The first whole sign-off run gave a held gain ratio of 8.7 instead of 20 at ss, -20 C and
1.71 V, and an LG INL of 1.8 % at ss. The column sits near 1 V at the reset levels, where a
standard nfet with its body effect is off and a standard pfet has about 0.1 V of overdrive at
that corner, so the hold capacitor's top plate settled with a time constant of about 0.2 us
and was still tens of mV away when the bottom plate opened. The sequencer now closes the two signal
samples at the start of their step, so they track through the transfer pulse, and the sampling
gate of dg_sh is a separate gate of W 10 and 20 at L 0.35. An lvt gate of W 4 and 8 settled in
time at ss but leaked into the read stack at ff and 85 C, where the full-scale check frame fell
9.9 % off the line, so it was not kept. With the wide standard gate the held ratio at ss is
within 0.5 % and the ff check frame is 0.45 % off the line (``trim`` at ss and ``lgfs`` at ff).

CDS loop ringing through the read gates at ss
---------------------------------------------

The LG INL at ss came out at 0.995 % of full scale, set by one frame (175 ke-) whose LG output
was 6.5 mV low while the held samples were on the line. In that frame out settled near 1.0 V,
where both halves of the L 0.35 read gates are weak at ss, -20 C and 1.71 V. Their resistance
in series with the hold capacitors left the read loop ringing at valid_l with 50 mV between
out and the top plate it drives. A run with a 5 ns maximum step gave the same figure, so the
ringing is in the circuit and not in the integration. The read gates are now W 2.5 and 5.
