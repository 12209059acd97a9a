Channel model
=============

``model/dg_channel.sv`` is a real-number model of one channel. It takes the sequencer's
outputs, the trim code and the packet of each frame, and gives the CDS output. SN integrates
the packet on C_SN. Each tx pulse moves charge until SN reaches the stop level with tx high,
and the rest waits in the photodiode for the next pulse. While hdr is asserted, SN and the HDR
capacitor C_HDR(code) are one node. Each hold capacitor keeps the column level that the
follower gives as its bottom plate opens. A plate window while rst is asserted is a precharge
and holds nothing. A pair is read once its x-side gate (rx_h or rx_l) and its other gates
(rd_h or rd_l) conduct with az released, and each read gives

    Vout = X0 - g (V_R - V_S) + c (V_R' - V_S') + e

within the output's levels, where the primed pair is the other read pair and its difference
is the one it sampled in the same frame. The cross share c is not in the ideal subtraction. It
is there because a held pair is disturbed while the other pair samples, which the subtraction
deck shows as a step on one pair that moves the other pair's read. The HG plates are
precharged between the two reads, so the LG read's share of the HG pair is small, -0.137 % at
tt against 0.72 % before the precharge. The HG signal is about 19 times the LG signal below
the HG knee, so the LG read of a small packet still carries about 2.6 % of its own size from
the HG pair.

The packet is taken from ``charge_e`` when rst is released, and charge left from an earlier
frame is dropped. ``expected_high(charge)`` and ``expected_low(charge)`` return the output of
a whole frame without noise at the present code, so a testbench can check the model without
restating its equations. Noise is added to each read only when ``add_noise`` is set.

Parameters
----------

The model testbench (``signoff sim signoff/dualgain.toml model --corner CORNER``, command
``python3 -m dualgain.model``) makes every parameter afresh at the run's corner from short
simulations of the run's own netlist, in which the drawn core is extracted and the other cells
are schematic. Nothing is kept between runs.

.. list-table::
   :header-rows: 1
   :widths: 30 55 15

   * - Parameters
     - Simulation
     - Deck
   * - ``sn_capacitance``, ``reset_level``, ``hdr_release_step``
     - 10 ke- charge step from the photodiode model on dg_pixel with the trim bank at code 16,
       the column sink on its bias and a hold capacitor on col, at the HG reset level
     - ``model_sn``
   * - ``hdr_capacitance_code0``, ``trim_capacitance_bit0`` to ``bit4``
     - 1 V charge step on hdr at each of the 32 codes, with the pixel (gate open) and dg_trim
       on the bank, fitted as a base and five bit weights
     - ``model_hdr``
   * - ``follower_*``
     - DC sweep of SN on the column sink, quadratic fit from the lowest SN level to the LG
       reset level
     - ``model_dc``
   * - ``out_min``, ``out_max``
     - DC sweep of x on the amplifier in open loop
     - ``model_dc``
   * - ``output_zero``, ``cds_gain_*``, ``cds_cross_*``, ``cds_offset_*``
     - whole channel with SN driven through 1 kohm, four cycles of the sequencer's precharge,
       sample and read timing: no signal, an HG step of 10 ke-, an LG step of 0.5 V and an HG
       step of 25 ke-. SN sits at vdd, as rst holds it, for the precharges and the reads. The
       HG read is fitted over the first three cycles and the LG read over the first, third and
       fourth, so that each cross share is taken where its gain is judged.
     - ``model_cds``
   * - ``noise_high``, ``noise_low``
     - the parts of the noise estimate (``dualgain.noise``) in the state of the comparison
       frames
     - ``noise_*``, ``model_frames``
   * - ``stop_level``, ``tx_capacitance``
     - the photodiode bench model
     -
   * - ``tx_swing``
     - the corner's supply
     -

The HG read noise is the column, amplifier and kT/C terms with the shot noise of the charge
that moves on SN between the HG samples of the dark frame. The LG read noise reuses the
column and amplifier terms with the kT/C of the LG pair and no SN term, so it is a rougher
estimate. Both are estimates from ``.noise`` and kT/C, not a periodic noise analysis.

Comparison with the transistors
-------------------------------

The transistors run four frames at code 16 (0, 0, 10 and 25 ke-), the first a dark frame that
is discarded. Their HG conversion gain is the slope between the frames of 0 and 10 ke-, and
their LG conversion gain the slope between the frames of 0 and 25 ke-, both below the HG clip
so that the offsets cancel. The model runs the same four frames in Icarus with
``rtl/dg_seq.sv`` driving it (``model/dg_channel_tb.sv``). The testbench prints
``cg_err_pct`` and ``lg_cg_err_pct`` (the magnitude of the model's HG or LG gain over the
transistors' less one, in %) and ``dr_db``, which is the model's LG full scale at code 0 over
its HG read noise. The full scale is the smallest packet beyond which the LG output no longer
moves, found to 0.5 ke- by two sweeps.

The table gives the run of ``signoff sim`` at tt, with the drawn core extracted. The seconds
are wall time on a shared machine. The ss and ff corners have not been run since the precharge
and the x-side gates were added.

====== ============== ============== ========= ============= =========== ======== =======
Corner HG gain        LG gain        Error     LG full scale HG noise    DR       Time
====== ============== ============== ========= ============= =========== ======== =======
tt     24.718 against 1.3264 against 0.037 %   669.0 ke-     16.14 e-    92.35 dB 341 s
       24.709 uV/e-   1.3037 uV/e-   1.742 %
====== ============== ============== ========= ============= =========== ======== =======

The two errors in the table are ``cg_err_pct`` and ``lg_cg_err_pct``. Note that the
transistors' LG signal is not a straight line below the HG clip. Its slope is 1.320 uV/e-
from 0 to 10 ke- and 1.293 uV/e- from 10 to 25 ke-, while the model's is 1.326 uV/e- on both.

Note that ``dr_db`` takes the LG full scale at the corner's own supply, while the
``lg_full_scale`` row holds the transistors to 1.71 V.

Records
-------

``make model-records`` runs the model over long sweeps with the parameters of one run of the
model testbench at tt (``MODEL_RUN``, by default the folder that ``signoff sim
signoff/dualgain.toml model --corner tt`` leaves, which the target makes when it is missing).
It writes these files to ``build/model/``, each with a ``#`` line naming its columns:

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - File
     - Contents
     - Columns
   * - ``lg_transfer.txt``
     - LG output at code 16, 60 packets from 0 to 900 ke-
     - ``charge_e out_v``
   * - ``hg_transfer.txt``
     - HG output at code 16, 61 packets from 0 to 75 ke-
     - ``charge_e out_v``
   * - ``ratio_codes.txt``
     - HG over LG slope between 5 and 25 ke- at each of the 32 codes
     - ``code ratio``
   * - ``random.txt``
     - 2000 packets, log-uniform from 10 e- to 1 Me-, seed 1, with noise
     - ``charge_e out_high_v out_low_v expected_high_v expected_low_v``
   * - ``random_summary.txt``
     - the spread of each read about the model's output without noise
     - ``name value``

The results below come from the model testbench's run at tt (``signoff sim
signoff/dualgain.toml model --corner tt``), with the core extracted.

=========================================== =====================
Record                                      Result at tt
=========================================== =====================
LG output stops moving (code 16)            793.2 ke-
HG knee (slope below 10 % of its start)     41.25 ke-
Ratio at code 0, 16 and 31                  15.91, 18.64, 21.17
Random run, HG spread against its noise     406 uV against 399 uV
Random run, LG spread against its noise     373 uV against 387 uV
=========================================== =====================

The ratio at code 16 fell from 22.09 to 18.64 when the HG precharge took most of the HG pair
out of the LG read. The transistors' comparison frames of the same run give 18.95 (24.709 over
1.3037 uV/e-), so a ratio of 20 now needs a higher code than before.

Planted fault
-------------

``tests/faults/sink_copy_narrow.patch`` gives the copy of the column sink in dg_bias a width
of 10 um in place of 100 um, so the column carries about ten times its current. The sink
testbench then misses ``sink_saturation`` (0.268 V, at most 0.12 V) and ``sink_drain_margin``
(-0.205 V) at tt. The same patch moves the model's figures at tt as given below.

=========================== ========= ===========
Figure at tt                Design    With fault
=========================== ========= ===========
``follower_level``          0.680 V   0.444 V
``follower_gain``           0.986     0.916
``hg_noise_e``              16.18 e-  21.69 e-
``cg_err_pct``              0.032 %   5.798 %
``dr_db``                   92.33 dB  89.79 dB
=========================== ========= ===========

With the fault the follower's curve bends as the sink leaves saturation, so the quadratic fit
misses it by up to 42 mV and the model's HG gain is 5.8 % above the transistors'.
