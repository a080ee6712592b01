#!/usr/bin/env tclsh
# known answers of the m= check are in tests/cases/multiplier_*.spice, each with the instances that it
# must find on its "* expect" line

set tests [file dirname [file normalize [info script]]]
source [file join $tests check.tcl]
set root [file dirname $tests]
source [file join $root scripts column.tcl]
source [file join $root scripts multiplier.tcl]
set cells [project_cells $root]

proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc multiplied {text} {
    global cells
    set found [multiplied_instances $text $cells]
    return [expr {[llength $found] ? "m= at [join $found {, }]" : ""}]
}

# known answers
foreach path [lsort [glob -directory [file join $tests cases] multiplier_*.spice]] {
    set name [file rootname [file tail $path]]
    set text [contents $path]
    if {![regexp -line {^\* expect (.*)$} $text -> expect]} {
        check $name "no expect line"
        continue
    }
    set found [join [multiplied_instances $text $cells] {, }]
    if {$found eq ""} {
        set found none
    }
    check $name [expr {$found eq $expect ? "" : "found $found, expected $expect"}]
}
set missing {}
foreach cell {puca puca_array puca_bitcell puca_sense puca_ref puca_wldrv} {
    if {$cell ni $cells} {
        lappend missing $cell
    }
}
check project_cells [expr {[llength $missing] ? "not found: $missing" : ""}]

# decks in benches/
foreach path [lsort [glob -directory [file join $root benches] *.spice]] {
    check "bench [file tail $path]" [multiplied [contents $path]]
}

# instance lines quoted in the scripts, for the decks of the model bench built in place
foreach path [lsort [glob -directory [file join $root scripts] *.tcl]] {
    set quoted [lmap {all line} [regexp -all -inline -line {"([xX][^"]*)"} [contents $path]] {set line}]
    check "quoted [file tail $path]" [multiplied [join $quoted \n]]
}

# decks of the column commands
set decks [dict create]
dict set decks sweep [lindex [sweep_deck HEADER NETLIST] 0]
dict set decks end [lindex [end_deck HEADER NETLIST 1.62 0 22] 0]
dict set decks mismatch [lindex [mismatch_deck HEADER NETLIST 1.7 25 22] 0]
foreach phase {write sleep wake} {
    dict set decks retention_$phase [retention_deck $phase HEADER NETLIST 1.7 25 22 ".ic v(xc0.q)=0"]
}
dict set decks read [read_deck HEADER NETLIST 1.7 25]
dict set decks latch [join [latch_lines {{5e-9 50e-9}} 0] \n]
dict set decks column_read [column_read_deck]
dict for {name text} $decks {
    check "deck $name" [multiplied $text]
}

# every deck that strobes carries the 15 other latches on VREF as instances of their own
foreach name {sweep end retention_wake read latch column_read} {
    set count [regexp -all -line -nocase {^x\S*(\s+\S+){8}\s+puca_sense\s*$} [dict get $decks $name]]
    check "sense latches in $name" [expr {$count == $columns ? "" : "$count instances of puca_sense"}]
}

# the macro's strobe: each read's SAE rises tsae after its clock edge and falls with the clock,
# the reads one clock period apart
set plan [sequence [mismatch_cycles] $tstart]
set problem ""
set previous ""
foreach read [dict get $plan reads] {
    lassign $read row data strobe strobe_end
    if {abs($strobe_end - $strobe - ($tclk / 2.0 - $tsae)) > 1e-9} {
        append problem "strobe of row $row from $strobe to $strobe_end ns; "
    }
    if {$previous ne "" && abs(fmod($strobe - $previous, $tclk)) > 1e-9} {
        append problem "read of row $row off the clock; "
    }
    set previous $strobe
}
check strobe [string trimright $problem {; }]

# column_read is typed out by scripts/column.tcl
set committed [string trimright [contents [file join $root benches column_read.spice]] \n]
check column_read_generated [expr {$committed eq [column_read_deck] ? "" : "benches/column_read.spice differs from scripts/column.tcl's output"}]

finish
