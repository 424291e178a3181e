# bitquadsynth make targets
PYTHON ?= python3
CORNER ?= tt
NINT ?= 24
FRAC ?= 0.371
BAND ?= 4
export PYTHONPATH := $(CURDIR)

.PHONY: all setup build test loop lock-plot signoff

all: test

# TOOLS
setup: build/.setup
build/.setup: tools/install.sh
	bash tools/install.sh
	mkdir -p build && touch $@

# BUILD FROM SOURCE
build: setup cosim model-osdi

# TESTS
test: build
	$(PYTHON) -m pytest -q tests

# CLOSED LOOP ON TRANSISTORS
# The whole deck from its own tuning point with a 50 ps phase error, for 40 cycles.
loop: build
	$(PYTHON) -m bqs.loop_run --corner $(CORNER) --nint $(NINT) --frac $(FRAC) \
		--dir build/loop/$(CORNER)-$(NINT)-$(FRAC) --plot doc/plots/lock_$(CORNER).png

# LOCK TRANSIENT PLOT OF AN EARLIER RUN
RUN ?= build/loop/$(CORNER)-$(NINT)-$(FRAC)
lock-plot:
	$(PYTHON) -m bqs.loop_run --replot $(RUN) --plot doc/plots/lock_$(CORNER).png

# SIGN-OFF
signoff: build
	signoff run signoff/bitquadsynth.toml

include $(sort $(wildcard mk/*.mk))
