# Hodtherm control flow targets

FLOW_BUILD := build/flow
NUM_CORES ?= 2

.PHONY: flow

# Route the control logic with the stock flow and time both corners
flow:
	SIGNOFF_DIR=$(CURDIR)/$(FLOW_BUILD) NUM_CORES=$(NUM_CORES) tclsh benches/flow.tcl
