#!/usr/bin/env tclsh
# Each case file starts with "# expect" and either "concurrent KB" or "error", then timing lines.

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
source [file join $here .. scripts ci_times.tcl]

foreach path [lsort [glob -directory [file join $here cases] ci_times_*.txt]] {
    set name [string range [file rootname [file tail $path]] 9 end]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {^# expect ([^\n]+)\n?(.*)$} $text -> expect lines]} {
        check $name "no expect line"
        continue
    }
    if {[catch {concurrent_peak [read_times $lines $path]} result]} {
        check $name [expr {$expect eq "error" ? "" : "raised: $result"}]
    } elseif {$expect eq "error"} {
        check $name "accepted, gave $result"
    } else {
        set wanted [lindex $expect 1]
        check $name [expr {$result == $wanted ? "" : "gave $result, expected $wanted"}]
    }
}

# sums and the largest single peak, in both orders of two unequal runs
foreach {name order} {bench_table_ascending {{1 2 100 0} {3 4 900 10}} bench_table_descending {{3 4 900 10} {1 2 100 0}}} {
    set row [dict get [bench_table [list spec/macro $order]] spec/macro]
    check $name [expr {$row eq {2 4.0 6.0 900} ? "" : "gave $row, expected 2 4.0 6.0 900"}]
}

finish
