# ============================================================================
# crossings.mk  Block benches at the crossing corners
# ============================================================================

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_JOBS   := 2

.PHONY: crossings

# Run by hand before the corners close, never in CI. Misses end the target
# with an error, and the figures stay in build/signoff/crossings.
crossings: build
	signoff run -j $(CROSSINGS_JOBS) $(CROSSINGS_CONFIG)
