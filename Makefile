PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all deps netlist test top sizing model-check clean

all: netlist rtl

include rtl/rtl.mk
include model/stage.mk
include bench/det.mk
include bench/outside.mk

netlist: $(NETLISTS)

# xschem leaves the top level commented out, so the subckt lines are restored here
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(CURDIR)/build/netlist/raw -N $*.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/netlist/raw/$*.spice > $@
	grep -q '^\.subckt $* ' $@

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps all
	bash tests/run_cal_test.sh
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

top: deps all
	signoff sim signoff/renvar.toml top --corner tt --schematic

sizing: deps
	cd model && OMP_NUM_THREADS=1 $(PYTHON) sizing.py

# committed values of spice/outnet.sp and xschem/pa_bank.sch
model-check: deps all
	cd model && OMP_NUM_THREADS=1 $(PYTHON) sizing.py --values 3.7 0.58 4.3 4.9 73 144
	signoff sim signoff/renvar.toml core --corner tt --schematic

clean:
	rm -rf build
