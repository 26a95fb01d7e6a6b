# ============================================================================
# layout.mk  Drawn mixer core and its plot
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3

CORE_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS   := build/layout/mixer_core.gds
CORE_LOG   := build/layout/mixer_core.log
CORE_PNG   := doc/mixer_core_layout.png

.PHONY: layout layout-png

layout: $(CORE_GDS)

# The old GDS goes first, so that a script that stops early leaves none.
$(CORE_GDS): layout/mixer_core.tcl layout/layout.mk
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(CORE_RC) layout/mixer_core.tcl < /dev/null > $(CORE_LOG) 2>&1 \
		|| { tail -20 $(CORE_LOG); exit 1; }
	test -s $@

layout-png: $(CORE_GDS) layout/plot.py
	$(PYTHON_EXE) layout/plot.py $(CORE_GDS) $(CORE_PNG)
