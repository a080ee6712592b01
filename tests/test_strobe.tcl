#!/usr/bin/env tclsh
# A column deck at tt, 1.7 V, 25 C reads row 0 and then row 15 after all ones and after all zeros.
# The second read of each pair gets no strobe, so its latch cannot decide and Q keeps the bit of the
# read before, which is the bit expected. The read-back must count exactly those two reads as errors.
# Needs the netlists of make netlist and the PDK under PDK_ROOT.

set tests [file dirname [file normalize [info script]]]
source [file join $tests check.tcl]
set root [file dirname $tests]
source [file join $root scripts column.tcl]
source [file join $root scripts trim_window.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] strobe_test_[pid]]
file mkdir $scratch

# the cells as signoff gives them: xschem's top .subckt and .ends restored, the PDK's two buffers
proc cells_text {} {
    global root env
    set text ""
    foreach cell {puca_bitcell puca_sense puca_ref puca_wldrv} {
        set netlist [read_file [file join $root build xschem $cell.spice]]
        append text [regsub -all -line {^\*\*(\.subckt|\.ends)} $netlist {\1}] \n
    }
    set library [read_file [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    foreach cell {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2} {
        set start [string first "\n.subckt $cell " $library]
        set end [string first "\n.ends" $library $start]
        if {$start < 0 || $end < 0} {
            fail "no $cell in the PDK's sky130_fd_sc_hd.spice"
        }
        append text [string range $library $start+1 $end+5] \n
    }
    return $text
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set handle [open [file join $scratch cells.spice] w]
puts $handle [cells_text]
close $handle
set handle [open [file join $scratch header.spice] w]
puts $handle ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.param vneg = -0.2"
close $handle
set handle [open [file join $scratch .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $handle

# reads 1 and 3 lose their strobe
set cycles [list [list write [all_rows] 1] {read 0 1} {read 15 1} [list write [all_rows] 0] {read 0 0} {read 15 0}]
set withheld {1 3}
set plan [sequence $cycles $tstart $code_nom]
set strobes {}
foreach strobe [dict get $plan strobe] index {0 1 2 3} {
    if {$index ni $withheld} {
        lappend strobes $strobe
    }
}
dict set plan strobe $strobes
lassign [plan_deck "puca critical column with two strobes withheld" header.spice cells.spice 25 1.7 $code_nom \
    $plan end [column_netlist [sources $plan] 0]] text reads
set handle [open [file join $scratch strobe.spice] w]
puts $handle $text
close $handle

cd $scratch
if {[catch {exec ngspice -b -o strobe.log strobe.spice > strobe.out 2>@1} message]} {
    check run "ngspice failed: [lindex [split $message \n] 0], see [file join $scratch strobe.log]"
    finish
}
set found [collect [read_file strobe.log] end]
check reads [expr {[dict size $found] == 4 ? "" : "[dict size $found] of 4 reads in [file join $scratch strobe.log]"}]

# the case hides the fault only while every Q holds the bit expected
set held {}
dict for {index values} $found {
    set data [lindex $reads $index 1]
    if {([lindex $values 0] > 0.85) != $data} {
        lappend held $index
    }
}
check q_holds [expr {[llength $held] ? "Q differs from the bit expected at read [join $held {, }]" : ""}]

lassign [score $found $reads 1.7] errors samples
check withheld_errors [expr {$errors == [llength $withheld] ? "" : "$errors errors, expected [llength $withheld]"}]
set failing {}
dict for {index values} $found {
    if {[lindex [score [dict create 0 $values] [list [lindex $reads $index]] 1.7] 0]} {
        lappend failing $index
    }
}
check withheld_reads [expr {$failing eq $withheld ? "" : "failing reads '$failing', expected '$withheld'"}]
finish
