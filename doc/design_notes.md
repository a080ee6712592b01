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

### Hold margin below the specification
The hold margin of the cell as now sized is 195 mV at tt, 105 C and 227 mV at 0 C, 1.62 V (nominal), and
86 mV worst of 200 mismatch samples at 105 C. The limit is 300 mV. Four sizings were tried and recorded
above and here: the first sizing (no bistability at 105 C), N2 and MP1 widened in the VDDA well (flips at
ss, 25 C from GIDL), MP1 in a VSS well with L = 1 um (195 mV), and MN1 at L = 1 um (148 mV at 0 C, worse).
MP1 at L = 0.5 um and 2 um gave the same 195 mV at 105 C. The margin at 105 C is set by the stored 1,
which the junction leakage of Q and X2 pulls down to about 0.7 V, and no width of N2 lifts it. The row
stays pending with its best figure.

### Retention at 1.78 V and 105 C
At 1.78 V a written 1 collapses at tt, ss and sf, 105 C (stored-level bench), because the body effect
of N2 grows with the supply while the junction leakage does not shrink. The stored-level rows are pending
with this analysis.

## Read path

### Column bench too slow
`.tran 20p` also caps the largest step of ngspice at 20 ps, and the column bench took 5 min 49 s. With
`.tran 5n` it takes about 14 s with the same figures.

### Low taps of the reference did not settle at ss, 0 C
The PMOS pass switches of the selector barely conduct below about 0.55 VDD. The string now spans 0.60 to
0.9875 VDD in steps of VDD/80, and the switches are 2 um wide. A full-range code step still takes 1.7 us
to settle to half a step at sf, which the controller must wait for.

### Kickback through the input pair
With a 2 um input pair the StrongARM kickback pulled a floating RBL down by about 150 mV. The pair was
halved to 1 um.

### The weakest 1 is one written over a 0
At ss a 1 written over a 0 reaches only about 0.79 V. With t_SAE = 3 ns it left 20 mV of margin at the
nominal code, so t_SAE stays 4 ns, and the column benches read a 1 written over a 0 in the cycle before.

### Trim decks over their CPU cap
The first trim took 3 min 49 s at tt and 4 min 10 s at ss. `.option bypass=1` in the trim decks and a
precharge that is released with the wordline in read cycles brought it to 2.5 to 3.3 min.

## Control and drivers

### Precharge overlapping the read wordline
With PRE_B = CLK or SLEEP the precharge turned on 0.15 ns before RWL had closed at ss. PRE_B now also
waits for CLK through one delay cell, which leaves 0.37 ns between PRE_B rising and RWL rising at tt.

### The latch race was hidden from a data check
With latches that open at CLK fall no cell flipped at tt, because the new data arrived when the wordline
was already closing. The periphery bench therefore samples the bitlines between the wordline closing and
their release, and caught the race (32 errors) when the latches were made to open at CLK fall.

### Oxide stress at ff
A wordline dipped 14 mV below VNEG at ff when the bitlines were released, so an oxide saw 1.993 V against
the 1.98 V limit in the periphery bench, which feeds VNEG through 100 ohm with no decoupling. The top
cell puts a 0.9 pF cap_mim_m3_1 on VNEG, and the write driver's final NMOS is long so that the release
edge is slow.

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
