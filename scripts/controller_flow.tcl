#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc tail {path lines} {
    if {![file isfile $path]} {
        return ""
    }
    return [join [lrange [split [string trimright [read_file $path]] \n] end-[expr {$lines - 1}] end] \n]
}

proc flow_variable {name} {
    global makefile config work
    if {[catch {exec make -s -f $makefile DESIGN_CONFIG=$config WORK_HOME=$work print-$name 2>@1} output]} {
        fail "can't read $name from the flow: $output"
    }
    if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq ""} {
        fail "the flow has no $name"
    }
    return [string trim $value]
}

# setup
set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set config [file join $root flow puca_trim config.mk]
set makefile [file join $env(FLOW_HOME) Makefile]
foreach path [list $config $makefile [file join $root rtl puca_trim.sv]] {
    if {![file isfile $path]} {
        fail "no $path"
    }
}
foreach tool {make openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

set variant [list sky130hd puca_trim base]
set results [file join $work results {*}$variant]
set reports [file join $work reports {*}$variant]
set logs [file join $work logs {*}$variant]

# Results of an earlier run are removed first, because make would reuse them and they could be read as this run's.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder {*}$variant]
}
file mkdir $work

# TMPDIR is kept short, because Yosys's ABC hangs on a temporary path of 45 characters or more.
set scratch [file join /tmp puca_flow_[pid]]
file mkdir $scratch

# The flow takes no job server from a calling make and runs on two cores.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# flow, run from the work folder that takes its scratch files
set flow_log [file join $work flow.log]
set started [clock seconds]
cd $work
set status [catch {
    exec env TMPDIR=$scratch make -f $makefile DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 >& $flow_log
} message]
cd $root
file delete -force $scratch
if {$status} {
    puts stderr [tail $flow_log 30]
    fail "flow failed ($message), log in $flow_log"
}
puts stderr "controller_flow: flow took [expr {[clock seconds] - $started}] s"

foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# detailed-route violations, from the log and the report, which must agree
set route_log [read_file [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $route_log]
if {![llength $counts]} {
    fail "no violation count in 5_2_route.log"
}
set drc [lindex $counts end]
set drc_listed [regexp -all -line {^violation type: } [read_file [file join $reports 5_route_drc.rpt]]]
if {$drc_listed != $drc} {
    fail "5_2_route.log counts $drc violations, 5_route_drc.rpt lists $drc_listed"
}

# antenna nets after the last repair
set counts [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations} $route_log]
if {![llength $counts]} {
    fail "no antenna check in 5_2_route.log"
}
set antenna [lindex $counts end]

# derate carried into the final SDC
set final_sdc [file join $results 6_final.sdc]
set constraints [read_file $final_sdc]
foreach {side factor} {early 0.95 late 1.05} {
    if {![regexp -line "^set_timing_derate -$side (\[0-9.\]+)\\s*\$" $constraints -> value] || $value != $factor} {
        fail "6_final.sdc has no $side derate of $factor"
    }
}

# corners and their Liberty as the flow had them
set corners [dict create]
foreach corner [flow_variable CORNERS] {
    dict set corners $corner [flow_variable [string toupper $corner]_LIB_FILES]
}
foreach corner {slow fast} {
    if {![dict exists $corners $corner]} {
        fail "the flow has no $corner corner"
    }
}

# worst slack at each corner on the final layout
set session [file join $work slack.tcl]
set handle [open $session w]
puts $handle [string map [list @CORNERS@ [list $corners] @RESULTS@ [list $results]] {
set corners @CORNERS@
set results @RESULTS@

define_corners {*}[dict keys $corners]
dict for {corner libraries} $corners {
    foreach library $libraries {
        read_liberty -corner $corner $library
    }
}
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

foreach corner [dict keys $corners] {
    puts "slack $corner [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]"
}

# cells and area without fill and taps
set cells 0
set area 0.0
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
}
puts "cells $cells [format %.1f $area]"
}]
close $handle

set slack_log [file join $work slack.log]
if {[catch {exec openroad -no_init -threads 2 -exit $session >& $slack_log} message]} {
    puts stderr [tail $slack_log 20]
    fail "timing session failed ($message)"
}
set text [read_file $slack_log]
set number {([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)}
set setup {}
set hold {}
foreach corner [dict keys $corners] {
    if {![regexp -line "^slack $corner $number $number\$" $text -> late early]} {
        fail "no slack of corner $corner in $slack_log"
    }
    # an unconstrained design reports an infinite slack
    foreach value [list $late $early] {
        if {abs($value) >= 1e6} {
            fail "corner $corner has no constrained path (slack $value)"
        }
    }
    puts stderr [format "controller_flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $late $early]
    lappend setup $late
    lappend hold $early
}
if {[regexp -line "^cells (\\d+) $number\$" $text -> cells area]} {
    puts stderr "controller_flow: $cells cells without fill and taps, $area um2"
} else {
    fail "no cell count in $slack_log"
}
puts stderr "controller_flow: $drc detailed-route violations, $antenna antenna nets"

puts "setup_slack = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "violations = [expr {$drc + $antenna}]"
