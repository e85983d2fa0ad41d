adc_power_blocks: whole converter power split by block
* =============================================================================
* adc_power_blocks.sp    Converter power by block, register as cells
* =============================================================================

* The top level is the copy with one sensed supply per block, written by
* scripts/block_supplies.py, so the blocks and their wiring are the product's.
.include build/sar_register_cells.spice
.include build/cuyo_split_blocks.spice

.param conversions = 2

* saved ahead of the frame's transient, which runs in its own control block
.control
save i(v.xadc.vsense_vdd_sampler) i(v.xadc.vsense_vdd_driver) i(v.xadc.vsense_vdd_bias)
+ i(v.xadc.vsense_vdd_preamp) i(v.xadc.vsense_vdd_latch) i(v.xadc.vsense_vdd_vdd_bank)
+ i(v.xadc.vsense_vdd_d_register) i(v.xadc.vsense_vdd_d_register_bank)
+ i(v.xadc.vsense_vref_driver) i(v.xadc.vsense_vref_bias) i(v.xadc.vsense_vref_vref_bank)
.endc

.include benches/adc_inputs.inc
.include benches/adc_frame.inc

* At slow_cold the operating point of the cell register's latches did not
* converge, by gmin or source stepping or the transient ramp, after 23
* minutes. 1 Tohm from every node to ground lets gmin stepping finish and
* draws about 1 pA a node. With the redrawn array, the transient at fast_hot
* stopped at 623 ns with its step cut to 6e-22 s on node clk (same with
* maxord=2 or gear). A minimum conductance of 1e-11 S, ten times the default,
* let it run on; it draws about 12 pA a junction at 1.2 V.
.option rshunt=1e12 gmin=1e-11

.control
let from = tstart
let to = tstart + 16*conversions*tper

* ---------------------------------------------------------------------------
* Average power of each block over the whole conversions
* ---------------------------------------------------------------------------
* a failed measure keeps its old value, so each is preset and checked
let total = 0
foreach block sampler driver bias preamp latch vdd_bank
  let current = 1e9
  meas tran current avg i(v.xadc.vsense_vdd_{$block}) from=$&from to=$&to
  if current ge 1e8
    echo "error: supply current of $block not measured"
    quit 1
  end
  let microwatts = 1e6*current*supply
  let total = total + microwatts
  echo "power_{$block}_uw = $&microwatts"
end
* the register and its bank on their own supply
foreach block register register_bank
  let current = 1e9
  meas tran current avg i(v.xadc.vsense_vdd_d_{$block}) from=$&from to=$&to
  if current ge 1e8
    echo "error: supply current of $block not measured"
    quit 1
  end
  let microwatts = 1e6*current*supply
  let total = total + microwatts
  echo "power_{$block}_uw = $&microwatts"
end

foreach block driver bias vref_bank
  let current = 1e9
  meas tran current avg i(v.xadc.vsense_vref_{$block}) from=$&from to=$&to
  if current ge 1e8
    echo "error: reference current of $block not measured"
    quit 1
  end
  let microwatts = 1e6*current*refv
  let total = total + microwatts
  echo "reference_power_{$block}_uw = $&microwatts"
end

* every block's sum against the sources' own
let idd = 1
let iref = 1
let iddd = 1
meas tran idd  avg i(Vdd)   from=$&from to=$&to
meas tran iddd avg i(Vdd_d) from=$&from to=$&to
meas tran iref avg i(Vref)  from=$&from to=$&to
let sources = -1e6*((idd + iddd)*supply + iref*refv)
echo "power_blocks_uw = $&total"
echo "power_uw = $&sources"
.endc
.end
