# Read path notes

## Design

A read discharges RBL through the two-device port of the selected cell (N10 gated by RWL on RBL,
N9 gated by Q to VSS). N9 is 3 um wide in two fingers and N10 stays at 0.84 um, because N9's drain
is the internal node RS and loads nothing, while each N10 drain is one of 16 on RBL. At this width a
fresh 1 empties RBL before the strobe at every corner and end, so the 1 no longer sets the lower
edge of the trim window. The lower edge is now where the NMOS input pair of the StrongARM stops
resolving a bitline at VSS within the cycle (VREF about 0.73 V at tt, 25 C), and the upper edge is
where the kickback on RBL brings a 0 within reach of VREF (about 0.15 V below the precharged RBL).
Both edges lie inside the string's range at tt, so the window is not clipped there.

The reference string has 36 equal res_high_po units (W 1 um, L 8.5 um, about 15 uA at 1.7 V) with
32 taps at VDD (4 + code) / 36, from 0.111 to 0.972 VDD in steps of VDD/36 (47 mV at 1.7 V). The
selector is a tree of transmission gates (PMOS 2 um, NMOS 1 um), because the taps below about
0.55 VDD do not pass a PMOS-only switch at ss, 0 C. The nominal code is 20 (VREF 0.667 VDD), the trim code found at tt.

Each sense amplifier buffers SAE locally with two inverters. In the macro and in the column
benches one SAE net strobes 16 latches, and under mismatch the slow shared edge left some latches
stuck at 1 (8 of the first 50 samples of column_mismatch read every 0 as 1, with 550 mV between
RBL and VREF).

| Parameter | Value |
|---|---|
| N9 / N10 | W 3 um (nf 2) / 0.84 um, L 0.15 um |
| String | 36 units, taps at VDD (4 + code) / 36 |
| Code step | VDD/36 |
| Nominal code (code_nom) | 20 |
| t_SAE | 4 ns (unchanged) |

## Benches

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
end read-backs, in code steps. column_mismatch reads every row in both bounding backgrounds.

Retention runs in the trim command at the trim code, hot (1.78 V, 105 C) and cold (1.62 V, 0 C),
in three decks each with gmin at 1e-18: the writes of alternating rows ending in sleep bias, 1e4 s
of sleep bias alone (Gear integration), and the wake with every row read twake later. One
transient does not work: with tmax at a fraction of the sleep, ngspice's least step is larger than
the 0.1 ns edges and the run stops with "timestep too small" at the first write, and with the
default tmax (the 1 ns print step) the sleep takes 1e13 steps. Each deck starts from the stored
levels at the end of the one before (.ic on Q, QB, X1 and X2 of every cell, released after the
operating point), and every other node from the operating point of its bias. The trapezoidal rule
rang by about 10 mV from step to step on the stored levels once the steps reached seconds, hence
Gear in the sleep deck. retention_settle_mv includes the undershoot of a freshly written 0 below
VSS as the write wordline falls to VNEG (about 0.28 V at 1.78 V, 105 C), which the cell recovers
within about 10 ms, so retention_drift_mv (the change between 5e3 and 1e4 s alone) is printed
beside it.

## Attempts and figures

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

## Open items

- CPU time. The 15 load latches on VREF double the cost of every column deck. Measured: one code of
  the trim sweep 21 s (10 s without the load latches), the whole sweep about 10 CPU-minutes at tt,
  each end read-back about 20 s, the two retention runs 3.7 CPU-minutes (mostly the 1 us of twake in
  the wake decks), column_read 35 s a corner, column_mismatch 97 s a sample. Every one is above its
  budget. Cuts not yet tried: a load of the input branch alone (input device, tail and reset) in
  place of each whole load latch, a larger tmax through twake, and a shorter reference settling in
  column_read.
- The nominal code 20 comes from the trim at tt before the strobe buffer was added, with the
  lower edge of the window at the latch's limit, so the trim at tt must be run again to confirm it.
- The trim after the strobe buffer, the four other corners of the trim, the 200 mismatch samples
  and the crossing runs are still to be run.
