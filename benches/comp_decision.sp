* comp_decision

* ==============================================================================
* comp_decision.sp    Comparator decision time at small inputs
* ==============================================================================

* ------------------------------------------------------------------------------
* Input levels (volts at the preamp input, differential)
* ------------------------------------------------------------------------------

* One LSB at the converter input (2 vref / 1024) times the top-plate
* attenuation 3.5 / (3.5 + 1.0). The preamp's differential input capacitance
* read 1.0 pF a side in an AC run at typical.
.param lsb   = {2 * vref / 1024 * 3.5 / 4.5}
.param small = {0.1 * lsb / 2}
.param large = {1.0 * lsb / 2}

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

* The sign alternates every cycle (-0.1, +0.1, -0.1, +1, -1 LSB), so each
* measured decision follows the opposite one. A level changes at the rising
* clock edge and settles through 500 ohm and 3.5 pF in the high half, as the
* DAC does in the converter.
vinp     srcp      vcm       pwl(0 {-small}
+                                8.8625n {-small}  8.9625n {small}
+                                24.4875n {small}  24.5875n {-small}
+                                40.1125n {-small} 40.2125n {large}
+                                55.7375n {large}  55.8375n {-large})
vinn     srcn      vcm       pwl(0 {small}
+                                8.8625n {small}   8.9625n {-small}
+                                24.4875n {-small} 24.5875n {small}
+                                40.1125n {small}  40.2125n {-large}
+                                55.7375n {-large} 55.8375n {large})
rsrcp    srcp      inp       500
rsrcn    srcn      inn       500
xarrayp  inp       0         cap_cmim  w=48.3u  l=48.3u
xarrayn  inn       0         cap_cmim  w=48.3u  l=48.3u

* ------------------------------------------------------------------------------
* Clock, falling 1 ns after start
* ------------------------------------------------------------------------------

vclk     clkext    0         pulse({vdd} 0 1n 100p 100p 7.7125n 15.625n)
rclk     clkext    clk       50

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xpre     vdd  0  vbp  inp  inn  outp  outn  preamp
xlatch   vdd  0  clk  outp  outn  comp  latch

* Register data input and its wire
xload    comp      0         cparasitic  c=3f

* SR latch starts with comp low, away from its metastable point
.ic v(xlatch.q)=0

.control
set num_threads=1
save v(comp) v(clk) v(vdd)

tran 20p 80n

let supply = -1
meas tran supply find v(vdd) at=0.5n
if supply lt 0
  echo error: supply not read
  quit 1
end
let half = supply / 2
let high = 0.9 * supply
let low  = 0.1 * supply
* Held means it does not come back across 88% or 12%: the 2% guard keeps
* interpolation at the settling point from counting as a fall back.
let keep_high = 0.88 * supply
let keep_low  = 0.12 * supply
let period = 15.625e-9
set failed = 0

* ------------------------------------------------------------------------------
* Cycles 1 to 4, each against the decision before it
* ------------------------------------------------------------------------------

* Settled means past 90% (rising) or 10% (falling) of vdd and held there
* until the next falling clock edge.
foreach cycle 1 2 3 4
  let edge_count = $cycle + 1
  let nominal = 1e-9 + $cycle * period
  let window_end = nominal + period - 0.2e-9
  let edge = -1
  let before = -1
  let settled = -1
  let stay = -1
  meas tran edge when v(clk)=$&half fall=$&edge_count
  meas tran before find v(comp) at=$&nominal
  let rising = ($cycle eq 1) or ($cycle eq 3)
  if rising
    meas tran settled when v(comp)=$&high rise=1 td=$&nominal
  else
    meas tran settled when v(comp)=$&low fall=1 td=$&nominal
  end
  if (edge lt 0) or (before lt 0) or (settled lt 0) or (settled gt window_end)
    echo error: cycle $cycle has no clock edge or no decision within its cycle
    set failed = 1
  else
    if rising
      meas tran stay min v(comp) from=$&settled to=$&window_end
      if (before gt low) or (stay lt keep_high)
        echo error: cycle $cycle did not flip from low and stay high
        set failed = 1
      end
    else
      meas tran stay max v(comp) from=$&settled to=$&window_end
      if (before lt high) or (stay gt keep_low)
        echo error: cycle $cycle did not flip from high and stay low
        set failed = 1
      end
    end
    let delay$cycle = 1e9 * (settled - edge)
  end
end

if $failed eq 1
  quit 1
end

* ------------------------------------------------------------------------------
* Results, worst of the two polarities
* ------------------------------------------------------------------------------

let small_up   = delay1
let small_down = delay2
let large_up   = delay3
let large_down = delay4
let decision_0p1lsb_ns = small_up
if small_down gt small_up
  let decision_0p1lsb_ns = small_down
end
let decision_1lsb_ns = large_up
if large_down gt large_up
  let decision_1lsb_ns = large_down
end
echo decision_0p1lsb_rise_ns = $&small_up
echo decision_0p1lsb_fall_ns = $&small_down
echo decision_1lsb_rise_ns = $&large_up
echo decision_1lsb_fall_ns = $&large_down
echo decision_0p1lsb_ns = $&decision_0p1lsb_ns
echo decision_1lsb_ns = $&decision_1lsb_ns
.endc

.end
