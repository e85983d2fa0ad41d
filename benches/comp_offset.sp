* comp_offset

* ==============================================================================
* comp_offset.sp    Comparator input offset by bisection
* ==============================================================================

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

* Each side sits on vcm through the sampled array (3.5 pF to ground) and the
* switch resistance. The sources float on vcm and carry no DC current, so
* vcm keeps the level that its divider sets. Both levels are altered during
* the search, and the step between them is used only for decision time.
vinp     srcp      vcm       pulse(0 0 10n 100p 100p 1u 2u)
vinn     srcn      vcm       pulse(0 0 10n 100p 100p 1u 2u)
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

* SR latch starts with comp low. Left free, its operating point rests on the
* metastable point, from which the first transient steps can fail.
.ic v(xlatch.q)=0

.control
set num_threads=1
save v(comp) v(clk) v(vdd)

* ------------------------------------------------------------------------------
* Search settings (volts at the preamp input, differential)
* ------------------------------------------------------------------------------

* The overdrive is 0.5 LSB at the converter input times the top-plate
* attenuation 3.5 / (3.5 + 1.0), with 1 pF of preamp input a side.
let range      = 20e-3
let steps      = 11
let tolerance  = 0.05e-3
let margin     = 0.05e-3
let overdrive  = 0.879e-3 * 0.78

* Each step ends in the first low half (1.1 to 8.8 ns) and reads its decision
set steptime   = 8.5n
set readtime   = 8.4n
set failed     = 0

* ------------------------------------------------------------------------------
* Two searches on the same draw
* ------------------------------------------------------------------------------

* The input is stepped with alter and never with alterparam, because a reset
* would read the deck again and draw new mismatch. Both searches must then
* agree, which also proves that the draw held.
foreach pass 1 2
  let low  = -range
  let high = range

  * ends of the range on the first pass only, then bisection
  let count = -2
  if $pass eq 2
    let count = 0
  end
  while count lt steps
    if count eq -2
      let test = low
    else
      if count eq -1
        let test = high
      else
        let test = (low + high) / 2
      end
    end
    let half  = test / 2
    let halfn = -half
    set testv  = "$&test"
    set lowv   = "$&low"
    set highv  = "$&high"
    set countv = "$&count"
    alter @vinp[pulse] = [ $&half $&half 10n 100p 100p 1u 2u ]
    alter @vinn[pulse] = [ $&halfn $&halfn 10n 100p 100p 1u 2u ]
    tran 100p $steptime

    let decision = -1
    let supply   = -1
    meas tran decision find v(comp) at=$readtime
    meas tran supply find v(vdd) at=$readtime
    if (decision lt 0) or (supply lt 0)
      set failed = 1
    end
    if (decision gt 0.2 * supply) and (decision lt 0.8 * supply)
      echo metastable at $testv
      set failed = 1
    end
    let bit = decision gt supply / 2
    set bitv = "$&bit"
    destroy $curplot

    let low  = $lowv
    let high = $highv
    if ($countv eq -2) and ($bitv eq 1)
      echo no 0 decision at -range
      set failed = 1
    end
    if ($countv eq -1) and ($bitv eq 0)
      echo no 1 decision at +range
      set failed = 1
    end
    if $countv ge 0
      if $bitv eq 1
        let high = $testv
      else
        let low = $testv
      end
    end
    let count = $countv + 1
  end
  let trip = (low + high) / 2
  set trip$pass = "$&trip"
end

* ------------------------------------------------------------------------------
* Decision on both sides of the trip point
* ------------------------------------------------------------------------------

let below = $trip1 - margin
let above = $trip1 + margin
set belowv = "$&below"
set abovev = "$&above"
foreach test $belowv $abovev
  let half  = $test / 2
  let halfn = -half
  alter @vinp[pulse] = [ $&half $&half 10n 100p 100p 1u 2u ]
  alter @vinn[pulse] = [ $&halfn $&halfn 10n 100p 100p 1u 2u ]
  tran 100p $steptime
  let decision = -1
  let supply   = -1
  meas tran decision find v(comp) at=$readtime
  meas tran supply find v(vdd) at=$readtime
  let bit = decision gt supply / 2
  if ($test lt $trip1) and (bit eq 1)
    echo no flip below the trip point
    set failed = 1
  end
  if ($test gt $trip1) and (bit eq 0)
    echo no flip above the trip point
    set failed = 1
  end
  destroy $curplot
end

* ------------------------------------------------------------------------------
* Decision time for 0.5 LSB
* ------------------------------------------------------------------------------

* The first decision sees the input below the trip point. It steps above in
* the following high half, so comp rises in the second low half.
let start  = ($trip1 - overdrive) / 2
let finish = ($trip1 + overdrive) / 2
let startn  = -start
let finishn = -finish
alter @vinp[pulse] = [ $&start $&finish 10n 100p 100p 1u 2u ]
alter @vinn[pulse] = [ $&startn $&finishn 10n 100p 100p 1u 2u ]
tran 100p 27n
let supply = -1
meas tran supply find v(vdd) at=1n
let threshold = supply / 2
meas tran decision_s trig v(clk) val=$&threshold fall=2 targ v(comp) val=$&threshold rise=1 td=10n

* ------------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------------

* A missing figure voids the run, so nothing is printed unless both searches
* agree. The undefined vector below raises the ngspice error.
let difference = abs($trip1 - $trip2)
if (difference gt tolerance) or ($failed eq 1)
  echo trip points $trip1 and $trip2 disagree or a step failed
  let offset_mv = search_failed
else
  let offset_mv = $trip1 * 1e3
  let decision_ns = decision_s * 1e9
  echo offset_mv = $&offset_mv
  echo decision_ns = $&decision_ns
end
.endc

.end
