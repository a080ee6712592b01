#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here column_run.tcl]
source [file join $here cut_column.tcl]
source [file join $here standby_figures.tcl]

set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
set sleep_time 1e4
set half_time 5e3

# Every output latch holds Q = 0, as after a read of a word of zeros: a slice leaks more with Q = 0
# than with Q = 1 (385 against 312 nA at ff). The column stands for all 16, so they hold one state alike.
set latch_state 0

# the extracted array is flat; the schematic one holds its cells as instances
set cells_text [read_file $netlist]
if {[catch {find_cell $cells_text puca_array} found]} {
    fail "$netlist: $found"
}
lassign $found array_ports array_lines
set flat [expr {![string match -nocase "*puca_bitcell" [lindex $array_lines 0]]}]
proc storage {row column node} {
    global flat
    return [expr {$flat ? "xarray.xcell_${row}_${column}_$node" : "xarray.xcell_${row}_$column.$node"}]
}

# The column decks' tops: the macro with the other columns taken out, from the same netlists. The
# columns at the two edges of the array carry whole outer MN2 drains at VDDA where the inner ones
# share them, so the array is two edge columns (the critical one stands for both) and fourteen inner
# ones (its neighbour stands for them).
set edge_column $critical_column
set inner_column [expr {$critical_column > 0 ? $critical_column - 1 : 1}]
set wires_text [read_file [file join $root spice puca_wires.spice]]
set top_text [read_file [file join $root spice puca.spice]]
set cuts [dict create puca_array $array_ports puca_wires [lindex [find_cell $wires_text puca_wires] 0]]
foreach {kind column} [list edge $edge_column inner $inner_column] {
    if {[catch {
        set column_text {}
        foreach {cell text} [list puca_array $cells_text puca_wires $wires_text] {
            lappend column_text [lindex [cut_column $text $cell $column] 1]
        }
        lassign [column_top $top_text puca $column $cuts] ports($kind) top
        lappend column_text $top
    } message]} {
        fail "column cut: $message"
    }
    set handle [open [file join $workdir column_$kind.spice] w]
    puts $handle "* the macro with column $column alone: written by scripts/standby.tcl"
    puts $handle [join $column_text \n]
    close $handle
}
set macro_ports [lindex [find_cell $top_text puca] 0]

# Sleep with every input static: SLEEP high, the clock stopped low, no access, the code held at
# the nominal code. The cells hold a checkerboard and the latches their state, both set by .ic,
# so that the operating point starts from stored levels and not from a metastable point.
proc standby_deck {name title cell ports includes columns gmin} {
    global header netlist workdir code_nom latch_state rows sleep_time half_time corner_temp corner_vdd
    set nets {}
    foreach port [string tolower $ports] {
        if {$port in {vdd vdd_column vdda vneg sleep} || [regexp {^q\d+$} $port]} {
            lappend nets $port
        } elseif {[regexp {^code(\d)$} $port -> bit]} {
            lappend nets [expr {($code_nom >> $bit) & 1 ? "high" : 0}]
        } else {
            lappend nets 0
        }
    }
    set supplies {vdd vdda vneg}
    set body [list "vdd vdd 0 {vdd}" "vdda vdda 0 {vdd}" "vneg vneg_source 0 {vneg}" "rneg vneg_source vneg 100"]
    if {"vdd_column" in $nets} {
        lappend body "vdd_column vdd_column 0 {vdd}"
        lappend supplies vdd_column
    }
    lappend body "vsleep sleep 0 {vdd}" "vhigh high 0 {vdd}" "xdut [join $nets] $cell"

    set saves [lmap source $supplies {format i(%s) $source}]
    lappend saves v(vdd)
    set ic {}
    set cell_lines {}
    for {set row 0} {$row < $rows} {incr row} {
        set word [expr {$row % 2 ? 0x5555 : 0xAAAA}]
        foreach column $columns {
            set written [expr {($word >> $column) & 1}]
            set q xdut.[storage $row $column q]
            set qb xdut.[storage $row $column qb]
            lappend ic ".ic v($q)=[expr {$written ? "{vdd}" : 0}] v($qb)=[expr {$written ? 0 : "{vdd}"}]"
            lappend saves v($q) v($qb)
            lappend cell_lines "let a = v($q)\[last\]" "let b = v($qb)\[last\]" \
                "let c = vecmax(v($q))" "let d = vecmin(v($q))" "let e = vecmax(v($qb))" "let f = vecmin(v($qb))" \
                "echo \"standby cell $row $column $written \$&a \$&b \$&c \$&d \$&e \$&f\""
        }
    }
    foreach column $columns {
        set latch xdut.xsense$column
        lappend ic ".ic v($latch.qs)=[expr {$latch_state ? "{vdd}" : 0}] v($latch.qr)=[expr {$latch_state ? 0 : "{vdd}"}]"
        lappend saves v($latch.qs) v($latch.qr) v(q$column)
        lappend cell_lines "let a = v($latch.qs)\[last\]" "let b = v($latch.qr)\[last\]" "let c = v(q$column)\[last\]" \
            "echo \"standby latch sense$column $latch_state \$&a \$&b \$&c\""
    }

    set control [list "save [join $saves]" "tran 1u $sleep_time 0 100" "let last = length(time) - 1"]
    foreach source $supplies {
        lappend control "let a = i($source)\[last\]" "meas tran b find i($source) at=$half_time" \
            "echo \"standby current $source \$&a \$&b\""
    }
    lappend control {*}$cell_lines "let a = v(vdd)\[last\]" "echo \"supply $name \$&a\""
    if {$gmin} {
        lappend control "option gmin=1e-19" "tran 1u $sleep_time 0 100" "let last = length(time) - 1"
        foreach source $supplies {
            lappend control "let a = i($source)\[last\]" "echo \"standby gmin $source \$&a\""
        }
    }

    set deck {}
    lappend deck $title
    lappend deck ".include $header"
    lappend deck ".temp $corner_temp"
    lappend deck ".include $netlist"
    foreach path $includes {
        lappend deck ".include $path"
    }
    lappend deck ""
    lappend deck [join $body \n]
    lappend deck ""
    lappend deck [join $ic \n]
    lappend deck ""
    lappend deck "* KLU: on the extracted array it solves each step about twice as fast as the default solver."
    lappend deck "* Where a capacitor's current is below abstol, ngspice's truncation-error estimate allows a step of"
    lappend deck "* sqrt(trtol) seconds at second order, 2.6 s at the default 7, which held the sleep at 25 C to 3,800"
    lappend deck "* steps; trtol = 1e4 lifts that floor to the 100 s largest step."
    lappend deck ".options gmin=1e-18 klu method=gear trtol=1e4"
    lappend deck ".control"
    lappend deck [join $control \n]
    lappend deck ".endc"
    lappend deck ".end"
    write_deck $name [join $deck \n]

    set text [run_deck $name $corner_temp $corner_vdd]
    if {[regexp -nocase -line {^\s*(error: measure|\.?meas(ure)?\s.*failed!).*$} $text line]} {
        fail "$name.log: $line"
    }
    return $text
}

# the whole macro at the corner of the binding row, with the columns beside it for the agreement
set all_columns {}
for {set column 0} {$column < $columns} {incr column} {
    lappend all_columns $column
}
set whole [expr {$corner eq "ff"}]
set edges 2
set sources(edge) [list {vdd VDD 1} [list vdd_column VDD $edges] [list vdda VDDA $edges] {vneg VNEG 1}]
set sources(inner) [list [list vdd_column VDD [expr {$columns - $edges}]] [list vdda VDDA [expr {$columns - $edges}]]]
set runs {}
foreach {kind column} [list edge $edge_column inner $inner_column] {
    set text [standby_deck standby_$kind "puca standby in sleep, the macro with column $column alone" \
        puca_column $ports($kind) [list [file join $workdir column_$kind.spice]] $column [expr {!$whole}]]
    lappend runs [list $text $sources($kind)]
}
if {[catch {standby_figures $runs [expr {!$whole}]} column_figures]} {
    fail "column runs: $column_figures"
}

set names {array_current vdd_current vneg_current sleep_current drift_pct gmin_shift_pct lost_cells undecided_latches}
if {$whole} {
    set text [standby_deck standby_macro "puca standby in sleep, whole macro" puca $macro_ports \
        [list [file join $root spice puca.spice] [file join $root spice puca_wires.spice]] $all_columns 1]
    if {[catch {standby_figures [list [list $text {{vdd VDD 1} {vdda VDDA 1} {vneg VNEG 1}}]] 1} figures]} {
        fail "standby_macro.log: $figures"
    }
    foreach name $names {
        puts "$name = [dict get $figures $name]"
    }
    puts "column_array_current = [dict get $column_figures array_current]"
    puts "column_sleep_current = [dict get $column_figures sleep_current]"
    puts "column_error_pct = [column_error_pct $figures $column_figures]"
} else {
    foreach name $names {
        puts "$name = [dict get $column_figures $name]"
    }
}
