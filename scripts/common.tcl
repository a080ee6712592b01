#!/usr/bin/env tclsh
# usage: tclsh scripts/common.tcl NAME prints one fact, for the Makefile; scripts source this file

set project_root [file dirname [file dirname [file normalize [info script]]]]

# array
set rows 16
set columns 16
set pitch_x 10.2
set pitch_y 9.2
# the critical column, farthest from the wordline drivers
set critical_column 15

# loads of one read wordline and one read bitline of the drawn array: 35.6 fF and 31.3 fF
# extracted with their coupling, and 3 fF of metal to the periphery
set rwl_load 39f
set rbl_load 34f

# reference string of equal units: tap k at vdd * (string_bottom + k) / string_units
set codes 32
set string_bottom 4
# three units above the top tap keep it 0.08 VDD under a precharged 0, where the latch stops deciding
set string_top 3
set string_units [expr {$string_bottom + $codes - 1 + $string_top}]
set step_fraction [expr {1.0 / $string_units}]

# flat corners of every strobe after its rising edge (ns): each is a breakpoint, after which ngspice
# restarts with a short step, so that no sense latch resolves within one long step
set strobe_corners {0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6}

# the extraction of the array that the benches simulate
set extraction build/extracted/puca_array_sim.spice
set timing_include benches/include/timing.spice

# stdout carries figures only, so every message goes to stderr
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc seconds {value} {
    return [format %.15g $value]
}

# a file's text, or an error
proc read_text {path} {
    if {[catch {open $path} handle]} {
        error "cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

proc read_file {path} {
    if {[catch {read_text $path} text]} {
        fail $text
    }
    return $text
}

# every .param of the timing include, times in ns and plain numbers as they are
proc read_timing {{path ""}} {
    global project_root timing_include
    if {$path eq ""} {
        set path [file join $project_root $timing_include]
    }
    set scale {f 1e-6 p 1e-3 n 1 u 1e3 m 1e6}
    set values {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-z]?)\s*$} $line -> name number unit]} {
            if {$unit eq ""} {
                dict set values $name $number
            } elseif {[dict exists $scale $unit]} {
                dict set values $name [expr {$number * [dict get $scale $unit]}]
            } else {
                fail "unknown unit in $path: $line"
            }
        }
    }
    return $values
}

# one value of the timing include, which must be there
proc timing {values name} {
    if {![dict exists $values $name]} {
        fail "no .param $name in the timing include"
    }
    return [dict get $values $name]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set name [lindex $argv 0]
    if {[llength $argv] != 1 || ![info exists $name]} {
        fail "usage: common.tcl NAME, a fact of this file"
    }
    puts [set $name]
}
