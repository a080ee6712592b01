# Design notes

Each entry is a failure met while designing the macro, with its cause and the fix. Figures are from the
schematic, run with `signoff sim signoff/puca.toml BENCH --corner C` unless another run is named.

## Bitcell

### The DC operating point of the latch is not usable at gmin 1e-18
At gmin 1e-18 the currents that hold the storage nodes are attoamperes to picoamperes, and the DC solution
of the cross-coupled pair is ill-conditioned. Dynamic gmin stepping lands on the metastable point
(Q = QB, for example 0.48 V at ff, 105 C), and a DC sweep of a noise source jumps between branches from
one point to the next. The static benches therefore settle the cell with a long transient (1e4 s) from a
state that was written or forced, and the hold-margin bench bisects its noise with one such transient for
each trial. A transient started with `uic` was also wrong: the inner nodes start at 0 V and their charge
flipped cells, so every transient starts from an operating point with `.ic` on the storage nodes or from
a real write.

### Zero junction areas give a fixed 10 fA floor
With ad = as = 0 the kit's BSIM4 junctions gave a constant 1e-14 A at any bias, independent of gmin
and width, larger than the cell's own currents at 25 C. Every device of the project now has junction
areas and perimeters of its drawn diffusion.

### A parent netlist kept an old child
xschem writes the netlist of a child into the netlist of its parent, and signoff took the copy inside
puca_bitcell, so a resized puca_halfcell was not simulated. The Makefile now rebuilds every netlist when
any schematic changes.

### First sizing: the cell lost its data at 105 C
With N2 at W = 1 um and MP1 at W = 1 um in the VDDA n-well, both storage nodes settled to the same level
at 105 C (0.08 VDD at tt, 1.62 V). The reverse leakage of n+ on Q and X2 is about 3.5 pA/um2 at 105 C in
the kit's models, while N2 restores a 1 with its leakage at VGS = 0 and VSB near VDD, about 4 fA/um at
tt. The p+ diffusions of the kit's PMOS models barely leak, so no junction balance is possible on Q.
N2 was widened to 4 um in two fingers on one shared source, Q carries one shared n+ diffusion of MN1 and
MN7, and MN7 got L = 1 um. The stored 1 still sags to 0.3 to 0.7 VDDA at 105 C, because the n+ that N2
brings to X2 grows with its width as fast as its restoring current.

### A write was undone by the charge of X2
At ff, 0 C a full write left QB at 1.1 V once the wordline closed. X2 of the half that is written to 0 sat
near 1.5 V behind MP2, whose gate is the rising Q, and its charge flowed into QB after MN8 let go. Both
bitlines now stay at VSS for the first part of the wordline pulse, which drains X2 of both halves through
MP2 while Q and QB are low, and the data follows. WEN follows WR through twelve delay cells on both
edges, so the data arrives about 5 ns after the wordline opens (twdata in the timing include), and the
bitlines are released after the wordline has closed. With 1.5 ns and 3.5 ns of delay the write margin at
ss, 105 C fell to 14 mV and 178 mV, and with 5 ns it is above 840 mV at every corner.

### A stored 0 was lifted by the GIDL of MP2
With MP1 at W = 4 um in the VDDA n-well, a cell written at ss, 25 C flipped after about a second. MP2 of
the half that holds the 0 has its gate at the other node's 1 and its drain at the 0, and its GIDL is
0.3 to 0.6 pA whatever the temperature. MP1 restores the 0 with its leakage at VGS = 0 and 1.6 V of
reverse body bias, which is only femtoamperes. MP1 was moved into an n-well tied to VSS, which removes its
body effect, with L = 1 um so that its leakage at negative VGS in the other state stays small. L = 0.5 um
held at 1.62 V except at ss, 105 C, W = 0.42 um with L = 0.5 um flipped at sf, 0 C and ss, 25 C, and
W = 1 um with L = 1 um holds at every process, 0, 25 and 105 C, 1.62 V.

### Hold margin below the specification, and a bit lost at 105 C
With MP1 in an n-well at VSS the hold margin was 195 mV at tt, 105 C and 86 mV worst of 200 samples, and a
written cell left 1e4 s in sleep bias flipped at ss, 1.78 V, 105 C. The p+ source of MP1 in its VSS well is
forward-biased by X1 and clamps it at 12 to 41 mV, so MN1 loses its self-induced negative VGS and the
pull-down its hysteresis. Four sizings in that well (first sizing, N2 and MP1 widened in the VDDA well,
MP1 in a VSS well at L = 1 um, MN1 at L = 1 um) did not lift the margin. MP1 now sits in an n-well of its
own tied to X1, which removes the clamp. The attempts on that cell are in the table below.

| # | Half cell | Hold margin tt, 1.62 V, 0 / 105 C | Write margin fs, 0 C | Stored 1, 25 C, 1.78 V (worst corner) | Result |
|---|---|---|---|---|---|
| 1 | MP1 1/1 on X1, MP2 2, MN2 4 nf 2, MN1 0.42/0.15, MN7 0.42/1, old junction figures | 789 / 625 mV (no mismatch) | 316 mV | 0.61 VDDA (ss), the 0 rises to 0.25 at ff | write margin and stored levels missed |
| 2 | as 1 with MN7 L 0.5 | not run | 583 mV | not run | scratch deck, write margin alone |
| 3 | MP1 1/0.15, MN2 8 nf 4, MP2 1, MN7 L 0.5, contact-rule junctions | 852 / 469 mV | 857 mV | 0.54 VDDA (ss), 0.37 at ss, 105 C | the extra n+ of the wide MN2 on X2 sinks the 1 |
| 4 | MP1 1/0.15, MN2 4 nf 2, MP2 2, MN7 L 0.5, contact-rule junctions | not run | 871 mV | 0.72 VDDA (sf, tt) | stored 1 low at 25 C |
| 5 | as 4 with MP2 6, MN7 L 1 (the cell as built) | 742 / 867 mV (no mismatch) | 810 mV | 0.927 VDDA (sf) | every cell row met |

Attempt 1 is the direction of the cell study, measured through `signoff sim` on the schematic; the other
figures come from `signoff sim signoff/puca.toml BENCH --corner C` on the schematic, except where a scratch
deck is named.

### Write margin at fs, 0 C set by the length of MP1
With MP1 at L = 1 um the write margin at fs, 0 C fell to 316 mV (flip level 1.30 V). At 0 C the pull-down
stack of the half being written barely conducts, so MN7 alone holds Q down against MN2 and MP2. With MP1 at
minimum length the stack finishes the write, and MN7 could return to L = 1 um, which keeps its off leakage at
VGS = -0.2 V low. The write margin of the cell as built is 761 to 942 mV at 1.62 V over every corner at 0 and
105 C (`write_margin --corner C -j 2`).

### The stored 1 rests on the p+ sidewall of MP2
The stored 1 is set by a balance of femtoampere currents on Q and X2. At sf, 25 C, 1.78 V with MP2 at 3 um the
1 at 1.34 V loses 2.5 fA through MN7 at VGS = -0.2 V and 1.2 fA through MN1 at VGS = -0.16 V, against 2.0 fA
from MN2 (VGS near 0, VSB 1.34 V) and 1.5 fA from the p+ drain of MP2. A wider MN2 adds n+ on X2 in
proportion to its restoring leakage and does not help, while the p+ of a wider MP2 does, so MP2 is 6 um. The
p+ sidewall figure of the PDK's models has not been compared with silicon, so the stored 1 at 25 C depends on
it.

### Junction areas, wells and pitch from the layout rules

Diffusion extents follow the contact rules: a contacted end reaches 0.265 um past the gate (licon 0.17 um,
0.055 um from the gate, enclosed by 0.04 um of diffusion), and a contacted diffusion between two gates is
0.28 um long. Perimeters are those of the whole diffusion rectangle, gate edge included, as the kit's
symbols give them. Shared regions are split between the devices that share them.

| Node | Diffusion | Area (um2) | Perimeter (um) |
|---|---|---|---|
| VDDA | MN2 drains: the outer ends of the two-finger device, one shared with the other half, one with the mirrored cell | 0.56 | 4.56 |
| X2 | MN2 source between its fingers | 0.56 | 4.56 |
| X2 | MP2 source, contacted end | 1.59 | 12.53 |
| OUT | MP2 drain, contacted end | 1.59 | 12.53 |
| OUT | MN1 drain and MN7 source, one 0.28 um region split in two | 0.059 each | 0.70 each |
| X1 | MN1 source, contacted end | 0.111 | 1.37 |
| X1, VSS | MP1 source and drain, contacted ends, with an n+ tap butted to the source | 0.265 each | 2.53 each |
| BL | MN7 drain, shared with the mirrored cell | 0.059 | 0.70 |

Magic extracts no n-well diode, so the half cell has none. The two X1 wells (about 2 um2 and 5.6 um of
perimeter each) leak X1 towards VSS, which helps the stored 0 and takes a little of the negative VGS of MN1
in the half that holds the 1. This was not simulated; a wrapper with the kit's ps2nw diode on each X1
would show it.

The estimate places the two MP2 in one VDDA n-well in the middle of the cell, the two MP1 wells on X1 at its
left and right edges, and the NMOS devices in the gaps between. N-wells on different nets are 1.27 um apart,
an n-well encloses p+ by 0.18 um and n+ stays 0.34 um from an n-well.

| Part | Width (um) | Height (um) |
|---|---|---|
| VDDA well with both MP2 and its tap | 2.0 | 6.4 |
| MP1 well on X1 with its butted tap, each | 1.45 | 1.36 |
| NMOS gap, each side (MN2 strip 1.72 x 2.26, MN1 and MN7 1.84 x 0.42, read port 0.97 x 0.84) | 2.4 | up to 6.4 |
| spacing of the X1 wells of mirrored neighbours, half on each side | 1.27 | - |

The cell comes to about 11.0 um by 6.4 um (70 um2), set in height by the 6 um MP2. Splitting MP2 into two
3 um devices with their own contacted ends keeps the p+ it puts on OUT and X2 and gives about 12.4 um by
3.6 um (45 um2); that split was not simulated.

### Static benches on a settled point
The stored-level, standby, retention and hold benches each compare their last point with the point at half
their time. Trapezoidal integration let the stored levels wander by 4 to 10 mV between 5e3 s and 1e4 s at
105 C with steps of 5 s, and by hundreds of mV with steps of 100 s, and it also decided the last short step
of the old stored-level bench, whose last point at sf, 1.78 V, 25 C showed a collapse (-0.64 V and 2.44 V)
that the 9998 s before it did not. The static benches now integrate with Gear's method, the stored-level
bench limits its steps to 1 s (ngspice sets its least step in proportion to the largest, and with 5 s it
stopped on the wordline edge at three corners), and both its readings fall on time points that the
wordline source forces (5e3 s and 1e4 s). Each bench prints its settle figure beside the levels:

| Bench | Settle figure | Row |
|---|---|---|
| stored_levels | settle_mv: change of Q or QB from 5e3 to 1e4 s, or excursion outside the rails over that half | stored_levels_settled, at most 5 mV |
| standby | drift_pct of the array current from 5e3 to 1e4 s; lost_cells counts every cell whose written side no longer stands a quarter of VDDA above the other, or whose nodes leave the rails by 5 mV | standby_settled, at most 1 %; standby_cells_kept, 0 |
| retention (trim command and retention at 1.2 V) | settle_mv over every storage node of the column | retention_settled and retention_1v2_settled, at most 5 mV |
| hold_margin | unsettled_trials: trials whose kept difference changes sign between 1.6e4 and 2.1e4 s or that leave the rails by 5 mV | an unsettled trial counts as a flip |

The channel charge of MN7 and MN8, released as the write wordline falls to -0.2 V, drives a freshly written
0 down to about -0.14 to -0.19 V at 25 C, and it recovers over seconds. A rail check from the write onwards
failed stored_levels_settled at every corner (22 to 186 mV) on that excursion alone, while the drift over
the second half stayed under 0.2 mV, so the rail check covers the second half, as the comparison does.

At tt, 0 C, 104 of the 200 hold-margin samples had one to five trials that had not decided by 2.1e4 s: near
its trip point the cold latch decides over more than the 1e4 s left after the release (a scratch run settled
to 1.11e5 s had none unsettled, at 7 s a run). Such a trial now counts as a flip, so the margin printed is
one that the cell holds on a settled point.

The 1 and 0 hold margins of a cell without mismatch agree at 0 C (742 and 742 mV at tt, 1.62 V) but not at
105 C (867 and 961 mV), where they should agree within one bisection step (7.8 mV). Releasing the forcing
source over 1e4 s instead of 1000 s gave the same two figures (`signoff sim` of a scratch copy of the bench,
tt, 1.62 V, 0 and 105 C), so the difference does not come from the release. Removing trtol made 0 C worse
and did not change 105 C. Steps of at most 10 s or 100 s from a first step of 1 s gave the same two figures
again. The deck that `signoff sim` wrote for tt, 1.62 V, 105 C, run by hand in ngspice, gives 867.2 and
960.9 mV under the HSPICE compatibility mode that sign-off selects (hs or hsa), and 804.7 and 796.9 mV,
within one step of each other, under ps, spa, lt or no compatibility mode. So the difference follows the
way ngspice reads the kit's models and not the cell, which is symmetric by construction; which reading
causes it was not found. The kit's models are written for the hs mode, so the row keeps that mode and
takes the lesser of the two figures.

### Figures of the cell as built
Write margin at 1.62 V (`signoff sim signoff/puca.toml write_margin --corner C -j 2`), in mV:

| Corner | 0 C | 105 C |
|---|---|---|
| tt | 860 | 761 |
| ss | 835 | 793 |
| ff | 889 | 921 |
| fs | 810 | 842 |
| sf | 914 | 942 |

Crossings at 1.62 V, once each:

| Run | Hold margin, no mismatch (mV) | Stored 1 / 0 (VDDA) | rail excursion after the write (mV) | Write margin (mV) | Write disturb |
|---|---|---|---|---|---|
| fs, 105 C | 953 / 953, settled | 0.993 / 0.0001 | 22 | 842 | kept, 0.4 uV lift |
| sf, 0 C | 914 / 875, settled | 0.788 / 0.042 | 159 | 914 | kept, 1.1 mV lift |
| ss, 105 C | 945 / 961, settled | 0.993 / 0.002 | 130 | 793 | kept |
| ff, 0 C | 828 / 828, two unsettled trials | 0.899 / 0.001 | 153 | 889 | kept |

The rail excursion in the crossing table is that of the write transient, before the settled half.

## Read path

### Cold read at the slow NMOS corner
column_read at fs, 1.62 V, 0 C read every fresh 1 as 0 (9 errors): the fresh 1 was 0.79 V, RBL stood at 1.39 V
against VREF 1.28 V at the strobe, and the trim code found at 25 C could not serve the cold end, because at
fs the cold discharge (0.17 V) was less than half the discharge at 25 C (0.81 V). The read device N9 was
widened, and the reference string was moved down so that the window is set by the latch and not by the
range of codes.

A read discharges RBL through the two-device port of the selected cell (N10 gated by RWL on RBL,
N9 gated by Q to VSS). N9 is 3 um wide in two fingers and N10 stays at 0.84 um, because N9's drain
is the internal node RS and loads nothing, while each N10 drain is one of 16 on RBL. At this width a
fresh 1 empties RBL before the strobe at every corner and end, so the 1 no longer sets the lower
edge of the trim window. The lower edge is now where the NMOS input pair of the StrongARM stops
resolving a bitline at VSS within the cycle (VREF about 0.73 V at tt, 25 C), and the upper edge is
where the kickback on RBL brings a 0 within reach of VREF (about 0.15 V below the precharged RBL).
Both edges lie inside the string's range at tt, so the window is not clipped there.

The reference string has 38 equal res_high_po units (W 1 um, L 8.5 um, about 14 uA at 1.7 V) with
32 taps at VDD (4 + code) / 38, from 0.105 to 0.921 VDD in steps of VDD/38 (45 mV at 1.7 V). The
selector is a tree of transmission gates (PMOS 2 um, NMOS 1 um), because the taps below about
0.55 VDD do not pass a PMOS-only switch at ss, 0 C. The nominal code is 22 (VREF 26/38 = 0.684 VDD), the trim code found at tt.

Each sense amplifier buffers SAE locally with two inverters. In the macro and in the column
benches one SAE net strobes 16 latches, and under mismatch the slow shared edge left some latches
stuck at 1 (8 of the first 50 samples of column_mismatch read every 0 as 1, with 550 mV between
RBL and VREF).

| Parameter | Value |
|---|---|
| N9 / N10 | W 3 um (nf 2) / 0.84 um, L 0.15 um |
| String | 38 units, taps at VDD (4 + code) / 38 |
| Code step | VDD/38 |
| Nominal code (code_nom) | 22 |
| t_SAE | 4 ns (unchanged; 5 ns since the array was drawn, see Layout) |


### Column and trim benches as hard as the macro

The column benches (column_read, column_mismatch and the decks of the trim command) drive every
read wordline through puca_wldrv from an active-low select buffered by sky130_fd_sc_hd__buf_2,
and load each row with 30 fF of wire and one 12.6 um gate standing for the N10 gates of the other
15 columns. VREF carries 15 more puca_sense instances strobed with the measured one, on a
precharged bitline of their own. Write pulses are twpulse (15 ns) long.

The trim sweeps exactly the two patterns of the production trim (all zeros read on every row, then
all ones) at each code in one deck, and prints beside each code the highest RBL of a 1 and the
lowest RBL of a 0 at the strobe. The end read-backs (1.62 and 1.78 V, 0 and 105 C) read rows 0, 7,
8 and 15 in the two bounding backgrounds: a 0 under fifteen 1s read right after a 1 in the row
above, and a fresh 1 under fifteen 0s written over a 0 in the cycle before. trim_margin_codes is
the least distance of VREF from the RBL of the weakest 1 and the weakest 0 at the strobe over the
end read-backs, in code steps. column_mismatch reads every row in the all-zeros pattern, every row as a 1 written over its 0 and read at once, and a 0 under fifteen 1s read right after a 1 in the row above at rows 8 and 0.

Retention runs in the trim command at the trim code, hot (1.78 V, 105 C) and cold (1.62 V, 0 C),
in three decks each with gmin at 1e-18: the writes of alternating rows ending in sleep bias, 1e4 s
of sleep bias alone (Gear integration), and the wake with every row read twake later. One
transient does not work: with tmax at a fraction of the sleep, ngspice's least step is larger than
the 0.1 ns edges and the run stops with "timestep too small" at the first write, and with the
default tmax (the 1 ns print step) the sleep takes 1e13 steps. Each deck starts from the stored
levels at the end of the one before (.ic on Q, QB, X1 and X2 of every cell, released after the
operating point), and every other node from the operating point of its bias. The trapezoidal rule
rang by about 10 mV from step to step on the stored levels once the steps reached seconds, hence
Gear in the sleep deck. retention_settle_mv is the larger of the change of any storage node between 5e3 and 1e4 s and
its excursion outside the rails over that second half; the undershoot of a freshly written 0 below
VSS as the write wordline falls to VNEG (about 0.28 V at 1.78 V, 105 C) is recovered within about
10 ms and lies outside that window.


### Read path attempts

All figures come from `signoff sim` (continuous models).

| Run | Corner and condition | Schematic | Figures |
|---|---|---|---|
| column_read, 20 ns cycle, 15 ns write pulse | fs, 0 C, 1.62 V | N9 0.84 um, string 0.60 to 0.99 VDD | 9 errors, fresh 1 0.775 V, RBL of the 1 1.392 V, VREF 1.276 V |
| same | fs, 0 C, 1.62 V | N9 2 um | 0 errors, RBL of the 1 0.415 V |
| same | fs, 0 C, 1.62 V | N9 3 um | 0 errors, RBL of the 1 0.007 V, fresh 1 0.785 V |
| same | ss, 0 C, 1.62 V / sf, 105 C, 1.62 V | N9 3 um | RBL of the 1 0.000 V both |
| same | fs, 0 C, 1.62 V | N9 4 um | RBL of the 1 0.001 V; N10 at 2 um changes nothing |
| same, new string, code 15 | tt / fs, 0 C, 1.62 V | N9 3 um, string 0.11 to 0.97 VDD | 0 errors; access 4.01 / 4.40 ns; code_settle 207 / 230 ns |
| column_read with drivers and VREF load, code 15 | fs, 0 C, 1.62 V | as above, 36 units of L 8.5 um | 0 errors, RBL of the 1 0.061 V, of the 0 1.655 V, access 4.53 ns, code_settle 267 ns, string 14.4 uA |
| trim | tt | as above, no strobe buffer | first 12, last 27, code 19, window 16 codes, holes 0; ends 0 errors; trim_margin 11.74 codes (0 side, 1.566 V against VREF 1.036 V at 1.62 V, 0 C); retention 0 errors, settle 278 mV, drift 2.05 mV |
| trim, read cycle 8 ns (was 10 ns), rows 0, 7, 8, 15 in the end read-backs | tt | as above, no strobe buffer | first 13, last 27, code 20, window 15 codes, holes 0; ends 0 errors; trim_margin 10.74 codes; retention 0 errors, settle 278 mV, drift 1.78 mV; 12.6 CPU-minutes in all |
| read_access | ss | strobe buffer | access 4.15 ns at t_SAE (earliest strobe 0.69 ns, access there 0.97 ns), 6.3 CPU-minutes |
| column_read | fs / tt | strobe buffer, code 19 | 0 errors; RBL of the 1 0.061 / 0.000 V, of the 0 1.655 / 1.737 V, VREF 1.037 / 1.088 V; access 3.93 / 3.82 ns; code_settle 267 / 243 ns; 39 / 51 CPU-seconds |
| trim | fs | as above, no strobe buffer | passing codes 14 to 29 with a hole at 26 (a 0 read as 1 with 225 mV of margin), code 21, window 12 codes; ends at 1.62 V 0 C, 1.62 V 105 C and 1.78 V 0 C 0 errors (weakest 1 at 0.403 V, weakest 0 at 1.563 V, VREF 1.126 V at 1.62 V); stopped by the 10 minute limit at the last end |
| column_mismatch, first 50 of 200 samples | tt | as above, no strobe buffer | 42 samples 0 errors, 8 samples 2 to 16 errors (every 0 read as 1), margin 11.6 to 11.8 codes |
| column_mismatch, sample 22 | tt | strobe buffer in puca_sense | 0 errors (was 16), margin 11.66 codes |
| column_mismatch, sample 22 | tt | no strobe buffer, load latches on a buffer of their own | 0 errors |


### A hole at the top of the trim window
With the string of 36 units (top tap 0.972 VDD) the trim at tt found codes 13 to 31 passing with a hole at
code 30 (a 0 read as 1 with VREF 41 mV under the bitline of the 0), and code 31 passed the 0 with VREF
6 mV above that bitline, where the latch no longer decides by the input difference. The midpoint then
followed a pass that the circuit cannot be relied on for. Two more units above the top tap keep every tap
at least 0.08 VDD under a precharged 0. The trim of the 38-unit string (`signoff sim signoff/puca.toml trim
--corner C`, schematic):

| Corner | First, last | Code | Window | Holes | Ends errors | trim_margin (codes) | Retention hot, cold (bits) |
|---|---|---|---|---|---|---|---|
| tt | 14, 31 | 22 | 18 | 0 | 0 | 10.74 | 0, 0 |
| ss | 14, 31 | 22 | 18 | 0 | 0 | 8.33 | 8, 0 |
| ff | 13, 31 | 22 | 19 | 0 | 0 | 10.85 | 0, 0 |
| fs | 15, 31 | 23 | 17 | 0 | 0 | 5.10 | 7, 0 |
| sf | 13, 28 | 20 | 16 | 0 | 0 | 12.87 | 0, 0 |

The last passing code is the top of the range at four corners, so the upper edge of the window there is
the range and not the read; the lower edge, set by the latch near 0.80 V, moves by two codes over the
corners. The nominal code follows the trim at tt and is 22.

### Hot retention of the column lost at the slow NMOS corners
The retention decks of the trim command lost cells in the hot retention (1.78 V, 105 C) at ss and fs, and
nowhere else: 8 bits at ss and 7 at fs with a hand-over 20 ns after the writes, 3 at ss and 5 at fs in the
sign-off run of c44423d (2 us hand-over). The cells ended with both nodes near 1.75 V, while the single-cell
stored-level bench kept both states at the same conditions (0.994 and 0.002 VDDA at ss).

Cause: the first time step of the sleep deck. A 1 leaves the write at about 0.55 VDD (0.98 V at ss, 1.78 V,
105 C, 2 us after the write), and the cell pulls it up to the rail over about 1 ms. The sleep deck ran
`tran 10 1e4 0 50`, and ngspice took its first step from the print step of 10 s, over that pull-up, and the
implicit step landed the cell on the state with both nodes high. The single-cell bench starts at 1 ns and
follows the pull-up. A scratch copy of the ss sleep deck run to 0.1 s with steps of at most 1 ms kept every
cell: the 1 of row 1 rose from 0.99 V to 1.60 V at 1 ms and 1.769 V at 10 ms, and its 0 stayed at 3.6 mV
(runs by hand on the decks that sign-off wrote, in its compatibility mode).

Fix: the sleep deck starts with a print step of 1 us and keeps its largest step of 50 s. On the same ss deck
every cell kept its state through 1e4 s (1.7689 V and 3.6 mV, no change from 5e3 to 1e4 s), in 37 s of CPU
instead of 6 s. `signoff sim signoff/puca.toml trim --corner fs` (schematic) then read 0 wrong bits in the
hot and cold retention with retention_settled 0.11 mV, and `signoff sim signoff/puca.toml retention --corner tt`
0 bits with 0.01 mV.

### Write margin lost to the same jump
write_margin read 305.7 mV at ss, 1.62 V, 105 C in the sign-off run of c44423d (flip level 1.314 V). The
bench ran each trial as `tran 1n 1e4 0 100`, and with steps of up to 100 s the end of a trial followed the
solver's path: run by hand on the deck that `signoff sim` wrote (same compatibility mode), a trial at a
wordline level of 1.20 V ended with the written 1 at 1.443 V and its 0 at -43 mV, still moving, and the
written 1 one microsecond after the pulse differed by 50 mV from the run with small steps. With steps of
at most 1 s the trials at 1.20, 1.25 and 1.30 V all ended written (1.609 V and 3.5 mV). With that bound,
`signoff sim signoff/puca.toml write_margin --corner ss --at temp=0,105 --at vdd=1.62` gives 814.0 mV at
0 C and 842.5 mV at 105 C (schematic). The planted fault on the write wordline label, applied to a scratch
copy with the new bench, gives 0 mV at tt, 1.62 V, 105 C, so it now aims at a row that passes without it.

write_disturb also runs 1e4 s from a full state with large steps (`tran 10 1e4`); with steps of at most
1 s it gives the same figures at sf, 1.62 V, 105 C (Q 0.00475 VDDA, lift 0.121 mV, no flip), so it was left
as it is.

### Column bench too slow
`.tran 20p` also caps the largest step of ngspice at 20 ps, and the column bench took 5 min 49 s. With
`.tran 5n` it takes about 14 s with the same figures.

### Low taps of the reference did not settle at ss, 0 C
The PMOS pass switches of the first selector barely conducted below about 0.55 VDD, so the string was
limited to 0.60 to 0.9875 VDD. That range clipped the trim window at tt and fs (first code 0, last 31), so
the selector is now a tree of transmission gates and the string spans 0.105 to 0.921 VDD.

### Kickback through the input pair
With a 2 um input pair the StrongARM kickback pulled a floating RBL down by about 150 mV. The pair was
halved to 1 um.

### The weakest 1 is one written over a 0
At ss a 1 written over a 0 reaches only about 0.79 V. With t_SAE = 3 ns it left 20 mV of margin at the
nominal code, so t_SAE stays 4 ns, and the column benches read a 1 written over a 0 in the cycle before.

### Trim decks over their CPU cap
The first trim took 3 min 49 s at tt and 4 min 10 s at ss. `.option bypass=1` in the trim decks and a
precharge that is released with the wordline in read cycles brought it to 2.5 to 3.3 min.

### Column benches on the macro's strobe
The column and trim benches held SAE for 1.5 ns in a 9 ns read cycle, a strobe that the macro never uses,
and near the latch's input floor the latch needs longer: at fs, 25 C code 12 was undecided 1.6 ns after the
strobe and read correctly by 20 ns. Every column bench (the trim with its end read-backs and retention,
column_mismatch, column_read and the model bench's transistor read) now runs one access per 100 ns clock,
with the read wordline open while the clock is high, SAE from t_SAE after the rising edge until the clock
falls, the precharge released with the wordline and back 0.5 ns after it falls, and the write data
t_WDATA after the write wordline opens. The write wordline is open for the whole high phase, so a fresh 1
at fs, 0 C, 1.62 V reaches 0.820 V against 0.758 V after the 15 ns pulse of before. The 15 other latches of
the macro sit on VREF as instances, each on a bitline of its own with the wire load and the read port of a
settled 1 that opens in every read of a 1, so their bitlines fall when the pattern reads 1. They kick VREF
by 9 to 19 mV during the decisions (vref_kick_mv), where one instance with m=15 on a precharged bitline
moved it by less than 1 mV. A test in `make test` fails on any m= on a subcircuit of the project in every
deck that CI runs, including the decks that the commands write.

The mismatch deck leaves the load latches out, because they add as many devices as the column and their
kick is about 2 % of its worst margin, and drives its read wordlines from the bench through 300 ohm, as
the write wordlines are: one sample then takes 8.9 CPU-s against 16.5, and RBL at the strobe moves by at
most 8 mV (tt, sample 2, by hand on the deck that the command writes). The mismatch deck writes all zeros
and all ones each in one cycle and reads every row after each: over 200 samples at tt the worst margin
was 491.0 mV (mean 494.62, sigma 1.41) against 490.9 mV (494.65, 1.42) with a write before each read,
per sample within -1.10 to +0.50 mV, both with the wordline drivers.

The trim sweeps in the order of production in one transient, with 1 us after each code change, and reads
rows 0 and 15 at each code. A sweep of all 16 rows (`TRIM_SWEEP_ROWS=all`, on commit 16eeb66) gave the
same pass table at all five corners, with the weakest bitlines within 1 mV and the mean VREF over the reads
of a code within 10 mV (ss, code 17). It reads eight times as many rows and took about an hour of CPU a
corner, five runs at once. The end read-backs read row 8 in both bounding
backgrounds, which gave the same margins as rows 0, 7, 8 and 15 within 0.02 codes at tt and fs. Decks run
with KLU, device bypass and a largest step of 10 ns; at tt a 2 ns and a 10 ns step gave the same read
bitline, access time and kick, and code_settle within 0.2 ns. The strobe has the flat corners of the
whole-macro benches, a breakpoint every 0.2 ns for 1.6 ns after its edge (see "Zeros misread at the top
of the sweep at sf").

A read counts only when the latch decided the bit within its own strobe, because a latch that does not
decide leaves Q at the bit of the read before. Each read line carries Q at the end of the cycle and as
the strobe rises, and the StrongARM's outputs at the end of the strobe. The read passes when Q holds the
bit written and either Q moved to it while SAE was high or, where Q held it already, the output of that
bit (OV for a 1, OR for a 0) stands below VDD/2 with the other above it. `tests/test_strobe.tcl` runs a
column deck at tt with two strobes withheld, and both reads must count as errors.

### The trim on the macro's strobe
`signoff sim signoff/puca.toml trim --corner tt,ss,ff,fs,sf` on commit 16eeb66 (schematic), with the
weakest levels over the four end read-backs, all at 1.62 V and 0 C:

| Corner | First, last | Code | Window | Holes | Ends errors | trim_margin (codes) | Weakest 1 (V) | Weakest 0 (V) | VREF kick (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 31 | 20 | 23 | 0 | 0 | 13.02 | 0.000 | 1.580 | 15.7 |
| ss | 10, 31 | 20 | 22 | 0 | 0 | 12.97 | 0.019 | 1.577 | 13.0 |
| ff | 8, 31 | 19 | 24 | 0 | 0 | 14.10 | 0.000 | 1.585 | 17.4 |
| fs | 10, 31 | 20 | 22 | 0 | 0 | 12.96 | 0.124 | 1.579 | 14.8 |
| sf | 8, 31 | 19 | 24 | 0 | 0 | 14.15 | 0.000 | 1.585 | 16.6 |

With the strobe held for 45 ns the latch resolves a 1 down to code 9 at tt (14 with the 1.5 ns strobe) and
down to code 8 at ff and sf; below that its input pair sits under its floor and the latch does not decide
within the strobe. The last passing code is the top of the string at every corner, so the window is
clipped at its top, and the margin row (trim_margin, at least 2 codes) and not the edges carries the
figure. The trim code at tt is 20, and the nominal code of the timing include follows it (it was 22).
The fresh 1 at fs, 0 C, 1.62 V leaves N9 in weak inversion: RBL falls to 0.049 V by the strobe
(column_read.rbl_one), or 0.124 V for a 1 written under fifteen 0s (end read-back), and the note beside
N9 says so.

### Failures on the way to the macro's strobe
- The model bench's latch bisection gave a band of 42.7 mV with steps of up to 0.1 ns, and no band with
  1 ns, against 30.0 mV with 10 ps steps: a StrongARM near balance resolves within the solver's step. The
  latch decks take steps of at most 30 ps (29.4 mV at tt), and every latch delay lies within 10 ps of the
  10 ps run.
- A 500 ns wait after a code change left VREF 9.4 mV short in the middle of the string, where the tap
  impedance is highest, so the sweep waits 1 us (at most 1.9 mV short).
- Tcl's `string is double` accepts `nan`, so a garbled read counted as a read. The read parser takes plain
  numbers only, with a test.
- ngspice takes `//` in a line as the start of a comment, so an include path that contains it is cut short.

### Reads counted without a decision
The trim at sf gave the window 0 to 28 and code 14, and trim_margin and the end read-backs at sf were
judged at that code, which is not the code that the trim finds. The column decks judged a read by Q at
the end of its cycle alone and strobe only in read cycles, so a latch that did not decide kept the Q of
the read before. At sf the sweep misread the zeros at codes 29 to 31 (next note), Q still held 1 when the
ones pass began at code 0, and codes 0 to 7, where VREF (0.18 to 0.49 V) lies under the latch's input
floor, counted as passes although no latch decided. Each read now counts only on a decision in its own
strobe (see "Column benches on the macro's strobe"), and `tests/test_strobe.tcl` withholds two strobes of a
column deck and fails unless both reads count as errors. A first version took the decision from the
StrongARM's outputs alone: the first read of a 1 at ff, code 8 then failed with OV at 0.856 V against a
limit of 0.85 V, although Q rose from 0 to 1 within that strobe, because the output latch's threshold at
ff lies above 0.856 V. Q moving to the bit within the strobe therefore also counts.

### Zeros misread at the top of the sweep at sf
At sf, 25 C, 1.7 V the sweep read zeros as ones at codes 29 to 31 with RBL at 1.723 V against VREF at
1.478 to 1.569 V: OV fell although DR, under the higher input, fell faster. A scratch deck of those codes,
written by the trim's own deck writer, misread the same way with a largest step of 10 ns or 1 ns and with
or without device bypass, and read right with trtol 1, reltol 1e-4, Gear, or flat corners on the strobe.
The latch regenerated inside one trapezoidal step, as it had in the whole-macro bench (see "Sense
decisions taken between two time points"). The column decks now strobe with the same flat corners,
which live once in `scripts/common.tcl`. The sweep at sf then reads every zero right and finds 8 to 31
and code 19. On the sweep deck at sf, run beside the other variants so that all shared the same load, the
corners took 661 CPU-s against 593 without them (624 with four corners, 661 with Gear and no corners).

## Control and drivers

### Precharge overlapping the read wordline
With PRE_B = CLK or SLEEP the precharge turned on 0.15 ns before RWL had closed at ss. PRE_B now also
waits for CLK through one delay cell, which leaves 0.37 ns between PRE_B rising and RWL rising at tt.

### The latch race was hidden from a data check
With latches that open at CLK fall no cell flipped at tt, because the new data arrived when the wordline
was already closing. The periphery bench therefore samples the bitlines between the wordline closing and
their release, and caught the race (32 errors) when the latches were made to open at CLK fall.

### Oxide stress at ff
A wordline dipped 13 mV below VNEG at ff when the write bitlines were released, so an oxide saw 1.993 V
against the 1.98 V limit in the periphery bench, which then fed VNEG through 100 ohm with no decoupling. The
top cell carries a cap_mim_m3_1 of 30 um by 30 um on VNEG (about 1.8 pF at 2 fF/um2), and the periphery bench
now carries the same instance. The wordline driver and the write driver were then redesigned against a
stricter measure, as follows.

### Oxide measure

The first measure, `oxide_peak_v` of the periphery bench, was the highest saved net over the lowest at any
instant. It read 2.039 V at ff, which paired PRE_B at 1.839 V with a wordline at -0.200 V, two nets that
share no device, and it could not see inside the PDK's standard cells. The figure is now taken per device
by `scripts/oxide.tcl`. The script flattens each bench to its devices (the deck and its includes, the
xschem leaves, the sky130_fd_sc_hd cells and the reduced extraction of the array) and measures five
terminal pairs of every MOSFET: gate to source, drain and body, drain to body and source to body. A PMOS
adds its n-well to the substrate, and an NMOS on VNEG adds its p-well to the deep n-well on VDD and the deep
n-well to the substrate. MIM capacitors and poly resistors have neither gate oxide nor junction and are
counted and left out. A device's kind is its outermost block, with the wordline driver split into its NMOS
on VNEG, its NMOS on VSS and its PMOS; anything outside a block is the testbench.

The distinct pairs of each kind are measured in groups of 64 by a Verilog-A element, `oxide_group` in
`benches/include/oxide.va`, compiled by OpenVAF. At every instant it puts out 10 V plus the largest
absolute voltage of its pairs, and 10 V plus 1 uV times the index of that pair; the deck takes the peak of
each output over time and writes it to a file in its run folder. The 10 V offset keeps ngspice's relative
tolerance on these outputs above the error of the nets that they follow. After the run, signoff's `post`
step (`oxide.tcl report`) flattens the run's own netlist, checks that every pair of every kind was measured
exactly once, and prints the worst device of each kind with its pair and time. The spread of the highest
net over the lowest is kept as information, from `oxide_span` elements over every net. The elements load
nothing: the periphery run took the same 1307 time points and 4417 iterations with them as without.

Saving the nets instead would not fit the whole macro, whose 2,938 device nets at 14,284 time points hold
about 336 MB, and behavioral sources were too slow (200 B-sources of 64 pairs took 95.6 s for 2011 time
points, against 0.2 s without them). With the elements the macro at tt took 1147 CPU-s against 1146 and
46 MB less memory than with the old bound's 890 saved vectors.

The project row `oxide_peak` holds the figure to 1.98 V at 1.78 V, 0 and 105 C at every process corner, and
`oxide_step` holds the change of the figure to 2 mV when every step is halved (see "Truncation error and
the overshoot figures"). At 1.78 V the limit equals VDD - VNEG, so a net that rises 1 mV above VDD while a
wordline rests at VNEG breaks it.

### Wordline driver

The driver switches the wordline with narrow devices and then holds it with wide stacks that a small
inverter (the wordline sense, output WLB) turns on once the wordline has crossed its threshold.

| Device | W/L (um) | Nets (D G S B) | Role |
|---|---|---|---|
| MP1 | 0.42/0.15 | WL INB VDD VDD | rising edge |
| MN1 | 0.42/0.15 | WL INB VNEG VNEG | falling edge |
| MP3, MP2 | 4/0.15 each | PS INB VDD, WL WLB PS | holds the open wordline at VDD |
| MN3, MN2 | 2/0.15 each | NS INB VNEG, WL WLB NS | holds the closed wordline at VNEG |
| MP4, MN4 | 1/0.15, 0.42/0.15 | WLB WL VDD/VSS | wordline sense |

MN1, MN2 and MN3 sit in the p-well on VNEG, isolated by deep n-well on VDD. In sleep INB is at VDD and WLB
at VDD, so MP3 and MP2 are both off and only MP1 leaks from VDD.

The slow edges matter to the cells. With the earlier inverter (MP1 2 um, MN1 1 um) the write wordline
fell in 0.26 ns at ff, and the channel charge of the long access devices went into the storage node
written to 0, which dipped to -0.212 V (row 7) and -0.226 V (row 8). With the narrow MN1 the wordline
takes 0.62 ns to fall, the charge leaves through the bitline held at VSS, and the node dips to -0.170 V
(scratch deck at ff, 105 C).

### Write driver

The final PMOS of each bitline (MP4, MP7) is now 0.42/0.5 um instead of 1/0.15 um, so a data edge
is slower than 2.2 ns at ff (2.2 ns at L = 0.35 um in a scratch deck) instead of 0.53 ns. The open write wordline sees the rising bitlines through 16
conducting access devices, and with the fast edge it was pushed 152 mV above VDD. The release edge was
already slow (MN4, MN7 at L = 0.5 um). Both edges stay within the write timing: data 5 ns after the
wordline opens, and 10 ns of data before it closes.

### Overshoot shown by trapezoidal integration
With the default trapezoidal method a decoder select rang to 97 mV above VDD when its wordline closed.
With Gear's method (`.options method=gear`, as in the whole-macro testbenches) the same edge reaches
11 mV, so the testbench now uses Gear.

### The old figure watched the wordlines only
The first measure was VDD minus the lowest wordline, 1.9934 V at ff. Over every saved net the same
design reads 2.1355 V, set by the open write wordline above VDD when the data arrives.

### STREN above VDD when SLEEP rises
STREN drove nothing in the testbench and overshot VDD by 83 mV at ff and 196 mV at ss when SLEEP rose.
In the macro it drives the 4 um foot switch of the reference string, which the testbench now carries.
It still rose 81 mV above VDD at tt, because the rising SLEEP kicks the output through the input
Miller capacitance before the NMOS pulls it down. STREN now comes from inv_1, whose smaller input
capacitance kicks it less, and the tt figure fell from 1.980901 V to 1.979206 V.

### Attempts

| # | Design | Corner | oxide_peak_v | Above VDD (mV) | Below VNEG (mV) | Peak set by |
|---|---|---|---|---|---|---|
| 0 | first cut, old measure (wordlines only), no VNEG decoupling, trapezoidal | ff | 1.9934 | not measured | 13 | WWL at the release |
| 1 | first cut, new measure, VNEG decoupling, Gear | ff | 2.1355 | 151.7 | 23.3 | open WWL8 when data arrives (254.8 ns) |
| 2 | new wordline driver, write data edge at L = 0.5 um | ff | 2.0627 | 82.7 | 10.2 | STREN when SLEEP rises (580.1 ns) |
| 2 | same | ss | 2.0160 | 196.0 | 16.9 | STREN when SLEEP rises (580.2 ns) |
| 3 | as 2, MP4 of the wordline sense at 1 um, STREN loaded | ff | 2.0394 | 59.4 | 10.5 | PRE_B when CLK rises (50.5 ns) |
| 3 | same | tt | 1.980901 | 80.9 | 11.2 | STREN when SLEEP rises (580.1 ns) |
| 3 | same | ss | 1.920291 | 100.3 | 16.9 | STREN when SLEEP rises (580.2 ns) |
| 4 | as 3, STREN from inv_1 | tt | 1.979206 | 79.2 | 11.2 | CLK from the testbench buffer (100.1 ns) |
| 4 | same | ff | 2.039382 | 59.4 | 10.7 | PRE_B when CLK rises (50.5 ns) |

Attempts 1 and 3 came from the same testbench, except for the STREN load; attempt 0 is the testbench as
it was.

### Why the row stays unmet at ff

At ff the figure is 2.039382 V (attempt 4). The row leaves no room there, and every switching net
overshoots its rail by some tens of millivolts through the capacitance of the device that drives it
or of the device it faces. The largest excursions of attempt 3, listed from the saved vectors, are:

| Net | tt, 1.7 V (mV) | ff, 1.78 V (mV, attempt 2) | Cause |
|---|---|---|---|
| STREN above VDD | 80.9 | 82.7 | SLEEP edge through the input capacitance (now inv_1) |
| CLK, SLEEP above VDD | 79.2, 70.9 | 52.7, 47.8 | testbench input buffers with 100 ps edges |
| CLAMP, WR, RD, PRE_B above VDD | 52.4, 47.7, 38.7, 41.2 | 37.4, below 36, below 36, 59.4 | control cells, same mechanism |
| write driver DB above VDD | 41.0 | 44.6 | data inverter as D changes |
| WLB above VDD | 35.2 | 54.0 | the rising wordline through MN4 and MP4 (MP4 widened in attempt 3) |
| Q or QB above VDDA | 33.5 | 39.6 | the rising write wordline through the access device |
| open WWL above VDD | 29.3 | below 36 | data bitlines rising through 16 open access devices |
| NS, wordline below VNEG | 11.2 | 10.2 | INB falling through MN3, RBL clamped at sleep, bitline release |

None of these comes from a single device that a size can remove. A net driven to a rail through an on
resistance R moves past that rail by R times the coupled current, which is never zero. Slower edges and
stiffer holds scale the excursions down, as the table of attempts shows (151.7 mV above VDD to 59.4 mV
at ff), but none reaches zero. At tt, ss, fs and sf the supply is 1.7 or 1.62 V, the same excursions
fit within the 80 or 160 mV left, and the row holds.

The remaining ways to hold 1.98 V at 1.78 V lie outside these blocks:
- VNEG could follow VDD so that VDD - VNEG stays below 1.98 V by a margin (for example -0.15 V at
  1.78 V), which is a change to the locked corner parameter and to the rail that feeds VNEG;
- the wordlines could rest at VSS while awake and reach VNEG only in sleep, where nothing switches. The
  row on unselected wordlines (at most 0 mV) would then sit at its limit during every access.

### Timing and function, attempt 3 and 4

| Run | wwl_delay_ns | rwl_delay_ns | wl_close_ns | release_after_wl_ns | peak_unselected_mv | errors | cell_errors | periphery_current_ua |
|---|---|---|---|---|---|---|---|---|
| tt | 1.979 | 1.272 | 0.715 | 5.229 | -178.7 | 0 | 0 | 14.34 |
| ff | 1.432 | 0.917 | 0.579 | 4.138 | -172.6 | 0 | 0 | 17.62 |
| ss | 2.875 | 1.888 | 0.964 | 4.656 | -182.3 | 0 | 0 | 14.28 |
| fs | 1.807 | 1.269 | 0.788 | 5.669 | -180.4 | 0 | 0 | 13.64 |
| sf | 2.539 | 1.535 | 0.766 | 7.010 | -179.2 | 0 | 0 | 14.22 |

The first cut read wwl_delay_ns 0.574, rwl_delay_ns 0.436 and periphery_current_ua 24.5 at ff. The
wordlines now rise more slowly, and the read access time, which the read-access testbench takes from the
rise of RWL, must be checked again with these drivers.

### Sleep leakage of the drivers

One driver with INB at VDD and its wordline at VNEG draws 15.0 nA from VDD at ff, 1.78 V, 105 C
(gmin 1e-15, scratch deck on the continuous models), against 194 nA for the first cut, whose 2 um PMOS
leaked straight into VNEG. The 32 drivers draw 0.48 uA instead of 6.2 uA, all of it from VDD.

### Run time

One periphery run at tt takes 163 to 181 s of CPU and at ff 162 to 172 s, with 1.4 GB peak memory
(`/usr/bin/time` around `signoff sim`). The first cut took 123 s at ff, before Gear, the decoupling
and the added vectors.

### Crossing runs

These runs cross the process with the other temperature, and ff with the low supply. They are not rows
of the sign-off. Every run is of attempt 4, made with
`signoff sim signoff/puca.toml periphery --corner C --at temp=T [--at vdd=1.62]`.

| Run | oxide_peak_v | Above VDD (mV) | Below VNEG (mV) | Peak at (ns) | errors | cell_errors |
|---|---|---|---|---|---|---|
| fs, 105 C | 1.894795 | 74.8 | 7.7 | 100.1 | 0 | 0 |
| sf, 0 C | 1.906008 | 53.9 | 82.2 | 588.2 | 0 | 0 |
| ss, 105 C | 1.887515 | 67.5 | 8.4 | 100.1 | 0 | 0 |
| ff, 0 C, 1.62 V | 1.930643 | 67.8 | 76.1 | 600.1 | 0 | 0 |

At the corners, attempt 4 reads 1.979206 V at tt, 2.039382 V at ff, 1.908903 V at ss and 1.884029 V at
sf. Attempt 3 read 1.9177 V at fs, with its peak on CLK at 100.1 ns, away from the SLEEP edge.

### Write driver stack node below VSS when cold
Cold, the series node WBLB_S (and WBL_S) of a write driver whose data device is off dips 96 mV below VNEG
(-0.296 V at ff, 0 C, 1.62 V, attempt 3) when WEN falls. MN6 couples the falling WEN into a node that nothing
holds, and at 0 C the junctions do not pull it back within the cycle. At 1.62 V the figure still holds,
but the same kick at 1.78 V would put about 2.08 V across MN5. Swapping the order of the stack does not
remove it, because the node then floats under the data device instead; a small NMOS from the node to
VSS gated by WEN inverted, or a single gated inverter, would hold it and has not been tried yet.

### The same measure on the whole macro
The macro bench carries the same elements over all 5,181 devices (10,913 pairs in 177 groups) and prints
the worst as `macro.oxide_peak_v` for the row `oxide_peak_macro`. It runs at ngspice's default truncation
tolerance and a 5 ns largest step, so its overshoots may read tens of millivolts low; the converged figure
is the periphery bench's. At tt (`signoff sim signoff/puca.toml macro --corner tt`, extracted array, the
sequence of the time before the idle cycles were removed) it read 2.031 V, on the gate of X6 of the
precharge delay cell of the control block at 5350 ns, where the old bound had read 1.979 V.

### Truncation error and the overshoot figures
At ngspice's default trtol of 7 the edges of the standard cells are stepped over. Scratch decks of the first
250 ns of the periphery bench at ff, 1.78 V, 105 C gave, in volts:

| Setting | Time points | Control | Decoder | Write driver | Testbench | Driver PMOS |
|---|---|---|---|---|---|---|
| trtol 7, tmax 500 ps | 776 | 2.1280 | 1.8292 | 1.8250 | 1.9966 | 2.0051 |
| trtol 1, tmax 500 ps | 1307 | 2.1613 | 1.9122 | 1.8472 | 1.9996 | 2.0121 |
| trtol 0.2, tmax 500 ps | 2081 | 2.1742 | 1.9151 | 1.8733 | 2.0041 | 2.0119 |
| trtol 0.2, tmax 20 ps | 13402 | 2.1736 | 1.9163 | 1.8733 | 2.0033 | 2.0119 |

At trtol 1, a largest step of 250 ps instead of 1 ns moved nothing by more than 0.1 mV, so halving the
largest step alone tests nothing near the edges. The periphery bench runs at trtol 1, and the step bench
(`benches/periphery_step.spice`) runs the same circuit again with the largest step halved and trtol divided
by 8, which halves every step under second-order Gear integration, where the step allowed goes as the cube
root of trtol. At ff, 1.78 V the bitcell and the three kinds of the wordline driver moved by 2 mV or less,
and the decoder, the control logic and the write driver by 11 to 49 mV (`signoff sim signoff/puca.toml
periphery_step --corner ff`): those figures have not converged, and `oxide_step` is in the pending list.

### Delay cells of the control block
The worst device of every run at 1.78 V is in a sky130_fd_sc_hd__dlygate4sd3_1 of the control block (the
WEN release chain and the precharge delay), at 2.18 V from gate to source: 2.1776 V at sf, 1.78 V, 0 C
(schematic, `signoff sim signoff/puca.toml periphery`). The middle node of that cell has long (0.5 um)
devices, and the gate-drain overlap of those devices couples the cell's fast first-stage edge into it, so
the node swings 0.40 V below VSS and 0.25 V above VDD (one cell driven through buf_2 at ff, 105 C, steps of
2 ps, a scratch deck). The gate of X6 and the source junction of X1 then see VDD plus 0.40 V. The fix is a
delay whose stages are driven at their own slew, such as buffers, or a delay cell without long middle
devices, followed by a new per-device run; it is left to the change that cuts the periphery in sleep.

Worst device of each kind over the periphery runs at 1.78 V, 0 and 105 C (schematic):

| Kind | Worst (V) | Where | Device and pair |
|---|---|---|---|
| control | 2.1776 | sf, 0 C | X6 of the release delay cell: its middle node to VDD |
| wordline driver, NMOS on VNEG | 2.0268 | fs, 0 C | MN2 of a read driver, gate to body (WLB to VNEG) |
| wordline driver, PMOS | 2.0140 | fs, 0 C | MP1 of a write driver, gate to drain (select to wordline) |
| bitcell | 2.0123 | ss, 0 C | MN10, gate to drain (read wordline to a precharged RBL) |
| testbench | 2.0060 | fs, 105 C | an access-device load, gate to drain (VNEG to WBL) |
| wordline driver, NMOS on VSS | 1.9996 | sf, 0 C | MN4 of a read driver, gate to drain |
| decoder | 1.9562 | ss, 0 C | a drain to body |
| write driver | 1.9052 | ss, 0 C | MN1, drain to body |

### Periphery bench made shorter
The periphery bench now runs at half the clock period, as the macro bench does: a write of row 7 with 0000,
a write of row 8 with FFFF with address and data changing 1 ns after the edge, a read of row 7, a write of
row 7 with FFFF cut by SLEEP 20 ns after its edge (tsleep_write), a cycle asleep with a write on CE and a
wake 20 ns into its high phase, and a read of row 7. It lasts 325 ns instead of 950 ns. Most of the old cost
was the first operating point: under the cells' .ic the default solver took 66 s and 1,815 iterations with
dynamic gmin stepping failing, and KLU 6.4 s. The loads that stand for the unselected write wordlines and
for the 14 off access devices on each bitline have the cell's access length of 1 um.

## Crossing runs

These runs cross the process with the other temperature, and ff with the low supply. They are not rows
of the sign-off. Every run is of attempt 4, made with
`signoff sim signoff/puca.toml periphery --corner C --at temp=T [--at vdd=1.62]`.

| Run | oxide_peak_v | Above VDD (mV) | Below VNEG (mV) | Peak at (ns) | errors | cell_errors |
|---|---|---|---|---|---|---|
| fs, 105 C | 1.894795 | 74.8 | 7.7 | 100.1 | 0 | 0 |
| sf, 0 C | 1.906008 | 53.9 | 82.2 | 588.2 | 0 | 0 |
| ss, 105 C | 1.887515 | 67.5 | 8.4 | 100.1 | 0 | 0 |
| ff, 0 C, 1.62 V | 1.930643 | 67.8 | 76.1 | 600.1 | 0 | 0 |

At the corners, attempt 4 reads 1.979206 V at tt, 2.039382 V at ff, 1.908903 V at ss and 1.884029 V at
sf. Attempt 3 read 1.9177 V at fs, with its peak on CLK at 100.1 ns, away from the SLEEP edge.

### Write driver stack node below VSS when cold
Cold, the series node WBLB_S (and WBL_S) of a write driver whose data device is off dips 96 mV below VNEG
(-0.296 V at ff, 0 C, 1.62 V, attempt 3) when WEN falls. MN6 couples the falling WEN into a node that nothing
holds, and at 0 C the junctions do not pull it back within the cycle. At 1.62 V the figure still holds,
but the same kick at 1.78 V would put about 2.08 V across MN5. Swapping the order of the stack does not
remove it, because the node then floats under the data device instead; a small NMOS from the node to
VSS gated by WEN inverted, or a single gated inverter, would hold it and has not been tried yet.

### The same measure on the whole macro
The macro bench takes the same figure over the same groups of nets under the top cell (the rails, CLK,
SLEEP, the control outputs, every select, wordline and bitline at both ends, the inner nets of the 32
wordline drivers and 16 write drivers, and Q and QB of all 256 cells), about 900 saved vectors in all, and
prints it as macro.oxide_peak_v for the row oxide_peak_macro.

## Crossing runs

The shortest bench of each block was run once outside CI at the crossings of process and temperature that
the corners do not hold (slow NMOS hot, fast NMOS cold, ss at 105 C, ff at 0 C and 1.62 V). The cell's are in
"Figures of the cell as built" and the periphery's under "Crossing runs" of the driver notes; no case failed
there.

The read path's shortest bench is column_read (`signoff sim signoff/puca.toml column_read --corner C
--at temp=T --at vdd=1.62`, schematic, code 22):

| Crossing | errors | RBL of the fresh 1 (V) | RBL of the 0 (V) | VREF (V) | fresh 1 (V) | access (ns) | code_settle (ns) | string (uA) |
|---|---|---|---|---|---|---|---|---|
| fs, 105 C | 0 | 0.0006 | 1.658 | 1.111 | 0.819 | 3.35 | 281 | 12.9 |
| sf, 0 C | 0 | 0.0000 | 1.653 | 1.111 | 0.866 | 2.68 | 233 | 13.6 |
| ss, 105 C | 0 | 0.0027 | 1.655 | 1.111 | 0.838 | 2.99 | 353 | 11.5 |
| ff, 0 C | 0 | 0.0000 | 1.655 | 1.111 | 0.838 | 3.20 | 181 | 15.8 |

The reference string against its switches: the decks of the ss, 105 C and ff, 0 C runs above, run by hand
with the resistor corner swapped (ss with res low, ff with res high). VREF at code 22 is 1.1109 and 1.1106 V,
against 1.1107 and 1.1109 V at the locked resistor corners, so the transmission gates take no visible share
of the string; code_settle is 302 and 220 ns, the string current 15.3 and 11.9 uA, and the read gives 0
errors in both.

The trim is not a block; its end read-backs already run at 1.62 and 1.78 V, 0 and 105 C at every process
corner, so each crossing of process and temperature is read back there at the trim code.

The array standby bench (`signoff sim signoff/puca.toml standby --corner C --at temp=T --at vdd=V`,
schematic):

| Crossing | array current (nA) | single cell times 256 (nA) | drift (%) | lost cells | wall time of the run (s) |
|---|---|---|---|---|---|
| ss, 105 C, 1.78 V | 7.948 | 7.946 | 0.0045 | 0 | 454 |
| fs, 105 C, 1.78 V | 8.001 | 8.001 | 0.0051 | 0 | 472 |
| sf, 0 C, 1.62 V | not finished | | | | |
| ff, 0 C, 1.62 V | not finished | | | | |

At sf and ff, 0 C the first runs stopped at their 30-minute limit, and their operating points had put the
cells at their metastable point (Q = QB = 20 mV at sf, Q of a 1 and of a 0 both at 114 mV at ff), because
the bench steered the cells with .nodeset, which the solver may leave. The bench now sets the checkerboard
with .ic, as the stored-level bench does; at ff, 1.78 V, 105 C it gives 8.767 nA with it, as before
(8.76 nA). With .ic the sf, 0 C deck, run by hand on one thread, reached about 50 s of its 1e4 s in 6
minutes, and 33 s in 3 minutes with Gear's method; it was stopped there. At 0 C the storage and driver
nodes move on currents of femtoamperes, so the step stays small, and the bench needs hours at the cold
crossings. Those two runs are listed as not made in the pending list.

## Layout

### The drawn array
layout/puca_array.tcl draws the bitcell with the kit's Magic device generators, mirrors it into a 2x2
tile and steps the tile 8 by 8. The cell is 10.2 um by 9.2 um (93.8 um2), and the array 163.7 um by
147.9 um. The two halves are mirror images about the cell's centre line, so every device of half a has
the orientation and neighbours of its partner in half b. The MP2 pair shares the VDDA well on the centre
line, with its tap between them, and each MP1 sits in a well of its own with an n-tap to its X1. Every
cell has two substrate taps to VSS. The outer VDDA drain of MN2 is shared with the next column, and MN10
is turned so that its RBL contact sits on the row boundary and is shared with the next row. Bitlines,
VDDA and VSS run vertically on metal2; WWL, RWL, VDDA and VSS run horizontally on metal3, with a second
VSS rail on metal1. Row ports are labelled on the left edge and column ports on the bottom edge, row 0 at
the bottom and column 0 at the left, so the cell farthest from the periphery is row 15, column 15. The
pictures doc/puca_tile.png and doc/puca_array.png are drawn from the GDS by `make plots`.

The cell is taller than the 6.4 um of the first estimate because MP2 is drawn as one upright finger of
6 um. Two fingers of 3 um on a shared Q drain would cut the height and halve the p+ on Q, but the
schematic has nf = 1, and the stored levels were closed on one finger.

The write bitline contacts are not shared between rows, because MN7 and MN1 lie across the row. There
are no dummy rows or columns. The cells at the edge of the array are wired like the others, but rows 0
and 15 keep a whole RBL drain and columns 0 and 15 a whole outer MN2 drain, which the extracted netlist
carries. No figure has shown that those cells need the surroundings of an inner cell, so the ring of
dummies (about 12 % more area) was left out. The wiring on the latch nodes differs between the halves:
5.66 fF on Q and 5.00 fF on QB in the extraction, from the crossing tracks and the connection of Q to the
gate of MN9.

### DRC and LVS failures while drawing
Each of these was met on the way to a clean run of `signoff run signoff/puca_array.toml --only drc,lvs`:

| Failure | Cause | Fix |
|---|---|---|
| unknown layer in Magic | the taps were painted as `nsdc` and `psdc` | Magic's names are `nsc` and `psc` |
| empty tile | the cell was saved to a path that `getcell` did not search | the script runs inside build/layout |
| diff/tap.9 | the pfet generator draws its n-well 0.31 um past the diffusion at the gate ends | MP2 raised by 0.13 um |
| nwell.2a | a notch between the drawn well and the generator's well | edges aligned |
| met1.2 | notches where 0.29 um contact pads met 0.23 um tracks | tracks 0.26 um wide, pads along the track |
| licon.9 and psdm.5a | a poly contact needs 0.235 um to p+ diffusion | pfet gate contacts 0.32 um from the diffusion |
| poly.2 | 0.17 um from the MN2 gate contact bar to the end of the MN7 gate | write chain raised by 0.1 um, poly strap on contact pads short of their gate |
| LVS: RBL shorted to X2 of half b | the RBL via pad overlapped the X2 metal1 track | X2 track moved up |
| LVS: VSS reached only through the substrate | cutting the metal1 VSS rail around the shared RBL via split VSS | a VSS rail on metal3 at the row boundary, with via2 to the metal2 VSS columns |
| area 65,331 um2 and hundreds of implant errors in KLayout | a second run loaded the first run's .mag and drew over it | the script deletes its .mag files first |

Sizes are compared by LVS: a scratch copy with MN10 drawn 0.8 um wide failed with W = 0.84 in the
schematic and 0.8 in the layout.

### A shared diffusion counted on one device
The first schematic areas after drawing gave the whole diffusion that MN1 and MN7 share on Q to MN1
(ad = 0.1218 um2, pd = 1.42 um) and none to MN7. With the kit's perimeter convention (the gate edge is
part of pd), that counts MN7's gate edge as sidewall: 1.0 um of n+ sidewall on Q against 0.58 um drawn.
The stored 1 fell to 0.61 VDDA at sf, 25 C, 1.78 V, against 0.9 (`signoff sim signoff/puca.toml
stored_levels --corner sf`). Magic's extraction splits the diffusion between the two devices (0.0609 um2
and 0.71 um each), and the schematic now does the same; the stored 1 is then 0.926 VDDA there.

### Loads after drawing
The extraction is of capacitance only, as the specification asks. puca_wires no longer carries the
array's estimated capacitance; it keeps 20 um of metal from the periphery to the array edge (3 fF at the
driver) and, in series, the resistance of each line across the drawn array, lumped ahead of the
extracted capacitance, which overstates the delay of the distributed line. The column and trim benches,
which build the critical column from the schematic cell, take their wire loads from the extraction: 34 fF
on RBL (31.3 fF extracted with its coupling, 3 fF to the sense amplifier) and 39 fF on each RWL (35.6 fF
and 3 fF), against the 20 and 30 fF that the first estimate gave.

### The cold fresh 1 at fs on the drawn loads
With the drawn loads (34 fF on RBL against 20 fF) and the drawn areas, the trim at fs kept its window
(first 15, last 31, code 23), but its end read-back at 1.62 V, 0 C left the weakest 1 at 1.158 V against
VREF 1.152 V at the strobe: trim_margin -0.14 codes against at least 1 (`signoff sim signoff/puca.toml
trim --corner fs`, t_SAE 4 ns). column_read at fs left RBL of the fresh 1 at 0.788 V. t_SAE is now 5 ns,
and the strobe of the column benches stays high 1.5 ns after it as before, so their read cycle is 9 ns.
The same trim then gives trim_margin 4.49 codes (weakest 1 at 0.960 V), and column_read at fs leaves RBL
of the fresh 1 at 0.480 V. The read access of the extracted array at ss, taken at t_SAE, grows by the same
1 ns, to 3.43 ns (`signoff sim signoff/puca.toml read_access --corner ss`); the earliest strobe that reads
both bounding cases there is 3.24 ns.

### Standby at tt past its time-out on the extracted array
In the sign-off run of CI on commit a1b0199 the standby bench at tt (1.7 V, 25 C) did not reach the end of
its 1e4 s transient within its 20-minute limit, while at ff it took 307 s and met its rows (10.87 nA,
every cell kept). On the schematic array the tt run had taken about 7 minutes. By hand, on the same
extracted array, it ran 19 CPU-minutes with ngspice's default solver and 9 CPU-minutes with Gear
integration (with and without KLU) without finishing, and those runs were stopped. At ff the default
solver took 616 s against 294 s with KLU, so the bench keeps KLU. The likely cause is the slower settling
of the inner nodes at 25 C, where gmin is 1e-18 and the nodes of the extracted cell carry their wiring
capacitance, but it was not shown. standby_settled and standby_cells_kept stood in the pending list
for tt until the bench measured tt on cut columns (see "Standby at tt on two cut columns").

### What moved with the drawn cell
Figures of the CI run of commit 7012a75 (schematic, estimated wire loads, t_SAE 4 ns) against those of
the CI run of f585067 (drawn areas, extracted array in the whole-macro benches, t_SAE 5 ns), worst case:

| Row | Before | After |
|---|---|---|
| array_standby, ff | 8.77 nA | 10.87 nA (extracted array) |
| supply_current, tt | 34.7 uA | 38.2 uA (extracted array) |
| read_access, ss | 2.67 ns | 3.43 ns (extracted array) |
| write_margin | 789.1 mV (fs, 0 C) | 671.8 mV (ss, 105 C) |
| hold_margin | 429.7 mV | 429.7 mV |
| stored_one, stored_zero, sf, 25 C, 1.78 V | 0.927, 0.065 VDDA | 0.926, 0.065 VDDA |
| trim_window | 16 codes | 16 codes |
| trim_margin, fs | 5.1 codes | 4.49 codes |
| function, post_trim_ends, post_trim_mismatch, retention_long | 0 bits | 0 bits |

### Magic's netlist too slow for the whole-array benches
Magic's extraction of the array holds 3,840 devices (each finger of MN2 and MN9 is a device of its own)
and 20,428 capacitors, 18,555 of them between two signal nets. On it, the read_access bench at ss did
not finish the first of its eight runs within the 10 minutes of its time-out (`signoff run
signoff/puca_array.toml`), and the standby bench at ff ran for 26 CPU-minutes without finishing
against about 400 s on the schematic (`signoff sim signoff/puca.toml standby --corner ff`, stopped).
The benches now simulate a reduced form of the same extraction, written by scripts/reduce_extraction.tcl
(`make extract`): the fingers on the same four nets are merged into one device of nf fingers, as in the
schematic, and every coupling capacitor is moved to ground at both of its nets. The nets, the device
sizes and the junction areas are Magic's. Grounding a coupling capacitor is exact while the neighbour is
quiet and misses its Miller share when the neighbour switches; the largest such case in a read is the
selected RWL rising against RBL, 63 aF a cell, about 3 mV on the 34 fF of RBL. With KLU as the linear
solver as well, a run of read_access at ss took 370 CPU-seconds on the grounded netlist, against 399 on
the schematic. Signoff checks that this netlist matches the schematic and holds at least half of
Magic's capacitance (it holds 9.56 pF of 6.33 pF, each coupling capacitor being counted at both ends).

## Model and controller

### The latch keeps its output inside a band
The first latch deck of the model bench stepped RBL around VREF by 400 mV down to 5 mV, alternating the
sign so that Q would change on every strobe. At tt it found no decision at 20 mV (`signoff sim
signoff/puca.toml model --corner tt`, first form of the bench): from Q = 0 the latch took VREF - RBL
above 29.9 mV for a 1, and from Q = 1 RBL - VREF above 31.8 mV for a 0. Between the two the StrongARM
does not resolve within the strobe and the set-reset output latch keeps its value. With RBL at VSS and Q
at 0 it also gave no 1 with VREF below 0.663 V, where the VREF input carries too little current. The
model first decided on the sign of VREF - RBL less an offset, so it would have read right where the
circuit keeps a stale Q. The bench now bisects both bands and the floor at each corner (20.0 to 43.3 mV
and 0.53 to 0.71 V over the five corners), and the model keeps Q inside the band and holds both inputs at
the floor or above. The latch delay is fitted against the overdrive past the band.

### The model's access 5.5 % short at tt
The first complete model bench at tt gave 3.707 ns for the model against 3.921 ns for the transistor
read of the column. The latch deck strobed one latch through the buffer, while in the column (and in the
macro) the buffer drives the strobe input of 16 latches, whose slower edge the isolated deck did not
have. With the 15 other latches on the strobe, as one instance of multiplicity 15 as in the column, the
latch delay at 1 V of overdrive rose from 0.39 to 0.54 ns and the error fell to 1.66 %; over the five corners
it is 1.1 to 2.6 % (`signoff sim signoff/puca.toml model --corner ss,ff,fs,sf`).

### VREF in sleep
The model first let VREF fall to 0 in sleep. The enable switch of the reference string sits at its
bottom, so with the string off every tap floats up to VDD; the reference bench of the model starts from
that state and measures the wake as a fall from VDD (51 to 119 ns time constant). The model now holds
VREF at VDD in sleep and lets it fall to the code's level after wake.

### The model's window against the transistor trim
Around the model of tt the trim controller finds the window 11 to 31 and code 21, where the transistor
trim at tt found 14 to 31 and code 22. Read by hand at codes 11, 13 and 15, the column deck of the model
bench read a fresh 1 wrong at 11 and 13 and right at 15, while the isolated latch with the reference and
its kickback, RBL at VSS and a strobe of 6 ns read a 1 at code 11. Neither a resistive RBL nor a bitline
falling from VDD just before the strobe changed that. The column benches hold the strobe for 1.5 ns only
(read_high in `scripts/column.tcl`), and near the floor the latch needs longer. The macro holds it for
half the clock period, so the model, whose latch was measured with a 6 ns strobe, follows the macro here
and the transistor trim is the more pessimistic. At sf, 1.62 V and 105 C the floor bisection of the
model bench gave 0.566 V with its 6 ns strobe and 0.673 V with a strobe of 1.5 ns (the same deck edited
by hand). Over the five corners at 25 C and 1.7 V the model's window starts 2 to 3 codes below the
transistor trim's (first codes 14, 14, 13, 15 and 13 at tt, ss, ff, fs and sf in the sign-off run of
f585067, against 11, 12, 11, 12 and 10 in the trim sweep). Both end at code 31 except at sf, where the
transistor trim of that run ended at 28 on zeros read as ones at code 29. The same misread on the macro's
strobe came from the solver (see "Zeros misread at the top of the sweep at sf"); the run of f585067 was not
repeated. The difference at the lower edge was not traced further.

### A circuit fault that the model sees
The fault proposed for the model, one finger of the read-stack device left out, was tried on paper
first. read_access simulates the extracted array, which a change to the schematic cell does not reach,
and the rows of the column that the read stack enters run the whole trim at all five corners, about 40
CPU-minutes for one fault. At 25 C the bitline of a fresh 1 is near VSS at the strobe at every corner
(0.000 V at tt), so the trim window would not move there either. The planted fault leaves the three
string units above the top tap of the reference out instead. It moves VREF of every code, which the
model bench extracts, and `signoff sim signoff/puca.toml trim --corner tt` on a patched copy found the
window 13 to 29 and code 21, so trim_code_nominal missed by one code.

The trim of the patched copy was the fault's row until the column benches took the macro's strobe. It
now aims at vref_nominal, VREF at the nominal code after the wake against its tap, which the patched
string (36 units) moves by 1.46 code steps at tt in one column_read run.

### Trim controller through the flow
The controller has 79 flip-flops and 588 cells without fill and taps (5,279 um2 at 25 % utilisation).
Its port delays follow the built clock tree, so the flow skips the timing repair of its CTS stage and a
hook reads the SDC again, repairs and legalises after the tree. The hold misses at CTS (21 endpoints)
took one buffer. `signoff sim signoff/puca.toml controller_flow` gave a setup slack of 74.37 ns at the
slow corner and a hold slack of 0.175 ns at the fast one, with no routing or antenna violation.

## Sleep current

### The periphery's current in sleep was never judged
The standby bench printed periphery_current = 1.52e6 nA at ff, which no row read: its 16 sense output
latches started from a failed operating point at QS = QR = 0.86 V, where each drew 95 uA. The bench now
holds the whole macro in the state that SLEEP puts it in (SLEEP high, the clock stopped low, no access, CODE
at the nominal code, VREF where the macro leaves it), with the cells set to a checkerboard and every output
latch to Q = 0 by .ic, and checks at the end that every latch still stands at its rails in that state. It
prints the current of VDD, VDDA and VNEG and their sum after 1e4 s at gmin 1e-18, and again at 1e-19.

At ff, 1.78 V, 105 C (`signoff sim signoff/puca.toml standby --corner ff`, extracted array) the macro draws
7.52 uA in sleep: 7.03 uA from VDD, 10.9 nA from VDDA and 0.48 uA into VNEG. Scratch decks on the column deck
at ff split it by block:

| Block | Sleep current at ff |
|---|---|
| sense slice, each of 16 | 385 nA with Q = 0, 312 nA with Q = 1 |
| wordline driver, each of 32 | 15.0 nA from VDD, the same into VNEG |
| decoder | 347 nA |
| reference | 21 nA |
| control | 18 nA |
| write driver, each of 16 | 0.08 nA |

Each sense slice holds four single off PMOS across the supply: the strobe buffer's MP13 (2 um, 132 nA), the
output latch's pull-ups MP7 and MP8 on QS (107 nA), the precharge MP0 into the clamped RBL (73 nA) and the Q
inverter's MP11 (73 nA). The bench holds every latch at Q = 0, the leakier state. At tt the sum is 19.8 nA,
17.3 nA of it in the 16 sense slices. The rows on the sum (40 nA at ff, 1 nA at tt) are missed until the
periphery is cut in sleep, and stand in the pending list.

### Standby at tt on two cut columns
The whole extracted array does not reach 1e4 s within its limit at 25 C. At tt the bench therefore cuts
columns from the same netlists (`scripts/cut_column.tcl`): the macro with one column's cells, bitlines,
write driver and sense slice, the rows and the shared blocks whole, the column's blocks on a supply of
their own. An edge column and an inner one are cut, because the columns at the two edges of the array
carry whole outer MN2 drains at VDDA (1.16 um2 and 9.16 um against 0.87 um2 and 6.87 um inside): the edge
column alone, scaled by 16, overstated the whole array by 7.32 % at ff. The array is taken as two edge
columns and fourteen inner ones, with the shared blocks once, and agrees with the whole macro within
0.03 % at ff (standby_column, `signoff sim signoff/puca.toml standby --corner ff`).

The run at tt first stalled on a floor of ngspice's truncation-error estimate. Where a capacitor's current
is below abstol, the step it allows at second order is sqrt(trtol) seconds, 2.65 s at the default trtol of
7, so 1e4 s took 3,809 steps with Gear (76 s of analysis on the column), and two such transients with the
default method took 564 CPU-s. The standby decks run Gear with trtol = 1e4, which lifts that floor to the
100 s largest step: 151 steps and 16 s. The column's VDDA current at tt was 5.5986, 5.5840 and 5.5969 pA with
the default method, Gear, and Gear at trtol 1e4, and at ff the whole macro gives 10.8755 nA against the old
bench's 10.87 nA. At tt the bench gives an array current of 0.089 nA and a sum of 19.8 nA, settled within
0.04 % (`signoff sim signoff/puca.toml standby --corner tt`).

### The model's sleep current
The model drew nothing from VDD in sleep. Its bench now runs one of each periphery block in sleep, each on a
supply of its own, and gives the model the current of every pin: at tt 19.10 nA from VDD, 0.64 nA into VNEG
and 0.089 nA from VDDA, against 19.10, 0.64 and 0.089 nA from the standby bench.

## Simulation time

### Whole-macro benches past their time-out
The first whole-macro runs stopped at their 10-minute limit. The clock kept running through sleep and
through the 20 us hold of the retention bench, every edge of every wordline mask was a breakpoint of its
own source, and the step was capped at 0.5 ns, so a run of 7.55 us needed more than 15,000 time points
at about 0.1 s each for some 5,000 devices. The benches now stop the clock while SLEEP is high and start
it again before SLEEP falls, so that t_wake still runs with the clock going; the sleep of the macro bench
lasts 0.68 us; the largest step is 5 ns (20 ns in the retention bench), the sources' own corners being
breakpoints; the wordline masks are built from the time vector in the check instead of being sources; and
the whole-macro benches have 30 minutes. Expanding the kit's device subcircuits of the whole macro takes
about 2 minutes and 3.7 GB (runs `signoff sim` of active_current, retention and standby, whose first
operating point was printed 2 minutes after start).

### Sense decisions taken between two time points
With the masks gone, the macro bench read 19 wrong bits at tt: the first read of row 0 (bits 0, 4 and 6)
and the first two reads after wake (every 0 read as 1). Each cell held its data and each read bitline
stayed 270 mV above VREF, yet OV fell instead of OR. The latch regenerated within one step of 0.18 ns,
and OR and OV rang by 50 mV from one point to the next, the mark of trapezoidal integration on a stiff
node. The same decks gave no error when run without the compatibility mode that sign-off sets, so the
outcome was numerical. Gear's method read that first read right (a run to 1.4 us in 3,419 points;
trapezoidal with trtol = 1 also did, in 5,976 points), but in the sign-off run of CI the macro bench at
tt then read every bit as 1 from the fourth read of the inverse pattern until sleep (104 bits), each
time with the bitline of a 0 at 1.6 V against a VREF of 1.33 V and OV falling. Once the steps fell into
the same pattern every cycle, every latch resolved the wrong way. The strobe of the whole-macro benches
now has a flat corner every 0.2 ns for 1.6 ns after its edge; each is a breakpoint, after which ngspice
restarts with a short step, so no latch resolves within one long step.

### The supply current of VNEG was not measured
The active-current bench measured `i(vneg_source)`, the name of the node, so its measure failed. The
source is `vneg`, and the bench measures `i(vneg)`.

### Standby current taken before the cells settle
The standby bench first took the current after 10 ms in sleep. The storage nodes drift for far longer
(see the stored-level bench), so the bench now runs 1e4 s from its operating point, as the stored-level
bench does, and prints the 10 ms figure beside it. At ff, 1.78 V, 105 C the two agree within 1% (24.2 and
24.4 nA, schematic, `signoff sim signoff/puca.toml standby --corner ff`), above the 20 nA limit. In a
single cell at that corner, run once with a zero-volt probe on every terminal (a scratch deck, not kept),
the largest share was the drain junction of N2 at VDDA, which is the two outer diffusions of its two
fingers (1.16 um2, 9.16 um): about 14 pA of each half's 37 pA. In that run both storage nodes ended at
0.22 V after 1e4 s, so the cell had lost its state, as the stored-level rows show at 1.78 V and 105 C;
the array current of the standby bench moved by less than 1% from 10 ms to 1e4 s. Moving the VDDA side of N2 to the shared middle diffusion
halves that junction but doubles the one on X2, which sets the stored 1, so it waits for the next sizing
pass of the cell together with the stored-level rows.

### The other latches on VREF as one instance
The trim's decks hung the 15 other sense latches of the macro on VREF as 15 instances, about 400 of
their 1000 devices. The 15 share every net and decide alike, so the column netlist of the trim command
now carries one instance of multiplicity 15. On two codes of the sweep at tt (scratch decks by hand) VREF
at the strobe moved by at most 10 uV against the 15 instances, while leaving the loads out moved it by
1.5 mV, and the run took 26 s instead of 47 s. `signoff sim signoff/puca.toml trim --corner tt` then gave
the same trim as before (first 14, last 31, code 22, trim_margin 10.74 codes, 0 bits at the ends and in
retention) in 552 CPU-seconds, against 5427 for five corners (about 1085 a corner) in the sign-off run
of c44423d. column_read keeps its 15 instances. The trim runs at the corners only, without mismatch, so
the 15 copies of one instance, which would share one mismatch draw, stand for 15 identical latches there;
the mismatch run leaves the loads out altogether (see the column and trim benches above).

### Five runs at once near the machine's memory
Two runs of CI on clean clones of the product as of commit 6737164, with `make check` at five runs at
once, ended with the machine shut down, and neither left a report or a log. The second went down within
16 minutes of its start; of the first, no time is known. One whole-macro run at tt holds 4.0 GB within
its first minute (4,011,888 kB resident after 58 s, `signoff sim signoff/puca.toml macro --corner tt`
under the CI timing script, stopped after 3.6 minutes), because the kit's device subcircuits carry their
model cards with every size bin and ngspice keeps one copy for each device: scratch decks of 100 and of
400 nfet_01v8 held 97 and 330 MB, about 0.78 MB a device. Five such runs hold 20 GB of the machine's 24
GB, which has no swap; the run of c44423d, which finished, peaked at 19.6 GB. That the memory shut the
machine down is the likely cause, not a proven one: no kernel log of either run was left. CI now runs
four at once (JOBS in the Makefile), at most about 16 GB, which is still above the 12 GB of the budget;
the budget stays in the pending list.

### The whole-macro bench shortened
A run of the macro bench at tt (`signoff sim signoff/puca.toml macro --corner tt`, its deck rerun by hand
with `rusage`) took 1101 s: 14,283 accepted and 3,535 rejected time points, 82,041 iterations, 724 s of
device evaluation, 176 s of factoring and 36 s of solving, and 24 s to read and expand the netlist. A write
cycle took 178 time points, a read 152, a cycle of the free-running clock with nothing accessed 57 and a
cycle with the clock stopped 10. The bench now has one free cycle instead of four and no idle cycle before
or after the sequence, writes and reads the checkerboard, writes the inverse, cuts a write with SLEEP, and
reads the inverse once, after the wake, with the clock running for two cycles before the first access. The
same run gives 11,327 time points and 912 CPU-s with the same figures (0 errors, a Q margin of 850 mV, the
highest unselected wordline at -177.378 mV, the old oxide bound at 1.97919 V against 1.97923 V).

The first deck of that sequence held CE and WE high from the start, so its free cycle wrote row 0, and an
unselected wordline rose to 1726 mV; the inputs now start idle. A truncation tolerance of 14 instead of 7
took the old sequence from 1124 to 852 CPU-s with the same bits and wordline peaks, but moved the old oxide
bound from 1.979 to 2.005 V, so it was not kept. KLU was already the macro's solver: the new sequence with
ngspice's default solver took 1818 CPU-s against 912, read every bit right, and gave 1592 mV for the highest
unselected wordline against -177 mV with KLU, which was not traced.

### CPU time and memory of every bench
`bash .ci/run` on a clean clone of commit 7012a75 took 94.6 minutes of wall time with four runs at once,
332.6 CPU-minutes of ngspice, and held at most 15.7 GB in ngspice runs at once (the bound printed by CI).
Its table, by bench and summed over corners, samples and the fault:

| Bench | Runs | CPU (s) | Peak memory of one run (MB) |
|---|---|---|---|
| macro | 5 | 5384 | 4013 |
| column_mismatch | 200 | 5135 | 518 |
| trim (sweep, end read-backs, retention) | 55 | 3287 | 559 |
| fault on write_margin | 10 | 1569 | 99 |
| write_margin | 10 | 1404 | 99 |
| standby | 2 | 802 | 3163 |
| hold_margin | 400 | 702 | 38 |
| periphery | 5 | 688 | 1384 |
| read_access | 1 | 432 | 2815 |
| active_current | 1 | 234 | 3909 |
| column_read | 5 | 223 | 837 |
| stored_levels | 25 | 63 | 48 |
| retention (1.2 V) | 3 | 33 | 542 |
| write_disturb | 5 | 2 | 40 |

The total is more than twice the budget of 150 CPU-minutes, and four runs at once hold up to 16 GB
against 12 GB. The wall time keeps CI within its 120 minutes on eight cores; on two cores the run would
not finish. The largest items are the whole-macro runs, whose memory is the kit's model cards copied for
each device (see above), the mismatch run of the column's 1000 devices at about 26 s a sample, and the
trim, now about 11 CPU-minutes a corner with the 15 other latches on VREF as one instance. The write
margin and its fault grew from 679 and 771 CPU-seconds in the run of c44423d to 1404 and 1569, after
commit 6737164 made the bench follow the pull-up of the written 1 to its settled level. The budget is
listed as unmet in the pending list.

### CPU time and memory with the drawn array
`bash .ci/run` on a clean clone of commit f585067 took 79.6 minutes of wall time with four runs at once,
255.4 CPU-minutes of ngspice and at most 15.7 GB in ngspice runs at once. By bench, summed over corners,
samples and faults (the standby run at tt, stopped at its limit, is not counted):

| Bench | Runs | CPU (s) | Peak memory of one run (MB) |
|---|---|---|---|
| macro (extracted array) | 5 | 5911 | 4021 |
| column_mismatch | 200 | 3788 | 519 |
| trim | 55 | 2367 | 543 |
| periphery | 5 | 727 | 1383 |
| hold_margin | 400 | 433 | 36 |
| fault on write_margin | 10 | 324 | 59 |
| read_access in puca_array.toml (extracted array) | 1 | 329 | 2825 |
| standby at ff (extracted array) | 1 | 306 | 3176 |
| active_current (extracted array) | 1 | 289 | 3914 |
| read_access (extracted array) | 1 | 282 | 2825 |
| column_read | 5 | 234 | 837 |
| write_margin | 10 | 233 | 59 |
| stored_levels | 25 | 70 | 56 |
| retention (1.2 V) | 3 | 28 | 542 |
| write_disturb | 5 | 3 | 42 |

The write margin and its fault dropped from 1404 and 1569 CPU-seconds to 233 and 324. Its first
transient, which only reads the supply and rail levels, ran to 1e4 s and now runs 2 ns, which accounts
for at most a tenth of that; the rest of the drop was not analysed. The budget stays unmet and is in the
pending list.

### CPU time and memory with the model and the controller
`bash .ci/run` on a clean clone of commit 97c56d4 took 91.7 minutes of wall time with four runs at once,
281.9 CPU-minutes of ngspice (277.0 for `puca.toml`, 4.9 for `puca_array.toml`) and at most 15.7 GB in
ngspice runs at once. The standby run at tt, stopped at its 20-minute limit, is again not counted. By
bench, summed over corners, samples and faults:

| Bench | Runs | CPU (s) | Peak memory of one run (MB) |
|---|---|---|---|
| macro (extracted array) | 5 | 5965 | 4021 |
| column_mismatch | 200 | 4200 | 519 |
| trim | 55 | 2733 | 543 |
| periphery | 5 | 745 | 1384 |
| hold_margin | 400 | 431 | 36 |
| fault on trim_code_nominal (reference) | 11 | 391 | 542 |
| standby at ff (extracted array) | 1 | 372 | 3175 |
| read_access (extracted array) | 1 | 312 | 2826 |
| fault on write_margin | 10 | 310 | 59 |
| read_access in puca_array.toml (extracted array) | 1 | 292 | 2825 |
| model | 55 | 289 | 540 |
| active_current (extracted array) | 1 | 287 | 3914 |
| write_margin | 10 | 281 | 59 |
| column_read | 5 | 200 | 837 |
| stored_levels | 25 | 76 | 57 |
| retention (1.2 V) | 3 | 24 | 542 |
| write_disturb | 5 | 4 | 42 |

The model bench and the fault on the reference added 11.3 CPU-minutes; the controller bench (3 s),
its fault (4 s) and the flow (148 s) run no ngspice and are printed by wall time only. The mismatch run
and the trim took 7 and 6 CPU-minutes more than in the run of f585067 with the same decks, which puts
the spread between two runs of this machine at about 10 %. The budget stays unmet and is in the pending
list.

### CPU time and memory on the macro's own timing
`bash .ci/run` on a clean clone of commit 6d83519 took 53 minutes of wall time for `make check` with four
runs at once, 193.3 CPU-minutes of ngspice (192.4 for `puca.toml`, 0.9 for `puca_array.toml`) and at most
15.5 GB in ngspice runs at once. By bench, summed over corners, conditions, samples and faults:

| Bench | Runs | CPU (s) | Peak memory of one run (MB) |
|---|---|---|---|
| macro (extracted array) | 5 | 4691 | 3967 |
| column_mismatch | 200 | 1831 | 356 |
| periphery | 15 | 1221 | 1388 |
| trim | 55 | 1165 | 873 |
| hold_margin | 400 | 510 | 36 |
| periphery_step | 2 | 434 | 1391 |
| standby (extracted array) | 5 | 399 | 3757 |
| model | 60 | 372 | 871 |
| write_margin | 10 | 319 | 59 |
| active_current (extracted array) | 1 | 163 | 3914 |
| column_read | 5 | 121 | 871 |
| fault on vref_nominal (reference) | 5 | 120 | 871 |
| stored_levels | 25 | 90 | 57 |
| read_access (extracted array) | 1 | 52 | 2826 |
| read_access in puca_array.toml (extracted array) | 1 | 52 | 2826 |
| retention (1.2 V) | 3 | 27 | 871 |
| fault on write_margin_typical (bitcell) | 1 | 26 | 59 |
| write_disturb | 5 | 5 | 42 |

Against the run of 97c56d4 (281.9 CPU-minutes), the cuts were: the macro bench without idle cycles and
with its inverse read once (5965 to 4691 CPU-s), the strobe bisection out of CI (`make strobe-search`), the
mismatch column written in one cycle and its read wordlines driven from the bench (4200 to 1831), the trim
sweep in one transient reading two rows a code (2733 to 1165, with 15 load latches as instances), the two
faults on rows of one or five short runs (701 to 146), and the active current averaged over three pairs
(287 to 163). What was added takes about 50 CPU-minutes: the per-device oxide measure at 1.78 V, 0 and
105 C with its step check (1655), every column bench on the macro's 100 ns clock, and the standby bench on
the whole macro with its cut columns. The budget of 150 CPU-minutes is not met, and stays in the pending
list; the largest remaining items are the whole-macro runs, set by the number of devices, and the
periphery runs at trtol 1, which the overshoot figures need.
