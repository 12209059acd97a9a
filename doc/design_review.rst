Design review
=============

The plan of the channel was reviewed before design work started, and once more later by
reading the plan and the specification. Each finding below was shown with a failing case. The
last column names the row or testbench that now covers it. Rows whose name starts with
``trim_``, ``read_`` or ``pd_`` are the project's own, in ``signoff/dualgain.toml``.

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
       ``trim_plate_floor`` (``lginl.plate_min_v`` at least 0 V in the 475 ke- frame).
   * - F2
     - Trim at ff with MIM low and at the crossings: with C_SN in junction and gate
       capacitance the ratio moves against the HDR capacitor and code 31 cannot reach 20.
     - Serious
     - About 4.1 fF of C_SN is cap_mim_m3_1, so the ratio follows the MIM corner. Every trim
       bit is a MIM swap of equal perimeter, so its step follows the MIM area capacitance.
     - ``ratio_trimmed`` and ``ratio_held`` at every corner. The crossing runs are not built
       yet and are listed in ``signoff/pending``.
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
     - The HG range is 34 ke-, larger HG reads are clipped, and the OTA recovers in the next az.
     - The 400 ke- frame of the chain testbench, whose LG slope sets ``function_tt`` and
       ``function``.
   * - F6
     - The whole sign-off on 8 cores overran 30 minutes with full trim searches.
     - Serious
     - The trim procedure measures at code 16, picks and verifies the code, and holds it, in
       at most six frames. Full scale comes from one overexposed frame and three check frames.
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
