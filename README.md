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

The table gives each row of the specification as measured by the sign-off run of CI on the schematic
(`signoff run signoff/puca.toml`, report in `build/signoff/puca/`). Figures are worst over the corners
and samples of the row. No figure here comes from an extracted layout or from a model yet.

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into `build/xschem/`, then runs the whole-macro bench at tt and prints each word written and read |
| `make check` | runs `signoff run` on every configuration in `signoff/` |
| `make test` | runs the project's own tests (the trim window computation) |

`bash .ci/run` is what CI runs: it installs what is missing, builds everything from source, runs
`make test` and then `make check`, and prints the wall and CPU time of each bench. For that it puts
`.ci/bin/ngspice` first on PATH, a script that runs the installed ngspice unchanged and records the time
of each run in its run folder; `scripts/ci_times.tcl` adds them up by bench.

## Tools

| Tool | Use |
|---|---|
| SKY130 PDK (sky130A under `PDK_ROOT`) | device models, xschem symbols, standard cells |
| xschem | leaf schematics and their netlists |
| ngspice | every simulation |
| Tcl (tclsh) | generators of regular netlists and benches, the trim command, tests |
| signoff | the project's sign-off: it runs the benches at every corner and sample and holds each figure to the specification |

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending`, the last line is `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics (puca_halfcell, puca_bitcell, puca_decoder, puca_wldrv, puca_wrdrv, puca_sense, puca_ref, puca_ctrl) and the scripts that type out the regular ones |
| `spice/` | levels above the leaves, typed out by `scripts/gen_netlists.tcl`: puca_array, puca_wires (estimated wire loads), puca (the top) |
| `benches/` | ngspice testbenches; the whole-macro ones are typed out by `scripts/gen_benches.tcl`; `benches/include/timing.spice` holds every timing constant |
| `scripts/` | generators, the trim command and the CI time summary |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the project's own tests, their cases and the planted faults |
| `doc/` | design review table and design notes |
