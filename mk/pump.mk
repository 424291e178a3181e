# REFBUF, PFD, CHARGEPUMP, LOOPFILTER
PUMP_RUN = build/pump
PUMP_BENCHES = refbuf pfd chargepump_dc pump_lead loopfilter

.PHONY: pump $(PUMP_BENCHES)

pump: $(PUMP_BENCHES)

refbuf pfd pump_lead loopfilter:
	$(PYTHON) -m bqs.spice benches/$@.sp --corner $(CORNER) --dir $(PUMP_RUN)/$@-$(CORNER) > /dev/null
	$(PYTHON) -m bqs.pump $@ $(PUMP_RUN)/$@-$(CORNER)

chargepump_dc:
	$(PYTHON) -m bqs.spice benches/$@.sp --corner $(CORNER) --dir $(PUMP_RUN)/$@-$(CORNER) > /dev/null
	$(PYTHON) -m bqs.pump $@ $(PUMP_RUN)/$@-$(CORNER) --csv doc/chargepump_dc_$(CORNER).csv \
		--codes-csv doc/icp_code_$(CORNER).csv --target "$@ CORNER=$(CORNER)"
