# PUCA 16 x 16 retention SRAM for SKY130

PUCA is a 256-bit static RAM hard macro, organised as 16 words of 16 bits, that keeps the settings of a
power-management chip while the rest of the chip sleeps. Its array is built from the 12-transistor
ultra-low-leakage cell of De Vos, Bol and Flandre ("12-transistor ultra-low-leakage SRAM cell",
Section 2), in which the off devices of each inverter see a negative gate-source voltage of about half
the supply. Every wordline rests at VNEG, 0.2 V below VSS, so the write and read ports are held further
off. The array leaks about 10.8 nA at 1.78 V and 105 C at the fast corner, and the macro reads a word
in about 3.4 to 4.2 ns from its read wordline. It uses nfet_01v8 and pfet_01v8 devices only, from 1.62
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
| CODE change to the next access | tCODE | 2 | us | a full-range step took 1.71 us at sf to settle within half a step |
| Rising edge of a write to SLEEP rising | tSW | 20 | ns | SLEEP 30 ns after the edge keeps every bit (periphery bench) |
| Read access, far read wordline at VDD/2 to Q at VDD/2 | tACC | at most 5 | ns | specification, slow corner, 1.62 V, 0 C, extracted array |

Every value above except tACC is one constant in `benches/include/timing.spice`, which every bench and
the model use.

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

One trim takes 2,485 cycles, 248.5 us at 10 MHz.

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
rows use code 22, the trim code of the typical corner, at every corner. A row marked pending is listed
in `signoff/pending` with its reason.

<!-- begin electrical table -->
<!-- end electrical table -->

The second table is printed by the model bench at each corner: the block figures that it simulates and
writes into the model's parameters, and the read access of the model against one transistor read of
the critical column taken by the same definition.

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
| standby | 256 times the cell leakage of the corner |

A read that the circuit would misread reads wrong in the model: a strobe before the bitline of a 1
has crossed VREF, a code outside the window, a VREF still settling after a code change or wake, or a
VREF under the latch's input floor. The model counts every access that breaks tWAKE, tCODE, tWP or
tSW, and a write cut by SLEEP leaves its word unknown.

The model's latch was measured with a 6 ns strobe, closer to the macro's (half the clock period) than
the column trim bench's 1.5 ns. At 25 C and 1.7 V the model's window starts 2 to 3 codes below the
transistor trim's (`doc/trim_sweep.md` against the trim rows) and ends at code 31 like it, except at
sf, where the transistor trim ends at 28. The trim code that the controller finds around the model
lies 0 to 2 codes below the transistor one (20 against 20 at sf, 21 against 22 or 23 elsewhere).
