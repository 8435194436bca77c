# ----------------------------------------------------------------------------
# layout.mk    Drawn blocks, their pictures and their sign-off
# ----------------------------------------------------------------------------

DRAWN := fvs_core divider comparator

.PHONY: layout layout-picture signoff-core signoff-drawn

layout: $(DRAWN:%=build/gds/%.gds)

# Magic draws the kit devices into build/BLOCK, the script places and wires them.
build/gds/%.gds: layout/%.py layout/drawing.py | python-packages
	python3 layout/$*.py --build build/$* -o $@

layout-picture: layout
	for block in $(DRAWN); do \
	    python3 layout/$$block.py --build build/$$block -o build/gds/$$block.gds \
	        --png doc/$${block}_layout.png || exit 1; \
	done

signoff-core: layout
	signoff run signoff/fvs_core.toml

signoff-drawn: layout
	signoff run signoff/divider.toml
	signoff run signoff/comparator.toml
