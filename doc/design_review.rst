Design review
=============

The plan of the channel was reviewed before design work started, and once more later by
reading the plan and the specification. Each finding below was shown with a failing case. The
last column names the row or testbench that now covers it. Rows whose name starts with
``trim_``, ``read_``, ``sink_`` or ``pd_`` are the project's own, in ``signoff/dualgain.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Code 0 in the LG linearity and full-scale frames: an inactive trim plate starts at 0 V,
       follows hdr below vss and switches its capacitor back in through the off nfet.
     - Fatal
     - A pfet per plate holds every idle plate at vdd while rst is asserted, so it floats
       between about 0.7 V and vdd during the frame.
     - ``lg_inl`` and ``lg_full_scale`` at code 0 at every corner, and the row
       ``trim_plate_floor`` (``lginl.plate_min_v`` at least 0 V in the frame at 95 % of
       full scale).
   * - F2
     - Trim at ff with MIM low and at the crossings: with C_SN in junction and gate
       capacitance the ratio moves against the HDR capacitor and code 31 cannot reach 20.
     - Serious
     - About 3.1 fF of C_SN is cap_mim_m3_1, so the ratio follows the MIM corner. Every trim
       bit is a MIM swap of equal perimeter, so its step follows the MIM area capacitance.
     - ``ratio_trimmed`` and ``ratio_held`` at every corner, and the crossing runs
       (``make crossings``, recorded in the crossing notes).
   * - F3
     - Offset rows with an OTA whose Vos sigma is 4.5 mV: out minus X0 hides the OTA offset.
     - Serious
     - The figure is out minus the outside vref, and X0 minus vref is printed apart. Matched
       devices of the OTA are separate instances with the areas of the budget.
     - ``cds_offset_hg`` and ``cds_offset_lg``, 30 mismatch samples at tt.
   * - F4
     - A bright HG pair read with the bottom plates sampled on vref: m peaks at 2.2 V and x
       near 2.0 V.
     - Serious
     - Bottom plates sample on vb (0.35 V) through nfet switches.
     - Rows ``read_m_high``, ``read_m_low`` and ``read_x_high`` on the settle testbench.
   * - F5
     - A packet above 34 ke- at ss and -20 C: the HG read clips and the OTA rails.
     - Minor
     - HG reads beyond the HG range are clipped, and the OTA recovers in the next az, which
       lasts 1.0 us so that it does at ss and -20 C with 2.3 pF on out.
     - The 400 ke- frame of the chain testbench, whose LG slope sets ``function_tt`` and
       ``function``.
   * - F6
     - The whole sign-off on 8 cores overran 30 minutes with full trim searches.
     - Serious
     - The trim procedure measures at code 16, picks the code from the LG capacitance of every
       code, verifies it and keeps the code that a fit through both ratios puts nearest 20,
       in two or three runs of three frames. Full scale comes from one overexposed frame and
       three check frames.
     - CI wall time, recorded with each landing.
   * - T1
     - A floating inactive plate still loads hdr through its parasitic, so a plain binary bank
       steps by 2.8 % from code 15 to 16.
     - Serious
     - Each bit swaps a square capacitor for a strip of equal perimeter, each with its own
       switch and holder, so the parasitics of the idle plate appear in both states.
     - Rows ``trim_step_min`` and ``trim_step_max`` (``trimsteps``, all 31 steps at every
       corner).
   * - T2
     - A bias that stays in its zero-current state passes a start-up check that compares each
       current with its own final value.
     - Serious
     - The start-up testbench takes each reference current from an operating point in the live
       state and fails the row when a current does not reach it after the ramp.
     - ``bias_startup``, and the planted fault ``startup_gate_on_vss``.
   * - R1
     - A dark frame at ff: SN rises to 2.08 V while tx is high and loses about 250 e- between
       the two HG samples through the pfet junctions and channels on SN. Its shot noise, about
       16 e-, was missing from the noise estimate.
     - Serious
     - An nfet gate on SN with its channel on hdrt pulls SN about 0.13 V down as the HDR gate
       opens, so SN stays under vdd with tx high. The noise estimate holds SN at the level of
       the frame and adds the shot noise of the charge that moves on SN in a dark frame.
     - ``hg_noise`` at every corner, with the term ``sn_e`` printed, and the row ``sn_charge``
       (``noise.sn_moved_e`` within 50 e-).
   * - R2
     - The settling testbench took its final value at valid_h, 1.4 us after rd_h, so it could
       never print more than 1.4 us, and it timed the HG read alone.
     - Serious
     - The testbench plays the sequencer's table with one read of each frame held 4.5 us and
       takes the final value 4.4 us after the read switch closes. It times a 33 ke- HG step
       and an 850 ke- LG step at code 16, and prints the worse.
     - ``cds_settling``, and the planted fault ``out_load_in_picofarads`` (3.55 us at ss and
       -20 C).
   * - R3
     - The stability testbench saw the read loop at one output level only.
     - Moderate
     - The read loop is broken with out held at 13 levels from 0.3 to 1.5 V, and the least
       margin over them and the autozero phase is printed. It showed 31 deg with out at 1.0 V
       at ss, where both halves of the read gate were off. The read gates' pfet is now lvt.
     - ``cds_stability`` at every corner.
   * - R4
     - The INL frames spanned 5 to 95 % of 500 ke-, 63 % of the full scale at ss.
     - Moderate
     - The INL testbench takes the full scale of its own corner and supply from one
       overexposed frame at code 0, then spreads its ten frames from 5 to 95 % of it.
     - ``lg_inl`` and ``trim_plate_floor``.
   * - R5
     - No row held the column sink's saturation voltage.
     - Moderate
     - The sink testbench prints the sink's 2 ID/gm with SN at 0.8 V, and the column level
       minus it.
     - Rows ``sink_saturation`` and ``sink_drain_margin`` at every corner. The first sink gave
       0.14 V at ff, so it is now W 100 / L 8.
   * - R6
     - Another seed gave offset sigmas of 2.29 and 2.37 mV, and the dark output moves by 0.18
       of any change of vref.
     - Moderate
     - The offset testbench prints the amplifier, held-sample and stack parts of each offset.
       The amplifier was the largest part, so its pair, folding sources and mirror are larger,
       its tail current is doubled and 2.3 pF on out holds its bandwidth. The HG sigma over
       300 samples went from 2.73 mV (30 samples, former sizes) to 2.05 mV, of which the
       column level through the stack is 1.8 mV. A make target runs the 300 samples outside CI.
     - ``cds_offset_hg`` and ``cds_offset_lg``, and the recorded 300-sample run.
   * - R7
     - A fresh clone ran CI in 1247 s on 8 cores before the drawn core existed.
     - Minor
     - The two configurations run side by side, frames are cut before corners, each frame
       carries only the photodiodes that it uses, and the hold testbench stops the clock
       after its frame.
     - CI wall time and the seconds of each testbench, recorded with each landing.
   * - D1
     - C_SN from charge steps on dg_pixel alone leaves out the photodiode's coupling and the
       follower's bootstrapping, so a model built on it reads 4 to 6 % high.
     - Serious
     - C_SN is taken from a charge step with the photodiode model on SN, a copy of the column
       sink and a 0.5 pF hold capacitor on col, at the HG reset level.
     - Row ``c_sn`` on the extracted dg_pixel, and ``model_hg_gain`` at every corner, whose
       model takes C_SN from the same step (``bench/model_sn.sp``).
   * - D2
     - Three analog configurations run one after another would take CI past 30 minutes.
     - Serious
     - One analog configuration holds the three drawn cells with one row group each, and it
       runs beside the models configuration. Each frame carries only the photodiodes that it
       uses, the trim picks from the LG capacitance of every code, the hold testbench stops
       the sequencer clock once the frame is over, whole-channel transients let their step
       grow to 10 ns where the channel is quiet, and the trim and INL frames, which take only
       slopes and a line fit, run with reltol 1e-3.
     - CI wall time, and the seconds of each testbench that ``.ci/run`` prints at its end
       (``dualgain/timing.py``). The planted fault that moves the model, ``sink_copy_narrow``,
       is caught by the sink rows, whose testbench takes seconds.
   * - D3
     - A reset test that counts unknown outputs after the first clock passes an output with no
       reset branch.
     - Moderate
     - The reset test asserts reset_n with the clock stopped and counts twice.
     - ``seq_reset`` (``bench/seq_reset_tb.sv``), and the planted logic fault
       ``valid_l_without_reset``, which leaves valid_l out of the reset branch and is caught.
   * - D4
     - The trim LSB cannot stay within 10 % of 1.14 fF at the MIM corners.
     - Moderate
     - Each step is judged in % of the same corner's HDR capacitance at code 16.
     - Rows ``core_trim_step_min`` and ``core_trim_step_max`` on the extracted dg_trim_caps.
   * - D5
     - The CDS gain is one whatever the hold capacitors are, so a spread row of the four cannot
       catch a slip, and no row runs the trim bank with MIM mismatch.
     - Moderate
     - The hold rows hold the extracted node-m and top-plate capacitance of each pair to a
       budget set from the offset split. The trim steps also run with 30 mismatch samples.
       The kit's combined models that signoff loads give a 1 um2 MIM a mismatch sigma of 0.47 %
       (sw_mm_cmim), not the 2.8 % of the kit's separate capacitor model that the finding
       used. With them the worst step at 3 sigma is 1.27 % of 114 fF at tt (30 samples on the
       extracted bank), under the 2 % that would call for larger bits, so no bit was resized.
       With 2.8 % a hand estimate gives 0.45 % of sigma for the code 15 to 16 step, and no
       equal-perimeter shape set reaches the 0.33 % that 2 % at 3 sigma needs.
     - Rows ``hold_m_hg``, ``hold_m_lg``, ``hold_top_hr``, ``hold_top_hs``, ``hold_top_lr`` and
       ``hold_top_ls``, and ``core_trim_step_min_mismatch`` and ``core_trim_step_max_mismatch``.
   * - V1
     - Frame memory: a dark frame after a 520 ke- frame read 318 e- (HG) and 4.5 ke- (LG) more
       than the first dark frame at tt, 247 e- and 2.5 ke- at ss, because a hold capacitor that
       still held the last frame's level kicked the column as it sampled again.
     - Serious
     - Every top-plate and bottom-plate switch closes for 0.6 to 0.7 us at the start of the
       frame while rst holds the column at its reset level. The second transfer pulse is 0.7 us
       long, so the photodiode model keeps under 1 e- of a 520 ke- packet for the next frame.
     - Rows ``frame_memory_hg`` (within 5 e-) and ``frame_memory_lg`` (within 100 e-) on
       ``bench/memory.sp`` at every corner, and the planted fault ``no_plate_precharge``.
   * - V2
     - The LG gain changed where HG clips, by about 9 % at tt on the signed-off channel, so the
       trim set a ratio 8 to 12 % away from the one that an HDR merge uses.
     - Serious
     - The HG plates are precharged again between the HG and the LG read. The LG read still
       sees the HG signal through any coupling of hs_top to ls_bot, whose charge is fixed while
       hs_top holds the HG signal, so the hold array is ordered to keep them apart
       (0.289 fF before, 0.059 fF now).
     - Rows ``lg_kink`` (within 0.5 %) and ``ratio_merge`` (within 1 % of 20) in the trim's
       verification at every corner, and ``make lg-slope``.
   * - V3
     - The dark level moved from +2 mV (ff) to +44 mV (ss) through the read gates' channel
       charge and the read stack's parasitics.
     - Serious
     - The x-side read gate of each pair (rx_h, rx_l) closes one tick before autozero opens,
       and half-size dummies on both bottom plates give back the m-side gate's charge.
     - Rows ``dark_hg`` and ``dark_lg`` (within 10 mV of X0) on ``bench/memory.sp`` at every
       corner.
   * - V4
     - Offset sigma close to its limit, 2.4 mV of the HG sigma from the column level.
     - Moderate
     - The read timing of V3 leaves the output almost insensitive to the column level.
     - ``cds_offset_hg`` and ``cds_offset_lg``, and ``make offset300`` in the offset notes.
   * - V5
     - A 20 mV step on vdd during a read moved out by 3.2 mV (tt) and 3.7 mV (ff).
     - Serious
     - The path was split by moving each device onto a clean copy of vdd: the x-side gate,
       the reset plates' sampling pfets, the amplifier's folding nodes through the input
       pair's overlap, and the m-side gate. The x-side gate is a pfet in an n-well on x with
       its driver on x, the reset plates' sampling pfets are lvt and W 2, the amplifier has
       input cascodes, and the m-side gate and its dummies run from a 330 kohm and 20 pF
       low-pass of vdd.
     - Row ``supply_read`` (at most 1 mV) on ``bench/supply.sp`` at every corner.
   * - V6
     - At ff and 1.89 V, code 0, the 99 % point of the full scale lay 1.41 % of full scale
       below the line through the 5 and 50 % points.
     - Moderate
     - vref is 1.22 V instead of 1.2 V, which leaves out room at the top of the LG range at
       1.89 V while x stays low enough during a large LG read at 1.71 V. The reported full
       scale is the smaller of the transfer limit and the charge where out leaves that line by
       1 %.
     - Row ``lg_top`` at 1.71 and 1.89 V at every corner, and ``lg_full_scale``.
   * - V7
     - A start held high through a reset launched a frame, and a reset during valid gave a
       falling edge that a receiver takes as a capture.
     - Moderate
     - Only a start edge seen while reset_n is high launches a frame. Reset clears valid at
       once, and the datasheet asks the receiver to capture only while reset_n is high.
     - ``seq_bench`` (two reset cases, 334 and 668 failures on the former sequencer).
   * - V8
     - The drawn cells cannot be placed as cells of a macro.
     - Serious
     - Not built yet: the hard macro with its pins, boundary and LEF.
     - Listed in ``signoff/pending`` under the cells not drawn yet.
   * - V9
     - The model's LG read was 2 to 21 % off the transistors'.
     - Moderate
     - The model was refitted on the new read timing and is judged on its LG gain.
     - Row ``model_lg_gain`` (within 3 %) at every corner.
   * - W1
     - After the read-timing repair the LG read still carries the HG signal through a coupling
       that no budget held.
     - Serious
     - The HG precharge and the array order of V2.
     - ``lg_kink`` on the whole channel with the extracted array.
   * - W2
     - A top-of-range row against the least-squares line could not fail on its own case.
     - Serious
     - The row judges the 99 % point against the line through the 5 and 50 % points. Judged at
       99 % of the reported full scale it could not fail either, because that full scale ends
       where the line is left by 1 % (-0.89 % on the former channel at ff and 1.89 V), so it
       judges 99 % of the transfer limit, which is then the reported full scale.
     - Row ``lg_top``, -1.41 % on the former channel at ff and 1.89 V.
   * - W3
     - X0, the top of the LG range and the dark level pull against each other.
     - Serious
     - With the read timing of V3 the dark level moves only 0.02 per volt of X0 minus the
       column level, so X0 is set by the top of the LG range alone (1.22 V).
     - Rows ``dark_hg``, ``dark_lg``, ``lg_top`` and ``lg_full_scale``.
   * - W4
     - The new rows could take CI past its time on a 2-core machine.
     - Serious
     - The dark levels come from the memory deck, the kink and merge packets run in the trim's
       verification, and no testbench discards a first frame any more.
     - The seconds of each testbench that ``.ci/run`` prints, at most 10,000 s summed.
   * - W5
     - SN at the macro's edge had no budget.
     - Moderate
     - The bench photodiode carries the transfer gate's drain (the kit's n+ to p-well diode of
       a minimum drain and 0.15 fF of wire, 0.3 fF in all). The MIM of SN went from W = L =
       1.1 to 1.0 um and C_HDR0 from 3.7 to 3.85 um, so c_sn is 7.11 fF at ss and the trim
       picks codes 11 (ss), 14 (tt) and 18 (ff).
     - ``c_sn`` on the drawn pixel and the trim at every corner.
   * - DS1
     - Phase margin and HG clip point stated without their conditions.
     - Minor
     - Margin given with 1 pF on out, clip point at 1.8 V.
     - ``cds_stability`` with 1 pF on out. No run at 1.71 V and ff.
