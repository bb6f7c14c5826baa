# Hodtherm control targets

CTRL_BUILD := build/ctrl
CTRL_RTL := rtl/hod_clock_gate.sv rtl/hod_ripple_counter.sv rtl/hod_ctrl.sv
CTRL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CTRL_CELLS_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: ctrl ctrl-synth ctrl-test ctrl-test-gates

ctrl: $(CTRL_BUILD)/hod_ctrl.vvp

ctrl-synth: $(CTRL_BUILD)/hod_ctrl_gates.spice

ctrl-test: $(CTRL_BUILD)/hod_ctrl_tb.vvp
	vvp -n $<

ctrl-test-gates: $(CTRL_BUILD)/hod_ctrl_gates_tb.vvp
	vvp -n $<

$(CTRL_BUILD)/hod_ctrl.vvp: $(CTRL_RTL) rtl/hod_ctrl_cosim.sv
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -Wall -s hod_ctrl_cosim -o $@ $^

$(CTRL_BUILD)/hod_ctrl_tb.vvp: $(CTRL_RTL) tests/rtl/hod_ctrl_tb.sv
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -Wall -s hod_ctrl_tb -o $@ $^

# Simulate the mapped netlist on the kit's functional cell models
$(CTRL_BUILD)/hod_ctrl_gates_tb.vvp: $(CTRL_BUILD)/hod_ctrl_synth.v tests/rtl/hod_ctrl_tb.sv
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -s hod_ctrl_tb -o $@ \
		$(CTRL_CELLS_VERILOG)/primitives.v $(CTRL_CELLS_VERILOG)/sky130_fd_sc_hd.v \
		$(CTRL_BUILD)/hod_ctrl_synth_bus.v tests/rtl/hod_ctrl_tb.sv

$(CTRL_BUILD)/hod_ctrl_synth.v: $(CTRL_RTL) scripts/ctrl_synth.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp CTRL_LIBERTY=$(CTRL_LIBERTY) CTRL_OUTPUT=$@ \
		yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/ctrl_synth.tcl

$(CTRL_BUILD)/hod_ctrl_gates.spice: $(CTRL_BUILD)/hod_ctrl_synth.v scripts/ctrl_netlist.tcl
	tclsh scripts/ctrl_netlist.tcl $< $(CTRL_CELLS_SPICE) $@
