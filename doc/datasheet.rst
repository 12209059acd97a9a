dualgain channel datasheet
==========================

The dualgain channel reads the charge of one pinned photodiode twice from a single exposure,
on sky130A with 1.8 V devices only. The first read is taken at high gain (HG) on the 6 fF
storage node (SN) alone, for a read noise under 25 e-. The second read is taken at low gain
(LG) after the HDR capacitor (about 114 fF) is joined to SN again, for a full scale of at
least 500 ke-. Both reads are correlated double samples. They are held on four 0.5 pF
capacitors and subtracted in the charge domain by one amplifier with a gain of exactly 1, so
you read both results on one output pin. A 5-bit trim on pins sets the ratio of the two gains
to 20.

Signal path
-----------

The photodiode's transfer gate moves its charge onto SN. SN has a pfet reset to vdd and an
lvt source follower onto the column (col), which a long nfet sinks with 5 uA. A CMOS
transmission gate joins SN to the HDR node, which carries the HDR base capacitor and the trim
capacitors. The column is sampled on the top plates of four hold capacitors (C_LR, C_HR,
C_HS and C_LS for the LG reset, HG reset, HG signal and LG signal), whose bottom plates sit
on vb while they sample. To read a pair, the amplifier is first put in unity gain (az), so
that out and its input x sit at X0, which is vref plus the amplifier's offset. The reset and
signal capacitors of the pair are then stacked in its feedback path, and out moves to

    out = X0 - (V_R - V_S)

where V_R and V_S are the column levels held for the reset and the signal. The output falls
with light from X0. A self-biased reference with its own start-up circuit biases the
amplifier and the column sink, and the frame sequencer (``rtl/dg_seq.sv``) drives every
switch from a 10 MHz clock.

The photodiode is not part of the channel. In the testbenches it is a bench model of a
pinned photodiode with a pinning voltage of 0.6 V, whose charge stops flowing when SN falls
to 0.8 V.

Pins
----

The channel (``cells/dg_channel.sp``) has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - sn
     - inout
     - analog
     - Storage node. The photodiode's transfer gate connects here.
   * - out
     - output
     - analog
     - CDS output. It drives the next stage's sampling input of up to 1 pF. The
       ``cds_stability`` row is judged with 1 pF on out. With out unloaded, the autozero
       loop's phase margin falls below 60 deg at ss.
   * - vref
     - input
     - reference
     - Amplifier reference, 1.22 V from outside. It sets X0.
   * - vb
     - input
     - reference
     - Bottom-plate level of the hold capacitors, 0.35 V from outside.
   * - rst
     - input
     - 1.8 V logic
     - Pixel reset, active high. It also holds the idle trim plates at vdd.
   * - hdr_on
     - input
     - 1.8 V logic
     - Joins the HDR capacitor to SN while high. The sequencer's ``hdr`` output drives it.
   * - s_lr, s_hr, s_hs, s_ls
     - input
     - 1.8 V logic
     - Top-plate sampling switch of C_LR, C_HR, C_HS and C_LS, closed while high.
   * - b_lr, b_hr, b_hs, b_ls
     - input
     - 1.8 V logic
     - Bottom-plate switch of the same capacitor to vb, closed while high.
   * - az
     - input
     - 1.8 V logic
     - Amplifier autozero, active high.
   * - rx_h, rx_l
     - input
     - 1.8 V logic
     - x-side read gate of the HG pair and of the LG pair, closed while high.
   * - rd_h, rd_l
     - input
     - 1.8 V logic
     - m-side and out-side read gates of the HG pair and of the LG pair, closed while high.
   * - t0 to t4
     - input
     - 1.8 V logic
     - Trim code, t0 the least significant bit. Keep the code static while frames run.
   * - vdd
     - supply
     - 1.8 V
     - Supply, 1.71 to 1.89 V.
   * - vss
     - supply
     - ground
     - Ground and substrate.

The sequencer (``rtl/dg_seq.sv``) has the following pins of its own. Its other outputs have
the names of the channel's switch pins and drive them directly, and ``tx`` drives the
photodiode's transfer gate.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Pin
     - Direction
     - Domain
     - Meaning
   * - clk
     - input
     - 1.8 V logic
     - 10 MHz clock. One tick is 100 ns.
   * - reset_n
     - input
     - 1.8 V logic
     - Asynchronous reset into idle, active low. It also clears valid_h and valid_l.
   * - start
     - input
     - 1.8 V logic
     - Sampled on the clock. A change from low to high, both seen while reset_n is high, starts
       a frame while the sequencer is idle.
   * - tx
     - output
     - 1.8 V logic
     - Photodiode transfer gate, active high.
   * - valid_h, valid_l
     - output
     - 1.8 V logic
     - HG and LG result settled. Sample ``out`` on a falling edge while reset_n is high.

Sequence and timing
-------------------

A frame takes 113 ticks (11.3 us) and runs in six steps. Tick 0 is the clock edge that sees
the rising edge of ``start``.

.. list-table::
   :header-rows: 1
   :widths: 8 14 48 30

   * - Step
     - Ticks
     - Action
     - Sample
   * - 1
     - 0 to 10
     - rst and hdr asserted, so SN and HDR reset to vdd, and every plate precharged to the column
     -
   * - 2
     - 10 to 20
     - rst released
     - LG reset on C_LR
   * - 3
     - 20 to 30
     - hdr released, so SN is alone
     - HG reset on C_HR
   * - 4
     - 30 to 45
     - first tx pulse (0.5 us)
     - HG signal on C_HS
   * - 5
     - 45 to 63
     - hdr asserted, second tx pulse (0.7 us)
     - LG signal on C_LS
   * - 6
     - 63 to 113
     - rst asserted, then the HG read, the HG plates precharged, the LG read
     - HG read (valid_h), LG read (valid_l)

Every bottom-plate switch opens one tick before its top-plate switch, so the charge injected
as the capacitor is isolated does not depend on the signal. The two signal samples track the
column through their transfer pulse. Every plate is precharged to the column's reset level at
the start of the frame, and the HG plates again between the two reads, so no frame or read
carries charge from the one before. For each read, the pair's x-side gate (rx_h or rx_l)
closes one tick before az is released and its other gates (rd_h or rd_l) one tick after. The
second autozero lasts 1.0 us, because an HG read beyond the HG range clips and the amplifier
must recover before the LG read. In idle, rst, hdr and az are asserted and every other output
is low. A start edge during a frame is ignored.

Reset acts at once, with the clock running or stopped. While ``reset_n`` is low every output
holds its idle level and a frame in progress is abandoned. valid_h and valid_l are cleared with
the switches, so a read that reset cuts short ends with valid falling after ``reset_n`` has
fallen. That edge carries no result. Capture ``out`` only on a falling edge of valid while
``reset_n`` is high, for example by resetting your receiver with the same ``reset_n``. A start
that is held high through a reset launches no frame. Take ``start`` low for at least one clock
edge after ``reset_n`` rises, then raise it to start a frame.

.. include:: datasheet_timing.rst

Operation
---------

Supply the channel with vdd between 1.71 and 1.89 V, and give it vref (1.22 V) and vb
(0.35 V) from low-impedance sources. The channel works from -20 to 85 C. Set the trim code on
t0 to t4, run the 10 MHz clock and release ``reset_n``. The bias starts by itself. Wait for it
to settle (the ``bias_startup`` row below), and 35 us after power-up for the filtered supply of
the read gates (a time constant of about 7 us), before the first start pulse.

Each start pulse runs one frame. Sample ``out`` on the falling edge of ``valid_h`` for the HG
result and on the falling edge of ``valid_l`` for the LG result. The signal is X0 minus out,
and it grows with the packet. X0 is vref plus the amplifier's offset, and there is no offset
trim, so take the offset of each gain from a dark frame and subtract it. For back-to-back
frames, start a frame every 11.4 us or more.

The HG range is the swing of SN from its reset level at vdd down to the photodiode's stop at
0.8 V, so it falls with the supply and also moves with the MIM corner. An HG read beyond the
range is clipped, and you then use the LG result. At 1.8 V, take the HG result up to about
34 ke-. The model's HG transfer at tt and 1.8 V bends at 41 ke- (see Transfer curves on the
model below, and the Records section of the channel model notes). At 1.71 V the HG range is
smaller, and with fast transistors at 85 C an HG read is already clipped below 34 ke-. Place
the packet at which you change from the HG to the LG result below the HG range at the lowest
supply of your system. The LG read stays linear up to the full scale of the
``lg_full_scale`` row.

Every frame starts by precharging the hold capacitors while the column sits at its reset
level, so the first frame after power-up reads like the rest.

The conversion gains at code 16 are given below.

.. include:: datasheet_gain.rst

Trimming the gain ratio
-----------------------

The ratio of the HG gain to the LG gain is trimmed to 20 once, at 27 C and 1.8 V, and the
code is then held across supply and temperature. The procedure of ``dualgain/trim.py`` runs
as follows:

#. Set code 16 and take two flat fields, of 5 ke- and 25 ke- in every pixel. For each gain,
   the slope is the difference of the two results divided by 20 ke-. The ratio is the HG
   slope over the LG slope.
#. The LG gain falls as one over the LG capacitance while the HG gain stays, so to first
   order the ratio at any code is the ratio at code 16 times C_LG(code) / C_LG(16). Pick the
   code whose ratio, scaled in this way, lies nearest 20. One code moves the ratio by about
   1 %, and a lower code gives a lower ratio.
#. Verify the picked code with one more flat-field pair at 27 C and 1.8 V. The same run goes
   on through the HG clip with flat fields of 60, 150 and 400 ke-. The LG slope from 60 to
   150 ke- against the LG slope from 5 to 25 ke- is the LG kink, and the HG slope over the LG
   slope from 150 to 400 ke- is the ratio that an HDR merge uses.
#. Fit the inverse ratio as a / C_LG + b through the two measured ratios and keep the code
   whose fitted ratio lies nearest 20. Where it differs from the first pick, measure it once
   more.

The table of C_LG at every code comes from the design. The testbench takes it from a short
simulation of the pixel and the trim bank at the run's corner, with a 1 V step on hdr that
spans the LG swing of SN. At tt the fit through codes 16 and 10 predicted the ratio at code
11 within 0.002 % of its flat-field pair.

After trim the ratio is within 1 % of 20 at 27 C and 1.8 V, and within 2 % across supply and
temperature with the code held.

.. include:: datasheet_ratio.rst

Results
-------

The table below holds every row of the specification. Typical is the value at tt. Where a
row is judged at several supplies and temperatures at tt, it is the worst of them. Worst is
the value with the least margin to the limit over every corner, and Where names its corner.
The Source column says what was simulated:

* extracted core: transistors, with every drawn cell that the testbench holds (dg_pixel,
  dg_trim_caps, dg_sh_caps) from its extracted layout (capacitance only) and the other cells
  from their schematics
* schematic: the cells from their schematics
* bench model: the photodiode bench model alone
* extracted cell: a drawn cell alone, from its extracted layout
* model: the real-number SystemVerilog model of the channel

The corners are tt (1.8 V, 27 C), ss with high resistors and MIM (1.71 V, -20 C) and ff with
low resistors and MIM (1.89 V, 85 C). A cell that reads "not run" has no figure in the run
that the tables were made from.

.. include:: datasheet_rows.rst

The project's own rows cover hazards that the specification does not name: the trim plates,
the read stack, the column sink, the photodiode model and the parasitics of the drawn cells.

.. include:: datasheet_own.rst

Linearity
---------

.. include:: datasheet_lg.rst

Transfer curves on the model
----------------------------

The HG transfer and its knee at the HG range, and the LG transfer at many points, are
records of the real-number model.

.. include:: datasheet_model.rst

Read noise
----------

.. include:: datasheet_noise.rst

One frame
---------

.. figure:: frame_tt.png
   :width: 100%

   One whole-channel frame at tt with a 20 ke- packet, made by ``make frame`` on the
   extracted core and committed with commit 19d30fc.

Layout
------

The storage node with its follower and HDR gate (dg_pixel), the trim capacitors
(dg_trim_caps) and the hold capacitors (dg_sh_caps) are drawn. The switches, drivers,
amplifier, bias and column sink are not drawn yet. Each hold capacitor is made of four units
in common centroid, with a ring of dummies around the array.

.. list-table::
   :widths: 33 33 34

   * - .. image:: layout_dg_pixel.png
     - .. image:: layout_dg_trim_caps.png
     - .. image:: layout_dg_sh_caps.png
   * - dg_pixel
     - dg_trim_caps
     - dg_sh_caps

The pictures are made by ``make layout-png``.

Regenerating the tables
-----------------------

The tables and plots above are generated. Run ``make datasheet`` after a ``signoff run`` to
rebuild them from ``build/signoff``, or point it at another run with
``make datasheet RUNS=path/to/build/signoff``. The model's records are read from
``build/model``. A figure that is missing or cannot be read is printed as "not run", with a
line on stderr.
