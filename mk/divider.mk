# MULTI-MODULUS DIVIDER
.PHONY: mmd mmd_tspc mmd_ptiming mmd_count mmd_crossings
TEMP ?=
SUPPLY ?=
COUNT_DIR = build/divider/count-$(CORNER)$(if $(TEMP),-$(TEMP)C)$(if $(SUPPLY),-$(SUPPLY)V)

mmd: mmd_tspc
	$(PYTHON) -m bqs.mmd main --corner $(CORNER) --dir build/divider/mmd-$(CORNER)

mmd_tspc:
	$(PYTHON) -m bqs.mmd tspc --corner $(CORNER) --dir build/divider/tspc-$(CORNER)

mmd_ptiming:
	$(PYTHON) -m bqs.mmd ptiming --corner $(CORNER) --dir build/divider/ptiming-$(CORNER)

# CYCLE COUNTS, at a corner or with its temperature and supply overridden
mmd_count:
	$(PYTHON) -m bqs.mmd count --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(SUPPLY),--vdd $(SUPPLY)) \
		--dir $(COUNT_DIR)

mmd_crossings:
	$(MAKE) mmd_count CORNER=ss TEMP=-40 SUPPLY=1.14
	$(MAKE) mmd_count CORNER=ff TEMP=125 SUPPLY=1.14
