Photodiode model, column sink and trim bank
===========================================

This note covers the gm/ID tables, the photodiode bench model with its testbench, the column
current sink (``dg_colbias``) and the HDR trim bank (``dg_trim``). Every figure below comes
from ``signoff sim`` with a working configuration that lists ``dg_colbias`` and ``dg_trim``
and the testbenches ``pdtb`` and ``trimsteps``, run from the project root at each corner
(``--corner tt``, ``ss``, ``ff``). The sink was checked the same way with a small
operating-point deck that is not part of the repository. Runs marked as
scratch were plain ngspice runs outside the repository, with the kit's models included as
signoff's own run decks include them.

gm/ID tables
------------

``make gmid`` runs ``python3 -m dualgain.gmid``. It simulates nfet_01v8, pfet_01v8 and
nfet_01v8_lvt at L = 0.15, 0.5, 1, 2, 4 and 8 um and W = 2 um, at tt 27 C, ss -20 C and
ff 85 C, with VDS = 0.9 V and VSB = 0. There is one ngspice run per device and corner, one
after the other, each with one thread. Each length gets its own file
``build/gmid/DEVICE_L_CORNER.csv`` (for example ``nfet_01v8_8_ss.csv``) with one header line:

=================== =====================================================
Column              Content
=================== =====================================================
``vgs_v``           gate-source voltage, 0 to 1.8 V in 5 mV steps
``gm_id_per_v``     gm/ID in 1/V
``id_w_ua_per_um``  drain current per width in uA/um
``gm_gds``          intrinsic gain gm/gds
``vdsat_v``         2 ID/gm in V
=================== =====================================================

For the pfet every value is a magnitude (VSG, |VDS| = 0.9 V). gm and gds are the device's own
small-signal values from the kit model, not numerical derivatives. ``--width`` changes W (at
least 0.42 um while the lvt device is included), and ``--devices`` and ``--corners`` restrict
the set. ``dualgain.gmid.load(device, length, corner)`` reads a table back. The script exits
non-zero with a message when ngspice is missing (set ``NGSPICE`` to use another binary), when
ngspice fails, or when its output has the wrong shape or non-finite values. The nine runs
take about 3 s.

Note that ID/W depends on width near the narrow-width limit, so check a final size by
simulation. At 5 uA, a W = 40 um L = 8 um nfet reaches gm/ID 19.2 at ss, where the W = 2 um
table predicts about 20 at the same ID/W.

Photodiode bench model
----------------------

``bench/pd_model.sp`` holds ``pd_model sn tx vss``. The packet is collected at a fixed
current between ``t_exp0`` and ``t_exp1``. While tx is above its threshold the remaining
packet flows into sn with time constant ``tau``, scaled by a headroom factor that falls to
zero as sn approaches ``vpin + vmargin`` (0.8 V). The rest waits for the next tx pulse. tx
couples to sn through ``ctx``.

The charge is kept in units of 100 ke- per volt on two internal nodes. ``collected`` is an
exact function of time (a linear ramp with rounded corners), and ``moved`` integrates the
transfer current. The transfer is a single current branch from sn to ``moved``, so the charge
that leaves the photodiode is exactly the charge that lands on sn. The remaining charge in
electrons is ``1e5 * (v(xpd.collected) - v(xpd.moved))``.

============ ============ =========================================================
Parameter    Default      Meaning
============ ============ =========================================================
packet       20000        electrons collected
t_exp0       0.05u        start of the exposure window
t_exp1       0.25u        end of the exposure window
t_soft       2n           rounding of the window corners
tau          50n          transfer time constant with tx high and sn well above the stop
vpin         0.6          pinning voltage
vmargin      0.2          headroom above vpin at which the flow stops
vedge        10m          voltage over which the flow fades towards the stop
gback        30u          back-flow conductance below the stop while tx is fully high
ctx          0.3f         tx to sn coupling
vtx          vdd/2        tx threshold
vtxhigh      0.95*vdd     tx level above which the back-flow acts
wtx          20m          width of the tx threshold
============ ============ =========================================================

The model reads the global parameter ``vdd``, which signoff sets. In a plain ngspice deck,
define ``.param vdd=1.8`` before the instance or pass ``vtx`` and ``vtxhigh``.

Instantiate it as::

    .include bench/pd_model.sp
    Xpd sn tx 0 pd_model packet=20000 t_exp0=0.05u t_exp1=0.25u

To change the packet inside a ``.control`` loop, pass a global parameter and alter that::

    .param packet1=20000
    Xpd sn tx 0 pd_model packet={packet1}
    ...
    alterparam packet1=40000
    reset
    tran 1n 12u

``alterparam pd_model packet=40000`` also works, but it overrides the value on every
instance, including instances that set ``packet`` themselves.

The model has no photodiode reset. Charge that is still in an instance after its frame
transfers at every later tx pulse on the same sn, so a testbench that places one instance per
frame must keep the earlier packets within full scale or place the overexposed frame last.

Model testbench
~~~~~~~~~~~~~~~

``bench/pdtb.sp`` places two 6 fF storage nodes (ideal capacitors, allowed in this testbench
only), precharges both to vdd through a switch and gives two tx pulses of 0.5 us through 1 kOhm,
with a second precharge between them. The 20 ke- packet fits, and the 60 ke- packet stops at
0.8 V and leaves the rest for the second pulse. The Q/C check reads sn before the pulse and
after tx has fallen again, so the tx coupling cancels, and divides by csn + ctx (6.3 fF).
The transient runs with a 2 ns maximum step.

============= ===================================================== ======== ======== ========
Figure        Meaning                                               tt       ss       ff
============= ===================================================== ======== ======== ========
qc_err_pct    20 ke- transfer against Q/C, in %                     0.0054   0.0054   0.0052
v_stop        60 ke- case, sn with tx high at the end of the pulse  0.80001  0.80001  0.80001
q_left_ke     charge left after the first pulse                     17.31    21.02    13.60
ft_mv         sn step when tx is released                           85.7     81.4     90.0
rest_err_pct  second pulse against the left charge over C, in %     0.0054   0.0055   0.0049
q_final_ke    charge left after the second pulse                    0.0009   0.0012   0.0007
charge_err_e  electrons on sn against electrons moved               0.03     0.008    0.013
============= ===================================================== ======== ======== ========

The remaining 0.005 % in qc_err_pct is the packet still in the photodiode after ten time
constants. A scratch run with 100 ke- and 800 ke- into 6 fF and 800 ke- into 120 fF, a
5 ns maximum step and both trapezoidal and Gear integration stopped sn between 0.7999 and
0.8000 V. Each transient of the model takes well under a second.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

The first version stopped sn at 0.40 V instead of 0.8 V. This ngspice pastes a brace
expression into a B-source expression as text, so ``-{vpin+vmargin}`` became ``-0.6+0.2``.
Every brace expression used inside a B source is now a precomputed ``.param`` and is written
in parentheses.

The exposure was first a PWL current into the store capacitor. With a 2 ns maximum step the
collected charge came out 0.05 % short (19990 of 20000 electrons), while 10 ns and 0.2 ns
steps gave it exactly. The collected charge is now an analytic function of time, so no
integration is involved.

With a one-way flow, a large packet into 6 fF overshot the stop: sn ended at 0.65 V for
800 ke- and 0.78 V for 100 ke-. The trapezoidal rule takes half of the previous, large
current into the step that crosses the stop, and no device limits the step because the
default chgtol is larger than the charge on a few fF. A capacitor driven with the normalized
flow did not make ngspice shorten the step either. The fix is a small back-flow (gback,
30 uS) while tx is fully high and sn sits below the stop, limited to the charge already
moved. It brings sn back to 0.8 V within a few ns. A larger gback (100 uS) made sn ring by
several mV around the stop. The back-flow stops before tx has fallen by 5 %, so the release
still pulls sn down by the full 85 mV.

Column current sink
-------------------

``dg_colbias`` is one nfet_01v8 with W = 100 um and L = 8 um, and the diode copy in
``dg_bias`` is the same device. A W = 2 um device would need about 0.97 V of VGS for 5 uA
(strong inversion, 2 ID/gm of 0.40 V at ss). The first sink was W = 40 um, sized for gm/ID
above 19 at ss and -20 C. The ``sink`` testbench then showed 0.140 V of 2 ID/gm at ff and
85 C, where res_high_po at its low corner lets the bias give 6.5 uA, so the width went to
100 um, deeper into weak inversion. The gate area of 800 um2 puts about 7 pF on vbcol.

================================== ======== ======== ========
Sink on its bias, SN at 0.8 V      tt       ss       ff
================================== ======== ======== ========
Current (uA)                       4.85     3.84     6.45
2 ID/gm (V), row sink_saturation   0.097    0.083    0.115
Column level (V)                   0.213    0.174    0.247
Drain margin (V)                   0.116    0.091    0.131
================================== ======== ======== ========

The figures come from ``signoff sim signoff/dualgain.toml sink --corner X`` on the schematic.

The ``sink`` testbench holds SN at 0.8 V on the follower as it sits in the channel, with
``dg_bias`` and the sink, and prints the sink's 2 ID/gm at that operating point
(``vdsat_v``, row ``sink_saturation``) and the column level minus it (``margin_v``, row
``sink_drain_margin``). It also prints ``knee_v``, the column level at which the sink's
current falls 1 % below the straight line through its values at 0.8 and 1.0 V, from a DC
sweep of a second copy. A 1 % fall from the current at 1 V is no measure of saturation here,
because the output conductance alone lowers the current by 1 % at 0.83 V (ss).

HDR trim bank
-------------

Each bit has two MIM capacitors with their top plates on hdr. The square (``XCi``, side s)
is joined while the bit is 1, and the twin strip (``XCTi``, 1 um by 2s - 1) while the bit is
0. Both have the same perimeter, so the kit's edge bias (0.15 um, 0.245 um at cap high,
0.055 um at cap low) cancels and the step is exactly the area capacitance times (s - 1)^2.
The plate parasitics also nearly cancel, because one plate of each pair is always floating.
With a single capacitor per bit, the small bits would follow the edge bias (+31 % for a 1 um
square at cap high) and the 4 % bit would drift 11 % against C_HDR0, which breaks monotonic
steps at the bit carries.

Each bottom plate has an nfet_01v8 (W = 0.42, L = 0.5) to vss and a pfet_01v8 (W = 0.42,
L = 0.5) to vdd. The nfet of ``plateI`` is driven by tI and the nfet of ``twinI`` by its
complement. The pfet of an idle plate is on while rst is asserted, from a NAND of rst and the
bit (or its complement), so an idle plate starts every frame at vdd and floats down with hdr.
L = 0.5 um keeps the leakage of the floating plates low at ff, where an L = 0.15 um pfet
leaks about 2 nA. The switch drains measure 0.55 to 0.64 fF per plate (AC, both devices,
plate at 0.7 to 1.8 V). A wire of 0.2 fF per plate is assumed on top. It is not drawn in
the cell. ``trimsteps`` adds it as ideal 0.2 fF capacitors on the ten plate nodes (parameter
``cwire``).

===== ======= ================ ============= ===================
Bit   Weight  Square XCi (um)  Twin XCTi (um) Target step (fF)
===== ======= ================ ============= ===================
0     1 %     1.765 x 1.765    2.53 x 1       1.14
1     2 %     2.075 x 2.075    3.15 x 1       2.28
2     4 %     2.52 x 2.52      4.04 x 1       4.56
3     8 %     3.145 x 3.145    5.29 x 1       9.12
4     16 %    4.03 x 4.03      7.06 x 1       18.24
===== ======= ================ ============= ===================

The first sizes, from the formula alone, came out 0.5 to 2 % low at tt because the floating
plate parasitics do not cancel exactly. Each side was then scaled once from the fitted steps.

Measured steps
~~~~~~~~~~~~~~

``bench/trimsteps.sp`` counts through the 32 codes, 0.4 us each. For every code it asserts
rst with hdr at vdd, releases rst, steps hdr down by 1 V through 100 Ohm and integrates the
charge, so the idle plates are floating as in a frame. The step is large-signal on purpose,
because the LG signal moves hdr by up to about 1 V. The capacitance of every code is printed
in the log, and the lowest voltage of any floating plate is ``plate_min_v``.

============== ======== ======== ========
Figure         tt       ss       ff
============== ======== ======== ========
lsb_ff         1.141    1.272    1.016
step_min_pct   0.970    1.096    0.826
step_max_pct   1.061    1.243    0.927
span_pct       31.02    34.58    27.63
c0_ff          53.85    67.06    43.15
c16_ff         72.14    87.46    59.39
plate_min_v    0.845    0.745    0.947
============== ======== ======== ========

Steps are in % of 114 fF. A least-squares fit of the 32 codes gives the step of each bit:

===== ======== ======== ======== ====================
Bit   tt (fF)  ss (fF)  ff (fF)  against C_HDR0, ss/ff
===== ======== ======== ======== ====================
0     1.146    1.260    1.045    -3.4 % / +5.8 %
1     2.271    2.526    2.041    -3.2 % / +3.3 %
2     4.563    5.065    4.065    -3.0 % / +2.9 %
3     9.101    10.146   8.101    -2.8 % / +2.5 %
4     18.271   20.409   16.232   -2.3 % / +2.7 %
===== ======== ======== ======== ====================

The last column divides by the corner factor of a 99 fF MIM square (+14.5 % at ss, -13.3 %
at ff), which is what the gain ratio sees. Every bit is within 0.5 % of its target at tt and
within 6 % of its ratio to C_HDR0 at ss and ff. The absolute values move with the MIM area
capacitance (+11.5 % and -11 %), and no MIM structure can avoid that, so the absolute steps at
ss (+10.6 to +11.9 %) and ff (-8.3 to -11.2 %) are slightly outside 10 %.

Note that the bank adds a fixed 53.9 fF at code 0 (the twins and the floating squares) and
72.1 fF at code 16 at tt. The base capacitor of the pixel must therefore be about
114 fF - 72 fF, less its own parasitics, instead of 99 fF.

A scratch run at ff and 85 C, with hdr floating on 60 fF plus the bank after a 1 V step,
showed hdr drifting down by 1.5 to 1.9 mV in 10 us at codes 0, 16 and 31, from the leakage
of the floating plates.

Not covered
-----------

No mismatch samples, no whole-channel frame and no layout were run for these blocks. The
trim steps were measured with the assumed wire capacitance and without the MIM bottom-plate
parasitic, which the kit's model does not contain.
