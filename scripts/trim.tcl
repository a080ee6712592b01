#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] column.tcl]

# no argument: the trim with its end read-backs and retention; mismatch: the column under
# mismatch at the nominal code; retention_1v2: retention with the supplies held at 1.2 V
set mode [lindex $argv 0]
if {$mode ni {"" mismatch retention_1v2}} {
    fail "unknown mode '$mode'"
}

# The mismatch run leaves out the 15 other latches on vref: their kickback is the same in
# every sample, and column_read and the trim carry it at every corner.
if {$mode eq "mismatch"} {
    set plan [sequence [mismatch_cycles] $tstart]
    set reads [dict get $plan reads]
    set tstop [expr {[dict get $plan stop] + 1.0}]
    write_deck [file join $workdir mismatch.spice] "puca critical column under mismatch at the nominal code" \
        $corner_temp $corner_vdd $code_nom [column_netlist [sources $plan] 0] "v(q) v(rbl) v(vref) v(vdd)" \
        "tran 1n [seconds [expr {$tstop * 1e-9}]]\n[read_commands mismatch $reads]"
    set text [run_deck mismatch $corner_temp $corner_vdd]
    lassign [score [collect $text mismatch] $reads $corner_vdd] errors samples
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
    # sweep every code at 25 C and 1.7 V in one process, from a fresh operating point each time
    set plan [sequence [sweep_cycles] $tstart]
    set reads [dict get $plan reads]
    set tstop [expr {[dict get $plan stop] + 1.0}]
    set control {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend control "alterparam code = $code" "reset" "tran 1n [seconds [expr {$tstop * 1e-9}]]" [read_commands $code $reads]
    }
    write_deck [file join $workdir sweep.spice] "puca critical column trim sweep" \
        $trim_temp $trim_vdd 0 [column_netlist [sources $plan]] "v(q) v(rbl) v(vref) v(vdd)" [join $control \n]
    set text [run_deck sweep $trim_temp $trim_vdd]

    set table {}
    set levels {}
    for {set code 0} {$code < $codes} {incr code} {
        set found [collect $text $code]
        if {[dict size $found] != [llength $reads]} {
            fail "sweep.log holds [dict size $found] of [llength $reads] reads at code $code"
        }
        set pass(0) 1
        set pass(1) 1
        set index 0
        foreach read $reads {
            lassign $read row data
            set q [lindex [dict get $found $index] 0]
            if {($q > $trim_vdd / 2) != $data} {
                set pass($data) 0
            }
            incr index
        }
        lappend table "$code $pass(0) $pass(1)"
        lassign [score $found $reads $trim_vdd] errors samples
        lassign [weakest $samples] rbl_one rbl_zero vref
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
    set plan [sequence [bounding_cycles] $tstart]
    set reads [dict get $plan reads]
    set tstop [expr {[dict get $plan stop] + 1.0}]
    set total 0
    set worst ""
    foreach end $ends {
        lassign $end vdd temp
        set name "end_[string map {. v} $vdd]_${temp}c"
        write_deck [file join $workdir $name.spice] "puca critical column read-back at $vdd V, $temp C" \
            $temp $vdd $trim [column_netlist [sources $plan]] "v(q) v(rbl) v(vref) v(vdd)" \
            "tran 1n [seconds [expr {$tstop * 1e-9}]]\n[read_commands end $reads]"
        set text [run_deck $name $temp $vdd]
        lassign [score [collect $text end] $reads $vdd] errors samples
        if {![llength $samples]} {
            fail "$name.log holds no read"
        }
        if {[catch {trim_margin $samples [expr {$vdd * $step_fraction}]} margin]} {
            fail "$name.log: $margin"
        }
        lassign [weakest $samples] rbl_one rbl_zero vref
        puts stderr [format "trim: %s errors %d margin %.2f steps, weakest 1 at %.3f V, weakest 0 at %.3f V, vref %.3f V" \
            $name $errors $margin $rbl_one $rbl_zero $vref]
        incr total $errors
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    puts "ends_errors = $total"
    puts "trim_margin_codes = [format %.2f $worst]"
}

# Retention: alternating rows written, 1e4 s in sleep bias, wake, twake, every row read.
# One transient cannot hold both: with tmax at a fraction of the sleep, ngspice's least step
# exceeds the 0.1 ns edges and the run stops at the first write. The sleep therefore runs
# as a deck of its own, and each deck starts from the stored levels that the one before ends
# on (.ic on Q, QB, X1 and X2 of every cell, released after the operating point); every
# other node starts from the operating point of its bias, as it would after a few ns.
set write_plan [sequence [retention_cycles] $tstart]
set write_stop [expr {([dict get $write_plan stop] + 2.0) * 1e-9}]
# the write deck runs on for 2 us, so that the inner nodes have left the write transient before the
# sleep deck takes them over
set write_end [expr {$write_stop + 2e-6}]
set read_plan [sequence [retention_reads] 0]
set reads [dict get $read_plan reads]
set wake_at 5e-9
set read_offset [expr {$wake_at + $twake * 1e-9}]
set read_end [expr {$read_offset + ([dict get $read_plan stop] + 1.0) * 1e-9}]
set storage {}
for {set row 0} {$row < $rows} {incr row} {
    lappend storage xc$row.q xc$row.qb xc$row.xa.x1 xc$row.xa.x2 xc$row.xb.x1 xc$row.xb.x2
}

# stored levels at the end of a run, as .ic lines for the next deck
proc stored_commands {time} {
    global storage
    set lines {}
    foreach node $storage {
        lappend lines "let level = -99" "meas tran level find v($node) at=[seconds $time]" \
            "echo \"stored $node \$&level\""
    }
    return [join $lines \n]
}

proc stored_levels {name text vdd} {
    global storage
    set found [regexp -all -inline -line {^stored (\S+) (\S+)$} $text]
    set ic {}
    foreach {line node level} $found {
        if {![string is double -strict $level] || $level == -99} {
            fail "$name.log: no stored level at $node"
        }
        lappend ic "v($node)=$level"
    }
    if {[llength $ic] != [llength $storage]} {
        fail "$name.log holds [llength $ic] of [llength $storage] stored levels"
    }
    return ".ic [join $ic]"
}

set saves "v(q) v(rbl) v(vref) v(vdd)"
foreach node $storage {
    append saves " v($node)"
}
set half [expr {$sleep_time / 2}]
set checks {}
for {set row 0} {$row < $rows} {incr row} {
    foreach node {q qb} {
        lappend checks "meas tran mid find v(xc$row.$node) at=[seconds $half]" \
            "meas tran late find v(xc$row.$node) at=[seconds $sleep_time]" \
            "meas tran top max v(xc$row.$node) from=[seconds $half]" \
            "meas tran bottom min v(xc$row.$node) from=[seconds $half]" \
            "echo \"settle $row $node \$&mid \$&late \$&top \$&bottom\""
    }
}
set retention_errors 0
set settle_worst 0
set drift_worst 0
foreach end $retention_ends {
    lassign $end label vdd temp hold
    set name "retention_${label}_write"
    write_deck [file join $workdir $name.spice] "puca critical column retention writes, $vdd V, $temp C" \
        $temp $vdd $trim [column_netlist [retention_sources write $write_plan $read_plan $write_stop 1 0]] \
        $saves "tran 1n [seconds $write_end] 0 10n\n[stored_commands $write_end]\n[read_commands none {}]" \
        "gmin=1e-18"
    set text [run_deck $name $temp $vdd]
    set ic [stored_levels $name $text $vdd]

    # Sleep bias alone, so the step grows freely. Gear integration, because the trapezoidal
    # rule rings by about 10 mV from step to step on the stored levels once steps reach seconds.
    # The first step is 1 us: a written 1 leaves the write at about 0.55 VDD and the cell pulls
    # it up over about 1 ms. A first step of 10 s jumped over that pull-up and landed both
    # nodes high at ss and fs, 105 C.
    set name "retention_${label}_sleep"
    write_deck [file join $workdir $name.spice] "puca critical column retention sleep, $hold V, $temp C" \
        $temp $hold $trim "[column_netlist [retention_sources sleep $write_plan $read_plan 0 [expr {2 * $sleep_time}] 0]]\n$ic" \
        $saves "tran 1u [seconds $sleep_time] 0 [seconds [expr {$sleep_time / 200}]]\n[join $checks \n]\n[stored_commands $sleep_time]\n[read_commands none {}]" \
        "gmin=1e-18 method=gear"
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
    set ic [stored_levels $name $text $vdd]

    set name "retention_${label}_wake"
    write_deck [file join $workdir $name.spice] "puca critical column retention wake and read, $vdd V, $temp C" \
        $temp $vdd $trim "[column_netlist [retention_sources wake $write_plan $read_plan 0 $wake_at $read_offset]]\n$ic" \
        "v(q) v(rbl) v(vref) v(vdd)" "tran 1n [seconds $read_end]\n[read_commands end $reads $read_offset]" \
        "gmin=1e-18"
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
