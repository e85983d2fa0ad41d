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
     - The top-plate reset NMOS is 4 um (A4, failure note 1.7), which
       takes the state-dependent part away.
     - make memory at slow_cold: 1.6 uV on the memory bench and 0.5 uV on
       the whole converter for the same 0.499 V step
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

5. Review of the first release
==============================

The first release, with every binding row met and the array drawn and
extracted, was reviewed against the specification and the plan by reading
every SPICE block and bench, by hand calculation and by a few short runs. The
runs were two at typical, LVS and extraction of the array with every extracted
capacitor on the top and bottom plates classified by its other net (variants
of the drawing were extracted without DRC), and a probe of the whole converter
at three corners with vref through 0.3 ohm and 1.5 nH. No requirement was
eased. X1 and X2 are fixed by the redrawn array of section 9.1 of the plan,
and A1 to A5 by the package step of section 9.3.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - A TopMetal1 strap across one of a unit's 0.6 um Metal5 rims adds about
       0.17 fF onto the top plate, and a unit had two to four such straps
       according to its neighbours. Bit 5 coupled 1.263 fF a unit and bit 7
       1.008 fF, against a mean of 1.051 fF. With the tracks of X2 this left
       ±0.27 LSB of INL and 0.37 LSB of DNL (codes 383 to 384) at nominal
       matching, against the 0.05 LSB aim of section 7 of the plan, and most
       of the 0.603 LSB on the boundary DNL stretch row.
     - high
     - The array is redrawn (layout/cdac.tcl). Every MSB and E unit carries
       the same TopMetal1 across its four Metal5 rims. Where the neighbour is
       a unit of the same top plate this is a 1.64 um strap, and elsewhere a
       2.29 um stub that ends 3.72 um from the unit's centre and extracts the
       same coupling. A vss Metal5 grid in every gap, 0.24 um from the
       bridge's plate, stops each plate's fringe onto TopMetal1 over the gap,
       which lets a stub that short match a strap. Each unit's TopMetal1
       patch is narrowed to 2.6 um (cap_surround of 1.7 um in the generator),
       so that the vss shield of the LSB block keeps 0.6 um from the LSB
       MIMs and 1.64 um from the stubs outside. The site above each bridge
       and each top-plate exit of the dummy ring hold top-tied units, with
       both plates on the top plate, so every neighbour of a unit is a full
       unit.
     - inl_nominal (INL within 0.05 LSB) and dnl_nominal (largest DNL within
       0.1 LSB) of signoff/cdac.toml, at nominal matching at every corner on
       the extracted array, 0.029 and 0.029 LSB worst at fast_hot in the CI
       run of commit 42ef895. unit_coupling_spread (at most 0.02 fF) from the
       bench unit_coupling, which runs scripts/lsb_parasitic.py --units on
       the extraction of the cell cdac_units, the same drawing with each MSB
       and E unit's plate and track on nets of their own, 0.0062 fF in that
       run.
   * - X2
     - Bottom-plate tracks in the slots from -1.35 to +1.15 um ran under the
       3 um TopMetal1 straps in every gap between rows, with 0.05 to 0.11 fF
       a gap. A track's length followed the row of its bit's lowest unit in
       the column, so the coupling ranged from 0.014 fF a unit (E) to
       0.226 fF (bit 5). This broke the rule of section 7 of the plan that no
       top-plate strap runs along a bottom-plate route.
     - high
     - The bottom-plate tracks are moved to Metal3 and the buses to Metal2.
       A vss Metal4 shield lies over the tracks in every gap between rows and
       reaches 0.2 um under the plates. A Metal4 band runs along every row
       under the arms that cross the gaps between columns, Metal4 covers each
       top-tied site, and a 17 um Metal4 shield lies under the top-plate exit
       across the bus strip, because extraction coupled the outermost track
       of a column sideways to TopMetal1 over the next gap and the buses to
       the exit. One track slot a side is kept free for the redundant trial
       of section 9.2 of the plan.
     - The same rows and bench as X1. In the CI run of commit 42ef895 every
       unit's track and share of its bus couple less than 0.00005 fF onto
       its top plate.
   * - A1
     - The 21.7 pF of on-chip decoupling behind 1 nH rings near 1.1 GHz with
       a Q near 23 once the bench's 10 ohm is taken away. With vref through
       0.3 ohm and 1.5 nH, the probe at slow_cold read vref up to 3.2 mV off
       at the first decisions (0.23 mV with 10 ohm), about 0.6 LSB at the top
       plates at the second trial. The eight DC inputs still converted
       exactly.
     - high
     - Every whole-converter bench feeds its supplies through package models,
       and vref gets a damped decoupling bank on chip, sized against the
       redundancy of the eleventh trial.
     - Built. Every whole-converter bench feeds vdd, vss, vdd_d, vss_d and
       vref through 0.3 ohm and 1.5 nH each. vref_bank holds 80 pF of NMOS
       gate behind 10 ohm. The bench vref_error reads vref - vss at every
       decision instant of two conversions at ±0.88 V, and the rows
       vref_error_redundant (4 LSB) and vref_error_lsb_trials (0.1 LSB) hold
       it at every corner. The failing case was not reproduced on this
       bench. During design, without the bank, it read 0.022 LSB at
       slow_cold. The first trial's step dipped vref by 16.3 mV without the
       bank and 9.4 mV with it, and the ringing had died out by the decision
       instant in both, so the bank is sized by the plan and not by a
       failing run.
   * - A2
     - The model's tracking term takes the TGs' share of the time constant
       alone. The 500 ohm source drives 1.3 to 2.2 pF of TG capacitance that
       moves with the input, and its share varies by about 0.11 ns over the
       input range at typical against 0.017 ns for the TGs, about 43 uV of
       distortion against 8 uV.
     - medium
     - The model takes the time constant of the whole input path, source and
       TGs, and a row of the project holds that path's spread.
     - Built. sampler_tracking measures every TG of both sides and the
       whole path from the source to each plate's charge, and the row
       input_path_tau_spread (0.28 ns) holds the path's spread. model_sndr
       applies each side's delay weighted by its plates. make sine converts
       a sine at 101/1024 fs from three phases at typical and slow_cold,
       and all 24 codes are within 1 LSB of the model's, with an effective
       delay of 4.13 and 5.03 ns against the model's 4.08 and 4.86 ns.
   * - A3
     - The supplies have no decoupling, and the register shares the analog
       supply. The clock tree's 0.65 pF switches at the falling edge, the
       latch's decision instant, through the analog vss, which is also the
       DAC's low level and the return of the preamp's loads.
     - medium
     - The register gets supply pins of its own (vdd_d and vss_d) with damped
       decoupling, and the analog vdd gets MOS decoupling on chip.
     - Built. The register and its clock tree take vdd_d and vss_d, with
       register_bank (29.6 pF behind 10 ohm), and vdd_bank puts 59 pF
       behind 7.7 ohm on the analog supply. Covered by adc_dc, adc_power
       and model_codes under package models at every corner they run, and
       by register_timing.
   * - A4
     - With 0.2 V of overdrive at slow_cold the 2 um reset NMOS settles the
       top plate only to about e^-7.8 in 55 ns. A time constant 25 % longer
       would account for the 350 uV that one whole-converter run read,
       against 79 uV from the memory bench.
     - low
     - The reset NMOS is widened to about 4 um, and its leakage at fast_hot
       is checked again at ±0.88 V.
     - Built. The reset NMOS is 4 um (failure note 1.7). make memory reads
       the residue of the same 0.499 V step at slow_cold as 1.6 uV on the
       memory bench and 0.5 uV on the whole converter, against 167 and
       239 uV with 2 um, so the gap between them is closed. make fullscale
       converts ±0.88 V and inputs 0.2 LSB from the transitions next to
       them at fast_hot, each to its ideal code, with the lowest top plate
       at -0.076 V.
   * - A5
     - The tail node follows the lower top plate and kicks the tail's gate,
       which sits on a 15 uA diode with a time constant of about 6 to 7 ns.
       After an MSB step top_n - top_p moved by 0.32 mV between 7.7 and
       15.4 ns.
     - low
     - vbp is decoupled to vdd.
     - Built. Two PMOS gates of 200 um² put 4.6 pF from vbp to vdd. The
       bench trial_settling reads top_n - top_p at b8's decision instant
       after a full-scale b9 against its settled value, held by the row
       trial_settling (0.25 LSB) at every corner. During design the kick on
       vbp fell from 5.1 mV to 0.7 mV at slow_cold with the capacitor.

The same review found the comparator noise bench fair to conservative, and
the weight bench, kT/C, the sampled gain and the memory term consistent with
the circuit. The offset bench was found complete in its mismatch sources and
the drivers' break-before-make sound. Note that the datasheet gives the
comparator's offset and noise at the preamp input, where they are 1.3 times
smaller than at the converter's input.

6. Review of the second-release plan
====================================

Section 9 of the plan was reviewed before design against the specification,
the whole plan and the first release, by reading and hand calculation only.
Its five findings changed the plan as listed below, and no requirement was
eased. F5 is built with the redundant trial and F3 with the package step.
The other fixes are not built yet, and each is left to the step of section
9 named in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - At a quarter of the current the preamp's output time
       constant grows to about 2 ns. With an input of 759.5 LSB at
       slow_cold, b9 leaves 0.35 V on the top plates, beyond the preamp's
       linear ±0.11 V, and b8's residue is -0.5 LSB. An equaliser released
       1 ns after the rising edge leaves about 3 LSB of the previous decision
       at b8's decision instant (5 LSB without one), against ±8 LSB of
       redundancy of which vref takes half. b4 after r keeps 0.1 to 0.2 LSB,
       which moves every 16-code boundary, and no bench sees it.
     - high
     - The equaliser is held until the drivers' large step is over, timed
       from their own enable (about 3.5 to 4 ns at slow_cold), and the tail
       current is chosen against that memory. comp_decision gains an
       overload case held as a row, and the model gains a comparator memory
       term.
     - Not built yet. Left to the comparator-noise and power step (section
       9.4 of the plan). To be covered by the overload row of comp_decision
       at every corner and by model_sndr with the memory term.
   * - F2
     - The preamp's noise over 1 kHz to 100 GHz is kT/C-like and does not
       depend on its current, and the latch's part is divided by an unchanged
       gain, so about 145 uV stays at the preamp input. The offset limit lets
       the pair shrink to a sampled gain of about 0.89 at best, which still
       gives at least 163 uV at the converter's input.
     - medium
     - Explicit capacitance on the preamp's outputs brings its own noise to
       about 117 uV with about a third of the current, and comp_noise is held
       at the converter's input as a row.
     - Not built yet. Left to the comparator-noise and power step (section
       9.4 of the plan). To be covered by the comp_noise row at every corner
       and by the comparator share of model_sndr.
   * - F3
     - The register draws about 0.5 pC in 0.2 ns at a rising edge. On 1 to
       2 pF of its own capacitance behind 1.5 nH its supply drops by 0.25 to
       0.5 V and rings at about 2.4 GHz for most of a cycle, which slows the
       0.80 ns outputs to 1.1 to 1.2 ns against their 1 ns. Static timing
       cannot see this.
     - medium
     - 20 to 30 pF of damped decoupling on vdd_d is placed beside the cell
       rows, because the kit's decap cells break M1.b. The register's output
       timing at the slow corner is shown on the packaged supply.
     - Built. register_bank holds 29.6 pF of PMOS gate, 25 pF of it behind
       10 ohm. The bench register_timing runs the routed register as the
       kit's transistors with its wire capacitance from the flow's SPEF, on
       vdd_d and vss_d through the package, and the row
       register_output_timing holds every output to the drivers and the
       sampler within 1 ns at slow_cold. adc_power runs the same netlist on
       the same supply. The failing case was not reproduced: without the
       bank vdd_d drooped by 98 mV rather than 0.25 to 0.5 V and the outputs
       settled in 0.67 ns, against 30 mV and 0.70 ns with it (a copy of
       register_timing without the bank's instance, and the CI run of commit
       5cc3487), so the bank is kept for the droop and sized by the plan.
   * - F4
     - A decoupled one-branch vbp needs 100 to 180 ns a pF to wake, and vcm
       (80 kOhm on 7.5 pF) about 600 ns, against 250 ns of idle time at
       2 MS/s. If the rate modes switched them off, b9 and b8 would be
       decided on a half-biased preamp.
     - medium
     - In the rate modes only the preamp's tail is gated, and it is woken at
       the sampling instant. The reference, vbp and vcm stay on, and
       everything is off only in power-down, whose wake-up time is a row.
     - Not built yet. Left to the step of drawn blocks and modes (section
       9.5 of the plan). To be covered by the codes and power of the rate
       mode at each rate and by the wake-up row.
   * - F5
     - With the levels of b9 to r raised by 8 LSB, the MSB carries move to
       the codes 16m + 7 (503 to 504, 759 to 760). A boundary DNL taken at
       16m - 1 alone would print 0.05 to 0.1 LSB while the DNL at the
       carries stays near 0.3 LSB, worst of 30 samples.
     - low
     - The boundary DNL is taken at 16m - 1 and on both sides of each
       carry, 16m + 7 and 16m + 8, because a plate lighter than the trials
       that stand in for it narrows the code below its carry and a heavier
       one widens the code above it (failure note 2.9). The largest DNL
       anywhere is printed beside it, and the sawtooth stays at 16m - 1.
     - Built. tests/test_transfer.py holds b9 0.3 LSB heavy and 0.3 LSB
       light against the sum of the rest and sees 0.30 LSB at codes 504 and
       503, where the codes 16m - 1 alone read under 0.01 LSB.

The review found these cases to hold: the redundant levels and the range of
the code, bit 3 held through the bridge with T and E unchanged, the lsb nodes
during the redundant trials, the adder's timing, the windows with a trial in
cycle 15, reset in mid-conversion and power-up, the size of the vref bank
(about 65 to 90 pF of MOS capacitors, under the existing MIM bank), the
leakage of the wider reset, the preamp's headroom and gain at slow_cold, the
equaliser against the latch's evaluation, the power estimate of about
190 uW, the 1 ns outputs under static timing with a smaller clock tree, and
clock gating with valid left ungated.

7. Review of the datasheet
==========================

The second release's datasheet was read against the figures of its runs and
against a run of the array bench at fast_hot on mismatch seeds 1 to 120. The
finding below changed two statements and no circuit or figure.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The datasheet bounded the sawtooth over mismatch at 0.05 LSB, which 7
       of 120 seeds exceed at fast_hot, and gave vref's average current as
       35 uA against 50 uA.
     - low
     - Both statements give the project's own figures.
     - cdac_linearity and adc_power
