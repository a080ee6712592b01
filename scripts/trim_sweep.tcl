#!/usr/bin/env tclsh

# usage: tclsh scripts/trim_sweep.tcl OUT RECORD ?--reuse?
# The model bench runs at every corner, at 25 C and 1.7 V and at the four supply and temperature
# ends; the trim controller then sweeps the codes around the model of each run. Every condition
# goes into the record, the failed ones with their reason.

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && [lindex $argv 2] ne "--reuse")} {
    fail "usage: trim_sweep.tcl OUT RECORD ?--reuse?"
}
lassign $argv out record reuse
set root [file dirname [file dirname [file normalize [info script]]]]
set out [file normalize $out]
set record [file normalize $record]
cd $root
foreach tool {signoff iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool not found"
    }
}

set corners {tt ss ff fs sf}
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 4}]
set sets {
    trim {--at vdd=1.7 --at temp=25}
    ends {--at vdd=1.62,1.78 --at temp=0,105}
}

# Model parameters of every condition; a failed run leaves its folder without them. With --reuse
# the record is written again from the runs already in OUT.
foreach {name conditions} [expr {$reuse eq "" ? $sets : {}}] {
    file delete -force [file join $out $name]
    set log [file join $out $name.log]
    file mkdir $out
    catch {exec signoff sim signoff/puca.toml model --corner [join $corners ,] {*}$conditions \
        -j $jobs --out [file join $out $name] > $log 2>@1}
}

set rows {}
foreach {name conditions} $sets {
    foreach corner $corners {
        foreach folder [lsort [glob -nocomplain -type d [file join $out $name spec model ${corner}_*]]] {
            if {![regexp {_temp_([-0-9.]+)_vdd_([0-9.]+)$} [file tail $folder] -> temp vdd]} {
                fail "unreadable run folder $folder"
            }
            set temp [format %g $temp]
            set vdd [format %g $vdd]
            set parameters [file join $folder puca_corner.svh]
            if {![file exists $parameters]} {
                set reason "model bench failed"
                if {![catch {open [file join $folder command.log]} handle]} {
                    set lines [split [string trim [read $handle]] \n]
                    close $handle
                    set reason [lindex $lines end]
                }
                lappend rows [list $corner $vdd $temp failed $reason]
                continue
            }

            # the controller's own bench, on this run's parameters
            set image [file join $folder trim.vvp]
            if {[catch {exec iverilog -g2012 -I $folder -o $image [file join $root rtl puca_trim.sv] \
                    [file join $root model puca.sv] [file join $root tests controller_tb.sv] 2>@1} message]} {
                lappend rows [list $corner $vdd $temp failed "iverilog: [lindex [split $message \n] 0]"]
                continue
            }
            if {[catch {exec vvp -n $image} text] \
                    || ![regexp -line {^result first (\d+) last (\d+) trim (\d+) empty (\d+) holes (\d+) violations (\d+)} \
                        $text -> first last trim empty holes violations]} {
                lappend rows [list $corner $vdd $temp failed "controller bench: [lindex [split $text \n] end]"]
                continue
            }
            set standby ""
            set handle [open [file join $folder command.log]]
            regexp -line {^model_standby_na = (\S+)$} [read $handle] -> standby
            close $handle
            if {![string is double -strict $standby]} {
                lappend rows [list $corner $vdd $temp failed "no model_standby_na in command.log"]
                continue
            }
            lappend rows [list $corner $vdd $temp ok [list $first $last $trim $empty $holes $violations $standby]]
        }
    }
}
if {![llength $rows]} {
    fail "no run folder under $out"
}

# the record
set handle [open $record w]
puts $handle "# Trim window against supply and temperature, from the model"
puts $handle ""
puts $handle "Written by scripts/trim_sweep.tcl (make trim-sweep) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]."
puts $handle "At each corner and condition the model bench simulated the blocks on transistors and wrote the"
puts $handle "model's parameters; the trim controller then swept the 32 codes around the model in Icarus. The"
puts $handle "window is the first and last code that read both patterns; the nominal code of the timing"
puts $handle "include is marked in or out of it. The array standby current is the model's, 256 cells of the"
puts $handle "leakage run at that condition."
puts $handle ""
puts $handle "| Corner | VDD (V) | Temperature (C) | First | Last | Trim code | Holes | Empty | Nominal code in window | Violations | Array standby (nA) |"
puts $handle "|---|---|---|---|---|---|---|---|---|---|---|"
set nominal [timing [read_timing] code_nom]
foreach row $rows {
    lassign $row corner vdd temp state result
    if {$state eq "failed"} {
        puts $handle "| $corner | $vdd | $temp | failed: [string map {| /} $result] | | | | | | | |"
        continue
    }
    lassign $result first last trim empty holes violations standby
    set inside [expr {!$empty && $nominal >= $first && $nominal <= $last ? "yes" : "no"}]
    puts $handle "| $corner | $vdd | $temp | $first | $last | $trim | $holes | $empty | $inside | $violations | $standby |"
}
close $handle
puts "trim_sweep: [llength $rows] conditions written to $record"
