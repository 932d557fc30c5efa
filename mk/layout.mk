# Layout of the drawn blocks and of the column's top cell, written into build/gds, and the column's LEF

KLAYOUT ?= klayout
MAGIC ?= magic
LAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
MAGIC_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
LAYOUT_BLOCKS := line_switches comparator array cap_dac row_driver write_driver power_header
LAYOUT_LEAVES := $(LAYOUT_BLOCKS:%=build/gds/%.gds)

.PHONY: layout layout-rules layout-plot

layout: $(LAYOUT_LEAVES) build/gds/column.gds build/lef/column.lef

# One KLayout at a time: the kit's PCell library writes a fixed temporary file while it loads.
.NOTPARALLEL:

build/gds/%.gds: layout/%.py layout/shapes.py layout/line_section.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r $<

build/gds/column.gds: layout/column.py $(LAYOUT_LEAVES)
	KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r $<

# Abstract of the column by Magic's lef write: every top-level label a pin, the rest obstruction
build/lef/column.lef: build/gds/column.gds layout/column_lef.tcl
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_KIT)/ihp-sg13g2.magicrc layout/column_lef.tcl < /dev/null > build/lef/column.log 2>&1 \
	    || { cat build/lef/column.log; exit 1; }
	@test -s $@ || { cat build/lef/column.log; echo "no LEF written"; exit 1; }

# LU.b and wide-metal spacing on every drawn block; any error count fails the target.
layout-rules: layout
	@for block in $(LAYOUT_BLOCKS) column; do \
	    echo "$$block:"; \
	    $(PYTHON) layout/rules.py build/gds/$$block.gds $$block > build/gds/$$block.rules || exit 1; \
	    cat build/gds/$$block.rules; \
	    awk '$$1 ~ /errors$$/ && $$3 != 0 { bad = 1 } END { exit bad }' build/gds/$$block.rules || exit 1; \
	done

layout-plot: layout
	KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r layout/plot.py
