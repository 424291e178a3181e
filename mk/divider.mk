# MULTI-MODULUS DIVIDER
.PHONY: mmd mmd_tspc mmd_ptiming mmd_count mmd_crossings
TEMP ?=
SUPPLY ?=
PASSIVES ?=
CROSSING = $(CORNER)$(if $(TEMP),-$(TEMP)C)$(if $(SUPPLY),-$(SUPPLY)V)$(if $(PASSIVES),-$(PASSIVES))
COUNT_DIR = build/divider/count-$(CROSSING)

mmd: mmd_tspc
	$(PYTHON) -m bqs.mmd main --corner $(CORNER) --dir build/divider/mmd-$(CORNER)

mmd_tspc:
	$(PYTHON) -m bqs.mmd tspc --corner $(CORNER) --dir build/divider/tspc-$(CORNER)

mmd_ptiming:
	$(PYTHON) -m bqs.mmd ptiming --corner $(CORNER) --dir build/divider/ptiming-$(CORNER)

# CYCLE COUNTS, at a corner or with its temperature, supply or passives overridden
mmd_count:
	$(PYTHON) -m bqs.mmd count --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(SUPPLY),--vdd $(SUPPLY)) \
		$(if $(PASSIVES),--passives $(PASSIVES)) --dir $(COUNT_DIR)

# Slow and cold, fast and hot at low supply, and the passives against the transistors at those two
mmd_crossings:
	$(MAKE) mmd_count CORNER=ss TEMP=-40 SUPPLY=1.14
	$(MAKE) mmd_count CORNER=ff TEMP=125 SUPPLY=1.14
	$(MAKE) mmd_count CORNER=ss TEMP=-40 SUPPLY=1.14 PASSIVES=bcs
	$(MAKE) mmd_count CORNER=ff TEMP=125 SUPPLY=1.14 PASSIVES=wcs
