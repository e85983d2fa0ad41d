Sampler tracking time constant against input level
* =============================================================================
* sampler_tracking.sp    Input path time constants over the input range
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

.save v(inp_src) v(vinp) v(top_p) v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bpr) v(bp4) v(bpe)
+ v(inn_src) v(vinn) v(top_n) v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bnr) v(bn4) v(bne)

* -----------------------------------------------------------------------------
* Time constants of every input plate at seven levels
* -----------------------------------------------------------------------------

* Each row holds one plate at one level of its own side's input, with two
* time constants in ns. The TG share comes from the current through the
* plate's TG, (v(vin) - v(plate)) / (v(plate) - v(top)) = j w R C. The path
* delay runs from the ideal source behind the 500 ohm to the charge that the
* plate holds, v(plate) - v(top), so it takes in the source, the TG and the
* top-plate reset. The N side sits at 0.9 V less the P side's level.
.control
set frequency = 1e6
let levels = vector(7) * 0.8 / 6 + 0.05
shell rm -f tracking.txt
echo "# plate level_v tg_tau_ns path_tau_ns" > tracking.txt

let k = 0
while k < 7
  setplot const
  let level_p = levels[k]
  let level_n = 0.9 - level_p
  alter vinp_src dc = $&level_p
  alter vinn_src dc = $&level_n
  ac lin 1 $frequency $frequency

  foreach plate 9 8 7 6 5 r 4 e
    let tg_p = imag((v(vinp) - v(bp$plate)) / (v(bp$plate) - v(top_p))) / (2 * pi * $frequency) * 1e9
    let tg_n = imag((v(vinn) - v(bn$plate)) / (v(bn$plate) - v(top_n))) / (2 * pi * $frequency) * 1e9
    let path_p = -ph((v(bp$plate) - v(top_p)) / v(inp_src)) / (2 * pi * $frequency) * 1e9
    let path_n = -ph((v(bn$plate) - v(top_n)) / v(inn_src)) / (2 * pi * $frequency) * 1e9
    echo "bp$plate $&level_p $&tg_p $&path_p" >> tracking.txt
    echo "bn$plate $&level_n $&tg_n $&path_n" >> tracking.txt
  end

  let k = k + 1
end
.endc

.end
