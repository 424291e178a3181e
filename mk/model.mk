# LOOP BUDGET AND BEHAVIOURAL LOOP
.PHONY: budget budget-all pump-code model model-long model-osdi settle test-model

MODEL_DIR := build/model
MODEL_OFFSET ?= 100

budget:
	$(PYTHON) -m bqs.loop --corner $(CORNER) --dir $(MODEL_DIR)/budget-$(CORNER)

budget-all:
	$(MAKE) --no-print-directory budget CORNER=tt
	$(MAKE) --no-print-directory budget CORNER=ss
	$(MAKE) --no-print-directory budget CORNER=ff

pump-code:
	$(PYTHON) -m bqs.pump_code --dir $(MODEL_DIR)/pump-code --out doc/pump_code.csv

model-osdi: $(MODEL_DIR)/vco.osdi
$(MODEL_DIR)/vco.osdi: model/vco.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@

model: $(MODEL_DIR)/vco.osdi
	$(PYTHON) -m bqs.model_loop --corner $(CORNER) --frac $(FRAC) --cycles 70 --offset-ps $(MODEL_OFFSET) \
		--dir $(MODEL_DIR)/loop-$(CORNER)-$(FRAC)-o$(MODEL_OFFSET)

model-long: $(MODEL_DIR)/vco.osdi
	$(PYTHON) -m bqs.model_loop --corner $(CORNER) --frac $(FRAC) --cycles 200 --step-cycle 0 \
		--offset-ps $(MODEL_OFFSET) --dir $(MODEL_DIR)/long-$(CORNER)-$(FRAC)-o$(MODEL_OFFSET)

test-model:
	$(PYTHON) -m pytest -q tests/test_loop.py tests/test_presets.py tests/test_settle.py

# SETTLING RUN AND MODEL COMPARISON
# The loop bench's tuning point and fits, then the settling run and the model, without the ten cycles.
settle: $(MODEL_DIR)/vco.osdi
	$(PYTHON) -m bqs.loop_bench --corner $(CORNER) --nint $(NINT) --frac $(FRAC) --settle-only \
		--dir build/settle/$(CORNER)-$(NINT)-$(FRAC)
