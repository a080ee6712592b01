# Figures of a standby run, from the lines that its deck echoes into its log:
#   standby current SOURCE LAST HALF    i(SOURCE) in A at the end of the sleep and at its half
#   standby gmin SOURCE LAST            i(SOURCE) at the end of the same sleep at the lower gmin
#   standby cell ROW COLUMN WRITTEN Q QB Q_HIGHEST Q_LOWEST QB_HIGHEST QB_LOWEST
#   standby latch NAME SET QS QR Q      the latch's nodes at the end, SET being the Q it was set to
#   supply NAME VOLTS                   the supply of the run, as column.tcl's run_deck reads it

proc number_words {line words count} {
    if {[llength $words] != $count} {
        error "garbled line: $line"
    }
    foreach word $words {
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word]} {
            error "garbled line: $line"
        }
    }
    return $words
}

# the echoed lines of one log as a dict: currents, gmin, cells, latches, supply
proc standby_lines {text} {
    set lines [dict create currents {} gmin {} cells {} latches {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "supply"} {
            dict set lines supply [number_words $line [lrange $words 2 end] 1]
            continue
        }
        if {[lindex $words 0] ne "standby"} {
            continue
        }
        set rest [lrange $words 2 end]
        switch -- [lindex $words 1] {
            current {
                lassign [number_words $line [lrange $rest 1 end] 2] last half
                dict set lines currents [lindex $rest 0] [list $last $half]
            }
            gmin {
                dict set lines gmin [lindex $rest 0] [number_words $line [lrange $rest 1 end] 1]
            }
            cell {
                dict lappend lines cells [number_words $line $rest 9]
            }
            latch {
                dict lappend lines latches [list [lindex $rest 0] {*}[number_words $line [lrange $rest 1 end] 4]]
            }
            default {
                error "garbled line: $line"
            }
        }
    }
    if {![dict exists $lines supply] || [dict get $lines supply] <= 0} {
        error "no supply"
    }
    return $lines
}

# Pin currents in nA from the sources of a run. SOURCES is a list of {source pin count}: the pin
# that the source feeds, and how many copies of what it feeds the macro holds. VDD and VDDA give
# the current they deliver, VNEG the current it takes, so each is positive in normal operation.
# Which of the echoed values to use is INDEX (0 last, 1 half) of the key (currents or gmin).
proc pin_currents {lines sources key index} {
    set pins [dict create VDD 0.0 VDDA 0.0 VNEG 0.0]
    foreach {source pin count} [join $sources] {
        if {![dict exists $lines $key $source]} {
            error "no $key line of source $source"
        }
        set current [lindex [dict get $lines $key $source] $index]
        set sign [expr {$pin eq "VNEG" ? 1e9 : -1e9}]
        dict set pins $pin [expr {[dict get $pins $pin] + $sign * $count * $current}]
    }
    set sum 0.0
    dict for {pin value} $pins {
        set sum [expr {$sum + abs($value)}]
    }
    dict set pins sum $sum
    return $pins
}

# largest relative change in percent of the named figures, from REFERENCE to OTHER
proc worst_change_pct {reference other names} {
    set worst 0.0
    foreach name $names {
        set base [dict get $reference $name]
        if {$base == 0} {
            error "no $name current"
        }
        set worst [expr {max($worst, 100.0 * abs([dict get $other $name] / $base - 1))}]
    }
    return $worst
}

# largest relative change of the array current and the sum, from one set of pins to another
proc shift_pct {from to} {
    return [worst_change_pct $from $to {VDDA sum}]
}

# A cell is lost when the node written high does not stand a quarter of the supply above the
# other at the end, or either node left the rails by more than 5 mV at any time.
proc lost_cells {lines} {
    set supply [dict get $lines supply]
    set lost 0
    foreach cell [dict get $lines cells] {
        lassign $cell row column written q qb q_high q_low qb_high qb_low
        if {$written ni {0 1}} {
            error "cell $row $column written as $written"
        }
        set split [expr {($written ? $q - $qb : $qb - $q) / $supply}]
        set outside [expr {max($q_high, $qb_high) - $supply > 0.005 || min($q_low, $qb_low) < -0.005}]
        if {$split < 0.25 || $outside} {
            incr lost
        }
    }
    return $lost
}

# A latch is decided when QS stands at the rail of the Q it was set to, QR and Q at the other and
# the same, each within a tenth of the supply.
proc undecided_latches {lines} {
    set supply [dict get $lines supply]
    set undecided 0
    foreach latch [dict get $lines latches] {
        lassign $latch name set qs qr q
        if {$set ni {0 1}} {
            error "latch $name set to $set"
        }
        set wanted [list $qs $set $qr [expr {1 - $set}] $q $set]
        foreach {level rail} $wanted {
            if {abs($level - $rail * $supply) > 0.1 * $supply} {
                incr undecided
                break
            }
        }
    }
    return $undecided
}

# pin currents of several runs added up, with their sum recomputed
proc add_pins {total pins} {
    if {![dict size $total]} {
        return $pins
    }
    set sum 0.0
    foreach pin {VDD VDDA VNEG} {
        dict set total $pin [expr {[dict get $total $pin] + [dict get $pins $pin]}]
        set sum [expr {$sum + abs([dict get $total $pin])}]
    }
    dict set total sum $sum
    return $total
}

# Every figure of a set of runs, each {TEXT SOURCES}, whose pin currents add up to the macro's;
# GMIN says whether the runs must hold the lower-gmin lines.
proc standby_figures {runs gmin} {
    if {![llength $runs]} {
        error "no run"
    }
    set last {}
    set half {}
    set lower {}
    set lost 0
    set undecided 0
    foreach run $runs {
        lassign $run text sources
        set lines [standby_lines $text]
        if {![llength [dict get $lines cells]]} {
            error "no cell lines"
        }
        if {![llength [dict get $lines latches]]} {
            error "no latch lines"
        }
        set last [add_pins $last [pin_currents $lines $sources currents 0]]
        set half [add_pins $half [pin_currents $lines $sources currents 1]]
        if {$gmin} {
            set lower [add_pins $lower [pin_currents $lines $sources gmin 0]]
        }
        incr lost [lost_cells $lines]
        incr undecided [undecided_latches $lines]
    }
    set figures [dict create \
        array_current [dict get $last VDDA] vdd_current [dict get $last VDD] vneg_current [dict get $last VNEG] \
        sleep_current [dict get $last sum] drift_pct [shift_pct $last $half] \
        lost_cells $lost undecided_latches $undecided]
    if {$gmin} {
        dict set figures gmin_shift_pct [shift_pct $last $lower]
    }
    return $figures
}

# largest relative difference of the array current and the sum, column against whole
proc column_error_pct {whole column} {
    return [worst_change_pct $whole $column {array_current sleep_current}]
}
