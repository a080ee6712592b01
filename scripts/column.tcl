#!/usr/bin/env tclsh
# usage: tclsh scripts/column.tcl types out benches/column_read.spice; the column commands source
# this file for the netlists and sequences of their decks

set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# shared timing, in ns
set timing [read_timing]
foreach name {tclk tedge tsae twpulse twdata twake code_nom} {
    set $name [timing $timing $name]
}

# bench timing in ns
# The wordlines trail the clock edges by tdec, for the decoder and driver. Write data and the
# precharge stay off until trel after the wordline has fallen, as the macro's release delays do.
set tdec 0.5
set trel 0.5
set thigh [expr {$tclk / 2.0}]
set tstart 2.0
# wait after each code change of the sweep, where the production trim waits tcode: at tt it leaves
# VREF at the strobe within 2 mV of its level after tcode at every code
set code_wait 1000.0
set sweep_all_rows 0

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

# the read port of the bitcell, for the bitlines of the other columns
proc cell_device {name} {
    global project_root
    set text [read_file [file join $project_root xschem puca_bitcell.sch]]
    if {![regexp "name=$name (L=\\S+ W=\\S+ nf=\\S+) mult=1 (ad=\\S+ as=\\S+ pd=\\S+ ps=\\S+)" $text -> size junctions]} {
        fail "no $name in xschem/puca_bitcell.sch"
    }
    return "$size $junctions"
}

# intervals in ns, moved to seconds after offset (s)
proc in_seconds {intervals {offset 0}} {
    set moved {}
    foreach interval $intervals {
        lassign $interval start stop
        lappend moved [list [expr {$offset + $start * 1e-9}] [expr {$offset + $stop * 1e-9}]]
    }
    return $moved
}

# code changes {time code} from ns to seconds
proc codes_in_seconds {codes} {
    return [lmap change $codes {list [expr {[lindex $change 0] * 1e-9}] [lindex $change 1]}]
}

# a pwl source's points, eight pairs a line
proc pwl_text {points} {
    set lines {}
    for {set index 0} {$index < [llength $points]} {incr index 16} {
        lappend lines [join [lrange $points $index [expr {$index + 15}]]]
    }
    return "pwl([join $lines "\n+ "])"
}

# pwl between two levels, high over each {start stop} interval in seconds, with flat corners
# at the given times (ns) after each rising edge
proc pwl {low high intervals {corners {}}} {
    global tedge
    set edge [expr {$tedge * 1e-9}]
    set points [list 0 $low]
    foreach interval $intervals {
        lassign $interval start stop
        if {$start <= 0} {
            set points [list 0 $high]
        } else {
            lappend points [seconds $start] $low [seconds [expr {$start + $edge}]] $high
            foreach corner $corners {
                lappend points [seconds [expr {$start + $edge + $corner * 1e-9}]] $high
            }
        }
        lappend points [seconds $stop] $high [seconds [expr {$stop + $edge}]] $low
    }
    return [pwl_text $points]
}

# one code bit over a list of {seconds code}, the first at time 0
proc code_pwl {codes bit} {
    global tedge
    set edge [expr {$tedge * 1e-9}]
    set level [expr {([lindex $codes 0 1] >> $bit) & 1}]
    set points [list 0 [expr {$level ? "{vdd}" : 0}]]
    foreach change [lrange $codes 1 end] {
        lassign $change time code
        set next [expr {($code >> $bit) & 1}]
        if {$next != $level} {
            lappend points [seconds $time] [expr {$level ? "{vdd}" : 0}] \
                [seconds [expr {$time + $edge}]] [expr {$next ? "{vdd}" : 0}]
            set level $next
        }
    }
    return [pwl_text $points]
}

# Turns a list of cycles into source intervals (ns) and a list of reads. A cycle is
# {write ROWS DATA}, {read ROW DATA} or {code CODE WAIT}, the last moving CODE and holding the
# clock low for WAIT ns. Each access is one clock period: the wordline is open while the clock is
# high, and SAE rises tsae after the rising edge and falls with the clock. The precharge is
# released with the wordline rather than with the clock, which saves a breakpoint and its short
# steps in every cycle and takes nothing from the discharge before the strobe.
proc sequence {cycles start {code ""}} {
    global tdec trel thigh tclk tsae twdata rows
    set plan [dict create precharge_off {} strobe {} wbl {} wblb {} load {} codes {} reads {}]
    for {set row 0} {$row < $rows} {incr row} {
        dict set plan wwl$row {}
        dict set plan rwl$row {}
    }
    if {$code ne ""} {
        dict lappend plan codes [list 0 $code]
    }
    set time $start
    foreach cycle $cycles {
        lassign $cycle kind target data
        if {$kind eq "code"} {
            dict lappend plan codes [list $time $target]
            set code $target
            set time [expr {$time + $data}]
            continue
        }
        set open [expr {$time + $tdec}]
        set close [expr {$time + $thigh + $tdec}]
        dict lappend plan precharge_off [list $open [expr {$close + $trel}]]
        if {$kind eq "write"} {
            foreach row $target {
                dict lappend plan wwl$row [list $open $close]
            }
            # both bitlines low while the wordline opens, so X2 drains before the data arrives
            dict lappend plan [expr {$data ? "wbl" : "wblb"}] [list [expr {$open + $twdata}] [expr {$close + $trel}]]
        } elseif {$kind eq "read"} {
            dict lappend plan rwl$target [list $open $close]
            dict lappend plan strobe [list [expr {$time + $tsae}] [expr {$time + $thigh}]]
            if {$data} {
                dict lappend plan load [list $open $close]
            }
            dict lappend plan reads [list $target $data [expr {$time + $tsae}] [expr {$time + $thigh}] \
                [expr {$time + $tclk - 0.5}] $code]
        } else {
            fail "unknown cycle '$cycle'"
        }
        set time [expr {$time + $tclk}]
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

# The production trim: all zeros written, every row read at each code after the code has
# settled, then all ones likewise. Without mismatch the rows of the column are alike, so the bench
# reads the first and the last row at each code unless sweep_all_rows is set.
proc sweep_cycles {} {
    global codes code_wait sweep_all_rows rows
    set read_rows [expr {$sweep_all_rows ? [all_rows] : [list 0 [expr {$rows - 1}]]}]
    set cycles {}
    foreach data {0 1} {
        lappend cycles [list write [all_rows] $data]
        for {set code 0} {$code < $codes} {incr code} {
            lappend cycles [list code $code $code_wait]
            foreach row $read_rows {
                lappend cycles [list read $row $data]
            }
        }
    }
    return $cycles
}

# Bounding backgrounds: a row read as a 0 under fifteen 1s right after a 1 in the row above,
# then as a fresh 1 under fifteen 0s, written over a 0 in the cycle before. Without mismatch the
# rows of this column differ only in what was read before them, so one row stands for all.
set bounding_rows {8}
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

# Under mismatch: all zeros written in one cycle and every row read, then all ones written over
# them in one cycle and every row read as a fresh 1, then a 0 under fifteen 1s read right after a
# 1 in the row above, at both ends of the column.
proc mismatch_cycles {} {
    global rows
    set all [all_rows]
    set cycles {}
    foreach data {0 1} {
        lappend cycles [list write $all $data]
        for {set row 0} {$row < $rows} {incr row} {
            lappend cycles [list read $row $data]
        }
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

# source intervals in seconds of a plain run
proc sources {plan} {
    global rows
    set signals [dict create clamp {} stren_off {} codes [codes_in_seconds [dict get $plan codes]]]
    foreach name {precharge_off strobe wbl wblb load} {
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
    set signals [dict create clamp $sleep stren_off $sleep strobe {} wbl {} wblb {} load {} codes {}]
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
        foreach name {strobe load} {
            dict set signals $name [in_seconds [dict get $read_plan $name] $offset]
        }
        for {set row 0} {$row < $rows} {incr row} {
            dict set signals rwl$row [in_seconds [dict get $read_plan rwl$row] $offset]
        }
    }
    return $signals
}

# Column, read path and bench sources from a dict of intervals. Without codes in the signals the
# code is the deck's parameter code. The other 15 latches of the macro sit on VREF when loads is set.
proc column_netlist {signals {loads 1} {reference_supply vdd} {drivers 1}} {
    global rows rwl_load rbl_load strobe_corners
    set lines {}
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vneg vneg 0 {vneg}"
    if {$reference_supply ne "vdd"} {
        lappend lines "vstring vdd $reference_supply 0"
    }
    lappend lines ""

    lappend lines "* control inputs"
    lappend lines "vpre pre_in 0 [pwl 0 {{vdd}} [dict get $signals precharge_off]]"
    lappend lines "vsae sae_in 0 [pwl 0 {{vdd}} [dict get $signals strobe] $strobe_corners]"
    lappend lines "vclamp clamp_in 0 [pwl 0 {{vdd}} [dict get $signals clamp]]"
    lappend lines "vstren stren_in 0 [pwl {{vdd}} 0 [dict get $signals stren_off]]"
    lappend lines "xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2"
    lappend lines "xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2"
    lappend lines "xbclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2"
    lappend lines "xbstren stren_in 0 0 vdd vdd stren sky130_fd_sc_hd__buf_2"
    lappend lines ""

    lappend lines "* code"
    set codes [dict get $signals codes]
    for {set bit 0} {$bit < 5} {incr bit} {
        if {[llength $codes]} {
            lappend lines "vcode$bit code${bit}_in 0 [code_pwl $codes $bit]"
        } else {
            set weight [expr {1 << $bit}]
            lappend lines ".param b$bit = {floor(code/$weight) - 2*floor(code/[expr {2 * $weight}])}"
            lappend lines "vcode$bit code${bit}_in 0 {b$bit*vdd}"
        }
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
    # and the read-port gates of the 15 other columns
    lappend lines "* read wordlines"
    for {set row 0} {$row < $rows} {incr row} {
        if {$drivers} {
            lappend lines "vrwl$row rwl${row}_in 0 [pwl {{vdd}} 0 [dict get $signals rwl$row]]"
            lappend lines "xbrwl$row rwl${row}_in 0 0 vdd vdd rwl${row}_b sky130_fd_sc_hd__buf_2"
            lappend lines "xdrv$row vdd 0 vneg rwl${row}_b rwl$row puca_wldrv"
        } else {
            lappend lines "vrwl$row rwl${row}_drive 0 [pwl {{vneg}} {{vdd}} [dict get $signals rwl$row]]"
            lappend lines "rrwl$row rwl${row}_drive rwl$row 300"
        }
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
    lappend lines "xref $reference_supply 0 stren code0 code1 code2 code3 code4 vref puca_ref"
    lappend lines "xbq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1"
    lappend lines ".nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}"
    if {$loads} {
        lappend lines "" {*}[load_lines [dict get $signals load]]
    }
    return [join $lines \n]
}

# The 15 other latches of the macro on VREF, strobed with the measured one. Each has a bitline of
# its own with the wire load and the read port of a settled 1 on a wordline of its own, opened in
# every read of a 1, so that their bitlines fall whenever the pattern reads 1.
proc load_lines {intervals} {
    global rbl_load rwl_load columns
    set access [cell_device MN10]
    set pull [cell_device MN9]
    set lines [list "* other columns"]
    lappend lines "vload load_in 0 [pwl {{vdd}} 0 $intervals]"
    lappend lines "xbload load_in 0 0 vdd vdd load_b sky130_fd_sc_hd__buf_2"
    lappend lines "xdrvload vdd 0 vneg load_b load_wl puca_wldrv"
    lappend lines "crwlload load_wl 0 $rwl_load"
    for {set column 1} {$column < $columns} {incr column} {
        lappend lines "xload$column vdd 0 rbl$column vref sae pre_b clamp q$column puca_sense"
        lappend lines "crbl$column rbl$column 0 $rbl_load"
        lappend lines "xport$column rbl$column load_wl port$column 0 sky130_fd_pr__nfet_01v8 [string tolower $access]"
        lappend lines "xpull$column port$column vdd 0 0 sky130_fd_pr__nfet_01v8 [string tolower $pull]"
        lappend lines ".nodeset v(xload$column.qs)=0 v(xload$column.qr)={vdd}"
    }
    return $lines
}

# One line per read: label, read index, Q at the end of the cycle, RBL and VREF at the strobe, the
# lowest and highest VREF while SAE is high, the StrongARM's outputs OV and OR at the end of the
# strobe and Q as the strobe rises, which tell whether the latch decided in this read's own strobe.
# A label of "code" takes each read's code.
proc read_commands {label reads {offset 0}} {
    set lines {}
    set index 0
    foreach read $reads {
        lassign $read row data strobe_time strobe_end sample_time code
        set strobe_at [seconds [expr {$offset + $strobe_time * 1e-9}]]
        set strobe_off [seconds [expr {$offset + $strobe_end * 1e-9}]]
        set sample_at [seconds [expr {$offset + $sample_time * 1e-9}]]
        foreach name {q_end rbl_strobe vref_strobe vref_low vref_high ov_end or_end q_start} {
            lappend lines "let $name = -99"
        }
        lappend lines "meas tran q_end find v(q) at=$sample_at" \
            "meas tran rbl_strobe find v(rbl) at=$strobe_at" \
            "meas tran vref_strobe find v(vref) at=$strobe_at" \
            "meas tran vref_low min v(vref) from=$strobe_at to=$strobe_off" \
            "meas tran vref_high max v(vref) from=$strobe_at to=$strobe_off" \
            "meas tran ov_end find v(xsense.ov) at=$strobe_off" \
            "meas tran or_end find v(xsense.or) at=$strobe_off" \
            "meas tran q_start find v(q) at=$strobe_at"
        set name [expr {$label eq "code" ? $code : $label}]
        lappend lines "echo \"read $name $index \$&q_end \$&rbl_strobe \$&vref_strobe \$&vref_low \$&vref_high \$&ov_end \$&or_end \$&q_start\""
        incr index
    }
    lappend lines "let supply = -99"
    lappend lines "meas tran supply avg v(vdd)"
    lappend lines "echo \"supply $label \$&supply\""
    return [join $lines \n]
}

# deck text: title, kit, conditions and cells, then body and control
proc deck_text {title header netlist temp vdd code body saves control {options {}}} {
    set lines [list $title ".include $header" ".temp $temp" ".param vdd = $vdd" ".include $netlist"]
    lappend lines ".param code = $code" "" $body ""
    # device bypass cuts the sweep time by a third and moves RBL at the strobe by about 1 mV
    lappend lines ".option klu bypass=1 $options" ".save $saves" ".control" $control ".endc" ".end"
    return [join $lines \n]
}

# largest time step (ns) of the read decks, and what they save
set tmax 10.0
set read_saves "v(q) v(rbl) v(vref) v(vdd) v(xsense.ov) v(xsense.or)"

proc transient {stop} {
    global tmax
    return "tran 1n [seconds [expr {$stop * 1e-9}]] 0 [seconds [expr {$tmax * 1e-9}]]"
}

# a deck of one plan of cycles, with a line for each of its reads
proc plan_deck {title header netlist temp vdd code plan label body} {
    global read_saves
    set control [list [transient [expr {[dict get $plan stop] + 1.0}]] [read_commands $label [dict get $plan reads]]]
    return [list [deck_text $title $header $netlist $temp $vdd $code $body $read_saves [join $control \n]] \
        [dict get $plan reads]]
}

# the trim sweep at 25 C and 1.7 V, every code in one transient
proc sweep_deck {header netlist} {
    global tstart trim_temp trim_vdd
    set plan [sequence [sweep_cycles] $tstart 0]
    return [plan_deck "puca critical column trim sweep" $header $netlist $trim_temp $trim_vdd 0 $plan code \
        [column_netlist [sources $plan]]]
}

# read-back of the bounding backgrounds with the trim code at one end of supply and temperature
proc end_deck {header netlist vdd temp code} {
    global tstart
    set plan [sequence [bounding_cycles] $tstart]
    return [plan_deck "puca critical column read-back at $vdd V, $temp C" $header $netlist $temp $vdd $code $plan end \
        [column_netlist [sources $plan]]]
}

# The mismatch deck leaves the 15 other latches out: they add as many devices as the column, and
# their kick on VREF is measured at every corner by the trim and column_read. Its read wordlines are
# driven from the bench through 300 ohm, as the write wordlines are, which halves its time (8.9 against
# 16.5 CPU-s a sample) and moves RBL at the strobe by at most 8 mV against a worst margin near 490 mV.
proc mismatch_deck {header netlist vdd temp code} {
    global tstart
    set plan [sequence [mismatch_cycles] $tstart]
    return [plan_deck "puca critical column under mismatch at the nominal code" $header $netlist $temp $vdd $code \
        $plan mismatch [column_netlist [sources $plan] 0 vdd 0]]
}

# A fresh 1 written over a 0 in the cycle before, then a 0 under fifteen 1s read right after the
# 1 in the row above, at the nominal code: the two cases of read_access. Each access runs from its
# read wordline to Q at VDD/2.
proc read_deck {header netlist vdd temp} {
    global tstart code_nom tsae read_saves
    set cycles [list [list write [all_rows] 1] [list write {7 8} 0] [list write 7 1] [list read 7 1] [list read 8 0]]
    set plan [sequence $cycles $tstart]
    set half [expr {$vdd / 2}]
    set control [list [transient [expr {[dict get $plan stop] + 1.0}]]]
    foreach read [dict get $plan reads] label {one zero} edge {rise fall} {
        lassign $read row data strobe_time
        set from [seconds [expr {($strobe_time - $tsae) * 1e-9}]]
        set at [seconds [expr {$strobe_time * 1e-9}]]
        lappend control "meas tran rwl_$label when v(rwl$row)=$half rise=1 from=$from" \
            "meas tran q_$label when v(q)=$half $edge=1 from=$from" \
            "meas tran rbl_$label find v(rbl) at=$at" \
            "meas tran vref_$label find v(vref) at=$at" \
            "let access_$label = (q_$label - rwl_$label) * 1e9"
        foreach name [list access_$label rbl_$label vref_$label] {
            lappend control "echo \"$name = \$&$name\""
        }
    }
    lappend control "let supply = -99" "meas tran supply avg v(vdd)" "echo \"supply read \$&supply\""
    return [deck_text "puca critical column read at the nominal code" $header $netlist $temp $vdd $code_nom \
        [column_netlist [sources $plan]] "$read_saves v(rwl7) v(rwl8)" [join $control \n]]
}

# Retention: alternating rows written, 1e4 s in sleep bias, wake, twake, every row read. One
# transient cannot hold both: with tmax at a fraction of the sleep, ngspice's least step exceeds
# the 0.1 ns edges and the run stops at the first write. The sleep therefore runs as a deck of its
# own, and each deck starts from the stored levels that the one before ends on (.ic on Q, QB, X1
# and X2 of every cell, released after the operating point); every other node starts from the
# operating point of its bias, as it would after a few ns. Only the wake deck strobes, so only it
# carries the other latches on VREF.
proc retention_plan {} {
    global tstart twake
    set write_plan [sequence [retention_cycles] $tstart]
    set write_stop [expr {([dict get $write_plan stop] + 2.0) * 1e-9}]
    set read_plan [sequence [retention_reads] 0]
    set wake_at 5e-9
    set read_offset [expr {$wake_at + $twake * 1e-9}]
    # the write deck runs on for 2 us, so that the inner nodes have left the write transient
    # before the sleep deck takes them over
    dict create write_plan $write_plan read_plan $read_plan write_stop $write_stop \
        write_end [expr {$write_stop + 2e-6}] wake_at $wake_at read_offset $read_offset \
        read_end [expr {$read_offset + ([dict get $read_plan stop] + 1.0) * 1e-9}]
}

proc storage_nodes {} {
    global rows
    set storage {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend storage xc$row.q xc$row.qb xc$row.xa.x1 xc$row.xa.x2 xc$row.xb.x1 xc$row.xb.x2
    }
    return $storage
}

# stored levels at the end of a run, for the .ic of the next deck
proc stored_commands {time} {
    set lines {}
    foreach node [storage_nodes] {
        lappend lines "let level = -99" "meas tran level find v($node) at=[seconds $time]" \
            "echo \"stored $node \$&level\""
    }
    return [join $lines \n]
}

# the deck of one retention phase (write, sleep or wake); ic holds the .ic line of the levels
# that the phase before ended on
proc retention_deck {phase header netlist vdd temp code {ic ""}} {
    global rows sleep_time read_saves
    set retention [retention_plan]
    dict with retention {}
    set saves $read_saves
    foreach node [storage_nodes] {
        append saves " v($node)"
    }
    if {$phase eq "write"} {
        set body [column_netlist [retention_sources write $write_plan $read_plan $write_stop 1 0] 0]
        set control "tran 1n [seconds $write_end] 0 10n\n[stored_commands $write_end]\n[read_commands none {}]"
        return [deck_text "puca critical column retention writes, $vdd V, $temp C" $header $netlist $temp $vdd $code \
            $body $saves $control "gmin=1e-18"]
    }
    if {$phase eq "sleep"} {
        # Gear integration, because the trapezoidal rule rings by about 10 mV from step to step on
        # the stored levels once steps reach seconds. The first step is 1 us: a written 1 leaves the
        # write at about 0.55 VDD and the cell pulls it up over about 1 ms. A first step of 10 s
        # jumped over that pull-up and landed both nodes high at ss and fs, 105 C.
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
        set body "[column_netlist [retention_sources sleep $write_plan $read_plan 0 [expr {2 * $sleep_time}] 0] 0]\n$ic"
        set control "tran 1u [seconds $sleep_time] 0 [seconds [expr {$sleep_time / 200}]]\n[join $checks \n]\n[stored_commands $sleep_time]\n[read_commands none {}]"
        return [deck_text "puca critical column retention sleep, $vdd V, $temp C" $header $netlist $temp $vdd $code \
            $body $saves $control "gmin=1e-18 method=gear"]
    }
    set body "[column_netlist [retention_sources wake $write_plan $read_plan 0 $wake_at $read_offset]]\n$ic"
    set control "[transient [expr {$read_end * 1e9}]]\n[read_commands end [dict get $read_plan reads] $read_offset]"
    return [deck_text "puca critical column retention wake and read, $vdd V, $temp C" $header $netlist $temp $vdd $code \
        $body $read_saves $control "gmin=1e-18"]
}

# The latch of the model bench, strobed over the given intervals (s), Q loaded and starting at
# start; the strobe buffer drives the 15 other latches of the macro, which see the same bitline.
proc latch_lines {strobes start} {
    global columns
    set lines [list "vsae sae_in 0 [pwl 0 {{vdd}} $strobes]"]
    lappend lines "xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2"
    lappend lines "xsense vdd 0 rbl vref sae vdd 0 q puca_sense"
    lappend lines "xbq q 0 0 vdd vdd q_load sky130_fd_sc_hd__buf_1"
    for {set column 1} {$column < $columns} {incr column} {
        lappend lines "xload$column vdd 0 rbl vref sae vdd 0 q$column puca_sense"
    }
    if {$start} {
        lappend lines ".nodeset v(xsense.qs)={vdd} v(xsense.qr)=0"
    } else {
        lappend lines ".nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}"
    }
    return $lines
}

# column_read: the reference alone through a full-range code step (31 to 0) with the column
# clamped, then sleep with the code moved to nominal, the wake, and from twake later the bounding
# data cases and a checkerboard at the nominal code
proc column_read_deck {} {
    global tstart twake code_nom rows tsae thigh tclk string_bottom string_units tmax
    set step_at 5.0
    set sleep_at [expr {$step_at + 3000.0}]
    set wake_at [expr {$sleep_at + 1000.0}]
    set first [expr {$wake_at + $twake}]
    set odd {}
    for {set row 1} {$row < $rows} {incr row 2} {
        lappend odd $row
    }
    set cycles [list [list write [all_rows] 1] {write {7 8} 0} {read 8 0} {write 7 1} {read 7 1} {read 8 0} \
        [list write [all_rows] 0] [list write $odd 1]]
    for {set index 1} {$index <= $rows} {incr index} {
        set row [expr {$index % $rows}]
        lappend cycles [list read $row [expr {$row % 2}]]
    }
    set plan [sequence $cycles $first]
    set signals [sources $plan]
    dict set signals clamp [in_seconds [list [list 0 $wake_at]]]
    dict set signals stren_off [in_seconds [list [list $sleep_at $wake_at]]]
    dict set signals precharge_off [concat [in_seconds [list [list 0 $wake_at]]] [dict get $signals precharge_off]]
    dict set signals codes [codes_in_seconds [list {0 31} [list $step_at 0] [list [expr {$sleep_at + 100.0}] $code_nom]]]
    set stop [expr {[dict get $plan stop] + 1.0}]
    set reads [dict get $plan reads]
    set ns {{time} {return [seconds [expr {$time * 1e-9}]]}}

    set lines [list "puca critical column read: reference settling, wake, bounding data cases and a checkerboard"]
    lappend lines "* generated by scripts/column.tcl from the timing include and its access sequence" ""
    lappend lines [column_netlist $signals 1 vdd_ref] ""
    lappend lines ".option klu bypass=1"
    lappend lines ".csparam vdd = {vdd}"
    lappend lines ".tran 1n [apply $ns $stop] 0 [apply $ns $tmax]"
    lappend lines ".save v(rbl) v(vref) v(q) v(xsense.ov) v(xsense.or) v(rwl7) v(xc7.q) i(vstring)"
    lappend lines ".control" "run" "let half = vdd / 2" "let step = vdd / $string_units" ""

    lappend lines "* code step from 31 to 0, settled within half a step"
    lappend lines "meas tran vref_top find v(vref) at=[apply $ns $step_at]"
    lappend lines "meas tran vref_bottom find v(vref) at=[apply $ns [expr {$sleep_at - 1.0}]]"
    lappend lines "let level = vref_bottom + step / 2"
    lappend lines "meas tran t_settle when v(vref)=\$&level fall=last from=[apply $ns $step_at] to=[apply $ns $sleep_at]"
    lappend lines "let code_settle = t_settle * 1e9 - $step_at"
    lappend lines "let level = vref_bottom + (vref_top - vref_bottom) / exp(1)"
    lappend lines "meas tran t_tau when v(vref)=\$&level fall=1 from=[apply $ns $step_at]"
    lappend lines "let vref_tau = t_tau * 1e9 - $step_at"
    lappend lines "meas tran i_string avg i(vstring) from=[apply $ns $step_at] to=[apply $ns [expr {$sleep_at - 1.0}]]"
    lappend lines "let string_current = i_string * 1e6" ""

    lappend lines "* wake at the nominal code"
    lappend lines "meas tran vref_nominal find v(vref) at=[apply $ns [expr {$first - 1.0}]]"
    lappend lines "meas tran vref_sleep find v(vref) at=[apply $ns $wake_at]"
    lappend lines "let level = vref_nominal + (vref_sleep - vref_nominal) / exp(1)"
    lappend lines "meas tran t_wake when v(vref)=\$&level fall=1 from=[apply $ns $wake_at]"
    lappend lines "let wake_tau = t_wake * 1e9 - $wake_at"
    lappend lines "let vref_code_error = vref_nominal / step - [expr {$string_bottom + $code_nom}]" ""

    lappend lines "* fresh 1 over a 0, and a 0 under fifteen 1s after a 1 in the row above"
    lassign [lindex $reads 1] row data strobe
    set cycle [expr {$strobe - $tsae}]
    lappend lines "meas tran rbl_one find v(rbl) at=[apply $ns $strobe]"
    lappend lines "meas tran vref_one find v(vref) at=[apply $ns $strobe]"
    lappend lines "meas tran q_fresh find v(xc$row.q) at=[apply $ns $cycle]"
    lappend lines "meas tran t_rwl when v(rwl$row)=\$&half rise=1 from=[apply $ns $cycle]"
    lappend lines "meas tran t_q when v(q)=\$&half rise=1 from=[apply $ns $cycle]"
    lappend lines "let access_time = (t_q - t_rwl) * 1e9"
    lassign [lindex $reads 2] row data strobe
    lappend lines "meas tran rbl_zero find v(rbl) at=[apply $ns $strobe]"
    lappend lines "meas tran vref_zero find v(vref) at=[apply $ns $strobe]" ""

    lappend lines "* errors from the latch's decision at the end of each strobe and Q at the end of the cycle, and"
    lappend lines "* the kick on VREF while SAE is high"
    lappend lines "let errors = 0" "let kick = 0"
    foreach read $reads {
        lassign $read row data strobe strobe_end sample
        set low [expr {$data ? "ov_read" : "or_read"}]
        set high [expr {$data ? "or_read" : "ov_read"}]
        lappend lines "let q_read = -99" "let ov_read = -99" "let or_read = -99" "let q_start = -99"
        lappend lines "meas tran q_read find v(q) at=[apply $ns $sample]"
        lappend lines "meas tran ov_read find v(xsense.ov) at=[apply $ns $strobe_end]"
        lappend lines "meas tran or_read find v(xsense.or) at=[apply $ns $strobe_end]"
        lappend lines "meas tran q_start find v(q) at=[apply $ns $strobe]"
        lappend lines "let moved = (q_start gt -1) & ((q_start gt half) ne $data)"
        lappend lines "let split = ($low gt -1) & ($low lt half) & ($high gt half)"
        lappend lines "let decided = moved | split"
        lappend lines "let errors = errors + abs($data - (q_read gt half)) + (q_read lt -1) + 1 - decided"
        lappend lines "meas tran vref_read find v(vref) at=[apply $ns $strobe]"
        lappend lines "meas tran vref_low min v(vref) from=[apply $ns $strobe] to=[apply $ns $strobe_end]"
        lappend lines "meas tran vref_high max v(vref) from=[apply $ns $strobe] to=[apply $ns $strobe_end]"
        foreach swing {"vref_read - vref_low" "vref_high - vref_read"} {
            lappend lines "let swing = $swing" "if swing gt kick" "  let kick = swing" "end"
        }
    }
    lappend lines "let vref_kick_mv = kick * 1000" ""

    foreach name {errors rbl_one vref_one rbl_zero vref_zero q_fresh access_time vref_top vref_bottom vref_tau
            code_settle wake_tau string_current vref_code_error vref_kick_mv} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $project_root benches column_read.spice]}]
    set handle [open $out w]
    puts $handle [column_read_deck]
    close $handle
}
