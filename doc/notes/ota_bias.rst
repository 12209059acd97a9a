CDS amplifier and bias
======================

The subtractor amplifier ``dg_cds_ota`` is a single-ended folded cascode with an nfet_01v8
input pair, pfet folding sources on ``vbp``, pfet cascodes on ``vcp``, nfet cascodes on
``vcn`` and a low-voltage cascode mirror at the bottom. ``dg_cds`` adds the autozero
transmission gate ``dg_cds_switch`` between ``out`` and ``x``, with two inverters that buffer
``az``. ``dg_bias`` is a constant-gm beta multiplier on res_high_po with a start-up circuit, and
its mirrors give the four amplifier biases and ``vbcol``.

Amplifier
---------

Sizes come from the gm/ID tables in ``build/gmid`` and were then set by simulation. The values
below are at tt (1.8 V, 27 C) in unity gain with ``x`` at 1.2 V.

============================ ================ ========= ======= ==========================
Device                       W/L (um)         Current   gm/ID   Reason
============================ ================ ========= ======= ==========================
XM0 tail                     3.6/4            4.9 uA    9       twice the reference
XM1, XM2 input pair          16/2 each        2.45 uA   22      offset, 32 um2 each
XM3, XM4 folding sources     20/4 each        5.6 uA    10      offset, 80 um2 each
XM5, XM6 pfet cascodes       16/1 each        3.2 uA    16      gain, swing
XM7, XM8 nfet cascodes       8/0.5 each       3.2 uA    21      swing
XM9, XM10 mirror             16/2 each        3.2 uA    20      offset, 32 um2 each, swing
TG in dg_cds_switch          0.84/0.15 each                     charge balance
============================ ================ ========= ======= ==========================

The amplifier draws 11.2 uA at tt, 8.9 uA at ss and 14.8 uA at ff. The matched devices are
separate instances. With the areas first planned (16, 28 and 9 um2) the offset sigma was
3.7 mV at tt, and the folding sources set most of it, then the mirror. The pair was doubled
in area, the folding sources were made three times larger at L = 4 so that they leave weak
inversion, the mirror went to 32 um2, and the folding current fell from 7.5 to 5.6 uA. The
offset sigma is now 1.5 mV, at the cost of 4 uA of the 15 uA planned and a higher unity-gain
frequency than the planned 5 MHz.

The autozero gate has equal nfet and pfet halves. A pfet four times wider released enough
charge to move ``out`` by -0.9 mV (tt) and -1.4 mV (ff) with 0.5 pF of feedback. With equal
halves the step is 0.02 to 0.14 mV.

Bias
----

============== ========================================== ======================
Branch         Devices                                    Current at tt
============== ========================================== ======================
core           XMP1, XMP2 (8.66/4), XMN1 (2/4), XMN2      2.57 uA each
               (8/4) and XR1 (w 0.35, l 38, 39 kohm)
column gate    XMP3 (17.32/4) into XMC, nfet_01v8 2/8     4.97 uA
vcn            XMP4 into XMNT (4/0.5) over XR2 (120 kohm) 1.4 uA
vcp            XMN3 under XMPT (8/1) below XR3 (220 kohm) 1.1 uA
start-up       XMS3, XMS4 (0.42/20 each) into XMS2        0.27 uA
============== ========================================== ======================

The bias draws about 13 uA at tt, slightly above the 5 to 10 uA planned, because the column
gate needs its own 5 uA branch. ``vbcol`` is the gate of a diode-connected copy of the
column sink (nfet_01v8, W = 40, L = 8), so the column sink device must be exactly that device
with its source on vss. The figures of this note were taken with a W 2 / L 8 copy and sink,
before the sink was widened for its saturation voltage. A constant-gm reference holds gm, not
current, so the column current moves with the corner. With the column at
5 uA, the amplifier and the bias, the channel draws about 29 uA at tt (52 uW).

The cascode gates are set by replicas. XMNT copies the nfet cascode at its current density
and XR2 adds about 0.16 V under it, which puts the drain of the mirror at 0.18 V. XMPT and
XR3 do the same for the folding sources, whose drains sit 0.23 V below ``vdd``.

The start-up pulls the pfet gates (``vbp``) to vss through XMS1 while ``vbn`` is low. XMS2
holds ``sense`` low once the loop runs, so XMS1 carries under 4 pA in the live state at every
corner. A first version bridged ``vbp`` to ``vbn`` instead. At ss and -20 C with the 100 us
ramp, the bridge held both gates near 0.6 V with 0.1 uA in the core, a third operating
point. The start-up testbench caught it (``t_start_us = 1000``), and pulling ``vbp`` to vss
removed it.

Results
-------

Every figure below comes from ``signoff sim`` of the named testbench from the project root,
on the schematic, with the mirror at 8/4, the column copy at W 2 / L 8 and the read gates of
dg_sh at W 0.84 / L 0.15, as the amplifier was first designed. The offset sigma comes from
``ota_open`` with ``--samples 30``. The mirror was later made 16/2 so that out stays linear
down to 0.27 V at ff, and the read gates were widened. The whole sign-off run on the final
netlists gives a least phase margin of 71.2 deg (ss) and an output offset sigma of 1.97 mV
(30 samples at tt); the README holds those figures.

======================================= ======= ======= ======= ========================
Figure                                  tt      ss      ff      Bench
======================================= ======= ======= ======= ========================
phase margin, least (deg)               67.9    68.2    66.2    ``stab`` (pm_deg)
phase margin, autozero (deg)            67.9    68.2    66.2    ``stab``
phase margin, read (deg)                75.4    75.0    75.2    ``stab``
unity-gain frequency, autozero (MHz)    7.44    6.24    9.20    ``stab``
unity-gain frequency, read (MHz)        5.16    4.46    6.15    ``stab``
start-up time (us)                      0.82    0.88    0.72    ``startup``
open-loop gain (dB)                     71.6    71.6    70.1    ``ota_open``
unity-gain frequency into 1 pF (MHz)    7.87    6.61    9.66    ``ota_open``
output range, gain above 60 dB (V)      0.30 to 0.25 to 0.37 to ``ota_open``
                                        1.43    1.39    1.43
slew rate, falling (V/us)               3.54    2.63    5.00    ``ota_open``
0.1 % settling of a 0.8 V step (us)     0.46    0.59    0.35    ``ota_open``
offset sigma, 30 samples (mV)           1.48                    ``ota_open``
======================================= ======= ======= ======= ========================

The settling and slew figures are from the ``ota_open`` subtractor copy (0.5 pF input and
feedback capacitors, 1 pF load), not from the whole channel. The output range above 40 dB
of gain reaches 0.18 to 1.46 V at ss.

Testbenches
-----------

``stab`` breaks the loop at ``x`` with a 1 GH inductor and drives it through a 1 F capacitor,
and takes the loop gain as ``-v(x)/v(inn)``. The autozero copy closes the loop through
``dg_cds_switch``, and the read copy through ``dg_sh`` with ``rd_h`` asserted. Both load
``out`` with 1 pF of cap_mim_m3_1 and a ``dg_sh`` bank. Note that the break removes the
amplifier's own gate from ``x``, so a replica input stage restores it. The resistance of the
read gates follows the levels of the stack, so the read loop is built 13 times, with ``out``
held at 0.3 to 1.5 V in steps of 0.1 V. In each read copy two 1 Gohm resistors, one from
``x`` to ``out`` and one from ``x`` to a level source, hold ``x`` at its autozero level and
``out`` at the chosen level, far below the loop's band. A third holds node m at 0.35 V, the
top of its settled level in the frame's reads. Every copy takes its references through its
own source resistance, because copies that shared their reference nets moved each other's
margins by 3 degrees. ``pm_deg`` is the least margin of the autozero copy and of every read
copy, each of which is printed apart. The testbench includes ``cells/dg_cds.sp`` itself
because it instantiates the amplifier and the switch apart, not ``dg_cds``.

``settle`` drives the channel from a table of controls in ``bench/settle_controls.txt``,
played by an XSPICE digital source through the sequencer's bridges and 1 kohm source
resistance, because the sequencer's read lengths are fixed in its RTL. The table follows the
sequencer's order and spacing, except that the first frame holds ``rd_h`` and the second
holds ``rd_l`` for 4.5 us. The first frame reads a 33 ke- packet, the largest HG step that
stays linear, and the second an 850 ke- packet, near the LG full scale at code 16.
``dualgain.settle`` takes the final value 4.4 us after each held read switch closes, and the
time after which ``out`` stays within 0.1 % of the step around it. It prints both reads, the
worse as ``t_settle_us``, and the peaks of ``x`` and node m in the HG read. Piecewise-linear
sources with edges on the 100 ns grid stopped the transient at 5.65 us with a timestep too
small at tt, so the table is played by the digital source.

``startup`` ramps three copies of the bias with its loads (``dg_cds`` in unity gain and the
column sink): one in 1 us, one in 100 us and one at a steady supply. The steady copy, forced
live by nodesets, gives the reference currents. For each ramp the testbench reads the
reference branch (a replica of the core pfet), the amplifier tail (a replica), the whole
amplifier supply and the column sink, and prints the latest time after the ramp at which any
current is outside 2 % of its final value. A final current more than 5 % from the live one,
or a current that cannot be checked, prints ``t_start_us = 1000``. With XMS1 removed from a
scratch copy of the bias, the testbench printed 1000 at tt, ss and ff. At tt and ss the dead
currents (1 to 260 pA) settled within 0.7 us of the ramp, so a check against their own final
values alone would have passed there. The testbench integrates with gear, because
trapezoidal ringing on its probe sources alone exceeded the 2 % band at ss.

Open items
----------

- The amplifier draws 11.2 uA at tt instead of 15 uA, and its unity-gain frequency is about
  8 MHz into 1 pF instead of 5 MHz, as a result of the offset changes above.
- The output range above 60 dB of gain reaches 1.39 V at ss, short of 1.45 V. It covers the
  reads, which stay below the autozero level plus a few tens of mV.
- At ff the range above 60 dB of gain starts at 0.37 V (0.26 V above 40 dB).
- Recovery after a clipped read with ``x`` near 2.0 V was not simulated here.
