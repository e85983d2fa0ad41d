.. ============================================================================
.. design_review.rst    Findings against the plan and their coverage
.. ============================================================================

======================
Cuyo-Split plan review
======================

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

2. Layout findings
==================

The plan for the drawn array was reviewed after the first cut, by reading
the kit's extraction rules, DRC decks and capacitor models. Its five findings
are listed below with the layout as built and the test or run that covers
each. The figures are from ``signoff run signoff/cdac.toml`` and the Cp
script on commit 418d5a1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - failing case
     - as built
     - test or run
   * - L1
     - Metal of another net over a MIM is not extracted, so a strap over a
       unit would add an unseen coupling.
     - The site pitch is 10.6 um, which leaves 5 um between the generator's
       TopMetal1 patches for a 1.64 um strap. Every strap lies over its own
       net's units or in a gap. The lsb node leaves on TopMetal2 along a gap,
       clear of every MIM by 1.3 um.
     - scripts/layout_rules.py on both arrays, mim_cover and
       mim_cover_unit_bridge at 0 um2; tests/test_layout_rules.py holds a
       strap over a MIM
   * - L2
     - The weight bench read only its own side's top plate.
     - cdac_linearity writes the rise of both top plates for every plate.
       A P plate's gain is the rise of top_p - top_n, an N plate's the rise
       of top_n - top_p, and model_sndr and model_codes take the same gains.
     - tests/test_transfer.py (cross coupling of a quarter of bit 3 onto
       top_n), cdac_linearity
   * - L3
     - Coupling from lsb_p to top_p counted as Cp would oversize the bridge.
     - scripts/lsb_parasitic.py classes every capacitor on each lsb node:
       to its own top plate 1.95 fF (subtracted from the drawn bridge), to
       the other top plate 0 fF, to the LSB plates (switched), and the rest
       as Cp. It also takes the LSB plates' own coupling onto the top plate
       (D, 0.68 fF), which the plan did not name.
     - the script's printed classes; sawtooth_nominal_typical 0.0023 LSB
   * - L4
     - A switched plate beside the bridge couples straight onto top_p.
     - The bridge at (1, 0) has its terminator on one side, the top-plate
       via site above and dummies on the two others. The Metal5 plates are
       3.4 um apart.
     - sawtooth_extracted 0.037 LSB over 30 samples; D in the Cp script
   * - L5
     - A fixed Cp above 10 fF would leave more than 0.02 LSB at a cap corner.
     - The lsb route is drawn in the cell to its pin. The reset switch and
       its route from that pin are a drawn cell of their own (lsb_reset,
       layout/lsb_reset.tcl), extracted with the array, and every bench
       that holds the array holds it too. The corner spread was set by the
       3 fF of lsb-to-top_p coupling at the edge of the LSB block rather
       than by Cp (failure note 3.3). A vss shield around the block removes
       most of it and raises Cp to 16.4 fF, over the 10 fF budget, which
       signoff/pending lists.
     - sawtooth_nominal, 0.006 LSB worst at slow_cold; the Cp script

3. Stability and start-up
=========================

No stability row applies, because no amplifier in the converter has a
feedback loop. The preamp is an open-loop PMOS pair with rppd loads and no
common-mode feedback, and the bias is an rppd resistor into a diode-connected
NMOS with mirrors, which has exactly one operating point and so needs no
start-up circuit. The bias_start bench ramps the supply from zero in 1 us at
every corner and prints each bias current once settled, with the settling
time to 1 %.

4. Register, model terms and faults
===================================

The second half of the plan (the register's sequences and flow constraints,
the model's memory and noise shares, and the two planted faults) was reviewed
after its first cut, by reading and hand calculation only, against the
specification, the plan, the register and its benches, the flow's
configuration and constraints, the model and the fault patches. Its five
findings are listed below with the fix and the test or run that covers each.
None moved a binding row past its limit.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - With rst_n forcing sample and sample_top at once and cutting conv,
       a reset falling 0.5 ns before a falling edge turned the TGs on about
       0.3 to 0.6 ns before the E and MSB drivers were released, and a pulse
       across a falling edge with no rising edge re-enabled the drivers
       under the TGs for about 12.6 ns.
     - low
     - Reset reaches the windows only through their flops (failure note
       4.1).
     - sar_register_tb asserts resets 1 ns after a rising edge and 0.5 ns
       before a falling edge and drives a 5 ns pulse across a falling edge.
       The two earlier registers fail it with 50 and 52 failures.
   * - G2
     - The kT/C term took the 64 sampled units alone, while the charge is
       frozen on the whole top-plate node, so it read 14 to 16 % low.
     - low
     - The term is referred to the input through the sampled gain.
     - tests/test_converter.py (a gain of 0.5 gives sqrt(2) times the
       noise); noise_ktc_uv of model_sndr at each corner
   * - G3
     - Two equal steps of the whole converter left 350 and 194 uV on the
       top plates, so part of the residue depends on the converter's state,
       which the linear memory term cannot hold and which no multiple of
       alpha bounds.
     - low
     - None in the design. signoff/pending lists the gap with a bound by
       hand calculation of at most 0.28 dB at slow_cold.
     - signoff/pending, memory_whole_converter
   * - G4
     - adc_power simulated the netlist before clock-tree synthesis, so the
       nine clock buffers of the routed register (about 63 uW by the kit's
       Liberty) were not counted.
     - low
     - adc_power simulates the routed netlist of the flow.
     - adc_power at typical
   * - G5
     - The benches give the register 0.15 ns to its outputs, while the
       routed register takes 0.77 to 0.94 ns at the slow Liberty corner,
       which leaves the first trial 5.6 to 5.9 ns of settling against the
       5 ns budget, never simulated.
     - low
     - None needed. adc_dc at slow_cold with the d_cosim delay set to 0.9 ns
       in a copy converts all eight inputs exactly.
     - signoff sim of adc_dc at slow_cold on the tree of commit 254701c
       with that delay, run once outside CI (0 LSB, lowest lsb node
       -0.056 V, 374 s)

The review found these cases to hold: the conversion sequence of cycles 0 to
15, a reset at every cycle within the constraint's window, power-up with
unknown flops, the cosimulation wrapper's port order, the flow's loads and
slacks, the comparator's load on comp, the signs of the memory, tracking and
comparator noise terms, the method of the noise shares, and both planted
faults, each caught for the reason it was written for.
