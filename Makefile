# bitquadsynth make targets
PYTHON ?= python3
CORNER ?= tt
FRAC ?= 0.371
BAND ?= 4
export PYTHONPATH := $(CURDIR)

.PHONY: all setup test loop budget gmid

all: test

# TOOLS
setup: build/.setup
build/.setup: tools/install.sh
	bash tools/install.sh
	mkdir -p build && touch $@

include $(sort $(wildcard mk/*.mk))
