* comp_noise

* ==============================================================================
* comp_noise.sp    Comparator input noise estimate from .noise
* ==============================================================================

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate. The preamp is taken at its
* operating point with the latch input pair as its load, held in reset. The
* latch is taken at its integration phase on a second instance (below).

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

* Held high (reset) for the small-signal analyses. The transient falls once
* to time the latch's integration.
vclk     clkext    0         dc {vdd}  pulse({vdd} 0 1n 100p 100p 7.7125n 15.625n)
rclk     clkext    clk       50

xpre     vdd  0  vbp  inp  inn  outp  outn  preamp
xlatch   vdd  0  clk  outp  outn  comp  latch
xload    comp      0         cparasitic  c=3f

* ------------------------------------------------------------------------------
* Latch at its integration phase
* ------------------------------------------------------------------------------

* Second instance with the clock held low, so the tail conducts and the
* resets are off. Its drains are held at mid-ramp by sources, which stops
* the cross-coupled pair from regenerating and gives a DC operating point with
* the input pair conducting as it does while it integrates. The drain
* currents are read through 1 kohm transresistances (noiseless). Levels are
* set in the control section from the preamp and the transient.
vfixp    fixinp    0         dc 0.3  ac 0.5
vfixn    fixinn    0         dc 0.3  ac -0.5
vfixclk  fixclk    0         dc 0
xfix     vdd  0  fixclk  fixinp  fixinn  fixcomp  latch
xfixload fixcomp   0         cparasitic  c=3f
vholdp   xfix.dip  0         dc 0
vholdn   xfix.din  0         dc 0
hsensep  sensep    0         vholdp  1k
hsensen  sensen    0         vholdn  1k

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Preamp gain
* ------------------------------------------------------------------------------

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
* with these models.
noise v(outp,outn) vinp dec 20 1k 100g 1
setplot noise1
let last = length(frequency) - 1
let output_power = integ(onoise_spectrum * onoise_spectrum)
let load_power = integ(onoise_n.xpre.xrlp.nr1 * onoise_n.xpre.xrlp.nr1)
let load_share = load_power[last] / output_power[last]
let preamp_input = sqrt(output_power[last]) / $gainv
set preampv = "$&preamp_input"
echo rppd load share of output noise: $&load_share
if load_share lt 0.01
  echo error: rppd loads make no noise
  quit 1
end
destroy noise1 noise2

* ------------------------------------------------------------------------------
* Integration time of the latch
* ------------------------------------------------------------------------------

* Integration runs from the falling clock at the tail gate until sap and san
* leave ground (50 mV each), when the cross-coupled pair starts to conduct and
* regeneration takes over. The differential input is zero.
tran 5p 4n
let supply = -1
let start = -1
let finish = -1
let drains = -1
meas tran supply find v(vdd) at=0.5n
let half = supply / 2
let both_out = v(xlatch.sap) + v(xlatch.san)
let both_drains = v(xlatch.dip) + v(xlatch.din)
meas tran start when v(xlatch.clkd)=$&half fall=1
meas tran finish when both_out=0.1 rise=1 td=$&start
meas tran drains find both_drains at=$&finish
if (supply lt 0) or (start lt 0) or (finish le start) or (drains le 0)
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
* Operating point of the second instance
* ------------------------------------------------------------------------------

* Gates at the preamp's output common mode, drains at half the level that
* they reach when integration ends
op
let common = (v(outp) + v(outn)) / 2
set commonv = "$&common"
destroy $curplot
alter vfixp dc = $commonv
alter vfixn dc = $commonv
alter vholdp dc = $holdv
alter vholdn dc = $holdv

* Transconductance of the input stage, differential drain current over
* differential gate voltage, through the 1 kohm transresistances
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
echo $curplot
setplot
display
.endc

.end
