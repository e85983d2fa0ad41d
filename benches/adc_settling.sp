adc_settling: whole converter, eight DC inputs, DAC error in the first trials
* =============================================================================
* adc_settling.sp    Eight DC inputs with a DAC error in cycles 5 to 10
* =============================================================================

.include spice/sar_register_cosim.spice
.include spice/cuyo_split.spice

.param conversions = 8
.include benches/adc_inputs.inc
.include benches/adc_frame.inc

* ---------------------------------------------------------------------------
* DAC error through cycles 5 to 10
* ---------------------------------------------------------------------------
* A charge put on top_p at the start of cycle 5 and taken off at the start of
* cycle 11 of every conversion raises the DAC level of the trials in those
* cycles by error_lsb, as a slow part of the DAC's settling would. The charge
* is error_lsb LSB times the sampled capacitance of one side, 3.863 pF at the
* slow_cold cap corner, so the figure holds at slow_cold.
.param error_lsb = 6
.param sampled_c = 3.863p
.param charge    = {error_lsb * 1.8/1024 * sampled_c}
.param tpulse    = 0.5n
.param drive     = {charge / (tpulse + tedge)}

Ion      0 xadc.top_p PULSE(0 {drive} {tstart + 5*tper} {tedge} {tedge} {tpulse} {16*tper})
Ioff     xadc.top_p 0 PULSE(0 {drive} {tstart + 11*tper} {tedge} {tedge} {tpulse} {16*tper})

.end
