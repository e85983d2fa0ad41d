* ============================================================================
* sar_register_cosim.spice    SAR register as a d_cosim model
* ============================================================================

.subckt sar_register clk rst_n comp b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 br conv
+ sample sample_top d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd vss

* ----------------------------------------------------------------------------
* Input bridges
* ----------------------------------------------------------------------------

ainputs [clk rst_n comp] [dclk drst_n dcomp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* ----------------------------------------------------------------------------
* Register
* ----------------------------------------------------------------------------

* The port lists follow the wrapper's vectors, most significant bit first.
aregister [dclk drst_n dcomp]
+ [db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dbr dconv dsample dsample_top
+ dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid] register_model
.model register_model d_cosim simulation="$ROOT/build/sar_cosim.so" delay=50p

* ----------------------------------------------------------------------------
* Output bridges
* ----------------------------------------------------------------------------

aoutputs
+ [db9 db8 db7 db6 db5 db4 db3 db2 db1 db0 dbr dconv dsample dsample_top
+ dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid]
+ [b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 br conv sample sample_top
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends sar_register
