#!/usr/bin/env tclsh
# usage: tclsh scripts/strobe_search.tcl OUT

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] != 1} {
    fail "usage: strobe_search.tcl OUT"
}
set out [file normalize [lindex $argv 0]]
cd $project_root

# signoff writes the deck of the corner with the kit and the cells inlined
if {[catch {exec signoff sim signoff/puca.toml read_access --corner ss --out $out >@ stdout 2>@ stderr}]} {
    fail "signoff sim of read_access at ss failed"
}
set folder [file join $out spec read_access ss]
set deck [read_file [file join $folder run.sp]]
if {![regexp -indices {\n\.control\n} $deck control] || ![regexp -indices {\n\.endc\n} $deck endc]} {
    fail "no control section in [file join $folder run.sp]"
}

set search {
let half = vdd / 2
let tone = t0 + 3 * tcyc
let tzero = t0 + 4 * tcyc
let qone = t0 + 4 * tcyc - 1n
let qzero = t0 + 5 * tcyc - 1n

* search state, set before the first run so that it lives in the const plot
let low = 0
let high = tsae
let found = 0
let step = 0
let middle = 0
let access_min = 0

* the latch is measured only on runs that read correctly, so every measure finds its crossing
while step < 7
  let middle = (low + high) / 2
  alterparam tstrobe = $&middle
  reset
  run
  meas tran q_one find v(q) at=$&qone
  meas tran q_zero find v(q) at=$&qzero
  if (q_one gt half) & (q_zero lt half)
    meas tran rwl_one when v(rwl7)=$&half rise=1 from=$&tone
    meas tran q_rise when v(q)=$&half rise=1 from=$&tone
    meas tran rwl_zero when v(rwl8)=$&half rise=1 from=$&tzero
    meas tran q_fall when v(q)=$&half fall=1 from=$&tzero
    let access_min = max(q_rise - rwl_one, q_fall - rwl_zero) * 1e9
    let high = middle
    let found = 1
  else
    let low = middle
  end
  let step = step + 1
end
if found = 1
  let strobe_min = high * 1e9
  echo "strobe_min_ns = $&strobe_min"
  echo "access_at_min_ns = $&access_min"
end
}
set text "[string range $deck 0 [lindex $control 1]]$search[string range $deck [lindex $endc 0] end]"
set handle [open [file join $folder search.sp] w]
puts -nonewline $handle $text
close $handle

# the start-up lines of signoff's own runs
cd $folder
set handle [open .spiceinit w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $handle
if {[catch {exec ngspice -b -o search.log search.sp} message]} {
    fail "ngspice failed on search.sp: [lindex [split $message \n] 0]"
}
set log [read_file search.log]
foreach name {strobe_min_ns access_at_min_ns} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        fail "no strobe in $folder/search.log reads both cases"
    }
    puts "$name = $value"
}
