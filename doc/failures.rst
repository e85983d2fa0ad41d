.. ============================================================================
.. failures.rst    Design failures met and their fixes
.. ============================================================================

==========================
Cuyo-Split design failures
==========================

Each failure met during design is kept here with its cause and fix, so that
the same trap is not walked into twice.

1. Circuits
===========

1.1 Wide single-finger PMOS lost its drive
   In a one-device bench at slow_cold, a 117 um PMOS drawn as one finger
   measured 1.16 kOhm on resistance against 68 Ohm with 12 fingers, and
   sampler_tracking showed the TG time constant at 0.85 V rising to 2.4 ns.
   TG devices are now split into fingers of at most 10 um, and driver
   devices into fingers of at most 8 um, with junction areas worked out per
   finger.

1.2 Latch offset too large
   The first StrongARM had minimum cross-coupled devices and an 8 um tail.
   It gave about 9 mV of offset at its own input in a latch-only bench at
   typical, and comp_offset read 3 sigma of 6.9 mV at the preamp input at
   fast_hot over three samples. A 0.5 um tail lengthens the integration of
   the input pair, and larger cross-coupled devices bring sigma to 0.3 to
   0.65 mV.

1.3 Comparator remembered its last decision
   The NOR SR latch, driven straight from the StrongARM outputs, loaded them
   by its state, and comp_offset at typical saw the trip point move by about
   0.2 mV between the first and second decisions. Two-inverter buffers now
   sit between each output and the SR latch.

1.4 First conversions after reset were wrong by up to 32 codes
   Seen in adc_dc at typical, shortened to two conversions, during design.
   The register released the top-plate resets in reset, so the top plates
   floated at about 0.77 V from the operating point. When they were first
   reset, their charge lifted vcm to 0.6 V, where the narrow reset switches
   barely conduct, and 44 mV of differential error was sampled. The register
   now forces sample and sample_top high through reset, the top-plate reset
   PMOS is 3 um wide, because it leaks nothing in conversion, and the vcm
   decoupling is doubled to 7.5 pF.

1.5 Top-plate reset too slow for a step between conversions
   In adc_dc at typical, during design, the second input read 154 against
   166. With a 0.6 um reset NMOS the top plates kept 16 mV of the previous
   conversion's residue at the sampling instant, a time constant of about 22
   ns against 55 ns of reset after the TGs close. The NMOS is now 2 um wide.
   Its leakage at -0.15 V grows with it, but only the first trial of an
   input near full scale takes the top plate that low.

1.6 lsb_n dipped to -0.158 V at the start of conversion
   In adc_dc at every corner, during design, lsb_min_v read -0.158 V. E and
   the MSB plates fell while the N-side LSB drivers were still in their
   break-before-make gap, so the floating LSB network followed the top plate
   down. The E and MSB drivers now leave high-Z about 0.8 ns after conv, and
   the CI run reads -0.065 V at fast_hot.

1.7 Top-plate reset still too slow under the package
   During design, with the supplies and vref through the package at
   slow_cold, the memory bench read 167 uV of residue for a 0.499 V step
   (codes 370 to 654) and the whole converter 239 uV for the same two codes,
   both from the 2 um reset NMOS, which at 0.2 V of overdrive settles the
   top plate only to about e^-7.8 in the 55 ns of sampling. The NMOS is now
   4 um, and the same two runs read 1.6 uV and 0.5 uV (make memory on
   commit 5cc3487).

1.8 First conversion of a sine after a short reset
   During design, a sine at 101/1024 of the sample rate converted after six
   cycles of reset read 504 against the model's 507 at typical and 504
   against 506 at slow_cold on its first conversion, at the phase where the
   input is steepest. The top plates float at power-up, and their first
   reset lifted vcm to 0.51 V at typical, where it had not settled by the
   first sample. The weaker top-plate reset lengthened the sampling delay,
   and the input moved by 2 to 3 LSB in the extra time. The datasheet asks
   for 1.1 us of reset after power-up, and the sine run holds reset that
   long.

2. Benches
==========

2.1 Floating top plates in the weight bench
   In cdac_linearity at typical, the preamp's gate leakage lifted the
   floating top plates to about 0.77 V at the operating point. A 10 MOhm
   bench path to vcm now sets them at 0.30 V. It scales every weight of a
   side equally, so the ratios stand, and the bench refuses to write weights
   when the top plates are out of range.

2.2 Comparisons in ngspice control read as redirection
   In a .control block, "let x = a > b" writes a file named b and returns a.
   Benches use gt, lt, ge, le and eq.

2.3 Power bench too long with the register as transistors
   adc_power with eight conversions had run 20 minutes of CPU time without
   finishing when it was stopped. The register's 130 standard cells as
   transistors dominate, so adc_power now measures two whole conversions.

2.4 Time step moved the trip point
   In comp_offset at typical, a 200 ps step moved the trip point by about
   0.2 mV and made decisions non-monotonic near it, so the bench keeps 100
   ps.

2.5 Comparator search stopped on a metastable SR latch
   With the search steps cut from 27 ns to 8.5 ns, three of 90 comp_offset
   runs in the clean-clone CI run of commit 79f8d17 stopped at 0.6 ns with "timestep too small" (typical sample 6,
   fast_hot samples 11 and 27). The operating point had left the NOR SR latch
   at its metastable point (q and qb near 0.6 V), and the first transient
   steps failed as it resolved. The bench now sets the latch with comp low
   by an initial condition on q.

2.6 Routed register with its ports reordered
   With adc_power taking the routed netlist of the register, the operating
   point of the whole converter failed at once. The routed netlist lists the
   register's ports in another order than the RTL, so the cell subcircuit
   joined the top level's nets to the wrong pins. scripts/yosys_to_spice.py
   now takes the port order that the instances expect.

2.7 Operating point of the cell register at slow_cold
   The power split at slow_cold, with the register as routed standard cells,
   stopped after 23 minutes with every operating-point method failed, and a
   relative tolerance of 1e-4 did not help. The power-split bench now puts
   1 Tohm from every node to ground, which lets gmin stepping finish.

2.8 Power split stopped at fast_hot with the redrawn array
   With the array redrawn, before this fix, make power-blocks stopped at
   fast_hot after 623 ns of the transient, its step cut to 6e-22 s on node
   clk. A run with maxord=2 and one with the gear method stopped at the same
   time. A run with a minimum conductance of 1e-11 S, ten times ngspice's
   default, finished; adc_power of CI, without the shunts, ran through at
   every corner. The power-split bench now sets gmin=1e-11, which draws
   about 12 pA a junction.

2.9 Boundary DNL blind to a heavy carry
   With the levels of b9 to r raised by 8 LSB, the plan took the DNL of the
   MSB carries at the codes 16m + 7. A model test with b9 0.3 LSB heavier
   than the trials after it read 0.0003 LSB there and 0.30 LSB at code 504,
   because below b9's level the trials after it already reach code 504
   through r, so a heavy plate widens the code above its carry while a light
   one narrows the code below. The boundary DNL now takes the codes 16m + 7
   and 16m + 8 beside the segment boundaries 16m - 1, and both cases are
   tests.

2.10 Memory bench without an operating point at one mismatch sample
   In the clean-clone CI run of commit a01edd7, top_memory inside
   model_sndr at slow_cold, mismatch sample 23, found no operating point for
   its step run by gmin or source stepping, so the sndr row had no value
   there and the run failed. 1 Tohm from every node to ground lets it
   converge, and the same deck then reads 188.9 uV of residue, within the
   137 to 226 uV of the other samples at slow_cold.

2.11 Power bench stopped in reset with the eleven-trial register
   During design, adc_power at typical stopped at 13.9 ns, in reset with
   every node quiet, with its step cut to 6e-22 s on node vref. The same
   deck ran on with a minimum conductance of 1e-11 S, with 1 Tohm shunts,
   with a reltol of 1e-4 or with a step limit of 200 ps. The bench takes
   gmin=1e-11, ten times the default, which draws about 12 pA a junction at
   1.2 V.

2.12 Whole converter without an operating point at slow_cold
   With the 4 um top-plate reset and the package, the operating point of
   the whole converter at slow_cold failed by gmin and source stepping for
   the input of code 370 (adc_memory), and adc_dc fell back on the
   transient ramp, which can leave latches undecided. The frame of the
   whole-converter benches now sets 1 Tohm from every node to ground, which
   lets gmin stepping finish, as in the memory bench and the power split.
   In the clean-clone CI run of commit bacbeb5, adc_dc at slow_cold then
   stopped at 1.34 us with its step cut to 6e-22 s, cause unrecorded. The
   same deck ran through with a minimum conductance of 1e-11 S, as the power
   bench has (note 2.11), and with a step limit of 200 ps. The frame takes
   the minimum conductance, which draws about 12 pA a junction.

2.13 Power bench stopped on a package pin
   The first adc_power run under the package, at typical, stopped at 327 ns
   with its step cut to 6e-22 s on node vdd_pin, the node between the vdd
   lead's resistance and its inductance, which held no capacitance. Two
   runs with the register's routed wire capacitance added ran through, one
   with 0.5 pF from each pin node to the board and one without the 1 Tohm
   shunts, at 399.3 and 398.1 uW. The package model keeps the 0.5 pF of
   each lead, which sits on the board's side of the inductance.

2.14 Power split stopped on the vdd pin under the package
   In make power-blocks on commit 5cc3487, adc_power_blocks stopped with
   its step cut to 6e-22 s on node vdd_pin at typical (93 ns) and at
   slow_cold (593 ns), and ran through at fast_hot. At typical it stopped
   again with a step limit of 200 ps (295 ns) and with a minimum
   conductance of 1e-10 S (327 ns). adc_power, the same top level without
   the sensed supplies, runs through at typical in CI. Not fixed: the
   datasheet gives adc_power's pins at typical and no split at slow_cold.

2.15 Power bench timed out on a slower machine
   A clean clone of commit 112c5ed, run on a second machine of the class,
   ended in SIGNOFF FAIL because adc_power had not finished within its
   20-minute time-out. That time-out dates from the first cut and was not
   raised when the routed register (521 s) and then the package models
   (982 s on the machine that built the release) lengthened the bench, so
   it had less than a quarter of spare time. In the clean-clone CI run of
   commit 00e8ace the same circuits took 18 to 34 % longer than in that of
   5cc3487, and adc_dc and model_codes, each with 30 minutes, had less
   than twice their time as well. adc_dc and model_codes now have 40
   minutes and adc_power 45, each at least twice its time in that run, and
   the datasheet lists every bench's time-out beside its time.

3. Layout and extraction
========================

3.1 Magic painted over the cell of the previous run
   layout/cdac.tcl loaded the cell that Magic had saved in build/magic on
   its last run and painted on top of it, so a shape removed from the script
   stayed in the GDS. A trial without the lsb Metal2 route extracted the
   same 11.16 fF from lsb_p to the substrate as with it. The script now
   deletes the saved cells before it draws.

3.2 lsb node over the Cp budget on the first draw
   The first array joined the lsb patches by a mesh of 3 um TopMetal1
   straps and left on Metal2 under the plates, and the Cp script read
   14.7 fF against the 10 fF budget. Magic puts about 37 aF/um of fringe from
   every TopMetal1 edge to the substrate, even over a Metal5 plate, and the
   Metal2 route cost 4.4 fF. The lsb patches are now a comb of 1.64 um
   straps and the node leaves on TopMetal2, which read 9.7 fF.

3.3 Sawtooth at the cap corners
   With Cp at 9.7 fF and the bridge trimmed to 0.009 LSB at typical, the
   extracted array read 0.078 LSB at slow_cold and 0.075 LSB at fast_hot at
   nominal matching, against 0.05 LSB. A capacitance model of the extracted
   netlist with the MIMs scaled by 0.9 and 1.1 gave the same figures. The
   cause is the 4.4 fF from the lsb patches and route to top_p, which acts
   with the bridge but does not scale with the MIMs. A vss TopMetal1 line in
   the gaps around the LSB block cuts it to 1.95 fF and adds to Cp, and the
   corner figures fell to 0.0069 LSB. Cp is 16.2 fF as a result.

3.4 Bridge sized from the plan's formula
   Cb = (16 Cu + Cp) / 15 sized the bridge for 6.16 um, and the extracted
   array read a sawtooth of -0.24 LSB. The LSB plates couple 0.86 fF straight
   onto top_p, mostly bit 3, and their fringe to the lsb node is smaller than
   a unit's to its own plate. The script now solves for bits 0 to 3 spanning
   15/16 of a unit with both terms, which gave 6.04 um and 0.009 LSB.

3.5 Top-plate mesh cut by the lsb route
   A TopMetal1 lsb route up the gap beside the LSB block needed the two
   top-plate straps across that gap left out, which split the P top plate
   into two nets of 41 and 23 units, and LVS refused it. The route went up
   to TopMetal2 instead.

3.6 TopVia2 not written
   A 0.9 um square painted as via6 gave no cut in the GDS, because Magic
   writes TopVia2 with a 0.5 um border inside the contact area. The
   contact is now painted 1.9 um wide.

3.7 Notch beside the TopVia2 landing
   The 1.9 um landing on the 1.64 um lsb strap left notches of 1.55 um to
   the lsb patches, and the kit's deck reported 8 TM1.b errors. The landing
   now runs patch to patch.

3.8 Drawn reset cell simulated from its schematic
   With the lsb reset drawn as a cell and placed inside the sampler, the
   converter's weight bench read a sawtooth of 0.0139 LSB at typical against
   0.0023 LSB on the array's own bench. signoff fills in the subcircuits of a
   block simulated from its schematic from their schematics too, so the
   reset came without its route and with no drain area. The reset cells now
   sit beside the sampler at the top level, on its reset_n port, and both
   benches read 0.0022 to 0.0023 LSB.

3.9 Tracks shorted to vss by the inner dummies' line
   The first redraw moved the bottom-plate tracks to Metal3, where the
   Metal3 line that tied the inner dummies to the ring under row 0 already
   lay, and LVS reported vss shorted to bp9, bp8, bp7 and their images. The
   inner dummies now reach vss through the Metal4 strip under the centre
   site.

3.10 Stubs matched on Magic's own cells, not on the GDS
   Stubs were first sized in small test cells extracted straight from
   Magic's generated cells, where a strap and a 3.39 um stub added the
   same 0.088 fF to a unit. In the array extracted from its GDS, which is
   how signoff extracts, each stub added 0.031 fF more than a strap, because
   the MIM's own fringe to its plate is 0.48 fF in the first extraction and
   0.058 fF in the second. Every later trial went through the GDS.

3.11 Tracks seen sideways under the arms
   With Metal4 over every gap between rows, the classification still read
   up to 0.07 fF from a unit's track onto the top plate. Only the outermost
   track of a column coupled, sideways through the gap between columns to
   the TopMetal1 arms crossing it, and the buses coupled the same way to the
   top-plate exit. A Metal4 band along every row and a 17 um Metal4 shield
   under the exit took both to zero.

3.12 LSB shield against the LSB MIMs
   The shield moved out to leave the stubs their length touched the LSB
   MIMs, and the kit's deck reported 32 MIM.e errors (TopMetal1 0.6 um from a
   MIM) in each array. The shield keeps 0.6 um from the LSB MIMs, so the stubs
   end 3.72 um from their unit's centre, 0.12 um past the rim.

3.13 Notches beside stubs wider than the patch
   The short stubs matched a strap only at 3.56 um, wider than the 2.6 um
   patch, and the ledge beside each strap gave 176 TM1.b errors. A pad as
   wide as the stub removed them, but then the pad's edges beside each strap
   added coupling that no stub could follow (0.006 to 0.014 fF a stub). A vss
   Metal5 grid in every gap now stops each plate's fringe onto TopMetal1
   over the gap, a 2.29 um stub matches a strap, and the spread over the MSB
   units fell to 0.0044 fF (0.0062 fF with the bridge and the grid as
   finally drawn).

3.14 Top-tied units with Metal5 on vss loaded the top plates
   The sites above the bridges and at the top-plate exits first held units
   with the MIM on the top plate and Metal5 on vss. They added 0.11 pF a side
   to the top plates, on top of about 0.1 pF from the new shields, and the
   sampled gain fell from 0.76 to 0.73 at typical. Both plates of a top-tied
   unit are now on the top plate, and the vss grid hides its Metal5 from the
   units beside it. The sampled gain is 0.74 at typical with them. The tracks under the ring's top-tied site then coupled up to
   0.019 fF onto the top plate, so Metal4 covers every top-tied site.

3.15 Bridge drawn 5 nm wider than its schematic
   With the width trimmed in 5 nm steps, the extraction read the bridge at
   6.55 x 5.98 um where the schematic held 6.545 x 5.975 um, because the
   kit's generator centres the device on the 5 nm grid. LVS passed within its
   1 %. The bridge is now sized in 10 nm steps, and its width and length are
   traded against each other to trim below one width step.

4. Logic
========

4.1 Reset during the trials turned the TGs on under the drivers
   The register forced sample and sample_top high as soon as rst_n fell,
   while conv was cleared only at the next rising edge. A reset asserted in
   cycle 9 of a conversion held the input TGs on with the MSB drivers
   enabled for most of a cycle, and the register bench counted one overlap
   of sample and conv. Cutting conv with rst_n as well still left a reset
   that falls just before a falling edge, or a short pulse that spans one,
   able to turn the TGs on within a driver's release time or to re-enable
   the drivers under them. Reset now reaches the windows only through their
   flops, so the drivers are released at the first rising edge in reset and
   the TGs close at the falling edge after it. The bench asserts resets 1 ns
   after a rising edge and 0.5 ns before a falling edge, and drives a pulse
   across a falling edge that the register must ignore.

4.2 Clock tree too slow for the 1 ns outputs
   With the flow's default sg13g2_buf_4 clock buffers, the outputs to the
   drivers and the sampler missed their 1 ns at the slow Liberty corner by
   10 to 30 ps. The tree is built of sg13g2_buf_8, which takes about 0.1 ns
   off its latency, and repair aims 0.2 ns past zero slack.

4.3 Trial bits cleared under the released drivers
   The first cut of the eleven-trial register cleared its trial outputs at
   the edge that starts cycle 0, where conv now falls. The MSB drivers leave
   their outputs about 0.8 ns after conv, so for that time they would have
   driven the plates toward the code 0 while the top-plate reset closed,
   drawing charge from vref and kicking the top plates by an amount that
   depends on the code. This was found by reading the driver's enable delay
   against the register, before any converter run. The outputs now hold the
   last trial through cycle 0 and clear at the edge that starts cycle 1, and
   the register bench expects that state in cycle 0. A copy that clears at
   cycle 0 fails the bench with 9183 failures.
