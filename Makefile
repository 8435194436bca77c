# ----------------------------------------------------------------------------
# Makefile    Chitre build, typical run and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3

.PHONY: all typical test unit signoff clean

all: logic typical

include mk/logic.mk
include mk/gmid.mk

# ============================================================================
# Typical-corner run
# ============================================================================

typical: logic
	signoff sim signoff/chitre.toml thr_85h --corner tt --samples 0

# ============================================================================
# Tests and sign-off
# ============================================================================

unit:
	$(PYTHON) -m unittest discover -s tests -t .

signoff: logic
	signoff run signoff/chitre.toml

test: unit signoff

clean:
	rm -rf build
