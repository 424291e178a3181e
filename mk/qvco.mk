# QUADRATURE OSCILLATOR
.PHONY: qvco tuning qvco_trim

qvco: build
	$(PYTHON) -m bqs.qvco_bench --corner $(CORNER) --band $(BAND) --dir build/qvco/$(CORNER)

# The qvco bench at every corner, one ngspice run a corner side by side, then the band tables and the plot.
tuning: build
	mkdir -p build/qvco
	for corner in tt ss ff; do \
		$(PYTHON) -m bqs.qvco_bench --corner $$corner --dir build/qvco/$$corner > build/qvco/$$corner.log 2>&1 & \
	done; wait
	for corner in tt ss ff; do \
		grep -q "^cpu_minutes" build/qvco/$$corner.log || { tail -3 build/qvco/$$corner.log; exit 1; }; \
		cp build/qvco/$$corner/bands.csv doc/qvco_tuning_$$corner.csv; \
	done
	$(PYTHON) -m bqs.qvco_bench --plot tt=doc/qvco_tuning_tt.csv ss=doc/qvco_tuning_ss.csv ff=doc/qvco_tuning_ff.csv \
		--png doc/plots/tuning.png

qvco_trim: build
	$(PYTHON) -m bqs.qvco_bench --trim --corner $(CORNER) --band $(BAND) --dir build/qvco/trim-$(CORNER)
