# ============================================================================
# Makefile  Build, sign-off and tests of dobber-quad
# ============================================================================

CONFIGS := signoff/dobber_quad.toml signoff/mixer_core.toml
REPORTS := build/signoff/dobber_quad build/signoff/mixer_core
VVP     := build/trim_port.vvp

# Simulations at once. Each transient's CPU time grows with the number
# running beside it, so the sign-off takes at most four.
JOBS    := $(shell n=$$(nproc); echo $$((n < 4 ? n : 4)))

.PHONY: all build signoff test tcltest results clean

all: build signoff

-include layout/layout.mk
-include crossings/crossings.mk
-include skew/skew.mk
-include probes/probes.mk
-include doc/datasheet.mk

# ============================================================================
# Build
# ============================================================================

build: $(VVP) layout

$(VVP): rtl/trim_map.sv rtl/trim_port.sv bench/trim_port_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# The benches' code includes are written from the Tcl code map
.PHONY: code-includes
code-includes:
	tclsh tcl/trim_code.tcl bench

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

# ============================================================================
# Trim port
# ============================================================================
# Each prints its figures as the sign-off does. The flow writes under
# build/port_flow and takes about three minutes on two threads.

.PHONY: port-bench port-reset port-flow

port-bench:
	tclsh tcl/port_bench.tcl

port-reset:
	tclsh tcl/port_reset.tcl

port-flow:
	tclsh tcl/port_flow.tcl

clean:
	rm -rf build spec
