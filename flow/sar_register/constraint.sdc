# =============================================================================
# constraint.sdc    Timing constraints of the SAR register
# =============================================================================

current_design sar_register

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# 64 MHz. sample_held is clocked on the falling edge, so the path from
# top_held into it has half a period.
set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.1 [get_ports {clk rst_n}]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
# The latch evaluates while clk is low and its decision reaches comp at most
# 6.8 ns after the falling edge. Its output inverter is a little weaker
# than sg13g2_inv_1.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports comp]
set_input_delay -clock clk -clock_fall -max 6.8 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# Synchronous reset from outside the converter, given half a period
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0                     [get_ports rst_n]

# -----------------------------------------------------------------------------
# Outputs to the drivers and the sampler
# -----------------------------------------------------------------------------
# The bit cycle allows 1 ns of register, bridge and driver delay ahead of
# the DAC settling (architecture, section 5), so these outputs must be
# valid 1 ns after the clock edge at the clk port, clock tree included.
# sample comes from the falling-edge flop and gets the same 1 ns after the
# falling edge.
set_output_delay -clock clk -max [expr {$clk_period - 1.0}] [get_ports {bits[*] r conv sample_top}]
set_output_delay -clock clk -min 0.0                        [get_ports {bits[*] r conv sample_top}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - 1.0}] [get_ports sample]
set_output_delay -clock clk -clock_fall -min 0.0                        [get_ports sample]

# Gate loads in pF from the driver and sampler netlists (1.54 fF for each
# um of gate width at 0.13 um, from sg13g2_inv_1), plus the wire estimates
# of the top level
#   bits[9:4], r  inverter and NOR2, 4.0 um               6 fF + 10 fF wire
#   bits[3:0]     inverter, NOR2 and NAND2, 6.0 um        9 fF + 10 fF wire
#   conv          inverter, NAND2 and a 1 um long delay   16 fF + 20 fF wire
#   sample        first buffer stage, 3.0 um              5 fF + 15 fF wire
#   sample_top    first buffer stage, 1.5 um              2 fF + 15 fF wire
set_load 0.016 [get_ports {bits[9] bits[8] bits[7] bits[6] bits[5] bits[4] r}]
set_load 0.019 [get_ports {bits[3] bits[2] bits[1] bits[0]}]
set_load 0.036 [get_ports conv]
set_load 0.020 [get_ports sample]
set_load 0.017 [get_ports sample_top]

# -----------------------------------------------------------------------------
# Outputs off the converter
# -----------------------------------------------------------------------------
# data and valid leave the converter and are given half a period. The
# testbench loads each with 10 fF.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {data[*] valid}]
set_output_delay -clock clk -min 0.0                     [get_ports {data[*] valid}]
set_load 0.010 [get_ports {data[*] valid}]
