# QVCO DRIFT OVER TEMPERATURE
DRIFT_TARGET ?= 3.046375e9
.PHONY: drift

drift:
	$(PYTHON) -m bqs.drift --band $(BAND) --vtune 0.60 --target $(DRIFT_TARGET) --dir build/drift
