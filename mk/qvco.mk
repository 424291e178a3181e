# QUADRATURE OSCILLATOR
.PHONY: qvco tuning qvco_trim

qvco:
	$(PYTHON) -m bqs.qvco_bench --corner $(CORNER) --band $(BAND) --dir build/qvco

tuning:
	$(PYTHON) -m bqs.qvco_bench --tuning --corner tt --dir build/qvco \
		--csv doc/qvco_tuning_tt.csv --png doc/plots/tuning_tt.png

qvco_trim:
	$(PYTHON) -m bqs.qvco_bench --trim --corner $(CORNER) --band $(BAND) --dir build/qvco
