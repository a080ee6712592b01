#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] column_run.tcl]

# no argument: the trim with its end read-backs and retention; mismatch: the column under
# mismatch at the nominal code; retention_1v2: retention with the supplies held at 1.2 V
set mode [lindex $argv 0]
if {$mode ni {"" mismatch retention_1v2}} {
    fail "unknown mode '$mode'"
}
# TRIM_SWEEP_ROWS=all reads every row at each code, to check the sweep of two rows against it
if {[info exists env(TRIM_SWEEP_ROWS)] && $env(TRIM_SWEEP_ROWS) eq "all"} {
    set sweep_all_rows 1
}

if {$mode eq "mismatch"} {
    lassign [mismatch_deck $header $netlist $corner_vdd $corner_temp $code_nom] text reads
    write_deck mismatch $text
    set log [run_deck mismatch $corner_temp $corner_vdd]
    lassign [score [collect $log mismatch] $reads $corner_vdd] errors samples
    if {[llength $samples] != [llength $reads]} {
        fail "mismatch.log holds [llength $samples] of [llength $reads] reads"
    }
    set margin ""
    foreach sample $samples {
        lassign $sample data rbl vref
        set side [expr {$data ? $vref - $rbl : $rbl - $vref}]
        if {$margin eq "" || $side < $margin} {
            set margin $side
        }
    }
    puts "errors = $errors"
    puts "reads = [llength $reads]"
    puts "margin_mv = [format %.1f [expr {$margin * 1000}]]"
    exit 0
}

if {$mode eq "retention_1v2"} {
    set trim $code_nom
    set retention_ends [list [list 1v2 $corner_vdd $corner_temp 1.2]]
}

if {$mode eq ""} {
    # every code at 25 C and 1.7 V in one transient, in the order of the production trim
    lassign [sweep_deck $header $netlist] text reads
    write_deck sweep $text
    set log [run_deck sweep $trim_temp $trim_vdd]

    set table {}
    set levels {}
    set worst_kick 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set found [collect $log $code]
        set pass(0) 1
        set pass(1) 1
        set samples {}
        set index 0
        foreach read $reads {
            lassign $read row data strobe_time strobe_end sample_time read_code
            if {$read_code == $code} {
                if {![dict exists $found $index]} {
                    fail "sweep.log: no read $index at code $code"
                }
                lassign [dict get $found $index] q rbl vref
                if {![read_passes [dict get $found $index] $data $trim_vdd]} {
                    set pass($data) 0
                }
                lappend samples [list $data $rbl $vref]
            }
            incr index
        }
        lappend table "$code $pass(0) $pass(1)"
        lassign [weakest $samples] rbl_one rbl_zero vref
        set worst_kick [expr {max($worst_kick, [kick $found])}]
        lappend levels [format "%2d %d %d  rbl_one %.3f  rbl_zero %.3f  vref %.3f" $code $pass(0) $pass(1) $rbl_one $rbl_zero $vref]
    }
    if {[catch {trim_window [join $table \n] $codes} window]} {
        fail "window: $window"
    }
    puts stderr "trim: code, zeros, ones, weakest bitlines at the strobe (V)\n[join $levels \n]"

    puts "window_codes = [dict get $window window_codes]"
    puts "holes = [dict get $window holes]"
    puts "passing_codes = [dict get $window passing]"
    if {[dict get $window passing] == 0} {
        fail "no code reads both patterns, so the post-trim read-back has no code to run"
    }
    set trim [dict get $window code]
    puts "first = [dict get $window first]"
    puts "last = [dict get $window last]"
    puts "code = $trim"
    puts "code_from_nominal = [expr {$trim - $code_nom}]"

    # read-back with the trim code at the ends of supply and temperature, bounding backgrounds
    set total 0
    set worst ""
    foreach end $ends {
        lassign $end vdd temp
        set name "end_[string map {. v} $vdd]_${temp}c"
        lassign [end_deck $header $netlist $vdd $temp $trim] text reads
        write_deck $name $text
        set log [run_deck $name $temp $vdd]
        set found [collect $log end]
        lassign [score $found $reads $vdd] errors samples
        if {![llength $samples]} {
            fail "$name.log holds no read"
        }
        if {[catch {trim_margin $samples [expr {$vdd * $step_fraction}]} margin]} {
            fail "$name.log: $margin"
        }
        lassign [weakest $samples] rbl_one rbl_zero vref
        set worst_kick [expr {max($worst_kick, [kick $found])}]
        puts stderr [format "trim: %s errors %d margin %.2f steps, weakest 1 at %.3f V, weakest 0 at %.3f V, vref %.3f V" \
            $name $errors $margin $rbl_one $rbl_zero $vref]
        incr total $errors
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    puts "ends_errors = $total"
    puts "trim_margin_codes = [format %.2f $worst]"
    puts "vref_kick_mv = [format %.2f [expr {$worst_kick * 1000}]]"
}

# retention: writes, 1e4 s of sleep bias, wake and read, each from the levels of the deck before
proc stored_levels {name text} {
    set found [regexp -all -inline -line {^stored (\S+) (\S+)$} $text]
    set ic {}
    foreach {line node level} $found {
        if {![string is double -strict $level] || $level == -99} {
            fail "$name.log: no stored level at $node"
        }
        lappend ic "v($node)=$level"
    }
    if {[llength $ic] != [llength [storage_nodes]]} {
        fail "$name.log holds [llength $ic] of [llength [storage_nodes]] stored levels"
    }
    return ".ic [join $ic]"
}

set retention_errors 0
set settle_worst 0
set drift_worst 0
set reads [dict get [retention_plan] read_plan reads]
foreach end $retention_ends {
    lassign $end label vdd temp hold
    set name "retention_${label}_write"
    write_deck $name [retention_deck write $header $netlist $vdd $temp $trim]
    set ic [stored_levels $name [run_deck $name $temp $vdd]]

    set name "retention_${label}_sleep"
    write_deck $name [retention_deck sleep $header $netlist $hold $temp $trim $ic]
    set text [run_deck $name $temp $hold]
    set lines [regexp -all -inline -line {^settle (\d+) (q|qb) (\S+) (\S+) (\S+) (\S+)$} $text]
    if {[llength $lines] != 7 * 2 * $rows} {
        fail "$name.log holds [expr {[llength $lines] / 7}] of [expr {2 * $rows}] sleep levels"
    }
    set settle 0
    set drift 0
    foreach {line row node mid late top bottom} $lines {
        foreach value [list $mid $late $top $bottom] {
            if {![string is double -strict $value]} {
                fail "$name.log: no sleep level of row $row $node"
            }
        }
        set change [expr {abs($late - $mid)}]
        set outside [expr {max(0.0, $top - $hold, -$bottom)}]
        set settle [expr {max($settle, $change, $outside)}]
        set drift [expr {max($drift, $change)}]
    }
    set ic [stored_levels $name $text]

    set name "retention_${label}_wake"
    write_deck $name [retention_deck wake $header $netlist $vdd $temp $trim $ic]
    set text [run_deck $name $temp $vdd]
    lassign [score [collect $text end] $reads $vdd] errors samples
    if {[llength $samples] != [llength $reads]} {
        fail "$name.log holds [llength $samples] of [llength $reads] reads"
    }
    puts stderr [format "trim: retention %s errors %d, settle %.2f mV, drift from 5e3 to 1e4 s %.3f mV" \
        $label $errors [expr {$settle * 1000}] [expr {$drift * 1000}]]
    incr retention_errors $errors
    set settle_worst [expr {max($settle_worst, $settle)}]
    set drift_worst [expr {max($drift_worst, $drift)}]
}
set prefix [expr {$mode eq "retention_1v2" ? "" : "retention_"}]
puts "${prefix}errors = $retention_errors"
puts "${prefix}settle_mv = [format %.2f [expr {$settle_worst * 1000}]]"
puts "${prefix}drift_mv = [format %.3f [expr {$drift_worst * 1000}]]"
