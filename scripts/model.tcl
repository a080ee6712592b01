#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] column_run.tcl]

set vdd $corner_vdd
set temp $corner_temp
set half [expr {$vdd / 2}]
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]

# first value of NAME in a log, which must be a number
proc value {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> number] || ![string is double -strict $number]} {
        fail "no number for $name"
    }
    return $number
}

# control lines that print each named vector as a figure
proc echoes {args} {
    return [lmap name $args {format {echo "%s = $&%s"} $name $name}]
}

# a deck of our own: title, corner, kit and cells, then body and control
proc block_deck {name title body saves control {transient 1}} {
    global header netlist temp vdd
    set lines [list $title ".include $header" ".temp $temp" ".param vdd = $vdd" ".include $netlist" "" $body ""]
    lappend lines ".save $saves" ".control" $control
    if {$transient} {
        lappend lines "let supply = -99" "meas tran supply avg v(vdd)" "echo \"supply $name \$&supply\""
    }
    lappend lines ".endc" ".end"
    write_deck $name [join $lines \n]
    return [run_deck $name $temp $vdd]
}

# one transistor read of the critical column, by the definition of read_access
write_deck read [read_deck $header $netlist $vdd $temp]
set text [run_deck read $temp $vdd]
set access_one [value $text access_one]
set access_zero [value $text access_zero]
set transistor_access [expr {max($access_one, $access_zero)}]
puts stderr [format "model: transistor read at code %d, 1 in %.3f ns (rbl %.3f V, vref %.3f V), 0 in %.3f ns (rbl %.3f V)" \
    $code_nom $access_one [value $text rbl_one] [value $text vref_one] $access_zero [value $text rbl_zero]]

# clock to far read wordline
# The select leaves the bench tdec after the clock through the same buffer as in the column,
# and the wordline carries the wire and the read ports of the 16 columns.
set t0 5.0
set open [expr {$t0 + $tdec}]
set body [subst {vdd vdd 0 {vdd}
vneg vneg 0 {vneg}
vsel sel_in 0 [pwl {{vdd}} 0 [list [list [expr {$open * 1e-9}] [expr {($open + 10) * 1e-9}]]]]
xbsel sel_in 0 0 vdd vdd sel_b sky130_fd_sc_hd__buf_2
xdrv vdd 0 vneg sel_b rwl puca_wldrv
crwl rwl 0 $rwl_load
xgate 0 rwl 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0
xcell vneg rwl 0 0 rbl vdd 0 puca_bitcell
vrbl rbl 0 {vdd}}]
set text [block_deck wordline "puca read wordline of the far column" $body "v(rwl) v(vdd)" [join [list \
    "tran 10p 20n" \
    "meas tran rwl_at when v(rwl)=$half rise=1" \
    "let t_clk_rwl_ns = rwl_at * 1e9 - $t0" \
    {*}[echoes t_clk_rwl_ns]] \n]]
set t_clk_rwl [value $text t_clk_rwl_ns]

# write time, read stack current and restore of a fresh 1
# Cell A is written from 0 to 1 through the write port; cell B holds 1 at VDDA from the start.
# Both read ports see a wordline pulse with RBL held at VDD, then A is followed to 1 ms.
set write_at 10.0
set write_close [expr {$write_at + $twpulse}]
set read_at [expr {$write_close + $trel + 5.0}]
set read_close [expr {$read_at + 10.0}]
set late 1e6
set body [subst {vdd vdd 0 {vdd}
vneg vneg 0 {vneg}
vwwl wwl_in 0 [pwl {{vneg}} {{vdd}} [list [list [expr {$write_at * 1e-9}] [expr {$write_close * 1e-9}]]]]
rwwl wwl_in wwl 300
vwbl wbl_in 0 [pwl 0 {{vdd}} [list [list [expr {($write_at + $twdata) * 1e-9}] [expr {($write_close + $trel) * 1e-9}]]]]
xbwbl wbl_in 0 0 vdd vdd wbl sky130_fd_sc_hd__buf_2
vrwl rwl_in 0 [pwl {{vneg}} {{vdd}} [list [list [expr {$read_at * 1e-9}] [expr {$read_close * 1e-9}]]]]
rrwl rwl_in rwl 300
xa wwl rwl wbl 0 rbla vdd 0 puca_bitcell
xb vneg rwl 0 0 rblb vdd 0 puca_bitcell
vrbla rbla 0 {vdd}
vrblb rblb 0 {vdd}
.ic v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)={vdd} v(xb.qb)=0
.options method=gear}]
set sample [seconds [expr {($read_close - 2.0) * 1e-9}]]
set text [block_deck cell "puca bitcell write and read stack" $body "v(xa.q) v(xb.q) v(wwl) v(vdd) i(vrbla) i(vrblb)" [join [list \
    "tran 1n [seconds [expr {$late * 1e-9}]] 0 1u" \
    "meas tran wwl_at when v(wwl)=$half rise=1" \
    "meas tran flip_at when v(xa.q)=$half rise=1" \
    "meas tran fresh_ua find i(vrbla) at=$sample" \
    "meas tran settled_ua find i(vrblb) at=$sample" \
    "meas tran q_fresh find v(xa.q) at=[seconds [expr {$read_at * 1e-9}]]" \
    "meas tran q_settled find v(xb.q) at=[seconds [expr {$read_at * 1e-9}]]" \
    "meas tran q_late find v(xa.q) at=[seconds [expr {$late * 1e-9}]]" \
    "let t_write_ns = (flip_at - wwl_at) * 1e9" \
    "let read_fresh_ua = -fresh_ua * 1e6" \
    "let read_settled_ua = -settled_ua * 1e6" \
    {*}[echoes t_write_ns read_fresh_ua read_settled_ua q_fresh q_settled q_late]] \n]]
foreach {name vector} {t_write t_write_ns read_fresh read_fresh_ua read_settled read_settled_ua
        q_fresh q_fresh q_settled q_settled q_late q_late} {
    set $name [value $text $vector]
}
if {$read_fresh <= 0 || $read_settled <= 0} {
    fail "read stack current not positive: fresh $read_fresh uA, settled $read_settled uA"
}

# A fresh 1 that has not moved 1 % of the way to VDDA in 1 ms gets 1e9 ns, since the model
# then reads it as fresh for the whole of any bench.
set remaining [expr {($q_settled - $q_late) / ($q_settled - $q_fresh)}]
if {$remaining >= 0.99 || $remaining <= 0} {
    set tau_restore 1e9
} else {
    set tau_restore [expr {-$late / log($remaining)}]
}
puts stderr [format "model: fresh 1 at %.3f V, %.3f V after 1 ms, settled 1 at %.3f V" $q_fresh $q_late $q_settled]

# read bitline capacitance, and the step and droop of a 0
# Fifteen rows hold 1 with their wordlines at VNEG and row 8 holds 0, the bitline released from
# precharge. Row 8's wordline then opens through its driver: the bitline steps down as the
# wordline couples into it and the read stack's inner node shares its charge. The slope after
# that gives the droop; with a 2 uA sink added the difference of the slopes gives the capacitance.
set release 10.0
set open_at [expr {$release + 5.0}]
set window 40.0
set sink_at [expr {$open_at + 5.0 + $window}]
set sink 2e-6
set lines [list "vdd vdd 0 {vdd}" "vneg vneg 0 {vneg}"]
lappend lines "vpre pre_in 0 [pwl 0 {{vdd}} [list [list [expr {$release * 1e-9}] 1]]]"
lappend lines "xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2"
lappend lines "vsel sel_in 0 [pwl {{vdd}} 0 [list [list [expr {$open_at * 1e-9}] 1]]]"
lappend lines "xbsel sel_in 0 0 vdd vdd sel_b sky130_fd_sc_hd__buf_2"
lappend lines "xdrv vdd 0 vneg sel_b rwl8 puca_wldrv"
lappend lines "crwl8 rwl8 0 $rwl_load"
lappend lines "xgate 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12.6 ad=0 as=0 pd=0 ps=0"
lappend lines "isink rbl 0 pwl(0 0 [seconds [expr {$sink_at * 1e-9}]] 0 [seconds [expr {($sink_at + 0.1) * 1e-9}]] $sink)"
set ic {}
for {set row 0} {$row < $rows} {incr row} {
    set wordline [expr {$row == 8 ? "rwl8" : "vneg"}]
    lappend lines "xc$row vneg $wordline 0 0 rbl vdd 0 puca_bitcell"
    set one [expr {$row != 8}]
    lappend ic "v(xc$row.q)=[expr {$one ? "{vdd}" : 0}] v(xc$row.qb)=[expr {$one ? 0 : "{vdd}"}]"
}
lappend lines "crbl rbl 0 $rbl_load"
lappend lines "xsense vdd 0 rbl vref 0 pre_b 0 q puca_sense"
lappend lines "vref vref 0 {0.8*vdd}"
lappend lines ".ic [join $ic]"
lappend lines ".nodeset v(xsense.qs)=0 v(xsense.qr)={vdd}"
set text [block_deck bitline "puca read bitline of the critical column" [join $lines \n] "v(rbl) v(vdd)" [join [list \
    "tran 10p [seconds [expr {($sink_at + 20.0) * 1e-9}]]" \
    "meas tran step_a find v(rbl) at=[seconds [expr {($open_at - 0.1) * 1e-9}]]" \
    "meas tran droop_a find v(rbl) at=[seconds [expr {($open_at + 5.0) * 1e-9}]]" \
    "meas tran droop_b find v(rbl) at=[seconds [expr {($open_at + 5.0 + $window) * 1e-9}]]" \
    "meas tran sink_a find v(rbl) at=[seconds [expr {($sink_at + 2.0) * 1e-9}]]" \
    "meas tran sink_b find v(rbl) at=[seconds [expr {($sink_at + 12.0) * 1e-9}]]" \
    "let droop_rate = (droop_a - droop_b) / [seconds [expr {$window * 1e-9}]]" \
    "let sink_rate = (sink_a - sink_b) / 10e-9" \
    "let rbl_cap_ff = $sink / (sink_rate - droop_rate) * 1e15" \
    "let rbl_droop_na = droop_rate * rbl_cap_ff * 1e-15 * 1e9" \
    "let rwl_step_mv = (step_a - droop_a) * 1000 - droop_rate * 5.1e-9 * 1000" \
    {*}[echoes rbl_cap_ff rbl_droop_na rwl_step_mv]] \n]]
foreach {name vector} {rbl_cap rbl_cap_ff rbl_droop rbl_droop_na rwl_step rwl_step_mv} {
    set $name [value $text $vector]
}
if {$rbl_cap <= 0} {
    fail "read bitline capacitance not positive: $rbl_cap fF"
}

# reference: VREF of each code and the string current, then its settling after the wake and
# after a full-range code step
set lines [list "vdd vdd 0 {vdd}"]
lappend lines "vstren stren_in 0 {vdd}"
lappend lines "xbstren stren_in 0 0 vdd vdd stren sky130_fd_sc_hd__buf_2"
for {set bit 0} {$bit < 5} {incr bit} {
    lappend lines "vcode$bit code${bit}_in 0 0"
    lappend lines "xbcode$bit code${bit}_in 0 0 vdd vdd code$bit sky130_fd_sc_hd__buf_2"
}
lappend lines "xref vdd 0 stren code0 code1 code2 code3 code4 vref puca_ref"
set control {}
for {set code 0} {$code < $codes} {incr code} {
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend control "alter vcode$bit = [expr {(($code >> $bit) & 1) ? $vdd : 0}]"
    }
    lappend control "op" "let fraction = v(vref) / v(vdd)" "let string_ua = -i(vdd) * 1e6"
    lappend control "echo \"vref $code \$&fraction \$&string_ua\"" "let supply_now = v(vdd)" "echo \"supply reference_dc \$&supply_now\"" "destroy all"
}
set text [block_deck reference_dc "puca reference of every code" [join $lines \n] "v(vref) v(vdd) i(vdd)" [join $control \n] 0]
set fractions {}
set string_current 0
foreach {line code fraction current} [regexp -all -inline -line {^vref (\d+) (\S+) (\S+)$} $text] {
    if {![string is double -strict $fraction] || ![string is double -strict $current]} {
        fail "reference_dc.log: garbled line '$line'"
    }
    lappend fractions $fraction
    set string_current [expr {max($string_current, $current)}]
}
if {[llength $fractions] != $codes} {
    fail "reference_dc.log holds [llength $fractions] codes instead of $codes"
}

# The string is off until wake_at, so VREF starts at VDD as after a sleep, and settles to code 0;
# then CODE steps from 0 to 31. Each time constant is taken at 63 % of its step.
set wake_at 0.1
set step_at 5.0
set target_low [expr {[lindex $fractions 0] * $vdd}]
set target_high [expr {[lindex $fractions end] * $vdd}]
set lines [list "vdd vdd 0 {vdd}"]
lappend lines "vstren stren_in 0 [pwl 0 {{vdd}} [list [list [expr {$wake_at * 1e-6}] 1]]]"
lappend lines "xbstren stren_in 0 0 vdd vdd stren sky130_fd_sc_hd__buf_2"
for {set bit 0} {$bit < 5} {incr bit} {
    lappend lines "vcode$bit code${bit}_in 0 [pwl 0 {{vdd}} [list [list [expr {$step_at * 1e-6}] 1]]]"
    lappend lines "xbcode$bit code${bit}_in 0 0 vdd vdd code$bit sky130_fd_sc_hd__buf_2"
}
lappend lines "xref vdd 0 stren code0 code1 code2 code3 code4 vref puca_ref"
set wake_level [expr {$vdd - 0.632 * ($vdd - $target_low)}]
set code_level [expr {$target_low + 0.632 * ($target_high - $target_low)}]
set text [block_deck reference_tran "puca reference settling" [join $lines \n] "v(vref) v(vdd)" [join [list \
    "tran 1n 10u 0 10n" \
    "meas tran wake_cross when v(vref)=$wake_level fall=1 from=[seconds [expr {$wake_at * 1e-6}]]" \
    "meas tran code_cross when v(vref)=$code_level rise=1 from=[seconds [expr {$step_at * 1e-6}]]" \
    "let tau_wake_ns = (wake_cross - [seconds [expr {$wake_at * 1e-6}]]) * 1e9" \
    "let tau_code_ns = (code_cross - [seconds [expr {$step_at * 1e-6}]]) * 1e9" \
    {*}[echoes tau_wake_ns tau_code_ns]] \n]]
set tau_wake [value $text tau_wake_ns]
set tau_code [value $text tau_code_ns]

# latch decision and delay at the nominal code
# The StrongARM leaves its output latch as it was when the inputs differ by less than a band:
# from Q = 0 it takes VREF - RBL above v_set for a 1, from Q = 1 it takes RBL - VREF above
# v_reset for a 0. An NMOS input below the floor carries no current, so with RBL discharged
# a 1 needs VREF above floor + v_set. Each bound is bisected with one strobe a run.
set vref_nom [expr {[lindex $fractions $code_nom] * $vdd}]

# Each bisection step strobes for 6 ns. The macro's strobe of 45 ns gives the same band (30.0 mV
# for v_set at tt), and steps of up to 30 ps move it by 0.6 mV against 10 ps, where 0.1 ns moved it
# by 13 mV.
proc bisect {name rbl vref start low high} {
    global half
    set lines [list "vdd vdd 0 {vdd}" ".param x = 0"]
    lappend lines "vrbl rbl 0 {$rbl}" "vref vref 0 {$vref}"
    lappend lines {*}[latch_lines [list [list 1e-9 7e-9]] $start]
    # low keeps the bound on the side where Q stays at start
    set text [block_deck $name "puca sense latch, $name" [join $lines \n] "v(q) v(vdd)" [join [list \
        "let low = $low" "let high = $high" "let step = 0" \
        "while step < 10" \
        "  let middle = (low + high) / 2" \
        "  alterparam x = \$&middle" \
        "  reset" \
        "  tran 10p 8n 0 30p" \
        "  meas tran decision find v(q) at=7.5n" \
        "  if (decision gt $half) eq $start" \
        "    let low = middle" \
        "  else" \
        "    let high = middle" \
        "  end" \
        "  let step = step + 1" \
        "end" \
        "let bound = (low + high) / 2" \
        {*}[echoes bound]] \n]]
    set bound [value $text bound]
    if {abs($bound - $low) < 1e-3 * abs($high - $low) || abs($bound - $high) < 1e-3 * abs($high - $low)} {
        fail "$name: bound $bound V at the end of its search range"
    }
    return $bound
}
set v_set [bisect latch_set "$vref_nom - x" $vref_nom 0 0 0.3]
set v_reset [bisect latch_reset "$vref_nom + x" $vref_nom 1 0 0.3]
set floor [expr {[bisect latch_floor 0 x 0 0 $vdd] - $v_set}]

# overdrive past the band, with both inputs held at the floor or above
proc overdrive {rbl vref} {
    global floor v_set v_reset
    set difference [expr {max($vref, $floor) - max($rbl, $floor)}]
    return [expr {$difference > 0 ? $difference - $v_set : -$difference - $v_reset}]
}

# Delay against overdrive: RBL steps before each strobe, alternating the decision so that Q
# changes on every strobe, first over the full swing and then past the band. The delay runs
# from the strobe's edge at the bench, ahead of its buffer, as in the column.
set period 20.0
set strobe_at 10.0
set levels [list 0 $vdd]
foreach difference {0.4 0.2 0.1 0.05 0.02 0.01} {
    lappend levels [expr {$vref_nom - $v_set - $difference}] [expr {$vref_nom + $v_reset + $difference}]
}
set points [list 0 $vdd]
set strobes {}
set index 0
foreach level $levels {
    set start [expr {$index * $period + 1.0}]
    lappend points [seconds [expr {$start * 1e-9}]] [lindex $points end] \
        [seconds [expr {($start + $tedge) * 1e-9}]] [format %.6f $level]
    lappend strobes [list [expr {($index * $period + $strobe_at) * 1e-9}] [expr {($index * $period + $strobe_at + 6.0) * 1e-9}]]
    incr index
}
set lines [list "vdd vdd 0 {vdd}"]
lappend lines "vrbl rbl 0 pwl([join $points])"
lappend lines "vref vref 0 $vref_nom"
lappend lines {*}[latch_lines $strobes 0]
# steps of up to 30 ps keep each delay within 10 ps of the run with 10 ps steps
set control [list "tran 10p [seconds [expr {$index * $period * 1e-9}]] 0 30p"]
set index 0
foreach level $levels {
    set from [seconds [expr {($index * $period + $strobe_at) * 1e-9}]]
    set edge [expr {$index % 2 ? "fall" : "rise"}]
    lappend control "let crossing = -1" "meas tran crossing when v(q)=$half $edge=1 from=$from" \
        "let delay = (crossing - $from) * 1e9" "echo \"latch $index \$&delay\""
    incr index
}
set text [block_deck latch "puca sense latch delay" [join $lines \n] "v(q) v(vdd)" [join $control \n]]
set fit_x {}
set fit_y {}
set index 0
foreach level $levels {
    if {![regexp -line "^latch $index (\\S+)\$" $text -> delay] || ![string is double -strict $delay] \
            || $delay <= 0 || $delay > $strobe_at} {
        fail "latch.log: no decision with RBL at $level V"
    }
    lappend fit_x [expr {log(1.0 / [overdrive $level $vref_nom])}]
    lappend fit_y $delay
    incr index
}

# least squares of delay on ln(1 V / overdrive)
set count [llength $fit_x]
set sum_x 0.0
set sum_y 0.0
foreach x $fit_x y $fit_y {
    set sum_x [expr {$sum_x + $x}]
    set sum_y [expr {$sum_y + $y}]
}
set mean_x [expr {$sum_x / $count}]
set mean_y [expr {$sum_y / $count}]
set sxx 0.0
set sxy 0.0
foreach x $fit_x y $fit_y {
    set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
}
set latch_b [expr {$sxy / $sxx}]
set latch_a [expr {$mean_y - $latch_b * $mean_x}]

# cell and array leakage in sleep bias: both states written, then 1e4 s
set lines [list "vdd vdd 0 {vdd}" "vneg vneg 0 {vneg}" "vdda vdda 0 {vdd}"]
lappend lines "vwwl wwl_in 0 pwl(0 {vneg} 10n {vneg} {10n+tedge} {vdd} {10n+twpulse} {vdd} {10n+twpulse+tedge} {vneg} 5e3 {vneg})"
lappend lines "rwwl wwl_in wwl 100"
lappend lines "vdata data 0 pwl(0 0 {10n+twdata} 0 {10n+twdata+tedge} {vdd} {15n+twpulse} {vdd} {15n+twpulse+tedge} 0)"
lappend lines "xone wwl vneg data 0 0 vdda 0 puca_bitcell"
lappend lines "xzero wwl vneg 0 data 0 vdda 0 puca_bitcell"
lappend lines ".ic v(xone.q)=0 v(xone.qb)={vdd} v(xzero.q)={vdd} v(xzero.qb)=0"
lappend lines ".options gmin=1e-18 method=gear"
set text [block_deck leakage "puca bitcell leakage in sleep bias" "[join $lines \n]\n.include [file join $root benches include timing.spice]" \
    "v(xone.q) v(xzero.qb) v(vdd) i(vdda)" [join [list \
    "tran 1n 1e4 0 1" \
    "let last = length(time) - 1" \
    "let cell_pa = -0.5e12 * i(vdda)\[last\]" \
    "let kept = (v(xone.q)\[last\] gt $half) + (v(xzero.qb)\[last\] gt $half)" \
    {*}[echoes cell_pa kept]] \n]]
set cell_leakage [value $text cell_pa]
if {[value $text kept] != 2} {
    fail "a written cell lost its state in the leakage run"
}
set array_leakage [expr {256 * $cell_leakage / 1000.0}]

# Sleep current of the periphery: one of each block in the state that SLEEP puts it in, each on a
# supply of its own, with every input static and the code at the nominal code. The output latch
# holds Q = 0, as in the standby bench, and must still hold it at the end.
set blocks {ctrl decoder ref wldrv wrdrv sense}
set lines [list "vdd vdd 0 {vdd}" "vneg vneg 0 {vneg}"]
foreach block $blocks {
    lappend lines "v$block vdd_$block 0 {vdd}"
}
set selects {}
foreach prefix {rsb wsb} {
    for {set row 0} {$row < $rows} {incr row} {
        lappend selects $prefix$row
    }
}
set latched {}
for {set column 0} {$column < $columns} {incr column} {
    lappend latched dl$column
}
lappend lines "xctrl vdd_ctrl 0 vdd 0 0 0 0 0 0 0 [lrepeat $columns 0] al0 al1 al2 al3 [join $latched] rd wr wen pre_b clamp stren puca_ctrl"
lappend lines "xdecoder vdd_decoder 0 al0 al1 al2 al3 rd wr [join $selects] puca_decoder"
lappend lines "xwldrv vdd_wldrv 0 vneg rsb0 rwl puca_wldrv"
lappend lines "xwrdrv vdd_wrdrv 0 dl0 wen wbl wblb puca_wrdrv"
lappend lines "xsense vdd_sense 0 rbl vref 0 pre_b clamp q puca_sense"
set code_nets [lmap bit {0 1 2 3 4} {expr {($code_nom >> $bit) & 1 ? "vdd" : 0}}]
lappend lines "xref vdd_ref 0 stren [join $code_nets] vref puca_ref"
lappend lines ".ic v(xsense.qs)=0 v(xsense.qr)={vdd}"
lappend lines ".options gmin=1e-18 klu method=gear trtol=1e4"
set control [list "tran 1u 1e4 0 100" "let last = length(time) - 1"]
foreach block $blocks {
    lappend control "let sleep_${block}_na = -1e9 * i(v$block)\[last\]"
}
lappend control "let sleep_vneg_one_na = 1e9 * i(vneg)\[last\]" "let rail = v(vdd)\[last\]" \
    "let decided = (v(xsense.qs)\[last\] lt 0.1 * rail) * (v(xsense.qr)\[last\] gt 0.9 * rail) * (v(q)\[last\] lt 0.1 * rail)" \
    {*}[echoes {*}[lmap block $blocks {format sleep_%s_na $block}] sleep_vneg_one_na decided]
set saves [concat [lmap block $blocks {format i(v%s) $block}] i(vneg) v(vdd) v(xsense.qs) v(xsense.qr) v(q)]
set text [block_deck sleep "puca periphery in sleep, one of each block" [join $lines \n] [join $saves] [join $control \n]]
if {[value $text decided] != 1} {
    fail "the output latch of the sleep run left Q = 0"
}
foreach block $blocks {
    set sleep($block) [value $text sleep_${block}_na]
}
set sleep_vdd [expr {$sleep(ctrl) + $sleep(decoder) + $sleep(ref) + 2 * $rows * $sleep(wldrv) \
    + $columns * ($sleep(wrdrv) + $sleep(sense))}]
set sleep_vneg [expr {2 * $rows * [value $text sleep_vneg_one_na]}]

# corner parameters of the model
set rules [dict create T_CODE_NS [expr {[dict get $timing tcode]}] T_WAKE_NS $twake \
    T_SLEEP_WRITE_NS [dict get $timing tsleep_write] T_WPULSE_NS $twpulse]
set handle [open [file join $workdir puca_corner.svh] w]
puts $handle "// corner $corner, [format %g $vdd] V, [format %g $temp] C: written by scripts/model.tcl from its block runs"
foreach {name number} [list CHAR_VDD_V $vdd CHAR_TEMP_C $temp T_CLK_RWL_NS $t_clk_rwl T_WRITE_NS $t_write \
        I_READ_FRESH_UA $read_fresh I_READ_SETTLED_UA $read_settled TAU_RESTORE_NS $tau_restore \
        C_RBL_FF $rbl_cap I_RBL_DROOP_UA [expr {$rbl_droop / 1000.0}] V_RWL_STEP_MV $rwl_step V_SET_MV [expr {1000 * $v_set}] \
        V_RESET_MV [expr {1000 * $v_reset}] V_INPUT_FLOOR_V $floor \
        T_LATCH_A_NS $latch_a T_LATCH_B_NS $latch_b TAU_CODE_NS $tau_code TAU_WAKE_NS $tau_wake \
        I_CELL_PA $cell_leakage I_ARRAY_NA $array_leakage I_SLEEP_VDD_NA $sleep_vdd I_SLEEP_VNEG_NA $sleep_vneg \
        I_STRING_UA $string_current] {
    puts $handle [format "localparam real %s = %.6g;" $name $number]
}
dict for {name number} $rules {
    puts $handle [format "localparam real %s = %.6g;" $name $number]
}
puts $handle "function automatic real vref_fraction(input integer code);"
puts $handle "  case (code)"
for {set code 0} {$code < $codes} {incr code} {
    puts $handle [format "    %d: vref_fraction = %.6f;" $code [lindex $fractions $code]]
}
puts $handle "    default: vref_fraction = 0.0;"
puts $handle "  endcase"
puts $handle "endfunction"
close $handle

# the model in Icarus, by the read_access sequence
set model_dir [file join $root model]
if {[catch {exec iverilog -g2012 -I $workdir -o [file join $workdir model.vvp] \
        [file join $model_dir puca.sv] [file join $model_dir puca_read_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n [file join $workdir model.vvp] +tsae=$tsae +code=$code_nom} text]} {
    fail "vvp: [lindex [split $text \n] 0]"
}
set handle [open [file join $workdir model.log] w]
puts $handle $text
close $handle
set model_access [value $text access_time]
set model_standby [value $text standby_current]
set model_sleep [value $text sleep_current]
set model_errors [value $text errors]
if {$model_errors != 0} {
    fail "the model misread $model_errors bits of the read_access sequence at the nominal code"
}

# block figures
puts [format "t_clk_rwl_ns = %.4f" $t_clk_rwl]
puts [format "t_write_ns = %.4f" $t_write]
puts [format "read_fresh_ua = %.4f" $read_fresh]
puts [format "read_settled_ua = %.4f" $read_settled]
puts [format "rbl_cap_ff = %.3f" $rbl_cap]
puts [format "rbl_droop_na = %.4f" $rbl_droop]
puts [format "rwl_step_mv = %.3f" $rwl_step]
puts [format "latch_a_ns = %.4f" $latch_a]
puts [format "latch_b_ns = %.4f" $latch_b]
puts [format "latch_set_mv = %.3f" [expr {1000 * $v_set}]]
puts [format "latch_reset_mv = %.3f" [expr {1000 * $v_reset}]]
puts [format "latch_floor_v = %.4f" $floor]
puts [format "tau_code_ns = %.2f" $tau_code]
puts [format "tau_wake_ns = %.2f" $tau_wake]
puts [format "vref_nominal_v = %.4f" $vref_nom]
puts [format "string_ua = %.3f" $string_current]
puts [format "cell_leakage_pa = %.4f" $cell_leakage]
puts [format "sleep_vdd_na = %.4f" $sleep_vdd]
puts [format "sleep_vneg_na = %.4f" $sleep_vneg]

# model against the transistors
puts [format "transistor_access_ns = %.4f" $transistor_access]
puts [format "model_access_ns = %.4f" $model_access]
puts [format "model_standby_na = %.4f" $model_standby]
puts [format "model_sleep_na = %.4f" $model_sleep]
puts [format "access_error = %.3f" [expr {100.0 * abs($model_access - $transistor_access) / $transistor_access}]]
