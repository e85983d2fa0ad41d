* bias_start

* ==============================================================================
* bias_start.sp    Bias currents after a supply ramp from zero
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies ramped from zero
* ------------------------------------------------------------------------------

* The bias and preamp take their supply through their own 0 V sources, so
* each pin current is read apart.
vdd      vdd       0         pwl(0 0 1u {vdd})
vbiasvdd vdd       vddbias   0
vprevdd  vdd       vddpre    0

vrefsrc  vrefext   0         pwl(0 0 1u {vref})
rref     vrefext   vrefl     10
lref     vrefl     vref      1n
vbiasref vref      vrefbias  0

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------

xbias    vddbias  0  vrefbias  vbp  vcm  bias

* Top-level wire estimates on vbp and vcm
xwirevbp vbp       0         cparasitic  c=10f
xwirevcm vcm       0         cparasitic  c=20f

* Top plates on vcm through their reset switches, as while sampling
rtopp    vcm       inp       500
rtopn    vcm       inn       500
xarrayp  inp       0         cap_cmim  w=48.3u  l=48.3u
xarrayn  inn       0         cap_cmim  w=48.3u  l=48.3u

* Preamp tail on vbp, loaded by the latch in reset
rclk     vdd       clk       50
xpre     vddpre  0  vbp  inp  inn  outp  outn  preamp
xlatch   vdd  0  clk  outp  outn  comp  latch
xload    comp      0         cparasitic  c=3f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Ramp and settle
* ------------------------------------------------------------------------------

* The reference and mirror branches share the bias supply pin, so they are
* read as device currents, which needs the bias's schematic netlist.
save v(vdd) v(vcm) i(vprevdd) i(vbiasref) @n.xbias.xnref.nsg13_lv_nmos[ids] @n.xbias.xnmir.nsg13_lv_nmos[ids]
tran 2n 5u

let reference = @n.xbias.xnref.nsg13_lv_nmos[ids]
let mirror    = @n.xbias.xnmir.nsg13_lv_nmos[ids]
let preamp    = i(vprevdd)
let divider   = i(vbiasref)

let ramp_end = 1e-6
let late = 4e-6
let last = 5e-6
set failed = 0

* ------------------------------------------------------------------------------
* Settled currents and settling time
* ------------------------------------------------------------------------------

* Settled means within 0.1% over the last microsecond. Each current's settling
* time is its last crossing of a 1% error, counted from the end of the ramp.
let settle_worst = 0
foreach branch reference mirror preamp divider
  let final_$branch = -1
  let earlier = -1
  meas tran final_$branch find $branch at=$&last
  meas tran earlier find $branch at=$&late
  let final = final_$branch
  if final le 1e-9
    echo error: $branch current is not positive at the end
    set failed = 1
  else
    let drift = abs(earlier / final - 1)
    if drift gt 1e-3
      echo error: $branch current still drifting at the end
      set failed = 1
    end
    let error_$branch = abs($branch / final - 1)
    let crossing = -1
    meas tran crossing when error_$branch=0.01 cross=last
    if crossing lt 0
      echo error: $branch current has no 1% crossing
      set failed = 1
    end
    let settle = crossing - ramp_end
    if settle gt settle_worst
      let settle_worst = settle
    end
  end
end

if $failed eq 1
  quit 1
end

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------

let vcm_v = -1
meas tran vcm_v find v(vcm) at=$&last
let bias_reference_ua = 1e6 * final_reference
let bias_mirror_ua    = 1e6 * final_mirror
let bias_preamp_ua    = 1e6 * final_preamp
let bias_vcm_ua       = 1e6 * final_divider
let bias_settle_ns    = 1e9 * settle_worst
echo bias_reference_ua = $&bias_reference_ua
echo bias_mirror_ua = $&bias_mirror_ua
echo bias_preamp_ua = $&bias_preamp_ua
echo bias_vcm_ua = $&bias_vcm_ua
echo bias_vcm_v = $&vcm_v
echo bias_settle_ns = $&bias_settle_ns
.endc

.end
