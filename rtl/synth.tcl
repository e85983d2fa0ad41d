# ============================================================================
# synth.tcl    Map sar_register onto sg13g2_stdcell
# ============================================================================

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/sar_register.json

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/sar_register.sv --top sar_register
hierarchy -check -top sar_register
synth -top sar_register -flatten

# ----------------------------------------------------------------------------
# Technology mapping
# ----------------------------------------------------------------------------

# The kit has only flops with an asynchronous reset, so every flop becomes
# sg13g2_dfrbpq_1 with RESET_B tied high and the synchronous reset in logic.
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# ----------------------------------------------------------------------------
# Reports and netlist
# ----------------------------------------------------------------------------

check -assert
stat -liberty $liberty
write_json $netlist
