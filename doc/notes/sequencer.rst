Frame sequencer
===============

The sequencer (``rtl/dg_seq.sv``) is a frame counter and a decoder clocked at 10 MHz, so one
tick is 100 ns. A rising edge on ``start`` while the sequencer is idle launches a frame of 113
ticks (11.3 us). The decoder looks at the next counter value, and every output is a flip-flop,
so the outputs change only on the clock edge and never glitch. After the last tick the
sequencer returns to idle and waits for the next start edge. The step lengths and the pulse
lengths inside the steps are localparams in ticks at the top of the module.

Ports
-----

All outputs are active high.

========== ====== ================================================================
Port       Dir    Function
========== ====== ================================================================
clk        in     10 MHz clock
reset_n    in     asynchronous reset into idle, active low
start      in     sampled on the clock, a low-to-high change starts a frame
rst        out    pixel reset
hdr        out    HDR gate joined to the storage node
tx         out    photodiode transfer
s_lr       out    top-plate switch of C_LR (s_hr, s_hs and s_ls likewise)
b_lr       out    bottom-plate switch of C_LR to vb (b_hr, b_hs and b_ls likewise)
az         out    OTA autozero
rx_h       out    x-side read gate of the HG pair
rd_h       out    m-side and out-side read gates of the HG pair
rx_l       out    x-side read gate of the LG pair
rd_l       out    m-side and out-side read gates of the LG pair
valid_h    out    HG result settled, sample ``out`` on the falling edge
valid_l    out    LG result settled, sample ``out`` on the falling edge
========== ====== ================================================================

In idle, ``rst``, ``hdr`` and ``az`` are asserted and every other output is low. A start edge
that arrives during a frame is ignored. A start that is still high when the frame ends does not
launch another frame, because only a rising edge counts.

Reset
-----

``reset_n`` acts at once, with the clock running or stopped. While it is low every output holds
its idle level, and a frame in progress is abandoned. ``valid_h`` and ``valid_l`` are cleared
together with the switches, so a read that reset cuts short ends with valid falling after
``reset_n`` has fallen. That edge carries no result. A receiver that captures ``out`` on the
falling edge of valid must take only the edges that come while ``reset_n`` is high, for example
by sharing the sequencer's ``reset_n``. This was chosen over holding valid high through reset,
which would only move the falling edge to the release of reset or to the next frame, where it
could not be told from a result.

``start`` is sampled on each rising clock edge, and a frame launches only on an edge that sees
it high after an edge that saw it low, both while ``reset_n`` is high. The first edge after
reset only samples ``start``. A start that is held high through a reset therefore launches
nothing until it has been low for a clock edge and rises again, so raise ``start`` no sooner
than one clock edge after ``reset_n`` rises.

Steps
-----

Tick 0 is the clock edge that sees the start edge. An output listed at tick *k* changes on the
clock edge *k* ticks later.

==== ============ ===================================================== ====================
Step Ticks        Action                                                Sample
==== ============ ===================================================== ====================
1    0 to 10      rst and hdr asserted, SN and HDR reset to vdd, every
                  plate precharged in ticks 1 to 8
2    10 to 20     rst released                                          LG reset on C_LR
3    20 to 30     hdr released, SN alone                                HG reset on C_HR
4    30 to 45     first tx pulse                                        HG signal on C_HS
5    45 to 63     hdr asserted, second tx pulse                         LG signal on C_LS
6    63 to 113    rst asserted, HG read, HG plates precharged, LG read
==== ============ ===================================================== ====================

The edges of every output are listed below. A pair *a* to *b* means asserted at tick *a* and
released at tick *b*.

========= =================================================
Signal    Asserted
========= =================================================
rst       idle to 10, 63 to idle
hdr       idle to 20, 45 to idle
tx        30 to 35, 46 to 53
b_lr      1 to 7, 11 to 18
s_lr      1 to 8, 12 to 19
b_hr      1 to 7, 21 to 28, 87 to 93
s_hr      1 to 8, 22 to 29, 87 to 94
b_hs      1 to 7, 31 to 43, 87 to 93
s_hs      1 to 8, 32 to 44, 87 to 94
b_ls      1 to 7, 46 to 61
s_ls      1 to 8, 47 to 62
az        idle to 73, 87 to 97, 111 to idle
rx_h      72 to 86
rd_h      74 to 86
valid_h   83 to 85
rx_l      96 to 110
rd_l      98 to 110
valid_l   107 to 109
========= =================================================

Every bottom-plate switch opens one tick before its top-plate switch, and every top-plate switch
opens one tick before the event that starts the next step. The column settles for 0.8 us
after the rst release and the hdr release, and for 0.8 us after the first tx fall and 1.0 us
after the second, before the bottom plate opens. The two signal samples close at the start of
their step and track the column through the transfer pulse, because the sampling gate is slow
with the column near 1 V at ss, -20 C and 1.71 V. Each tx pulse is 0.5 us long. The second tx pulse
begins one tick after hdr is joined.

Every top-plate and bottom-plate switch closes in ticks 1 to 8 of step 1, while rst holds the
column at its reset level, so every frame starts from the same plates whatever the last frame
held. The HG plates are precharged again in ticks 87 to 94, after the HG read and before the LG
read, so that no net still carries the HG signal when the LG pair is read. Both precharges open
the bottom plates one tick before the top plates, as a sample does. Plates close together only
while rst is asserted.

``az`` stays asserted through the sampling steps, is released for each read and returns one
tick after it. The x-side gate of a pair closes one tick before ``az`` is released, so the
amplifier, still in unity gain, supplies that gate's channel charge. The m-side and out-side
gates close one tick after the release, and all three open together. The second ``az`` lasts
1.0 us, because after a clipped HG read ``out`` must slew back by up to 0.9 V before the LG
read, and at ss and -20 C it slews at about 1.6 V/us. ``valid_h`` and ``valid_l``
fall one tick before their read gates open, so ``out`` is sampled 1.1 us after the pair is
switched in and while the loop is still closed.

Co-simulation drive
-------------------

Whole-channel testbenches run the sequencer in ngspice through d_cosim with Icarus. The
wrapper ``bench/dg_seq_cosim.sv`` gives d_cosim one input vector (clk, reset_n, start) and one
output vector of the 18 outputs. Build it from the project root with::

    make rtl

which compiles ``build/rtl/dg_seq_cosim.vvp`` with ``iverilog -g2012``. The drive is a plain
include with its instances and models at the top level. Include it in your testbench and set
the two start parameters::

    .param seq_start=0.3u seq_period=12u
    .include bench/seq_drive.inc

The drive contains the following parts:

* a 10 MHz clock with 2 ns edges, rising at 50 ns plus whole periods
* ``reset_n`` held low for the first 100 ns
* 200 ns start pulses at ``seq_start`` and every ``seq_period`` after it
* adc_bridge inputs with both thresholds at vdd/2
* dac_bridge outputs from 0 to vdd with 1.5 ns edges, each followed by 1 kohm onto the nodes
  ``rst hdr tx s_lr s_hr s_hs s_ls b_lr b_hr b_hs b_ls az rx_h rd_h rx_l rd_l valid_h valid_l``

Each output node reaches the block's own switch driver, so you connect these nodes to the
channel's ports. Choose ``seq_start`` and ``seq_period`` as whole multiples of 100 ns, so that
every start edge falls midway between two clock edges. The first start must come at 0.2 us
or later, after reset. For back-to-back frames ``seq_period`` must be at least 11.4 us, and
12 us leaves a margin. A start that comes sooner falls inside the running frame and is ignored. For a single
frame, make ``seq_period`` longer than the transient. The output edges lag the clock edge by
about 2 ns (the d_cosim delay of 1 ns and half the bridge edge).

Note the following limits of d_cosim with Icarus in ngspice 45:

* Icarus cannot be restarted in the same ngspice process. A second ``tran``, with or without
  ``reset`` or ``alterparam``, finds no ports and leaves every output at zero. A deck that
  includes the drive must run exactly one transient, with all its frames in it. A procedure
  that needs several runs must start a new ngspice process for each.
* d_cosim sets every output to zero until the logic first runs. The wrapper passes ``rst``,
  ``hdr`` and ``az`` inverted and the drive inverts them back, so the operating point already
  sees the idle state.
* With any XSPICE device in the circuit ngspice lowers ``trtol`` from 7 to 1 for the whole
  circuit. ``set xtrtol=7`` in the control section keeps the usual value.
* The co-simulation costs about 45 us of CPU time for every accepted analog time point,
  measured over 26 500 points.

Verification
------------

The RTL compiles with ``iverilog -g2012 -Wall`` and passes ``verilator --lint-only -Wall``
with no warnings. Yosys (``read_slang``, then ``synth``) maps it to 27 flip-flops with
asynchronous reset, of which four (``rst``, ``hdr``, ``az`` and the last sample of ``start``)
are set by reset and the rest cleared.

The testbench ``bench/seq_tb.sv`` runs the sequencer around the channel model in Icarus. It
checks every output at every tick against the edge table above, written out in the testbench,
and compares ``out`` with the model's own prediction while valid is high. Its frames cover a dark
and a mid packet, start pulses during a frame and on its last tick, a reset at tick 50, the HG
clip and the LG range at the lowest code. The reset cases are the following:

* ``start`` raised while ``reset_n`` is low and held high for a frame's length after it rises
  launches no frame, and the next rising edge launches a normal one.
* A reset at tick 84 (``valid_h`` high) and one at tick 108 (``valid_l`` high), each with
  ``start`` held high through the reset and a frame's length after it, leave every output idle
  1 ns after ``reset_n`` falls, and give no valid edge while ``reset_n`` is high until a new
  start edge.

A receiver in the testbench counts the falling edges of valid that come while ``reset_n`` is
high, and the count must equal the number of reads that ran to their end. Each reset case
prints its own failure count (``start_reset_failures`` and ``valid_reset_failures``) beside the
total ``failures``. With a copy of the sequencer that cleared its last sample of ``start`` in
reset, as it did before this rule, the two cases failed 334 and 668 checks (1005 in all),
because each release of reset launched a frame that nobody had asked for.

The reset test ``bench/seq_reset_tb.sv`` asserts ``reset_n`` after time 0 with the clock
stopped, then counts the unknown outputs in reset and again after eight clocks. Run both with
``signoff sim signoff/dualgain.toml seqtb`` or ``make seq``.

The testbench ``bench/seqdemo.sp`` loads every output node with a cap_mim_m3_1 of about 4.5 fF
and runs one frame from a start at 0.3 us. Further starts at 5.3 and 10.3 us fall inside the
frame. It prints the following figures:

============== ======================================================== ========
Figure         Meaning                                                  tt
============== ======================================================== ========
frame_us       from the start to the fall of valid_l                    10.953
edges_rd_h     rising edges of rd_h in the run                          1
frames         rising edges of valid_l in the run                       1
overlap_ns     time that a forbidden pair is closed together, plus any  0
               time a bottom plate stays closed after its top plate
bs_gap_ns      shortest delay from a bottom-plate to its top-plate      100
               opening, over every opening in the frame
az_rx_ns       time that az and an x-side gate are closed together     200
precharge_ns   time that two plates are closed together under rst       1400
============== ======================================================== ========

The forbidden pairs are any two top-plate switches (col) or any two bottom-plate switches (vb)
while ``rst`` is low, a gate of the HG pair with a gate of the LG pair, ``az`` with either
``rd`` line, a sample or bottom-plate switch with a read gate of its own pair, and ``rst`` with
``tx``. The x-side gates overlap ``az`` by one tick a read by design, which ``az_rx_ns``
shows apart. Run it with ``make rtl`` and then
``signoff sim signoff/dualgain.toml seqdemo --corner tt``. The run takes 1.0 to 1.5 s of CPU
time (user and system), most of it in the co-simulation.

The testbench was also run on copies of the RTL. With the HG precharge starting two ticks
early, over the end of the HG read, it printed ``overlap_ns = 100``. With ``rx_h`` closing three
ticks before ``az`` is released it printed ``az_rx_ns = 400``. A copy of the testbench with a
24 us transient ran two frames (``frames = 2``) at ``seq_period=11.4u`` and one at
``seq_period=11.3u``.
