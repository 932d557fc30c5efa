# Layout of the drawn blocks, written into build/gds

KLAYOUT ?= klayout
LAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_BLOCKS := line_switches comparator array cap_dac

.PHONY: layout layout-rules layout-plot

layout: $(LAYOUT_BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/shapes.py layout/line_section.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r $<

# LU.b and wide-metal spacing on every drawn block; any error count fails the target.
layout-rules: layout
	@for block in $(LAYOUT_BLOCKS); do \
	    echo "$$block:"; \
	    $(PYTHON) layout/rules.py build/gds/$$block.gds $$block > build/gds/$$block.rules || exit 1; \
	    cat build/gds/$$block.rules; \
	    awk '$$1 ~ /errors$$/ && $$3 != 0 { bad = 1 } END { exit bad }' build/gds/$$block.rules || exit 1; \
	done

layout-plot: layout
	KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r layout/plot.py
