# Hodtherm model targets

MODEL_BUILD := build/model
MODEL_SOURCES := rtl/hod_clock_gate.sv rtl/hod_ripple_counter.sv rtl/hod_ctrl.sv \
	model/hod_model.sv model/hod_model_host.sv

.PHONY: model

# Build the model's conversion host in both simulators
model: $(MODEL_BUILD)/hod_model_host.vvp $(MODEL_BUILD)/verilator/hod_model_host

$(MODEL_BUILD)/hod_model_host.vvp: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -s hod_model_host -o $@ $^

# Every delay of the model is at least a picosecond, so zero delays need no
# scheduling.
$(MODEL_BUILD)/verilator/hod_model_host: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)/verilator
	verilator --binary --timing --no-sched-zero-delay -Wall -Wno-fatal \
		--top-module hod_model_host -Mdir $(MODEL_BUILD)/verilator -o hod_model_host $^ \
		> $(MODEL_BUILD)/verilator.log 2>&1 || { cat $(MODEL_BUILD)/verilator.log; exit 1; }
