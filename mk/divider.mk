# MULTI-MODULUS DIVIDER
.PHONY: mmd mmd_tspc mmd_ptiming

mmd: mmd_tspc
	$(PYTHON) tools/mmd.py main --corner $(CORNER) --dir build/divider/mmd-$(CORNER)

mmd_tspc:
	$(PYTHON) tools/mmd.py tspc --corner $(CORNER) --dir build/divider/tspc-$(CORNER)

mmd_ptiming:
	$(PYTHON) tools/mmd.py ptiming --corner $(CORNER) --dir build/divider/ptiming-$(CORNER)
