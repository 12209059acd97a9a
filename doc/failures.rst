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

Storage node above vdd between the HG samples at ff
---------------------------------------------------

In a dark frame at ff, 85 C and 1.89 V, SN sat at 1.97 V after the HDR gate opened and at
2.08 V while tx was high, and it fell 7.9 mV between the end of the HG reset sample and the
end of the HG signal sample, about 256 e- (scratch dark-frame deck on the schematic). An
operating point of the pixel with SN swept above vdd showed 68 pA leaving SN at 2.07 V,
about 60 % through the forward-biased drain junctions of the reset pfet and the gate's pfet
and the rest through their channels in weak inversion. The shot noise of that charge, about
16 e-, was missing from the noise estimate, whose .noise deck held SN at 1.65 V. An nfet gate
on SN with its channel on hdrt (XMK) now takes about 0.8 fC from SN as the HDR gate opens,
so SN sits about 50 mV under vdd during the HG phase at every corner and 18 e- move at ff
(16 e- at tt and 15 e- at ss). The noise estimate now holds SN at the level that the frame
has and adds the shot noise of the charge that moved (``noise`` at ff, schematic).

Extracted storage node over its budget
--------------------------------------

The first drawn dg_pixel gave 7.64 fF of C_SN against 5.91 fF on the schematic at tt
(``core_sn``), because about 2 fF of SN wiring ran across the follower's well ring, through
separate drains and a long strap from a 2 by 2 via array on the MIM. The SN devices now share
one deep n-well with the reset pfet and the gate's pfet on one diffusion, so SN is one short
li line, and the MIM of SN has one via. With the kick-down gate added the extracted C_SN was
still 6.85 fF at tt and 7.86 fF at ss, above the 7 fF of the c_sn row. The MIM of SN is now
the smallest cap_mim_m3_1 (W = L = 1 um), which gives 5.95, 6.78 and 5.27 fF at tt, ss and
ff on the extracted layout.

Hold capacitors open in LVS and loaded by false parasitics
----------------------------------------------------------

The first hold array left its 16 top plates open against 8 nets in LVS, because a via4 sat
directly on the MIM's via3 cuts and Magic does not join that stack. The via4 now lands on a
met4 pad beside the cuts. With met4 over the whole capm, Magic also extracted 24 fF from top
to bottom plate on each 0.5 pF capacitor and 0.8 fF across trim bit 4, because it takes met4
over capm as met4 over met3. Every MIM top plate is now reached through a small contact pad.
The top-plate tracks moved from met5 at 1.6 um spacing to met4 at 2.6 um, which brought each
top plate's parasitic from about 12 fF to 6.8 to 7.1 fF (``signoff extract`` and
``core_hold`` on the extracted array).

Passive cells with a floating substrate
---------------------------------------

The first extracted dg_trim_caps and dg_sh_caps had no tap, so Magic returned every
parasitic to the substrate against an internal net, untied_substrate, which floated in the
channel. It joined all the plates of each array through 2 to 7 fF each. Both cells now have
a p-tap strip along their foot on a vss port, and the channel ties it to vss.

Hold capacitors coupled through their routing channel
-----------------------------------------------------

With the drawn hold array the first frame after power-up read a dark LG difference of
4.6 mV against 0.45 mV on the schematic, and the trim measured a gain ratio of 25 to 33 at
code 16 at every crossing. The plates of the four capacitors start at arbitrary levels
(about 0.73 V) and the LG and HG signal plates then swing by about 0.5 V to the column in
the first frame. The extracted array coupled those swings into the held reset pairs through
1.9 fF between the lr and ls top-plate tracks, 2.0 to 2.3 fF between neighbouring
bottom-plate tracks and more through the stubs. The tracks are now separated by vss lines
on met3 and met4, which brings the track couplings under 1.5 fF and the first-frame error to
1.3 mV (scratch gain testbench at tt, extracted). The rest is between neighbouring columns
of the array. The trim procedure then ran a dark frame before its two flat fields, because
its fields of 5 and 25 ke- give LG differences of only 6 and 30 mV. Since the plate precharge
the first frame reads like every other, and the trim runs no dark frame.

Gain ratio moved by the drawn HDR node
--------------------------------------

With the core drawn the chain testbench gave a ratio of 23.9 at code 16 and tt against 21.2
on the schematic, and the trim could not reach 20 even at code 0. The drawn hdr net carries
about 15 fF that the schematic lacked (the met4 top-plate bus and the MIM top plates over
the substrate, the drawn gate junctions, and the idle trim plates' own parasitics), and the
lower HG reset level that the kick-down gate gives raised the HG gain against the LG gain by
about 6 %. C_HDR0 is now 29.6 fF (W = L = 3.7 um), which keeps 525 ke- of full scale at ff,
1.71 V and MIM low, and the MIM of SN went back up to W = L = 1.1 um (6.4 fF of C_SN at
tt). The trim procedure then measures 20.7 at code 16 and tt (scratch gain testbench,
extracted).

Column sink out of saturation at ff
-----------------------------------

The sink testbench gave 0.140 V of 2 ID/gm at ff and 85 C for the W 40 / L 8 sink, over the
0.12 V that keeps the follower linear, because res_high_po at its low corner lets the bias
deliver 6.5 uA. The sink and its copy in dg_bias are now W 100 / L 8, which gives 0.115 V at
ff and 0.083 V at ss (``sink`` at each corner).

Read loop ringing with out near 1 V at ss
-----------------------------------------

With the read loop broken at thirteen output levels the stability testbench gave 30.8 deg of
phase margin at ss with out at 1.0 V, and a 9 ke- HG read at ss and -20 C rang for 1.4 us.
A DC sweep of one read gate at ss, -20 C and 1.71 V showed 755 kohm at 1.0 V: the nfet is
under threshold there and the standard pfet, whose body sits at vdd, has its threshold lifted
to about 1 V. A 1 pF load on out only brought the margin to 43 deg. The read gates' pfet is
now pfet_01v8_lvt at L = 0.5 um, which leaves at most 10 kohm over the whole range at ss and
leaks under 1 pA at ff with 0.3 V across it, and the least margin at ss is 71.4 deg in the
autozero phase, with every read level near 80 deg (``stab`` at ss and ff).

Autozero loop margin lost to a larger input pair
------------------------------------------------

The first larger amplifier (pair W 32 / L 4, folding sources L 8) gave 33.9, 27.0 and 38.9 deg
of phase margin in the autozero loop at tt, ss and ff (``stab --schematic``), because the
pair put about 0.6 pF on x behind the autozero gate while its higher gm raised the unity-gain
frequency. The pair is now W 32 / L 2, 2.3 pF of MIM on out holds the crossover at 4 to 6 MHz
and the autozero gate's halves are W 2, which gives 67.9, 65.6 and 69.4 deg. L 8 folding
sources that copied the L 4 reference at the plain W/L ratio also starved the cascode branch
to 1.2 uA, so their width was set by simulation (W 65.5, 8.4 uA at tt).

Floating dummy plates and the operating point
---------------------------------------------

With the first drawn hold array, whose dummies had their plates shorted and otherwise
floating, every operating point of a deck with dg_sh_caps hit a singular matrix on the
dummies' nets. The stability testbench then measured nothing, and the noise estimate's
.noise decks ran on a failed operating point and printed 2.7 e- of column noise and 81 e-
moved on SN at tt. The dummies are now tied to vss through a met3 ring on their ledges, and
the same testbench gives 13.6 e- of column noise and 15.8 e- moved (``noise`` at tt).

Breakpoints on the sequencer's grid
-----------------------------------

Piecewise-linear control sources with their edges on the 100 ns grid stopped ngspice with
"timestep too small" at 5.65 us in the first reworked settling testbench. The settling
testbench now plays its control table through digital sources and bridges with the
sequencer's edges.

LG read after a clipped HG read at ss
-------------------------------------

The first whole sign-off with the larger amplifier gave an LG full scale of 0 ke- at ss (the
check frame at 50 % fell 20 % off the line), an LG INL of 9.1 % and a chain ratio of 25.8,
all at ss. In every frame whose HG read clips, out sits near 0.3 V when the second az
starts, and the amplifier, with 2.3 pF on out, slews back at about 1.6 V/us at ss and
-20 C. After the 0.6 us of the second az it had reached 1.14 V, so the LG read started from
an X0 62 mV low (scratch three-frame deck at ss, 36, 108 and 180 ke- at code 0). The second
az now lasts 1.0 us and each read 1.2 us, within the same 5 us read step, and the same deck
gives X0 at 1.1999 V before each LG read and LG outputs of 17, 108 and 200 mV.

Charge of the trim steps from stored time points
------------------------------------------------

The crossing run at tt with high MIM showed a trim step of 1.92 % of 114 fF next to one of
0.41 %, while the AC testbench of the drawn bank held every step within 0.88 to 1.19 % of
code 16. The trim-step testbench integrated the hdr source's current over the stored time
points after the run, and the rectangular current of each 20 ns edge has its corners
between points, so up to 4 % of the charge was lost, by an amount that changed from code to
code (74.9 fF at code 0 against 78.2 fF with a 0.5 ns step limit). The testbench now counts
the charge on a 1 pF integrator with a 1 Gohm leak, which gives 78.2 fF with the original
step limit, and every step at the four crossings and three corners lies within 0.79 to
1.22 % (``trimsteps``).

Trim pick from the LG capacitance alone
---------------------------------------

A trim that picked its code from the ratio at code 16 scaled by C_LG(code) / C_LG(16) chose
code 10 at tt, 0.68 % off 20, where code 11 gives 0.37 %. The measured ratio moves about 8 %
more per code than C_LG predicts (19.864 at code 10 and 20.074 at code 11 against 19.959 and
20.154 predicted from 21.155 at code 16), because the LG read carries a share of the HG pair
(the cross share of the channel model), which does not scale with C_LG. The trim now verifies the first pick and fits the inverse ratio as a / C_LG + b
through both ratios, which predicted the ratio at code 11 within 0.002 %, and keeps the code
nearest 20 (``trim`` at tt).

Cross share between the read pairs
----------------------------------

The first model testbench gave cg_err_pct of 1.01 % at tt and 1.36 % at ss, with an HG CDS
gain of 0.9845. Its subtraction deck stepped the LG pair by 0.5 V in the same cycle as a
10 ke- HG step, and the LG sample's swing disturbs the held HG pair. The deck now runs three
cycles (no signal, an HG step alone, an LG step alone), and the model carries a cross share,
Vout = X0 - g (V_R - V_S) + c (V_R' - V_S') + e, with c of 0.27 % (HG) and 0.72 % (LG) at tt
and 1.46 % (LG) at ss. cg_err_pct is then 0.03 % at tt (``model``).

Trim capacitance of each code in the model testbench
----------------------------------------------------

The model's first trim deck read the HDR capacitance of each code with a scatter of about
1 fF, one step at 0.23 fF, because it integrated the hdr source's current over 20 ns edges
with a 5 ns step limit, the same loss as in the trim-step testbench. A finer step limit
first hid it. The model's deck, the trim-step testbench and the trim's LG capacitance deck
now share one code counter with the charge integrator (``bench/code_steps.inc``), and the fit
of a base and five bit weights lies within 0.11 fF (``model`` at tt).

HG knee of the model records
----------------------------

Once the cross share was in the model, the HG transfer record failed with "output still
moves at the end of the sweep", because the HG read keeps following the LG signal past the
knee. The record now puts the knee where the slope falls below 10 % of its start
(``make model-records``).


Charge of the m-side read gate
------------------------------

Once the x-side read gate closed during autozero, the dark output of the first frame read
-13.5 mV (HG) and -14.0 mV (LG) at tt on a channel whose held samples differed by 0.4 mV
(``memory`` at tt, extracted core). Node m floats when the read starts, so the channel charge
that the m-side gate draws from it stays there: a charge balance of the two bottom plates
gave +6.6 fC, which the read turns into -6.6 fC / 0.5 pF at out. Each bottom plate of a read
pair now carries a half-size dummy of both halves of that gate, switched the other way, and
the dark outputs are -0.5 and +0.4 mV at tt, -1.9 and -0.8 mV at ss and +0.8 and -0.1 mV at
ff (``memory``, extracted core, vref 1.2 V).

Transfer lag taken for frame memory
-----------------------------------

With both precharges in the sequence, a dark frame after a 520 ke- frame still read 25.8 e-
higher at HG than the first dark frame (``memory`` at tt). The HG transfer clips, and the
second transfer pulse of 0.5 us moved the other 480 ke- with the photodiode model's 50 ns time
constant, so about 22 e- stayed behind and moved into the next frame's HG read. The second
pulse now lasts 0.7 us, which leaves under 1 e-, and the same deck gives 0.6 e- at tt
(0.7 e- at ss, 0.5 e- at ff). A photodiode with a slower transfer needs a longer second pulse
in proportion.

Supply steps through the read switches
--------------------------------------

A 20 mV step on vdd 0.1 us into a read moved out by 5.9 mV (tt) and 6.8 mV (ff) on the
signed-off channel, of which 3.2 and 3.7 mV were the step's own share (``supply``, the rest
was the first frame after power-up). Every device whose gate or well sits on vdd and whose
channel or junction sits on a floating node of the read stack adds charge to that node when
vdd steps. Moving each path onto a clean copy of vdd in a scratch netlist split the 3.2 mV at
tt into the x-side read gate (1.08 mV), the reset plates' W 20 sampling pfets (0.85 mV), the
amplifier, whose folding nodes follow vdd and reach x through the input pair's gate-drain
overlap (0.67 mV), the m-side read gate (0.45 mV) and the rest (0.09 mV). The x-side gate is
now a pfet alone in an n-well on x with a driver that runs from x, the reset plates' sampling
pfets are lvt and W 2, and the amplifier has input cascodes. That gave 0.74 mV (tt), 0.71 mV
(ss) and 0.84 mV (ff) on a channel with vref at 1.2 V and without the m-side dummies.

On the whole channel, with vref at 1.3 V and the dummies, the same deck gave 1.27, 1.25 and
1.40 mV. The dummy pfets' wells on vdd gave 0.17 mV of it, and raising vref from 1.2 to 1.3 V
about 0.3 mV (scratch runs at tt). With the amplifier and bias on a clean supply 0.66 mV were
left in the switches. Putting the m-side pfet and the dummy pfets in wells on their own plates
made it worse (1.76 mV at tt) and moved the dark level to -12.4 mV at ss, because the wells
load node m. The m-side gate, its dummies and their driver now run from vdd through a
low-pass of about 7 us in dg_sh, and the out-side gate, which sits on the amplifier's output,
has its own driver on vdd. With 1 Mohm and 6.8 pF the filtered level sat about 25 mV under vdd
and fell by about 22 mV at each read, and the LG slope above the HG clip rose against the one
below it by 0.44 % at tt and 0.54 % at ff, against 0.23 % without the filter (scratch runs and
``trim``). The kink grows by about 0.005 % for each mV that the gates lose. With 330 kohm and
20 pF of gate the same runs give 0.28 % (tt), 0.31 % (ss) and 0.35 % (ff), and the supply
step moves out by 0.66 mV (tt) and 0.73 mV (ff) (``supply``, ``trim``).

SN read on a switching edge
---------------------------

After the supply fix the noise testbench printed 204 e- moved on SN between the HG samples of
a dark frame at ff. It read SN as the top-plate switches opened, and the reset plates' gate
now differs from the signal plates', so each kicks the column and, through the follower, SN
by a different amount (4 and 14 mV at ff) without moving charge onto SN. SN is now read as the
bottom-plate switch opens, one tick earlier, which gives 56.7 e- at ff and 48.3 e- at tt
(``noise``). That is still over the 50 e- of ``sn_charge`` at ff, against 18 e- on the signed-off
channel. A kick-down gate of L 0.25 instead of 0.15, which holds SN 155 mV under vdd at ff,
gave 52.4 e- (scratch copy of the project), and raised C_SN at ss to 7.46 fF against the 7.5 fF
of ``c_sn``, so it was not kept. The row stands on the pending list.

LG full scale lost at ff and 1.71 V
-----------------------------------

The first whole sign-off of the repaired read path gave an LG full scale of 471 ke- at ff and
1.71 V against 500 ke-, because the LG output at code 0 fell 2.09 % of full scale under the
line at the transfer limit (540 ke-), and lg_top printed -1.83 %. It had been -0.56 % on the
signed-off channel. With vref at 1.3 V, x rises to about 1.67 V during the largest LG reads,
and the gate of the new input cascodes, which sits about 0.8 V above the tail, then runs out
of headroom at 1.71 V, so the pair loses its gain until x comes back. Holding the x-side
gate's off level at the filtered supply instead of x gave -1.54 %, vref at 1.25 V -0.97 %,
and vref at 1.2 V -0.58 % but -0.98 % at 1.89 V. vref is now 1.22 V, which gives -0.70 % at
1.71 V and -0.80 % at 1.89 V (scratch runs of the full-scale check frames, extracted core).
