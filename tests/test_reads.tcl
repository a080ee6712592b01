#!/usr/bin/env tclsh
# The reads that the column decks print are scored at 1.7 V against data 1 0 1 0, or the data that
# a case names. Each case in tests/cases/reads_*.log gives the wanted errors, kick on VREF and number
# of scored reads.

set tests [file dirname [file normalize [info script]]]
source [file join $tests check.tcl]
source [file join [file dirname $tests] scripts trim_window.tcl]

foreach path [lsort [glob -directory [file join $tests cases] reads_*.log]] {
    set name [file rootname [file tail $path]]
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^# expect errors (\d+) kick_mv (\S+) samples (\d+)( data [01] [01] [01] [01])?$} $text -> \
            errors kick_mv count data]} {
        check $name "no expect line"
        continue
    }
    set reads {}
    foreach row {0 1 2 3} bit [expr {$data eq "" ? {1 0 1 0} : [lrange $data 1 end]}] {
        lappend reads [list $row $bit]
    }
    set found [collect $text end]
    lassign [score $found $reads 1.7] got_errors samples
    set got_kick [expr {[kick $found] * 1000}]
    set problem ""
    if {$got_errors != $errors} {
        append problem "errors $got_errors, expected $errors; "
    }
    if {abs($got_kick - $kick_mv) > 1e-6} {
        append problem "kick $got_kick mV, expected $kick_mv; "
    }
    if {[llength $samples] != $count} {
        append problem "[llength $samples] samples, expected $count; "
    }
    check $name [string trimright $problem {; }]
}
finish
