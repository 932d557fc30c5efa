# Column model: count records with offset and mismatch, too long for CI

MODEL_CONFIG ?= signoff/column.toml
MODEL_CORNER ?= tt

.PHONY: model-records

model-records: layout
	$(PYTHON) benches/model/records.py --config $(MODEL_CONFIG) --corner $(MODEL_CORNER) --out build/model/records
