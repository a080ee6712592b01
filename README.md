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
<!-- end results table -->

CI_SUMMARY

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
