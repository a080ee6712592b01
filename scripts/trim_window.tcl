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
