SHELL := /bin/bash
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
SYMBOLS := $(wildcard xschem/*.sym)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
# four runs at once: a whole-macro deck holds about 4.0 GB once ngspice has expanded the kit's
# models for each device, so four hold 16 GB of the machine's 24 GB (see the design notes)
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tools generate netlist macro test check clean

all: netlist macro

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no sky130A xschemrc under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@for tool in xschem ngspice tclsh signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

# the generated schematics, levels and benches come again from their scripts
generate: tools
	tclsh xschem/puca_ctrl.tcl
	tclsh xschem/puca_decoder.tcl
	tclsh scripts/gen_ref.tcl
	tclsh scripts/gen_netlists.tcl spice
	tclsh scripts/gen_benches.tcl

netlist: tools generate $(NETLISTS)

# a parent netlist carries its children, so every netlist follows every schematic
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(SYMBOLS)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/xschem -N $*.spice $<
	@grep -q "subckt $*" $@ || { echo "error: no netlist of $* in $@"; rm -f $@; exit 1; }

macro: netlist
	signoff sim signoff/puca.toml macro --corner tt --out build/signoff/macro
	@grep -h "^wrote row\|^read row" build/signoff/macro/spec/macro/tt/run.log

test: tools
	tclsh tests/test_trim_window.tcl
	tclsh tests/test_ci_times.tcl

check: netlist
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

clean:
	rm -rf build
