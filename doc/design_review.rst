Design review
=============

The plan of the macro was reviewed before design by reviewers who had only the specification and the
plan, and again later from the plan and the specification alone. Each finding below is a failing case
that they worked through by hand. The table gives its severity, what was done about it and the bench,
row or run that covers it. Cases found later in simulation are in the design notes, except those found
while the array was drawn and the model was built, which are entered here from R33 on.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Inputs registered on the rising edge with the wordline gated by CLK reopen the previous row for
       0.3 to 0.55 ns, so a checkerboard read of row k then k+1 reads a 0 as 1.
     - serious
     - A, D, WE and CE pass through latches that are transparent only in the low phase, so the
       selects settle before the edge.
     - macro bench, row ``unselected_wordlines`` (peak of every unselected wordline after each edge)
   * - R2
     - Write bitlines fall with CLK through one driver while the wordline falls through decoder and
       level shifter, so a fresh 1 is pulled to 0.
     - serious
     - WEN, the write-driver enable, falls a fixed delay after the write wordline, so the data stays on
       the bitlines until the wordline has closed.
     - macro bench at every corner (rows ``function_typical`` and ``function``)
   * - R3
     - A registered CE as sleep control releases the clamp with CLK high, and VREF wakes in about
       150 ns, longer than the low phase.
     - serious
     - An asynchronous SLEEP pin controls the string, clamp and bitline forcing. CE enables one access.
       t_wake counts from SLEEP falling with the clock running.
     - macro bench: sleep, wake after exactly t_wake, read every row
   * - R4
     - A 1 written through N7 reaches only VDD - Vt, so at sf and ss, 0 C, 1.62 V the read stack has
       little overdrive.
     - serious
     - The read path is sized for a 1 written in the cycle before. The column benches read what they
       wrote, never a preset level.
     - column benches and trim at sf and ss; ``post_trim_ends``
   * - R5
     - Diffusion leakage on Q outweighs the restoring leakage of N2 at 105 C, so a stored 1 sags.
     - serious
     - Q carries one shared n+ diffusion, MP1 sits in an n-well of its own on X1, and the p+ of a 6 um
       MP2 balances the n+ leakage of Q and X2 (see R17 and the design notes).
     - rows ``stored_one`` and ``stored_zero`` at every process, 25 and 105 C, 1.62 and 1.78 V;
       ``hold_margin``
   * - R6
     - The default gmin of ngspice puts 1.6 pA across every junction and sets the stored levels.
     - serious
     - Static benches set gmin to 1e-18 and repeat their figure at 1e-19.
     - ``stored_levels.gmin_shift_mv``, ``standby.gmin_shift_pct``
   * - R7
     - The first estimate of CI time was about 400 CPU-minutes.
     - serious
     - Column benches with bench-driven wordlines, one trim per corner with its read-backs inside the
       same command, faults aimed at short rows, and a cap of 200 CPU-minutes.
     - CI prints the wall and CPU time of each bench, recorded for every ngspice run. The run of
       2026-12-24 took 255.7 CPU-minutes, over the cap; see R28 for the budget that followed
   * - R8
     - Read access taken at the bench's own strobe measures the bench, not the read path.
     - moderate
     - The read_access bench reports the access at the t_SAE that the macro uses, and prints the
       earliest working strobe as information.
     - ``read_access``; the half-width N9 fault comes with the model
   * - R9
     - A DC sweep of the write wordline cannot fail, because a bitline at VDD wins at any level given
       time.
     - moderate
     - One wordline pulse of the shortest width, its level bisected, and the cell left to settle.
     - ``write_margin`` at every corner, 0 and 105 C
   * - R10
     - A write bitline at VDD may lift a stored 0 of another row through the off access device.
     - moderate
     - Bitlines rest at VSS outside writes. The case is simulated in DC at every corner.
     - row ``write_disturb``
   * - R11
     - The four ends of the post-trim read-back run in decks that signoff cannot see, so a wrong
       temperature could pass unnoticed.
     - moderate
     - The trim command reads the temperature and supply that ngspice reports for each read-back and
       fails on a mismatch.
     - ``trim`` at every corner
   * - R12
     - The standby split was wrong by a factor of about 1.5.
     - moderate
     - Target 10 nA. The standby bench, on puca_array with its drivers and clamps in sleep, prints the
       array current beside 256 times the current of a single cell; they agree within 0.1 % (8.76 and
       8.76 nA at ff, 1.78 V, 105 C, schematic).
     - ``standby.single_times_256``
   * - R13
     - The first trim definition was not the one the specification gives.
     - minor
     - code = (first + last) / 2, window_codes around it, and holes held at 0 by a goal.
     - ``tests/test_trim_window.tcl``; goal on ``trim.holes``
   * - R14
     - pre_b and clamp did not reach the sense cells in the block diagram.
     - minor
     - Redrawn.
     - macro bench reads after wake
   * - R15
     - VGS = -0.2 V and VDG = 1.98 V on the write devices lie outside the range that the PDK
       characterises.
     - minor
     - Stated beside the standby figures.
     - datasheet (not written yet)
   * - R16
     - A read bench that presets Q to VDD is optimistic.
     - minor
     - Every read bench reads a 1 written in the same run.
     - column benches, ``read_access``
   * - S1
     - Inputs from rising-edge flip-flops change just after CLK rises. Latches that open at CLK fall
       pass the next word while the wordline is still closing.
     - serious
     - The input latches stay closed until WEN has fallen, so they open only after the wordline and
       the bitlines are released.
     - macro bench, whose inputs change 1 ns after each rising edge; row ``late_inputs_and_sleep``
       (periphery bench: 0000 written under FFFF waiting at the inputs, every corner)
   * - S2
     - SLEEP raised during a write pulls the bitlines to VSS while the wordline is still open.
     - serious
     - SLEEP closes the wordlines first, and the bitlines follow through the same delayed release.
     - macro bench: the last write before sleep is cut by SLEEP 20 ns after its edge and read after wake;
       row ``late_inputs_and_sleep`` (periphery bench: SLEEP 30 ns after the edge, every corner)
   * - S3
     - Read access taken with the earliest strobe is never met together with the trim window, which
       uses the later t_SAE.
     - moderate
     - read_access uses t_SAE from the shared timing include.
     - ``read_access``
   * - S4
     - A write-margin bench that waits 1 us after the pulse sees charge, not a flip.
     - moderate
     - After the pulse the transient runs on to 1e4 s, and a write counts only if the cell settles to
       the levels that a cell holding that state keeps.
     - ``write_margin``
   * - S5
     - No settling time is given after a change of CODE, so a read 100 ns after a full-range step
       sees VREF about 9 codes away.
     - moderate
     - t_code = 2 us in the shared timing include: a full-range code step (31 to 0) settles to half a
       step in 1.71 us at sf. The controller must wait t_code after each change, and the model must
       settle VREF.
     - row ``code_settle`` (column_read bench, every corner); trim controller and model (not built yet)
   * - R17
     - A written cell left 1e4 s in sleep bias loses its bit at 105 C (flips at ss, 1.78 V; Q and QB
       equal at tt and sf): MP1's p+ source in its VSS n-well is forward-biased by X1 and clamps it.
     - serious
     - MP1 sits in an n-well of its own tied to X1 and is of minimum length, MP2 is 6 um wide. Five
       attempts are recorded in the design notes. The column's retention decks lost cells at ss and
       fs, 105 C, because the first step of the sleep deck (10 s) jumped over the 1 ms in which the
       cell pulls a freshly written 1 to the rail; the deck now starts at 1 us.
     - rows ``cell_kept_hot``, ``cell_kept_cold``, ``stored_one``, ``stored_zero``, ``retention_long``,
       ``hold_margin``, ``write_margin``
   * - R18
     - The slow-NMOS corner reads every 1 as 0 when cold (column_read at fs, 1.62 V, 0 C: 9 errors, RBL
       1.314 V against VREF 1.276 V).
     - serious
     - N9 is 3 um wide in two fingers, so a fresh 1 empties RBL before the strobe at every corner and
       end; the string spans 0.105 to 0.921 VDD through a transmission-gate selector.
     - ``column_read`` at every corner (errors and RBL of the fresh 1 printed); ``post_trim_ends``;
       ``retention_long`` (a settled 1 read cold)
   * - R19
     - The trim window is clipped by the code range (first 0, last 31 at tt and fs), so the code is the
       middle of the range and not of a measured window.
     - serious
     - The string was moved down, so at tt both edges of the window lie inside the range. The trim prints
       RBL of the weakest 1 and 0 at the strobe beside every code.
     - ``trim`` (its log), ``trim_window``, ``trim_code_nominal``
   * - R20
     - The stored levels and the standby figure rest on a last point that jumps (a collapse at 9998.25 s
       at sf, 1.78 V, 25 C).
     - serious
     - Gear integration, bounded steps and readings on forced time points; every static bench compares
       its last point with the one at half its time and checks the rails over that half.
     - ``stored_levels_settled``, ``standby_settled``, ``standby_cells_kept``, ``retention_settled``,
       ``retention_1v2_settled``
   * - R21
     - The hold margin depends on how fast the forcing source is released (328 and 227 mV over 1 s,
       438 and 438 mV over 1000 s).
     - serious
     - The source is released over 1000 s, and a trial that has not settled counts as a flip. At
       105 C the 1 and 0 margins still differ by 94 mV without mismatch, also with a release over 1e4 s
       or bounded steps. They agree within one step when the same deck runs without ngspice's HSPICE
       compatibility mode, which the kit's models need; the row takes the lesser.
     - ``hold_margin`` (``unsettled_trials`` printed); design notes
   * - R22
     - No row holds the oxide limit: a wordline dips to -213 mV at ff when the bitlines are released.
     - serious
     - A wordline driver with narrow edge devices and hold stacks, slower write-data edges, STREN from a
       smaller cell and the macro's VNEG capacitor in the periphery bench. The bound over every saved
       net still reaches 2.039 V at ff (1.979 V at tt); at 1.78 V the limit leaves no room for any
       overshoot, and the analysis is in the design notes.
     - ``oxide_peak`` (periphery bench), ``oxide_peak_macro``, both pending at ff
   * - R23
     - CI took 252.5 CPU-minutes of ngspice against a cap of 200, with five whole-macro runs at once.
     - serious
     - See R28.
     - CI's table of wall time, CPU time and peak memory of each bench
   * - R24
     - The planted circuit fault aims at write_margin, which already failed.
     - moderate
     - The fault (the write wordline label of one half moved to the read wordline) brings
       write_margin to 0 mV at tt, 105 C. The 305.7 mV that the sign-off run of c44423d read at ss,
       105 C came from steps of up to 100 s that jumped over the pull-up of a written 1; with steps of
       at most 1 s the row reads 814 and 842 mV at ss, 0 and 105 C, so the fault aims at a row that
       passes without it. The sign-off run of CI on commit 7012a75 read write_margin at 789.1 mV at
       worst (fs, 1.62 V, 0 C) and caught the fault at 0 mV at every corner.
     - ``[[fault]]`` on ``write_margin``
   * - R25
     - The column and trim benches drive RWL from a PWL source through 300 ohm and hang one latch on
       VREF, so they are easier than the macro.
     - moderate
     - RWL comes through puca_wldrv from a buffered select with the row's load, and VREF carries 15 more
       sense amplifiers strobed together in column_read and the trim. The mismatch run leaves those 15
       out, because their kickback is the same in every sample.
     - ``column_read``, ``trim``, ``read_access`` (rows 7 and 8 through the driver)
   * - R26
     - The trim reads only all zeros and all ones, never a 0 under fifteen 1s or a 1 under fifteen 0s.
     - moderate
     - The end read-backs read rows 0, 7, 8 and 15 in both bounding backgrounds; the mismatch run reads a
       fresh 1 in every row and a 0 under fifteen 1s at rows 8 and 0.
     - ``post_trim_ends``, ``trim_margin``, ``post_trim_mismatch``
   * - R27
     - retention_1v2 holds 1.2 V for 20 us while the storage nodes take up to 1e4 s to settle.
     - moderate
     - The retention at 1.2 V runs on the critical column through 1e4 s of sleep bias at 1.2 V, as the
       long retention does.
     - ``retention_1v2``, ``retention_1v2_settled``
   * - R28
     - The CI budget cannot be met by trimming at the end: the caps add up to about 147 CPU-minutes before
       several benches.
     - serious
     - A measured table of every bench in the design notes; standby on puca_array with its drivers,
       retention on the critical column, the macro saving only what it measures and stopping the clock
       through most of t_wake. The sign-off run of CI on commit 7012a75 still took 332.6 CPU-minutes
       and held 15.7 GB with four runs at once (design notes), and the budget is listed as unmet.
     - CI's table of each bench; ``ci_budget`` in the pending list
   * - R29
     - The cell is closed on a 5.5 by 4.5 um geometry that drawing it will change.
     - serious
     - Junction areas and perimeters from the contact rules, three n-wells a cell, and a pitch of 11.0 by
       6.4 um in the wire loads. No well diode in the cell; its capacitance was not simulated.
     - every cell, column and trim row on that geometry
   * - R30
     - A row on the window's edges would be met by construction.
     - serious
     - trim_margin holds VREF at the trim code at least one code step above RBL of the weakest 1 and below
       RBL of the weakest 0 at the strobe at every end read-back.
     - ``trim_margin`` at every corner
   * - R31
     - A sweep with extra backgrounds is not the production trim.
     - serious
     - The sweep reads exactly all zeros, then all ones, at every code; the bounding backgrounds are read
       only in the end read-backs and the mismatch run.
     - ``trim``, ``post_trim_ends``
   * - R32
     - No circuit fault moved a figure of the model, although one of the two circuit faults must.
     - moderate
     - A planted fault leaves the three string units above the top tap of the reference out
       (tests/faults/reference_top_units.patch). It moves VREF of every code, which the model bench
       extracts, and the trim at tt then finds code 21 instead of 22. The fault named in the plan, a
       finger of the read stack left out, was not used: read_access simulates the extracted array, which
       a change to the schematic cell does not reach, and at every corner the bitline of a fresh 1 is
       near VSS at the strobe, so the trim rows at 25 C would not move either.
     - ``trim_code_nominal`` (the fault's entry); model bench
   * - R33
     - The diffusion that MN1 and MN7 share on Q was given whole to MN1 in the schematic, which counts
       MN7's gate edge as sidewall (1.0 um of n+ sidewall on Q against 0.58 um drawn).
     - serious
     - The schematic splits the shared diffusion between the two devices as Magic's extraction does; the
       stored 1 at sf, 25 C, 1.78 V went from 0.61 back to 0.926 VDDA.
     - ``stored_one`` at every corner on the drawn areas
   * - R34
     - The cells at the edge of the array lack the shared diffusions of an inner cell: rows 0 and 15 keep a
       whole RBL drain, columns 0 and 15 a whole outer MN2 drain.
     - moderate
     - None in the drawing: no dummy ring. The extracted netlist carries the edge cells as drawn, and the
       whole-macro benches read and hold them.
     - ``function``, ``read_access``, ``array_standby`` on the extracted array
   * - R35
     - An extraction of capacitance only drops the resistance of the array's lines.
     - moderate
     - puca_wires keeps the resistance of each line across the drawn array, lumped ahead of the extracted
       capacitance, with 20 um of metal to the periphery.
     - ``read_access``, ``function``
   * - R36
     - Magic's netlist of the array, with 18,555 coupling capacitors and each finger a device, is too slow
       for the whole-array benches within CI's time.
     - serious
     - The benches simulate the same extraction with fingers merged and coupling grounded at both ends
       (scripts/reduce_extraction.tcl, with its tests); the neglected Miller share in a read is about
       3 mV on RBL. Signoff matches that netlist to the schematic.
     - ``pex`` and ``lvs`` of the analog configuration; ``tests/test_reduce_extraction.tcl``
   * - R37
     - The drawn cell is 9.2 um tall against the estimated 6.4 um, so each read bitline carries 31.3 fF of
       wire instead of about 18 fF.
     - moderate
     - The column and trim benches take 34 fF on RBL and 39 fF on each RWL from the extraction; the
       whole-array benches simulate the extraction itself.
     - ``column_read``, ``trim_window``, ``post_trim_ends``, ``post_trim_mismatch``, ``read_access``
   * - R38
     - The row on read access of the extracted column is judged by signoff only once every block in its
       bench is drawn, and the periphery is still schematic.
     - moderate
     - The row stays in the pending list; the same bench on the extracted array with the schematic
       periphery runs in both configurations and gives the figure. Its first reason blamed the tool
       (see R50).
     - ``read_access`` on the extracted array
   * - R39
     - The column, trim and mismatch benches build the critical column from the schematic cell, which
       has the drawn junction areas but not the wiring inside the cell (5.66 fF on Q and 5.00 fF on QB in
       the extraction). A fresh 1 charged through MN7 within the write pulse then meets less capacitance
       than in the drawn cell.
     - moderate
     - Not in the column benches yet. The whole-macro benches write and read every cell of the extracted
       array, wiring included, at every corner, and read_access reads a fresh 1 of the far column on it.
     - ``function``, ``read_access`` on the extracted array
   * - R40
     - On the drawn loads the fresh 1 at fs, 1.62 V, 0 C left RBL at 1.158 V against VREF 1.152 V at the
       strobe of the end read-back, a margin of -0.14 codes.
     - serious
     - t_SAE from 4 to 5 ns; the trim margin at fs is then 4.49 codes and read access at ss 3.43 ns on
       the extracted array.
     - ``trim_margin``, ``post_trim_ends``, ``read_access``
   * - R41
     - The sense latch keeps its output when its inputs differ by less than about 20 to 43 mV, and with
       RBL discharged it cannot decide a 1 while VREF is under about 0.53 to 0.71 V. A model whose
       latch decides on the sign of RBL - VREF alone reads such cases right where the circuit misreads.
     - serious
     - The model bench bisects the set and reset bands and the input floor at each corner, and the
       model keeps Q inside the band and holds both inputs at the floor or above.
     - ``model_access`` (model bench); ``tests/test_model.tcl``
   * - R42
     - The column benches hold the strobe for 1.5 ns to save time, where the macro holds it for half
       the clock period. Near the input floor the latch needs longer, so the transistor trim's lower
       window edge at 25 C and 1.7 V lies 2 to 3 codes above the model's, whose latch was measured with
       a 6 ns strobe. At sf the transistor trim also loses codes 29 to 31, where a 0 reads as 1, which
       the model does not show.
     - moderate
     - At first not changed, the transistor trim being the more pessimistic; the column benches now
       read with the macro's strobe (R46).
     - ``trim_window``; ``make trim-sweep``

   * - R43
     - The standby bench printed 1.52e6 nA from VDD at ff, which no row read: its 16 sense output latches
       started from a failed operating point at QS = QR = 0.86 V. With the latches set, the periphery
       draws several hundred times the array's 10.9 nA in sleep.
     - serious
     - The standby bench holds the whole macro in sleep with every latch set and checked at the end, and
       prints the current of VDD, VDDA and VNEG and their sum from a settled transient. Rows hold the sum
       to 40 nA at ff and 1 nA at tt. The periphery is not yet cut in sleep, so both stand in the pending
       list with their figures; the model takes the sleep current of every pin from its bench.
     - ``standby_sleep``, ``standby_sleep_typical``, ``standby_latches`` (open until the periphery is cut)
   * - R44
     - A sleep cut at the SLEEP edge can lose a write cut at t_SW, and a wake 0.5 ns after a rising edge
       can power the input latches up as a write.
     - serious
     - Open: the sleep cut of the periphery is later work, which enters sleep in order and holds the
       latches in reset at wake.
     - ``late_inputs_and_sleep`` (as now); the wake case comes with the cut
   * - R45
     - The oxide figure paired the highest and the lowest saved nets, which share no device (2.039 V at ff),
       and no run held 1.78 V at 0 C.
     - serious
     - The figure is taken per device, gate to each terminal and each junction, at 1.78 V, 0 and 105 C,
       with the largest step over the edges halved once to show it converged; the spread of all nets is
       printed as information. The drivers are changed by later work, so the rows stay pending.
     - ``oxide_peak``, ``oxide_peak_macro`` and their convergence row (open)
   * - R46
     - The column and trim benches held the strobe for 1.5 ns, a strobe the macro never uses, so the lower
       edge of the trim window was the latch's speed.
     - serious
     - Every column bench reads with the macro's strobe from the timing include: t_SAE after the rising
       edge of CLK, held until CLK falls, at the trim's 100 ns period. trim_margin is held to 2 codes.
     - ``trim_window``, ``trim_margin``, ``post_trim_ends``, ``post_trim_mismatch``
   * - R47
     - The comment on N9 said that the bitline of a fresh 1 empties before the strobe; at fs, 0 C, 1.62 V
       it does not.
     - minor
     - The comment follows the figure that column_read prints there.
     - ``column_read.rbl_one`` at fs
   * - R48
     - The 15 load latches on VREF were one instance with m=15, whose bitline never fell and whose copies
       share one mismatch draw.
     - serious
     - 15 instances on bitlines that follow the pattern; a test fails on any m= on a subcircuit of the
       project in every deck that CI runs.
     - ``trim``, ``column_read``, model bench; ``make test``
   * - R49
     - CI took 282 CPU-minutes of ngspice and would take over three hours on a machine 2.5 times slower.
     - serious
     - A measured table first, then shorter benches: no idle cycle in the macro bench and its inverse
       read once, after the wake; the strobe bisection outside CI (``make strobe-search``); faults on
       short rows; the mismatch column written in one cycle with its read wordlines driven from the
       bench. CI prints the budget over both configurations. Open: the CI run of 6d83519 took 193.3
       CPU-minutes, with about 50 added by the per-device oxide measure, the macro's strobe in every
       column bench and the whole-macro standby.
     - CI's table of every bench and the budget line; ``ci_budget`` in the pending list until met
   * - R50
     - read_access_extracted was pending as a fault of the tool, but signoff holds a row to the schematic
       while a listed cell of its bench has no layout.
     - minor
     - The reason says that the periphery of the bench is not drawn yet; its schematic item gives the
       figure.
     - ``read_access_extracted`` (open until the periphery is drawn)
   * - R51
     - The standby rows at tt were never measured: the whole extracted array does not reach 1e4 s within
       its limit at 25 C.
     - serious
     - At tt the macro is measured on two columns cut from the same extraction with their drivers, clamps
       and sense slices in sleep, an edge and an inner one weighted 2 and 14, with the shared blocks once.
       A row at ff holds that estimate within 2 % of the whole macro.
     - ``standby_column``; ``standby_settled``, ``standby_cells_kept``, ``standby_typical`` at tt
   * - R52
     - res_high_po units of 1 um cannot be drawn with the PDK's generators.
     - moderate
     - Open: the string is redrawn in units of a drawable width with the periphery's layout.
     - trim rows, rerun then
   * - R53
     - The critical cell is a corner cell with no dummies, and the reduced extraction grounds every
       coupling capacitor.
     - moderate
     - Open: dummies and the kept couplings come with the drawn periphery.
     - a repeated-read bench at sf, 0 C, then
   * - R54
     - Facts written twice had drifted: the code_settle threshold, the basis of t_CODE and the range of the
       string.
     - minor
     - The pitch, column loads, string step, extraction path, timing reader and small helpers live in
       scripts/common.tcl, read by every script, the layout and the Makefile; column_read is generated.
     - ``code_settle``; ``make test``
   * - R55
     - No estimate exists of the noise of a clocked decision.
     - moderate
     - Open: a .noise estimate of the latch and the string comes with the cold-read margin work.
     - a project row then
   * - R56
     - Column reads were judged by Q alone, so undecided latches passed on the previous bit, and sf zeros
       were misread within one solver step.
     - moderate
     - Reads count only on a decision in their own strobe, strobed with flat corners.
     - ``trim_window``, ``make test``
   * - R57
     - The datasheet gave supply_current without saying that it leaves out VNEG and strobes outside read
       cycles, which a user may add.
     - minor
     - One sentence under the electrical table says what the figure covers.
     - the datasheet
