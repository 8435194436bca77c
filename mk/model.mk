# ----------------------------------------------------------------------------
# model.mk    Verilog-A detector model and its yield record
# ----------------------------------------------------------------------------

MODEL_BUILD  := build/model
MODEL_OSDI   := $(MODEL_BUILD)/chitre.osdi
SPREAD_TOML  := $(MODEL_BUILD)/spread.toml
SPREAD_LOG   := $(MODEL_BUILD)/spread.log
SPREAD_RUNS  := build/signoff/spread.sim.model_spread/spec/model_spread
YIELD_RECORD := doc/yield_record.txt
YIELD_CELLS  := "divider", "comparator", "fvs_core", "bias", "outstage", "decoder"

.PHONY: model yield

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/chitre.va
	mkdir -p $(MODEL_BUILD)
	openvaf model/chitre.va -o $@

# ============================================================================
# Yield of 10,000 model samples at code (8,5) high
# ============================================================================
# Thirty fixed-seed mismatch samples of the core, divider and comparator at
# the typical corner give the spreads that the model samples are drawn from.
# A failed run still writes the record, and the target then fails.

yield: python-packages model logic layout
	mkdir -p $(MODEL_BUILD)
	printf '%s\n' 'include = "signoff/chitre.toml"' '[[bench]]' 'name = "model_spread"' \
	    'command = "python3 tools/model_yield.py spread"' 'cell = [$(YIELD_CELLS)]' > $(SPREAD_TOML)
	if signoff sim $(SPREAD_TOML) model_spread --corner tt --samples 30 > $(SPREAD_LOG) 2>&1 && \
	   $(PYTHON) tools/model_yield.py record --record $(YIELD_RECORD) --command "make yield" \
	       --samples-folder $(SPREAD_RUNS) --osdi $(MODEL_OSDI) --work $(MODEL_BUILD)/yield; then :; else \
	   $(PYTHON) tools/model_yield.py failed --record $(YIELD_RECORD) --command "make yield" \
	       --reason "see $(SPREAD_LOG)"; exit 1; fi
	cat $(YIELD_RECORD)
