# ============================================================================
# datasheet.mk  Datasheet tables and plots from the last sign-off
# ============================================================================

DATASHEET         := doc/datasheet.rst
DATASHEET_REPORTS := build/signoff/dobber_quad build/signoff/mixer_core

.PHONY: datasheet

datasheet:
	tclsh tcl/datasheet.tcl $(DATASHEET) $(DATASHEET_REPORTS)
