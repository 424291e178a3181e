# REFBUF, PFD, CHARGEPUMP, LOOPFILTER
PUMP_RUN = build/pump
PUMP_BENCHES = refbuf pfd chargepump_dc pump_lead loopfilter
PUMP_CASE = $(CORNER)$(if $(TEMP),-$(TEMP)C)$(if $(SUPPLY),-$(SUPPLY)V)

.PHONY: pump pfd_crossings $(PUMP_BENCHES)

pump: $(PUMP_BENCHES)

# at a corner, or with its temperature and supply overridden
PUMP_AT = --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(SUPPLY),--vdd $(SUPPLY))

refbuf pump_lead loopfilter:
	$(PYTHON) -m bqs.spice benches/$@.sp $(PUMP_AT) --dir $(PUMP_RUN)/$@-$(PUMP_CASE) > /dev/null
	$(PYTHON) -m bqs.pump $@ $(PUMP_RUN)/$@-$(PUMP_CASE)

# widths, dead zone and enable, then the cases behind refbuf (rest, release, stopped reference)
pfd:
	$(PYTHON) -m bqs.spice benches/pfd.sp $(PUMP_AT) --dir $(PUMP_RUN)/pfd-$(PUMP_CASE) > /dev/null
	$(PYTHON) -m bqs.spice benches/pfd_cases.sp $(PUMP_AT) --dir $(PUMP_RUN)/pfd_cases-$(PUMP_CASE) > /dev/null
	$(PYTHON) -m bqs.pump pfd $(PUMP_RUN)/pfd-$(PUMP_CASE) --cases $(PUMP_RUN)/pfd_cases-$(PUMP_CASE)

pfd_crossings:
	$(MAKE) pfd CORNER=ss TEMP=-40
	$(MAKE) pfd CORNER=ff TEMP=125 SUPPLY=1.14

chargepump_dc:
	$(PYTHON) -m bqs.spice benches/$@.sp --corner $(CORNER) --dir $(PUMP_RUN)/$@-$(CORNER) > /dev/null
	$(PYTHON) -m bqs.pump $@ $(PUMP_RUN)/$@-$(CORNER) --csv doc/chargepump_dc_$(CORNER).csv \
		--codes-csv doc/icp_code_$(CORNER).csv --target "$@ CORNER=$(CORNER)"
