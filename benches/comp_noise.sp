* comp_noise

* ==============================================================================
* comp_noise.sp    Comparator input noise estimate from .noise
* ==============================================================================

* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate. The preamp is taken at its
* operating point with the latch input pair as its load, held in reset.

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

vclk     clkext    0         {vdd}
rclk     clkext    clk       50

xpre     vdd  0  vbp  inp  inn  outp  outn  preamp
xlatch   vdd  0  clk  outp  outn  comp  latch
xload    comp      0         cparasitic  c=3f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Gain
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
echo rppd load share of output noise: $&load_share
if load_share lt 0.01
  echo rppd loads make no noise
  let noise_uv = load_noise_missing
end

* ------------------------------------------------------------------------------
* Latch noise, stated assumption
* ------------------------------------------------------------------------------

* The latch is not simulated for noise. A StrongARM with 6.4 um2 of input
* pair a side is taken to add 400 uV rms at its own input, which is divided
* by the preamp gain.
let latch_noise = 400e-6

* ------------------------------------------------------------------------------
* Result at the preamp input (differential, rms)
* ------------------------------------------------------------------------------

let preamp_input = sqrt(output_power[last]) / $gainv
let latch_input = latch_noise / $gainv
let noise_uv = 1e6 * sqrt(preamp_input * preamp_input + latch_input * latch_input)
let preamp_uv = 1e6 * preamp_input
echo gain = $gainv
echo preamp_noise_uv = $&preamp_uv
echo noise_uv = $&noise_uv
.endc

.end
