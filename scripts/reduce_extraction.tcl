#!/usr/bin/env tclsh
# usage: tclsh scripts/reduce_extraction.tcl EXTRACTED.spice OUT.spice GROUND

source [file join [file dirname [file normalize [info script]]] common.tcl]

lassign $argv source target ground
if {$ground eq ""} {
    fail "usage: reduce_extraction.tcl EXTRACTED.spice OUT.spice GROUND"
}
if {[catch {open $source} handle]} {
    fail "cannot read $source"
}
set text [read $handle]
close $handle
regsub -all {\n\+} $text " " text

proc add {dictionary key value} {
    upvar $dictionary store
    if {[dict exists $store $key]} {
        dict set store $key [expr {[dict get $store $key] + $value}]
    } else {
        dict set store $key $value
    }
}

set header {}
set nets {}
set groups {}
set order {}
set coupled 0
set total 0.0
set in_cell 0
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s} $line]} {
        if {$in_cell} {
            fail "nested .subckt in $source"
        }
        set in_cell 1
        lappend header $line
        continue
    }
    if {[regexp -nocase {^\s*\.ends} $line]} {
        set in_cell 0
        set ending $line
        continue
    }

    # capacitors
    if {[regexp -nocase {^\s*c} $line]} {
        if {![regexp -nocase {^\s*\S+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]
                || ![string is double -strict $value] || $value < 0} {
            fail "unparsed capacitor: $line"
        }
        set total [expr {$total + $value}]
        if {$first ne $ground && $second ne $ground} {
            incr coupled
        }
        foreach net [list $first $second] {
            if {$net ne $ground} {
                add nets $net $value
            }
        }
        continue
    }

    # devices: name drain gate source bulk model key=value ...
    if {[regexp -nocase {^\s*x} $line]} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 7} {
            fail "unparsed device: $line"
        }
        lassign $words name drain gate source bulk model
        set values {}
        foreach pair [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value] || ![string is double -strict $value]} {
                fail "unparsed parameter '$pair' in: $line"
            }
            dict set values [string tolower $key] $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                fail "no $key in: $line"
            }
        }
        if {[dict exists $values nf] || [dict exists $values m] || [dict exists $values mult]} {
            fail "fingers or multiplicity already given in: $line"
        }
        set terminals [lsort [list $drain $source]]
        set key [list $model $gate $bulk $terminals [dict get $values w] [dict get $values l]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name count 0 area {} perimeter {}]
        }
        set group [dict get $groups $key]
        dict incr group count
        set area [dict get $group area]
        set perimeter [dict get $group perimeter]
        add area $drain [dict get $values ad]
        add perimeter $drain [dict get $values pd]
        add area $source [dict get $values as]
        add perimeter $source [dict get $values ps]
        dict set group area $area
        dict set group perimeter $perimeter
        dict set groups $key $group
        continue
    }
    if {$in_cell && [string trim $line] ne "" && ![string match "\**" [string trim $line]]} {
        fail "unparsed line: $line"
    }
    if {!$in_cell} {
        lappend header $line
    }
}
if {![info exists ending]} {
    fail "no .ends in $source"
}
if {![llength $order] || ![dict size $nets]} {
    fail "no device or no capacitor in $source"
}

set handle [open $target w]
puts $handle [join $header \n]
set devices 0
foreach key $order {
    lassign $key model gate bulk pair width length
    lassign $pair first second
    set group [dict get $groups $key]
    set count [dict get $group count]
    set area [dict get $group area]
    set perimeter [dict get $group perimeter]
    if {$first eq $second} {
        fail "device [dict get $group name] has drain and source on one net"
    }
    puts $handle [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
        [dict get $group name] $first $gate $second $bulk $model \
        [dict get $area $first] [dict get $perimeter $first] \
        [dict get $area $second] [dict get $perimeter $second] \
        [expr {$width * $count}] $length $count]
    incr devices
}
set index 0
set grounded 0.0
dict for {net value} $nets {
    puts $handle "cg$index $net $ground [format %.6g $value]"
    set grounded [expr {$grounded + $value}]
    incr index
}
puts $handle $ending
close $handle
puts "reduce_extraction: $devices devices, $coupled coupling capacitors grounded on [dict size $nets] nets, [format %.4g [expr {$total * 1e15}]] fF extracted, [format %.4g [expr {$grounded * 1e15}]] fF to ground"
