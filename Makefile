#------------------------------------------------------------------------------
# Makefile   ALKIF views, neuron run and tests
#------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

CELLS    := synapse input_select membrane comparator oneshot trim_dac bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

XSCHEM   := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist
all: netlist

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
