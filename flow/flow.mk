# =============================================================================
# flow.mk    OpenROAD flow of the SAR register
# =============================================================================

FLOW_DIR     := flow/sar_register
FLOW_WORK    := build/flow
FLOW_DESIGN  := ihp-sg13g2/sar_register/base
FLOW_RESULTS := $(FLOW_WORK)/results/$(FLOW_DESIGN)
FLOW_REPORTS := $(FLOW_WORK)/reports/$(FLOW_DESIGN)
FLOW_LOGS    := $(FLOW_WORK)/logs/$(FLOW_DESIGN)
FLOW_SYNTH   := $(FLOW_RESULTS)/1_2_yosys.v
FLOW_GDS     := $(FLOW_RESULTS)/6_final.gds
FLOW_FINAL   := $(FLOW_RESULTS)/6_final.v
FLOW_SPEF    := $(FLOW_RESULTS)/6_final.spef
FLOW_SLACK   := $(FLOW_REPORTS)/corner_slow.rpt $(FLOW_REPORTS)/corner_fast.rpt
FLOW_LIBERTY  = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
       DESIGN_CONFIG=$(abspath $(FLOW_DIR)/config.mk) WORK_HOME=$(abspath $(FLOW_WORK))

.PHONY: sar-flow flow-tools

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

sar-flow: $(FLOW_SLACK) | flow-tools
	$(PYTHON) scripts/sar_flow_figures.py $(FLOW_WORK)

flow-tools:
	@$(PYTHON) scripts/sar_flow_figures.py --tools

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

# A new RTL, configuration or SDC restarts the flow in an empty folder,
# because the flow's own make rules do not track them.
$(FLOW_SYNTH): rtl/sar_register.sv $(FLOW_DIR)/config.mk $(FLOW_DIR)/constraint.sdc | flow-tools
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	$(ORFS) synth > $(FLOW_WORK)/synth.log 2>&1 || \
	    { echo "error: synthesis failed, see $(FLOW_WORK)/synth.log" >&2; exit 1; }

$(FLOW_GDS): $(FLOW_SYNTH) $(FLOW_DIR)/make_tracks.tcl $(FLOW_DIR)/fastroute.tcl
	$(ORFS) clean_floorplan clean_place clean_cts clean_route clean_finish \
	    > $(FLOW_WORK)/flow.log 2>&1
	$(ORFS) finish >> $(FLOW_WORK)/flow.log 2>&1 || \
	    { echo "error: the flow failed, see $(FLOW_WORK)/flow.log" >&2; exit 1; }

$(FLOW_REPORTS)/corner_%.rpt: $(FLOW_GDS) $(FLOW_DIR)/corner_slack.tcl
	SAR_CORNER=$* $(ORFS) run RUN_SCRIPT=$(abspath $(FLOW_DIR)/corner_slack.tcl) \
	    RUN_LOG_NAME_STEM=corner_$* > /dev/null 2>&1 || \
	    { echo "error: timing at corner $* failed, see $(FLOW_LOGS)/corner_$*.log" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Standard-cell netlist
# -----------------------------------------------------------------------------

# adc_power simulates the routed netlist of the flow's own synthesis as the
# kit's transistors, so the clock tree and the buffers that repair added
# draw their power too. Fill cells hold no transistors and are not in it.
# Each net carries its routed wire capacitance from the flow's SPEF.
build/sar_register.json: $(FLOW_GDS)
	yosys -q -l build/sar_register_json.log \
	    -p "read_liberty -lib $(FLOW_LIBERTY); read_verilog $(FLOW_FINAL); hierarchy -check -top sar_register; write_json $@"

build/sar_register_cells.spice: build/sar_register.json scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py $< $(STDCELL_SPICE) $@ --spef $(FLOW_SPEF) \
	    --top sar_register --prefix bits=b --prefix data=d --rename r=br \
	    --ports "clk rst_n comp bits r conv sample sample_top data valid"

# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------

doc/sar_register_routed.png: $(FLOW_GDS) scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@
