* =============================================================================
* adc_frame.inc    Sources, loads and code readout of the whole-converter benches
* =============================================================================

* ---------------------------------------------------------------------------
* Timing and inputs
* ---------------------------------------------------------------------------
.param tper   = 15.625n
.param tfirst = 5n
.param tedge  = 100p
.param vcmin  = 0.45
.param tstart = {tfirst + 6*tper}
.param tc1 = {tstart + 10*tper}  tc2 = {tc1 + 16*tper}  tc3 = {tc2 + 16*tper}
.param tc4 = {tc3 + 16*tper}     tc5 = {tc4 + 16*tper}  tc6 = {tc5 + 16*tper}
.param tc7 = {tc6 + 16*tper}
.param tstop  = {tstart + (16*conversions + 3)*tper}
.csparam tper = {tper}
.csparam x1 = {x1}
.csparam x2 = {x2}
.csparam x3 = {x3}
.csparam x4 = {x4}
.csparam x5 = {x5}
.csparam x6 = {x6}
.csparam x7 = {x7}
.csparam x8 = {x8}
.csparam tstop = {tstop}
.csparam conversions = {conversions}
.csparam tstart = {tstart}
.csparam supply = {vdd}
.csparam refv = {vref}

* The whole converter runs at the simulator's default relative tolerance,
* which holds every code and takes a third of the time of 1e-4.
.option reltol=1e-3

* With the 4 um top-plate reset, the operating point at slow_cold failed by
* gmin and source stepping for the input of code 370, and the transient
* ramp that ngspice falls back on leaves latches undecided. 1 Tohm from
* every node to ground lets gmin stepping finish. Under the package the
* transient at slow_cold stopped at 1.34 us with its step cut to 6e-22 s,
* and a minimum conductance of 1e-11 S, as in the power bench, lets it run
* on (failure note 2.12).
.option rshunt=1e12 gmin=1e-11

* ---------------------------------------------------------------------------
* Supplies and sources, with their source impedances
* ---------------------------------------------------------------------------
* vdd, vss, vdd_d, vss_d and vref come through the package's pins; the
* inputs, the clock and reset are driven against the board's ground.
.include benches/package.inc

Vclk     clk_src 0 PULSE(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
Rclk     clk_src clk 50
* Reset is held for six cycles, while the array tracks. vcm is still
* settling at the first sample, which lengthens the sampling delay but
* leaves a DC input's code.
Vrst     rst_src 0 PWL(0 0 {tstart - 0.5*tper} 0 {tstart - 0.5*tper + tedge} {vdd})
Rrst     rst_src rst_n 50

* Each deck sets its differential inputs x1 to x8. Input k + 1 is applied
* from cycle 10 of conversion k, while the TGs are off.
Vinp     inp_src 0 PWL(0 {vcmin + x1/2}
+   {tc1} {vcmin + x1/2} {tc1 + 1n} {vcmin + x2/2}
+   {tc2} {vcmin + x2/2} {tc2 + 1n} {vcmin + x3/2}
+   {tc3} {vcmin + x3/2} {tc3 + 1n} {vcmin + x4/2}
+   {tc4} {vcmin + x4/2} {tc4 + 1n} {vcmin + x5/2}
+   {tc5} {vcmin + x5/2} {tc5 + 1n} {vcmin + x6/2}
+   {tc6} {vcmin + x6/2} {tc6 + 1n} {vcmin + x7/2}
+   {tc7} {vcmin + x7/2} {tc7 + 1n} {vcmin + x8/2})
Vinn     inn_src 0 PWL(0 {vcmin - x1/2}
+   {tc1} {vcmin - x1/2} {tc1 + 1n} {vcmin - x2/2}
+   {tc2} {vcmin - x2/2} {tc2 + 1n} {vcmin - x3/2}
+   {tc3} {vcmin - x3/2} {tc3 + 1n} {vcmin - x4/2}
+   {tc4} {vcmin - x4/2} {tc4 + 1n} {vcmin - x5/2}
+   {tc5} {vcmin - x5/2} {tc5 + 1n} {vcmin - x6/2}
+   {tc6} {vcmin - x6/2} {tc6 + 1n} {vcmin - x7/2}
+   {tc7} {vcmin - x7/2} {tc7 + 1n} {vcmin - x8/2})
Rinp     inp_src vinp 500
Rinn     inn_src vinn 500

* ---------------------------------------------------------------------------
* Converter and its output loads
* ---------------------------------------------------------------------------
Xadc vdd vss vdd_d vss_d vref vinp vinn clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid cuyo_split
Cd9 d9 0 10f
Cd8 d8 0 10f
Cd7 d7 0 10f
Cd6 d6 0 10f
Cd5 d5 0 10f
Cd4 d4 0 10f
Cd3 d3 0 10f
Cd2 d2 0 10f
Cd1 d1 0 10f
Cd0 d0 0 10f
Cvalid valid 0 10f

.control
save i(Vdd) i(Vdd_d) i(Vref) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.lsb_p) v(xadc.lsb_n) v(xadc.conv)
* Steps may grow to 0.5 ns between edges. At typical, the default cap of one
* print step took a fifth more time and gave the same eight codes.
tran 100p $&tstop 0 500p

* ---------------------------------------------------------------------------
* lsb node range while converting
* ---------------------------------------------------------------------------
* The reset switches hold the lsb nodes while sampling, so only the
* conversion phase, where a forward-biased switch would lose charge, counts.
let outside = v(xadc.conv) lt supply/2
let lsb_p_low  = vecmin(v(xadc.lsb_p) + 10*outside)
let lsb_n_low  = vecmin(v(xadc.lsb_n) + 10*outside)
let lsb_p_high = vecmax(v(xadc.lsb_p) - 10*outside)
let lsb_n_high = vecmax(v(xadc.lsb_n) - 10*outside)
let lsb_low  = lsb_p_low lt lsb_n_low ? lsb_p_low : lsb_n_low
let lsb_high = lsb_p_high gt lsb_n_high ? lsb_p_high : lsb_n_high

* ---------------------------------------------------------------------------
* Codes at each valid strobe
* ---------------------------------------------------------------------------
* a failed measure keeps its old value, so each is preset to -1 and checked
shell rm -f codes.txt
let vdd_now = supply
let half = supply/2
let previous = 0
let frame = 0
let inputs = vector(8)
let inputs[0] = x1
let inputs[1] = x2
let inputs[2] = x3
let inputs[3] = x4
let inputs[4] = x5
let inputs[5] = x6
let inputs[6] = x7
let inputs[7] = x8
repeat $&conversions
  let strobe = -1
  let rise = frame + 1
  meas tran strobe when v(valid)=$&half rise=$&rise
  if strobe le previous
    echo "error: valid strobe $&rise missing"
    quit 1
  end
  let previous = strobe
  let tread = strobe + 0.25*$&tper
  meas tran level0  find v(valid) at=$&tread
  meas tran level1  find v(d9) at=$&tread
  meas tran level2  find v(d8) at=$&tread
  meas tran level3  find v(d7) at=$&tread
  meas tran level4  find v(d6) at=$&tread
  meas tran level5  find v(d5) at=$&tread
  meas tran level6  find v(d4) at=$&tread
  meas tran level7  find v(d3) at=$&tread
  meas tran level8  find v(d2) at=$&tread
  meas tran level9  find v(d1) at=$&tread
  meas tran level10 find v(d0) at=$&tread
  let vin = inputs[frame]
  echo "$&vin $&vdd_now $&level0 $&level1 $&level2 $&level3 $&level4 $&level5 $&level6 $&level7 $&level8 $&level9 $&level10" >> codes.txt
  let frame = frame + 1
  unlet level0 level1 level2 level3 level4 level5 level6 level7 level8 level9 level10
end

echo "lsb_min_v = $&lsb_low"
echo "lsb_max_v = $&lsb_high"
.endc
