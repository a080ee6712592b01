#!/usr/bin/env tclsh
# prints the wall and CPU seconds of every bench of a sign-off run, summed over its corners, samples and
# fault runs, from the ngspice.times files that the CI timing script leaves in each run folder
# usage: tclsh scripts/ci_times.tcl build/signoff/NAME

proc times_files {folder} {
    set found [glob -nocomplain -directory $folder -type f ngspice.times]
    foreach child [glob -nocomplain -directory $folder -type d *] {
        lappend found {*}[times_files $child]
    }
    return $found
}

set root [lindex $argv 0]
if {$root eq "" || ![file isdirectory $root]} {
    puts "error: no sign-off folder '$root'"
    exit 1
}
set files [times_files $root]
if {![llength $files]} {
    puts "error: no ngspice timing was recorded under $root"
    exit 1
}

# a run folder is named by the part of its path below the sign-off folder: its check, then its bench
array set wall {}
array set cpu {}
array set runs {}
foreach file $files {
    set parts [file split [string range [file dirname $file] [string length $root]+1 end]]
    set bench [join [lrange $parts 0 1] /]
    set in [open $file]
    foreach line [split [string trim [read $in]] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            puts "error: unreadable timing line '$line' in $file"
            exit 1
        }
        set wall($bench) [expr {[info exists wall($bench)] ? $wall($bench) + [lindex $line 0] : [lindex $line 0]}]
        set cpu($bench) [expr {[info exists cpu($bench)] ? $cpu($bench) + [lindex $line 1] : [lindex $line 1]}]
        incr runs($bench)
    }
    close $in
}

puts [format "%-40s %6s %10s %10s" "check/bench" runs "wall (s)" "CPU (s)"]
set total_wall 0
set total_cpu 0
foreach bench [lsort [array names wall]] {
    puts [format "%-40s %6d %10.1f %10.1f" $bench $runs($bench) $wall($bench) $cpu($bench)]
    set total_wall [expr {$total_wall + $wall($bench)}]
    set total_cpu [expr {$total_cpu + $cpu($bench)}]
}
puts [format "%-40s %6s %10.1f %10.1f" "all ngspice runs" "" $total_wall $total_cpu]
puts [format "ngspice CPU time of the sign-off run: %.1f minutes" [expr {$total_cpu / 60.0}]]
