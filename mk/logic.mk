# Hodtherm logic bench targets

LOGIC_BUILD := build/logic
LOGIC_PARAMS := tests/cases/model_params_tt.txt
NUM_CORES ?= 2

.PHONY: logic reset-test

# Run the bench around the model in Icarus and Verilator, and the reset test
logic:
	SIGNOFF_DIR=$(CURDIR)/$(LOGIC_BUILD) NUM_CORES=$(NUM_CORES) tclsh benches/logic.tcl

# Run the reset test alone, on the control and inside the model
reset-test: $(LOGIC_BUILD)/reset/hod_reset_control.vvp $(LOGIC_BUILD)/reset/hod_reset_model.vvp
	vvp -n $(LOGIC_BUILD)/reset/hod_reset_control.vvp +strict
	vvp -n $(LOGIC_BUILD)/reset/hod_reset_model.vvp +strict +hod_params=$(LOGIC_PARAMS)

$(LOGIC_BUILD)/reset/hod_reset_control.vvp: $(CTRL_RTL) tests/rtl/hod_reset_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s hod_reset_tb -o $@ $^

$(LOGIC_BUILD)/reset/hod_reset_model.vvp: $(CTRL_RTL) model/hod_model.sv tests/rtl/hod_reset_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -DHOD_MODEL -s hod_reset_tb -o $@ $^
