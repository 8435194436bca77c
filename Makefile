# ----------------------------------------------------------------------------
# Makefile    Chitre build, typical run and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all typical test unit signoff clean

all: logic typical

include mk/deps.mk
include mk/logic.mk
include mk/gmid.mk
include mk/records.mk
include mk/crossings.mk
include mk/flow.mk
include mk/model.mk
include mk/datasheet.mk
include mk/layout.mk

# ============================================================================
# Typical-corner run
# ============================================================================

# The typical bench lives in its own configuration under build, so that the
# sign-off run of signoff/chitre.toml does not repeat it at every corner.
TYPICAL_RUN := build/signoff/typical.sim.typical/spec/typical/tt

typical: python-packages logic layout
	mkdir -p build
	printf '%s\n' 'include = "signoff/chitre.toml"' '[[bench]]' 'name = "typical"' \
	    'deck = "benches/typical.sp"' 'post = "python3 tools/typical.py"' > build/typical.toml
	signoff sim build/typical.toml typical --corner tt --samples 0
	$(PYTHON) tools/typical.py --dir $(TYPICAL_RUN) --vdd 1.8 --plot doc/vout_vbat_typical.png > /dev/null

# ============================================================================
# Tests and sign-off
# ============================================================================

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff: logic layout
	signoff run signoff/chitre.toml

test: unit signoff signoff-core signoff-drawn

clean:
	rm -rf build
