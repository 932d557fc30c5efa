# Sweeps outside CI: the crossings of the supply, temperature and passive ranges, and mismatch in the whole column

SIGNOFF ?= signoff
CROSSINGS_OUT ?= build/crossings
SWEEP_JOBS ?= 5

.PHONY: crossings

# The comparator runs last and on its own, so that its netlist can be noted at that moment.
crossings: layout
	$(SIGNOFF) sim sweeps/crossings.toml write reset_settle header_wake level_shift cl_step -j 2 --out $(CROSSINGS_OUT)/blocks
	git diff --stat cells/comparator.spice
	$(SIGNOFF) sim sweeps/crossings.toml comp_delay -j 2 --out $(CROSSINGS_OUT)/comparator

# Whole column with mismatch at tt, ten samples (about 50 CPU-minutes)
.PHONY: column-mismatch

MISMATCH_SAMPLES ?= 10

column-mismatch: cosim layout
	$(SIGNOFF) sim sweeps/mismatch.toml column_1v2 --samples $(MISMATCH_SAMPLES) -j $(SWEEP_JOBS) --out build/sweeps/mismatch

# Comparator offset with 200 fixed-seed samples a corner, extracted, both modes (about 85 CPU-minutes)
# The sign-off's 30 samples give a sigma within about 25 % of the true one.
OFFSET_CORNERS ?= tt,ss_cold,ff_hot,sf_cold,fs_hot
OFFSET_SAMPLES ?= 200

.PHONY: offset-samples

offset-samples: layout
	$(SIGNOFF) sim signoff/column.toml comp_offset --corner $(OFFSET_CORNERS) --samples $(OFFSET_SAMPLES) -j 4 --out build/sweeps/offset

# The 0.8 V mode at 2 MS/s at every corner (five whole-column runs, about 35 CPU-minutes)

.PHONY: column-0v8

column-0v8: cosim layout
	$(SIGNOFF) sim sweeps/column_0v8.toml column_0v9 -j $(SWEEP_JOBS) --out build/sweeps/column_0v8

# Energy of a conversion split by block, at tt (one whole-column run of the metered copy, about 4 CPU-minutes)
.PHONY: energy-split

energy-split: cosim layout
	$(SIGNOFF) sim sweeps/energy_split.toml energy_split --corner tt -j 1 --out build/sweeps/energy_split
