# siamaccolumn: build, test and sign-off entry points

PYTHON ?= python3
SIGNOFF ?= signoff
CORES ?= $(shell nproc)

.PHONY: all test convert signoff datasheet-plots clean

all: cosim layout

include mk/logic.mk
include mk/layout.mk
include mk/sweeps.mk
include mk/model.mk
include mk/flow.mk

test: cosim
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory logic-test

# one conversion run of the whole column, 1.2 V mode, typical corner; the drawn blocks
# are simulated extracted, so their layouts come first
convert: cosim layout
	$(SIGNOFF) sim signoff/column.toml column_1v2 --corner tt -j 1 --out build/signoff/convert

signoff: all
	$(SIGNOFF) run signoff/column.toml -j $(CORES)

# plots of the datasheet from a sign-off of the column, plus a delay sweep of their own
SIGNOFF_DIR ?= build/signoff/column

datasheet-plots: layout
	$(PYTHON) doc/plots.py $(SIGNOFF_DIR)

clean:
	rm -rf build
