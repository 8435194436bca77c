# ----------------------------------------------------------------------------
# logic.mk    Decoder synthesis and kit-cell netlist
# ----------------------------------------------------------------------------

LOGIC_BUILD   := build/logic
LOGIC_OUTPUTS := $(LOGIC_BUILD)/decoder.sp

.PHONY: logic logic-test

logic: $(LOGIC_OUTPUTS)

# synthesis
$(LOGIC_BUILD)/decoder.json: logic/decoder.sv logic/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	LOGIC_BUILD=$(LOGIC_BUILD) yosys -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

# kit-cell subcircuit
$(LOGIC_BUILD)/decoder.sp: $(LOGIC_BUILD)/decoder.json tools/spice_netlist.py
	python3 tools/spice_netlist.py $< --top decoder --source logic/decoder.sv -o $@

logic-test:
	python3 -m unittest discover -s tests -p 'test_spice_netlist.py'
