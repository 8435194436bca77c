# ----------------------------------------------------------------------------
# layout.mk    Drawn FVS core, its picture and its sign-off
# ----------------------------------------------------------------------------

LAYOUT_BUILD := build/fvs_core
LAYOUT_GDS   := build/gds/fvs_core.gds
LAYOUT_PNG   := doc/fvs_core_layout.png

.PHONY: layout layout-picture signoff-core

layout: $(LAYOUT_GDS)

# Magic draws the kit devices into $(LAYOUT_BUILD), the script places and wires them.
$(LAYOUT_GDS): layout/fvs_core.py | python-packages
	python3 layout/fvs_core.py --build $(LAYOUT_BUILD) -o $@

layout-picture: layout
	python3 layout/fvs_core.py --build $(LAYOUT_BUILD) -o $(LAYOUT_GDS) --png $(LAYOUT_PNG)

signoff-core: layout
	signoff run signoff/fvs_core.toml
