* =============================================================================
* adc_inputs.inc    Eight DC inputs of the whole-converter benches
* =============================================================================

* -0.85 + k 1.7/7 V, k = 0 to 7
.param x1 = -0.85          x2 = {-0.85 + 1.7/7}   x3 = {-0.85 + 2*1.7/7}
.param x4 = {-0.85 + 3*1.7/7}  x5 = {-0.85 + 4*1.7/7}  x6 = {-0.85 + 5*1.7/7}
.param x7 = {-0.85 + 6*1.7/7}  x8 = 0.85
