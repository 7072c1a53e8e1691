DET_CORNERS := tt ss_hot ss_cold ff_cold
FAULT_COPY := build/fault_ladder

.PHONY: det det-corners detnoise det-fault

det: netlist
	signoff sim signoff/renvar.toml det --corner tt --schematic

# two corners at a time, each in its own folder
det-corners: netlist
	signoff sim signoff/renvar.toml det --corner tt --schematic --out build/signoff/det_tt & \
	signoff sim signoff/renvar.toml det --corner ss_hot --schematic --out build/signoff/det_ss_hot; \
	wait
	signoff sim signoff/renvar.toml det --corner ss_cold --schematic --out build/signoff/det_ss_cold & \
	signoff sim signoff/renvar.toml det --corner ff_cold --schematic --out build/signoff/det_ff_cold; \
	wait

detnoise: netlist
	for corner in $(DET_CORNERS); do \
		signoff sim signoff/renvar.toml detnoise --corner $$corner --schematic \
			--out build/signoff/detnoise_$$corner || exit 1; \
	done

# the planted header short on a copy of the tracked files; pd_current must be missed
det-fault:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/ladder_header_short.patch
	$(MAKE) -C $(FAULT_COPY) netlist
	cd $(FAULT_COPY) && signoff sim signoff/renvar.toml pdown --corner ff_cold --schematic \
		| tee pdown.log
	grep -q 'row pd_current, missed' $(FAULT_COPY)/pdown.log
