# MASH 1-1-1 modulator: co-simulation object, demo and tests
.PHONY: cosim cosim-demo test-mash111

MASH111_SOURCES := rtl/mash111.sv rtl/mash111_cosim.sv
MASH111_SO := build/cosim/mash111.so
MASH111_CYCLES ?= 256

cosim: $(MASH111_SO)

# vlnggen names its output after the first .v source, so with .sv sources it
# writes a bare ".so", which is renamed here.
$(MASH111_SO): $(MASH111_SOURCES)
	rm -rf build/cosim/_obj_dir build/cosim/.so $@
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module mash111_cosim -Wall \
		$(addprefix $(CURDIR)/,$(MASH111_SOURCES)) > vlnggen.log 2>&1
	test -f build/cosim/.so || { tail -20 build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

cosim-demo: $(MASH111_SO)
	$(PYTHON) -m bqs.mash --corner $(CORNER) --frac $(FRAC) --cycles $(MASH111_CYCLES) \
		--so $(CURDIR)/$(MASH111_SO) --dir build/rtl/cosim_demo-$(CORNER)

test-mash111:
	$(PYTHON) -m pytest -q tests/test_mash111.py
