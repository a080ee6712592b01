#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] trim_window.tcl]

# stdout carries figures only, so every message goes to stderr
proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set workdir $env(SIGNOFF_DIR)
set root [pwd]

# shared timing
proc read_timing {path} {
    set scale {f 1e-6 p 1e-3 n 1 u 1e3 m 1e6}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-z]?)\s*$} $line -> name number unit]} {
            # times in ns, plain numbers as they are
            if {$unit eq ""} {
                dict set values $name $number
            } else {
                dict set values $name [expr {$number * [dict get $scale $unit]}]
            }
        }
    }
    foreach name {tedge tsae twpulse twdata code_nom} {
        if {![dict exists $values $name]} {
            fail "no .param $name in $path"
        }
    }
    return $values
}
set timing [read_timing [file join $root benches include timing.spice]]
set tedge [dict get $timing tedge]
set tsae [dict get $timing tsae]
set twpulse [dict get $timing twpulse]
set twdata [dict get $timing twdata]

# bench timing in ns
# the wordline trails the clock by tdec and the write data is held trel past the wordline fall
set tdec 0.5
set trel 0.5
set read_high 6.0
set read_low 4.0
set write_high [expr {$tdec + $twpulse + $trel + 4.0}]
set write_low 5.0
set tstart 2.0
set rows 16
set codes 32

# trim and end conditions
set trim_temp 25
set trim_vdd 1.7
set ends {
    {1.62 0}
    {1.62 105}
    {1.78 0}
    {1.78 105}
}

proc ns {value} {
    return [format %.6gn $value]
}

# pwl between two levels, high over each {start stop} interval
proc pwl {low high intervals} {
    global tedge
    set points [list 0 $low]
    foreach interval $intervals {
        lassign $interval start stop
        lappend points [ns $start] $low [ns [expr {$start + $tedge}]] $high
        lappend points [ns $stop] $high [ns [expr {$stop + $tedge}]] $low
    }
    return "pwl([join $points])"
}

# cycle list: write zeros, read every row, write ones, read every row
set cycles {}
foreach data {0 1} {
    lappend cycles [list write $data]
    for {set row 0} {$row < $rows} {incr row} {
        lappend cycles [list read $row $data]
    }
}

set precharge_off {}
set strobe {}
set write_wordline {}
set wbl {}
set wblb {}
for {set row 0} {$row < $rows} {incr row} {
    set read_wordline($row) {}
}
set reads {}
set time $tstart
foreach cycle $cycles {
    lassign $cycle kind arg data
    if {$kind eq "write"} {
        set open [expr {$time + $tdec}]
        set close [expr {$open + $twpulse}]
        lappend write_wordline [list $open $close]
        # both bitlines low while the wordline opens, so X2 drains before the data arrives
        set release [expr {$close + $trel}]
        if {$arg} {
            lappend wbl [list [expr {$open + $twdata}] $release]
        } else {
            lappend wblb [list [expr {$open + $twdata}] $release]
        }
        lappend precharge_off [list $open [expr {$time + $write_high}]]
        set time [expr {$time + $write_high + $write_low}]
    } else {
        # precharge releases with the wordline and the wordline falls with the clock, which
        # saves two edges a cycle and takes nothing from the discharge before the strobe
        set open [expr {$time + $tdec}]
        set close [expr {$time + $read_high}]
        lappend read_wordline($arg) [list $open $close]
        lappend precharge_off [list $open $close]
        lappend strobe [list [expr {$time + $tsae}] $close]
        set period [expr {$read_high + $read_low}]
        lappend reads [list $arg $data [expr {$time + $tsae}] [expr {$time + $period - 0.5}]]
        set time [expr {$time + $period}]
    }
}
set tstop [expr {$time + 1.0}]

proc column_netlist {} {
    global rows precharge_off strobe write_wordline wbl wblb read_wordline
    set lines {}
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines ""
    lappend lines "* control inputs"
    lappend lines "vpre pre_in 0 [pwl 0 {{vdd}} $precharge_off]"
    lappend lines "vsae sae_in 0 [pwl 0 {{vdd}} $strobe]"
    lappend lines "vclamp clamp_in 0 0"
    lappend lines "vstren stren_in 0 {vdd}"
    lappend lines "xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2"
    lappend lines "xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2"
    lappend lines "xbclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2"
    lappend lines "xbstren stren_in 0 0 vdd vdd stren sky130_fd_sc_hd__buf_2"
    lappend lines ""
    lappend lines "* code"
    for {set bit 0} {$bit < 5} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines ".param b$bit = {floor(code/$weight) - 2*floor(code/[expr {2 * $weight}])}"
        lappend lines "vcode$bit code${bit}_in 0 {b$bit*vdd}"
        lappend lines "xbcode$bit code${bit}_in 0 0 vdd vdd code$bit sky130_fd_sc_hd__buf_2"
    }
    lappend lines ""
    lappend lines "* write wordlines, all rows together"
    lappend lines "vwwl wwl_drive 0 [pwl {{vneg}} {{vdd}} $write_wordline]"
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "rwwl$row wwl_drive wwl$row 300"
    }
    lappend lines ""
    lappend lines "* write data"
    lappend lines "vwbl wbl_in 0 [pwl 0 {{vdd}} $wbl]"
    lappend lines "vwblb wblb_in 0 [pwl 0 {{vdd}} $wblb]"
    lappend lines "xbwbl wbl_in 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_2"
    lappend lines "xbwblb wblb_in 0 0 vdd vdd wblb sky130_fd_sc_hd__buf_2"
    lappend lines ""
    lappend lines "* read wordlines"
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "vrwl$row rwl${row}_drive 0 [pwl {{vneg}} {{vdd}} $read_wordline($row)]"
        lappend lines "rrwl$row rwl${row}_drive rwl$row 300"
    }
    lappend lines ""
    lappend lines "* column"
    set nodeset {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "xc$row wwl$row rwl$row wbl wblb rbl vdd 0 puca_bitcell"
        lappend nodeset "v(xc$row.q)={vdd} v(xc$row.qb)=0"
    }
    lappend lines "crbl rbl 0 20f"
    lappend lines ""
    lappend lines "* read path"
    lappend lines "xsense vdd 0 rbl vref sae pre_b clamp q puca_sense"
    lappend lines "xref vdd 0 stren code0 code1 code2 code3 code4 vref puca_ref"
    lappend lines "xbq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1"
    lappend lines ""
    # cells start at 1, so the zeros write flips every row
    lappend lines ".nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}"
    foreach pair $nodeset {
        lappend lines "+ $pair"
    }
    return [join $lines \n]
}

# one line per read: code, read index, Q at the end of the cycle, RBL and VREF at the strobe
proc read_commands {label} {
    global reads tstop
    set lines {}
    lappend lines "tran 1n [ns $tstop]"
    set index 0
    foreach read $reads {
        lassign $read row data strobe_time sample_time
        lappend lines "let q_end = -99"
        lappend lines "let rbl_strobe = -99"
        lappend lines "let vref_strobe = -99"
        lappend lines "meas tran q_end find v(q) at=[ns $sample_time]"
        lappend lines "meas tran rbl_strobe find v(rbl) at=[ns $strobe_time]"
        lappend lines "meas tran vref_strobe find v(vref) at=[ns $strobe_time]"
        lappend lines "echo \"read $label $index \$&q_end \$&rbl_strobe \$&vref_strobe\""
        incr index
    }
    lappend lines "let supply = -99"
    lappend lines "meas tran supply avg v(vdd)"
    lappend lines "echo \"supply $label \$&supply\""
    return [join $lines \n]
}

proc write_deck {path title temp vdd code control} {
    global header netlist
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".temp $temp"
    puts $handle ".param vdd = $vdd"
    puts $handle ".include $netlist"
    puts $handle ".param code = $code"
    puts $handle ""
    puts $handle [column_netlist]
    puts $handle ""
    # device bypass cuts the sweep time by a third and moves RBL at the strobe by about 1 mV
    puts $handle ".option bypass=1"
    puts $handle ".save v(q) v(rbl) v(vref) v(vdd)"
    puts $handle ".control"
    puts $handle $control
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
}

# run a deck, then check the conditions that ngspice reports for each analysis
proc run_deck {name temp vdd} {
    global workdir
    set deck [file join $workdir $name.spice]
    set log [file join $workdir $name.log]
    if {[catch {exec ngspice -b -o $log $deck > [file join $workdir $name.out] 2>@1} message]} {
        fail "ngspice failed on $name.spice: [lindex [split $message \n] 0]"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?n)^Error[^\n]*} {(?n)^[^\n]*[Tt]imestep too small[^\n]*} {(?n)^[^\n]*simulation\(s\) aborted[^\n]*}} {
        if {[regexp $pattern $text line]} {
            fail "$name.log: $line"
        }
    }

    set temps [regexp -all -inline {Doing analysis at TEMP = ([-0-9.eE+]+)} $text]
    if {![llength $temps]} {
        fail "$name.log reports no analysis temperature"
    }
    foreach {line value} $temps {
        if {abs($value - $temp) > 0.01} {
            fail "$name.log ran at $value C instead of $temp C"
        }
    }
    set supplies [regexp -all -inline -line {^supply \S+ ([-0-9.eE+]+)$} $text]
    if {![llength $supplies]} {
        fail "$name.log reports no supply"
    }
    foreach {line value} $supplies {
        if {abs($value - $vdd) > 0.001} {
            fail "$name.log ran at $value V instead of $vdd V"
        }
    }
    return $text
}

# reads of one label: a dict from read index to {q rbl vref}, without missing or sentinel values
proc collect {text label} {
    set found {}
    foreach {line index q rbl vref} [regexp -all -inline -line "^read $label (\\d+) (\\S+) (\\S+) (\\S+)\$" $text] {
        if {![string is double -strict $q] || $q == -99 || $rbl == -99 || $vref == -99} {
            continue
        }
        dict set found $index [list $q $rbl $vref]
    }
    return $found
}

# errors over the expected reads, and the smallest RBL margin to VREF at the strobe in mV
proc score {found vdd} {
    global reads
    set errors 0
    set margin ""
    set vrefs {}
    set index 0
    foreach read $reads {
        lassign $read row data
        if {![dict exists $found $index]} {
            incr errors
            incr index
            continue
        }
        lassign [dict get $found $index] q rbl vref
        if {($q > $vdd / 2) != $data} {
            incr errors
        }
        set side [expr {$data ? $vref - $rbl : $rbl - $vref}]
        if {$margin eq "" || $side < $margin} {
            set margin $side
        }
        lappend vrefs $vref
        incr index
    }
    if {$margin ne ""} {
        set margin [expr {$margin * 1000}]
    }
    return [list $errors $margin $vrefs]
}

cd $workdir
set handle [open [file join $workdir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $handle

# sweep every code at 25 C and 1.7 V in one process, from a fresh operating point each time
set control {}
for {set code 0} {$code < $codes} {incr code} {
    lappend control "alterparam code = $code" "reset" [read_commands $code]
}
write_deck [file join $workdir sweep.spice] "puca critical column trim sweep" \
    $trim_temp $trim_vdd 0 [join $control \n]
set text [run_deck sweep $trim_temp $trim_vdd]

set table {}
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
    set sweep($code) $found
}
if {[catch {trim_window [join $table \n] $codes} window]} {
    fail "window: $window"
}
puts stderr "trim: code, zeros, ones\n[join $table \n]"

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
lassign [score $sweep($trim) $trim_vdd] errors margin vrefs
puts "vref = [format %.4f [expr {[tcl::mathop::+ {*}$vrefs] / [llength $vrefs]}]]"
puts "trim_margin = [format %.1f $margin]"

# read-back with the trim code at the ends of supply and temperature
set total 0
set worst ""
foreach end $ends {
    lassign $end vdd temp
    set name "end_[string map {. v} $vdd]_${temp}c"
    write_deck [file join $workdir $name.spice] "puca critical column read-back at $vdd V, $temp C" \
        $temp $vdd $trim [read_commands end]
    set text [run_deck $name $temp $vdd]
    lassign [score [collect $text end] $vdd] errors margin
    if {$margin eq ""} {
        fail "$name.log holds no read"
    }
    puts stderr "trim: $name errors $errors margin [format %.1f $margin] mV"
    incr total $errors
    if {$worst eq "" || $margin < $worst} {
        set worst $margin
    }
}
puts "ends_errors = $total"
puts "ends_margin = [format %.1f $worst]"
