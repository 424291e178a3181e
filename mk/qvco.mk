# QUADRATURE OSCILLATOR
.PHONY: qvco tuning tuning-bands tuning-plot qvco_trim kvco-bands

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
	$(MAKE) tuning-plot

# The band runs alone at each corner's amplitude code (CODES, as the qvco bench chose them), with the bias block
# itself in place of the start run's values, then the band tables and the plot.
CODES ?= tt=8 ss=12 ff=6
tuning-bands: build
	mkdir -p build/qvco
	for pair in $(CODES); do \
		corner=$${pair%%=*}; code=$${pair#*=}; \
		$(PYTHON) -m bqs.qvco_bench --corner $$corner --bands-code $$code --dir build/qvco/bands-$$corner \
			> build/qvco/bands-$$corner.log 2>&1 & \
	done; wait
	for pair in $(CODES); do \
		corner=$${pair%%=*}; \
		grep -q "^cpu_minutes" build/qvco/bands-$$corner.log || { tail -3 build/qvco/bands-$$corner.log; exit 1; }; \
		cp build/qvco/bands-$$corner/bands.csv doc/qvco_tuning_$$corner.csv; \
	done
	$(MAKE) tuning-plot

# The whole deck's band gain at CORNER: every band that the presets choose for N 23.4 to 24.6, at seven points over
# the window, at the corner's amplitude code in CODES, into the table that make budget, make pump-code and the loop
# bench's slope gate read. RESUME=1 reads again every point that an earlier run finished in build/kvco/CORNER.
KVCO_CODE = $(patsubst $(CORNER)=%,%,$(filter $(CORNER)=%,$(CODES)))

kvco-bands: build
	test -n "$(KVCO_CODE)" || { echo "no amplitude code for $(CORNER) in CODES"; exit 1; }
	$(PYTHON) -m bqs.kvco_bands --corner $(CORNER) --code $(KVCO_CODE) --dir build/kvco/$(CORNER) \
		--out doc/kvco_whole_$(CORNER).csv --target "make kvco-bands CORNER=$(CORNER)" $(if $(RESUME),--resume)

# The tuning plot from the committed band tables.
tuning-plot:
	$(PYTHON) -m bqs.qvco_bench --plot tt=doc/qvco_tuning_tt.csv ss=doc/qvco_tuning_ss.csv ff=doc/qvco_tuning_ff.csv \
		--png doc/plots/tuning.png

qvco_trim: build
	$(PYTHON) -m bqs.qvco_bench --trim --corner $(CORNER) --band $(BAND) --dir build/qvco/trim-$(CORNER)
