DATASHEET := build/datasheet
DATASHEET_JOBS ?= 3
DATASHEET_SIM = signoff sim signoff/renvar.toml --samples 0 --corner tt
CIRCUIT := xschem spice layout bench rtl signoff
# the last commit that changed the circuit, its benches or their configuration
CIRCUIT_REVISION = $$(git log -1 --format=%h -- $(CIRCUIT))$$(git diff --quiet HEAD -- $(CIRCUIT) || echo -dirty)
MODEL_RECORDS := model/records/model_sweep.csv model/records/transistor_sweep.csv
DATASHEET_VALUES := $(foreach name,renvar pa_core pa_switch pa_bank drv_last,build/signoff/$(name)/spec/values.csv)

.PHONY: datasheet-runs datasheet-record datasheet-plots datasheet-sweep-plot datasheet-tables

# signoff sim exits 1 where a row bounded at nominal supply misses at 1.32 V, so its status is
# not used; record_runs.py and the plots fail on any run that left no figures or waveforms
datasheet-runs: all
	mkdir -p $(DATASHEET)
	echo "$(CIRCUIT_REVISION)" > $(DATASHEET)/revision
	$(DATASHEET_SIM) -j $(DATASHEET_JOBS) --at vdd=1.08,1.2,1.32 --out $(DATASHEET)/vdd top \
		> $(DATASHEET)/vdd.log 2>&1; cat $(DATASHEET)/vdd.log
	code=$$(sed -n 's/^cal_code = //p' $(DATASHEET)/vdd/spec/top/tt_vdd_1.2/post.log); \
	test -n "$$code" || { echo "the top bench at tt gave no calibrated code"; exit 1; }; \
	$(DATASHEET_SIM) -j 1 --at code=$$code --out $(DATASHEET)/core core > $(DATASHEET)/core.log 2>&1 & \
	$(DATASHEET_SIM) -j 2 --at temp=-40,85 --out $(DATASHEET)/temp top > $(DATASHEET)/temp.log 2>&1; \
	wait; cat $(DATASHEET)/core.log $(DATASHEET)/temp.log
	$(MAKE) datasheet-record

datasheet-record:
	mkdir -p doc/records
	revision=$$(cat $(DATASHEET)/revision); \
	$(PYTHON) doc/record_runs.py write $(DATASHEET)/vdd $(DATASHEET)/temp \
		--expect 1.08,27 --expect 1.2,27 --expect 1.32,27 --expect 1.2,-40 --expect 1.2,85 \
		--revision $$revision --output doc/records/vdd_temp.csv \
		--comment "make datasheet-runs at revision $$revision: top bench at tt over supply and temperature"

datasheet-plots: deps
	$(PYTHON) doc/plot_datasheet.py diagram --output doc/datasheet_diagram.png
	$(PYTHON) doc/plot_datasheet.py supply doc/records/vdd_temp.csv --output doc/datasheet_supply.png
	folders="$(wildcard $(DATASHEET)/core/spec/core/tt_code_*)"; \
	test $$(echo $$folders | wc -w) -eq 1 || { echo "expected one core run in $(DATASHEET)/core"; exit 1; }; \
	code=$$(basename $$folders | sed 's/^tt_code_//; s/\.0$$//'); \
	$(PYTHON) doc/plot_datasheet.py waveform $$folders --code $$code --revision $$(cat $(DATASHEET)/revision) \
		--output doc/datasheet_waveform.png

# the model's code sweep with the transistors' points
datasheet-sweep-plot: deps
	$(PYTHON) doc/plot_datasheet.py sweep $(MODEL_RECORDS) --output doc/datasheet_sweep.png

# the tables of doc/datasheet.rst, from the last signoff run of every configuration
datasheet-tables:
	for table in electrical mismatch power; do \
		$(PYTHON) doc/datasheet_table.py --table $$table $(DATASHEET_VALUES) || exit 1; echo; \
	done
	$(PYTHON) doc/record_runs.py table doc/records/vdd_temp.csv
