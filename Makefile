# Hodtherm build and test

SIGNOFF_CONFIG := signoff/hodtherm.toml

.PHONY: all test check signoff convert clean

all: ctrl ctrl-synth

include mk/ctrl.mk
include mk/layout.mk

# Run the project's own tests
check: all
	tclsh tests/run.tcl

# Run one conversion at typical
convert: all
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt

# Judge the whole configuration
signoff: all layout
	signoff run $(SIGNOFF_CONFIG)

test: check signoff

clean:
	rm -rf build
