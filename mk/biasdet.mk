# BIAS AND QUADRATURE DETECTOR BENCHES
.PHONY: bias quaddet quaddet_seq

BIASDET_DIR := build/biasdet

bias:
	$(PYTHON) -m bqs.spice benches/bias.sp --corner $(CORNER) --dir $(BIASDET_DIR)/bias-$(CORNER) > /dev/null
	cat $(BIASDET_DIR)/bias-$(CORNER)/bias_results.txt

quaddet:
	$(PYTHON) -m bqs.spice benches/quaddet.sp --corner $(CORNER) --dir $(BIASDET_DIR)/quaddet-$(CORNER) > /dev/null
	cat $(BIASDET_DIR)/quaddet-$(CORNER)/quaddet_results.txt

quaddet_seq:
	$(PYTHON) -m bqs.spice benches/quaddet_seq.sp --corner $(CORNER) --dir $(BIASDET_DIR)/quaddet_seq-$(CORNER) > /dev/null
	cat $(BIASDET_DIR)/quaddet_seq-$(CORNER)/quaddet_seq_results.txt
