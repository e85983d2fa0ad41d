Top-plate reset memory after the swing from the DAC state to the input
* =============================================================================
* top_memory.sp    Top-plate residue left by the previous code
* =============================================================================

* ---------------------------------------------------------------------------
* Timing and codes
* ---------------------------------------------------------------------------

* The run starts in the b0 trial of cycle 15, cut to 4 ns because only the
* drivers move in it. conv falls and sample_top rises at the edge that starts
* cycle 0, and the trial bits clear at the next edge.
.param tper      = 15.625n
.param tedge     = 100p
.param tfirst    = 4n
.param tsample   = {tfirst + 4*tper}
.param tread     = {tsample + tedge/2}
.param tstop     = {tread + 500p}

* The input sits at the centre of code_now. The step run starts from the DAC
* state of code_step, and the flat run from that of code_now. Each state is
* the trials that the search keeps for its code, with b0 still at its trial
* level: 370 = 256 + 64 + 32 + 16 + 2 and 654 = 496 + 128 + 16 + 8 + 4 + 2.
.param code_now  = 654
.param code_step = 370
.param x_now     = {2*vref*(code_now + 0.5)/1024 - vref}
.param x_step    = {2*vref*(code_step + 0.5)/1024 - vref}

.csparam step    = {x_now - x_step}
.csparam tfirst  = {tfirst}
.csparam tper    = {tper}
.csparam tedge   = {tedge}
.csparam tread   = {tread}
.csparam tstop   = {tstop}
.csparam flat9   = {vdd}
.csparam flat8   = 0
.csparam flat7   = {vdd}
.csparam flat6   = 0
.csparam flat5   = 0
.csparam flatr   = {vdd}
.csparam flat4   = 0
.csparam flat3   = {vdd}
.csparam flat2   = {vdd}
.csparam flat1   = {vdd}
.csparam flat0   = {vdd}

.param b9 = 0
.param b8 = {vdd}
.param b7 = 0
.param b6 = {vdd}
.param b5 = {vdd}
.param br = 0
.param b4 = {vdd}
.param b3 = 0
.param b2 = 0
.param b1 = {vdd}
.param b0 = {vdd}

* The residue is read as the difference of two runs. At slow_cold a reltol
* of 1e-4 moved it by 0.1 % and took half again as long, and a step limit
* of 100 ps moved it by 1 %.
.option reltol=1e-3

* At slow_cold, mismatch sample 23, the operating point of the step run did
* not converge by gmin or source stepping. 1 Tohm from every node to ground
* lets it converge, and on the 5 pF of a floating top plate it is a time
* constant of 5 s.
.option rshunt=1e12

* ---------------------------------------------------------------------------
* Supplies and inputs
* ---------------------------------------------------------------------------

* vdd, vss and vref through the package, as in the whole-converter benches;
* the register's pins are not used here.
.include benches/package.inc

vinp_src inp_src   0          {0.45 + x_now/2}
rinp     inp_src   vinp       500
vinn_src inn_src   0          {0.45 - x_now/2}
rinn     inn_src   vinn       500

* ---------------------------------------------------------------------------
* Register outputs from cycle 15 of the previous conversion
* ---------------------------------------------------------------------------

* The operating point holds the previous code on the drivers with the top
* plates on vcm. sample_top opens before the run, so the top plates float
* through cycle 15 as they do in the converter.
vconv    conv_src  0  pwl(0 {vdd} {tfirst} {vdd} {tfirst + tedge} 0)
rconv    conv_src  conv       50
vtop     top_src   0  pwl(0 {vdd} 0.3n {vdd} {0.3n + tedge} 0
+                             {tfirst} 0 {tfirst + tedge} {vdd}
+                             {tsample} {vdd} {tsample + tedge} 0)
rtop     top_src   sample_top 50
vsample  smp_src   0  pwl(0 0 {tfirst + tper/2} 0 {tfirst + tper/2 + tedge} {vdd})
rsample  smp_src   sample     50

vb9     b9_src    0  pwl(0 {b9} {tfirst + tper} {b9} {tfirst + tper + tedge} 0)
rb9     b9_src    b9         50
vb8     b8_src    0  pwl(0 {b8} {tfirst + tper} {b8} {tfirst + tper + tedge} 0)
rb8     b8_src    b8         50
vb7     b7_src    0  pwl(0 {b7} {tfirst + tper} {b7} {tfirst + tper + tedge} 0)
rb7     b7_src    b7         50
vb6     b6_src    0  pwl(0 {b6} {tfirst + tper} {b6} {tfirst + tper + tedge} 0)
rb6     b6_src    b6         50
vb5     b5_src    0  pwl(0 {b5} {tfirst + tper} {b5} {tfirst + tper + tedge} 0)
rb5     b5_src    b5         50
vbr     br_src    0  pwl(0 {br} {tfirst + tper} {br} {tfirst + tper + tedge} 0)
rbr     br_src    br         50
vb4     b4_src    0  pwl(0 {b4} {tfirst + tper} {b4} {tfirst + tper + tedge} 0)
rb4     b4_src    b4         50
vb3     b3_src    0  pwl(0 {b3} {tfirst + tper} {b3} {tfirst + tper + tedge} 0)
rb3     b3_src    b3         50
vb2     b2_src    0  pwl(0 {b2} {tfirst + tper} {b2} {tfirst + tper + tedge} 0)
rb2     b2_src    b2         50
vb1     b1_src    0  pwl(0 {b1} {tfirst + tper} {b1} {tfirst + tper + tedge} 0)
rb1     b1_src    b1         50
vb0     b0_src    0  pwl(0 {b0} {tfirst + tper} {b0} {tfirst + tper + tedge} 0)
rb0     b0_src    b0         50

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

xbias   vdd vss vref vbp vcm bias
xpreamp vdd vss vbp top_n top_p outp outn preamp

.save v(top_p) v(top_n)

* ---------------------------------------------------------------------------
* Step and flat runs, read at the sampling instant
* ---------------------------------------------------------------------------

* A failed measure keeps its old value, so each is preset out of range.
.control
let residue_step = 1
let residue_flat = 1

tran 100p $&tstop 0 500p
let top = v(top_p) - v(top_n)
let stepped = 1
meas tran stepped find top at=$&tread
let const.residue_step = stepped
destroy all

* Flat run from the present code
let clear = tfirst + tper
let edge = clear + tedge
foreach bit 9 8 7 6 5 r 4 3 2 1 0
  let drive = flat$bit
  alter vb$bit pwl = [ 0 $&drive $&clear $&drive $&edge 0 ]
end
tran 100p $&tstop 0 500p
let top = v(top_p) - v(top_n)
let flat = 1
meas tran flat find top at=$&tread
let const.residue_flat = flat
destroy all

setplot const
if abs(residue_step) lt 0.1 and abs(residue_flat) lt 0.1
  let residue_uv = (residue_step - residue_flat) * 1e6
  let step_uv = residue_step * 1e6
  let flat_uv = residue_flat * 1e6
  echo "memory_step_v = $&step"
  echo "memory_residue_uv = $&residue_uv"
  echo "top_residue_step_uv = $&step_uv"
  echo "top_residue_flat_uv = $&flat_uv"
else
  echo "error: top_memory: the residue at the sampling instant was not measured"
  quit 1
end
.endc

.end
