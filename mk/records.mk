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

gmin-default: logic
	mkdir -p $(RECORDS_BUILD)
	sed 's/^options *= *".*"/options = "reltol=1e-4"/' signoff/chitre.toml > $(GMIN_CONFIG)
	grep -q '^options = "reltol=1e-4"$$' $(GMIN_CONFIG)
	signoff sim $(GMIN_CONFIG) fvs_steps --corner ss_cold --samples 0 | tee $(GMIN_LOG)
	test $$(grep -c '^fvs_steps ss_cold temp=[-0-9]*: step_min_mv=' $(GMIN_LOG)) -eq 3
