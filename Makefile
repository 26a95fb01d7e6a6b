# ============================================================================
# Makefile  Build, sign-off and tests of dobber-quad
# ============================================================================

CONFIG  := signoff/dobber_quad.toml
REPORT  := build/signoff/dobber_quad
VVP     := build/trim_port.vvp

JOBS    := $(shell nproc)

.PHONY: all build signoff test tcltest results clean

all: build signoff

-include crossings/crossings.mk
-include skew/skew.mk

# ============================================================================
# Build
# ============================================================================

build: $(VVP)

$(VVP): rtl/trim_port.sv bench/trim_port_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# ============================================================================
# Sign-off and tests
# ============================================================================

signoff: build
	signoff run -j $(JOBS) $(CONFIG)

tcltest:
	tclsh tests/all.tcl

test: tcltest signoff

# README results table from the last sign-off run
results:
	tclsh tcl/results.tcl $(REPORT) README.md

clean:
	rm -rf build spec
