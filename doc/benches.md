# Bench index

Every bench below is run by `signoff run` through `signoff/puca.toml`, except the last, which belongs to
`signoff/puca_array.toml`. Decks are plain ngspice and take VDD from `{vdd}`, VNEG from `{vneg}` and
the timing constants from `benches/include/timing.spice`; commands are Tcl scripts that write and run
their own decks in the run folder. Inputs of the macro are driven through sky130_fd_sc_hd__buf_2 cells
with 100 ps edges, and Q is loaded by a sky130_fd_sc_hd__buf_1.

## Whole macro

| Bench | Source | Circuit and stimulus | Prints | Rows |
|---|---|---|---|---|
| macro | `benches/macro.spice` (typed out by `scripts/gen_benches.tcl`) | puca with the extracted array: write word k and k+1 with opposite data, read both, checkerboard and its inverse on every word, a write cut by SLEEP, sleep, wake after tWAKE and read every word; 5 corners | errors, reads, q_margin_mv, peak_unselected_mv, oxide_peak_v, time_points | function_typical, function, unselected_wordlines, oxide_peak_macro |
| standby | `benches/standby.spice` (typed out) | puca with the extracted array in sleep holding a checkerboard set by .ic, 1e4 s of transient at gmin 1e-18, the last point checked at 1e-19; ff and tt | array_current (VDDA), drift_pct, lost_cells, gmin_shift_pct, periphery_current and others | array_standby, standby_typical, standby_settled, standby_cells_kept |
| active_current | `benches/active_current.spice` | puca with the extracted array, reads and writes alternating at 10 MHz with the string on; tt | supply_current (VDD and VDDA), vneg_current_ua, errors | supply_current |
| read_access | `benches/read_access.spice` | the extracted array with the far column's periphery (wordline drivers, sense, reference): a 1 written over a 0 in the cycle before, then a 0 under fifteen 1s after a 1 in the row above, at the nominal code, strobe at tSAE and then bisected; ss | access_time, access_one, access_zero, errors, strobe_min_ns | read_access |
| periphery | `benches/periphery.spice` | control, decoder, wordline and write drivers on two rows of bitcells, inputs changing 1 ns after each rising edge, a write cut by SLEEP 30 ns after its edge, wake inside a high phase; 5 corners | errors, cell_errors, oxide_peak_v, delays and overlaps of the phases | late_inputs_and_sleep, late_inputs_and_sleep_cells, oxide_peak |

## Bitcell

| Bench | Source | Circuit and stimulus | Prints | Rows |
|---|---|---|---|---|
| hold_margin | `benches/hold_margin.spice` | puca_bitcell in sleep bias with two series noise sources in the loop, stepped until the cell flips; tt at 1.62 V, 0 and 105 C, 200 mismatch samples each | noise_margin, margin_one, margin_zero, unsettled_trials | hold_margin |
| write_margin | `benches/write_margin.spice` | puca_bitcell, one write wordline pulse of 15 ns with its high level stepped, both directions, the written state followed to its settled level; 5 corners at 1.62 V, 0 and 105 C | margin, flip_level | write_margin |
| stored_levels | `benches/stored_levels.spice` | two bitcells written to each state, then 1e4 s of sleep bias at gmin 1e-18 and 1e-19; 5 corners at 1.62 and 1.78 V, 25 and 105 C, and at 0 C | q_ratio, qb_ratio, settle_mv, drift_mv, gmin_shift_mv, lost, cell_current_pa | stored_one, stored_zero, stored_levels_settled, stored_levels_gmin, cell_kept_hot, cell_kept_cold |
| write_disturb | `benches/write_disturb.spice` | a bitcell holding 0 with its write bitline at VDD in DC; 5 corners | flipped, q_lift_mv, q_ratio | write_disturb |

## Critical column

| Bench | Source | Circuit and stimulus | Prints | Rows |
|---|---|---|---|---|
| trim | `scripts/trim.tcl` | the critical column (16 bitcells, wire loads from the extraction, sense latch, reference, wordline drivers, the 15 other latches on VREF): the trim sweep of every code at 25 C and 1.7 V, read-back with the trim code at 1.62 and 1.78 V, 0 and 105 C, and retention through 1e4 s of sleep hot and cold; 5 corners | window_codes, holes, first, last, code, code_from_nominal, ends_errors, trim_margin_codes, retention_errors, retention_settle_mv | trim_window, trim_holes, trim_code_nominal, post_trim_ends, trim_margin, retention_long, retention_settled |
| column_mismatch | `scripts/trim.tcl mismatch` | the critical column at the nominal code under mismatch: every word in both patterns, fresh 1s and the bounding 0s; tt, 200 samples | errors, reads, margin_mv | post_trim_mismatch |
| retention | `scripts/trim.tcl retention_1v2` | the critical column kept with the supplies at 1.2 V, read at 1.7 V; tt | errors, settle_mv, drift_mv | retention_1v2, retention_1v2_settled |
| column_read | `benches/column_read.spice` | the critical column: reference settling after a full-range code step and after wake, the bounding data cases and a checkerboard; 5 corners | code_settle, wake_tau, vref_tau, access_time, errors and levels | code_settle |

## Model and logic

| Bench | Source | Circuit and stimulus | Prints | Rows |
|---|---|---|---|---|
| model | `scripts/model.tcl` | block runs on transistors at the corner: far read wordline from a select (buffer, wordline driver, row load), write and read stack of a fresh and a settled 1 with the restore over 1 ms, read bitline capacitance and leakage of a column, VREF of every code and its settling, the latch band, floor and delay against overdrive, cell leakage over 1e4 s; it writes `puca_corner.svh`, runs the model's read bench (`model/puca_read_tb.sv`) in Icarus, and one transistor read of the critical column by the definition of read_access; 5 corners | the block figures, transistor_access_ns, model_access_ns, model_standby_na, access_error | model_access |
| controller_tb | `scripts/controller_tb.tcl` | `rtl/puca_trim.sv` around the model in Icarus (`tests/controller_tb.sv`), with the cases of `tests/cases/controller_*`: normal window, windows at either end of the code range, holes, empty window, a code read before tCODE, reset in the middle of a sweep, and the typical parameters; one run | failures, unknown_outputs, and a line for each case | controller_bench, controller_reset |
| controller_flow | `scripts/controller_flow.tcl` | `rtl/puca_trim.sv` through the stock OpenROAD flow on sky130_fd_sc_hd (`flow/puca_trim/`), slow and fast corners with a 5 % derate; one run | setup_slack, hold_slack, violations | controller_setup, controller_hold, controller_routing |

## Drawn array

| Bench | Source | Circuit and stimulus | Prints | Rows |
|---|---|---|---|---|
| read_access (puca_array.toml) | `benches/read_access.spice` | the same deck as above; signoff also runs DRC, LVS and the extraction of the drawn array in this configuration | access_time | read_access_extracted |

## Planted faults

| Patch | Change | Caught by |
|---|---|---|
| `tests/faults/bitcell_wordline_label.patch` | the write wordline label of the QB half names the read wordline | write_margin |
| `tests/faults/reference_top_units.patch` | the three string units above the top tap of the reference left out; it moves the model's VREF of every code | trim_code_nominal |
| `tests/faults/array_bitline_labels.patch` | WBL and WBLB labels exchanged in the drawn array | LVS of puca_array |
| `tests/faults/trim_midpoint.patch` | the trim midpoint rounded up | controller_bench |

## Outside sign-off

| Command | What it runs | Record |
|---|---|---|
| `make trim-sweep` | the model bench at every corner at 25 C and 1.7 V and at 1.62 and 1.78 V, 0 and 105 C, then the trim controller around the model of each | `doc/trim_sweep.md` |
| `make test` | the project's own tests: trim window and margin, CI times, reduction of the extraction, the model's read bench | printed |
