# BIAS AND QUADRATURE DETECTOR BENCHES
.PHONY: bias bias_crossings quaddet quaddet_seq

BIASDET_DIR := build/biasdet

# At a corner, or with its temperature, supply or passives overridden as for mmd_count
bias:
	$(PYTHON) -m bqs.spice benches/bias.sp --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(SUPPLY),--vdd $(SUPPLY)) \
		$(if $(PASSIVES),--passives $(PASSIVES)) --dir $(BIASDET_DIR)/bias-$(CROSSING) > /dev/null
	cat $(BIASDET_DIR)/bias-$(CROSSING)/bias_results.txt

bias_crossings:
	$(MAKE) bias CORNER=ss TEMP=-40 SUPPLY=1.14
	$(MAKE) bias CORNER=ff TEMP=125 SUPPLY=1.14
	$(MAKE) bias CORNER=ss TEMP=-40 SUPPLY=1.14 PASSIVES=bcs
	$(MAKE) bias CORNER=ff TEMP=125 SUPPLY=1.14 PASSIVES=wcs

quaddet:
	$(PYTHON) -m bqs.spice benches/quaddet.sp --corner $(CORNER) --dir $(BIASDET_DIR)/quaddet-$(CORNER) > /dev/null
	cat $(BIASDET_DIR)/quaddet-$(CORNER)/quaddet_results.txt

quaddet_seq:
	$(PYTHON) -m bqs.spice benches/quaddet_seq.sp --corner $(CORNER) --dir $(BIASDET_DIR)/quaddet_seq-$(CORNER) > /dev/null
	cat $(BIASDET_DIR)/quaddet_seq-$(CORNER)/quaddet_seq_results.txt
