#!/usr/bin/env tclsh
# usage: tclsh scripts/ci_times.tcl build/signoff/NAME ...

# the CI budget of ngspice over every configuration, measured on the developers' machine
set budget_cpu_minutes 150
set budget_memory_gb 16.5

# one run a line: wall seconds, CPU seconds, peak resident kB, start in epoch seconds
proc read_times {text source} {
    set runs {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 4} {
            error "unreadable timing line '$line' in $source"
        }
        foreach value $line {
            if {![string is double -strict $value] || $value < 0} {
                error "unreadable timing line '$line' in $source"
            }
        }
        lappend runs $line
    }
    if {![llength $runs]} {
        error "no timing line in $source"
    }
    return $runs
}

# the largest sum of peak memory over runs that overlap in time, in kB; taking each run's peak over
# its whole life makes this an upper bound of what the machine held
proc concurrent_peak {runs} {
    set events {}
    foreach run $runs {
        lassign $run wall cpu peak start
        lappend events [list $start 1 $peak] [list [expr {$start + $wall}] 0 $peak]
    }
    # at equal times an end comes before a start
    set events [lsort -real -index 0 [lsort -integer -index 1 $events]]
    set held 0
    set most 0
    foreach event $events {
        lassign $event time starting peak
        set held [expr {$starting ? $held + $peak : $held - $peak}]
        if {$held > $most} {
            set most $held
        }
    }
    return $most
}

# wall, CPU, runs and the largest single peak of each bench
proc bench_table {named_runs} {
    set table {}
    foreach {bench runs} $named_runs {
        foreach run $runs {
            lassign $run wall cpu peak
            if {![dict exists $table $bench]} {
                dict set table $bench [list 0 0.0 0.0 0]
            }
            lassign [dict get $table $bench] count wall_sum cpu_sum most
            dict set table $bench [list [incr count] [expr {$wall_sum + $wall}] [expr {$cpu_sum + $cpu}] \
                [expr {max($most, $peak)}]]
        }
    }
    return $table
}

proc times_files {folder} {
    set found [glob -nocomplain -directory $folder -type f ngspice.times]
    foreach child [glob -nocomplain -directory $folder -type d *] {
        lappend found {*}[times_files $child]
    }
    return $found
}

# Command benches that run no ngspice (Icarus, the OpenROAD flow) leave no timing lines; their wall
# time runs from signoff's command file, written at the start, to the last write of their log.
proc command_walls {root {folder ""}} {
    if {$folder eq ""} {
        set folder $root
    }
    set walls {}
    if {[file exists [file join $folder command.log.cmd]] && ![llength [times_files $folder]]} {
        set log [file join $folder command.log]
        if {![file exists $log]} {
            error "no command.log beside [file join $folder command.log.cmd]"
        }
        set parts [file split [string range $folder [string length $root]+1 end]]
        lappend walls [join [lrange $parts 0 1] /] \
            [expr {[file mtime $log] - [file mtime [file join $folder command.log.cmd]]}]
    }
    foreach child [glob -nocomplain -directory $folder -type d *] {
        lappend walls {*}[command_walls $root $child]
    }
    return $walls
}

proc report {root} {
    set files [times_files $root]
    if {![llength $files]} {
        error "no ngspice timing was recorded under $root"
    }

    # a run folder is named by the part of its path below the sign-off folder: its check, then its bench
    set named {}
    set all {}
    foreach file $files {
        set parts [file split [string range [file dirname $file] [string length $root]+1 end]]
        set in [open $file]
        set runs [read_times [read $in] $file]
        close $in
        lappend named [join [lrange $parts 0 1] /] $runs
        lappend all {*}$runs
    }

    set table [bench_table $named]
    puts [format "%-40s %6s %10s %10s %12s" "check/bench" runs "wall (s)" "CPU (s)" "peak (MB)"]
    set total_wall 0
    set total_cpu 0
    foreach bench [lsort [dict keys $table]] {
        lassign [dict get $table $bench] count wall cpu peak
        puts [format "%-40s %6d %10.1f %10.1f %12.0f" $bench $count $wall $cpu [expr {$peak / 1024.0}]]
        set total_wall [expr {$total_wall + $wall}]
        set total_cpu [expr {$total_cpu + $cpu}]
    }
    set held [concurrent_peak $all]
    puts [format "%-40s %6s %10.1f %10.1f" "all ngspice runs" "" $total_wall $total_cpu]
    puts [format "ngspice CPU time of the sign-off run: %.1f minutes" [expr {$total_cpu / 60.0}]]
    puts [format "most memory held by ngspice runs at once: %.1f GB" [expr {$held / 1048576.0}]]

    set walls {}
    foreach {bench wall} [command_walls $root] {
        dict lappend walls $bench $wall
    }
    foreach bench [lsort [dict keys $walls]] {
        set runs [dict get $walls $bench]
        puts [format "%-40s %6d %10.1f %10s %12s" $bench [llength $runs] [tcl::mathop::+ {*}$runs] "no ngspice" ""]
    }
    return [list $total_cpu $held]
}

# the configurations run one after the other, so their CPU adds up and their memory does not
proc budget {totals} {
    global budget_cpu_minutes budget_memory_gb
    set cpu 0.0
    set held 0
    foreach {total peak} $totals {
        set cpu [expr {$cpu + $total / 60.0}]
        set held [expr {max($held, $peak / 1048576.0)}]
    }
    set verdict [expr {$cpu <= $budget_cpu_minutes && $held <= $budget_memory_gb ? "within" : "over"}]
    return [format "ngspice over every configuration: %.1f CPU-minutes against %g, %.1f GB at once against %g: %s the budget" \
        $cpu $budget_cpu_minutes $held $budget_memory_gb $verdict]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts "error: usage: ci_times.tcl build/signoff/NAME ..."
        exit 1
    }
    set totals {}
    foreach root $argv {
        set root [string trimright $root /]
        if {![file isdirectory $root]} {
            puts "error: no sign-off folder '$root'"
            exit 1
        }
        puts "== time of each bench in $root"
        if {[catch {report $root} result]} {
            puts "error: $result"
            exit 1
        }
        lappend totals {*}$result
    }
    puts [budget $totals]
}
