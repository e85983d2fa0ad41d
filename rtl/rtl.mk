# ============================================================================
# rtl.mk    SAR register cosimulation library and cell netlist
# ============================================================================

RTL_SOURCES  := rtl/sar_cosim.sv rtl/sar_register.sv
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: cosim cells

cosim: build/sar_cosim.so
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

# ----------------------------------------------------------------------------
# Standard-cell netlist
# ----------------------------------------------------------------------------

build/sar_register.json: rtl/sar_register.sv rtl/synth.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sar_register_synth.log -c rtl/synth.tcl

build/sar_register_cells.spice: build/sar_register.json scripts/yosys_to_spice.py
	python3 scripts/yosys_to_spice.py $< $(STDCELL_SPICE) $@ \
	    --top sar_register --prefix bits=b --prefix data=d
