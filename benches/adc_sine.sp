adc_sine: whole converter, sine at 101/1024 of the sample rate
* =============================================================================
* adc_sine.sp    Whole converter, sine input at -1 dBFS
* =============================================================================

.include spice/sar_register_cosim.spice
.include spice/cuyo_split.spice

* ---------------------------------------------------------------------------
* Timing and input
* ---------------------------------------------------------------------------
* phase is the input's phase at the first sampling instant, in degrees, so
* that each run starts its record elsewhere on the sine.
.param conversions = 4
.param phase       = 0
.param tper        = 15.625n
.param tfirst      = 5n
.param tedge       = 100p
.param vcmin       = 0.45
.param amplitude   = {0.9 * pow(10, -1/20)}
.param fin         = {101 / 1024 / (16 * tper)}
.param reset_cycles = 70
.param tstart      = {tfirst + reset_cycles*tper}
.param tsample     = {tstart + 4*tper}
.param tstop       = {tstart + (16*conversions + 3)*tper}
.param theta       = {phase - 360*fin*tsample}
.param degree      = {3.141592653589793 / 180}
.param tramp       = {2*tper}
.csparam tper        = {tper}
.csparam first_rise  = {reset_cycles + 5}
.csparam tstop       = {tstop}
.csparam conversions = {conversions}
.csparam supply      = {vdd}
.csparam fin         = {fin}
.csparam amplitude   = {amplitude}
.csparam phase_deg   = {phase}
.csparam theta_deg   = {theta}
.csparam vcmin       = {vcmin}

* The whole converter runs at the simulator's default relative tolerance,
* as in the DC benches.
.option reltol=1e-3

* As in the DC benches, 1 Tohm from every node to ground lets the operating
* point converge at slow_cold, and a minimum conductance of 1e-11 S keeps
* the transient's step from collapsing.
.option rshunt=1e12 gmin=1e-11

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
.include benches/package.inc

Vclk     clk_src 0 PULSE(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
Rclk     clk_src clk 50
* Reset is held for 1.1 us, because vcm starts far from its level with the
* top plates floating at the operating point, and after six cycles it still
* sat at 0.51 V at typical, which lengthens the sampling delay.
Vrst     rst_src 0 PWL(0 0 {tstart - 0.5*tper} 0 {tstart - 0.5*tper + tedge} {vdd})
Rrst     rst_src rst_n 50

* The operating point does not converge at slow_cold for every phase, so
* each input starts at the DC benches' first level and a ramp in series
* joins it to the sine within two cycles, long before the first sample.
Vinp     inp_sine 0 SIN({vcmin} {amplitude/2} {fin} 0 0 {theta})
Vinn     inn_sine 0 SIN({vcmin} {amplitude/2} {fin} 0 0 {theta + 180})
Vinp_ramp inp_src inp_sine PWL(0 {-0.85/2 - amplitude/2*sin(theta*degree)} {tramp} 0)
Vinn_ramp inn_src inn_sine PWL(0 {0.85/2 + amplitude/2*sin(theta*degree)} {tramp} 0)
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

* The top plates float at the operating point, because the register's
* outputs are low before the first clock edge, and the operating point
* failed at slow_cold for some input phases without a guess for them.
.nodeset v(xadc.top_p)=0.3 v(xadc.top_n)=0.3

.control
save v(clk) v(xadc.reset_n) v(xadc.vcm) v(xadc.top_p) v(xadc.top_n) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 100p $&tstop 0 500p

* ---------------------------------------------------------------------------
* Sampling instant and code of each conversion
* ---------------------------------------------------------------------------
* Conversion k samples at clock rise first_rise + 16 k, the edge that starts its
* cycle 4, and its code is read a quarter cycle after valid rise k + 1.
* The top plates are taken as open where reset_n falls through vdd/2. A
* failed measure keeps its old value, so each is preset to -1 and checked.
shell rm -f codes.txt sine.txt
echo "# frequency_hz amplitude_v phase_deg theta_deg common_v conversions" > sine.txt
echo "$&fin $&amplitude $&phase_deg $&theta_deg $&vcmin $&conversions" >> sine.txt
echo "# edge_ns reset_open_ns vcm_v vdd valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0" > codes.txt

* vcm and the top plates as the operating point leaves them
meas tran vcm_start_v find v(xadc.vcm) at=1n
meas tran top_start_v find v(xadc.top_p) at=1n

let vdd_now = supply
let half = supply/2
let previous = 0
let frame = 0
repeat $&conversions
  let edge = -1
  let opened = -1
  let strobe = -1
  let rise = first_rise + 16*frame
  let valid_rise = frame + 1
  meas tran edge when v(clk)=$&half rise=$&rise
  meas tran opened when v(xadc.reset_n)=$&half fall=1 from=$&edge
  meas tran strobe when v(valid)=$&half rise=$&valid_rise
  if edge le previous
    echo "error: clock rise $&rise missing"
    quit 1
  end
  if opened le edge
    echo "error: the top-plate reset did not open after clock rise $&rise"
    quit 1
  end
  if strobe le opened
    echo "error: valid strobe $&valid_rise missing"
    quit 1
  end
  let previous = strobe
  let tread = strobe + 0.25*$&tper
  meas tran vcm_v   find v(xadc.vcm) at=$&edge
  meas tran top_p_v find v(xadc.top_p) at=$&edge
  meas tran top_n_v find v(xadc.top_n) at=$&edge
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
  let edge_ns = edge * 1e9
  let opened_ns = opened * 1e9
  let top_open_ns = opened_ns - edge_ns
  echo "$&edge_ns $&opened_ns $&vcm_v $&vdd_now $&level0 $&level1 $&level2 $&level3 $&level4 $&level5 $&level6 $&level7 $&level8 $&level9 $&level10" >> codes.txt
  let top_common_v = (top_p_v + top_n_v) / 2
  echo "top_open_ns = $&top_open_ns"
  echo "top_common_sample_v = $&top_common_v"
  let frame = frame + 1
  unlet vcm_v top_p_v top_n_v level0 level1 level2 level3 level4 level5 level6 level7 level8 level9 level10
end
.endc
.end
