adc_dc: whole converter, eight DC inputs
* =============================================================================
* adc_dc.sp    Whole converter, eight DC inputs
* =============================================================================

.include spice/sar_register_cosim.spice
.include spice/cuyo_split.spice

.param conversions = 8
.include benches/adc_inputs.inc
.include benches/adc_frame.inc
.end
