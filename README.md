# PUCA

PUCA is a 256-bit always-on retention SRAM hard macro for SKY130, 16 rows of one 16-bit word, that keeps a
power-management chip's settings while the rest of the chip sleeps. It is built on the 12-transistor
ultra-low-leakage cell of De Vos, Bol and Flandre ("12-transistor ultra-low-leakage SRAM cell", Section 2),
with wordlines resting at VNEG (-0.2 V), a separate two-device read port and a trimmed reference for its
StrongARM sense latches.

```
 SLEEP CLK CE WE A[3:0] D[15:0]                         SAE    CODE[4:0]
   |    |  |  |    |       |                             |         |
 +-v----v--v--v----v-------v--+  stren              +----|---------v---+
 | puca_ctrl: input latches,  |-------------------->| puca_ref: string,|
 | phases, sleep, WEN release |                     | selector, decap  |
 +---+----------+--------+----+                     +----|-------+-----+
     | al, rd/wr| dl, wen| pre_b, clamp                  |       | vref
 +---v--------+ +v-------v----+  |                       |       |
 |puca_decoder| | puca_wrdrv  |  |                       |       |
 |  x1        | |  x16        |  |                       |       |
 +---+--------+ +-+-----------+  |                       |       |
     | rsb, wsb   | wbl, wblb    |                       |       |
 +---v--------+ +-v-----------------------+              |       |
 |puca_wldrv  |-| puca_array 16 x 16      |              |       |
 |  x32       | | (puca_bitcell)          |              |       |
 +------------+ +-+-----------------------+              |       |
                  | rbl x16                              |       |
                +-v--------------------------------------v-------v-+
                | puca_sense x16: precharge, clamp, StrongARM,      |
                | output latch                                      |
                +-+-------------------------------------------------+
                  v Q[15:0]
```

## Results

The table is written by `scripts/electrical_table.tcl` (`make figures`) from the sign-off runs of CI
named in its first line, worst over the corners, conditions and samples of each row; the datasheet
(`doc/datasheet.md`) gives every row at every corner. The whole-macro benches simulate the drawn array as
extracted with the periphery as schematics, the model row compares the real-number model with a
transistor read of the critical column, and every other circuit figure comes from the schematic. A row
marked pending stands in `signoff/pending` with its reason; a stretch row gates nothing.

<!-- begin results table -->
<!-- written by scripts/electrical_table.tcl from the sign-off runs of CI on a clean clone of commit 6d83519, 2026-12-25; do not edit -->
| Row | Limit | Worst | Corner | Source | State |
|---|---|---|---|---|---|
| array_standby | at most 20 nA | 10.88 nA | ff | extracted array | met |
| trim_window | at least 6 codes | 22 codes | ss | schematic | met |
| post_trim_ends | at most 0 bits | 0 bits | every corner | schematic | met |
| post_trim_mismatch | at most 0 bits | 0 bits | tt | schematic | met |
| read_access | at most 5 ns | 3.465 ns | ss | extracted array | met |
| hold_margin | at least 300 mV | 429.7 mV | tt | schematic | met |
| write_margin | at least 400 mV | 671.8 mV | ss | schematic | met |
| supply_current | at most 100 uA | 37.93 uA | tt | extracted array | met |
| function_typical | at most 0 bits | 0 bits | tt | extracted array | met |
| function | at most 0 bits | 0 bits | every corner | extracted array | met |
| model_access | at most 15 % | 8.698 % | sf | model and schematic | met |
| controller_bench | at most 0 checks | 0 checks | tt | RTL in Icarus | met |
| controller_reset | at most 0 bits | 0 bits | tt | RTL in Icarus | met |
| controller_setup | at least 0 ns | 74.37 ns | tt | routed layout | met |
| controller_hold | at least 0 ns | 0.175 ns | tt | routed layout | met |
| controller_routing | at most 0 violations | 0 violations | tt | routed layout | met |
| standby_typical | at most 1 nA | 0.08922 nA | tt | extracted array | met (stretch) |
| retention_1v2 | at most 0 bits | 0 bits | tt | schematic | met (stretch) |
| stored_one | at least 0.9 VDDA | 0.9259 VDDA | sf | schematic | met |
| stored_zero | at most 0.1 VDDA | 0.06472 VDDA | sf | schematic | met |
| stored_levels_settled | at most 5 mV | 0.1227 mV | sf | schematic | met |
| stored_levels_gmin | at most 5 mV | 0.24 mV | sf | schematic | met |
| cell_kept_hot | at most 0 cells | 0 cells | every corner | schematic | met |
| cell_kept_cold | at most 0 cells | 0 cells | every corner | schematic | met |
| write_disturb | at most 0 cells | 0 cells | every corner | schematic | met |
| unselected_wordlines | at most 0 mV | -173 mV | ff | extracted array | met |
| late_inputs_and_sleep | at most 0 bits | 0 bits | every corner | schematic | met |
| late_inputs_and_sleep_cells | at most 0 bits | 0 bits | every corner | schematic | met |
| oxide_peak | at most 1.98 V | 2.178 V | sf | schematic | missed, pending |
| oxide_step | at most 2 mV | 48.87 mV | ff | schematic | missed, pending |
| code_settle | at most 2000 ns | 288.5 ns | ss | schematic | met |
| vref_nominal | -0.5 to 0.5 codes | 0.2871 codes | ss | schematic | met |
| trim_holes | at most 0 codes | 0 codes | every corner | schematic | met |
| trim_code_nominal | exactly 0 codes | 0 codes | tt | schematic | met |
| trim_margin | at least 2 codes | 12.96 codes | ss | schematic | met |
| retention_long | at most 0 bits | 0 bits | every corner | schematic | met |
| write_margin_typical | at least 400 mV | 867.3 mV | tt | schematic | met |
| standby_settled | at most 1 % | 0.04196 % | tt | extracted array | met |
| standby_cells_kept | at most 0 cells | 0 cells | every corner | extracted array | met |
| standby_latches | at most 0 latches | 0 latches | every corner | extracted array | met |
| standby_gmin | at most 1 % | 0.09078 % | tt | extracted array | met |
| standby_sleep | at most 40 nA | 7517 nA | ff | extracted array | missed, pending |
| standby_sleep_typical | at most 1 nA | 19.81 nA | tt | extracted array | missed, pending |
| standby_column | at most 2 % | 0.02988 % | ff | extracted array | met |
| oxide_peak_macro | at most 1.98 V | 2.129 V | ff | extracted array | missed, pending |
| retention_settled | at most 5 mV | 0.55 mV | tt | schematic | met |
| retention_1v2_settled | at most 5 mV | 0.01 mV | tt | schematic | met |
| read_access_extracted | at most 5 ns | 3.53 ns | ss | extracted array | within the limit here, pending |
<!-- end results table -->

Both configurations ended SIGNOFF OPEN in that run: every item that failed is in `signoff/pending`
(the oxide rows, the sleep current of the macro and read_access_extracted, whose periphery is not drawn
yet), and the four planted faults were caught. The drawn array has no DRC error in the PDK's KLayout deck
or in Magic's full rules, and its LVS matches the schematic (3,072 devices, 24,211 um2).

CI took 53 minutes of wall time for `make check` on eight cores with four runs at once, against the
specification's aim of 30, and 193.3 CPU-minutes of ngspice with at most 15.5 GB held at once, against a
budget of 150 CPU-minutes and 16.5 GB (`ci_budget` in the pending list). The five whole-macro runs take
78 CPU-minutes, because the PDK's model cards are expanded for each of about 5,100 devices, and the
per-device oxide measure at 1.78 V, 0 and 105 C, the 200 mismatch samples of the critical column at the
macro's 100 ns clock and the trim at five corners take most of the rest; the table of every bench is in
the design notes. On a machine 2.5 times slower per core with two cores, the same run would take about
four hours. The commits after 6d83519 change documents, the generated tables, and three procedures that
were made one (decks and figures unchanged, checked by `make test` and by comparing the decks written).

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into `build/xschem/`, draws the array, extracts it, then runs the whole-macro bench at tt and prints each word written and read |
| `make layout` | draws the bitcell, the 2x2 tile and the 16x16 array with Magic (`layout/puca_array.tcl`), writing GDS and .mag files to `build/layout/` |
| `make extract` | extracts the drawn array with Magic through `signoff extract` and writes the netlist that the benches simulate (`scripts/reduce_extraction.tcl`) to `build/extracted/` |
| `make plots` | draws `doc/puca_tile.png` and `doc/puca_array.png` from the GDS with KLayout (`PYTHON_EXE` names a Python with the klayout module) |
| `make figures` | after `make check`, writes the electrical tables of `doc/datasheet.md` and the results table of this file (`scripts/electrical_table.tcl`) and draws the datasheet's curves (`scripts/plots.tcl`, with ImageMagick) from the sign-off runs in `build/signoff/` and the trim-sweep record |
| `make trim-sweep` | runs the model bench at every corner at 25 C and 1.7 V and at the supply and temperature ends, then the trim controller around each model, and records the windows in `doc/trim_sweep.md` (25 model runs, about 12 minutes with JOBS=3) |
| `make check` | runs `signoff run` on every configuration in `signoff/`: `puca.toml` (kind models, every row of the macro) and `puca_array.toml` (kind analog: DRC, LVS and extraction of the drawn array, read access on it) |
| `make strobe-search` | runs read_access at ss and bisects the strobe for the earliest that reads both of its cases, as information on the margin of t_SAE |
| `make test` | runs the project's own tests (listed in `doc/benches.md`) |

`bash .ci/run` is what CI runs: it installs what is missing, builds everything from source, runs
`make test` and then `make check`, and prints the wall time, CPU time and peak memory of each bench. For
that it puts `.ci/bin/ngspice` first on PATH, a script that runs the installed ngspice unchanged under GNU
time and records each run in its run folder; `scripts/ci_times.tcl` adds them up by bench, bounds the
memory that the runs held at once, and compares both with the budget of 150 CPU-minutes and 16.5 GB.

## Tools

| Tool | Use |
|---|---|
| SKY130 PDK (sky130A under `PDK_ROOT`) | device models, xschem symbols, standard cells |
| xschem | leaf schematics and their netlists |
| Magic | the layout of the array, with the PDK's device generators; DRC and extraction through signoff |
| netgen, KLayout | LVS and the PDK's DRC deck, run by signoff |
| ngspice | every simulation |
| OpenVAF | compiles the Verilog-A elements of the oxide measure (`benches/include/oxide.va`) |
| Icarus Verilog | the model and the trim controller's testbench |
| OpenROAD flow scripts, Yosys, OpenROAD | the trim controller on sky130_fd_sc_hd, through the stock flow under `FLOW_HOME` |
| ImageMagick (`magick`) | turns the SVG curves of `scripts/plots.tcl` into PNG |
| Tcl (tclsh) | generators of regular netlists and benches, the command benches, tests |
| signoff | the project's sign-off: it runs the benches at every corner and sample and holds each figure to the specification |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending`, the last line is `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (puca_halfcell, puca_bitcell, puca_decoder, puca_wldrv, puca_wrdrv, puca_sense, puca_ref, puca_ctrl) and the scripts that type out the regular ones |
| `spice/` | levels above the leaves, typed out by `scripts/gen_netlists.tcl`: puca_array, puca_wires (the wires between the periphery and the drawn array), puca (the top) |
| `layout/` | the Magic Tcl script that draws the array |
| `model/` | the real-number SystemVerilog model (`puca.sv`), its read testbench and the typical parameters written by the model bench (`tt/puca_corner.svh`) |
| `rtl/` | the trim-search controller (`puca_trim.sv`) |
| `flow/` | the OpenROAD flow configuration of the controller |
| `benches/` | ngspice testbenches (`doc/benches.md` says which are typed out and by what); `benches/include/timing.spice` holds every timing constant |
| `scripts/` | the shared facts and helpers (`common.tcl`), generators, the critical column's deck writers (`column.tcl`) and runner (`column_run.tcl`) with its commands (`trim.tcl`: the trim, the mismatch run and the retention at 1.2 V; `model.tcl`: the model bench), the standby command with its column cut (`standby.tcl`, `cut_column.tcl`, `standby_figures.tcl`), the oxide measure (`oxide.tcl`), the m= check (`multiplier.tcl`), the controller's bench and flow commands, the trim sweep, the strobe search, the datasheet's tables and curves, and the CI time summary |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | the datasheet (`datasheet.md`) with its curves, the bench index (`benches.md`), the trim-sweep record, the design review table, design notes and the layout plots (`puca_tile.png`, `puca_array.png`, drawn by `make plots`) |
