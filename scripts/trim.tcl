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
    foreach name {tedge tsae twpulse twdata twake code_nom} {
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
set twake [dict get $timing twake]
set code_nom [dict get $timing code_nom]

# bench timing in ns
# the wordline trails the clock by tdec and the write data is held trel past the wordline fall
set tdec 0.5
set trel 0.5
# the strobe stays high 1.5 ns, for the latch and its output stage
set read_high [expr {$tsae + 1.5}]
set read_low 2.5
set write_high [expr {$tdec + $twpulse + $trel + 1.0}]
set write_low 2.0
set tstart 2.0
set rows 16
set codes 32
# taps of the reference at vdd * (4 + code) / 38
set step_fraction [expr {1.0 / 38}]

# trim, end and retention conditions
set trim_temp 25
set trim_vdd 1.7
set ends {
    {1.62 0}
    {1.62 105}
    {1.78 0}
    {1.78 105}
}
# label, supply of the writes and reads, temperature, supply held through the sleep
set retention_ends {
    {hot 1.78 105 1.78}
    {cold 1.62 0 1.62}
}
set sleep_time 1e4

proc seconds {value} {
    return [format %.15g $value]
}

# intervals in ns from a plan, moved to seconds after offset (s)
proc in_seconds {intervals {offset 0}} {
    set moved {}
    foreach interval $intervals {
        lassign $interval start stop
        lappend moved [list [expr {$offset + $start * 1e-9}] [expr {$offset + $stop * 1e-9}]]
    }
    return $moved
}

# pwl between two levels, high over each {start stop} interval in seconds
proc pwl {low high intervals} {
    global tedge
    set edge [expr {$tedge * 1e-9}]
    set points [list 0 $low]
    foreach interval $intervals {
        lassign $interval start stop
        if {$start <= 0} {
            set points [list 0 $high]
        } else {
            lappend points [seconds $start] $low [seconds [expr {$start + $edge}]] $high
        }
        lappend points [seconds $stop] $high [seconds [expr {$stop + $edge}]] $low
    }
    return "pwl([join $points])"
}

# source intervals of a plain run
proc sources {plan} {
    global rows
    set signals [dict create clamp {} stren_off {}]
    foreach name {precharge_off strobe wbl wblb} {
        dict set signals $name [in_seconds [dict get $plan $name]]
    }
    for {set row 0} {$row < $rows} {incr row} {
        dict set signals wwl$row [in_seconds [dict get $plan wwl$row]]
        dict set signals rwl$row [in_seconds [dict get $plan rwl$row]]
    }
    return $signals
}

# Source intervals of the three retention decks: the writes with the sleep from start on,
# the sleep alone, and the wake at start with the reads from offset on. Times in seconds.
proc retention_sources {phase write_plan read_plan start stop offset} {
    global rows
    set sleep [list [list $start $stop]]
    set signals [dict create clamp $sleep stren_off $sleep strobe {} wbl {} wblb {}]
    dict set signals precharge_off $sleep
    for {set row 0} {$row < $rows} {incr row} {
        dict set signals wwl$row {}
        dict set signals rwl$row {}
    }
    if {$phase eq "write"} {
        dict set signals precharge_off [concat [in_seconds [dict get $write_plan precharge_off]] $sleep]
        foreach name {wbl wblb} {
            dict set signals $name [in_seconds [dict get $write_plan $name]]
        }
        for {set row 0} {$row < $rows} {incr row} {
            dict set signals wwl$row [in_seconds [dict get $write_plan wwl$row]]
        }
    } elseif {$phase eq "wake"} {
        dict set signals precharge_off [concat $sleep [in_seconds [dict get $read_plan precharge_off] $offset]]
        dict set signals strobe [in_seconds [dict get $read_plan strobe] $offset]
        for {set row 0} {$row < $rows} {incr row} {
            dict set signals rwl$row [in_seconds [dict get $read_plan rwl$row] $offset]
        }
    }
    return $signals
}

# Turns a list of cycles into source intervals and a list of reads. A cycle is
# {write ROWS DATA} or {read ROW DATA}. Times start at start (ns).
proc sequence {cycles start} {
    global tdec trel twpulse twdata tsae read_high read_low write_high write_low rows
    set plan [dict create precharge_off {} strobe {} wbl {} wblb {} reads {}]
    for {set row 0} {$row < $rows} {incr row} {
        dict set plan wwl$row {}
        dict set plan rwl$row {}
    }
    set time $start
    foreach cycle $cycles {
        lassign $cycle kind target data
        set open [expr {$time + $tdec}]
        if {$kind eq "write"} {
            set close [expr {$open + $twpulse}]
            foreach row $target {
                dict lappend plan wwl$row [list $open $close]
            }
            # both bitlines low while the wordline opens, so X2 drains before the data arrives
            set release [expr {$close + $trel}]
            dict lappend plan [expr {$data ? "wbl" : "wblb"}] [list [expr {$open + $twdata}] $release]
            dict lappend plan precharge_off [list $open [expr {$time + $write_high}]]
            set time [expr {$time + $write_high + $write_low}]
        } else {
            # precharge releases with the wordline and the wordline falls with the clock, which
            # saves two edges a cycle and takes nothing from the discharge before the strobe
            set close [expr {$time + $read_high}]
            dict lappend plan rwl$target [list $open $close]
            dict lappend plan precharge_off [list $open $close]
            dict lappend plan strobe [list [expr {$time + $tsae}] $close]
            set period [expr {$read_high + $read_low}]
            dict lappend plan reads [list $target $data [expr {$time + $tsae}] [expr {$time + $period - 0.5}]]
            set time [expr {$time + $period}]
        }
    }
    dict set plan stop $time
    return $plan
}

proc all_rows {} {
    global rows
    set all {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend all $row
    }
    return $all
}

# the two patterns of the production trim
proc sweep_cycles {} {
    global rows
    set all [all_rows]
    set cycles {}
    foreach data {0 1} {
        lappend cycles [list write $all $data]
        for {set row 0} {$row < $rows} {incr row} {
            lappend cycles [list read $row $data]
        }
    }
    return $cycles
}

# Bounding backgrounds: a row read as a 0 under fifteen 1s right after a 1 in the row above,
# then as a fresh 1 under fifteen 0s, written over a 0 in the cycle before. Without mismatch
# the rows differ only in their place on the bitline, so the ends and the middle are read.
set bounding_rows {0 7 8 15}
proc bounding_cycles {} {
    global rows bounding_rows
    set all [all_rows]
    set cycles [list [list write $all 1]]
    foreach row $bounding_rows {
        set above [expr {($row + $rows - 1) % $rows}]
        lappend cycles [list write $row 0] [list read $above 1] [list read $row 0] [list write $row 1]
    }
    lappend cycles [list write $all 0]
    foreach row $bounding_rows {
        lappend cycles [list write $row 1] [list read $row 1] [list write $row 0]
    }
    return $cycles
}

# Under mismatch: every row read in the all-zeros pattern, then every row written to 1 over
# its 0 and read at once (a fresh 1; the rows below it still hold 0), then a 0 under fifteen 1s
# read right after a 1 in the row above, at both ends of the column.
proc mismatch_cycles {} {
    global rows
    set all [all_rows]
    set cycles [list [list write $all 0]]
    for {set row 0} {$row < $rows} {incr row} {
        lappend cycles [list read $row 0]
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend cycles [list write $row 1] [list read $row 1]
    }
    foreach row [list 8 0] {
        set above [expr {($row + $rows - 1) % $rows}]
        lappend cycles [list write $row 0] [list read $above 1] [list read $row 0]
    }
    return $cycles
}

# alternating rows, then every row read after the sleep
proc retention_cycles {} {
    global rows
    set even {}
    set odd {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend [expr {$row % 2 ? "odd" : "even"}] $row
    }
    return [list [list write $even 1] [list write $odd 0]]
}

proc retention_reads {} {
    global rows
    set cycles {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend cycles [list read $row [expr {$row % 2 ? 0 : 1}]]
    }
    return $cycles
}

# column, read path and bench sources from a dict of intervals
proc column_netlist {signals {loads 1}} {
    global rows
    set lines {}
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vneg vneg 0 {vneg}"
    lappend lines ""

    lappend lines "* control inputs"
    lappend lines "vpre pre_in 0 [pwl 0 {{vdd}} [dict get $signals precharge_off]]"
    lappend lines "vsae sae_in 0 [pwl 0 {{vdd}} [dict get $signals strobe]]"
    lappend lines "vclamp clamp_in 0 [pwl 0 {{vdd}} [dict get $signals clamp]]"
    lappend lines "vstren stren_in 0 [pwl {{vdd}} 0 [dict get $signals stren_off]]"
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

    lappend lines "* write wordlines"
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "vwwl$row wwl${row}_drive 0 [pwl {{vneg}} {{vdd}} [dict get $signals wwl$row]]"
        lappend lines "rwwl$row wwl${row}_drive wwl$row 300"
    }
    lappend lines ""

    lappend lines "* write data"
    lappend lines "vwbl wbl_in 0 [pwl 0 {{vdd}} [dict get $signals wbl]]"
    lappend lines "vwblb wblb_in 0 [pwl 0 {{vdd}} [dict get $signals wblb]]"
    lappend lines "xbwbl wbl_in 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_2"
    lappend lines "xbwblb wblb_in 0 0 vdd vdd wblb sky130_fd_sc_hd__buf_2"
    lappend lines ""

    # active-low selects through the macro's wordline driver, each row loaded with its wire
    # and the read-port gates of the 15 other columns; wire loads as extracted from the drawn
    # array (35.6 fF a row, 31.3 fF a read bitline) with 3 fF of metal to the periphery
    lappend lines "* read wordlines"
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "vrwl$row rwl${row}_in 0 [pwl {{vdd}} 0 [dict get $signals rwl$row]]"
        lappend lines "xbrwl$row rwl${row}_in 0 0 vdd vdd rwl${row}_b sky130_fd_sc_hd__buf_2"
        lappend lines "xdrv$row vdd 0 vneg rwl${row}_b rwl$row puca_wldrv"
        lappend lines "crwl$row rwl$row 0 39f"
        lappend lines "xgate$row 0 rwl$row 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0"
    }
    lappend lines ""

    lappend lines "* column"
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "xc$row wwl$row rwl$row wbl wblb rbl vdd 0 puca_bitcell"
    }
    lappend lines "crbl rbl 0 34f"
    lappend lines ""

    lappend lines "* read path"
    lappend lines "xsense vdd 0 rbl vref sae pre_b clamp q puca_sense"
    lappend lines "xref vdd 0 stren code0 code1 code2 code3 code4 vref puca_ref"
    lappend lines "xbq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1"
    lappend lines ""
    # The 15 other latches of the macro on vref, strobed with this one, their bitlines precharged.
    # They share every net and decide alike, so one instance of multiplicity 15 stands for them:
    # on two codes of the sweep at tt it moved VREF at the strobe by at most 10 uV against 15
    # instances (1.5 mV without them) and took 26 s instead of 47 s.
    if {$loads} {
        lappend lines "* other columns"
        lappend lines "xload vdd 0 rbl_other vref sae pre_b clamp q_other puca_sense m=15"
        lappend lines "crbl_other rbl_other 0 750f"
        lappend lines ""
    }
    lappend lines ".nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}"
    return [join $lines \n]
}

# one line per read: read index, Q at the end of the cycle, RBL and VREF at the strobe
proc read_commands {label reads {offset 0}} {
    set lines {}
    set index 0
    foreach read $reads {
        lassign $read row data strobe_time sample_time
        set strobe_at [seconds [expr {$offset + $strobe_time * 1e-9}]]
        set sample_at [seconds [expr {$offset + $sample_time * 1e-9}]]
        lappend lines "let q_end = -99"
        lappend lines "let rbl_strobe = -99"
        lappend lines "let vref_strobe = -99"
        lappend lines "meas tran q_end find v(q) at=$sample_at"
        lappend lines "meas tran rbl_strobe find v(rbl) at=$strobe_at"
        lappend lines "meas tran vref_strobe find v(vref) at=$strobe_at"
        lappend lines "echo \"read $label $index \$&q_end \$&rbl_strobe \$&vref_strobe\""
        incr index
    }
    lappend lines "let supply = -99"
    lappend lines "meas tran supply avg v(vdd)"
    lappend lines "echo \"supply $label \$&supply\""
    return [join $lines \n]
}

proc write_deck {path title temp vdd code body saves control {options {}}} {
    global header netlist
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include $header"
    puts $handle ".temp $temp"
    puts $handle ".param vdd = $vdd"
    puts $handle ".include $netlist"
    puts $handle ".param code = $code"
    puts $handle ""
    puts $handle $body
    puts $handle ""
    # device bypass cuts the sweep time by a third and moves RBL at the strobe by about 1 mV
    puts $handle ".option bypass=1 $options"
    puts $handle ".save $saves"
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

# errors over the expected reads, the margin list for trim_margin and the bitlines of the
# weakest 1 and the weakest 0
proc score {found reads vdd} {
    set errors 0
    set samples {}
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
        lappend samples [list $data $rbl $vref]
        incr index
    }
    return [list $errors $samples]
}

cd $workdir
set handle [open [file join $workdir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $handle

# the corner's own supply and temperature, for the modes that run there
foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        fail "$name is not set"
    }
}
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)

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
