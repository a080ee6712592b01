# PUCA 16 x 16 retention SRAM for SKY130

PUCA is a 256-bit static RAM hard macro, organised as 16 words of 16 bits, that keeps the settings of a
power-management chip while the rest of the chip sleeps. Its array is built from the 12-transistor
ultra-low-leakage cell of De Vos, Bol and Flandre ("12-transistor ultra-low-leakage SRAM cell",
Section 2), in which the off devices of each inverter see a negative gate-source voltage of about half
the supply. Every wordline rests at VNEG, 0.2 V below VSS, so the write and read ports are held further
off. The array leaks 10.87 nA at 1.78 V and 105 C at the fast corner, and the macro reads a word in
3.4 to 4.2 ns from its read wordline over the five corners (electrical table below, CI run of commit
97c56d4). It uses nfet_01v8 and pfet_01v8 devices only, from 1.62
to 1.78 V and 0 to 105 C.

A read compares each read bitline with a shared reference VREF, set by a 5-bit code (CODE). The code
is the production trim: the trim-search controller `puca_trim` finds it at 25 C and 1.7 V, and the
chip fuses it. A real-number SystemVerilog model (`model/puca.sv`) stands for the macro in digital
simulation.

## Block diagram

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

The array is drawn in Magic from a mirrored 2 x 2 tile of 10.2 x 9.2 um cells (24,211 um2 for the 256
cells, `doc/puca_array.png`). The periphery is schematic.

![The 2 x 2 tile of the array, drawn by make plots from the GDS](puca_tile.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | periphery, 1.62 to 1.78 V |
| VDDA | supply | array cells and their n-wells; at VDD in every bench, and its current is the array standby current |
| VSS | ground | substrate and every p-well outside the wordline drivers |
| VNEG | supply | -0.2 V, wordline low level and the drivers' isolated p-well; fed through 100 ohm in the benches |
| SLEEP | input | retention mode, asynchronous, active high |
| CLK | input | access clock, 10 MHz nominal |
| CE | input | access enable, sampled at the rising edge of CLK |
| WE | input | write enable, sampled with CE |
| A3..A0 | input | word address |
| D15..D0 | input | write data |
| SAE | input | sense strobe, from the chip's timing generator |
| CODE4..CODE0 | input | reference code, from fuses or from the trim controller |
| Q15..Q0 | output | read data, held from one strobe to the next |

The SPICE port order of the top cell `puca` is VDD VDDA VSS VNEG SLEEP CLK CE WE A0..A3 D0..D15 SAE
CODE0..CODE4 Q0..Q15, and the model keeps the same order.

## Truth table

| SLEEP | CE | WE | Rising edge of CLK | Q |
|---|---|---|---|---|
| 0 | 0 | x | no access | 0000h after the strobe, since every read bitline stays precharged |
| 0 | 1 | 0 | read of word A | the word after the strobe |
| 0 | 1 | 1 | write of D to word A | after the strobe as for CE low |
| 1 | x | x | no access: precharge off, read bitlines clamped to VSS, wordlines at VNEG, reference off | held, with SAE kept low |

A, D, WE and CE pass through latches that are transparent while CLK is low and hold while it is high,
so a wordline opens on the rising edge of CLK alone. Each output latch takes a new value at every
strobe, so SAE must only be raised in cycles whose Q is wanted, or Q must be taken before the next
strobe.

## Operating conditions and corners

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD, VDDA | 1.62 | 1.7 | 1.78 | V |
| VNEG | | -0.2 | | V |
| Junction temperature | 0 | 25 | 105 | C |
| CLK frequency | | 10 | | MHz |

Every figure in this datasheet was simulated at the five corners below, with the PDK's continuous
device models. The kit's mixed corners name the PMOS first.

| Corner | Devices | VDD (V) | Temperature (C) | Resistors and capacitors | Why |
|---|---|---|---|---|---|
| tt | typical | 1.7 | 25 | typical | nominal |
| ss | slow | 1.62 | 0 | high | slowest read |
| ff | fast | 1.78 | 105 | low | most leakage |
| fs | slow NMOS, fast PMOS | 1.62 | 0 | typical | weakest freshly written 1 and read stack |
| sf | fast NMOS, slow PMOS | 1.62 | 105 | typical | leakiest NMOS |

Rows that need other conditions run at them as well: the trim at 25 C and 1.7 V at every corner, its
read-back at 1.62 and 1.78 V, 0 and 105 C, and the hold and write margins at 1.62 V, 0 and 105 C.

The wordlines rest at -0.2 V, so the off access devices run at VGS = -0.2 V, and a drain at VDD sees
VDG up to 1.98 V. Both lie outside the range in which the PDK's models were characterised, and the
standby figures depend on them.

## Timing

```
            |<------------------------- tCLK ------------------------->|
 CLK   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________/‾‾‾‾
 A,D,WE,CE =X==== stable ===X=============================================X===
            |<-->| hold                          setup: rest of the period
 RWL   ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________
 SAE   __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________
            |<-- tSAE -->|
 Q     =================X=== new word ============================================
                        |<-> latch
 WWL   ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________  (write cycle)

 SLEEP ‾‾‾‾\_________________________________________  first access tWAKE after
 CODE  ==X==== new code ==================  first access tCODE after
```

| Parameter | Symbol | Value | Unit | Basis |
|---|---|---|---|---|
| CLK period | tCLK | 100 | ns | supply-current row; the benches run this period or faster |
| CLK rising edge to SAE rising edge | tSAE | 5 | ns | one value for every bench; SAE falls with CLK |
| CLK high time, the write wordline pulse | tWP | at least 15 | ns | the shortest pulse of every write bench; the cell flips in 6.7 to 10.8 ns (model bench, below) |
| Hold of A, D, WE and CE after the rising edge | tH | 1 | ns | the macro and periphery benches change their inputs 1 ns after each rising edge |
| SLEEP falling to the first access | tWAKE | 1 | us | VREF settles from VDD with a time constant of 51 to 119 ns (model bench, below) |
| CODE change to the next access | tCODE | 2 | us | several times the slowest settling of VREF to half a step after a full-range step (code_settle, electrical table) |
| Rising edge of a write to SLEEP rising | tSW | 20 | ns | SLEEP 30 ns after the edge keeps every bit (periphery bench) |
| Read access, far read wordline at VDD/2 to Q at VDD/2 | tACC | at most 5 | ns | specification, slow corner, 1.62 V, 0 C, extracted array |

Every value above except tH and tACC is one constant in `benches/include/timing.spice`, which every
bench and the model use.

## Trim procedure

The reference code is trimmed once per chip at 25 C and 1.7 V, and the code found serves the whole
supply and temperature range. The controller `rtl/puca_trim.sv` runs on the macro's own CLK and drives
SLEEP, CE, WE, A, D and CODE from flip-flops on the rising edge; the chip supplies CLK and SAE as in
normal operation.

1. Assert `start`. The controller wakes the macro and waits the longer of tWAKE and tCODE.
2. It writes 0000h to all 16 words, one word a cycle.
3. For each code from 0 to 31 it sets CODE, waits tCODE, reads all 16 words and compares every bit
   with the word written.
4. It writes FFFFh to all 16 words and repeats step 3.
5. A code passes when both patterns read back without error. The controller records the first and
   last passing codes, sets `trim_code` to (first + last) / 2 rounded down, counts the failing codes
   between first and last (`hole_count`), flags `empty` when no code passed, puts the macro to sleep
   and asserts `done`.
6. The chip checks `empty` and `hole_count`, then fuses `trim_code`.

One trim takes about 2,500 cycles, 250 us at 10 MHz.

| Port | Direction | Width | After reset | Description |
|---|---|---|---|---|
| clk | input | 1 | | the macro's CLK |
| rst_n | input | 1 | | asynchronous reset, active low |
| start | input | 1 | | starts a trim when idle |
| busy | output | 1 | 0 | trim running |
| done | output | 1 | 0 | results valid until the next start |
| empty | output | 1 | 0 | no code passed both patterns |
| hole_count | output | 6 | 0 | failing codes between the first and last passing code |
| first_code | output | 5 | 0 | first passing code |
| last_code | output | 5 | 0 | last passing code |
| trim_code | output | 5 | 0 | (first + last) / 2, rounded down |
| sleep, ce, we | output | 1 each | 1, 0, 0 | to SLEEP, CE and WE |
| a | output | 4 | 0 | to A3..A0 |
| d | output | 16 | 0 | to D15..D0 |
| code | output | 5 | 0 | to CODE4..CODE0 |
| q | input | 16 | | from Q15..Q0 |

The parameters CODE_WAIT (20 cycles) and WAKE_WAIT (10 cycles) hold tCODE and tWAKE at 100 ns a cycle.

```
 IDLE --start--> WAKE --wait--> WRITE --word 15--> SETTLE --wait--> READ --word 15--> DRAIN
  ^                               ^                  ^                                  |
  |                               |                  +------------ next code -----------+
  |                               +---------------- code 31, zeros pass ----------------+
  +---------------------------------------------- code 31, ones pass -------------------+
```

| State | Outputs | Next state |
|---|---|---|
| IDLE | SLEEP 1, CE 0, results held | WAKE on `start`, with SLEEP 0, CODE 0, results cleared and busy set |
| WAKE | SLEEP 0, CE 0 | WRITE after the longer of WAKE_WAIT and CODE_WAIT cycles |
| WRITE | CE 1, WE 1, words 0 to 15, D all zeros in the first pass and all ones in the second | SETTLE with CODE 0 after word 15 |
| SETTLE | CE 0 | READ after CODE_WAIT cycles |
| READ | CE 1, WE 0, words 0 to 15; each Q is compared at the next rising edge | DRAIN after word 15 |
| DRAIN | CE 0 | records the code once the last word is compared, then SETTLE with the next code; after code 31, WRITE with all ones in the first pass, or IDLE with done set and the macro asleep in the second |

The controller was taken through the stock OpenROAD flow on sky130_fd_sc_hd at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.76 V) Liberty corners with a 5 % derate; its slack and
routing are in the electrical table.

## Electrical characteristics

The table holds every row of the specification and of the project at every corner, the worst of the
row's conditions and samples at that corner, as simulated by the sign-off run named in its first line.
The source column says which netlist the row simulates: the extracted array (with the periphery as
schematics), the schematic, the model against a schematic read, the RTL in Icarus or the routed
controller. The code column says at which reference code the row reads: pre-trim rows sweep every
code, post-trim rows use the code that the trim found at 25 C and 1.7 V at that corner, and nominal
rows use code 20, the trim code of the typical corner, at every corner. A row marked pending is listed
in `signoff/pending` with its reason.

<!-- begin electrical table -->
<!-- written by scripts/electrical_table.tcl from the sign-off runs of CI on a clean clone of commit 6d83519, 2026-12-25; do not edit -->
| Row | Limit | tt | ss | ff | fs | sf | Unit | Source | Code | State |
|---|---|---|---|---|---|---|---|---|---|---|
| array_standby: Array standby current, fast corner, 1.78 V, 105 C | at most 20 | - | - | 10.88 | - | - | nA | extracted array | - | met |
| trim_window: Pre-trim pass window of the critical column, 25 C, 1.7 V | at least 6 | 23 | 22 | 24 | 22 | 29 | codes | schematic | pre-trim | met |
| post_trim_ends: Post-trim read-back with the code found at 25 C and 1.7 V, at 1.62 and 1.78 V, 0 and 105 C | at most 0 | 0 | 0 | 0 | 0 | 0 | bits | schematic | post-trim | met |
| post_trim_mismatch: Post-trim read-back of the critical column at the nominal code, 200 mismatch samples, typical | at most 0 | 0 (worst of 200) | - | - | - | - | bits | schematic | nominal | met |
| read_access: Read access, read-wordline rise to latched output, slow corner, 1.62 V, 0 C, extracted column | at most 5 | - | 3.465 | - | - | - | ns | extracted array | nominal | met |
| hold_margin: Hold noise margin, worst of 200 mismatch samples, 1.62 V, 0 and 105 C, schematic | at least 300 | 429.7 (worst of 400) | - | - | - | - | mV | schematic | - | met |
| write_margin: Write margin, VDD minus the write-wordline voltage at which the cell flips, 1.62 V, schematic | at least 400 | 838.9 (worst of 2) | 671.8 (worst of 2) | 867.3 (worst of 2) | 792.7 (worst of 2) | 892.2 (worst of 2) | mV | schematic | - | met |
| supply_current: Supply current, alternating reads and writes at 10 MHz, reference string included, typical, 1.7 V, 25 C | at most 100 | 37.93 | - | - | - | - | uA | extracted array | nominal | met |
| function_typical: Whole macro writes and reads a checkerboard and its inverse, typical | at most 0 | 0 | - | - | - | - | bits | extracted array | nominal | met |
| function: Whole macro writes and reads a checkerboard and its inverse, every corner | at most 0 | 0 | 0 | 0 | 0 | 0 | bits | extracted array | nominal | met |
| model_access: Model read access time against the transistors, absolute error | at most 15 | 2.155 | 4.417 | 2.608 | 2.242 | 8.698 | % | model and schematic | nominal | met |
| controller_bench: Trim-search controller around the model in Icarus, failed checks | at most 0 | 0 | - | - | - | - | checks | RTL in Icarus | - | met |
| controller_reset: Controller outputs after reset in Icarus, unknown bits | at most 0 | 0 | - | - | - | - | bits | RTL in Icarus | - | met |
| controller_setup: Controller setup slack, worst of slow and fast corners with 5% derate | at least 0 | 74.37 | - | - | - | - | ns | routed layout | - | met |
| controller_hold: Controller hold slack, worst of slow and fast corners with 5% derate | at least 0 | 0.175 | - | - | - | - | ns | routed layout | - | met |
| controller_routing: Controller routed with no violation | at most 0 | 0 | - | - | - | - | violations | routed layout | - | met |
| standby_typical: Array standby current at typical, 1.7 V, 25 C | at most 1 | 0.08922 | - | - | - | - | nA | extracted array | - | met (stretch) |
| retention_1v2: Retention of both patterns with VDD held at 1.2 V, read back at 1.7 V, typical, 25 C | at most 0 | 0 | - | - | - | - | bits | schematic | nominal | met (stretch) |
| stored_one: Stored 1 of a written bitcell in sleep bias, as a share of VDDA | at least 0.9 | 0.9836 (worst of 4) | 0.9878 (worst of 4) | 0.977 (worst of 4) | 0.9901 (worst of 4) | 0.9259 (worst of 4) | VDDA | schematic | - | met |
| stored_zero: Stored 0 of a written bitcell in sleep bias, as a share of VDDA | at most 0.1 | 0.006142 (worst of 4) | 0.04213 (worst of 4) | 0.001013 (worst of 4) | 0.0004405 (worst of 4) | 0.06472 (worst of 4) | VDDA | schematic | - | met |
| stored_levels_settled: Stored levels settled: largest change between 5e3 s and 1e4 s, or excursion outside the rails over that half | at most 5 | 0.02457 (worst of 4) | 0.001899 (worst of 4) | 0.02333 (worst of 4) | 0.01115 (worst of 4) | 0.1227 (worst of 4) | mV | schematic | - | met |
| stored_levels_gmin: Stored levels moved by gmin 1e-19 against 1e-18 | at most 5 | 0.08 (worst of 4) | 0.06 (worst of 4) | 0.07 (worst of 4) | 0.05 (worst of 4) | 0.24 (worst of 4) | mV | schematic | - | met |
| cell_kept_hot: Both written states of one bitcell kept through 1e4 s of sleep bias, 1.78 V, 105 C | at most 0 | 0 | 0 | 0 | 0 | 0 | cells | schematic | - | met |
| cell_kept_cold: Both written states of one bitcell kept through 1e4 s of sleep bias, 1.62 V, 0 C | at most 0 | 0 | 0 | 0 | 0 | 0 | cells | schematic | - | met |
| write_disturb: A stored 0 under a write bitline held at VDD keeps its state | at most 0 | 0 | 0 | 0 | 0 | 0 | cells | schematic | - | met |
| unselected_wordlines: Highest unselected wordline after any rising edge, whole macro | at most 0 | -177.4 | -182.6 | -173 | -179.9 | -179.6 | mV | extracted array | nominal | met |
| late_inputs_and_sleep: Two rows with their periphery: inputs change 1 ns after each rising edge and SLEEP cuts a write 30 ns after its edge; bits kept | at most 0 | 0 | 0 | 0 | 0 | 0 | bits | schematic | nominal | met |
| late_inputs_and_sleep_cells: Cells of the two rows hold the data written, through the same sequence | at most 0 | 0 | 0 | 0 | 0 | 0 | bits | schematic | nominal | met |
| oxide_peak: Largest voltage across one device, gate to each terminal and each junction, control, decoder, drivers and two rows, 1.78 V | at most 1.98 | 2.165 (worst of 2) | 2.066 (worst of 2) | 2.167 (worst of 2) | 2.151 (worst of 2) | 2.178 (worst of 2) | V | schematic | nominal | missed, pending |
| oxide_step: Largest change of the worst voltage across a device of each kind when every time step is halved, 1.78 V | at most 2 | - | - | 48.87 (worst of 2) | - | - | mV | schematic | nominal | missed, pending |
| code_settle: Full-range step of CODE to VREF within half a step, no longer than the code-to-access time t_code (2 us) | at most 2000 | 208.5 | 288.5 | 158 | 230.7 | 222.9 | ns | schematic | nominal | met |
| vref_nominal: VREF at the nominal code after the wake, less its tap of the string, VDD (string_bottom + code_nom) / string_units, in code steps | -0.5 to 0.5 | 0.03344 | 0.2871 | 0.02411 | 0.03418 | 0.04255 | codes | schematic | - | met |
| trim_holes: Failing codes between the first and last passing codes of the trim, 25 C, 1.7 V | at most 0 | 0 | 0 | 0 | 0 | 0 | codes | schematic | pre-trim | met |
| trim_code_nominal: Trim code found at typical, less the nominal code of the timing include | exactly 0 | 0 | - | - | - | - | codes | schematic | pre-trim | met |
| trim_margin: VREF at the trim code against the bitlines of the weakest 1 and the weakest 0 at the strobe, worst end read-back, bounding backgrounds | at least 2 | 13.02 | 12.96 | 14.1 | 12.96 | 18.02 | codes | schematic | post-trim | met |
| retention_long: Column written with alternating rows, 1e4 s in sleep bias at 1.78 V, 105 C and at 1.62 V, 0 C, read after the wake at the trim code | at most 0 | 0 | 0 | 0 | 0 | 0 | bits | schematic | post-trim | met |
| write_margin_typical: Write margin at typical, 1.62 V, 105 C, schematic | at least 400 | 867.3 | - | - | - | - | mV | schematic | - | met |
| standby_settled: Array current and sleep current (VDD + VDDA + VNEG) at the last point against the point at half the 1e4 s of sleep | at most 1 | 0.04196 | - | 0.001839 | - | - | % | extracted array | - | met |
| standby_cells_kept: Cells that lost their state or left the rails after 1e4 s of sleep, whole array at ff, critical column at tt | at most 0 | 0 | - | 0 | - | - | cells | extracted array | - | met |
| standby_latches: Output latches not held at the rails in the state set before the sleep, after 1e4 s of sleep | at most 0 | 0 | - | 0 | - | - | latches | extracted array | - | met |
| standby_gmin: Array current and sleep current moved by gmin 1e-19 against 1e-18 | at most 1 | 0.09078 | - | 0 | - | - | % | extracted array | - | met |
| standby_sleep: Macro sleep current, VDD + VDDA + VNEG, fast corner, 1.78 V, 105 C, whole macro | at most 40 | - | - | 7517 | - | - | nA | extracted array | - | missed, pending |
| standby_sleep_typical: Macro sleep current, VDD + VDDA + VNEG, typical, 1.7 V, 25 C, from the critical column | at most 1 | 19.81 | - | - | - | - | nA | extracted array | - | missed, pending |
| standby_column: Critical column scaled to the macro against the whole macro, array current and sleep current, fast corner | at most 2 | - | - | 0.02988 | - | - | % | extracted array | - | met |
| oxide_peak_macro: Largest voltage across one device, gate to each terminal and each junction, whole macro | at most 1.98 | 2.031 | 2 | 2.129 | 1.955 | 1.956 | V | extracted array | nominal | missed, pending |
| retention_settled: Critical column after 1e4 s of sleep bias, hot and cold: largest change of a storage node from 5e3 to 1e4 s or excursion outside the rails | at most 5 | 0.55 | 0.29 | 0.17 | 0.02 | 0.29 | mV | schematic | post-trim | met |
| retention_1v2_settled: Critical column after 1e4 s with the supplies at 1.2 V: largest change of a storage node from 5e3 to 1e4 s or excursion outside the rails | at most 5 | 0.01 | - | - | - | - | mV | schematic | nominal | met |
| read_access_extracted: Read access, read-wordline rise to latched output, slow corner, 1.62 V, 0 C, extracted critical column of the drawn array | at most 5 | - | 3.53 | - | - | - | ns | extracted array | nominal | within the limit here, pending |

| Model figure | tt | ss | ff | fs | sf | Unit |
|---|---|---|---|---|---|---|
| Read access, one transistor read of the critical column | 3.977 | 3.709 | 4.264 | 4.219 | 3.935 | ns |
| Read access of the model | 3.891 | 3.545 | 4.153 | 4.124 | 3.593 | ns |
| Model against transistors | 2.155 | 4.417 | 2.608 | 2.242 | 8.698 | % |
| Array standby current of the model (256 cells) | 0.0893 | 0.0078 | 10.76 | 0.0479 | 10.69 | nA |
| Sleep current of the model, VDD + VDDA + VNEG | 19.81 | 913.9 | 7517 | 25.11 | 274.4 | nA |
| CLK to far read wordline at VDD/2 | 1.701 | 2.272 | 1.331 | 1.57 | 2.021 | ns |
| Write wordline to the cell flipped | 6.895 | 7.798 | 6.686 | 10.78 | 6.861 | ns |
| Read-stack current, a freshly written 1 | 106.5 | 28.67 | 262.3 | 15.68 | 154.3 | uA |
| Read-stack current, a 1 at VDDA | 323.9 | 252.4 | 378.1 | 267.2 | 283.7 | uA |
| Read bitline capacitance | 42.66 | 43.17 | 42.33 | 43.47 | 42.2 | fF |
| Leakage on the bitline of a 0, 15 ones beside it | 4.768 | 5.459 | 4.479 | 5.115 | 5.47 | nA |
| Step of the bitline of a 0 as its wordline opens | 39.87 | 37.1 | 42.77 | 38.55 | 35.18 | mV |
| Latch band, VREF - RBL for a 1 | 24.46 | 16.85 | 32.67 | 15.97 | 27.98 | mV |
| Latch band, RBL - VREF for a 0 | 25.93 | 17.43 | 34.13 | 16.55 | 29.74 | mV |
| Latch input floor | 0.6388 | 0.6943 | 0.5523 | 0.7094 | 0.5376 | V |
| Latch delay at 1 V of overdrive | 0.5678 | 0.7595 | 0.4737 | 0.6447 | 0.5931 | ns |
| Latch delay per e-fold of overdrive | 0.0267 | 0.0492 | 0.0171 | 0.0404 | 0.0275 | ns |
| VREF time constant after a CODE step | 75.95 | 123.6 | 46.36 | 81.6 | 79 | ns |
| VREF time constant after wake | 77.42 | 118.9 | 51.08 | 91 | 79.38 | ns |
| Reference string current | 14.24 | 12.19 | 16.57 | 13.71 | 13 | uA |
| Cell leakage in sleep bias | 0.3489 | 0.0303 | 42.02 | 0.1871 | 41.78 | pA |
| Sleep current of VDD, from one of each periphery block | 19.09 | 913.7 | 7025 | 22.58 | 252.6 | nA |
| Sleep current of VNEG, from one wordline driver | 0.6377 | 0.12 | 480.9 | 2.485 | 11.12 | nA |
<!-- end electrical table -->

The second table is printed by the model bench at each corner: the block figures that it simulates and
writes into the model's parameters, and the read access of the model against one transistor read of
the critical column taken by the same definition. The supply_current row is the current of VDD and VDDA
with SAE raised in the read cycles only, and the current of VNEG and of strobes in other cycles is not
included.

## Curves

![Array standby current against temperature](standby_temperature.png)

![Trim window at each corner](trim_window.png)

![Read access at each corner](read_access.png)

![Hold noise margin at 0 and 105 C](hold_margin.png)

The standby curve comes from the model of each condition of the trim sweep (`doc/trim_sweep.md`),
whose cell leakage is a transistor run of one cell in sleep bias for 1e4 s; the square is the extracted
array at ff from the sign-off run. The other curves come from the sign-off run named in the electrical
table. They are drawn by `scripts/plots.tcl`.

## Model

`model/puca.sv` is a real-number SystemVerilog model of the macro, with the pins of the top cell in
the same order and the supplies as real ports. It takes its parameters from the file
`puca_corner.svh`, which the model bench (`scripts/model.tcl`) writes at each corner from block
simulations on transistors; `model/tt/puca_corner.svh` holds the typical corner. Compile with
`iverilog -g2012 -I model/tt model/puca.sv ...`.

| Behaviour | Equation |
|---|---|
| read current of a stored 1 | I = I_settled + (I_fresh - I_settled) exp(-(t - t_written) / tau_restore) |
| read bitline of a 1 at the strobe | VDD - I (t_SAE - t_RWL) / C_RBL, not below VSS |
| read bitline of a 0 at the strobe | VDD - I_droop (t_SAE - t_CLK) / C_RBL |
| decision | with both inputs held at the floor or above, a 1 when VREF - RBL exceeds the set band, a 0 when RBL - VREF exceeds the reset band, else Q is kept |
| latch delay | A + B ln(1 V / overdrive past the band) |
| VREF | VDD x fraction(CODE), settling exponentially with tau_code after a change and from VDD with tau_wake after sleep |
| write | completes when the wordline pulse is at least the flip time |
| sleep current | VDDA: 256 times the cell leakage of the corner; VDD and VNEG: one of each periphery block in sleep at the corner, times its count in the macro |

A read that the circuit would misread reads wrong in the model: a strobe before the bitline of a 1
has crossed VREF, a code outside the window, a VREF still settling after a code change or wake, or a
VREF under the latch's input floor. The model counts every access that breaks tWAKE, tCODE, tWP or
tSW, and a write cut by SLEEP leaves its word unknown.

The model's latch was measured with a 6 ns strobe and the column benches read with the macro's own,
t_SAE after the rising edge until CLK falls. Around the model of the typical corner the trim controller
finds the window 11 to 31 and code 21 (the typical case of the controller bench), where the transistor
trim at tt finds 9 to 31 and code 20. The trim-sweep record (`doc/trim_sweep.md`) was made before the
column benches took the macro's strobe.
