# Hodtherm build and test

SIGNOFF_CONFIG := signoff/hodtherm.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml %.benches.toml,$(wildcard signoff/*.toml))

.PHONY: all test check signoff convert crossings trim-mismatch power-convergence power-full datasheet-plots clean

all: ctrl ctrl-synth model

include mk/ctrl.mk
include mk/layout.mk
include mk/model.mk
include mk/logic.mk
include mk/flow.mk

# Run the project's own tests
check: all
	tclsh tests/run.tcl

# Run one conversion at typical
convert: all
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt

# Cores for the runs outside CI
JOBS ?= 2

# Run the leaf benches at the four crossings of runs/crossings.toml and the
# trim bench in mismatch samples (runs/trim_mismatch.toml), each through
# signoff run, and copy signoff's output and table into doc/
crossings: all layout
	tclsh scripts/signoff_record.tcl runs/crossings.toml doc/crossings.md \
		"Crossings of the specification's ranges" -jobs $(JOBS)

trim-mismatch: all layout
	tclsh scripts/signoff_record.tcl runs/trim_mismatch.toml doc/trim-mismatch.md \
		"Trim steps under mismatch" -jobs $(JOBS)

# Run the power bench at its committed largest step and at half of it, one
# after the other, into the first section of doc/power-convergence.md
# (about 25 minutes, two ngspice runs at a time)
power-convergence: all layout
	tclsh scripts/power_convergence.tcl 5 doc/power-convergence.md

# Run the whole conversion with the logic on transistors in one deck into
# the second section of doc/power-convergence.md (about 36 minutes on one
# core)
power-full: all layout
	tclsh scripts/power_convergence.tcl -full doc/power-convergence.md

# Draw the datasheet's plots from the model and trim benches of one run
# PLOT_RUNS is a folder that `signoff run` or `signoff sim` wrote with all
# three corners of both benches; gnuplot (Debian's gnuplot-nox) draws them.
PLOT_RUNS ?= build/signoff/hodtherm
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl $(PLOT_RUNS) doc

# Bench runs that signoff starts at once in a sign-off run. The trim search,
# span and agree benches run up to three ngspice processes each and the model's
# block runs five, so five bench runs keep the 8 cores of CI busy without
# sharing each core among several conversions of one chain.
SIGNOFF_JOBS ?= 5

# Judge every configuration, each whole
signoff: all layout
	status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

test: check signoff

clean:
	rm -rf build
