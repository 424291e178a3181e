# OSCILLATOR LOAD ON VTUNE
.PHONY: cvtune

# The amplitude code comes from the corner's entry in CODES, and the band is the one that serves 3.0 GHz unless
# CVTUNE_BAND is given.
CVTUNE_CODE = $(patsubst $(CORNER)=%,%,$(filter $(CORNER)=%,$(CODES)))
CVTUNE_BAND ?=

cvtune: build
	test -n "$(CVTUNE_CODE)" || { echo "no amplitude code for $(CORNER) in CODES"; exit 1; }
	$(PYTHON) -m bqs.cvtune --corner $(CORNER) --code $(CVTUNE_CODE) $(if $(CVTUNE_BAND),--band $(CVTUNE_BAND)) \
		--dir build/cvtune/$(CORNER) --out doc/cvtune_$(CORNER).csv --target "make cvtune CORNER=$(CORNER)"
