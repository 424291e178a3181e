# TEN CYCLES OF THE WHOLE DECK STARTED IN LOCK
.PHONY: lock

LOCK_PRE ?= 3

lock: build
	$(PYTHON) -m bqs.loop_bench --corner $(CORNER) --frac $(FRAC) --pre-cycles $(LOCK_PRE) \
		--dir build/loop/lock-$(CORNER)-$(FRAC)
