# Sweeps outside CI: the crossings of the supply, temperature and passive ranges, and mismatch in the whole column

SIGNOFF ?= signoff
CROSSINGS_OUT ?= build/crossings

.PHONY: crossings

# The comparator runs last and on its own, so that its netlist can be noted at that moment.
crossings:
	$(SIGNOFF) sim sweeps/crossings.toml write reset_settle header_wake level_shift cl_step -j 2 --out $(CROSSINGS_OUT)/blocks
	git diff --stat cells/comparator.spice
	$(SIGNOFF) sim sweeps/crossings.toml comp_delay -j 2 --out $(CROSSINGS_OUT)/comparator

# Whole column with mismatch at tt, two samples (about 16 CPU-minutes)
.PHONY: column-mismatch

column-mismatch: cosim
	$(SIGNOFF) sim sweeps/mismatch.toml column_1v2 --samples 2 -j 2 --out build/sweeps/mismatch
