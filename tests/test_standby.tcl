#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts common.tcl]
source [file join $root scripts cut_column.tcl]
source [file join $root scripts standby_figures.tcl]

proc case {name} {
    global cases
    return [read_file [file join $cases $name]]
}

proc near {value wanted} {
    return [expr {abs($value - $wanted) <= 1e-9 * max(abs($wanted), 1e-12)}]
}

proc expect_near {name value wanted} {
    check $name [expr {[near $value $wanted] ? "" : "gave $value, expected $wanted"}]
}

proc names {text} {
    set found {}
    foreach line [lrange [split $text \n] 1 end-1] {
        lappend found [lindex $line 0]
    }
    return [lsort $found]
}

# cut of column 1 from two columns
lassign [cut_column [case cut_column_array.spice] arr 1] ports text
check cut_ports [expr {$ports eq "WWL0 WWL1 RWL0 RWL1 WBL1 WBLB1 RBL1 VDDA VSS" ? "" : "ports $ports"}]
check cut_kept [expr {[names $text] eq [lsort {X1 X2 X3 cg0 cg1 cg3 rwire}] ? "" : "kept [names $text]"}]
check cut_header [expr {[lindex [split $text \n] 0] eq ".subckt arr_column $ports" ? "" : "header [lindex [split $text \n] 0]"}]
check cut_shared_whole [expr {[regexp -line {^cg3 VDDA VSS 2e-12$} $text] ? "" : "the shared load changed"}]
lassign [cut_column [case cut_column_array.spice] arr 0] ports text
check cut_other_column [expr {[names $text] eq [lsort {X0 X4 cg1 cg2 cg3 rwire}] ? "" : "kept [names $text]"}]
check cut_absent_column [expr {[catch {cut_column [case cut_column_array.spice] arr 2}] ? "" : "accepted"}]

foreach name {joined unknown_net garbled no_ends} {
    check cut_$name [expr {[catch {cut_column [case cut_column_$name.spice] arr 1} message] ? "" : "accepted"}]
}
check cut_no_cell [expr {[catch {cut_column [case cut_column_array.spice] other 1}] ? "" : "accepted"}]

# the schematic array of the project: the 16 cells of the critical column
lassign [cut_column [read_file [file join $root spice puca_array.spice]] puca_array $critical_column] ports text
set cells [lsearch -all -inline [names $text] xcell_*]
set wanted [lsort [lmap row [lsearch -all [lrepeat $rows x] x] {format xcell_%d_%d $row $critical_column}]]
check cut_schematic_array [expr {$cells eq $wanted ? "" : "kept $cells"}]

# the top with column 1 alone
set cuts [dict create arr {WWL0 WBL0 WBL1 WBLB0 WBLB1 RBL0 RBL1 VDDA VSS} \
    wires {WWLD0 WWL0 WBLD0 WBLD1 WBL0 WBL1 WBLBD0 WBLBD1 WBLB0 WBLB1 RBLS0 RBLS1 RBL0 RBL1 VSS}]
lassign [column_top [case cut_column_top.spice] top 1 $cuts] ports text
check top_ports [expr {$ports eq "VDD VDD_COLUMN VDDA VSS VNEG D0 D1 Q1" ? "" : "ports $ports"}]
check top_kept [expr {[names $text] eq [lsort {xctrl xwldrv xwrdrv1 xsense1 xarray xwires}] ? "" : "kept [names $text]"}]
check top_column_supply [expr {[regexp -line {^xwrdrv1 VDD_COLUMN VSS dl1 } $text] && [regexp -line {^xsense1 VDD_COLUMN } $text] ? "" : "column blocks not on VDD_COLUMN"}]
check top_shared_supply [expr {[regexp -line {^xwldrv VDD VSS VNEG } $text] ? "" : "shared block moved"}]
check top_array [expr {[regexp -line {^xarray wwl0 wbl1 wblb1 rbl1 VDDA VSS arr_column$} $text] ? "" : "array instance wrong"}]
check top_wires [expr {[regexp -line {^xwires wwld0 wwl0 wbld1 wbl1 wblbd1 wblb1 rbls1 rbl1 VSS wires_column$} $text] ? "" : "wires instance wrong"}]
check top_short_instance [expr {[catch {column_top [case cut_column_top.spice] top 1 [dict create arr {WWL0 VSS}]}] ? "" : "accepted"}]

# whole macro: one of each source
set whole {{vdd VDD 1} {vdda VDDA 1} {vneg VNEG 1}}
set figures [standby_figures [list [list [case standby_known.log] $whole]] 1]
expect_near known_vdd [dict get $figures vdd_current] 5
expect_near known_array [dict get $figures array_current] 3
expect_near known_vneg [dict get $figures vneg_current] 2
expect_near known_sum [dict get $figures sleep_current] 10
# drift: the array moved 1 %, the sum 0.1 %; gmin: the array 0.2 %, the sum 1.06 %
expect_near known_drift [dict get $figures drift_pct] 1
expect_near known_gmin [dict get $figures gmin_shift_pct] 1.06
check known_lost [expr {[dict get $figures lost_cells] == 2 ? "" : "[dict get $figures lost_cells] lost"}]
check known_latches [expr {[dict get $figures undecided_latches] == 2 ? "" : "[dict get $figures undecided_latches] undecided"}]
check known_gmin_missing [expr {[catch {standby_figures [list [list [case standby_column.log] $whole]] 1}] ? "" : "accepted"}]

# column: the column's own sources count 16 times
set column {{vdd VDD 1} {vdd_column VDD 16} {vdda VDDA 16} {vneg VNEG 1}}
set figures [standby_figures [list [list [case standby_column.log] $column]] 0]
expect_near column_vdd [dict get $figures vdd_current] 21
expect_near column_array [dict get $figures array_current] 8
expect_near column_vneg [dict get $figures vneg_current] 2
expect_near column_sum [dict get $figures sleep_current] 31
check column_no_gmin [expr {[dict exists $figures gmin_shift_pct] ? "printed without its run" : ""}]
check column_missing_source [expr {[catch {standby_figures [list [list [case standby_column.log] {{vdd VDD 1} {vdd_other VDD 16}}]] 0}] ? "" : "accepted"}]
check no_run [expr {[catch {standby_figures {} 0}] ? "" : "accepted"}]

# an edge and an inner column, two of the first and fourteen of the second, the shared blocks from the
# first run alone: VDD 5 + 2 * 1 + 14 * 2, VDDA 2 * 0.5 + 14 * 1, VNEG 2
set edge {{vdd VDD 1} {vdd_column VDD 2} {vdda VDDA 2} {vneg VNEG 1}}
set inner {{vdd_column VDD 14} {vdda VDDA 14}}
set figures [standby_figures [list [list [case standby_column.log] $edge] [list [case standby_inner.log] $inner]] 0]
expect_near columns_vdd [dict get $figures vdd_current] 35
expect_near columns_array [dict get $figures array_current] 15
expect_near columns_sum [dict get $figures sleep_current] 52
check columns_lost [expr {[dict get $figures lost_cells] == 1 ? "" : "gave [dict get $figures lost_cells], expected the inner run's one lost cell"}]

# agreement of the column with the whole macro, the worst of the two in either order
set macro [dict create array_current 10.0 sleep_current 100.0]
expect_near agreement_array_worse [column_error_pct $macro [dict create array_current 10.3 sleep_current 101.0]] 3
expect_near agreement_sum_worse [column_error_pct $macro [dict create array_current 10.1 sleep_current 97.0]] 3

foreach name {garbled no_supply no_latch short_cell} {
    check log_$name [expr {[catch {standby_figures [list [list [case standby_$name.log] $whole]] 0}] ? "" : "accepted"}]
}

finish
