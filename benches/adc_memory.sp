adc_memory: whole converter, top-plate residue at each sampling instant
* =============================================================================
* adc_memory.sp    Top-plate residue of the whole converter
* =============================================================================

.include spice/sar_register_cosim.spice
.include spice/cuyo_split.spice

* The memory bench's two codes, each at its centre: code 370, then 654
* twice. The second conversion holds the residue of the step and the third
* that of a flat input, so their difference is the memory bench's residue.
.param conversions = 3
.param x1 = {2*vref*(370 + 0.5)/1024 - vref}
.param x2 = {2*vref*(654 + 0.5)/1024 - vref}
.param x3 = {x2}  x4 = {x2}  x5 = {x2}  x6 = {x2}  x7 = {x2}  x8 = {x2}

* saved ahead of the frame's transient
.control
save v(xadc.top_p) v(xadc.top_n) v(xadc.sample_top)
.endc

.include benches/adc_frame.inc

.control
let half = supply/2
let top = v(xadc.top_p) - v(xadc.top_n)
let residues = vector(3)
let k = 0
while k < 3
  let fall = k + 1
  let opening = -1
  meas tran opening when v(xadc.sample_top)=$&half fall=$&fall
  if opening lt tstart
    echo "error: sampling instant $&fall missing"
    quit 1
  end
  let residue = 1
  meas tran residue find top at=$&opening
  if abs(residue) ge 0.1
    echo "error: top-plate residue $&fall not measured"
    quit 1
  end
  let residues[k] = residue*1e6
  let k = k + 1
end

let first = residues[0]
let stepped = residues[1]
let flat = residues[2]
let memory = stepped - flat
echo "top_residue_first_uv = $&first"
echo "top_residue_step_uv = $&stepped"
echo "top_residue_flat_uv = $&flat"
echo "memory_residue_uv = $&memory"
.endc
.end
