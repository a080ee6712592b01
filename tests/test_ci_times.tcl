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

# the budget over two configurations: CPU adds up, memory is the larger peak, either over the budget fails it
foreach {name totals expect} {
    budget_within {6000 8000000 2400 3000000} "140.0 CPU-minutes against 150, 7.6 GB at once against 16.5: within"
    budget_cpu_over {6000 8000000 3060 3000000} "151.0 CPU-minutes against 150, 7.6 GB at once against 16.5: over"
    budget_memory_over {3000 3000000 3000 17600000} "100.0 CPU-minutes against 150, 16.8 GB at once against 16.5: over"
} {
    set line [budget $totals]
    check $name [expr {[string first $expect $line] >= 0 ? "" : "gave '$line'"}]
}

# wall time of a command bench without ngspice, from the mtimes of its command file and log
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ci_times_test_[pid]]
file delete -force $folder
file mkdir [file join $folder spec controller_tb tt] [file join $folder spec macro tt]
foreach {path time} {spec/controller_tb/tt/command.log.cmd 1000 spec/controller_tb/tt/command.log 1007
        spec/macro/tt/command.log.cmd 1000 spec/macro/tt/command.log 1300} {
    close [open [file join $folder $path] w]
    file mtime [file join $folder $path] $time
}
set handle [open [file join $folder spec macro tt ngspice.times] w]
puts $handle "1 2 100 0"
close $handle
set walls [command_walls $folder]
check command_walls [expr {$walls eq {spec/controller_tb 7} ? "" : "gave $walls, expected spec/controller_tb 7"}]
file delete [file join $folder spec controller_tb tt command.log]
check command_walls_missing_log [expr {[catch {command_walls $folder}] ? "" : "accepted a run with no command.log"}]
file delete -force $folder

finish
