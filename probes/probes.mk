# ============================================================================
# probes.mk  Schematic-core probes of the tail and quad sources
# ============================================================================

PROBES_CONFIG := probes/core_probes.toml
PROBES_JOBS   := 2

.PHONY: core-probes

# Run by hand, never in CI. Every row is a stretch row, which signoff run
# would judge N/A even where a run failed, so the target runs signoff sim,
# whose exit is an error whenever a run fails. The figures stay in
# build/signoff/core_probes.
core-probes:
	signoff sim -j $(PROBES_JOBS) $(PROBES_CONFIG) probes --out build/signoff/core_probes
