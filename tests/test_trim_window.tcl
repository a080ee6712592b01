#!/usr/bin/env tclsh
# Each case file starts with "# expect" and either the wanted fields or "error".
# An empty field is written as none. Margin cases (trim_window_margin_*) give the code step
# on a "# step" line, one "data rbl vref" sample a line, and the wanted margin in steps.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim_window.tcl]

set passed 0
set failed 0

foreach path [lsort [glob -directory [file join $here cases] trim_window_*.txt]] {
    set name [string range [file rootname [file tail $path]] 12 end]
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp {^# expect ([^\n]+)} $text -> expect]} {
        puts "FAIL $name: no expect line"
        incr failed
        continue
    }

    set problem ""
    if {[string match margin_* $name]} {
        regexp -line {^# step (\S+)$} $text -> step
        set samples {}
        foreach line [split $text \n] {
            if {$line ne "" && [string index $line 0] ne "#"} {
                lappend samples $line
            }
        }
        if {[catch {trim_margin $samples $step} result]} {
            if {$expect ne "error"} {
                set problem "raised: $result"
            }
        } elseif {$expect eq "error"} {
            set problem "accepted, gave $result"
        } elseif {abs($result - $expect) > 1e-6} {
            set problem "margin $result, expected $expect"
        }
    } elseif {[catch {trim_window $text} result]} {
        if {$expect ne "error"} {
            set problem "raised: $result"
        }
    } elseif {$expect eq "error"} {
        set problem "accepted, gave $result"
    } else {
        foreach {field wanted} $expect {
            set got [dict get $result $field]
            if {$got eq ""} {
                set got none
            }
            if {$got ne $wanted} {
                append problem "$field $got, expected $wanted; "
            }
        }
    }

    if {$problem eq ""} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: [string trimright $problem {; }]"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
