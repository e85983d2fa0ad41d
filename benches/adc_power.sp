adc_power: whole converter with the register as standard cells
* =============================================================================
* adc_power.sp    Whole converter power, register as standard cells
* =============================================================================

* d_cosim draws no supply current, so the register is simulated here as
* the kit's standard cells, synthesised from the same SystemVerilog
.include build/sar_register_cells.spice
.include spice/cuyo_split.spice

* Two conversions keep the standard-cell register's transistors within the
* bench's time budget. Eight take about 40 minutes on one thread.
.param conversions = 2
.include benches/adc_inputs.inc
.include benches/adc_frame.inc

* With the eleven-trial register the transient at typical stopped at 13.9 ns
* with its step cut to 6e-22 s on node vref, in reset with every node
* quiet. A minimum conductance of 1e-11 S, ten times the default, lets it
* run on; it draws about 12 pA a junction at 1.2 V.
.option gmin=1e-11

.control
* power of both supplies and the reference over the whole conversions
let from = tstart
let to = tstart + 16*conversions*tper
let idd = 1
let iddd = 1
let iref = 1
meas tran idd  avg i(Vdd)   from=$&from to=$&to
meas tran iddd avg i(Vdd_d) from=$&from to=$&to
meas tran iref avg i(Vref)  from=$&from to=$&to
if idd ge 0 or iddd ge 0 or iref gt 0
  echo "error: a supply or reference current has the wrong sign"
  quit 1
end
let power = -1e6*((idd + iddd)*supply + iref*refv)
let register = -1e6*iddd*supply
let reference = -1e6*iref*refv
echo "reference_power_uw = $&reference"
echo "register_power_uw = $&register"
echo "power_uw = $&power"
.endc
.end
