#!/usr/bin/env tclsh
# Fingers on the same nets become one device with their widths, areas and perimeters summed by net;
# each net gets its own capacitance plus every coupling capacitance that touches it; garbled and
# missing inputs must fail.

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
set script [file join $here .. scripts reduce_extraction.tcl]
set cases [file join $here cases]
set out [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] reduce_extraction_[pid].spice]


proc run {source} {
    global script out
    file delete $out
    set status [catch {exec tclsh $script $source $out VSS 2>@1} message]
    set text ""
    if {[file exists $out]} {
        set handle [open $out]
        set text [read $handle]
        close $handle
    }
    return [list $status $message $text]
}

proc near {value wanted} {
    return [expr {abs($value - $wanted) <= 1e-9 * abs($wanted)}]
}

lassign [run [file join $cases reduce_extraction_small.spice]] status message text
if {$status} {
    check small "failed: $message"
} else {
    # A: 2 fF own, 1 and 0.5 fF to B; B: 3 fF own and the same coupling
    foreach {net wanted} {A 3.5e-15 B 4.5e-15} {
        set found [regexp -all -inline -line "^cg\\d+ $net VSS (\\S+)$" $text]
        set value [lindex $found 1]
        check capacitance_$net [expr {[llength $found] == 2 && [near $value $wanted] ? "" : "gave '$value', expected $wanted"}]
    }
    check coupling_removed [expr {[regexp -line {^[cC]\S* A B } $text] || [regexp -line {^[cC]\S* B A } $text] ? "coupling left" : ""}]

    # X1 and X2: A gets 0.29 + 0.58, B gets 0.29 + 0.29, two fingers of 2 um
    if {[regexp -line {^X1 (\S+) G (\S+) VSS \S+ ad=(\S+) pd=(\S+) as=(\S+) ps=(\S+) w=(\S+) l=0.15 nf=(\d+)$} $text -> first second ad pd as ps w nf]} {
        if {$first eq "A"} {
            set problem [expr {[near $ad 0.87] && [near $pd 6.87] && [near $as 0.58] && [near $ps 4.58] ? "" : "areas $ad $pd $as $ps"}]
        } else {
            set problem [expr {[near $as 0.87] && [near $ps 6.87] && [near $ad 0.58] && [near $pd 4.58] ? "" : "areas $ad $pd $as $ps"}]
        }
        check fingers_areas $problem
        check fingers_width [expr {[near $w 4] && $nf == 2 ? "" : "w=$w nf=$nf"}]
    } else {
        check fingers "no merged X1 in the output"
    }
    check finger_removed [expr {[regexp -line {^X2 } $text] ? "X2 still there" : ""}]
    check single_kept [expr {[regexp -line {^X3 A B VSS VSS \S+ ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.15 nf=1$} $text] ? "" : "X3 changed"}]
    check one_ends [expr {[regexp -all {\.ends} $text] == 1 ? "" : "wrong number of .ends"}]
}

foreach name {garbled no_width missing} {
    lassign [run [file join $cases reduce_extraction_$name.spice]] status message text
    check $name [expr {$status ? "" : "accepted"}]
}

file delete $out
finish
