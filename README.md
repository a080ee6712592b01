# PUCA

PUCA is a 256-bit always-on retention SRAM hard macro for the SKY130 process, organised as 16 rows of one
16-bit word. It keeps the settings of a power-management chip while the rest of the chip sleeps. The array
is built from the 12-transistor ultra-low-leakage cell of De Vos, Bol and Flandre ("12-transistor
ultra-low-leakage SRAM cell", Section 2): two cross-coupled four-transistor ULP inverters, write-only NMOS
access devices on complementary write bitlines, and a two-NMOS read port on a single-ended read bitline.
Every wordline rests at VNEG (-0.2 V). The macro runs from 1.62 to 1.78 V at 0 to 105 C on nfet_01v8 and
pfet_01v8 only.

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

The table gives each row as measured by the sign-off run of CI (`bash .ci/run` on a clean clone of commit
97c56d4, 2026-12-25, signoff 1.6c, reports in `build/signoff/puca/` and `build/signoff/puca_array/`), worst
over the corners and samples of the row. The whole-macro benches (function, standby, supply current, read
access, unselected wordlines, oxide of the whole macro) simulate the drawn array as extracted, with the
periphery as schematics; the model row compares the real-number model with a transistor read of the
critical column on the schematic cell; every other circuit figure comes from the schematic. Every figure
at every corner is in the electrical table of `doc/datasheet.md`.

| Row | Limit | Figure, worst case | Where | Source | State |
|---|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | tt | extracted array | met |
| function | 0 bits | 0 bits | every corner | extracted array | met |
| array_standby | at most 20 nA | 10.87 nA (model: 10.76 nA) | ff, 1.78 V, 105 C | extracted array; model | met |
| supply_current | at most 100 uA | 38.2 uA | tt, 1.7 V, 25 C | extracted array | met |
| read_access | at most 5 ns | 3.43 ns | ss, 1.62 V, 0 C | extracted array | met |
| read_access_extracted | at most 5 ns | 3.42 ns | ss, 1.62 V, 0 C | extracted array | pending (tool: judged only once the periphery is drawn) |
| model_access | at most 15 % | 2.64 % (model 3.49 ns, transistors 3.58 ns) | ss | model against schematic | met |
| trim_window | at least 6 codes | 16 codes | sf, 25 C, 1.7 V | schematic | met |
| post_trim_ends | 0 bits | 0 bits | every corner | schematic | met |
| post_trim_mismatch | 0 bits | 0 bits | tt, 200 samples | schematic | met |
| hold_margin | at least 300 mV | 429.7 mV | tt, 1.62 V, 0 C, sample 137 | schematic | met |
| write_margin | at least 400 mV | 671.8 mV | ss, 1.62 V, 105 C | schematic | met |
| controller_bench | 0 checks | 0 | Icarus, 8 cases | RTL around the model | met |
| controller_reset | 0 bits | 0 | Icarus | RTL around the model | met |
| controller_setup | at least 0 ns | 74.37 ns | slow corner, 5 % derate | routed layout | met |
| controller_hold | at least 0 ns | 0.175 ns | fast corner, 5 % derate | routed layout | met |
| controller_routing | 0 violations | 0 | | routed layout | met |
| retention_1v2 (stretch) | 0 bits | 0 bits | tt | schematic | met |
| standby_typical (stretch) | at most 1 nA | not measured (model: 0.089 nA) | tt | extracted array; model | the run passed its 20-minute limit |
| stored_one, stored_zero (project) | at least 0.9, at most 0.1 VDDA | 0.926, 0.065 VDDA | sf, 25 C, 1.78 V | schematic | met |
| cell_kept_hot, cell_kept_cold (project) | 0 cells | 0 | every corner | schematic | met |
| standby_cells_kept, standby_settled (project) | 0 cells; 1 % | 0; met at ff, not measured at tt | ff; tt | extracted array | pending at tt |
| write_disturb (project) | 0 cells | 0 | every corner | schematic | met |
| trim_margin (project) | at least 1 code | 4.49 codes | fs | schematic | met |
| trim_holes, trim_code_nominal (project) | 0 codes; code 22 | 0; 22 | every corner; tt | schematic | met |
| retention_long (project) | 0 bits | 0 bits | every corner, hot at 1.78 V and cold at 1.62 V | schematic | met |
| settled-point rows of the cell and the column (project) | 5 mV | 0.88 mV | ff | schematic | met |
| unselected_wordlines (project) | at most 0 mV | -173.0 mV | ff | extracted array | met |
| late_inputs_and_sleep (project) | 0 bits | 0 | every corner | schematic | met |
| oxide_peak, oxide_peak_macro (project) | at most 1.98 V | 2.039 V | ff | schematic; extracted array | missed, pending |
| code_settle (project) | at most 2000 ns | 326 ns | ss | schematic | met |

Read access of the model against one transistor read of the critical column, by the definition of
read_access, at each corner (model bench of the same run):

| Corner | Transistors (ns) | Model (ns) | Error | Model standby (nA) |
|---|---|---|---|---|
| tt | 3.921 | 3.858 | 1.61 % | 0.089 |
| ss | 3.585 | 3.490 | 2.64 % | 0.008 |
| ff | 4.178 | 4.135 | 1.03 % | 10.76 |
| fs | 4.154 | 4.067 | 2.10 % | 0.048 |
| sf | 3.633 | 3.571 | 1.70 % | 10.69 |

The drawn array (`signoff/puca_array.toml`) has no DRC error in the PDK's KLayout deck or in Magic's full
rules, its LVS matches the schematic (3,072 devices, 82 ports), and it covers 24,211 um2 (cells of 10.2 by
9.2 um). All four planted faults were caught: the bitcell fault (a write wordline label naming the read
wordline) by write_margin, the reference fault (the three string units above the top tap left out, which
moves the model's VREF of every code) by trim_code_nominal, the layout fault (the WBL and WBLB labels
exchanged) by LVS, and the controller fault (the trim midpoint rounded up) by controller_bench.

Both configurations ended SIGNOFF OPEN: every item that failed is in `signoff/pending`. CI took 91.7
minutes of wall time with four runs at once, 281.9 CPU-minutes of ngspice (277.0 for `puca.toml`, 4.9 for
`puca_array.toml`; the standby run at tt that passed its limit is not counted) against a budget of 150,
and held at most 15.7 GB in ngspice runs at once against 12 GB; the budget is in the pending list. The
model bench took 4.8 CPU-minutes over its five corners, the controller bench 3 s and the flow 148 s of
wall time. The commits after 97c56d4 change only documents, the reasons in the pending list, and the two
scripts that write the datasheet's tables and curves, which CI does not run.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into `build/xschem/`, draws the array, extracts it, then runs the whole-macro bench at tt and prints each word written and read |
| `make layout` | draws the bitcell, the 2x2 tile and the 16x16 array with Magic (`layout/puca_array.tcl`), writing GDS and .mag files to `build/layout/` |
| `make extract` | extracts the drawn array with Magic through `signoff extract` and writes the netlist that the benches simulate (`scripts/reduce_extraction.tcl`) to `build/extracted/` |
| `make plots` | draws `doc/puca_tile.png` and `doc/puca_array.png` from the GDS with KLayout (`PYTHON_EXE` names a Python with the klayout module) |
| `make figures` | after `make check`, writes the electrical tables of `doc/datasheet.md` (`scripts/electrical_table.tcl`) and draws the datasheet's curves (`scripts/plots.tcl`, with ImageMagick) from the sign-off runs in `build/signoff/` and the trim-sweep record |
| `make trim-sweep` | runs the model bench at every corner at 25 C and 1.7 V and at the supply and temperature ends, then the trim controller around each model, and records the windows in `doc/trim_sweep.md` (25 model runs, about 12 minutes with JOBS=3) |
| `make check` | runs `signoff run` on every configuration in `signoff/`: `puca.toml` (kind models, every row of the macro) and `puca_array.toml` (kind analog: DRC, LVS and extraction of the drawn array, read access on it) |
| `make test` | runs the project's own tests (the trim window and margin computation, the CI time summary, the reduction of the extracted array, the model's read bench) |

`bash .ci/run` is what CI runs: it installs what is missing, builds everything from source, runs
`make test` and then `make check`, and prints the wall time, CPU time and peak memory of each bench. For
that it puts `.ci/bin/ngspice` first on PATH, a script that runs the installed ngspice unchanged under GNU
time and records each run in its run folder; `scripts/ci_times.tcl` adds them up by bench and bounds the
memory that the runs held at once.

## Tools

| Tool | Use |
|---|---|
| SKY130 PDK (sky130A under `PDK_ROOT`) | device models, xschem symbols, standard cells |
| xschem | leaf schematics and their netlists |
| Magic | the layout of the array, with the PDK's device generators; DRC and extraction through signoff |
| netgen, KLayout | LVS and the PDK's DRC deck, run by signoff |
| ngspice | every simulation |
| Icarus Verilog | the model and the trim controller's testbench |
| OpenROAD flow scripts, Yosys, OpenROAD | the trim controller on sky130_fd_sc_hd, through the stock flow under `FLOW_HOME` |
| ImageMagick (`magick`) | turns the SVG curves of `scripts/plots.tcl` into PNG |
| Tcl (tclsh) | generators of regular netlists and benches, the trim command, tests |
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
| `benches/` | ngspice testbenches; the whole-macro ones and the array standby bench are typed out by `scripts/gen_benches.tcl`; `benches/include/timing.spice` holds every timing constant |
| `scripts/` | generators, the critical-column commands (`scripts/trim.tcl`: the trim with its end read-backs and retention, the mismatch run, the retention at 1.2 V; `scripts/model.tcl`: the model bench; both on `scripts/column.tcl`), the controller's bench and flow commands, the trim sweep, the datasheet's tables and curves, and the CI time summary |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | the datasheet (`datasheet.md`) with its curves, the bench index (`benches.md`), the trim-sweep record, the design review table, design notes and the layout plots (`puca_tile.png`, `puca_array.png`, drawn by `make plots`) |
