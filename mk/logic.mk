# ---------------------------------------------------------------------------
# logic.mk  Rules for the calibration logic and the output path
# ---------------------------------------------------------------------------

LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

PDK_ROOT    ?= /opt/pdk
PYTHON      ?= python3
YOSYS       ?= yosys
IVERILOG    ?= iverilog
VVP         ?= vvp
LOGIC_BUILD ?= build/logic

LOGIC_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_NETLISTS    := spice/threg.spice spice/onehot.spice spice/encoder.spice spice/outreg.spice
TIQ_CAL_PORTS     := clk rst_n mid trim0 trim1 trim2 trim3 trim4 trim5 cal cal_done cal_err vdd vss

# Wire estimates on the nets that reach all 19 flops (about 130 um at 0.15 fF/um)
TIQ_CAL_WIRES     := --wire clk=20f --wire rst_n=20f

.PHONY: logic rtl-test gate-test

logic: spice/tiq_cal.spice $(LOGIC_NETLISTS)

# Synthesis
$(LOGIC_BUILD)/tiq_cal.json $(LOGIC_BUILD)/tiq_cal.v &: rtl/tiq_cal.sv tools/synth_tiq_cal.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) OUT_DIR=$(LOGIC_BUILD) \
		$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c tools/synth_tiq_cal.tcl

spice/tiq_cal.spice: $(LOGIC_BUILD)/tiq_cal.json tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py $< --top tiq_cal --ports "$(TIQ_CAL_PORTS)" $(TIQ_CAL_WIRES) \
		--kit $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
		--title "Calibration logic, synthesised cells" \
		--source "rtl/tiq_cal.sv by tools/synth_tiq_cal.tcl" -o $@

# Output path
$(LOGIC_NETLISTS) &: tools/gen_logic.py
	$(PYTHON) tools/gen_logic.py --out spice

# Icarus benches
rtl-test:
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(LOGIC_BUILD)/tiq_cal_tb.vvp rtl/tiq_cal.sv rtl/tiq_cal_tb.sv
	$(VVP) -n $(LOGIC_BUILD)/tiq_cal_tb.vvp

gate-test: $(LOGIC_BUILD)/tiq_cal.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -o $(LOGIC_BUILD)/tiq_cal_gate_tb.vvp \
		$(LOGIC_KIT_VERILOG)/primitives.v $(LOGIC_KIT_VERILOG)/sky130_fd_sc_hd.v \
		$(LOGIC_BUILD)/tiq_cal.v rtl/tiq_cal_tb.sv
	$(VVP) -n $(LOGIC_BUILD)/tiq_cal_gate_tb.vvp

# Default goal
# Standing alone the file builds the netlists. Included, it leaves the
# including Makefile's default goal as it was.
ifeq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := logic
else
.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
endif
