# Hodtherm build and test

SIGNOFF_CONFIG := signoff/hodtherm.toml

.PHONY: all test check signoff convert power-convergence clean

all: ctrl ctrl-synth

include mk/ctrl.mk

# Run the project's own tests
check: all
	tclsh tests/run.tcl

# Run one conversion at typical
convert: all
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt

# Halve the power bench's largest step until the power settles
# About an hour on one core, too long for CI: the record is committed.
POWER_START_STEP ?= 100e-9
POWER_SMALLEST_STEP ?= 1.5625e-9
power-convergence: all
	tclsh scripts/power_convergence.tcl $(POWER_START_STEP) $(POWER_SMALLEST_STEP) 5 docs/power-convergence.md

# Judge the whole configuration
signoff: all
	signoff run $(SIGNOFF_CONFIG)

test: check signoff

clean:
	rm -rf build
