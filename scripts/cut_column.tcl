#!/usr/bin/env tclsh
# usage: tclsh scripts/cut_column.tcl NETLIST CELL COLUMN OUT writes CELL_column to OUT

source [file join [file dirname [file normalize [info script]]] common.tcl]

# the column of a net, "" for a net that every column shares
proc net_column {net} {
    set net [string tolower $net]
    if {[regexp {^(wbl|wblb|rbl|wbld|wblbd|rbls)(\d+)$} $net -> prefix column]} {
        return $column
    }
    if {[regexp {^xcell_\d+_(\d+)_} $net -> column]} {
        return $column
    }
    if {[regexp {^(wwl|rwl|wwld|rwld)\d+$} $net] || $net in {vdda vss}} {
        return ""
    }
    error "net $net belongs to no column and to no row"
}

# the nets of one element line: a device or instance (name, nets, model, key=value pairs), or a
# capacitor or resistor (name, two nets, value)
proc element_nets {line} {
    set words [regexp -all -inline {\S+} $line]
    switch -regexp -- [string tolower [lindex $words 0]] {
        {^x} {
            set end [llength $words]
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    set end [lsearch -exact $words $word]
                    break
                }
            }
            if {$end < 3} {
                error "unparsed instance: $line"
            }
            return [lrange $words 1 [expr {$end - 2}]]
        }
        {^[cr]} {
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                error "unparsed element: $line"
            }
            return [lrange $words 1 2]
        }
    }
    error "unparsed line: $line"
}

# the first definition of CELL in TEXT (ngspice keeps the first) as {ports lines}
proc find_cell {text cell} {
    regsub -all {\n\+} $text " " text
    set ports ""
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)\$" $line -> ports]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            return [list [regexp -all -inline {\S+} $ports] $lines]
        }
        if {[regexp -nocase {^\s*\.subckt} $line]} {
            error "nested .subckt in $cell"
        }
        if {[regexp {^\s*(\*|$)} $line]} {
            continue
        }
        lappend lines [string trim $line]
    }
    error [expr {$inside ? "no .ends of $cell" : "no .subckt $cell"}]
}

# CELL_column: the elements of CELL on nets of COLUMN or on shared nets alone, and the ports that
# such nets reach. An element that joins two columns stops the cut.
proc cut_column {text cell column} {
    lassign [find_cell $text $cell] ports lines
    set kept {}
    set seen {}
    foreach line $lines {
        set found {}
        foreach net [element_nets $line] {
            set owner [net_column $net]
            if {$owner ne "" && $owner ni $found} {
                lappend found $owner
            }
            dict set seen $owner 1
        }
        if {[llength $found] > 1} {
            error "[lindex $line 0] joins columns [join [lsort -integer $found] { and }]"
        }
        if {$found eq "" || $found == $column} {
            lappend kept $line
        }
    }
    if {![dict exists $seen $column]} {
        error "$cell has no column $column"
    }
    set column_ports [lmap port $ports {
        set owner [net_column $port]
        if {$owner ne "" && $owner != $column} continue
        set port
    }]
    return [list $column_ports ".subckt ${cell}_column [join $column_ports]\n[join $kept \n]\n.ends ${cell}_column"]
}

# The top cell TOP with one column left: the write driver and sense slice of that column alone,
# both fed from VDD_COLUMN, and each cell named in CUTS (a dict from cell to its whole port list)
# replaced by CELL_column on the nets of its remaining ports. Ports that no element reaches any
# more are left out, and VDD_COLUMN follows VDD.
proc column_top {text top column cuts} {
    lassign [find_cell $text $top] ports lines
    set kept {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[regexp {^x(wrdrv|sense)(\d+)$} $name -> block number]} {
            if {$number != $column} {
                continue
            }
            if {[string tolower [lindex $words 1]] ne "vdd"} {
                error "$name is not fed from VDD"
            }
            lappend kept [join [lreplace $words 1 1 VDD_COLUMN]]
            continue
        }
        set nets [element_nets $line]
        set model [lindex $words [expr {[llength $nets] + 1}]]
        if {[dict exists $cuts $model]} {
            set cell_ports [dict get $cuts $model]
            if {[llength $cell_ports] != [llength $nets]} {
                error "$name has [llength $nets] nets for the [llength $cell_ports] ports of $model"
            }
            set remaining {}
            foreach port $cell_ports net $nets {
                set owner [net_column $port]
                if {$owner eq "" || $owner == $column} {
                    lappend remaining $net
                }
            }
            lappend kept "[lindex $words 0] [join $remaining] ${model}_column"
            continue
        }
        lappend kept $line
    }
    set used {}
    foreach line $kept {
        foreach net [element_nets $line] {
            dict set used [string tolower $net] 1
        }
    }
    set top_ports {}
    foreach port $ports {
        if {[dict exists $used [string tolower $port]]} {
            lappend top_ports $port
        }
        if {[string tolower $port] eq "vdd"} {
            lappend top_ports VDD_COLUMN
        }
    }
    return [list $top_ports ".subckt ${top}_column [join $top_ports]\n[join $kept \n]\n.ends ${top}_column"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv source cell column target
    if {$target eq "" || ![string is integer -strict $column]} {
        fail "usage: cut_column.tcl NETLIST CELL COLUMN OUT"
    }
    if {[catch {cut_column [read_file $source] $cell $column} result]} {
        fail $result
    }
    set handle [open $target w]
    puts $handle "* $cell, column $column alone: written by scripts/cut_column.tcl"
    puts $handle [lindex $result 1]
    close $handle
}
