* comp_noise

* ==============================================================================
* comp_noise.sp    Comparator input noise estimate from .noise
* ==============================================================================

* noise_uv is an estimate, because ngspice has no periodic noise analysis and
* its devices are silent in a transient. It adds in rms two .noise results,
* both referred to the preamp input: the preamp's output noise over its whole
* band divided by its gain, and the StrongARM input pair's drain noise at its
* integration operating point, integrated up to 1 / (2 t_int) and divided by
* the pair's transconductance and the preamp gain. t_int is timed from a
* transient of the latch in the same run.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd      vdd       0         {vdd}
vrefsrc  vrefext   0         {vref}
rref     vrefext   vrefl     10
lref     vrefl     vref      1n

xbias    vdd  0  vref  vbp  vcm  bias

* ------------------------------------------------------------------------------
* Inputs through a model of the array
* ------------------------------------------------------------------------------

* The source resistors are noiseless because the sampled kT/C of the array
* is counted apart from the comparator.
vinp     srcp      vcm       dc 0  ac 0.5
vinn     srcn      vcm       dc 0  ac -0.5
rsrcp    srcp      inp       500   noisy=0
rsrcn    srcn      inn       500   noisy=0
xarrayp  inp       0         cap_cmim  w=48.3u  l=48.3u
xarrayn  inn       0         cap_cmim  w=48.3u  l=48.3u

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

* The clock is high (latch in reset) at the operating point, and falls once
* in the transient that times the integration.
vclk     clkext    0         dc {vdd}  pulse({vdd} 0 1n 100p 100p 7.7125n 15.625n)
rclk     clkext    clk       50

xpre     vdd  0  vbp  inp  inn  outp  outn  preamp
xlatch   vdd  0  clk  outp  outn  comp  latch
xload    comp      0         cparasitic  c=3f

.ic v(xlatch.q)=0

* ------------------------------------------------------------------------------
* Latch held at its integration phase
* ------------------------------------------------------------------------------

* A second latch with the clock held low, so its tail conducts and its resets
* are off. The input pair's drains are held by sources at half the level that
* they reach when integration ends, and sap and san at ground, their level
* until the drains pass a PMOS threshold. This keeps the cross-coupled pair
* off and gives a stable operating point with the input pair conducting as it
* does in mid-integration. Levels are set in the control section.
vfixp    fixinp    0         dc 0.3  ac 0.5
vfixn    fixinn    0         dc 0.3  ac -0.5
vfixclk  fixclk    0         dc 0
xfix     vdd  0  fixclk  fixinp  fixinn  fixcomp  latch
xfixload fixcomp   0         cparasitic  c=3f

vholdp   xfix.dip  0         dc 0
vholdn   xfix.din  0         dc 0
vholdsp  xfix.sap  0         dc 0
vholdsn  xfix.san  0         dc 0

* Drain currents read as voltages through noiseless 1 kohm transresistances
hsensep  sensep    0         vholdp    1k
hsensen  sensen    0         vholdn    1k

.nodeset v(xfix.q)=0

.control
set num_threads=1
set failed = 0

* ------------------------------------------------------------------------------
* Preamp gain and output common mode
* ------------------------------------------------------------------------------

op
let common = (v(outp) + v(outn)) / 2
set commonv = "$&common"
destroy $curplot

ac dec 10 1meg 10meg
let gain = mag(v(outp) - v(outn))
let gain_low = gain[0]
set gainv = "$&gain_low"
destroy $curplot

* ------------------------------------------------------------------------------
* Preamp output noise
* ------------------------------------------------------------------------------

* The spectrum is integrated here, from 1 kHz to 100 GHz, because the totals
* that ngspice reports in the second noise plot do not match its own spectrum
* with these models. The whole band is kept, although the latch's integration
* would narrow it, so this part errs high.
noise v(outp,outn) vinp dec 20 1k 100g 1
setplot previous
let last = length(frequency) - 1
let output_power = integ(onoise_spectrum * onoise_spectrum)
let load_power = integ(onoise_n.xpre.xrlp.nr1 * onoise_n.xpre.xrlp.nr1)
let load_share = load_power[last] / output_power[last]
let preamp_input = sqrt(output_power[last]) / $gainv
set preampv = "$&preamp_input"
echo rppd load share of preamp output noise: $&load_share
if (output_power[last] gt 0) eq 0
  echo error: preamp output noise is not positive
  set failed = 1
end
if load_share lt 0.01
  echo error: rppd loads make no noise
  set failed = 1
end
destroy all

* ------------------------------------------------------------------------------
* Integration time of the latch
* ------------------------------------------------------------------------------

* Integration is timed from the tail node passing halfway between its reset
* level and its level at the end, near where the input pair turns on, to sap
* and san leaving ground by 50 mV each, where the cross-coupled pair takes
* over. The tail is timed rather than the clock, because it lags the clock
* edge by 0.14 to 0.28 ns over the corners. The differential input is zero.
tran 5p 4n
let supply = -1
let clock_edge = -1
let finish = -1
let start = -1
let drains = -1
let tail_reset = -1
let tail_end = -1
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
let both_out = v(xlatch.sap) + v(xlatch.san)
let both_drains = v(xlatch.dip) + v(xlatch.din)
meas tran clock_edge when v(clk)=$&half fall=1
meas tran tail_reset find v(xlatch.tail) at=$&clock_edge
meas tran finish when both_out=0.1 rise=1 td=$&clock_edge
meas tran tail_end find v(xlatch.tail) at=$&finish
meas tran drains find both_drains at=$&finish
let tail_middle = (tail_reset + tail_end) / 2
meas tran start when v(xlatch.tail)=$&tail_middle rise=1 td=$&clock_edge
if (supply lt 0) or (clock_edge lt 0) or (start le clock_edge) or (finish le start) or (drains le 0)
  echo error: integration of the latch not timed
  quit 1
end
let integration = finish - start
let bandwidth = 1 / (2 * integration)
let hold = drains / 4
set integrationv = "$&integration"
set bandwidthv = "$&bandwidth"
set holdv = "$&hold"
destroy $curplot

* ------------------------------------------------------------------------------
* Transconductance of the latch input pair
* ------------------------------------------------------------------------------

alter vfixp dc = $commonv
alter vfixn dc = $commonv
alter vholdp dc = $holdv
alter vholdn dc = $holdv

* Differential drain current over differential gate voltage, through the
* 1 kohm transresistances
ac dec 10 1meg 10meg
let stage = mag(v(sensep) - v(sensen))
let stage_low = stage[0]
set stagev = "$&stage_low"
destroy $curplot

* ------------------------------------------------------------------------------
* Latch noise over the integration bandwidth
* ------------------------------------------------------------------------------

* An integrator over t weights white noise as a bandwidth of 1 / (2 t). The
* drain spectrum is integrated from 1 kHz to that bandwidth and referred to
* the latch input by the stage's transconductance, which is flat there.
noise v(sensep,sensen) vfixp dec 20 1k $bandwidthv 1
setplot previous
let last = length(frequency) - 1
let drain_power = integ(onoise_spectrum * onoise_spectrum)
if ((drain_power[last] gt 0) eq 0) or ($gainv lt 1) or ($stagev le 0)
  echo error: latch noise, preamp gain or latch transconductance not valid
  set failed = 1
end
let latch_own = sqrt(drain_power[last]) / $stagev
set latchv = "$&latch_own"
destroy all

* ------------------------------------------------------------------------------
* Results (differential, rms)
* ------------------------------------------------------------------------------

if $failed eq 1
  quit 1
end
let preamp_noise_uv = 1e6 * $preampv
let latch_own_noise_uv = 1e6 * $latchv
let latch_noise_uv = latch_own_noise_uv / $gainv
let noise_uv = sqrt(preamp_noise_uv^2 + latch_noise_uv^2)
let t_int_ns = 1e9 * $integrationv
let noise_bandwidth_mhz = 1e-6 * $bandwidthv
let stage_us = 1e3 * $stagev
echo preamp_gain = $gainv
echo latch_gm_us = $&stage_us
echo t_int_ns = $&t_int_ns
echo noise_bandwidth_mhz = $&noise_bandwidth_mhz
echo preamp_noise_uv = $&preamp_noise_uv
echo latch_own_noise_uv = $&latch_own_noise_uv
echo latch_noise_uv = $&latch_noise_uv
echo noise_uv = $&noise_uv
.endc

.end
