SHELL := /bin/bash
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
SYMBOLS := $(wildcard xschem/*.sym)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist check tools

all: netlist

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "error: no sky130A under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@for t in xschem ngspice tclsh signoff; do \
	  command -v $$t >/dev/null || { echo "error: $$t is not on PATH"; exit 1; }; done

netlist: tools $(NETLISTS)

# xschem exits 0 on some failures, so an empty netlist is caught here too
# a parent netlist carries its children, so every netlist follows every schematic
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(SYMBOLS)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/xschem -N $*.spice $<
	@grep -q "subckt $*" $@ || { echo "error: no netlist of $* in $@"; rm -f $@; exit 1; }

check: netlist
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done
