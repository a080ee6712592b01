#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
source [file join $here .. scripts oxide.tcl]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] oxide_test_[pid]]
file mkdir $scratch

proc near {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance}]
}

proc device {devices name} {
    set found [lsearch -inline -index 0 $devices $name]
    if {$found eq ""} {
        error "no device $name"
    }
    return $found
}

# flattening
lassign [oxide_devices [file join $cases oxide_deck.spice] [list [file join $cases oxide_library.spice]]] \
    devices passive
check device_count [expr {[llength $devices] == 10 ? "" : "[llength $devices] devices, expected 10"}]
check passive_count [expr {$passive == 1 ? "" : "$passive passive devices, expected 1"}]
lassign [device $devices xdrv.xmn1] name block class nets well
check vneg_nmos [expr {$nets eq {wl inb vneg vneg} && $well eq "vdd" && [device_kind $block $class $well] eq "wldrv_vneg" \
    ? "" : "$nets, well $well"}]
lassign [device $devices xdrv.xmn4] name block class nets well
check inner_net [expr {$nets eq {xdrv.wlb wl 0 0} && $well eq "" && [device_kind $block $class $well] eq "wldrv_nmos" \
    ? "" : "$nets, well $well"}]
lassign [device $devices xwrite.xinvb.xmn] name block class nets well
check nested_net [expr {$nets eq {wblb xwrite.db 0 0} && $block eq "wrdrv" && $class eq "nmos" ? "" : "$nets in $block"}]
lassign [device $devices xload] name block class nets well
check fixture [expr {$block eq "bench" ? "" : "block $block"}]
set pairs [dict get [oxide_pairs $devices] wldrv_vneg]
check pwell_pair [expr {[dict exists $pairs [pair_key vneg vdd]] && [dict exists $pairs [pair_key vdd 0]] ? "" : "missing"}]
check pmos_well [expr {[dict exists [oxide_pairs $devices] wldrv_pmos [pair_key vdd 0]] ? "" : "no n-well pair"}]

foreach name {wrong_ports unknown_cell unknown_element no_ends} {
    set status [catch {oxide_devices [file join $cases oxide_$name.spice] [list [file join $cases oxide_library.spice]]}]
    check $name [expr {$status ? "" : "accepted"}]
}
check missing_deck [expr {[catch {oxide_devices [file join $cases oxide_none.spice] {}}] ? "" : "accepted"}]

# a waveform with a known answer, through ngspice and the Verilog-A elements
set known [file join $cases oxide_known.spice]
set osdi [file join $scratch oxide.osdi]
if {[catch {exec openvaf [file join $here .. benches include oxide.va] -o $osdi 2>@1} message]} {
    check known_compile $message
} else {
    oxide_measure $known {} [file join $scratch oxide]
    set deck [file join $scratch run.sp]
    # the case with the measure's instances and peaks around its own transient
    set handle [open $deck w]
    puts $handle [string trim [regsub {\.end\s*$} [read_text $known] ""]]
    puts $handle ".include oxide.spice\n.options method=gear"
    puts $handle ".control\nset num_threads=1\nset numdgt=10\npre_osdi $osdi\ntran 10p 10n 0 10p\n.endc"
    puts $handle ".include oxide.control\n.end"
    close $handle
    set old [pwd]
    cd $scratch
    catch {exec ngspice -b run.sp > run.log 2>@1}
    cd $old
    if {![file exists [file join $scratch oxide_tran1.txt]]} {
        check known_run "no peaks from ngspice, see [file join $scratch run.log]"
    } else {
        if {[catch {
            lassign [oxide_devices $deck {}] devices passive measures
            oxide_report $devices $measures [run_results $scratch]
        } lines]} {
            check known_report $lines
        } else {
            set figures {}
            foreach line $lines {
                if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
            }
            foreach {name wanted} {oxide_peak_v 2.15 oxide_wldrv_vneg_v 2.15 oxide_bench_v 2.1 oxide_spread_v 2.15 \
                oxide_peak_ns 8} {
                set value [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
                check known_$name [expr {[string is double -strict $value] && [near $value $wanted 1e-4] \
                    ? "" : "gave $value, expected $wanted"}]
            }
            check known_worst_pmos [expr {[lsearch -glob $lines "worst bench: xm2 gate to source, xm2 gate to body (g2 to vp), 2.1000 V at 6.000 ns"] >= 0 \
                ? "" : [join $lines \n]}]
            check known_worst_well [expr {[lsearch -glob $lines "worst wldrv_vneg: xdrv.xmn1 p-well to deep n-well (vn to vp), 2.1500 V at 8.000 ns"] >= 0 \
                ? "" : [join $lines \n]}]
        }
    }
}

# the worst of each kind from results given by hand, in both orders
set devices {
    {xa bench nmos {na ga 0 0} {}}
    {xb bench nmos {nb gb 0 0} {}}
}
proc groups_of {devices size} {
    set measures {}
    dict for {kind pairs} [oxide_pairs $devices] {
        set keys [dict keys $pairs]
        for {set start 0} {$start < [llength $keys]} {incr start $size} {
            set firsts {}
            set seconds {}
            foreach key [lrange $keys $start [expr {$start + $size - 1}]] {
                lappend firsts [lindex $key 0]
                lappend seconds [lindex $key 1]
            }
            while {[llength $firsts] < $::group_size} {
                lappend firsts 0
                lappend seconds 0
            }
            lappend measures [list noxide_${kind}_[expr {$start / $size}] oxide_pair_group \
                [concat $firsts $seconds [list peak index]]]
        }
    }
    return $measures
}
# three pairs of xa in group 0 (ga-0, ga-na, na-0), three of xb in group 1
set measures [groups_of $devices 3]
foreach {order first second wanted} {forward 1.9 2.0 xb backward 2.0 1.9 xa} {
    set groups [dict create noxide_bench_0 [list $first 1e-9 1] noxide_bench_1 [list $second 2e-9 1]]
    if {[catch {worst_pairs $devices $measures $groups} worst]} {
        check order_$order $worst
    } else {
        lassign [dict get $worst bench] peak time first second roles
        check order_$order [expr {$roles eq [list [list $wanted gate_drain]] ? "" : $roles}]
    }
}
set groups [dict create noxide_bench_0 {1.9 1e-9 1} noxide_bench_1 {2.0 2e-9 1}]
check index_unused [expr {[catch {worst_pairs $devices $measures [dict set groups noxide_bench_1 {2.0 2e-9 5}]}] ? "" : "accepted"}]
check index_fraction [expr {[catch {worst_pairs $devices $measures [dict set groups noxide_bench_1 {2.0 2e-9 1.5}]}] ? "" : "accepted"}]
check missing_group [expr {[catch {worst_pairs $devices $measures [dict remove $groups noxide_bench_1]}] ? "" : "accepted"}]
check extra_group [expr {[catch {worst_pairs $devices $measures [dict set groups noxide_bench_9 {1 0 0}]}] ? "" : "accepted"}]
set status [catch {worst_pairs $devices [lrange $measures 0 0] [dict remove $groups noxide_bench_1]} message]
check unmeasured_pair [expr {$status && [string match "xb: * is not measured" $message] ? "" : "gave '$message'"}]

# the change between the first and the last plot, whichever is larger
foreach {order first second} {rising 1.9 1.903 falling 1.903 1.9} {
    set results {}
    foreach peak [list $first $second] {
        lappend results [list tran [dict create noxide_bench_0 [list $peak 1e-9 1] noxide_bench_1 {1.5 2e-9 1}] {2.2 1e-9}]
    }
    if {[catch {oxide_report $devices $measures $results} lines]} {
        check shift_$order $lines
    } else {
        set shift [lsearch -inline -glob $lines "oxide_step_shift_mv = *"]
        check shift_$order [expr {[near [lindex $shift 2] 3 1e-6] ? "" : "gave '$shift'"}]
    }
}

# peak files
if {[catch {read_peaks [file join $cases oxide_peaks.txt]} result]} {
    check peaks_read $result
} else {
    lassign $result plot groups spread
    check peaks_read [expr {$plot eq "tran1" && [dict get $groups noxide_bench_0] eq {2.1000000000e+00 6.0000000000e-09 3.0000000000e+00} \
        && [lindex $spread 0] == 2.15 ? "" : $result}]
}
foreach name {garbled cut} {
    check peaks_$name [expr {[catch {read_peaks [file join $cases oxide_peaks_$name.txt]}] ? "" : "accepted"}]
}
check peaks_missing [expr {[catch {run_results [file join $scratch none]}] ? "" : "accepted"}]

if {!$failed} { file delete -force $scratch }
finish
