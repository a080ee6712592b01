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

The table gives each row as measured by the sign-off run of CI on the schematic (`bash .ci/run` on a clean
clone of commit 7012a75, 2026-12-25, signoff 1.6c, report in `build/signoff/puca/`), worst over the corners
and samples of the row. No figure comes from an extracted layout or from a model yet. The commits after
7012a75 change only documents and the wording of one pending reason.

| Row | Limit | Figure, worst case | Where | State |
|---|---|---|---|---|
| function_typical | 0 bits | 0 bits | tt | met |
| function | 0 bits | 0 bits | every corner | met |
| array_standby | at most 20 nA | 8.77 nA | ff, 1.78 V, 105 C | met |
| supply_current | at most 100 uA | 34.7 uA | tt, 1.7 V, 25 C | met |
| read_access | at most 5 ns | 2.67 ns | ss, 1.62 V, 0 C | met |
| trim_window | at least 6 codes | 16 codes | sf, 25 C, 1.7 V | met |
| post_trim_ends | 0 bits | 0 bits | every corner | met |
| post_trim_mismatch | 0 bits | 0 bits | tt, 200 samples | met |
| hold_margin | at least 300 mV | 429.7 mV | tt, 1.62 V, 0 C, sample 199 | met |
| write_margin | at least 400 mV | 789.1 mV | fs, 1.62 V, 0 C | met |
| retention_1v2 (stretch) | 0 bits | 0 bits | tt | met |
| standby_typical (stretch) | at most 1 nA | 0.092 nA | tt | met |
| stored_one, stored_zero (project) | at least 0.9, at most 0.1 VDDA | 0.927, 0.065 VDDA | sf, 25 C, 1.78 V | met |
| cell_kept_hot, cell_kept_cold, standby_cells_kept (project) | 0 cells | 0 | every corner | met |
| write_disturb (project) | 0 cells | 0 | every corner | met |
| trim_margin (project) | at least 1 code | 5.1 codes | fs | met |
| trim_holes, trim_code_nominal (project) | 0 codes; code 22 | 0; 22 | every corner; tt | met |
| retention_long (project) | 0 bits | 0 bits | every corner, hot at 1.78 V and cold at 1.62 V | met |
| settled-point rows (project) | 5 mV or 1 % | 0.46 mV, 0.58 % | ff; tt | met |
| unselected_wordlines (project) | at most 0 mV | -172.7 mV | ff | met |
| late_inputs_and_sleep (project) | 0 bits | 0 | every corner | met |
| oxide_peak, oxide_peak_macro (project) | at most 1.98 V | 2.039 V | ff | missed, pending |
| code_settle (project) | at most 2000 ns | 326 ns | ss | met |

The run ended SIGNOFF OPEN: every item that failed is in `signoff/pending`, namely the two oxide rows and
the rows of the model and the trim-search controller, which are not built yet; the drawn array is not
built either and is listed there too. The planted fault on the bitcell's wordline was caught by
write_margin. The sign-off run took 332.6
CPU-minutes of ngspice against a budget of 150, 94.6 minutes of wall time with four runs at once, and
held at most 15.7 GB in ngspice runs at once against 12 GB; the budget is in the pending list.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into `build/xschem/`, draws the array, extracts it, then runs the whole-macro bench at tt and prints each word written and read |
| `make layout` | draws the bitcell, the 2x2 tile and the 16x16 array with Magic (`layout/puca_array.tcl`), writing GDS and .mag files to `build/layout/` |
| `make extract` | extracts the drawn array with Magic through `signoff extract` and writes the netlist that the benches simulate (`scripts/reduce_extraction.tcl`) to `build/extracted/` |
| `make plots` | draws `doc/puca_tile.png` and `doc/puca_array.png` from the GDS with KLayout (`PYTHON_EXE` names a Python with the klayout module) |
| `make check` | runs `signoff run` on every configuration in `signoff/`: `puca.toml` (kind models, every row of the macro) and `puca_array.toml` (kind analog: DRC, LVS and extraction of the drawn array, read access on it) |
| `make test` | runs the project's own tests (the trim window and margin computation, the CI time summary, the reduction of the extracted array) |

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
| `benches/` | ngspice testbenches; the whole-macro ones and the array standby bench are typed out by `scripts/gen_benches.tcl`; `benches/include/timing.spice` holds every timing constant |
| `scripts/` | generators, the critical-column command (`scripts/trim.tcl`: the trim with its end read-backs and retention, the mismatch run, the retention at 1.2 V) and the CI time summary |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | design review table, design notes and the layout plots (`puca_tile.png`, `puca_array.png`, drawn by `make plots`) |
