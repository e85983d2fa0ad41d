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
capacitor array and resolves one trial in each cycle of a 64 MHz clock, the
ten bits and one redundant trial that corrects an MSB decision taken on a DAC
that has not settled. The bridge capacitor is sized from the extracted
layout so that it cancels the parasitic at its low-side node, and the LSB
segment keeps its exact weight. The 16-code sawtooth of the usual split array
is therefore removed, and its absence is shown on the extracted array at
every corner and over mismatch.

Its key features are listed below.

- 10 bits at 4 MS/s, ±0.9 V differential full scale from a 0.9 V reference
- INL within 0.23 LSB on the extracted array over corners and 30 mismatch
  samples, and a 16-code sawtooth within 0.03 LSB at nominal matching, where
  every unit of the array couples alike, and far inside the specification's
  0.2 LSB with mismatch
- an eleventh, redundant trial that tolerates a DAC error of -8 to +24 LSB
  at the first trial and ±8 LSB at the next five
- SNDR of 59.52 dB at 101/1024 fs and -1 dBFS from the model, worst
  over corners and mismatch
- 399 uW at 4 MS/s and the typical corner, register included
- one 1.2 V supply (1.14 to 1.26 V) on separate analog and register pins,
  -40 to 85 C, specified through a package of 0.3 ohm and 1.5 nH a pin,
  with damped decoupling on chip for vref and both supplies
- every analog block on sg13_lv devices, the register on sg13g2_stdcell

The block diagram below shows the P side. The N side is its mirror image and
takes the complement of every bit.

.. code-block:: text

               sample                     sample_top
                 |                            |
   vinp --[TG]--+-- bp9..bp4, bpr, bpe --|| 31..1, r, E ||--+-- top_p --+--> preamp --> StrongARM --> SR --> comp
         (x8)                                               |   [TG]-vcm    (PMOS,      (PMOS input)
                                                            Cb              rppd)
   cdac_driver -- bp3..bp0, bpt --|| 8..1, T ||-------------+-- lsb_p --[NMOS]-- vss
   vref --> cdac_driver (break-before-make) --> bottom plates      bias: vbp, vcm = vref / 3
   clk --> latch clock buffer;  clk, comp --> sar_register --> b9..b0, br, conv, sample, sample_top, data, valid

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
     - analog supply and ground, also the DAC's low level
   * - vdd_d, vss_d
     - supply
     - 1.14 to 1.26 V, equal to vdd
     - supply and ground of the register and its clock tree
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
   * - supplies vdd and vdd_d
     - 1.14 to 1.26 V
     - each pin through 0.3 ohm and 1.5 nH, vss and vss_d too
   * - temperature
     - -40 to 85 C
     -
   * - reference vref
     - 0.9 V
     - through 0.3 ohm and 1.5 nH
   * - input common mode
     - 0.45 V
     - each input through 500 ohm
   * - clock
     - 64 MHz
     - through 50 ohm, 100 ps edges
   * - output load
     - 10 fF
     - on each of data[9:0] and valid

Every supply, ground and reference pin is modelled as an ideal source behind
0.3 ohm and 1.5 nH, the bond wire, lead and board trace of a plastic
package, in every bench that runs the whole converter (adc_dc, adc_power,
model_codes, vref_error, register_timing and the memory bench). Mutual
inductance between pins is left out, so each pin returns its own current.
The reference returns through vss. On the board, vref needs a source of
0.9 V that holds its average current within the package's impedance. That
current is about 50 uA at typical (44.9 uW in adc_power in the clean-clone
CI run of commit 5cc3487, bias and bank included). About 10 uA of it flows
in the vcm divider, and the rest is the trials' charge, which moves with the
code. The charge of each trial is taken from the bank on chip. vdd and
vdd_d must be equal to within the 1.14 to 1.26 V range, because the
register's outputs drive the analog blocks directly.

The decoupling on chip is listed in this table. Each MOS bank is a row of
gate capacitors in series with an rppd near the characteristic impedance
sqrt(L/C) of its pins' loop, which damps the package's resonance. None of
the banks is drawn yet, so the areas are gate and resistor areas from the
schematics, and the capacitances are from AC runs of each bank alone.

.. list-table::
   :header-rows: 1
   :widths: 18 26 26 30

   * - net
     - block
     - capacitance and damping
     - area
   * - vref to vss
     - cdac_driver, local MIM bank
     - 21.7 pF, undamped
     - 16 MIM of 30 x 30 um
   * - vref to vss
     - vref_bank
     - 80 pF of NMOS gate behind 10 ohm (four sections of 20 pF behind
       40 ohm)
     - 6400 um² of gate, 4 rppd of 5 x 0.5 um
   * - vdd to vss
     - vdd_bank
     - 59 pF (typical), 49 pF behind 7.7 ohm and 10 pF local
     - 4800 um² of gate, 4 rppd of 6.5 x 0.5 um
   * - vdd_d to vss_d
     - register_bank
     - 29.6 pF (typical), 25 pF behind 10 ohm and 5 pF local
     - 2400 um² of gate, 5 rppd of 4 x 0.5 um
   * - vbp to vdd
     - bias
     - 4.6 pF of PMOS gate
     - 400 um² of gate
   * - vcm to vss
     - bias
     - 7.5 pF of MIM
     - 8 MIM of 25 x 25 um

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
   * - 0
     - The MSB drivers are released at the rising edge, with the last trial
       still on every plate, and the top plates are put on vcm. The TGs
       close at the falling edge.
   * - 1 to 3
     - Sampling window. The trial outputs clear at the rising edge of cycle
       1, so the LSB plates and T go to vss, and the lsb nodes sit on vss.
       The MSB, r and E bottom plates track the input.
   * - 4
     - The top-plate switches and lsb resets open at the rising edge, which
       is the sampling instant. The TGs open at the falling edge.
   * - 5 to 15
     - Eleven trials, b9, b8, b7, b6, b5, r, b4, b3, b2, b1 and b0. Each
       trial is set at the rising edge, the DAC and preamplifier settle in
       the high half, and the latch decides in the low half. The LSB
       segment's bit 3 plate is held high through the trials b9 to r and
       released at b4's trial.

The register loads data and pulses valid at the rising edge that starts the
next cycle 0, 12 cycles (187.5 ns) after the sampling instant, with b0's
decision taken at that edge. Reset is synchronous: the first rising edge
with rst_n low releases the drivers and puts the top plates on vcm, the next
falling edge closes the TGs, and the first rising edge with rst_n high starts
cycle 0. The first valid comes 16 cycles after that edge.

At power-up the top plates float until the first clock edge in reset puts
them on vcm, and their charge lifts vcm, which then settles through the
divider in several hundred ns. A vcm above its level weakens the top-plate
reset and lengthens the sampling delay. rst_n must therefore be held low for
at least 1.1 us after the supplies and the clock are up, after which vcm is
within 8 mV of its 0.300 V at typical. Six cycles of reset, as in the DC
benches, are not enough for a sine's first conversion (failure note 1.8).

The input is sampled through the 500 ohm source, the TGs and the top-plate
reset, so the converter holds the input of a few ns before the rising edge
of cycle 4. The effective delay is listed in this table, from the codes of a
sine at 101/1024 of the sample rate and -1 dBFS, as the delay d for which the
ideal codes of the input at the edge minus d match the transistors' codes
(`make sine`, section 15). It matters between the I and Q converters, which
must see the same delay, and the model applies it whole.

.. list-table::
   :header-rows: 1

   * - corner
     - transistors, least squares
     - transistors, codes matched exactly
     - model
     - top plates open after the edge
   * - typical
     - 4.13 ns
     - 4.02 to 4.24 ns
     - 4.08 ns
     - 0.27 ns
   * - slow_cold
     - 5.03 ns
     - 5.04 to 5.15 ns
     - 4.86 ns
     - 0.30 ns

Four conversions at each of three starting phases (0, 120 and 240 degrees)
were run at each corner after 1.1 us of reset, and every one of the 24
codes is within 1 LSB of the model's code for the same sampling instant,
the first conversion after reset included (at most +1 LSB, at slow_cold).
The model takes the delay of the input path from sampler_tracking, so it
lags the transistors by 0.05 ns at typical and 0.17 ns at slow_cold, which
is 0.06 to 0.19 LSB on the steepest part of the sine. The delay sits mostly in
the top-plate reset's resistance into the array and in the 500 ohm source.

The trials b9 to r are redundant. Their weights in LSB are 496, 256, 128,
64, 32 and 16, and b4 to b0 follow at 16, 8, 4, 2 and 1, so the trials after
each of them sum to more than its own weight. The code is the sum of the
kept trials' weights, 0 to 1023 exactly, formed by the register with one
adder. Because a search that only adds weights can correct a trial that was
wrongly dropped but not one that was wrongly kept, the held bit 3 raises the
level of the trials b9 to r by 8 LSB. Each of those decisions may then be
wrong by the DAC error in this table, from settling, the reference or
comparator noise, and the code still comes out exact. The edges come from a
sweep of the model's search in 0.01 LSB steps with one error at a time
(tests/test_converter.py), in which every code is exact at each edge and
codes go wrong just beyond it.

.. list-table::
   :header-rows: 1

   * - trial
     - b9
     - b8
     - b7
     - b6
     - b5
     - r
     - b4 to b0
   * - weight (LSB)
     - 496
     - 256
     - 128
     - 64
     - 32
     - 16
     - 16, 8, 4, 2, 1
   * - DAC error tolerated (LSB)
     - -8 to +24
     - ±8
     - ±8
     - ±8
     - ±8
     - ±8
     - 0

The redundancy was shown on transistors at slow_cold by benches/adc_settling.sp,
which is adc_dc with a charge of 40.7 fC put on top_p at the start of cycle 5
and taken off at the start of cycle 11 of every conversion. It raises the
DAC level of the trials in those cycles by 6 LSB (the charge over the 3.863 pF
sampled on one side at the slow_cold cap corner), as a slow part of the
DAC's settling would. The same deck was run on a copy of the first release,
the ten-trial converter of commit eb01d9f, whose trials b9 to b4 fall in
those cycles. The codes of the eight inputs are listed in this table (`make
settling` on commit a01edd7).

.. list-table::
   :header-rows: 1

   * - input (V)
     - -0.850
     - -0.607
     - -0.364
     - -0.121
     - 0.121
     - 0.364
     - 0.607
     - 0.850
   * - ideal code
     - 28
     - 166
     - 304
     - 442
     - 581
     - 719
     - 857
     - 995
   * - eleven trials, 6 LSB of error
     - 28
     - 166
     - 304
     - 442
     - 580
     - 719
     - 857
     - 995
   * - first release, 6 LSB of error
     - 28
     - 166
     - 303
     - 442
     - 575
     - 719
     - 857
     - 991

The eleven-trial converter keeps every code within 1 LSB. Its one code off,
580, is the same as adc_dc reads at slow_cold without the error (section 5).
The first release reads 303, 575 and 991, 1, 6 and 4 codes low, because
those inputs sit 0.8, 5.1 and 3.6 LSB above the levels of its b4, b6 and b5
trials, which the error dropped and no later trial can restore.

The timing figures of the converter are listed in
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
     - 0.81 ns
     - 1.0 ns
     - routed register, corner_slack.tcl
   * - TG share of the tracking time constant, worst input and corner
     - 0.242 ns (slow_cold)
     - 0.4 ns
     - schematic, sampler_tracking

5. Electrical characteristics
=============================

The main figures are listed in this table as the lowest, the typical-corner
and the highest value over the three corners. A mismatch figure is the worst
of its 30 samples at each corner. The figures come from the clean-clone CI
run of commit 5cc3487 unless the last column names another run.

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
     - 0.201
     - 0.203
     - 0.224
     - LSB
     - extracted array, cdac_linearity
   * - \|INL\|, endpoint fit, nominal matching
     - 0.013
     - 0.013
     - 0.029
     - LSB
     - extracted array, cdac_linearity of signoff/cdac.toml
   * - largest DNL, nominal matching
     - 0.014
     - 0.014
     - 0.029
     - LSB
     - extracted array, cdac_linearity of signoff/cdac.toml
   * - sawtooth step at the 16-code boundaries, worst of 30 samples
     - 0.021
     - 0.021
     - 0.048
     - LSB
     - extracted array, cdac_linearity
   * - largest boundary DNL, worst of 30 samples
     - 0.262
     - 0.262
     - 0.300
     - LSB
     - extracted array, cdac_linearity
   * - largest boundary DNL, nominal matching
     - 0.007
     - 0.007
     - 0.056
     - LSB
     - extracted array, cdac_linearity
   * - spread of the MSB units' coupling onto their own top plate
     - 0.0062
     - 0.0062
     - 0.0062
     - fF
     - extracted array, unit_coupling of signoff/cdac.toml
   * - SNDR at 101/1024 fs and -1 dBFS, worst of 30 samples
     - 59.52
     - 59.80
     - 59.80
     - dB
     - model, model_sndr
   * - SNDR at 101/1024 fs and -1 dBFS, nominal matching
     - 60.02
     - 60.08
     - 60.21
     - dB
     - model, model_sndr
   * - SNDR, 16384 points, nominal matching
     - 60.02
     - 60.29
     - 60.46
     - dB
     - model, make model-full on commit 5cc3487
   * - SFDR, 16384 points, nominal matching
     - 80.4
     - 83.0
     - 84.6
     - dBc
     - model, make model-full on commit 5cc3487
   * - comparator offset at the preamp input, \|mean\| + 3 sigma of 30
       samples
     - 1.20
     - 1.40
     - 1.98
     - mV
     - schematic, comp_offset
   * - comparator noise at the preamp input (estimate from .noise)
     - 113
     - 145
     - 177
     - uV
     - schematic, model_sndr in make model-full on commit 5cc3487
   * - comparator noise at the converter's input, through the sampled gain
       (estimate from .noise)
     - 150
     - 196
     - 243
     - uV
     - schematic and extracted array, model_sndr in make model-full on
       commit 5cc3487
   * - sampled gain, top-plate difference over input difference
     - 0.727
     - 0.743
     - 0.752
     -
     - extracted array, cdac_linearity in make model-full on commit 5cc3487
   * - code error, eight DC inputs over ±0.85 V
     - 0
     - 0
     - 0
     - LSB
     - schematic blocks, extracted array, adc_dc
   * - lowest lsb node while converting
     - -0.028
     - -0.027
     - -0.025
     - V
     - schematic blocks, extracted array, adc_dc
   * - TG share of the tracking time constant, worst TG and input
     - 0.099
     - 0.152
     - 0.288
     - ns
     - schematic, sampler_tracking
   * - spread of that time constant over 0.05 to 0.85 V, worst TG
     - 0.064
     - 0.119
     - 0.257
     - ns
     - schematic, sampler_tracking
   * - delay of the whole input path, source to held charge
     - 3.86
     - 4.26
     - 5.06
     - ns
     - schematic, sampler_tracking
   * - spread of the input path's delay, even part
     - 0.061
     - 0.128
     - 0.214
     - ns
     - schematic, sampler_tracking
   * - vref - vss error at a decision, b9 to r
     - 0.030
     - 0.079
     - 0.079
     - LSB
     - schematic blocks, extracted array, vref_error
   * - vref - vss error at a decision, b4 to b0
     - 0.022
     - 0.026
     - 0.034
     - LSB
     - schematic blocks, extracted array, vref_error
   * - top plates at b8's decision after a full-scale b9, against settled
     - 0.0023
     - 0.0023
     - 0.0053
     - LSB
     - schematic blocks, extracted array, trial_settling
   * - register clock edge to outputs settled, packaged vdd_d, slow_cold
     - 0.70
     -
     - 0.70
     - ns
     - routed register with wire capacitance, register_timing
   * - comparator decision, 0.1 LSB after the opposite decision
     - 1.66
     - 2.10
     - 2.83
     - ns
     - schematic, comp_decision
   * - bias settling to 1 % after a 1 us supply ramp
     - 566
     - 741
     - 937
     - ns
     - schematic, bias_start
   * - total power at 4 MS/s
     - 399
     - 399
     - 481
     - uW
     - schematic blocks, extracted array, routed register; adc_power at
       typical, adc_power_blocks at fast_hot (make power-blocks on commit
       5cc3487); slow_cold not measured (section 10)

The min and max columns hold the lowest and highest value over the three
corners. slow_cold sets the time constants and the decision time, and
fast_hot sets the INL, the offset, the noise and the lowest SNDR. Every code
of the eight DC inputs is exact at every corner under the package, the
input 0.1214 V at slow_cold included, which the 2 um top-plate reset of the
first release took one code low.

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
     - 399.3 uW
     - typical
     - schematic blocks, extracted array, routed register
     - adc_power, two conversions
   * - comparator offset, \|mean\| + 3 sigma (comparator_offset)
     - ±5 mV
     - -1.98 mV
     - fast_hot
     - schematic
     - comp_offset, 30 samples
   * - comparator offset, stretch (comparator_offset_stretch)
     - ±3.5 mV
     - -1.98 mV, met
     - fast_hot
     - schematic
     - comp_offset, 30 samples
   * - \|INL\|, endpoint fit (inl)
     - 1.0 LSB
     - 0.224 LSB
     - fast_hot sample 21
     - extracted array
     - cdac_linearity, 30 samples
   * - sawtooth at the 16-code boundaries (sawtooth)
     - 0.2 LSB
     - 0.048 LSB
     - fast_hot sample 9
     - extracted array
     - cdac_linearity, 30 samples
   * - SNDR at 101/1024 fs, -1 dBFS (sndr)
     - 57 dB
     - 59.52 dB
     - fast_hot sample 21
     - model with the extracted array
     - model_sndr, 30 samples
   * - SNDR at typical, stretch (sndr_typical_stretch)
     - 59.5 dB
     - 59.80 dB, met
     - typical sample 19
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
     - 0.191 ns
     - setup, sample
     - routed register
     - sar_flow
   * - worst slack, fast Liberty corner, 5 % derate (sar_slack_fast)
     - 0 ns
     - 0.198 ns
     - hold, converted
     - routed register
     - sar_flow
   * - lowest lsb node while converting (lsb_node_low, project)
     - -0.1 V
     - -0.028 V
     - fast_hot
     - schematic blocks, extracted array
     - adc_dc
   * - TG share of the time constant, every TG (tg_tau, project)
     - 0.4 ns
     - 0.288 ns
     - slow_cold
     - schematic
     - sampler_tracking
   * - TG time constant spread, every TG (tg_tau_spread, project)
     - 0.28 ns
     - 0.257 ns
     - slow_cold, r
     - schematic
     - sampler_tracking
   * - spread of the input path's delay, even part (input_path_tau_spread,
       project)
     - 0.28 ns
     - 0.214 ns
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
     - 937 ns
     - slow_cold
     - schematic
     - bias_start
   * - clock edge to every output to the drivers and sampler settled, on
       the packaged vdd_d (register_output_timing, project)
     - 1.0 ns
     - 0.702 ns
     - slow_cold, sample
     - routed register with its wire capacitance
     - register_timing
   * - vref - vss error at the decisions of b9 to r
       (vref_error_redundant, project)
     - 4 LSB
     - 0.079 LSB
     - typical, b9
     - schematic blocks, extracted array
     - vref_error
   * - vref - vss error at the decisions of b4 to b0
       (vref_error_lsb_trials, project)
     - 0.1 LSB
     - 0.034 LSB
     - fast_hot, b4
     - schematic blocks, extracted array
     - vref_error
   * - top plates at b8's decision after a full-scale b9, against settled
       (trial_settling, project)
     - 0.25 LSB
     - 0.0053 LSB
     - fast_hot
     - schematic blocks, extracted array
     - trial_settling
   * - SNDR at nominal matching, every corner (sndr_nominal, project)
     - 57 dB
     - 60.02 dB
     - fast_hot
     - model with the extracted array
     - model_sndr
   * - largest boundary DNL at nominal matching (boundary_dnl_systematic,
       project)
     - 0.1 LSB
     - 0.056 LSB
     - fast_hot
     - extracted array
     - cdac_linearity
   * - largest boundary DNL, stretch (boundary_dnl_stretch, project)
     - 0.2 LSB
     - 0.300 LSB, missed
     - fast_hot sample 23
     - extracted array
     - cdac_linearity, 30 samples
   * - sawtooth of the drawn array, 30 samples (sawtooth_extracted, array configuration)
     - 0.2 LSB
     - 0.021 LSB
     - typical sample 9
     - extracted array and lsb resets
     - cdac_linearity of signoff/cdac.toml
   * - \|INL\| at nominal matching, every corner (inl_nominal, array
       configuration)
     - 0.05 LSB
     - 0.029 LSB
     - fast_hot
     - extracted array and lsb resets
     - cdac_linearity of signoff/cdac.toml
   * - largest DNL at nominal matching, every corner (dnl_nominal, array
       configuration)
     - 0.1 LSB
     - 0.029 LSB
     - fast_hot
     - extracted array and lsb resets
     - cdac_linearity of signoff/cdac.toml
   * - sawtooth at nominal matching, typical (array configuration)
     - 0.02 LSB
     - 0.0003 LSB
     - typical
     - extracted array and lsb resets
     - cdac_linearity of signoff/cdac.toml
   * - sawtooth at nominal matching, every corner (array configuration)
     - 0.05 LSB
     - 0.028 LSB
     - fast_hot
     - extracted array and lsb resets
     - cdac_linearity of signoff/cdac.toml
   * - spread of the MSB units' coupling onto their own top plate
       (unit_coupling_spread, array configuration)
     - 0.02 fF
     - 0.0062 fF
     -
     - extracted cdac_units
     - unit_coupling of signoff/cdac.toml
   * - sawtooth of the unit-bridge array (array configuration)
     - at least 0.5 LSB
     - 1.066 LSB
     - slow_cold
     - extracted unit-bridge array
     - cdac_unit_bridge_linearity
   * - metal over a MIM other than its own connection (array configuration)
     - 0 um2
     - 0 um2
     - both arrays
     - layout
     - scripts/layout_rules.py

Every figure of this table comes from the clean-clone CI run of commit
5cc3487 (30.7 minutes of wall time on 8 cores), in which signoff/cuyo.toml
and signoff/cdac.toml both end in SIGNOFF PASS. Every bench that runs the
whole converter, the reference, the register's supply or the memory in it
feeds the supplies and vref through the package of section 3. The boundary
DNL stretch row is missed and gates nothing. It stays listed in
signoff/pending, because the drawing leaves 0.056 LSB of it at nominal
matching and the rest is the random mismatch of the 6 x 6 um units.

7. Linearity
============

The INL, the DNL and the sawtooth come from the bit weights of the extracted
array, measured by AC in one ngspice session with the sampler, the preamp and
the bias as its loads, and from the transitions of the redundant search on
those weights. The code is found as a step function of the held level, with
the range split at each trial's level in the order of the register, so the
figures follow the eleven trials and the held bit 3 as the converter runs
them. With the levels of b9 to r raised by 8 LSB the MSB carries sit between
the codes 16m + 7 and 16m + 8 (503 and 504 for b9). A trial's plate that is
lighter than the trials after it narrows the code below its carry, and a
heavier one widens the code above it, so the boundary DNL is the largest over
the segment boundaries 16m - 1 and the codes 16m + 7 and 16m + 8, and the
largest DNL anywhere is given beside it. The sawtooth stays the LSB
segment's step at 16m - 1.

Every MSB unit of the array couples alike onto its own top plate (section
12), so at nominal matching the array leaves an INL of 0.013 to 0.029 LSB
and a largest DNL of 0.014 to 0.029 LSB over the corners (cdac_linearity of
signoff/cdac.toml in the CI run of commit 14c9a2d), where the first release
left ±0.27 LSB and 0.37 LSB. The plot below sets the sized bridge beside a bridge of one unit on
the same extracted array, at the typical corner with nominal matching, with
the sized bridge again on its own scale. The sized bridge leaves 0.0003 LSB
of sawtooth and the unit bridge 1.085 LSB. The plot is drawn by
scripts/plot_linearity.py from the weights of `signoff sim signoff/cdac.toml`
at typical with `--samples 0`, cdac_linearity and
cdac_unit_bridge_linearity on commit a01edd7.

.. image:: inl_extracted_typical.png
   :alt: INL of the extracted array with the sized and the unit bridge

The bridge is one cap_cmim of 6.60 x 5.93 um. scripts/lsb_parasitic.py, which
classes every capacitor on each lsb node by its other net, solves its width
at a length of 6 um as 6.52 um from the extracted array, with Cp at 26.1 fF
and 1.56 fF from each lsb node to its own top plate (the script on the
extraction of the CI run of commit 14c9a2d). The signed sawtooth at nominal matching then
trimmed the area, with width and length traded in 10 nm steps. The cap
corners move the sawtooth to -0.023 LSB at slow_cold and +0.028 LSB at
fast_hot. Cp is over the 10 fF budget of the plan, because of the vss shield
around the LSB block and the vss metal beside and under the LSB plates
(signoff/pending, cdac_lsb_parasitic).

Over 30 mismatch samples at each corner the largest boundary DNL is 0.261 to
0.300 LSB, and 26 of the 90 samples are above the 0.2 LSB stretch row. At
nominal matching the same figure is 0.006 to 0.056 LSB, so the rest is the
random mismatch of the 6 x 6 um units, which the review of the plan (R6) put
at one sample in four. The 0.056 LSB is the carry of b9 at fast_hot in the
converter's bench, with the sampler and the preamp beside the array. There
bn9 and bp8, the plates that sit at 0 V in the first trial, read 2.9e-4 and
1.4e-4 less weight than the other plates, which is consistent with their
off TGs conducting toward the input at 85 C. The array alone reads 0.009
LSB at the same carries.

The full transfer through the model gives the INL and DNL in this table,
from the code histogram of a slow sine of 1048576 points at 102 % of full
scale at each corner with nominal matching and the model's noise (`make
model-full` on commit 5cc3487). The SFDR is 1.4 to 4 dB lower than before
the package step, because the model now takes the whole input path's delay
against input, whose even part leaves a third harmonic.

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR
     - SFDR
     - ENOB
     - \|INL\|
     - \|DNL\|
   * - typical
     - 60.29 dB
     - 83.0 dBc
     - 9.89 bits
     - 0.038 LSB
     - 0.047 LSB
   * - slow_cold
     - 60.46 dB
     - 80.4 dBc
     - 9.92 bits
     - 0.040 LSB
     - 0.062 LSB
   * - fast_hot
     - 60.02 dB
     - 84.6 dBc
     - 9.84 bits
     - 0.059 LSB
     - 0.065 LSB

SNDR, SFDR and ENOB in this table come from a 16384-point coherent sine at
1613/16384 fs and -1 dBFS, with ENOB referred to full scale. They sit about
0.5 dB above the rows of section 6, which hold the worst of 30 mismatch
samples on a 1024-point record.

8. Dynamic performance
======================

The SNDR comes from the model, which takes at each corner and sample the
measured bit weights of the extracted array, the delay of the input path
against input, the comparator noise, kT/C at the corner's temperature and
capacitance, and the memory of the top-plate reset. The comparator noise is
an estimate from .noise, because ngspice has no periodic noise analysis and
its devices make no noise in a transient. The spectrum below is the model's
at the worst corner, fast_hot, on a 16384-point record at -1 dBFS (`make
model-full` on commit 5cc3487).

.. image:: model_spectrum.png
   :alt: Model spectrum at fast_hot

The noise and distortion of the model are split by term in this table, as
the rise of each term alone over ideal quantization on a 262144-point
record, input-referred rms, against the budget of the plan. The figures are
from model_sndr at each corner with nominal matching (`make model-full` on
commit 5cc3487).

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
     - 47 uV
     - 65 uV
   * - comparator (estimate from .noise)
     - 210 uV
     - 196 uV
     - 150 uV
     - 243 uV
   * - capacitor mismatch, nominal weights of the extracted array
     - 175 uV
     - 5 uV
     - 13 uV
     - 17 uV
   * - tracking, whole input path
     - 100 uV
     - 45 uV
     - 85 uV
     - 12 uV
   * - top-plate reset memory
     -
     - 0 uV
     - 3 uV
     - 0 uV
   * - total
     - 590 uV
     - 550 uV
     - 539 uV
     - 568 uV

The comparator term is the estimate of section 9 referred to the input
through the sampled gain of 0.73 to 0.75. The mismatch term holds the
extracted array's weights at nominal matching, whose INL of 0.01 to 0.03 LSB
leaves a few uV where the first release's systematic 0.24 to 0.31 LSB took
139 to 170 uV. The random mismatch of the units is not in this table; it is
what the 30 samples of the SNDR rows add. fast_hot spends the most, at 568 uV
against the plan's 590 uV, because its comparator noise is the highest.

The memory term is e[n] = alpha (x[n] - x[n-1]), with alpha from the
top_memory bench, which steps the DAC state of a previous code to a new
input and reads the top plates at the sampling instant. With the 4 um reset
NMOS the bench reads 1.6 uV for a step of 0.499 V at slow_cold, and the
whole converter reads 0.5 uV for the same two codes (`make memory`, section
15). The 2 um switch of the first release left 167 uV on the bench and
239 uV on the whole converter under the package (failure note 1.7).

The tracking term takes the delay of the whole input path, from the source
behind its 500 ohm to the charge held on each plate, at seven levels for
every plate of both sides, and each side's delay is the mean of its plates
weighted by their measured transfers. The delay is applied whole, so the
model samples as late as the transistors do. Its even part varies by
0.21 ns over the input range at slow_cold, where the TGs' share alone
varies by 0.26 ns for the widest spread of one TG (r), against 0.28 ns for
each.

9. Comparator
=============

The comparator is a PMOS preamplifier with rppd loads ahead of a
PMOS-input StrongARM latch and an NOR SR latch. Its offset is untrimmed.
Offset and noise are referred to the preamp input in this table and in the
offset rows, and to the converter's input they are larger by the inverse of
the sampled gain, the ratio of the top-plate difference to the input
difference, which is 0.74 at typical, 0.75 at slow_cold and 0.73 at
fast_hot. The noise estimate at the preamp input comes from `signoff sim
signoff/cuyo.toml comp_noise` at each corner on the tree of commit efc0679,
because no row uses comp_noise and CI does not run it, and the model's own
estimate in `make model-full` on commit 5cc3487 gives the same 113, 145 and
177 uV. The offset comes from the CI run of commit 5cc3487, and the sampled
gain from the extracted array's weights in `make model-full` on that commit.
The offset's bound at fast_hot moved from 1.75 mV in the CI run of commit
14c9a2d to 1.98 mV with vbp decoupled, the only change to the comparator's
blocks since, and the cause was not traced further.

.. list-table::
   :header-rows: 1

   * - corner
     - preamp gain
     - t_int
     - preamp noise
     - latch noise at the preamp input
     - total noise at the preamp input
     - total noise at the converter's input
     - offset at the preamp input, \|mean\| + 3 sigma
     - offset at the converter's input
   * - typical
     - 5.37
     - 0.47 ns
     - 130 uV
     - 64 uV
     - 145 uV
     - 196 uV
     - 1.40 mV
     - 1.88 mV
   * - slow_cold
     - 6.18
     - 0.68 ns
     - 104 uV
     - 43 uV
     - 113 uV
     - 150 uV
     - 1.20 mV
     - 1.60 mV
   * - fast_hot
     - 4.79
     - 0.32 ns
     - 153 uV
     - 87 uV
     - 177 uV
     - 243 uV
     - 1.98 mV
     - 2.72 mV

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
of the flow, clock tree and wire capacitance included, and every supply and
vref through the package. The row's figure comes from adc_power at the
typical corner (399.3 uW in the CI run of commit 5cc3487), which also reads
the register's pin vdd_d and the reference pin apart. The split by block at
fast_hot in this table comes from benches/adc_power_blocks.sp, which runs
the product's top level with a sensed supply for each block (`make
power-blocks` on commit 5cc3487). The reference charge is counted at vref.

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
     - 225.3 uW for every block on vdd
     - not measured
     - 194.0 uW
   * - bias and vcm divider (vdd and vref)
     - 45 uW
     -
     - not measured
     - 53.9 uW
   * - latch, SR latch and clock buffer
     - 40 uW
     -
     - not measured
     - 21.1 uW
   * - CDAC drivers (vdd)
     - 60 uW
     -
     - not measured
     - 9.1 uW
   * - reference charge through the drivers (vref)
     -
     - 44.9 uW on vref, bias and bank included
     - not measured
     - 33.5 uW
   * - sampler drivers
     - 30 uW
     -
     - not measured
     - 9.7 uW
   * - SAR register, routed standard cells, on vdd_d
     - 60 uW
     - 129.1 uW, bank included
     - not measured
     - 154.5 uW
   * - decoupling banks, gate leakage (vdd, vdd_d, vref)
     -
     -
     - not measured
     - 5.1 uW
   * - reserve
     - 205 uW
     -
     -
     -
   * - total
     - 600 uW
     - 399.3 uW
     - not measured
     - 480.9 uW

The blocks add up to the supply and reference sources' own total at
fast_hot. Under the package the split stopped with its step cut to 6e-22 s
on the vdd pin's node at typical (93 ns) and at slow_cold (593 ns) in `make
power-blocks`, and at typical again with a step limit of 200 ps and with a
minimum conductance of 1e-10 S in copies (failure note 2.14), so the
typical column holds adc_power's three pins and slow_cold has no split.
Against the converter before the package step
(`make power-blocks` on commit 14c9a2d, 391.3 uW at typical and 471.0 uW at
fast_hot) the register takes 8 uW more at typical and 10 uW more at
fast_hot, the wire capacitance of the routed nets that its netlist now
carries, and the banks leak 5.1 uW at fast_hot. The register takes about twice its budget line,
because its clock tree of nine sg13g2_buf_8 draws about 60 uW at 64 MHz.
The total stays within the 600 uW row with 201 uW to spare at typical and
119 uW at fast_hot, out of the plan's reserve.

11. Crossings
=============

The shortest bench of each block and adc_dc were run once at the three
crossings of the specification's ranges that the sign-off corners leave out
(`make crossings` on commit 14c9a2d, outside CI, with its table written by
scripts/crossings_table.py, which reads a bench's summary at nominal
matching beside its summary over samples). Their main figures
are listed in this table, and doc/crossings.md holds every figure of the
run. Every block works at every crossing and every row holds, except the
boundary DNL stretch row, which is missed at the sign-off corners too. The
run is of the converter before the package step, with the bench's 10 ohm on
vref and ideal supplies, and it was not repeated under the package models.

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
   * - comparator noise at the preamp input (estimate)
     -
     - 191 uV
     - 121 uV
     - 165 uV
   * - \|INL\|, 30 samples
     - 1 LSB
     - 0.225 LSB
     - 0.213 LSB
     - 0.217 LSB
   * - sawtooth, 30 samples
     - 0.2 LSB
     - 0.048 LSB
     - 0.049 LSB
     - 0.044 LSB
   * - boundary DNL at nominal matching
     - 0.1 LSB
     - 0.055 LSB
     - 0.029 LSB
     - 0.051 LSB
   * - boundary DNL, 30 samples (stretch)
     - 0.2 LSB
     - 0.300 LSB, missed
     - 0.265 LSB, missed
     - 0.297 LSB, missed
   * - TG time constant
     - 0.4 ns
     - 0.102 ns
     - 0.211 ns
     - 0.099 ns
   * - TG time constant spread
     - 0.28 ns
     - 0.068 ns
     - 0.188 ns
     - 0.063 ns
   * - code error, eight DC inputs
     - 2 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - lowest lsb node while converting
     - -0.1 V
     - -0.011 V
     - -0.011 V
     - -0.013 V

The boundary DNL at nominal matching is highest at the two hot crossings with
fast devices, 0.055 and 0.051 LSB, where the carry of b9 shows the weight
that bn9 and bp8 lose to their off TGs, as at fast_hot (section 7). adc_dc
took 331 to 340 s at the crossings, three runs of it beside the other
benches and the power split on 8 cores.

12. Layout
==========

The capacitor array is drawn by layout/cdac.tcl in Magic, both sides in one
15 x 15 common-centroid matrix at a 10.6 um pitch with a ring of grounded
dummies, 155.6 x 188.4 um. The N side is the point image of the P side about
the centre, and the LSB segments with their bridges sit at the centre. The
lsb reset (layout/lsb_reset.tcl) is a cell of its own at each lsb pin, so the
route from the array to the switch is extracted.

Every MSB and E unit couples alike onto its top plate. Each carries the same
TopMetal1 across its four Metal5 rims, a 1.64 um strap to a neighbour of its
own top plate or a 2.29 um stub ending 3.72 um from its centre, and the
units' TopMetal1 patches are narrowed to 2.6 um. A vss Metal5 grid in every
gap stops each plate's fringe onto TopMetal1 beyond its rim, so a strap and a
stub add the same coupling. The site above each bridge and the top-plate
exit of the ring hold top-tied units, with both plates on the top plate, so
every unit has a full unit on each side. The bottom-plate tracks run on
Metal3 under the plates, with vss Metal4 over every gap between rows, along
every row and over each top-tied site, and the buses run on Metal2 beyond the
ring, under a vss Metal4 shield where the top plate leaves. Each column holds
thirteen track slots, one for every bottom-plate net of a side. The LSB block
is ringed by a vss TopMetal1 shield 0.6 um outside its MIMs.

The MSB sites take their bits in order of distance from the centre by the
ruler sequence, so every bit is spread over all radii in proportion to its
size. The redundant trial r is one unit a side, drawn alike and placed by
the same order at rank 33, the unit of bit 9 next to bit 4's rank 32, so the
two trials of 16 LSB sit at the same radius. It has its own track and bus,
and bit 9 keeps 31 units.

The cell cdac_units is the same drawing with each MSB, r and E unit's plate
and track on nets of their own. Its extraction gives each unit's coupling
onto its own top plate, which scripts/lsb_parasitic.py prints split into the
plate's rim, the unit's track and its share of its bus. The result by bit is
listed in this table for both sides, from the bench unit_coupling in the CI
run of commit 14c9a2d, beside the mean a unit coupled in the first release,
from the review of that release. The tracks and buses couple less than
0.00005 fF a unit onto the top plates, and a unit beside the other side's
stubs couples at most 0.005 fF onto the other top plate.

.. list-table::
   :header-rows: 1

   * - bit
     - units
     - mean
     - lowest
     - highest
     - first release, mean
   * - 9
     - 62
     - 0.5641 fF
     - 0.5599 fF
     - 0.5654 fF
     - 1.040 fF
   * - 8
     - 32
     - 0.5643 fF
     - 0.5616 fF
     - 0.5662 fF
     -
   * - 7
     - 16
     - 0.5642 fF
     - 0.5620 fF
     - 0.5662 fF
     - 1.008 fF
   * - 6
     - 8
     - 0.5643 fF
     - 0.5637 fF
     - 0.5654 fF
     -
   * - 5
     - 4
     - 0.5645 fF
     - 0.5637 fF
     - 0.5654 fF
     - 1.263 fF
   * - r
     - 2
     - 0.5641 fF
     - 0.5641 fF
     - 0.5641 fF
     -
   * - 4
     - 2
     - 0.5654 fF
     - 0.5654 fF
     - 0.5654 fF
     -
   * - E
     - 2
     - 0.5620 fF
     - 0.5620 fF
     - 0.5620 fF
     -

The spread over the 126 MSB units is 0.0062 fF against the 0.02 fF of the
row unit_coupling_spread. In the same CI run all four cells pass the kit's
DRC deck and LVS, the array covers 155.6 x 188.4 um (29315 um2) and the lsb
reset 11.8 um2. The picture is drawn by scripts/layout_png.py from the GDS
of commit a01edd7 (`make doc/cdac_layout.png`), whose array is the one of
that CI run.

.. image:: cdac_layout.png
   :alt: Layout of the capacitor array

The register is placed and routed by the kit's stock OpenROAD flow
(flow/sar_register, `make sar-flow`). The figures of the routed block in
the CI run of commit 14c9a2d are listed in this table, and the picture below
is drawn from the same flow's GDS (`make doc/sar_register_routed.png` on
commit a01edd7, whose flow reports are identical).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - note
   * - cells after synthesis
     - 170 (30 flops), 2725 um2
     - sg13g2_stdcell
   * - cells after routing
     - 245, 3616 um2, and 839 fill cells
     - 9 clock buffers (sg13g2_buf_8), 41 repair and port buffers
   * - core and die
     - 6516 um2 and 117.5 x 117.5 um
     - 55 % utilisation
   * - routing and DRC violations
     - 0
     - detailed router and antenna check
   * - worst slack at the slow Liberty corner (1.08 V, 125 C)
     - 0.191 ns setup
     - sample, 1 ns after the falling edge; hold 0.469 ns
   * - worst slack at the fast Liberty corner (1.32 V, -40 C)
     - 0.198 ns hold
     - converted; setup 0.635 ns
   * - flow time, from synthesis to the final GDS
     - 53 s
     - one core, the steps' own elapsed times in the CI run

The slack is timed on the flow's final database and parasitics with one
corner's Liberty loaded at a time (flow/sar_register/corner_slack.tcl),
because the flow's own reports give only the worst of both corners
together. Each corner uses the flow's one extraction of the wiring, not a
maximum at slow and a minimum at fast. The constraints give every cell and
net a derate of 5 % early and late, comp 6.8 ns after the falling edge, and
the outputs to the drivers and the sampler 1 ns after their clock edge at
the clk pin, clock tree included. Those outputs settle within 0.81 ns at the
slow corner. The code's adder sits between the trial flops and data, and
b0's decision goes to data[0] past it, so comp's path into data does not
pass through the adder. The whole converter was run once at slow_cold with the
register's delay raised from 0.15 ns to 0.9 ns, and every code held (design
review G5).

.. image:: sar_register_routed.png
   :alt: Routed SAR register

13. Register verification
=========================

The register is verified in Icarus by two testbenches that
scripts/sar_bench.py builds and runs. Their figures in the CI run of commit
14c9a2d are listed in this table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - bench
     - result
     - what it holds
   * - self-checking bench, rtl/sar_register_tb.sv
     - 0 failures in 749762 checks
     - every code 0 to 1023 and 2048 codes from a fixed seed, back to back,
       around a comparator model that decides 6.8 ns after the falling
       edge against the DAC level of the outputs as driven (bit 3's hold
       included). It checks data, valid once per 16 cycles at the start of
       cycle 0, the eleven trial outputs in every half cycle against a
       search rebuilt edge by edge (the last trial held through cycle 0),
       the windows of sample_top, sample and conv, that sample and conv are
       never high together, and that no output moves between clock edges. Resets come 1 ns after a rising edge and
       0.5 ns before a falling edge, and a 5 ns pulse across a falling edge
       must change nothing.
   * - reset test, rtl/sar_reset_tb.sv
     - 0 unknown outputs
     - every flop starts unknown (25 output bits unknown before the first
       edge). After four reset edges all 25 output bits are known, and they
       stay known at each of 64 rising edges after release.

The planted slip tests/faults/register_conv_early.patch, which opens the
conversion window one cycle early, is caught by the bench with 9222
failures in the CI run. Reset reaches the windows only through their flops,
so the drivers are released at the first rising edge in reset and the TGs
close at the falling edge after it (doc/failures.rst, note 4.1).

14. Figures of merit
====================

The figures of merit and the margin of each binding row are recorded as
goals without bounds in signoff/cuyo.toml and signoff/cdac.toml. Their
values in the CI run of commit 5cc3487 are listed in this table. A margin is
positive where the row is met.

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
     - 9.59
     - bits
   * - margin of the power row
     - 201
     - uW
   * - margin of the INL row
     - 0.776
     - LSB
   * - margin of the sawtooth row
     - 0.152
     - LSB
   * - margin of the SNDR row
     - 2.52
     - dB
   * - margin of the comparator offset row
     - 3.02
     - mV
   * - margin of the code rows, typical and every corner
     - 2 and 2
     - LSB
   * - margin of the model agreement row
     - 1
     - LSB
   * - margin of the register's slack, slow and fast
     - 0.191 and 0.198
     - ns
   * - margin of the register's bench, reset test and route
     - 0, 0 and 0
     - count
   * - margin of the lowest lsb node
     - 0.072
     - V
   * - margin of the TG time constant and its spread
     - 0.112 and 0.023
     - ns
   * - margin of the input path's delay spread
     - 0.066
     - ns
   * - margin of the register's outputs on the packaged supply
     - 0.298
     - ns
   * - margin of the vref error, b9 to r and b4 to b0
     - 3.92 and 0.066
     - LSB
   * - margin of the settling after a full-scale trial
     - 0.245
     - LSB
   * - margin of the comparator decision
     - 3.97
     - ns
   * - margin of the bias settling
     - 1063
     - ns
   * - margin of the sawtooth of the drawn array (signoff/cdac.toml)
     - 0.179
     - LSB

The ENOB of the figure of merit is taken from the worst SNDR of 90 mismatch
samples at -1 dBFS, without the 1 dB to full scale. The lowest margin is that
of the TG time constant's spread, 0.023 ns, set by r's TG at slow_cold. The
lsb node stays 72 mV above the -0.1 V at which an lsb reset switch would
start to conduct, because bit 3's plate is held high through the first
trial.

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
     - 5cc3487
     - every row of sections 5 and 6, the goals, the register and flow
       figures, the coupling of the units, the bench times below
   * - `make model-full`
     - 5cc3487
     - long-record SNDR, SFDR, INL and DNL, the noise shares, the sampled
       gain, the spectrum (drawn by scripts/plot_spectrum.py)
   * - `make power-blocks`
     - 5cc3487
     - power by block at each corner
   * - `make memory`
     - 5cc3487
     - the top-plate residue of the memory bench and the whole converter
   * - `make fullscale`
     - 5cc3487
     - the codes near full scale at fast_hot
   * - `make sine`
     - 5cc3487
     - the sine against the model and the effective delay in section 4
   * - register_timing at slow_cold with the bank's instance taken out of a
       copy of the deck
     - 5cc3487
     - the register's timing without its bank in the design review
   * - `make crossings`
     - 14c9a2d
     - section 11, before the package step
   * - `make settling`
     - a01edd7
     - the redundancy on transistors in section 4, before the package step
   * - `signoff sim signoff/cuyo.toml comp_noise` at each corner
     - efc0679
     - preamp gain, t_int and the parts of the comparator noise
   * - `signoff sim signoff/cdac.toml` cdac_linearity and
       cdac_unit_bridge_linearity at typical, nominal matching
     - a01edd7
     - the INL plot of section 7
   * - adc_dc at slow_cold with 0.9 ns of register delay, in a copy
     - 254701c
     - the timing check of section 12
   * - `make power-blocks`
     - 42ef895
     - the ten-trial converter's power in section 10

The runs of model-full, power-blocks, memory, fullscale, sine and the
register without its bank ran together in the working tree after the CI run
had ended, with no change to any file that they read.

Each bench's time for one run on one thread in the clean-clone CI runs of
00e8ace and 5cc3487, read from the file times of its run folders while the
other runs shared the 8 cores, is listed in this table with its budget and
its time-out in signoff/cuyo.toml. The run of 00e8ace took 2229 s of wall
time, 429 s over the 30 minutes aimed at. Of that, the builds and pytest
took about 125 s, the rows of signoff/cuyo.toml 1833 s, its three planted
faults 258 s and signoff/cdac.toml 11 s. The run of 5cc3487 took 1839 s on
the same circuits, and the long benches of 00e8ace took 18 to 34 % longer.

.. list-table::
   :header-rows: 1

   * - bench
     - one run, CI of 00e8ace
     - one run, CI of 5cc3487
     - one run, CI of 14c9a2d
     - budget
     - time-out
   * - adc_dc
     - 914 to 965 s, over its budget
     - 716 to 757 s, over its budget
     - 314 to 326 s
     - 5 min
     - 40 min
   * - adc_power
     - 1156 s, over its budget
     - 982 s, over its budget
     - 521 s
     - 8 min
     - 45 min
   * - model_codes
     - 942 to 969 s, over its budget
     - 701 to 745 s, over its budget
     - 357 to 371 s
     - 6 min
     - 40 min
   * - register_timing
     - 496 s
     - 410 s
     -
     -
     - 30 min
   * - vref_error
     - 233 to 237 s
     - 176 s
     -
     -
     - 30 min
   * - trial_settling
     - 188 to 219 s
     - 132 to 160 s
     -
     -
     - 30 min
   * - comp_decision
     - 3 s
     - 3 to 4 s
     - 4 to 5 s
     - 10 s
     - 30 min
   * - sampler_tracking
     - 6 to 9 s
     - 5 to 7 s
     - 5 s
     - 10 s
     - 30 min
   * - bias_start
     - 2 s
     - 1 to 2 s
     - 2 s
     - 10 s
     - 30 min
   * - model_sndr
     - 24 to 39 s a sample
     - about 22 s a sample
     - 15 to 25 s a sample
     - 30 s
     - 30 min a sample

adc_dc, adc_power and model_codes run about twice as long under the package
models as with the bench's 10 ohm on vref and ideal supplies. Runs of two
conversions of adc_dc at typical took 94 s with no package inductance, 111 s
with inductance on every pin but vss, 137 s with it on vss alone and 200 to
211 s with it on every pin, so the analog ground's inductance sets most of
the time, because every node of the analog blocks then moves against the
board's ground. The KLU solver gained nothing (198 s against 200 s). A
damping resistor of 100 ohm across each package inductance took the run to
141 s, but it would damp the package's resonance that the banks on chip are
there to damp, so it was not taken. All three benches stay on the pending
list until they keep within budget.
