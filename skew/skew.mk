# ============================================================================
# skew.mk  Known-skew trim run on the transistors
# ============================================================================

SKEW_CONFIG := skew/skew.toml

.PHONY: skew-run

# Run by hand, never in CI. A miss ends the target with an error, and the
# figures stay in build/signoff/skew.
skew-run: build
	signoff run -j 1 $(SKEW_CONFIG)
