#------------------------------------------------------------------------------
# Makefile   ALKIF views, neuron run and tests
#------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

PYTHON   ?= python3
CELLS    := synapse input_select membrane comparator oneshot trim_dac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/alkif.toml

XSCHEM   := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all views netlist layout neuron test unit signoff crossings clean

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

neuron: views
	signoff sim $(CONFIG) transfer --corner tt | grep -E 'transfer tt|rate_'

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

#------------------------------------------------------------------------------
# Corner crossings, outside CI
#------------------------------------------------------------------------------

CROSS_BENCH ?= synapse
CROSS_POST  ?= python3 measure/mirror_error.py

crossings: views
	$(PYTHON) scripts/crossings.py $(CROSS_BENCH) $(if $(CROSS_POST),--post "$(CROSS_POST)")

clean:
	rm -rf build

include rtl/rtl.mk
