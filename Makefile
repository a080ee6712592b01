SHELL := /bin/bash
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
SYMBOLS := $(wildcard xschem/*.sym)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
# four runs at once: a whole-macro deck holds about 4.0 GB once ngspice has expanded the kit's
# models for each device, so four hold 16 GB of the machine's 24 GB (see the design notes)
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EXTRACTION := $(shell tclsh scripts/common.tcl extraction)

.PHONY: all tools generate netlist layout extract plots figures macro trim-sweep strobe-search test check clean

all: netlist layout macro

tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no sky130A xschemrc under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "error: no OpenROAD flow under FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	@for tool in xschem ngspice tclsh magic netgen klayout signoff iverilog vvp yosys openroad openvaf; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

# the generated schematics, levels and benches come again from their scripts
generate: tools
	tclsh xschem/puca_ctrl.tcl
	tclsh xschem/puca_decoder.tcl
	tclsh scripts/gen_ref.tcl
	tclsh scripts/gen_netlists.tcl spice
	tclsh scripts/gen_benches.tcl
	tclsh scripts/column.tcl

# the oxide measure: its Verilog-A elements, and the instances and saves of each bench that carries it,
# typed out from the netlists of that bench (the macro's in extract, once the array is extracted)
netlist: tools generate $(NETLISTS)
	@mkdir -p build/oxide
	openvaf benches/include/oxide.va -o build/oxide/oxide.osdi > build/oxide/openvaf.log 2>&1 \
	  || { cat build/oxide/openvaf.log; exit 1; }
	tclsh scripts/oxide.tcl measure benches/periphery.spice build/oxide/periphery

# a parent netlist carries its children, so every netlist follows every schematic
build/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(SYMBOLS)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	  -o build/xschem -N $*.spice $<
	@grep -q "subckt $*" $@ || { echo "error: no netlist of $* in $@"; rm -f $@; exit 1; }

# the drawn array: GDS and .mag files in build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: tools
	@mkdir -p build/layout
	@rm -f build/layout/puca_array.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/puca_array.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/puca_array.gds || { echo "error: no build/layout/puca_array.gds"; exit 1; }

# Magic's extraction of the drawn array, then the netlist that the benches simulate: its fingers merged
# into devices of nf fingers and every coupling capacitor grounded at both ends (see the design notes)
extract: netlist layout
	signoff extract -D array_extraction= --to build/magic --out build/magic/log signoff/puca_array.toml puca_array
	@mkdir -p build/extracted
	tclsh scripts/reduce_extraction.tcl build/magic/puca_array.spice $(EXTRACTION) VSS
	tclsh scripts/oxide.tcl measure benches/macro.spice build/oxide/macro

# the committed pictures of the tile and the array, drawn by KLayout with the PDK's layer colours
PYTHON_EXE ?= python3
plots: layout
	$(PYTHON_EXE) -c 'import klayout.lay as lay; \
	  [(v := lay.LayoutView(), v.set_config("background-color", "#ffffff"), v.set_config("grid-visible", "false"), \
	    v.load_layout("build/layout/puca_array.gds", "$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp", True), \
	    c := v.cellview(0).layout().cell(cell), v.select_cell(c.cell_index(), 0), v.max_hier(), v.zoom_fit(), \
	    v.save_image("doc/" + cell + ".png", width, int(width * c.dbbox().height() / c.dbbox().width()))) \
	   for cell, width in (("puca_tile", 600), ("puca_array", 800))]'

# the datasheet's electrical tables and curves, from the sign-off runs of the last make check
RUN_LABEL ?= the last make check
figures:
	tclsh scripts/electrical_table.tcl "$(RUN_LABEL)" doc/datasheet.md README.md
	tclsh scripts/plots.tcl build/signoff/puca doc/trim_sweep.md doc

macro: netlist extract
	signoff sim signoff/puca.toml macro --corner tt --out build/signoff/macro
	@grep -h "^wrote row\|^read row" build/signoff/macro/spec/macro/tt/run.log

# the trim window against supply and temperature at every corner, from the model (about 25
# model bench runs); the record is committed
trim-sweep: netlist
	tclsh scripts/trim_sweep.tcl build/sweep doc/trim_sweep.md

# the earliest strobe that reads both cases of read_access at ss, as information on the margin of t_SAE
strobe-search: netlist extract
	tclsh scripts/strobe_search.tcl build/strobe

test: netlist
	tclsh tests/test_trim_window.tcl
	tclsh tests/test_ci_times.tcl
	tclsh tests/test_reduce_extraction.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_standby.tcl
	tclsh tests/test_oxide.tcl
	tclsh tests/test_decks.tcl
	tclsh tests/test_reads.tcl
	tclsh tests/test_strobe.tcl

check: netlist layout extract
	@test -n "$(CONFIGS)" || { echo "error: no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || exit 1; done

clean:
	rm -rf build
