OUTSIDE := build/outside
OUTSIDE_DOC := doc/outside_runs.rst
OUTSIDE_JOBS ?= 2
RECORD = $(PYTHON) bench/outside/record.py --doc $(OUTSIDE_DOC) --revision $$revision
SIM = signoff sim -j $(OUTSIDE_JOBS)
# the record of earlier targets does not make a revision dirty
REVISION = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)$(OUTSIDE_DOC)' || echo -dirty)

CROSSINGS := ss_cold_hv ff_hot_lv ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := core drive det digif pdown
PROJECT_CORNERS := tt,ss_hot,ss_cold,ff_cold
SWEEP_CODES := $(shell seq 0 15)
SWEEP_CORNERS := ss_hot ff_cold
comma := ,
space := $(empty) $(empty)

.PHONY: outside outside-crossings outside-sweep outside-late outside-reltol outside-mismatch \
	outside-mismatch-det outside-mismatch-top

# the top bench's mismatch run is the longest, so it comes last
outside: outside-crossings outside-sweep outside-late outside-reltol outside-mismatch

# every target records its runs, misses included, and then fails if a run failed or missed a row
outside-crossings: all
	revision="$(REVISION)"; status=0; \
	for corner in $(CROSSINGS); do \
		$(SIM) --samples 0 --corner $$corner --out $(OUTSIDE)/crossings/$$corner \
			bench/outside/crossings.toml $(CROSSING_BENCHES) || status=1; \
	done; \
	$(RECORD) --section crossings --target $@ corners \
		$(foreach corner,$(CROSSINGS),$(corner)=$(OUTSIDE)/crossings/$(corner)/spec/table.md) || status=1; \
	exit $$status

# one invocation for each corner and code, because a run that fails voids every value of
# its invocation, two at a time
outside-sweep: all
	mkdir -p $(OUTSIDE)/sweep
	revision="$(REVISION)"; status=0; \
	for code in $(SWEEP_CODES); do \
		runs=""; \
		for corner in $(SWEEP_CORNERS); do \
			signoff sim --schematic -j 1 --samples 0 --corner $$corner --at code=$$code \
				--out $(OUTSIDE)/sweep/$${corner}_$$code bench/outside/sweep.toml core \
				> $(OUTSIDE)/sweep/$${corner}_$$code.log 2>&1 & runs="$$runs $$!"; \
		done; \
		for run in $$runs; do wait $$run || status=1; done; \
		cat $(foreach corner,$(SWEEP_CORNERS),$(OUTSIDE)/sweep/$(corner)_$$code.log); \
	done; \
	$(RECORD) --section sweep --target $@ sweep --corners $(subst $(space),$(comma),$(SWEEP_CORNERS)) \
		--codes $(subst $(space),$(comma),$(SWEEP_CODES)) \
		$(foreach corner,$(SWEEP_CORNERS),$(foreach code,$(SWEEP_CODES),\
			$(OUTSIDE)/sweep/$(corner)_$(code)/spec/values.csv)) || status=1; \
	exit $$status

# start 1 us after pd falls against start with it, both at ss_cold, one run each at a time
outside-late: all
	$(PYTHON) bench/outside/derive.py late --corner ss_cold --delay 1u --deck $(OUTSIDE)/late/top.sp \
		--out $(OUTSIDE)/late/late.toml
	signoff validate $(OUTSIDE)/late/late.toml
	revision="$(REVISION)"; status=0; \
	signoff sim --schematic -j 1 --samples 0 --corner ss_cold --out $(OUTSIDE)/late/prompt \
		$(OUTSIDE)/late/late.toml top > $(OUTSIDE)/late/prompt.log 2>&1 & prompt=$$!; \
	signoff sim --schematic -j 1 --samples 0 --corner ss_cold_late --out $(OUTSIDE)/late/late \
		$(OUTSIDE)/late/late.toml top_late > $(OUTSIDE)/late/late.log 2>&1 & late=$$!; \
	wait $$prompt || status=1; wait $$late || status=1; \
	cat $(OUTSIDE)/late/prompt.log $(OUTSIDE)/late/late.log; \
	$(RECORD) --section late --target $@ compare --values $(OUTSIDE)/late/prompt/spec/values.csv \
		--values $(OUTSIDE)/late/late/spec/values.csv --single prompt_code late_code || status=1; \
	exit $$status

outside-reltol: all
	$(PYTHON) bench/outside/derive.py reltol --old 3e-3 --new 1e-4 \
		--deck $(OUTSIDE)/reltol/top_fine.sp --out $(OUTSIDE)/reltol/reltol.toml
	signoff validate $(OUTSIDE)/reltol/reltol.toml
	revision="$(REVISION)"; status=0; \
	$(SIM) --samples 0 --corner $(PROJECT_CORNERS) --out $(OUTSIDE)/reltol/run \
		$(OUTSIDE)/reltol/reltol.toml top top_fine || status=1; \
	$(RECORD) --section reltol --target $@ compare --values $(OUTSIDE)/reltol/run/spec/values.csv \
		coarse_code fine_code || status=1; \
	exit $$status

outside-mismatch: outside-mismatch-det outside-mismatch-top

outside-mismatch-det: all
	revision="$(REVISION)"; status=0; \
	$(SIM) --samples 16 --corner ff_cold --out $(OUTSIDE)/mismatch/det bench/outside/mismatch.toml det \
		|| status=1; \
	$(RECORD) --section mismatch-det --target $@ samples $(OUTSIDE)/mismatch/det/spec/values.csv \
		$(OUTSIDE)/mismatch/det/spec/table.md || status=1; \
	exit $$status

outside-mismatch-top: all
	revision="$(REVISION)"; status=0; \
	$(SIM) --samples 16 --corner ff_cold --out $(OUTSIDE)/mismatch/top bench/outside/mismatch.toml top \
		|| status=1; \
	$(RECORD) --section mismatch-top --target $@ samples $(OUTSIDE)/mismatch/top/spec/values.csv \
		$(OUTSIDE)/mismatch/top/spec/table.md || status=1; \
	exit $$status
