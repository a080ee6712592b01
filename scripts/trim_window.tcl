# Each input line holds a code, then 1 or 0 for the all-zeros and the all-ones read.
# With no passing code, first, last and code come back empty rather than 0, because
# 0 is a valid code.
proc trim_window {text {codes 32}} {
    set seen {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\d+)\s+([01])\s+([01])$} $line -> code zeros ones]} {
            error "unreadable trim line: $line"
        }
        set code [scan $code %d]
        if {$code >= $codes} {
            error "code $code out of range 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $seen $code]} {
            error "code $code given twice"
        }
        dict set seen $code [expr {$zeros && $ones}]
    }

    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $seen $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing]} {
        error "no result for code [join $missing {, }]"
    }

    set passing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {[dict get $seen $code]} {
            lappend passing $code
        }
    }
    if {![llength $passing]} {
        return [dict create passing 0 first "" last "" code "" window_codes 0 holes 0]
    }

    set first [lindex $passing 0]
    set last [lindex $passing end]
    set trim [expr {($first + $last) / 2}]
    set holes [expr {$last - $first + 1 - [llength $passing]}]

    # run of passing codes around the trim code
    set window 0
    if {[dict get $seen $trim]} {
        set low $trim
        while {$low > 0 && [dict get $seen [expr {$low - 1}]]} {
            incr low -1
        }
        set high $trim
        while {$high < $codes - 1 && [dict get $seen [expr {$high + 1}]]} {
            incr high
        }
        set window [expr {$high - $low + 1}]
    }

    dict create passing [llength $passing] first $first last $last code $trim \
        window_codes $window holes $holes
}

# Each sample is {data rbl vref}: the bit written, and RBL and VREF at the strobe in volts.
# Returns the smallest distance of VREF from the bitline on the failing side, in code steps:
# VREF above RBL for a 1, below it for a 0. Both data values must be present.
proc trim_margin {samples step} {
    if {![string is double -strict $step] || $step <= 0} {
        error "code step $step is not a positive voltage"
    }
    set worst ""
    set seen {}
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "unreadable margin sample: $sample"
        }
        lassign $sample data rbl vref
        if {$data ni {0 1} || ![string is double -strict $rbl] || ![string is double -strict $vref]} {
            error "unreadable margin sample: $sample"
        }
        dict set seen $data 1
        set margin [expr {($data ? $vref - $rbl : $rbl - $vref) / $step}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    if {[dict size $seen] != 2} {
        error "margin needs reads of both a 1 and a 0"
    }
    return $worst
}

# highest bitline of a 1, lowest bitline of a 0 and the mean VREF over the samples
proc weakest {samples} {
    set one ""
    set zero ""
    set sum 0.0
    foreach sample $samples {
        lassign $sample data rbl vref
        if {$data && ($one eq "" || $rbl > $one)} {
            set one $rbl
        }
        if {!$data && ($zero eq "" || $rbl < $zero)} {
            set zero $rbl
        }
        set sum [expr {$sum + $vref}]
    }
    if {$one eq "" || $zero eq ""} {
        error "no read of a 1 or of a 0"
    }
    list $one $zero [expr {$sum / [llength $samples]}]
}

# a plain finite number, as ngspice prints one (Tcl also takes nan and inf as doubles)
proc finite {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Reads of one label: a dict from read index to {q rbl vref low high ov or start}. A read with a
# missing or sentinel value is left out, so that the caller counts it as missing.
proc collect {text label} {
    set found {}
    foreach {line index q rbl vref low high ov or start} [regexp -all -inline -line "^read $label (\\d+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (\\S+)\$" $text] {
        set values [list $q $rbl $vref $low $high $ov $or $start]
        if {[lsearch -not [lmap value $values {expr {[finite $value] && $value != -99}}] 1] >= 0} {
            continue
        }
        dict set found $index $values
    }
    return $found
}

# A read passes when Q holds the bit written at the end of the cycle and the latch decided that bit
# within the read's own strobe: Q moved to it while SAE was high, or, where Q held it already, the
# StrongARM's output of that bit (OV for a 1, OR for a 0) stands below VDD/2 at the end of the
# strobe with the other above it. A latch that does not decide leaves Q at the bit of the read
# before, so Q alone cannot tell.
proc read_passes {values data vdd} {
    lassign $values q rbl vref low high ov or start
    set half [expr {$vdd / 2}]
    set low_side [expr {$data ? $ov : $or}]
    set high_side [expr {$data ? $or : $ov}]
    set moved [expr {($start > $half) != $data}]
    set split [expr {$low_side < $half && $high_side > $half}]
    return [expr {($q > $half) == $data && ($moved || $split)}]
}

# errors over the expected reads, and the samples {data rbl vref} of trim_margin; a missing read
# is an error
proc score {found reads vdd} {
    set errors 0
    set samples {}
    set index 0
    foreach read $reads {
        set data [lindex $read 1]
        if {![dict exists $found $index]} {
            incr errors
            incr index
            continue
        }
        lassign [dict get $found $index] q rbl vref
        if {![read_passes [dict get $found $index] $data $vdd]} {
            incr errors
        }
        lappend samples [list $data $rbl $vref]
        incr index
    }
    return [list $errors $samples]
}

# largest move of VREF from its level at the strobe while SAE is high, over the reads found (V)
proc kick {found} {
    set worst 0.0
    dict for {index values} $found {
        lassign $values q rbl vref low high
        set worst [expr {max($worst, $vref - $low, $high - $vref)}]
    }
    return $worst
}
