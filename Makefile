# bitquadsynth make targets
PYTHON ?= python3
CORNER ?= tt
FRAC ?= 0.371
BAND ?= 4
export PYTHONPATH := $(CURDIR)

.PHONY: all setup build test loop lock-plot tuning-point signoff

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
loop: build
	$(PYTHON) -m bqs.loop_bench --corner $(CORNER) --frac $(FRAC) --from-start \
		--dir build/loop/$(CORNER)-$(FRAC) --plot doc/plots/lock_$(CORNER).png

# LOCK TRANSIENT PLOT OF AN EARLIER RUN
RUN ?= build/loop/$(CORNER)-$(FRAC)
lock-plot:
	$(PYTHON) -m bqs.loop_bench --replot $(RUN) --plot doc/plots/lock_$(CORNER).png

# TUNING POINT WITH AND WITHOUT THE DIVIDER LOAD
tuning-point: build
	$(PYTHON) -m bqs.loop_bench --corner $(CORNER) --frac $(FRAC) --tuning-only \
		--dir build/loop/tuning-$(CORNER)-$(FRAC)

# SIGN-OFF
signoff: build
	signoff run signoff/bitquadsynth.toml

include $(sort $(wildcard mk/*.mk))
