# ----------------------------------------------------------------------------
# crossings.mk    Block benches at the crossing corners
# ----------------------------------------------------------------------------

CROSSINGS_BUILD  := build/records
CROSSINGS_TREE   := $(CROSSINGS_BUILD)/crossings.tree
CROSSINGS_LOG    := $(CURDIR)/$(CROSSINGS_BUILD)/crossings.log
CROSSINGS_OUT    := $(CURDIR)/$(CROSSINGS_BUILD)/crossings.out

# corner:temperature, the temperature being the one fvs_steps is held to
CROSSING_CORNERS := ss_hot:85 ff_cold:-40 ss_rlow:-40 ff_rhigh:85
CROSSING_BENCHES := bias_op comparator_dc comparator_tran outstage_tran \
                    thr_85h thr_60l fvs_steps

.PHONY: crossings

# ============================================================================
# Configuration
# ============================================================================
# The sign-off corners pair each process with passives at the same extreme
# and a supply that follows the process. The corners below cross them within
# the specification's ranges: slow and hot, fast and cold at the low supply,
# and resistors and capacitors against the transistors.

define CROSSINGS_TOML
include = "signoff/chitre.toml"

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_rlow"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_rhigh"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "high"
cap     = "high"

[[bench]]
name = "bias_op"
deck = "benches/blocks/bias_op.sp"

[[bench]]
name = "comparator_dc"
deck = "benches/blocks/comparator_dc.sp"

[[bench]]
name = "comparator_tran"
deck = "benches/blocks/comparator_tran.sp"

[[bench]]
name = "outstage_tran"
deck = "benches/blocks/outstage_tran.sp"
endef
export CROSSINGS_TOML

# ============================================================================
# Runs
# ============================================================================
# The runs take half an hour, so they are made in a copy of the circuits,
# benches, tools and configurations. Edits in the working tree meanwhile
# then cannot mix two designs in one log. The copy's commit and changed
# files head the log, and its diff against that commit is kept beside it.
#
# One signoff sim at a time. The step rows carry three temperatures of their
# own, so fvs_steps is held to the corner's temperature with --at.
#
# The blocks run as schematics (--schematic), so no layout is copied.
#
# A missed row makes signoff exit non-zero, and is a result for the record.
# The target fails only where a run printed no figure, or printed nan.

crossings: logic
	rm -rf $(CROSSINGS_TREE)
	mkdir -p $(CROSSINGS_TREE)/build/logic
	cp -r blocks benches tools signoff $(CROSSINGS_TREE)/
	rm -f $(CROSSINGS_TREE)/signoff/dev_*.toml
	cp $(LOGIC_OUTPUTS) $(CROSSINGS_TREE)/build/logic/
	printf '%s\n' "$$CROSSINGS_TOML" > $(CROSSINGS_TREE)/crossings.toml
	git diff HEAD -- blocks benches tools signoff > $(CROSSINGS_BUILD)/crossings.diff
	{ git rev-parse HEAD; git status --short blocks benches tools signoff; } > $(CROSSINGS_LOG)
	cd $(CROSSINGS_TREE) && signoff validate crossings.toml
	@cd $(CROSSINGS_TREE) && failed=0; \
	for pair in $(CROSSING_CORNERS); do \
	    corner=$${pair%%:*}; temp=$${pair#*:}; \
	    for bench in $(CROSSING_BENCHES); do \
	        at=; if [ $$bench = fvs_steps ]; then at="--at temp=$$temp"; fi; \
	        start=$$(date +%s); \
	        signoff sim crossings.toml $$bench --corner $$corner --samples 0 --schematic $$at \
	            > $(CROSSINGS_OUT) 2>&1; \
	        seconds=$$(( $$(date +%s) - start )); \
	        { echo "== $$bench $$corner, $$seconds s"; cat $(CROSSINGS_OUT); \
	          cat build/signoff/crossings.sim.$$bench/spec/$$bench/$$corner*/run.log 2>/dev/null \
	              | grep -E '^[a-z_0-9]+ = ' | sed 's/^/    /'; } >> $(CROSSINGS_LOG); \
	        if ! grep -Eq "^$$bench $$corner( temp=[-0-9.]+)?: [a-z_0-9]+=-?[0-9]" $(CROSSINGS_OUT) \
	            || grep -Eiq '=-?(nan|inf)' $(CROSSINGS_OUT); then \
	            echo "crossings: $$bench at $$corner printed no figure"; failed=1; \
	        fi; \
	    done; \
	done; \
	grep '^row .*missed' $(CROSSINGS_LOG) || true; \
	echo "crossings: log in $(CROSSINGS_LOG)"; \
	exit $$failed
