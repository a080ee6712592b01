# Periphery notes: wordline and write drivers against the oxide limit

Figures are from `signoff sim signoff/puca.toml periphery --corner C` on the schematic, with the
continuous models, unless another run is named. Scratch decks that listed the nets behind a figure
used the same netlists and models with a `write` of the saved vectors.

## Oxide measure

The periphery testbench prints `oxide_peak_v`, the largest value over every time point of the highest
saved net minus the lowest saved net. The saved nets are VDD, VDDA, VNEG, the VNEG source, the control
outputs (CLK, SLEEP, RD, WR, WEN, PRE_B, CLAMP, STREN), every wordline, write bitline, read bitline and
decoder select, the inner nets of the 32 wordline drivers and 16 write drivers, and Q and QB of the 32
cells of rows 7 and 8. Every device of the testbench has its terminals on these nets or on logic between
them, so the figure bounds every gate oxide and junction. It is printed with `print` to ten digits,
because `echo` keeps six and would show 1.980004 as 1.98. The testbench also prints the largest
excursion above VDD (`oxide_above_vdd_mv`), the largest below the VNEG source (`oxide_below_vneg_mv`)
and the time of the peak (`oxide_peak_ns`).

The project row `oxide_peak` holds the figure to 1.98 V at every corner.

At ff (1.78 V) VDD - VNEG is already 1.98 V, so the row allows no excursion at all: a net that rises
1 mV above VDD while any wordline rests at VNEG, or a wordline that dips 1 mV below VNEG, breaks it.

## Wordline driver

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

## Write driver

The final PMOS of each bitline (MP4, MP7) is now 0.42/0.5 um instead of 1/0.15 um, so a data edge
is slower than 2.2 ns at ff (2.2 ns at L = 0.35 um in a scratch deck) instead of 0.53 ns. The open write wordline sees the rising bitlines through 16
conducting access devices, and with the fast edge it was pushed 152 mV above VDD. The release edge was
already slow (MN4, MN7 at L = 0.5 um). Both edges stay within the write timing: data 5 ns after the
wordline opens, and 10 ns of data before it closes.

## Failures met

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

## Attempts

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

## Why the row stays unmet at ff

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

## Timing and function, attempt 3 and 4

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

## Sleep leakage of the drivers

One driver with INB at VDD and its wordline at VNEG draws 15.0 nA from VDD at ff, 1.78 V, 105 C
(gmin 1e-15, scratch deck on the continuous models), against 194 nA for the first cut, whose 2 um PMOS
leaked straight into VNEG. The 32 drivers draw 0.48 uA instead of 6.2 uA, all of it from VDD.

## Run time

One periphery run at tt takes 163 to 181 s of CPU and at ff 162 to 172 s, with 1.4 GB peak memory
(`/usr/bin/time` around `signoff sim`). The first cut took 123 s at ff, before Gear, the decoupling
and the added vectors.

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

## The same measure on the whole macro

The measure needs only saved vectors and the control loop of the periphery testbench, with the names
under the top cell:

| Group | Nets under xdut |
|---|---|
| rails | vdd, vdda, vneg (top-level nodes of the testbench) |
| control | rd, wr, wen, pre_b, clamp, stren |
| decoder | rsb0..15, wsb0..15 |
| wordlines | wwld0..15, rwld0..15 (driver side), wwl0..15, rwl0..15 (array side) |
| bitlines | wbld, wblbd, wbl, wblb, rbls, rbl, 0..15 each |
| wordline drivers | xwldrv_read0..15 and xwldrv_write0..15, each .wlb, .ps, .ns |
| write drivers | xwrdrv0..15, each .db, .wbl_n, .wblb_n, .wbl_s, .wblb_s |
| cells | xarray.xcell_R_C.q and .qb, R and C 0..15 |

That is about 900 vectors, well under the memory of a run that saves every node. The whole-macro
testbenches already use Gear's method, and the top cell carries the VNEG capacitor. Note that
cap_mim_m3_1 with W = L = 30 um is about 1.8 pF at 2 fF/um2, not 0.9 pF. The periphery testbench
carries the same instance, so that it loads VNEG as the macro does.
