# Bitcell storage half: design notes

## Half cell as designed

Each half of the bitcell is a four-transistor ULP inverter with its write device. All figures below come
from `signoff sim` (continuous models, schematic) unless a scratch deck is named.

| Device | W / L (um) | Fingers | Drain / source | Reason |
|---|---|---|---|---|
| MN2 | 4 / 0.15 | 2 | VDDA / X2 | restoring leak of the 1 at VGS near 0 |
| MP2 | 6 / 0.15 | 1 | OUT / X2, VDDA well | its p+ on OUT and X2 offsets the n+ leakage of both nodes |
| MN1 | 0.42 / 0.15 | 1 | OUT / X1 | least n+ on OUT, drain shared with MN7 |
| MP1 | 1 / 0.15 | 1 | VSS / X1, own n-well on X1 | holds the 0 near VSS and completes a write at fs, 0 C |
| MN7 | 0.42 / 1 | 1 | BL / OUT | least off leak at VGS = -0.2 V |

Operating point in sleep bias at tt, 1.7 V, 105 C: a stored 1 sits at 1.683 V with X1 at 30 mV and X2 at
1.683 V, a stored 0 at 1.4 mV with X1 at 1.8 mV and X2 at 1.369 V. The cell draws about 32 pA (32.2 pA at
1.62 V, 32.8 pA at 1.78 V) and 34.2 pA at ff, 1.78 V, 105 C, within the 40 pA budget.

## Junction geometry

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

## Cell size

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

## Attempts

Figures at 1.62 V unless marked; stored levels at 1.78 V as a share of VDDA.

| # | Half cell | Hold margin tt, 0 / 105 C | Write margin fs, 0 C | Stored 1 at 25 C (worst corner) | Result |
|---|---|---|---|---|---|
| 1 | measured direction: MN2 4/0.15 nf 2, MP2 2, MN1 0.42/0.15, MP1 1/1 on X1, MN7 0.42/1, old junction figures | 789 / 625 mV (no mismatch) | 316 mV | 0.61 (ss), 0 rises to 0.25 at ff | write margin and stored levels missed |
| 2 | as 1 with MN7 L 0.5 | - | 583 mV | - | scratch, write margin alone |
| 3 | MP1 L 0.15, MN2 8 nf 4, MP2 1, MN7 L 0.5, contact-rule junctions | 852 / 469 mV | 857 mV | 0.54 (ss), 0.37 at ss, 105 C | the extra X2 n+ of the wide MN2 sinks the 1 |
| 4 | MP1 L 0.15, MN2 4 nf 2, MP2 2, MN7 L 0.5, contact-rule junctions | - | 871 mV | 0.72 (sf, tt) | scratch, stored 1 low at 25 C |
| 5 | as 4 with MP2 6, MN7 L 1 (kept) | 742 / 867 mV | see below | 0.927 (sf) | every stored-level row met |

The write margin of the measured direction was set by MP1: at L 1 um and 0 C the pull-down stack of the half
being written barely conducts, so MN7 alone has to hold Q down against MN2 and MP2. With MP1 at minimum
length the stack finishes the write, and MN7 can return to L 1 um (846 mV at fs, 0 C with MP2 3 um, 810 mV
with MP2 6 um, scratch decks on the signoff deck).

The stored 1 is set by a balance of femtoampere currents on OUT and X2. At sf, 25 C, 1.78 V and MP2 3 um,
the 1 at 1.34 V loses 2.5 fA through MN7 at VGS = -0.2 V and 1.2 fA through MN1 at VGS = -0.16 V, against
2.0 fA from MN2 (VGS near 0, VSB 1.34 V) and 1.5 fA from the p+ drain of MP2. A wider MN2 adds n+ on X2 in
proportion to its restoring leak and does not help; the p+ of a wider MP2 does. The p+ sidewall figure of
the kit has not been compared with silicon, so the stored 1 at 25 C rests on it.

## Benches

| Bench | Figures | Method |
|---|---|---|
| hold_margin | margin_one, margin_zero, noise_margin, unsettled_trials | loop opened between the halves, forced for 1e4 s, released over 1000 s, judged at 1.6e4 s and 2.1e4 s, Gear integration |
| stored_levels | q_ratio, qb_ratio, settle_mv, drift_mv, outside_mv, lost, cell_current_pa, gmin_shift_mv | one cell written to each state, 1e4 s of sleep bias, Gear, steps of at most 1 s |
| write_margin | margin, flip_level | unchanged |
| write_disturb | q_ratio, q_lift_mv, flipped | unchanged |

Trapezoidal integration let both static benches wander: the stored levels drifted by 4 to 10 mV between
5e3 s and 1e4 s at 105 C (with steps of 5 s) and by hundreds of mV with steps of 100 s, and the hold margin
of the 1 and the 0 differed by 16 mV at 0 C with three unsettled trials. Gear removes both. The steps of the
stored-level transient are held to 1 s because ngspice sets its least step in proportion to the largest,
and with 5 s it stopped on the wordline edge at three corners.

The stored-level bench reads its levels at 1e4 s and at 5e3 s, where the wordline source puts a breakpoint.
Its settle_mv includes the excursion of OUT outside the rails after the write: the channel charge of MN7
and MN8, released as the wordline falls to -0.2 V, drives the 0 down to about -0.14 to -0.19 V at 25 C, and
it recovers over seconds. That excursion fails stored_levels_settled at every corner (22 to 186 mV), while
the drift between the two points stays under 0.2 mV.

## Results of the kept cell

Write margin at 1.62 V (`signoff sim signoff/puca.toml write_margin --corner C -j 2`), in mV:

| Corner | 0 C | 105 C |
|---|---|---|
| tt | 860 | 761 |
| ss | 835 | 793 |
| ff | 889 | 921 |
| fs | 810 | 842 |
| sf | 914 | 942 |

Stored levels (`signoff sim signoff/puca.toml stored_levels --corner C -j 2`): the 1 is at least 0.927 VDDA
(sf, 25 C, 1.78 V) and the 0 at most 0.065 VDDA (same run) over every corner at 1.62 and 1.78 V, 25 and
105 C. The drift over the second half is at most 0.2 mV, gmin moves the levels by at most 0.25 mV, and no
run loses a state. At 0 C and 1.62 V the 1 is 0.79 (sf) to 0.99 (fs) VDDA and the 0 at most 0.096 VDDA (ss),
both states kept at every corner, but gmin moves the levels by up to 6.5 mV (tt), above the 5 mV of the
gmin check; no row runs there.

Crossings at 1.62 V, once each:

| Run | Hold margin, no mismatch (mV) | Stored 1 / 0 (VDDA) | settle_mv | Write margin (mV) | Write disturb |
|---|---|---|---|---|---|
| fs, 105 C | 953 / 953, settled | 0.993 / 0.0001 | 22 | 842 | kept, 0.4 uV lift |
| sf, 0 C | 914 / 875, settled | 0.788 / 0.042 | 159 | 914 | kept, 1.1 mV lift |
| ss, 105 C | 945 / 961, settled | 0.993 / 0.002 | 130 | 793 | kept |
| ff, 0 C | 828 / 828, two unsettled trials | 0.899 / 0.001 | 153 | 889 | kept |

Hold margin over 200 mismatch samples at tt, 1.62 V (`signoff sim signoff/puca.toml hold_margin --corner
tt --at vdd=1.62 --at temp=0,105 --samples 200 -j 1`): worst 430 mV at 0 C (sample 199) and 492 mV at
105 C. Several samples reach the 992 mV top of the bisection range, which starts at 1.0 V, so the spread
printed is clipped at the top. At 105 C no trial is unsettled; at 0 C 104 of the 200 samples have one to
five unsettled trials (sample 59 has five), so hold_settled is missed there. Near its trip point the cold
latch decides over more than the 1e4 s left after the release; a scratch run settled to 1.11e5 s had none
unsettled at tt, 0 C without mismatch, at 7 s a run. The 400 runs took 610 CPU seconds.

Failing cases: stored_levels_settled everywhere (the excursion after the write), two unsettled hold trials
at ff, 0 C, and the 1 and 0 hold margins at tt, 105 C, which differ by 94 mV (867 and 961 mV) where they
should agree within one bisection step (7.8 mV); at 0 C they agree (742 and 742 mV). Removing trtol made
0 C worse and did not change 105 C. The cause was not found.

CPU time of one run (user seconds, `/usr/bin/time` around `signoff sim`, about 0.5 s of it signoff's own):
hold_margin 1.6 s, stored_levels 2.5 s, write_disturb 1.1 s, write_margin 25 to 320 s (616 s for its ten
runs, 320 s of them at fs, 0 C). The write-margin transient keeps its steps of up to 100 s, which puts
ngspice's least step at 1 ns, just above what the wordline edge needs: the same deck with Gear stops on the
edge at fs, 0 C and reads a margin of 0, so that bench was left on the trapezoidal rule.
