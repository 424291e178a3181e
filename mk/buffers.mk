# GM/ID TABLES AND QUADRATURE BUFFER
.PHONY: gmid quadbuf

gmid:
	$(PYTHON) tools/gmid.py --corner tt --dir build/buffers/gmid --out doc/gmid

quadbuf:
	$(PYTHON) tools/quadbuf.py --corner $(CORNER) --dir build/buffers/quadbuf-$(CORNER)
