.. ============================================================================
.. design_review.rst    Findings against the plan and their coverage
.. ============================================================================

=====================
Cuyo-Split plan review
=====================

1. Findings
===========

The plan was reviewed before design against the specification and the locked
limits, by reading and hand calculation only. A second reading of the plan
added two cases (S1 and S2). Each finding is listed below with the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Input sampled on the LSB segment drives lsb_p to about -0.52 V at
       +0.85 V, the off reset NMOS conducts and about 2 LSB of charge leaks
       (up to 3.7 LSB at fast_hot).
     - high
     - The LSB segment holds no input charge. The extra unit E on the top
       plate is sampled, the LSB plates and T stay at vss while sampling and
       the lsb nodes are reset to vss.
     - adc_dc prints lsb_min_v and lsb_max_v at every corner; adc_codes at
       ±0.85 V; model_agreement
   * - R2
     - TGs sized only to settle in 6 ns give an even tau variation of 2 to
       3 ns at slow_cold, HD3 near -56 dBc and about 55 dB SNDR, and a model
       without a sampler term would not see it.
     - high
     - TGs sized for linearity, about ten times the settling width. The model
       applies the measured tau(v) as e = -tau(v) dv/dt.
     - sampler_tracking at every corner; model_sndr reads its tau table
   * - R3
     - With both terminators at vss every transition sits half an LSB high and
       four of the eight DC inputs read one code low with ideal parts.
     - medium
     - The N-side terminator T is driven to vref during conversion.
     - adc_dc code_error_lsb at typical; the model test of the ideal transfer
       at the eight inputs (tests/test_converter.py)
   * - R4
     - Per-instance length and width mismatch, not scaled by area, was left out
       of the offset budget, giving 3 sigma near 4 mV at fast_hot.
     - medium
     - Preamp pair at L of 0.5 um or more in at least four repeated instances
       a side, latch pair at L of 0.3 um or more, pair capacitance counted in
       the top-plate attenuation.
     - comp_offset, 30 samples at every corner, binding and stretch rows
   * - R5
     - d_cosim draws no power, so the register's 60 uW would be missing from
       the power figure.
     - medium
     - adc_power runs the register synthesised onto the kit's standard cells
       and simulated as transistors.
     - adc_power at typical
   * - R6
     - Read as the largest boundary DNL, MSB carries included, the sawtooth
       row fails for about one seed in four with 6 x 6 um units.
     - medium
     - sawtooth_lsb is the step that the LSB segment leaves at each boundary.
       The largest boundary DNL is printed beside it as boundary_dnl_lsb.
     - cdac_linearity prints both; tests/test_transfer.py holds weights where
       the two differ
   * - R7
     - Plan budgets come to about 43 minutes of CI on 8 cores.
     - medium
     - All weights in one ngspice session, the offset by bisection in one
       session, faults aimed at short rows.
     - CI wall time and bench times in each closing note
   * - S1
     - The sawtooth figure was signed, so an oversized bridge (Cb sized for
       Cp = 1.5 Cu against an extracted 0.7 Cu) would read -0.67 LSB and pass
       a row with only a maximum.
     - high
     - sawtooth_lsb is the magnitude, \|15 LSB - L15\| / LSB.
     - tests/test_transfer.py checks a bridge too small (0.888 LSB) and one
       too large (0.665 LSB)
   * - S2
     - alterparam takes effect only after the deck is expanded again, which
       redraws the kit's mismatch, so a bisection would test a new comparator
       at each step and understate the offset.
     - high
     - comp_offset steps the input source with alter, without reset, so one
       draw serves the whole search, and it repeats the search on the same
       sample and fails unless both agree.
     - comp_offset at every corner. A probe of one mismatched NMOS, run
       once outside CI, showed that ngspice without .option seed redraws at
       every reset (7.53, 6.45, 6.36 uA), while with the fixed seed that
       signoff sets the draw holds (8.17 uA three times).

The d_cosim instance and every bridge are given explicit 50 ps delays, because
XSPICE defaults to 1 ns. The top-plate reset switches stay at minimum length,
because a longer switch leaks more at -0.15 V and fast_hot.
