#------------------------------------------------------------------------------
# Makefile   ALKIF views, neuron run and tests
#------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

PYTHON   ?= python3
CELLS    := synapse input_select membrane comparator oneshot trim_dac bias leak
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/alkif.toml
CONFIGS  := signoff/alkif.toml signoff/synapse.toml signoff/membrane.toml signoff/comparator.toml

XSCHEM   := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all views netlist layout layout-picture neuron test unit signoff crossings step flow clean

#------------------------------------------------------------------------------
# Views and the neuron at typical
#------------------------------------------------------------------------------

all: views neuron

views: netlist cosim

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

#------------------------------------------------------------------------------
# Drawn core
#------------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_CELLS ?= synapse membrane comparator

layout:
	@mkdir -p build/layout
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds)
	cd build/layout && CELLS="$(LAYOUT_CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null
	@for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || { echo "no layout written for $$cell"; exit 1; }; done

# doc/core_layout.png, committed
layout-picture: layout
	$${PYTHON_EXE:?PYTHON_EXE names the Python with the klayout module} scripts/core_layout.py doc/core_layout.png

neuron: views
	signoff sim $(CONFIG) transfer --corner tt | grep -E 'transfer tt|rate_'

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole, and a failed one fails the target after the
# rest have run.
signoff: views layout
	@failed=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config || failed="$$failed $$config"; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

#------------------------------------------------------------------------------
# Corner crossings, outside CI
#------------------------------------------------------------------------------

# Every block's bench by default; CROSS_BENCHES takes BENCH or CONFIG:BENCH
CROSS_BENCHES ?=
CROSS_JOBS    ?= 2

crossings: views
	$(PYTHON) scripts/crossings.py $(CROSS_BENCHES) --jobs $(CROSS_JOBS)

#------------------------------------------------------------------------------
# Calibration logic through the stock OpenROAD flow, run folder build/flow
#------------------------------------------------------------------------------

flow:
	bash flow/run.sh

#------------------------------------------------------------------------------
# Pixel step response, outside CI
#------------------------------------------------------------------------------

STEP_CORNER ?= tt

step: views layout
	signoff sim benches/step.toml step --corner $(STEP_CORNER) --out build/step/$(STEP_CORNER)

clean:
	rm -rf build

include rtl/rtl.mk
