# ============================================================================
# Makefile  Build, sign-off and tests of dobber-quad
# ============================================================================

CONFIGS := signoff/dobber_quad.toml signoff/mixer_core.toml
REPORTS := build/signoff/dobber_quad build/signoff/mixer_core
VVP     := build/trim_port.vvp

JOBS    := $(shell nproc)

.PHONY: all build signoff test tcltest results clean

all: build signoff

-include layout/layout.mk
-include crossings/crossings.mk
-include skew/skew.mk

# ============================================================================
# Build
# ============================================================================

build: $(VVP) layout

$(VVP): rtl/trim_port.sv bench/trim_port_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# ============================================================================
# Sign-off and tests
# ============================================================================

# Both configurations run even when the first fails, and the target then
# fails with it.
signoff: build
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

tcltest:
	tclsh tests/all.tcl

test: tcltest signoff

# README results table from the last sign-off run
results:
	tclsh tcl/results.tcl README.md $(REPORTS)

clean:
	rm -rf build spec
