# ----------------------------------------------------------------------------
# flow.mk    Decoder testbenches and place-and-route run
# ----------------------------------------------------------------------------

.PHONY: logic-bench flow

logic-bench: logic
	python3 tools/logic_bench.py

flow:
	flow/run.sh
