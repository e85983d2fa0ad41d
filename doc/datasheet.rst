.. ============================================================================
.. datasheet.rst    Cuyo-Split converter datasheet
.. ============================================================================

===========================================================
Cuyo-Split 10-bit 4 MS/s differential SAR ADC in IHP SG13G2
===========================================================

1. Description
==============

Cuyo-Split converts the I or Q baseband of a low-IF receiver with 10 bits at
4 MS/s. It samples on the bottom plates of the MSB segment of a 6+4 split
capacitor array and resolves one bit in each cycle of a 64 MHz clock. The
bridge capacitor is sized from the extracted layout so that it cancels the
parasitic at its low-side node, and the LSB segment keeps its exact weight.
The 16-code sawtooth of the usual split array is therefore removed, and its
absence is shown on the extracted array at every corner and over mismatch.

Its key features are listed below.

- 10 bits at 4 MS/s, ±0.9 V differential full scale from a 0.9 V reference
- INL within 0.41 LSB and a 16-code sawtooth within 0.05 LSB on the
  extracted array over corners and 30 mismatch samples
- SNDR of 59.02 dB at 101/1024 fs and -1 dBFS from the model, worst
  over corners and mismatch
- 378 uW at 4 MS/s and the typical corner, register included
- one 1.2 V supply (1.14 to 1.26 V), -40 to 85 C
- every analog block on sg13_lv devices, the register on sg13g2_stdcell

The block diagram below shows the P side. The N side is its mirror image and
takes the complement of every bit.

.. code-block:: text

               sample                     sample_top
                 |                            |
   vinp --[TG]--+-- bp9..bp4, bpe --|| 32..1, E ||--+-- top_p --+--> preamp --> StrongARM --> SR --> comp
         (x7)                                       |   [TG]-vcm    (PMOS,      (PMOS input)
                                                    Cb              rppd)
   cdac_driver -- bp3..bp0, bpt --|| 8..1, T ||-----+-- lsb_p --[NMOS]-- vss
   vref --> cdac_driver (break-before-make) --> bottom plates      bias: vbp, vcm = vref / 3
   clk --> latch clock buffer;  clk, comp --> sar_register --> b9..b0, conv, sample, sample_top, data, valid

2. Pins
=======

The pins of the top level, cuyo_split, are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - pin
     - direction
     - level
     - function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
     - core supply and ground
   * - vref
     - input
     - 0.9 V
     - DAC reference, decoupled on chip
   * - vinp, vinn
     - input
     - 0.45 V common mode
     - differential input, ±0.9 V full scale
   * - clk
     - input
     - 0 / vdd
     - 64 MHz clock, 50 % duty cycle
   * - rst_n
     - input
     - 0 / vdd
     - synchronous reset, active low, stable from half a period after a
       rising edge to the next rising edge
   * - data[9:0]
     - output
     - 0 / vdd
     - offset-binary code, loaded at the rising edge that starts cycle 0
   * - valid
     - output
     - 0 / vdd
     - one-cycle strobe with each new code

3. Operating conditions
=======================

The converter is specified over the conditions in this table. Each bench
drives the converter through the source impedances given here.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - condition
     - value
     - note
   * - supply vdd
     - 1.14 to 1.26 V
     -
   * - temperature
     - -40 to 85 C
     -
   * - reference vref
     - 0.9 V
     - through 10 ohm and 1 nH
   * - input common mode
     - 0.45 V
     - each input through 500 ohm
   * - clock
     - 64 MHz
     - through 50 ohm, 100 ps edges
   * - output load
     - 10 fF
     - on each of data[9:0] and valid

The corners of the sign-off are listed in this table. The three crossings of
section 11 add fast devices at low supply and each device corner against the
other passive corner.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - vdd
     - temperature
     - resistors, capacitors
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - worst case
   * - fast_hot
     - ff
     - 1.26 V
     - 85 C
     - best case

4. Conversion timing
====================

A conversion takes 16 clock cycles, numbered 0 to 15 from the rising edge
that starts each. The latch evaluates while clk is low, and the register
captures each decision at the next rising edge. The cycles are listed in
this table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - cycle
     - action
   * - 0 to 3
     - Sampling window. The top plates sit on vcm and the lsb nodes on vss.
       The MSB and E bottom plates track the input through the TGs, from the
       falling edge of cycle 0, and the LSB plates and T are held at vss.
   * - 4
     - The top-plate switches and lsb resets open at the rising edge, which
       is the sampling instant. The TGs open at the falling edge.
   * - 5 to 14
     - Trials of b9 down to b0. Each trial bit is set at the rising edge,
       the DAC and preamplifier settle in the high half, and the latch
       decides in the low half.
   * - 15
     - Spare. The MSB drivers are released at its rising edge, one and a
       half cycles before the TGs close again.

The register loads data and pulses valid at the rising edge that starts the
next cycle 0, 12 cycles (187.5 ns) after the sampling instant. Reset is
synchronous: the first rising edge with rst_n low releases the drivers and
puts the top plates on vcm, the next falling edge closes the TGs, and the
first rising edge with rst_n high starts cycle 0. The first valid comes 16
cycles after that edge. The timing figures of the converter are listed in
this table.

.. list-table::
   :header-rows: 1
   :widths: 46 16 12 26

   * - figure
     - value
     - limit
     - source
   * - falling edge to comp, 0.1 LSB after the opposite decision, worst
       corner
     - 2.83 ns (slow_cold)
     - 6.8 ns
     - schematic, comp_decision
   * - falling edge to comp, 1 LSB
     - 1.42 to 2.41 ns
     -
     - schematic, comp_decision
   * - clock edge to the register's outputs to the drivers and sampler,
       slow Liberty corner, routed
     - 0.80 ns
     - 1.0 ns
     - routed register, corner_slack.tcl
   * - TG share of the tracking time constant, worst input and corner
     - 0.224 ns (slow_cold)
     - 0.4 ns
     - schematic, sampler_tracking

5. Electrical characteristics
=============================

The main figures are listed in this table as the lowest, the typical-corner
and the highest value over the three corners. A mismatch figure is the worst
of its 30 samples at each corner. The figures come from the clean-clone CI
run of commit 3884a6b unless the last column names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - figure
     - min
     - typical
     - max
     - unit
     - source
   * - \|INL\|, endpoint fit, worst of 30 samples
     - 0.337
     - 0.362
     - 0.402
     - LSB
     - extracted array, cdac_linearity
   * - sawtooth step at the 16-code boundaries, worst of 30 samples
     - 0.037
     - 0.037
     - 0.043
     - LSB
     - extracted array, cdac_linearity
   * - largest boundary DNL, worst of 30 samples
     - 0.526
     - 0.560
     - 0.603
     - LSB
     - extracted array, cdac_linearity
   * - SNDR at 101/1024 fs and -1 dBFS, worst of 30 samples
     - 59.02
     - 59.22
     - 59.71
     - dB
     - model, model_sndr
   * - SNDR, 16384 points, nominal matching
     - 59.71
     - 60.06
     - 60.27
     - dB
     - model, make model-full on commit ee5ea95
   * - SFDR, 16384 points, nominal matching
     - 79.4
     - 80.1
     - 80.6
     - dBc
     - model, make model-full on commit ee5ea95
   * - comparator offset, \|mean\| + 3 sigma of 30 samples
     - 1.10
     - 1.28
     - 1.75
     - mV
     - schematic, comp_offset
   * - comparator noise, input-referred (estimate from .noise)
     - 113
     - 145
     - 177
     - uV
     - schematic, model_sndr in make model-full on commit ee5ea95
   * - code error, eight DC inputs over ±0.85 V
     - 0
     - 0
     - 0
     - LSB
     - schematic blocks, extracted array, adc_dc
   * - lowest lsb node while converting
     - -0.078
     - -0.066
     - -0.056
     - V
     - schematic blocks, extracted array, adc_dc
   * - TG share of the tracking time constant, worst input
     - 0.079
     - 0.114
     - 0.224
     - ns
     - schematic, sampler_tracking
   * - spread of that time constant over 0.05 to 0.85 V
     - 0.051
     - 0.088
     - 0.200
     - ns
     - schematic, sampler_tracking
   * - comparator decision, 0.1 LSB after the opposite decision
     - 1.66
     - 2.10
     - 2.83
     - ns
     - schematic, comp_decision
   * - bias settling to 1 % after a 1 us supply ramp
     - 570
     - 747
     - 945
     - ns
     - schematic, bias_start
   * - total power at 4 MS/s
     - 321
     - 378
     - 456
     - uW
     - schematic blocks, extracted array, routed register; adc_power at
       typical, adc_power_blocks at the other corners (make power-blocks on
       commit 45037f0)

The min and max columns hold the lowest and highest value over the three
corners. slow_cold sets the TG time constant and the decision time, and fast_hot sets
the INL, the offset, the noise and the lowest SNDR.

6. Specification
================

Every row of the specification and of the project is listed in this table,
with its limit, its result, the corner where it is worst, whether it comes
from the model, the schematic or the extracted layout, and the run that made
it. Rows judged on the extracted array use the netlist that signoff extracts
from the array's and the lsb resets' layouts. The other blocks are
simulated from their schematics with junction areas and estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 30 11 13 13 18 15

   * - row
     - limit
     - result
     - worst at
     - source
     - bench
   * - code error, eight DC inputs, typical (adc_codes_typical)
     - ±2 LSB
     - 0 LSB
     - typical
     - schematic blocks, extracted array
     - adc_dc
   * - code error, eight DC inputs, every corner (adc_codes)
     - ±2 LSB
     - 0 LSB
     - every corner
     - schematic blocks, extracted array
     - adc_dc
   * - total power at 4 MS/s (power)
     - 600 uW
     - 377.6 uW
     - typical
     - schematic blocks, extracted array, routed register
     - adc_power, two conversions
   * - comparator offset, \|mean\| + 3 sigma (comparator_offset)
     - ±5 mV
     - 1.75 mV
     - fast_hot
     - schematic
     - comp_offset, 30 samples
   * - comparator offset, stretch (comparator_offset_stretch)
     - ±3.5 mV
     - 1.75 mV, met
     - fast_hot
     - schematic
     - comp_offset, 30 samples
   * - \|INL\|, endpoint fit (inl)
     - 1.0 LSB
     - 0.402 LSB
     - fast_hot sample 22
     - extracted array
     - cdac_linearity, 30 samples
   * - sawtooth at the 16-code boundaries (sawtooth)
     - 0.2 LSB
     - 0.043 LSB
     - fast_hot sample 26
     - extracted array
     - cdac_linearity, 30 samples
   * - SNDR at 101/1024 fs, -1 dBFS (sndr)
     - 57 dB
     - 59.02 dB
     - fast_hot sample 22
     - model with the extracted array
     - model_sndr, 30 samples
   * - SNDR at typical, stretch (sndr_typical_stretch)
     - 59.5 dB
     - 59.22 dB, missed
     - typical sample 24
     - model with the extracted array
     - model_sndr, 30 samples
   * - model code against transistor code (model_agreement)
     - ±1 LSB
     - 0 LSB
     - every corner
     - model and schematic blocks, extracted array
     - model_codes
   * - failed checks of the register bench (sar_bench_failures)
     - 0
     - 0
     -
     - RTL
     - sar_bench
   * - unknown outputs after reset (sar_reset_unknowns)
     - 0
     - 0
     -
     - RTL
     - sar_bench
   * - routing and DRC violations (sar_route_violations)
     - 0
     - 0
     -
     - routed register
     - sar_flow
   * - worst slack, slow Liberty corner, 5 % derate (sar_slack_slow)
     - 0 ns
     - 0.202 ns
     - setup, sample
     - routed register
     - sar_flow
   * - worst slack, fast Liberty corner, 5 % derate (sar_slack_fast)
     - 0 ns
     - 0.192 ns
     - hold, data[8]
     - routed register
     - sar_flow
   * - lowest lsb node while converting (lsb_node_low, project)
     - -0.1 V
     - -0.078 V
     - fast_hot
     - schematic blocks, extracted array
     - adc_dc
   * - TG share of the time constant (tg_tau, project)
     - 0.4 ns
     - 0.224 ns
     - slow_cold
     - schematic
     - sampler_tracking
   * - TG time constant spread (tg_tau_spread, project)
     - 0.28 ns
     - 0.200 ns
     - slow_cold
     - schematic
     - sampler_tracking
   * - comparator decision, 0.1 LSB (comparator_decision, project)
     - 6.8 ns
     - 2.83 ns
     - slow_cold
     - schematic
     - comp_decision
   * - bias settling after a supply ramp (bias_start, project)
     - 2000 ns
     - 945 ns
     - slow_cold
     - schematic
     - bias_start
   * - largest boundary DNL, stretch (boundary_dnl_stretch, project)
     - 0.2 LSB
     - 0.603 LSB, missed
     - fast_hot sample 24
     - extracted array
     - cdac_linearity, 30 samples
   * - sawtooth of the drawn array, 30 samples (sawtooth_extracted, array configuration)
     - 0.2 LSB
     - 0.037 LSB
     - typical sample 26
     - extracted array and lsb resets
     - cdac_linearity of signoff/cdac.toml
   * - sawtooth at nominal matching, typical (array configuration)
     - 0.02 LSB
     - 0.0023 LSB
     - typical
     - extracted array and lsb resets
     - cdac_linearity of signoff/cdac.toml
   * - sawtooth at nominal matching, every corner (array configuration)
     - 0.05 LSB
     - 0.0060 LSB
     - slow_cold
     - extracted array and lsb resets
     - cdac_linearity of signoff/cdac.toml
   * - sawtooth of the unit-bridge array (array configuration)
     - at least 0.5 LSB
     - 0.784 LSB
     - fast_hot
     - extracted unit-bridge array
     - cdac_unit_bridge_linearity
   * - metal over a MIM other than its own connection (array configuration)
     - 0 um2
     - 0 um2
     - both arrays
     - layout
     - scripts/layout_rules.py

Every figure of this table comes from the clean-clone CI run of commit
3884a6b (26.7 minutes of wall time on 8 cores), in which signoff/cuyo.toml
and signoff/cdac.toml both end in SIGNOFF PASS. The two stretch rows that
are missed gate nothing and stay listed in signoff/pending with their
reasons.

7. Linearity
============

The INL and the sawtooth come from the bit weights of the extracted array,
measured by AC in one ngspice session with the sampler, the preamp and the
bias as its loads. The plot below sets the sized bridge beside a bridge of
one unit on the same extracted array, at the typical corner with nominal
matching. The sized bridge leaves 0.0023 LSB of sawtooth and the unit bridge
0.793 LSB (`signoff sim signoff/cdac.toml cdac_linearity` and
cdac_unit_bridge_linearity at typical with `--samples 0`, tree of commit
b2d2662).

.. image:: inl_extracted_typical.png
   :alt: INL of the extracted array with the sized and the unit bridge

The bridge is one cap_cmim of 6.380 x 6 um. Its width was solved from the
extracted array by scripts/lsb_parasitic.py, which classes every capacitor on
each lsb node by its other net, and Cp is 16.36 fF (the script on the
extraction of commit b2d2662). Cp is over the 10 fF
budget of the plan, because a vss shield around the LSB block was added to
hold the sawtooth at the cap corners (signoff/pending, cdac_lsb_parasitic).

The full transfer through the model gives the INL and DNL in this table,
from the code histogram of a slow sine of 1048576 points at 102 % of full
scale at each corner with nominal matching (`make model-full` on commit
ee5ea95).

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR
     - SFDR
     - ENOB
     - \|INL\|
     - \|DNL\|
   * - typical
     - 60.06 dB
     - 80.1 dBc
     - 9.85 bits
     - 0.269 LSB
     - 0.372 LSB
   * - slow_cold
     - 60.27 dB
     - 80.6 dBc
     - 9.89 bits
     - 0.241 LSB
     - 0.324 LSB
   * - fast_hot
     - 59.71 dB
     - 79.4 dBc
     - 9.79 bits
     - 0.309 LSB
     - 0.414 LSB

SNDR, SFDR and ENOB in this table come from a 16384-point coherent sine at
1613/16384 fs and -1 dBFS, with ENOB referred to full scale. They sit about
0.5 dB above the rows of section 6, which hold the worst of 30 mismatch
samples on a 1024-point record.

8. Dynamic performance
======================

The SNDR comes from the model, which takes at each corner and sample the
measured bit weights of the extracted array, the TG time constant against
input, the comparator noise, kT/C at the corner's temperature and
capacitance, and the memory of the top-plate reset. The comparator noise is
an estimate from .noise, because ngspice has no periodic noise analysis and
its devices make no noise in a transient. The spectrum below is the model's
at the worst corner, fast_hot, on a 16384-point record at -1 dBFS (`make
model-full` on commit ee5ea95).

.. image:: model_spectrum.png
   :alt: Model spectrum at fast_hot

The noise and distortion of the model are split by term in this table, as
the rise of each term alone over ideal quantization on a 262144-point
record, input-referred rms, against the budget of the plan. The figures are
from model_sndr at each corner with nominal matching (`make model-full` on
commit ee5ea95).

.. list-table::
   :header-rows: 1

   * - term
     - plan
     - typical
     - slow_cold
     - fast_hot
   * - quantization
     - 507 uV
     - 508 uV
     - 508 uV
     - 508 uV
   * - kT/C of both sides
     - 60 uV
     - 56 uV
     - 46 uV
     - 65 uV
   * - comparator (estimate from .noise)
     - 210 uV
     - 192 uV
     - 148 uV
     - 238 uV
   * - capacitor mismatch, nominal weights of the extracted array
     - 175 uV
     - 153 uV
     - 139 uV
     - 170 uV
   * - tracking
     - 100 uV
     - 9 uV
     - 22 uV
     - 2 uV
   * - top-plate reset memory
     -
     - 5 uV
     - 29 uV
     - 1 uV
   * - total
     - 590 uV
     - 567 uV
     - 550 uV
     - 589 uV

The comparator term is the estimate of section 9 referred to the input
through the sampled gain of 0.75 to 0.77. The mismatch term holds the
extracted array's weights at nominal matching, whose systematic INL of 0.24
to 0.31 LSB is larger than the plan's random 0.1 LSB rms and takes the place
of most of its share. fast_hot spends the most, at 589 uV against the
plan's 590 uV, because its comparator noise is the highest.

The memory term is e[n] = alpha (x[n] - x[n-1]), with alpha from the
top_memory bench, which steps the DAC state of a previous code to a new
input and reads the top plates at the sampling instant. It is linear, so at
one tone it moves the signal bin alone, and its share is zero within the
method's resolution of about 26 uV, which re-rounding the record alone
leaves at slow_cold's alpha. One three-conversion run of the whole converter at
slow_cold read two to four times more residue than the bench, and the part
that depends on the converter's state would take at most 0.28 dB by hand
calculation (signoff/pending, memory_whole_converter). The tracking term
takes the time constant of the P-side bit 9 TG for every TG
(signoff/pending, tracking_one_tg).

9. Comparator
=============

The comparator is a PMOS preamplifier with rppd loads ahead of a
PMOS-input StrongARM latch and an NOR SR latch. Its offset is untrimmed. The
noise estimate in this table comes from `signoff sim signoff/cuyo.toml
comp_noise` at each corner on the tree of commit efc0679, because no row
uses comp_noise and CI does not run it. The offset comes from the CI run.

.. list-table::
   :header-rows: 1

   * - corner
     - preamp gain
     - t_int
     - preamp noise
     - latch noise at the preamp input
     - total noise
     - offset, \|mean\| + 3 sigma
   * - typical
     - 5.37
     - 0.47 ns
     - 130 uV
     - 64 uV
     - 145 uV
     - 1.28 mV
   * - slow_cold
     - 6.18
     - 0.68 ns
     - 104 uV
     - 43 uV
     - 113 uV
     - 1.10 mV
   * - fast_hot
     - 4.79
     - 0.32 ns
     - 153 uV
     - 87 uV
     - 177 uV
     - 1.75 mV

The preamp's output noise from 1 kHz to 100 GHz is divided by its gain. The
StrongARM input pair is held at its mid-integration operating point and its
drain noise is integrated up to 1/(2 t_int), with t_int timed from a
transient of the latch. The two parts are added in rms. The comparator
decides 1 LSB in 1.42 to 2.41 ns and 0.1 LSB after the opposite decision in
1.66 to 2.83 ns after the falling edge (comp_decision in the CI run), of the
7.8 ns low half.

10. Power
=========

The power is measured on transistors by transient, over two conversions, with
the register simulated as the kit's standard cells from the routed netlist
of the flow, clock tree included. The row's figure comes from adc_power at
the typical corner. The split by block at every corner in this table comes
from benches/adc_power_blocks.sp, which runs the product's top level with a
sensed supply for each block (`make power-blocks` on commit 45037f0). The
reference charge is counted at vref.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 14

   * - block
     - budget, typical
     - typical
     - slow_cold
     - fast_hot
   * - preamp
     - 160 uW
     - 156.4 uW
     - 123.8 uW
     - 194.0 uW
   * - bias and vcm divider (vdd and vref)
     - 45 uW
     - 45.2 uW
     - 38.1 uW
     - 53.9 uW
   * - latch, SR latch and clock buffer
     - 40 uW
     - 16.6 uW
     - 13.8 uW
     - 23.2 uW
   * - CDAC drivers (vdd)
     - 60 uW
     - 7.2 uW
     - 6.1 uW
     - 9.3 uW
   * - reference charge through the drivers (vref)
     -
     - 30.3 uW
     - 32.5 uW
     - 28.2 uW
   * - sampler drivers
     - 30 uW
     - 8.0 uW
     - 6.8 uW
     - 9.6 uW
   * - SAR register, routed standard cells
     - 60 uW
     - 114.8 uW
     - 99.7 uW
     - 137.5 uW
   * - reserve
     - 205 uW
     -
     -
     -
   * - total
     - 600 uW
     - 378.5 uW
     - 320.8 uW
     - 455.7 uW

The blocks add up to the supply and reference sources' own total at every
corner. At typical the split run reads 378.5 uW against 377.6 uW in
adc_power of the CI run, because its shunts draw a little and its steps fall
differently. The register takes about twice its budget line, because its
clock tree of nine sg13g2_buf_8 draws about 60 uW at 64 MHz. The total stays
within the 600 uW row with 222 uW to spare, out of the plan's reserve.

11. Crossings
=============

The shortest bench of each block and adc_dc were run once at the three
crossings of the specification's ranges that the sign-off corners leave out
(`make crossings` on commit ee5ea95, outside CI). Their main figures are
listed in this table, and doc/crossings.md holds every figure of the run.
Every block works at every crossing and every row holds, except the
boundary DNL stretch row, which is missed at the sign-off corners too.

.. list-table::
   :header-rows: 1
   :widths: 34 10 19 19 18

   * - figure
     - limit
     - fast_hot_low (ff, 1.14 V, 85 C, bcs)
     - slow_fast_passives (ss, 1.14 V, -40 C, bcs)
     - fast_slow_passives (ff, 1.26 V, 85 C, wcs)
   * - comparator offset, 3 sigma of 2 samples
     - 5 mV
     - -1.92 mV
     - 1.11 mV
     - -1.93 mV
   * - comparator decision, 0.1 LSB
     - 6.8 ns
     - 1.96 ns
     - 2.82 ns
     - 1.67 ns
   * - comparator noise (estimate)
     -
     - 191 uV
     - 121 uV
     - 165 uV
   * - \|INL\|, 30 samples
     - 1 LSB
     - 0.402 LSB
     - 0.392 LSB
     - 0.348 LSB
   * - sawtooth, 30 samples
     - 0.2 LSB
     - 0.043 LSB
     - 0.041 LSB
     - 0.038 LSB
   * - boundary DNL (stretch)
     - 0.2 LSB
     - 0.603 LSB, missed
     - 0.601 LSB, missed
     - 0.528 LSB, missed
   * - TG time constant
     - 0.4 ns
     - 0.093 ns
     - 0.193 ns
     - 0.092 ns
   * - TG time constant spread
     - 0.28 ns
     - 0.063 ns
     - 0.172 ns
     - 0.059 ns
   * - code error, eight DC inputs
     - 2 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - lowest lsb node while converting
     - -0.1 V
     - -0.068 V
     - -0.051 V
     - -0.084 V

12. Layout
==========

The capacitor array is drawn by layout/cdac.tcl in Magic, both sides in one
15 x 15 common-centroid matrix at a 10.6 um pitch with a ring of grounded
dummies, 155.6 x 186.4 um (29004 um2 in the CI run). The N side is the point image of the P side about
the centre, and the LSB segments with their bridges sit at the centre. The
lsb reset (layout/lsb_reset.tcl) is a cell of its own at each lsb pin, so the
route from the array to the switch is extracted. In the CI run both arrays
and the lsb reset pass the kit's DRC deck and LVS, and the lsb reset covers
11.8 um2. The picture is drawn by scripts/layout_png.py from the GDS of
commit 2be172f (`make doc/cdac_layout.png`).

.. image:: cdac_layout.png
   :alt: Layout of the capacitor array

The register is placed and routed by the kit's stock OpenROAD flow
(flow/sar_register, `make sar-flow`). The figures of the routed block are
listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - note
   * - cells after synthesis
     - 142 (29 flops), 2433 um2
     - sg13g2_stdcell
   * - cells after routing
     - 224, 3397 um2, and 713 fill cells
     - 9 clock buffers (sg13g2_buf_8), 44 repair and port buffers
   * - core and die
     - 5842 um2 and 113 x 113 um
     - 58 % utilisation
   * - routing and DRC violations
     - 0
     - detailed router and antenna check
   * - worst slack at the slow Liberty corner (1.08 V, 125 C)
     - 0.202 ns setup
     - sample, 1 ns after the falling edge; hold 0.456 ns
   * - worst slack at the fast Liberty corner (1.32 V, -40 C)
     - 0.192 ns hold
     - data[8]; setup 0.637 ns
   * - flow time, from synthesis to the final GDS
     - 78 s
     - one core, in the CI run

The slack is timed on the flow's final database and parasitics with one
corner's Liberty loaded at a time (flow/sar_register/corner_slack.tcl),
because the flow's own reports give only the worst of both corners
together. Each corner uses the flow's one extraction of the wiring, not a
maximum at slow and a minimum at fast. The constraints give every cell and
net a derate of 5 % early and late, comp 6.8 ns after the falling edge, and
the outputs to the drivers and the sampler 1 ns after their clock edge at
the clk pin, clock tree included. Those outputs settle in 0.77 to 0.80 ns at
the slow corner. The whole converter was run once at slow_cold with the
register's delay raised from 0.15 ns to 0.9 ns, and every code held (design
review G5).

.. image:: sar_register_routed.png
   :alt: Routed SAR register

13. Register verification
=========================

The register is verified in Icarus by two testbenches that
scripts/sar_bench.py builds and runs. Their figures in the CI run are listed
in this table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - bench
     - result
     - what it holds
   * - self-checking bench, rtl/sar_register_tb.sv
     - 0 failures in 651420 checks
     - every code 0 to 1023 and 2048 codes from a fixed seed, back to back,
       around a comparator model that decides 6.8 ns after the falling
       edge. It checks data, valid once per 16 cycles at the start of
       cycle 0, the trial bits, the windows of sample_top, sample and conv,
       that sample and conv are never high together, and that no output
       moves between clock edges. Resets come 1 ns after a rising edge and
       0.5 ns before a falling edge, and a 5 ns pulse across a falling edge
       must change nothing.
   * - reset test, rtl/sar_reset_tb.sv
     - 0 unknown outputs
     - every flop starts unknown (24 output bits unknown before the first
       edge). After four reset edges all 24 output bits are known, and they
       stay known at each of 64 rising edges after release.

The planted slip tests/faults/register_conv_early.patch, which opens the
conversion window one cycle early, is caught by the bench with 9222
failures in the CI run. Reset reaches the windows only through their flops,
so the drivers are released at the first rising edge in reset and the TGs
close at the falling edge after it (doc/failures.rst, note 4.1).

14. Figures of merit
====================

The figures of merit and the margin of each binding row are recorded as
goals without bounds in signoff/cuyo.toml. Their values in the CI run are
listed in this table. A margin is positive where the row is met.

.. list-table::
   :header-rows: 1
   :widths: 55 25 20

   * - goal
     - value
     - unit
   * - Walden figure of merit, P / (2^ENOB fs), from the power and SNDR rows
     - 129
     - fJ per step
   * - ENOB from the worst SNDR row at -1 dBFS
     - 9.51
     - bits
   * - margin of the power row
     - 222
     - uW
   * - margin of the INL row
     - 0.598
     - LSB
   * - margin of the sawtooth row
     - 0.157
     - LSB
   * - margin of the SNDR row
     - 2.02
     - dB
   * - margin of the comparator offset row
     - 3.25
     - mV
   * - margin of the code rows
     - 2
     - LSB
   * - margin of the model agreement row
     - 1
     - LSB
   * - margin of the register's slack, slow and fast
     - 0.202 and 0.192
     - ns
   * - margin of the register's bench, reset test and route
     - 0, 0 and 0
     - count
   * - margin of the lowest lsb node
     - 0.022
     - V
   * - margin of the TG time constant and its spread
     - 0.176 and 0.080
     - ns
   * - margin of the comparator decision
     - 3.97
     - ns
   * - margin of the bias settling
     - 1055
     - ns

The ENOB of the figure of merit is taken from the worst SNDR of 90 mismatch
samples at -1 dBFS, without the 1 dB to full scale. The lowest margin is that
of the lsb node, 22 mV above the -0.1 V at which an lsb reset switch would
start to conduct.

15. Runs
========

The figures of this datasheet come from the runs in this table. Each is
named by the commit of the tree it ran on.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - run
     - commit
     - figures
   * - clean-clone CI, `.ci/run` with an empty HOME
     - 3884a6b
     - every row of sections 5 and 6, the goals, the register and flow
       figures, the bench times below
   * - `make model-full`
     - ee5ea95
     - long-record SNDR, SFDR, INL and DNL, the noise shares, the spectrum
       (drawn by scripts/plot_spectrum.py)
   * - `make power-blocks`
     - 45037f0
     - power by block at each corner
   * - `signoff sim signoff/cuyo.toml comp_noise` at each corner
     - efc0679
     - preamp gain, t_int and the parts of the comparator noise
   * - `signoff sim signoff/cdac.toml` for both arrays at typical, nominal
       matching
     - b2d2662
     - the INL plot of section 7
   * - adc_dc at slow_cold with 0.9 ns of register delay, in a copy
     - 254701c
     - the timing check of section 12
   * - `make crossings`
     - ee5ea95
     - section 11

Each bench's time for one run on one thread in the CI run, read from the
file times of its run folders while the other runs shared the 8 cores, is
listed in this table with its budget. CI took 1602 s of wall time and 103
minutes of CPU time. Of the sign-off of signoff/cuyo.toml, the rows took
719 s and the three planted faults 752 s, most of it the 90 model_sndr runs
that the TG fault repeats.

.. list-table::
   :header-rows: 1

   * - bench
     - one run
     - budget
   * - adc_dc
     - 294 to 309 s
     - 5 min
   * - adc_power
     - 438 s
     - 8 min
   * - model_codes
     - 260 to 272 s
     - 6 min
   * - comp_offset
     - 5 to 7 s a sample
     - 10 s
   * - comp_decision
     - 3 to 4 s
     - 10 s
   * - cdac_linearity
     - 1 to 3 s a sample
     - 10 s
   * - sampler_tracking
     - 4 to 5 s
     - 10 s
   * - bias_start
     - 2 s
     - 10 s
   * - model_sndr
     - 15 to 23 s a sample
     - 30 s
   * - sar_bench
     - 2 s
     - 30 s
   * - sar_flow
     - 78 s for the flow in the build, 3 s for the corner timing in the run
     - 5 min

adc_power grew from 252 s to 438 s when it took the routed register with its
clock tree (224 cells against 142). model_sndr grew from 6 to 14 s to 15 to
23 s a sample with the memory bench and the noise shares.
