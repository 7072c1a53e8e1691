PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))
MERGED := $(addprefix build/merged/,$(addsuffix .spice,$(DRAWN)))

.PHONY: all deps netlist gds layout layout-plots test top sizing model-check flow clean

all: netlist rtl layout

include rtl/rtl.mk
include model/stage.mk
include bench/det.mk
include bench/bias.mk
include bench/outside.mk
include bench/model.mk
include doc/datasheet.mk
include bench/ladder/ladder.mk

netlist: $(NETLISTS)

# xschem leaves the top level commented out, so the subckt lines are restored here
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build/netlist/raw -N $*.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/netlist/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@

# pa_core's schematic holds its leaves, for lvs and the merge
build/netlist/pa_core.spice: spice/pa_core.sp build/netlist/drv_last.spice build/netlist/pa_switch.spice \
		build/netlist/pa_bank.spice
	cat $^ > $@

# pa_core places the leaves as built
build/layout/pa_core.gds: build/layout/drv_last.gds build/layout/pa_switch.gds build/layout/pa_bank.gds

# kept for the record of what the merge started from
.SECONDARY: $(addprefix build/extracted/,$(addsuffix .spice,$(DRAWN)))

gds: $(LAYOUTS)

layout: $(LAYOUTS) $(MERGED) $(foreach cell,drv_last pa_switch pa_bank,build/copies/$(cell)_copy.spice)

# the benches' spare switch and bank: pa_core's flat extraction holds no leaf cells, so the
# drawn leaves are copied under names of their own
build/copies/%_copy.spice: build/merged/%.spice
	@mkdir -p build/copies
	sed -e 's/^\.subckt $* /.subckt $*_copy /' -e 's/^\.ends.*/.ends $*_copy/' $< > $@

# magic exits 0 after a failed command, so the log is kept and the file checked
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@ || { cat build/layout/$*.log; exit 1; }

# the block's own configuration names the merged view, so the extraction runs on a copy without it
build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml
	@mkdir -p build/extracted
	sed '/^extracted *=/d' signoff/$*.toml > build/extracted/$*.toml
	signoff extract build/extracted/$*.toml $*

# the simulated view of a drawn block: Magic's extraction with each transistor's fingers as
# one instance, as in the schematic
build/merged/%.spice: build/extracted/%.spice build/netlist/%.spice layout/merge_fingers.py
	@mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice build/netlist/$*.spice $@

# the committed pictures of the drawn blocks
layout-plots: $(LAYOUTS)
	for cell in $(DRAWN); do \
		$(PYTHON) layout/render.py build/layout/$$cell.gds doc/$$cell.png --height 300 || exit 1; \
	done

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps all
	bash tests/run_cal_test.sh
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

top: deps all
	signoff sim signoff/renvar.toml top --corner tt --samples 0

sizing: deps
	cd model && OMP_NUM_THREADS=1 $(PYTHON) sizing.py

# the model and the core bench at the committed values
model-check: deps all
	cd model && OMP_NUM_THREADS=1 $(PYTHON) sizing.py --committed
	signoff sim signoff/renvar.toml core --corner tt --schematic

# renvar_cal through the stock OpenROAD flow, timed at both library corners
flow:
	sh flow/run_flow.sh

clean:
	rm -rf build
