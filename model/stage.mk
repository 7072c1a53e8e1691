# recorded runs of the stage, outside CI; each writes a table under model/records

STAGE_CORNERS := tt ss_hot ss_cold ff_cold
STAGE_CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
comma := ,
space := $(subst ,, )
# outside.mk has a SIM of its own, so this one keeps another name
STAGE_SIM := signoff sim signoff/renvar.toml
RECORDS := model/records
COLLECT := $(PYTHON) model/collect_runs.py

.PHONY: crossing-sweep budget-attempts bank-q bank-q-attempts switch-widths drive-attempts network-sweep stage-fit \
	stage-sizing centring

# the core bench at every code and corner: the crossing's spread, the bank's step and the
# fit's data. signoff sim exits 1 when a row misses somewhere in the sweep, so the runs are
# judged by the collection instead, which fails on any run that printed no figure.
crossing-sweep: deps all
	-$(STAGE_SIM) core --corner $(subst $(space),$(comma),$(STAGE_CORNERS)) --schematic --at code=$(STAGE_CODES) \
		-j 3 --out build/sweep/committed
	$(COLLECT) build/sweep/committed --expect 64 --out $(RECORDS)/core_sweep.csv \
		--source "make crossing-sweep at commit $$(git rev-parse --short HEAD): core bench on the schematic, every code at every corner"
	$(PYTHON) model/design.py --out $(RECORDS)/core_sweep_design.json

# unit capacitance and q of the committed bank, every unit on against every unit off
bank-q: deps all
	signoff sim model/bank.toml bank_q --corner ss_hot,tt --schematic -j 1 --out build/bank_q/committed
	$(COLLECT) --bench bank_q build/bank_q/committed --expect 2 --out $(RECORDS)/bank_q.csv \
		--source "make bank-q at commit $$(git rev-parse --short HEAD): bank alone, schematic"

# rival bank units for the unit q, on the schematic
BANK_ATTEMPTS := $(shell $(PYTHON) model/variant.py --list bank_q_)
bank-q-attempts: deps all
	for variant in $(BANK_ATTEMPTS); do \
		$(PYTHON) model/variant.py $$variant || exit 1; \
		(cd build/variants/$$variant && signoff sim model/bank.toml bank_q --corner ss_hot,tt --schematic -j 1 \
			--out $(CURDIR)/build/bank_q/$$variant) || true; \
	done
	$(COLLECT) --bench bank_q $(addprefix build/bank_q/,$(BANK_ATTEMPTS)) --expect 2 \
		--out $(RECORDS)/bank_q_attempts.csv \
		--source "make bank-q-attempts at commit $$(git rev-parse --short HEAD): bank alone, schematic"

# the switch at 1000 um (committed) and 850 um, each with its own Cc and driver, at ss_hot
switch-widths: deps all
	-$(STAGE_SIM) core drive --corner ss_hot --schematic -j 2 --out build/widths/switch_1000um
	$(PYTHON) model/variant.py switch_850um
	-cd build/variants/switch_850um && $(STAGE_SIM) core drive --corner ss_hot --schematic -j 2 \
		--out $(CURDIR)/build/widths/switch_850um
	$(COLLECT) build/widths/switch_1000um build/widths/switch_850um --expect 1 --out $(RECORDS)/switch_widths_core.csv \
		--source "make switch-widths at commit $$(git rev-parse --short HEAD): core bench at ss_hot, code 7, schematic"
	$(COLLECT) --bench drive build/widths/switch_1000um build/widths/switch_850um --expect 1 \
		--out $(RECORDS)/switch_widths_drive.csv --source "make switch-widths at commit $$(git rev-parse --short HEAD): drive bench at ss_hot, code 7, schematic"

# the gate edges at the slow corners: the committed chain, a chain with a third more drive,
# and the 850 um switch with its own chain, one run of each at a time
DRIVE_ATTEMPTS := strong_chain switch_850um
drive-attempts: deps all
	for variant in $(DRIVE_ATTEMPTS); do $(PYTHON) model/variant.py $$variant || exit 1; done
	$(STAGE_SIM) drive --corner ss_hot,ss_cold --schematic -j 1 --out build/attempts/committed > /dev/null & \
	for variant in $(DRIVE_ATTEMPTS); do \
		(cd build/variants/$$variant && $(STAGE_SIM) drive --corner ss_hot,ss_cold --schematic -j 1 \
			--out $(CURDIR)/build/attempts/$$variant > /dev/null) & \
	done; wait
	$(COLLECT) --bench drive $(addprefix build/attempts/,committed $(DRIVE_ATTEMPTS)) --expect 2 \
		--out $(RECORDS)/drive_attempts.csv \
		--source "make drive-attempts at commit $$(git rev-parse --short HEAD): drive bench at ss_hot and ss_cold, schematic"

# the output network around the committed values, at tt and ss_hot
NETWORKS := committed $(shell $(PYTHON) model/variant.py --list network_)
network-sweep: deps all
	-$(STAGE_SIM) core --corner tt,ss_hot --schematic -j 2 --out build/networks/committed
	for variant in $(filter network_%,$(NETWORKS)); do \
		$(PYTHON) model/variant.py $$variant || exit 1; \
		(cd build/variants/$$variant && $(STAGE_SIM) core --corner tt,ss_hot --schematic -j 2 \
			--out $(CURDIR)/build/networks/$$variant) || true; \
	done
	$(COLLECT) $(addprefix build/networks/,$(NETWORKS)) --expect 2 --out $(RECORDS)/network_sweep.csv \
		--source "make network-sweep at commit $$(git rev-parse --short HEAD): core bench at tt and ss_hot, code 7, schematic"

# the model's device figures at each corner, from the recorded crossing sweep
stage-fit: deps
	cd model && OMP_NUM_THREADS=1 $(PYTHON) fit_device.py --sweep records/core_sweep.csv \
		--design records/core_sweep_design.json --out records/device_fit.json

# the model at the committed values, each corner's peak-targeted code beside its code of best pae
stage-sizing: deps
	cd model && { echo "# make stage-sizing at commit $$(git rev-parse --short HEAD), model fitted by make stage-fit"; \
		OMP_NUM_THREADS=1 $(PYTHON) sizing.py --committed; } > records/stage_sizing.txt
	cat $(RECORDS)/stage_sizing.txt

# the bank's centring on the extracted core: the det bench at every corner, one thread each
# and four at a time, then the core bench at the code that the top bench's calibration ends
# at in each corner (signoff sim signoff/renvar.toml top --corner C --samples 0)
CENTRE := build/centre
CENTRE_CODES := tt=7 ss_hot=2 ss_cold=6 ff_cold=12
centring: deps all
	@mkdir -p $(CENTRE)
	for corner in $(STAGE_CORNERS); do \
		$(STAGE_SIM) det -j 1 --samples 0 --corner $$corner --out $(CENTRE)/det_$$corner \
			> $(CENTRE)/det_$$corner.log 2>&1 & \
	done; wait
	$(COLLECT) --bench det $(addprefix $(CENTRE)/det_,$(STAGE_CORNERS)) --expect 1 \
		--out $(RECORDS)/bank_centring_det.csv \
		--source "make centring at commit $$(git rev-parse --short HEAD): det bench, core extracted"
	for entry in $(CENTRE_CODES); do \
		corner=$${entry%%=*}; code=$${entry#*=}; \
		$(STAGE_SIM) core -j 1 --samples 0 --corner $$corner --at code=$$code \
			--out $(CENTRE)/core_$$corner > $(CENTRE)/core_$$corner.log 2>&1 & \
	done; wait
	$(COLLECT) $(addprefix $(CENTRE)/core_,$(STAGE_CORNERS)) --expect 1 --out $(RECORDS)/bank_centring_core.csv \
		--source "make centring at commit $$(git rev-parse --short HEAD): core bench at each corner's calibrated code, core extracted"

# the architecture's budgets that the whole circuit misses (signoff/pending): the top bench at
# the corners where they bind, committed and three variants that keep the drawn core, three
# runs at a time at one thread each
BUDGET_VARIANTS := $(shell $(PYTHON) model/variant.py --list budget_)
BUDGET_CORNERS := tt,ss_hot,ff_cold
budget-attempts: deps all
	@mkdir -p build/budgets
	for variant in $(BUDGET_VARIANTS); do $(PYTHON) model/variant.py $$variant || exit 1; done
	-$(STAGE_SIM) top -j 3 --samples 0 --corner $(BUDGET_CORNERS) --out build/budgets/committed \
		> build/budgets/committed.log 2>&1
	for variant in $(BUDGET_VARIANTS); do \
		(cd build/variants/$$variant && $(STAGE_SIM) top -j 3 --samples 0 --corner $(BUDGET_CORNERS) \
			--out $(CURDIR)/build/budgets/$$variant > $(CURDIR)/build/budgets/$$variant.log 2>&1); \
	done; true
	$(COLLECT) --bench top $(addprefix build/budgets/,committed $(BUDGET_VARIANTS)) --expect 3 \
		--out $(RECORDS)/budget_attempts.csv \
		--source "make budget-attempts at commit $$(git rev-parse --short HEAD): top bench at tt, ss_hot and ff_cold, pa_core extracted"
