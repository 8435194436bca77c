# ----------------------------------------------------------------------------
# gmid.mk    gm/ID tables of the kit MOSFETs
# ----------------------------------------------------------------------------

GMID_BUILD := build/gmid

.PHONY: gmid

gmid: $(GMID_BUILD)/nfet_01v8_tt.csv

$(GMID_BUILD)/nfet_01v8_tt.csv: tools/gmid.py
	python3 tools/gmid.py --out $(GMID_BUILD)
