# ----------------------------------------------------------------------------
# records.mk    Recorded runs kept beside the sign-off
# ----------------------------------------------------------------------------

RECORDS_BUILD := build/records
GMIN_CONFIG   := $(RECORDS_BUILD)/gmin_default.toml
GMIN_LOG      := $(RECORDS_BUILD)/gmin_default.log

.PHONY: gmin-default

# ============================================================================
# fvs_steps at ss_cold with the default GMIN
# ============================================================================
# An included [spice] cannot be overridden, so the configuration is a copy of
# signoff/chitre.toml whose options keep reltol and drop gmin. The first grep
# fails the target if the options line was not replaced.
#
# The rows are expected to miss at -40 C, which makes signoff exit non-zero.
# The target therefore passes when all three temperatures printed figures,
# and the log is kept for the record.

gmin-default: logic layout
	mkdir -p $(RECORDS_BUILD)
	sed 's/^options *= *".*"/options = "reltol=1e-4"/' signoff/chitre.toml > $(GMIN_CONFIG)
	grep -q '^options = "reltol=1e-4"$$' $(GMIN_CONFIG)
	signoff sim $(GMIN_CONFIG) fvs_steps --corner ss_cold --samples 0 | tee $(GMIN_LOG)
	test $$(grep -c '^fvs_steps ss_cold temp=[-0-9]*: step_min_mv=' $(GMIN_LOG)) -eq 3

# ============================================================================
# fvs_steps mismatch at ff_hot, -40 C
# ============================================================================
# Thirty fixed-seed samples of the 64-code sweep at the corner where the
# smallest step sat closest to its limit, on the schematic core, because a
# sample with the extracted core took over 8 minutes on a loaded machine. A copy of the configuration adds a
# sampled row on the smallest step; signoff exits non-zero when a sample
# misses, so the target keeps the log and passes when every sample printed.

STEPS_MC_CONFIG := $(RECORDS_BUILD)/steps_mismatch.toml
STEPS_MC_LOG    := $(RECORDS_BUILD)/steps_mismatch.log
STEPS_MC_JOBS   ?=

.PHONY: steps-mismatch

steps-mismatch: logic layout
	mkdir -p $(RECORDS_BUILD)
	printf '%s\n' 'include = "signoff/chitre.toml"' '[[spec]]' 'name = "step_min_samples"' \
	    'figure = "fvs_steps.step_min_mv"' 'min = 3.125' 'unit = "mV"' 'samples = 30' \
	    'corners = ["ff_hot"]' 'reason = "recorded at the corner of the smallest step"' \
	    'at = {temp = [-40]}' > $(STEPS_MC_CONFIG)
	-signoff sim $(STEPS_MC_CONFIG) fvs_steps --corner ff_hot --samples 30 --at temp=-40 --schematic $(STEPS_MC_JOBS) > $(STEPS_MC_LOG) 2>&1
	test $$(grep -c 'step_min_mv=' $(STEPS_MC_LOG)) -eq 30
