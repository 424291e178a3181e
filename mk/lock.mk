# LOOP BENCH AT ONE CORNER, AS SIGN-OFF RUNS IT
.PHONY: lock

lock: build
	$(PYTHON) -m bqs.loop_bench --corner $(CORNER) --nint $(NINT) --frac $(FRAC) --dir build/loop/lock-$(CORNER)-$(NINT)-$(FRAC)
