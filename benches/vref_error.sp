vref_error: whole converter, reference error at every decision instant
* =============================================================================
* vref_error.sp    Reference error at each trial's decision instant
* =============================================================================

.include spice/sar_register_cosim.spice
.include spice/cuyo_split.spice

* ---------------------------------------------------------------------------
* Timing and inputs
* ---------------------------------------------------------------------------
.param tper        = 15.625n
.param tfirst      = 5n
.param tedge       = 100p
.param vcmin       = 0.45
.param conversions = 2
.param tstart      = {tfirst + 2*tper}
.param tmove       = {tstart + 17*tper + 2n}
.param tstop       = {tstart + (16*conversions - 0.5)*tper + 1n}

* By charge conservation on the array, the first trial's charge rises with
* the input by well under 1 % over the range, so the first conversion takes
* the top of the range, where it is largest. The second takes the bottom, where
* every MSB trial is dropped and each trial after b9 swaps two plates on
* each side, which draws the most charge in trials b8 to b5.
.param x1 = 0.88
.param x2 = -0.88

.csparam tstop       = {tstop}
.csparam conversions = {conversions}
.csparam supply      = {vdd}
.csparam refv        = {vref}

* The default relative tolerance takes 40 % of the time of 1e-4. At
* slow_cold it moved no error by more than 7 uV (0.004 LSB) against 1e-4.
.option reltol=1e-3

* The register's outputs are all low at the operating point, which leaves
* the top and bottom plates floating, and at slow_cold the operating point
* did not converge. 1 Tohm from every node to ground lets it converge and
* is a time constant of seconds on the plates.
.option rshunt=1e12

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
.include benches/package.inc

Vclk     clk_src 0 PULSE(0 {vdd} {tfirst - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
Rclk     clk_src clk 50
* Two cycles of reset are enough, because the bench reads the reference
* and not the codes, which a vcm still settling could move.
Vrst     rst_src 0 PWL(0 0 {tstart - 0.5*tper} 0 {tstart - 0.5*tper + tedge} {vdd})
Rrst     rst_src rst_n 50

* The input moves in cycle 1 of the second conversion, while the TGs track,
* so that no decision of the first conversion sees the step through the off
* TGs.
Vinp     inp_src 0 PWL(0 {vcmin + x1/2} {tmove} {vcmin + x1/2} {tmove + 1n} {vcmin + x2/2})
Vinn     inn_src 0 PWL(0 {vcmin - x1/2} {tmove} {vcmin - x1/2} {tmove + 1n} {vcmin - x2/2})
Rinp     inp_src vinp 500
Rinn     inn_src vinn 500

* ---------------------------------------------------------------------------
* Converter and its output loads
* ---------------------------------------------------------------------------
Xadc vdd vss vdd_d vss_d vref vinp vinn clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid cuyo_split
Cd9    d9    0 10f
Cd8    d8    0 10f
Cd7    d7    0 10f
Cd6    d6    0 10f
Cd5    d5    0 10f
Cd4    d4    0 10f
Cd3    d3    0 10f
Cd2    d2    0 10f
Cd1    d1    0 10f
Cd0    d0    0 10f
Cvalid valid 0 10f

.control
save v(clk) v(xadc.conv) v(vref) v(vss)
tran 50p $&tstop 0 250p

* ---------------------------------------------------------------------------
* Decision instants and reference error
* ---------------------------------------------------------------------------
* conv rises at the edge that starts cycle 5, so trial k is decided at the
* k-th falling clock edge after it. A failed measure keeps its old value, so
* each is preset out of range, and a missing instant or level is written as
* such for the post to refuse.
let half = supply/2
let error = v(vref) - v(vss) - refv
shell rm -f vref_error.txt
echo "reference $&refv" > vref_error.txt
echo "# conversion trial instant_s error_v" >> vref_error.txt
let conversion = 1
repeat $&conversions
  let start = -1
  meas tran start when v(xadc.conv)=$&half rise=$&conversion
  let edge = 1
  foreach trial b9 b8 b7 b6 b5 r b4 b3 b2 b1 b0
    let instant = -1
    let level = 10
    if start gt 0
      meas tran instant when v(clk)=$&half fall=$&edge td=$&start
    end
    if instant gt start
      meas tran level find error at=$&instant
    end
    if instant gt start and abs(level) lt 1
      echo "$&conversion $trial $&instant $&level" >> vref_error.txt
    else
      echo "$&conversion $trial missing missing" >> vref_error.txt
    end
    let edge = edge + 1
  end
  let conversion = conversion + 1
end
.endc

.end
