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
XM0 tail                     7.2/4            10.6 uA   9       four times the reference
XM1, XM2 input pair          32/2 each        5.3 uA    22      offset, 64 um2 each
XM3, XM4 folding sources     65.5/8 each      8.4 uA    10      offset, 524 um2 each
XM5, XM6 pfet cascodes       16/1 each        3.1 uA    16      gain, swing
XM7, XM8 nfet cascodes       8/0.5 each       3.1 uA    21      swing
XM9, XM10 mirror             24/3 each        3.1 uA    21      offset, 72 um2 each, swing
XCc compensation             MIM 34 x 34      2.3 pF            phase margin
TG in dg_cds_switch          2/0.15 each                        charge balance, pole on x
============================ ================ ========= ======= ==========================

The amplifier draws 16.9 uA at tt, 13.8 uA at ss and 21.8 uA at ff. The matched devices are
separate instances. With the areas first planned (16, 28 and 9 um2) the offset sigma was
3.7 mV at tt, and the folding sources set most of it, then the mirror. A first resize (pair
16/2, folding sources 20/4, mirror 16/2, tail 3.6/4) brought it to 1.5 mV, with the three
pairs of devices adding about equally (0.84, 0.95 and 1.04 mV input-referred), because the
folding sources and the mirror had as much gm as the pair. These shares come from a scratch
ngspice deck at tt that steps a source in series with each gate and weights each shift of
``out`` by the kit's threshold mismatch for that device, which is the only mismatch that the
kit's models draw.

The present sizes raise the pair's gm rather than only the areas. The tail carries twice its
former current, so the folding sources and the mirror reach the input through 0.75 and 0.58
of their offset. The folding sources went to L 8, which halves their offset at the same
current, and the mirror to 72 um2. Each pair of devices now adds 0.59 (pair), 0.27 (folding
sources) and 0.32 mV (mirror), 0.73 mV in all. Two things limit it. A larger pair puts its
gate on ``x`` and costs phase margin in the autozero loop (a 32/4 pair left 27 deg at ss),
and a larger mirror brings its pole near the loop's band. The higher gm alone would have
raised the unity-gain frequency towards those poles, so ``XCc`` (2.3 pF on ``out``) brings
it back to 4 to 6 MHz. The cascodes keep their former current and sizes, so the replicas in
``dg_bias`` still match their current density.

Note that the folding sources (L 8) copy a reference at L 4, so their current relative to
the tail moves with the corner. The cascode branch carries 3.1 uA at tt, 2.4 uA at ss and
4.3 uA at ff.

The autozero gate has equal nfet and pfet halves. A pfet four times wider released enough
charge to move ``out`` by -0.9 mV (tt) and -1.4 mV (ff) with 0.5 pF of feedback. With equal
halves of 0.84 um the step was 0.02 to 0.14 mV. The halves are now 2 um wide, which gives the
autozero loop 3 deg more phase margin with the larger pair on ``x``.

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
on the schematic of the amplifier with the sizes above. ``stab`` was run with
``--schematic``, so ``dg_sh_caps`` is its schematic there, because at that time the extracted
capacitor array had floating dummy plates and no operating point (its dummies are now tied to
vss, and the whole sign-off runs ``stab`` on the extracted array). The offset sigma comes from ``offset`` with
``--samples 30`` on the extracted core, as X0 minus ``vref`` (``x0_offset_mv``).

======================================= ======= ======= ======= ========================
Figure                                  tt      ss      ff      Bench
======================================= ======= ======= ======= ========================
phase margin, least (deg)               67.9    65.6    69.4    ``stab`` (pm_deg)
phase margin, autozero (deg)            67.9    65.6    69.4    ``stab``
phase margin, read (deg)                77.2    73.4    79.3    ``stab``
unity-gain frequency, autozero (MHz)    4.76    4.08    5.74    ``stab``
unity-gain frequency, read (MHz)        2.41    2.18    2.71    ``stab``
start-up time (us)                      2.29    2.34    2.11    ``startup``
open-loop gain (dB)                     78.2    77.0    78.5    ``ota_open``
unity-gain frequency into 1 pF (MHz)    5.04    4.30    6.11    ``ota_open``
output range, gain above 60 dB (V)      0.24 to 0.21 to 0.28 to ``ota_open``
                                        1.44    1.41    1.45
slew rate, falling (V/us)               1.71    1.17    2.65    ``ota_open``
0.1 % settling of a 0.8 V step (us)     0.72    0.94    0.54    ``ota_open``
X0 offset sigma, 30 samples (mV)        0.77                    ``offset``
======================================= ======= ======= ======= ========================

The settling and slew figures are from the ``ota_open`` subtractor copy (0.5 pF input and
feedback capacitors, 1 pF load), not from the whole channel. In the whole channel the HG
read settles to 0.1 % in 0.71 us at ss and -20 C and 0.70 us at ss and 85 C (``settle``). The
start-up is slower than with the former sizes (0.7 to 0.9 us), because ``vbp`` now drives
the gates of the L 8 folding sources and ``out`` carries ``XCc``.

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

- At ff the range above 60 dB of gain starts at 0.28 V.
- Recovery after a clipped read with ``x`` near 2.0 V was not simulated here.
- ``stab`` does not run with the extracted ``dg_sh_caps``, so its margins are from the
  schematic of the capacitor array.
