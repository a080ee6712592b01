set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]
source [file join $here trim_window.tcl]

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
set timing [read_timing [file join $root $timing_include]]
foreach name {tedge tsae twpulse twdata twake code_nom} {
    set $name [timing $timing $name]
}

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
    global rows rwl_load rbl_load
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
        lappend lines "crwl$row rwl$row 0 $rwl_load"
        lappend lines "xgate$row 0 rwl$row 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0"
    }
    lappend lines ""

    lappend lines "* column"
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "xc$row wwl$row rwl$row wbl wblb rbl vdd 0 puca_bitcell"
    }
    lappend lines "crbl rbl 0 $rbl_load"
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

