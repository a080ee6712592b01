# Bench index

Every bench below is run by `signoff run` through `signoff/puca.toml`, except the last, which belongs to
`signoff/puca_array.toml`. Decks are plain ngspice and take VDD from `{vdd}`, VNEG from `{vneg}` and
the timing constants from `benches/include/timing.spice`; commands are Tcl scripts that write and run
their own decks in the run folder. Inputs of the macro are driven through sky130_fd_sc_hd__buf_2 cells
with 100 ps edges, and Q is loaded by a sky130_fd_sc_hd__buf_1. Every figure that a bench prints is
either judged by the rows named beside it or listed as information.

## Generated files

| File | Generator |
|---|---|
| `benches/macro.spice`, `benches/active_current.spice` | `scripts/gen_benches.tcl`, from their access sequences |
| `benches/column_read.spice` | `scripts/column.tcl`, which also writes the decks of the trim, mismatch and model commands |
| `build/oxide/periphery.*`, `build/oxide/macro.*` (instances and peak lines of the oxide measure) | `scripts/oxide.tcl measure`, from the netlists of each bench, in `make netlist` and `make extract` |
| `spice/puca.spice`, `spice/puca_array.spice`, `spice/puca_wires.spice` | `scripts/gen_netlists.tcl` |
| `xschem/puca_ctrl.sch`, `xschem/puca_decoder.sch` | `xschem/puca_ctrl.tcl`, `xschem/puca_decoder.tcl` |
| `xschem/puca_ref.sch` | `scripts/gen_ref.tcl` |
| `model/tt/puca_corner.svh` | `scripts/model.tcl` (the model bench at tt) |

The other decks in `benches/` and `benches/include/periphery_circuit.spice` are written by hand.

## Whole macro

| Bench | Source | Circuit and stimulus | Rows | Information |
|---|---|---|---|---|
| macro | `benches/macro.spice` | puca with the extracted array at a 50 ns clock: one free cycle, the checkerboard written row by row (each row after one with opposite data) and read, the inverse written, a write of row 7 cut by SLEEP t_SW after its edge, sleep with the clock stopped, a wake exactly t_WAKE before the first access with the clock running for the last two cycles, and every row read; every device measured by the oxide elements; 5 corners | errors (function_typical, function), peak_unselected_mv (unselected_wordlines), oxide_peak_v (oxide_peak_macro) | reads, q_margin_mv, sample, time_points, oxide_peak_ns, oxide_spread_v, the worst of each kind (oxide_KIND_v) |
| standby | `scripts/standby.tcl` (command) | the macro in sleep with every input static, the checkerboard and every output latch (Q = 0) set by .ic, 1e4 s at gmin 1e-18 and again at 1e-19; an edge and an inner column cut from the same netlists (`scripts/cut_column.tcl`), weighted 2 and 14, with the shared blocks once, at every corner, and the whole macro at ff; ff and tt | array_current (array_standby, standby_typical), sleep_current (standby_sleep, standby_sleep_typical), drift_pct (standby_settled), gmin_shift_pct (standby_gmin), lost_cells (standby_cells_kept), undecided_latches (standby_latches), column_error_pct (standby_column) | vdd_current, vneg_current, column_array_current, column_sleep_current |
| active_current | `benches/active_current.spice` | puca with the extracted array, reads and writes alternating at 10 MHz with the string on, averaged over three pairs; tt | supply_current (supply_current) | vdd_current, vdda_current, vneg_current, vneg_current_ua, errors, reads, q_margin_mv, sample, time_points |
| read_access | `benches/read_access.spice` | the extracted array with the far column's periphery (wordline drivers, sense, reference): a 1 written over a 0 in the cycle before, then a 0 under fifteen 1s after a 1 in the row above, at the nominal code, strobe at t_SAE; ss | access_time (read_access) | errors, access_one, access_zero and the measure lines q_one, q_zero, rwl_one, q_rise, rwl_zero, q_fall |
| periphery | `benches/periphery.spice` on `benches/include/periphery_circuit.spice` | control, decoder, wordline and write drivers on two rows of bitcells at a 50 ns clock: a write, a write with inputs changing 1 ns after the edge, a read, a write cut by SLEEP t_SW after its edge, a cycle asleep with CE high and a wake inside its high phase, a read; every device measured by the oxide elements; 5 corners, and 1.78 V at 0 and 105 C | errors (late_inputs_and_sleep), cell_errors (late_inputs_and_sleep_cells), oxide_peak_v at 1.78 V (oxide_peak) | the delays and overlaps of the phases (wwl_delay_ns, rwl_delay_ns, wl_close_ns, wen_delay_ns, sleep_close_ns, precharge_lead_ns, precharge_overlap_ns, release_after_wl_ns, release_after_sleep_wl_ns, wl_at_release_mv), peak_unselected_mv, sleep_wl_peak_mv, vneg_lift_mv, check_margin_mv, cell_split_mv, periphery_current_ua, oxide_peak_v at the corners' own conditions, oxide_peak_ns, oxide_spread_v, oxide_KIND_v |
| periphery_step | `benches/periphery_step.spice` | the periphery circuit twice, the second time with the largest step halved and the truncation tolerance divided by 8, so that every step halves; ff at 1.78 V, 0 and 105 C | oxide_step_shift_mv (oxide_step) | oxide_peak_v, oxide_peak_ns, oxide_spread_v, oxide_KIND_v of both runs |

## Bitcell

| Bench | Source | Circuit and stimulus | Rows | Information |
|---|---|---|---|---|
| hold_margin | `benches/hold_margin.spice` | puca_bitcell in sleep bias with two series noise sources in the loop, stepped until the cell flips; tt at 1.62 V, 0 and 105 C, 200 mismatch samples each | noise_margin (hold_margin) | margin_one, margin_zero, unsettled_trials |
| write_margin | `benches/write_margin.spice` | puca_bitcell, one write wordline pulse of t_WP with its high level stepped, both directions, the written state followed to its settled level; 5 corners at 1.62 V, 0 and 105 C | margin (write_margin, write_margin_typical) | flip_level |
| stored_levels | `benches/stored_levels.spice` | two bitcells written to each state, then 1e4 s of sleep bias at gmin 1e-18 and 1e-19; 5 corners at 1.62 and 1.78 V, 25 and 105 C, and at 0 C | q_ratio (stored_one), qb_ratio (stored_zero), settle_mv (stored_levels_settled), gmin_shift_mv (stored_levels_gmin), lost (cell_kept_hot, cell_kept_cold) | drift_mv, outside_mv, cell_current_pa |
| write_disturb | `benches/write_disturb.spice` | a bitcell holding 0 with its write bitline at VDD in DC; 5 corners | flipped (write_disturb) | q_lift_mv, q_ratio |

## Critical column

Every column bench reads with the macro's own timing: one access per 100 ns clock, the read wordline open
while the clock is high, SAE from t_SAE after the rising edge until the clock falls, the 15 other latches
of the macro on VREF as instances on bitlines that fall in every read of a 1. A read counts as correct only
when Q holds the bit written at the end of the cycle and the latch decided it within the read's own strobe
(Q moved to it while SAE was high, or the StrongARM's output of that bit is below VDD/2 at the end of the
strobe with the other above).

| Bench | Source | Circuit and stimulus | Rows | Information |
|---|---|---|---|---|
| trim | `scripts/trim.tcl` (command) | the critical column (16 bitcells, the drawn wire loads, read wordlines through puca_wldrv, sense latch, reference, the 15 other latches): the production sweep at 25 C and 1.7 V in one transient (all zeros, then all ones, rows 0 and 15 read 1 us after each code change), row 8 read back in both bounding backgrounds with the trim code at 1.62 and 1.78 V, 0 and 105 C, and retention through 1e4 s of sleep hot and cold; 5 corners | window_codes (trim_window), holes (trim_holes), code_from_nominal (trim_code_nominal), ends_errors (post_trim_ends), trim_margin_codes (trim_margin), retention_errors (retention_long), retention_settle_mv (retention_settled) | passing_codes, first, last, code, vref_kick_mv, retention_drift_mv |
| column_mismatch | `scripts/trim.tcl mismatch` (command) | the critical column at the nominal code under mismatch, read wordlines driven from the bench, no load latches: all zeros and all ones each written in one cycle and every row read after each, then a 0 under fifteen 1s at rows 8 and 0; tt, 200 samples | errors (post_trim_mismatch) | reads, margin_mv |
| retention | `scripts/trim.tcl retention_1v2` (command) | the critical column kept with the supplies at 1.2 V for 1e4 s, read at 1.7 V; tt | errors (retention_1v2), settle_mv (retention_1v2_settled) | drift_mv |
| column_read | `benches/column_read.spice` | the critical column: VREF after a full-range code step and after the wake, the bounding data cases and a checkerboard at the nominal code; 5 corners | code_settle (code_settle), vref_code_error (vref_nominal) | errors, rbl_one, vref_one, rbl_zero, vref_zero, q_fresh, access_time, vref_top, vref_bottom, vref_tau, wake_tau, string_current, vref_kick_mv and the measure lines t_settle, t_tau, i_string, vref_nominal, vref_sleep, t_wake, t_rwl, t_q, q_read, ov_read, or_read, q_start, vref_read, vref_low, vref_high |

## Model and logic

| Bench | Source | Circuit and stimulus | Rows | Information |
|---|---|---|---|---|
| model | `scripts/model.tcl` (command) | block runs on transistors at the corner (far read wordline from a select, write and read stack of a fresh and a settled 1, read bitline capacitance and leakage, VREF of every code and its settling, the latch band, floor and delay, cell leakage over 1e4 s, one of each periphery block in sleep); it writes `puca_corner.svh`, runs the model's read bench in Icarus, and one transistor read of the critical column by the definition of read_access; 5 corners | access_error (model_access) | every block figure, transistor_access_ns, model_access_ns, model_standby_na, sleep_vdd_na, sleep_vneg_na, model_sleep_na |
| controller_tb | `scripts/controller_tb.tcl` (command) | `rtl/puca_trim.sv` around the model in Icarus (`tests/controller_tb.sv`) with the cases of `tests/cases/controller_*`; one run | failures (controller_bench), unknown_outputs (controller_reset) | a line for each case |
| controller_flow | `scripts/controller_flow.tcl` (command) | `rtl/puca_trim.sv` through the stock OpenROAD flow on sky130_fd_sc_hd, slow and fast corners with a 5 % derate; one run | setup_slack (controller_setup), hold_slack (controller_hold), violations (controller_routing) | |

## Drawn array

| Bench | Source | Circuit and stimulus | Rows | Information |
|---|---|---|---|---|
| read_access (puca_array.toml) | `benches/read_access.spice` | the same deck as above; signoff also runs DRC, LVS and the extraction of the drawn array in this configuration | access_time (read_access_extracted) | as above |

## Planted faults

| Patch | Change | Caught by |
|---|---|---|
| `tests/faults/bitcell_wordline_label.patch` | the write wordline label of the QB half names the read wordline | write_margin_typical |
| `tests/faults/reference_top_units.patch` | the three string units above the top tap of the reference left out, which moves VREF of every code and the model's | vref_nominal |
| `tests/faults/array_bitline_labels.patch` | WBL and WBLB labels exchanged in the drawn array | LVS of puca_array |
| `tests/faults/trim_midpoint.patch` | the trim midpoint rounded up | controller_bench |

## Outside sign-off

| Command | What it runs | Record |
|---|---|---|
| `make strobe-search` | the read_access deck at ss, then a bisection of the strobe between 0 and t_SAE for the earliest that reads both cases | printed: strobe_min_ns and access_at_min_ns |
| `make trim-sweep` | the model bench at every corner at 25 C and 1.7 V and at 1.62 and 1.78 V, 0 and 105 C, then the trim controller around the model of each | `doc/trim_sweep.md` |
| `make test` | the project's own tests: trim window and margin, the scoring of column reads, a column deck at tt whose withheld strobes must count as errors (it needs the netlists and the PDK), the CI times and budget, the reduction of the extraction, the model's read bench, the standby figures and the column cut, the oxide measure, the m= check of every deck that CI runs and the column's deck writers | printed |
