adc_fullscale: whole converter, inputs near +-0.88 V
* =============================================================================
* adc_fullscale.sp    Whole converter near full scale
* =============================================================================

.include spice/sar_register_cosim.spice
.include spice/cuyo_split.spice

* Near full scale the first trial takes one top plate to about -0.15 V,
* where its reset switch leaks. Each end gets +-0.88 V and inputs 0.2 LSB
* above and below a transition, alternating ends for the largest steps.
.param conversions = 6
.param lsb = {1.8/1024}
.param x1 = -0.88                 x2 = 0.88
.param x3 = {-0.9 + 11.2*lsb}     x4 = {-0.9 + 1012.2*lsb}
.param x5 = {-0.9 + 11.8*lsb}     x6 = {-0.9 + 1012.8*lsb}
.param x7 = {x6}                  x8 = {x6}

* saved ahead of the frame's transient
.control
save v(xadc.top_p) v(xadc.top_n)
.endc

.include benches/adc_frame.inc

.control
let top_p_low = vecmin(v(xadc.top_p) + 10*outside)
let top_n_low = vecmin(v(xadc.top_n) + 10*outside)
let top_low = top_p_low lt top_n_low ? top_p_low : top_n_low
echo "top_min_v = $&top_low"
.endc
.end
