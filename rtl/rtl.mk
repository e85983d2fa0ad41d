# ============================================================================
# rtl.mk    SAR register cosimulation library
# ============================================================================

RTL_SOURCES  := rtl/sar_cosim.sv rtl/sar_register.sv
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: cosim cells

cosim: build/sar_cosim.so

# the cell netlist comes from the flow's synthesis (flow/flow.mk)
cells: build/sar_register_cells.spice

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------

# vlnggen names its library after the first .v source and falls back to an
# empty stem for .sv sources, so it writes build/.so, which is renamed.
build/sar_cosim.so: $(RTL_SOURCES)
	mkdir -p build
	rm -rf build/_obj_dir build/.so
	cd build && ngspice vlnggen $(addprefix ../,$(RTL_SOURCES))
	mv build/.so $@
