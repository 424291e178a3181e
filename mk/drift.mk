# QVCO DRIFT OVER TEMPERATURE
.PHONY: drift drift-report

# At every corner's process and supply: the code chosen at -40 C, every band at mid-window at -40 and 125 C,
# and the band and drift rule over the corner's committed band table (make tuning) with that drift.
drift: build
	$(PYTHON) -m bqs.drift --dir build/drift

# The rule again over the band tables as committed now, from the drift tables that make drift saved.
drift-report:
	$(PYTHON) -m bqs.drift --report --dir build/drift
