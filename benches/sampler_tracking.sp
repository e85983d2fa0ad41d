Sampler tracking time constant against input level
* =============================================================================
* sampler_tracking.sp    TG time constant over the input range
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and sources
* -----------------------------------------------------------------------------

vvdd     vdd       0          {vdd}
vvref    vref_src  0          {vref}
rref     vref_src  vref_wire  10
lref     vref_wire vref       1n

vinp_src inp_src   0          dc 0.45 ac 1
rinp     inp_src   vinp       500
vinn_src inn_src   0          dc 0.45 ac 1 180
rinn     inn_src   vinn       500

* Tracking state: sample and sample_top high, converter idle
vhigh    high_src  0          {vdd}
rsample  high_src  sample     50
rtop     high_src  sample_top 50
vlow     low_src   0          0
rconv    low_src   conv       50
rbits    low_src   bits       50

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------

xsampler vdd 0 vinp vinn vcm sample sample_top top_p top_n reset_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bn9 bn8 bn7 bn6 bn5 bnr bn4 bne
+ sampler
xrlp     lsb_p     reset_n    0         lsb_reset
xrln     lsb_n     reset_n    0         lsb_reset

xcdac 0 top_p top_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt
+ cdac

xdriver vdd 0 vref bits bits bits bits bits bits bits bits bits bits bits conv
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt
+ cdac_driver

xbias   vdd 0 vref vbp vcm bias
xpreamp vdd 0 vbp top_n top_p outp outn preamp

.save v(inp_src) v(vinp) v(bp9) v(top_p)

* -----------------------------------------------------------------------------
* Time constant at seven input levels
* -----------------------------------------------------------------------------

* tau_ns is the TG share alone, taken from the current through the bit 9 TG:
* (v(vinp) - v(bp9)) / (v(bp9) - v(top_p)) = j w R C. The 500 ohm source share
* is printed beside it as tau_source_ns. The top-plate reset share is constant
* over the input, so it delays the sample without distortion and is left out.
.control
set frequency = 1e6
let omega = 2 * pi * $frequency
let levels = vector(7) * 0.8 / 6 + 0.05
let tau_max = 0
let tau_min = 1
let tau_source = 0
let done = 0
shell rm -f tau.txt

let k = 0
while k < 7
  let level = levels[k]
  let level_n = 0.9 - level
  alter vinp_src dc = $&level
  alter vinn_src dc = $&level_n
  ac lin 1 $frequency $frequency

  let ratio = (v(vinp) - v(bp9)) / (v(bp9) - v(top_p))
  let pin = v(vinp) / v(inp_src)
  let tg_k = imag(ratio) / const.omega
  let source_k = -imag(pin) / real(pin) / const.omega
  set tg_value = $&tg_k
  set source_value = $&source_k
  setplot const

  let tau_k = $tg_value
  let tau_max = max(tau_max, tau_k)
  let tau_min = min(tau_min, tau_k)
  let tau_source = max(tau_source, $source_value)
  let tau_k_ns = tau_k * 1e9
  echo "$&level $&tau_k_ns" >> tau.txt
  let done = done + 1
  let k = k + 1
end

if done = 7 and tau_min > 0 and tau_max >= tau_min
  let tau_ns = tau_max * 1e9
  let tau_spread_ns = (tau_max - tau_min) * 1e9
  let tau_source_ns = tau_source * 1e9
  echo "tau_ns = $&tau_ns"
  echo "tau_spread_ns = $&tau_spread_ns"
  echo "tau_source_ns = $&tau_source_ns"
else
  echo "sampler_tracking: a time constant is missing or not positive"
end
.endc

.end
