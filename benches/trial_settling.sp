trial_settling: top-plate error at b8's decision after a full-scale b9 trial
* =============================================================================
* trial_settling.sp    Top-plate settling at b8's decision instant
* =============================================================================

* ---------------------------------------------------------------------------
* Timing and input
* ---------------------------------------------------------------------------

* Cycle k starts at tfirst + k tper. The register's outputs move tq after
* each rising edge, as the cosimulated register and its bridges do.
.param tper    = 15.625n
.param tedge   = 100p
.param tfirst  = 4n
.param tq      = 100p
.param t4      = {tfirst + 4*tper}
.param t5      = {tfirst + 5*tper}
.param t6      = {tfirst + 6*tper}

* b9 is kept and b8 sits 0.3 LSB above the input, so b9's trial is the
* full-scale step (about 256 LSB of residue) and b8 is decided near zero.
* Both levels carry bit 3 of the LSB segment, 8 LSB.
.param lsb     = {2*vref/1024}
.param x       = {(760 - 0.3)*lsb - vref}

* b9 is read at its decision instant for the top plates' LSB step. The
* settled value is read at the same clock phase, held cycles after b8's
* decision, once vbp has recovered from the step.
.param held    = 24
.param tb9     = {t5 + tper/2}
.param tb8     = {t6 + tper/2}
.param tsettle = {tb8 + held*tper}
.param tstop   = {tsettle + 200p}

.csparam tb9     = {tb9}
.csparam tb8     = {tb8}
.csparam tsettle = {tsettle}
.csparam tstop   = {tstop}

* ---------------------------------------------------------------------------
* Supplies, clock and input
* ---------------------------------------------------------------------------

.include benches/package.inc

vclk     clk_src   0  pulse(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
rclk     clk_src   clk        50

vinp_src inp_src   0          {0.45 + x/2}
rinp     inp_src   vinp       500
vinn_src inn_src   0          {0.45 - x/2}
rinn     inn_src   vinn       500

* ---------------------------------------------------------------------------
* Register outputs
* ---------------------------------------------------------------------------

* The array tracks from the operating point, the top plates open at the
* edge that starts cycle 4 and the TGs at the falling edge after it.
vtop     top_src   0  pwl(0 {vdd} {t4 + tq} {vdd} {t4 + tq + tedge} 0)
rtop     top_src   sample_top 50
vsample  smp_src   0  pwl(0 {vdd} {t4 + tper/2 + tq} {vdd} {t4 + tper/2 + tq + tedge} 0)
rsample  smp_src   sample     50
vconv    conv_src  0  pwl(0 0 {t5 + tq} 0 {t5 + tq + tedge} {vdd})
rconv    conv_src  conv       50

* b9 and the held bit 3 from cycle 5, b8 from cycle 6, all held to the end
vb9      b9_src    0  pwl(0 0 {t5 + tq} 0 {t5 + tq + tedge} {vdd})
rb9      b9_src    b9         50
vb3      b3_src    0  pwl(0 0 {t5 + tq} 0 {t5 + tq + tedge} {vdd})
rb3      b3_src    b3         50
vb8      b8_src    0  pwl(0 0 {t6 + tq} 0 {t6 + tq + tedge} {vdd})
rb8      b8_src    b8         50

vlow     low       0          0
rb7      low       b7         50
rb6      low       b6         50
rb5      low       b5         50
rbr      low       br         50
rb4      low       b4         50
rb2      low       b2         50
rb1      low       b1         50
rb0      low       b0         50

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

xsampler vdd vss vinp vinn vcm sample sample_top top_p top_n reset_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bn9 bn8 bn7 bn6 bn5 bnr bn4 bne
+ sampler
xrlp     lsb_p     reset_n    vss       lsb_reset
xrln     lsb_n     reset_n    vss       lsb_reset

xcdac vss top_p top_n lsb_p lsb_n
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt
+ cdac

xdriver vdd vss vref b9 b8 b7 b6 b5 br b4 b3 b2 b1 b0 conv
+ bp9 bp8 bp7 bp6 bp5 bpr bp4 bpe bp3 bp2 bp1 bp0 bpt
+ bn9 bn8 bn7 bn6 bn5 bnr bn4 bne bn3 bn2 bn1 bn0 bnt
+ cdac_driver

xbias    vdd vss vref vbp vcm bias
xpreamp  vdd vss vbp top_n top_p outp outn preamp
xlatch   vdd vss clk outp outn comp latch

xvdd_bank  vdd  vss  vdd_bank
xvref_bank vref vss  vref_bank

* wire loads of the top level
xwoutp   outp      vss  cparasitic c=5f
xwoutn   outn      vss  cparasitic c=5f
xwcomp   comp      vss  cparasitic c=10f
xwvcm    vcm       vss  cparasitic c=20f
xwvbp    vbp       vss  cparasitic c=10f

* ---------------------------------------------------------------------------
* Top-plate difference at the decision instants
* ---------------------------------------------------------------------------

* A failed measure keeps its old value, so each is preset out of range.
.control
save v(top_p) v(top_n)
tran 50p $&tstop 0 250p
let top = v(top_n) - v(top_p)
let at_b9 = 10
let at_b8 = 10
let settled = 10
meas tran at_b9 find top at=$&tb9
meas tran at_b8 find top at=$&tb8
meas tran settled find top at=$&tsettle

* The top plates' LSB step is b8's weight, 256 LSB, over the change from
* b9's decision to the settled b8 level. b9's own settling error, at most
* a few LSB, moves it by about 1 %.
if abs(at_b9) lt 1 and abs(at_b8) lt 1 and abs(settled) lt 1 and abs(at_b9 - settled) gt 1e-3
  let top_lsb = abs(at_b9 - settled) / 256
  let settling_error_lsb = abs(at_b8 - settled) / top_lsb
  let top_b8_mv = 1e3 * at_b8
  let top_settled_mv = 1e3 * settled
  let top_lsb_uv = 1e6 * top_lsb
  echo "top_b8_mv = $&top_b8_mv"
  echo "top_settled_mv = $&top_settled_mv"
  echo "top_lsb_uv = $&top_lsb_uv"
  echo "settling_error_lsb = $&settling_error_lsb"
else
  echo "error: trial_settling: the top plates were not measured at the decision instants"
  quit 1
end
.endc

.end
