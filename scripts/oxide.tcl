#!/usr/bin/env tclsh
# usage: tclsh scripts/oxide.tcl measure DECK OUT_PREFIX
#        tclsh scripts/oxide.tcl report [RUN_FOLDER]

source [file join [file dirname [file normalize [info script]]] common.tcl]

# blocks whose devices are reported together; the outermost one in an instance path names a device
set oxide_blocks {
    puca_ctrl ctrl
    puca_decoder decoder
    puca_wldrv wldrv
    puca_wrdrv wrdrv
    puca_sense sense
    puca_ref ref
    puca_bitcell bitcell
    puca_array bitcell
}

# the wordline drivers' p-well on VNEG sits in a deep n-well tied to the block's VDD
set deep_nwell vdd
set substrate 0

# net pairs that one instance of oxide_group takes, from the Verilog-A source
set elements [file join $project_root benches include oxide.va]
if {![regexp -line {^`define PAIRS (\d+)$} [read_file $elements] -> group_size]} {
    fail "no `define PAIRS in $elements"
}

# the measuring outputs sit this far above ground, so that the solver's relative tolerance on them
# stays above the error of the nets they follow; the index of the worst pair is counted in steps
set output_offset 10
set index_step 1e-6

set oxide_folder build/oxide
set kit_cells sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

set terminal_names {
    gate_source {gate source}
    gate_drain {gate drain}
    gate_body {gate body}
    drain_body {drain body}
    source_body {source body}
    nwell {n-well substrate}
    pwell {p-well {deep n-well}}
    deep_nwell {{deep n-well} substrate}
    junction {anode cathode}
}

# netlist reading

# lines of a netlist, lower case, continuations joined and comments dropped; a top deck starts
# with its title
proc netlist_lines {path title} {
    set raws [split [read_text $path] \n]
    if {$title} {
        set raws [lrange $raws 1 end]
    }
    set lines {}
    set restored 0
    foreach raw $raws {
        set line [string trim [string tolower $raw]]
        # xschem comments out the .subckt lines of its top cell; they are restored as signoff does
        if {[regexp {^\*\*(\.subckt|\.ends)\M(.*)$} $line -> word rest]} {
            set line "$word$rest"
            set restored [expr {$word eq ".subckt"}]
        } elseif {$restored && [string match {\*+*} $line]} {
            set line [string range $line 1 end]
        } else {
            set restored 0
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: continuation with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# tokens of an element line, with expressions in braces kept whole
proc netlist_tokens {line} {
    regsub -all {\s*=\s*} $line = line
    set tokens {}
    set current ""
    set depth 0
    foreach char [split $line ""] {
        if {$char eq "\{"} { incr depth }
        if {$char eq "\}"} { incr depth -1 }
        if {$depth == 0 && [string is space $char]} {
            if {$current ne ""} { lappend tokens $current }
            set current ""
        } else {
            append current $char
        }
    }
    if {$depth != 0} {
        error "unbalanced braces: $line"
    }
    if {$current ne ""} { lappend tokens $current }
    return $tokens
}

# adds a file and what it includes to the netlist dict: cells (name -> ports and elements) and top
# (elements outside every subckt). The kit's model files and the measure's own output are not read.
proc netlist_read {netlist path {title 0}} {
    global project_root oxide_folder
    set cell ""
    set control 0
    foreach line [netlist_lines $path $title] {
        set word [lindex [split $line] 0]
        if {$control} {
            if {$word eq ".endc"} { set control 0 }
            continue
        }
        switch -- $word {
            .control { set control 1 }
            .subckt {
                if {$cell ne ""} {
                    error "$path: .subckt inside $cell"
                }
                set tokens [netlist_tokens $line]
                set cell [lindex $tokens 1]
                if {$cell eq ""} {
                    error "$path: .subckt with no name"
                }
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {$token eq "params:" || [string first = $token] >= 0} break
                    lappend ports $token
                }
                set elements {}
            }
            .ends {
                if {$cell eq ""} {
                    error "$path: .ends outside a subckt"
                }
                set definition [list $ports $elements]
                if {[dict exists $netlist cells $cell] && [dict get $netlist cells $cell] ne $definition} {
                    error "$path: $cell defined twice, differently"
                }
                dict set netlist cells $cell $definition
                set cell ""
            }
            .include - .inc {
                set name [string trim [lindex [netlist_tokens $line] 1] {"'}]
                if {[string match */libs.tech/* $name] || [string match $oxide_folder/* $name]} continue
                set found ""
                foreach folder [list [file dirname $path] $project_root] {
                    if {[file readable [file join $folder $name]]} {
                        set found [file join $folder $name]
                        break
                    }
                }
                if {$found eq ""} {
                    error "$path: cannot find the include $name"
                }
                set netlist [netlist_read $netlist $found]
            }
            .lib {
                if {![string match */libs.tech/* $line]} {
                    error "$path: library outside the kit's models: $line"
                }
            }
            .end {
                if {$title} break
            }
            .param - .options - .option - .temp - .ic - .nodeset - .save - .title - .model - .func -
            .csparam - .meas - .measure - .tran - .op - .dc - .ac - .print - .probe - .width - .plot {}
            default {
                if {[string index $word 0] eq "."} {
                    error "$path: unknown control line: $line"
                }
                if {$cell eq ""} {
                    dict lappend netlist top $line
                } else {
                    lappend elements $line
                }
            }
        }
    }
    if {$cell ne ""} {
        error "$path: $cell has no .ends"
    }
    return $netlist
}

proc device_class {model} {
    switch -glob -- $model {
        sky130_fd_pr__nfet_* - sky130_fd_pr__special_nfet_* { return nmos }
        sky130_fd_pr__pfet_* - sky130_fd_pr__special_pfet_* { return pmos }
        sky130_fd_pr__diode_* { return diode }
        sky130_fd_pr__cap_mim_* - sky130_fd_pr__cap_vpp_* - sky130_fd_pr__res_* { return passive }
        oxide_pair_group - oxide_net_span { return measure }
    }
    return ""
}

# flattening

proc flatten_cell {netlist elements path map supply block} {
    global oxide_blocks deep_nwell
    upvar #0 oxide_found devices oxide_passive passive oxide_measures measures
    foreach line $elements {
        set tokens [netlist_tokens $line]
        set name [lindex $tokens 0]
        set letter [string index $name 0]
        set full [expr {$path eq "" ? $name : "$path.$name"}]
        switch -- $letter {
            r - c - l - v - i - e - f - g - h - b - k { continue }
            x - m - d - n {}
            default { error "cannot read the element $full: $line" }
        }
        set nodes {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} break
            lappend nodes $token
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {![llength $nodes]} {
            error "cannot read the element $full: $line"
        }
        set nets {}
        foreach node $nodes {
            if {$node eq "gnd"} { set node 0 }
            if {[dict exists $map $node]} {
                lappend nets [dict get $map $node]
            } elseif {$node eq "0" || $path eq ""} {
                lappend nets $node
            } else {
                lappend nets $path.$node
            }
        }

        set class [device_class $model]
        switch -- $class {
            passive {
                incr passive
                continue
            }
            measure {
                if {$path ne ""} {
                    error "$full: a measuring instance inside a subckt"
                }
                lappend measures [list $name $model $nets]
                continue
            }
            nmos - pmos - diode {
                set count [expr {$class eq "diode" ? 2 : 4}]
                if {[llength $nets] != $count} {
                    error "$full: $model has $count terminals, the instance [llength $nets]"
                }
                set well ""
                if {$class eq "nmos" && [lindex $nets 3] ne $::substrate} {
                    set well $supply
                }
                lappend devices [list $full [expr {$block eq "" ? "bench" : $block}] $class $nets $well]
                continue
            }
        }
        if {$letter ne "x"} {
            error "$full: unknown device model $model"
        }
        if {![dict exists $netlist cells $model]} {
            error "$full: no subckt $model"
        }

        lassign [dict get $netlist cells $model] ports body
        if {[llength $ports] != [llength $nets]} {
            error "$full: $model has [llength $ports] ports, the instance [llength $nets] nodes"
        }
        set inner {}
        foreach port $ports net $nets {
            dict set inner [expr {$port eq "gnd" ? 0 : $port}] $net
        }
        set inner_supply [expr {[dict exists $inner $deep_nwell] ? [dict get $inner $deep_nwell] : $supply}]
        set inner_block $block
        if {$block eq "" && [dict exists $oxide_blocks $model]} {
            set inner_block [dict get $oxide_blocks $model]
        }
        flatten_cell $netlist $body $full $inner $inner_supply $inner_block
    }
}

# every device of a deck as {name block class nets well}, the number of capacitors and resistors
# of the kit, and the measuring instances as {name model nets}
proc oxide_devices {deck libraries} {
    set netlist [dict create cells {} top {}]
    foreach library $libraries {
        set netlist [netlist_read $netlist $library]
    }
    set netlist [netlist_read $netlist $deck 1]
    set ::oxide_found {}
    set ::oxide_passive 0
    set ::oxide_measures {}
    flatten_cell $netlist [dict get $netlist top] "" {} $::deep_nwell ""
    if {![llength $::oxide_found]} {
        error "$deck: no device"
    }
    return [list $::oxide_found $::oxide_passive $::oxide_measures]
}

# the kind of a device: its block, with the wordline driver split into its NMOS on VNEG, its NMOS
# on VSS and its PMOS
proc device_kind {block class well} {
    if {$block ne "wldrv"} {
        return $block
    }
    if {$class eq "pmos"} {
        return wldrv_pmos
    }
    return [expr {$well ne "" ? "wldrv_vneg" : "wldrv_nmos"}]
}

# terminal pairs of one device: {label first second}
proc device_pairs {class nets well} {
    global substrate
    if {$class eq "diode"} {
        return [list [list junction {*}$nets]]
    }
    lassign $nets drain gate source body
    set pairs [list [list gate_source $gate $source] [list gate_drain $gate $drain] \
        [list gate_body $gate $body] [list drain_body $drain $body] [list source_body $source $body]]
    if {$class eq "pmos"} {
        lappend pairs [list nwell $body $substrate]
    } elseif {$well ne ""} {
        lappend pairs [list pwell $body $well] [list deep_nwell $well $substrate]
    }
    return $pairs
}

proc pair_key {first second} {
    return [lsort [list $first $second]]
}

# kind -> ordered dict of pair key -> {first second roles}, the roles being {device label} of every
# device of the kind that has the pair across two of its terminals
proc oxide_pairs {devices} {
    set kinds {}
    foreach device $devices {
        lassign $device name block class nets well
        set kind [device_kind $block $class $well]
        foreach pair [device_pairs $class $nets $well] {
            lassign $pair label first second
            if {$first eq $second} continue
            set key [pair_key $first $second]
            if {![dict exists $kinds $kind $key]} {
                dict set kinds $kind $key [list $first $second [list [list $name $label]]]
            } else {
                set entry [dict get $kinds $kind $key]
                lset entry 2 end+1 [list $name $label]
                dict set kinds $kind $key $entry
            }
        }
    }
    return $kinds
}

# the devices across a pair, gate oxides first, at most three of them
proc roles_text {roles} {
    set gates [lsearch -all -inline -glob -index 1 $roles gate_*]
    set others [lsearch -all -inline -not -glob -index 1 $roles gate_*]
    set texts {}
    foreach role [lrange [concat $gates $others] 0 2] {
        lassign $role device label
        lappend texts "$device [join [dict get $::terminal_names $label] { to }]"
    }
    if {[llength $roles] > 3} {
        lappend texts "[expr {[llength $roles] - 3}] more"
    }
    return [join $texts ", "]
}

# measure: the instances, their saves and the control lines

# nodes eight to a line, on continuation lines
proc wrap {nodes} {
    set lines {}
    for {set start 0} {$start < [llength $nodes]} {incr start 8} {
        lappend lines [join [lrange $nodes $start [expr {$start + 7}]]]
    }
    return [join $lines "\n+ "]
}

proc write_lines {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc oxide_measure {deck libraries prefix} {
    global group_size output_offset index_step
    lassign [oxide_devices $deck $libraries] devices passive
    set kinds [oxide_pairs $devices]

    set netlist [list "* generated by scripts/oxide.tcl from $deck: [llength $devices] devices,\
        $passive capacitors and resistors with no gate or junction"]
    lappend netlist ".model oxide_pair_group oxide_group offset=$output_offset step=$index_step"
    lappend netlist ".model oxide_net_span oxide_span offset=$output_offset"
    set saves {}
    set groups {}
    set count 0
    dict for {kind pairs} $kinds {
        set keys [dict keys $pairs]
        for {set start 0} {$start < [llength $keys]} {incr start $group_size} {
            set group oxide_${kind}_[expr {$start / $group_size}]
            set firsts {}
            set seconds {}
            foreach key [lrange $keys $start [expr {$start + $group_size - 1}]] {
                lappend firsts [lindex $key 0]
                lappend seconds [lindex $key 1]
            }
            while {[llength $firsts] < $group_size} {
                lappend firsts 0
                lappend seconds 0
            }
            lappend netlist "n$group [wrap [concat $firsts $seconds [list ${group}_peak ${group}_index oxide_pair_group]]]"
            lappend saves v(${group}_peak) v(${group}_index)
            lappend groups $group
            incr count [llength [lrange $keys $start [expr {$start + $group_size - 1}]]]
        }
    }

    # every net once, for the spread of the highest net over the lowest
    set nets {}
    foreach device $devices {
        foreach net [concat [lindex $device 3] [lindex $device 4]] {
            if {$net ne "" && $net ne "0"} { dict set nets $net 1 }
        }
    }
    set nets [dict keys $nets]
    set spans {}
    for {set start 0} {$start < [llength $nets]} {incr start $group_size} {
        set span oxide_span_[expr {$start / $group_size}]
        set members [lrange $nets $start [expr {$start + $group_size - 1}]]
        while {[llength $members] < $group_size} {
            lappend members [lindex $members 0]
        }
        lappend netlist "n$span [wrap [concat $members [list ${span}_high ${span}_low oxide_net_span]]]"
        lappend saves v(${span}_high) v(${span}_low)
        lappend spans $span
    }
    for {set start 0} {$start < [llength $saves]} {incr start 8} {
        lappend netlist ".save [join [lrange $saves $start [expr {$start + 7}]]]"
    }
    set netlist [linsert $netlist 1 "* $count device pairs in [llength $groups] groups, [llength $nets] nets in\
        [llength $spans] spans"]

    # per group of each transient plot: the peak, its time and the pair that set it
    set control [list "* generated by scripts/oxide.tcl from $deck" .control]
    lappend control "set numdgt = 10" "set oxide_file = oxide_{\$curplot}.txt" \
        "echo \"oxide \$curplot\" > \$oxide_file"
    foreach group $groups {
        lappend control \
            "let oxide_wave = v(${group}_peak) - $output_offset" \
            "let oxide_peak = vecmax(oxide_wave)" \
            "let oxide_at = oxide_wave ge oxide_peak" \
            "let oxide_time = vecmax(oxide_at * time)" \
            "let oxide_index = (vecmax(oxide_at * v(${group}_index)) - $output_offset) / $index_step" \
            "echo \"group n$group\" >> \$oxide_file" \
            "print oxide_peak oxide_time oxide_index >> \$oxide_file"
    }
    set first [lindex $spans 0]
    lappend control "let oxide_high = v(${first}_high)" "let oxide_low = v(${first}_low)"
    foreach span [lrange $spans 1 end] {
        lappend control \
            "let oxide_high = (oxide_high + v(${span}_high) + abs(oxide_high - v(${span}_high))) / 2" \
            "let oxide_low = (oxide_low + v(${span}_low) - abs(oxide_low - v(${span}_low))) / 2"
    }
    lappend control \
        "let oxide_spread = vecmax(oxide_high - oxide_low)" \
        "let oxide_time = vecmax(((oxide_high - oxide_low) ge oxide_spread) * time)" \
        "echo \"spread\" >> \$oxide_file" \
        "print oxide_spread oxide_time >> \$oxide_file" \
        "echo \"end\" >> \$oxide_file" \
        .endc

    write_lines $prefix.spice $netlist
    write_lines $prefix.control $control
    return [list [llength $devices] $count [llength $groups]]
}

# report

# one file of the measure's control lines: plot name, group -> {peak time index}, spread {peak time}
proc read_peaks {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {![regexp {^oxide (\S+)$} [lindex $lines 0] -> plot]} {
        error "$path: no plot name on its first line"
    }
    if {[lindex $lines end] ne "end"} {
        error "$path: cut short"
    }
    set groups {}
    set spread {}
    set index 1
    while {$index < [llength $lines] - 1} {
        set head [lindex $lines $index]
        if {[regexp {^group (\S+)$} $head -> group]} {
            set names {oxide_peak oxide_time oxide_index}
        } elseif {$head eq "spread"} {
            set names {oxide_spread oxide_time}
        } else {
            error "$path: cannot read: $head"
        }
        set values {}
        foreach name $names {
            incr index
            set line [lindex $lines $index]
            if {![regexp "^$name = (\\S+)\$" $line -> value] || ![string is double -strict $value]} {
                error "$path: cannot read $name: $line"
            }
            lappend values $value
        }
        if {$head eq "spread"} {
            set spread $values
        } elseif {[dict exists $groups $group]} {
            error "$path: $group given twice"
        } else {
            dict set groups $group $values
        }
        incr index
    }
    if {![llength $spread]} {
        error "$path: no spread"
    }
    return [list $plot $groups $spread]
}

# the worst pair of each kind in one plot: kind -> {peak time device label first second}, checked
# against the devices: every pair measured once in a group of its kind, and a result for each group
proc worst_pairs {devices measures groups} {
    global group_size
    set kinds [oxide_pairs $devices]
    set measured {}
    set worst {}
    foreach measure $measures {
        lassign $measure name model nets
        if {$model ne "oxide_pair_group"} continue
        if {![regexp {^noxide_(.+)_\d+$} $name -> kind] || ![dict exists $kinds $kind]} {
            error "$name measures no kind of this bench"
        }
        if {[llength $nets] != 2 * $group_size + 2} {
            error "$name has [llength $nets] nodes"
        }
        if {![dict exists $groups $name]} {
            error "no result for $name"
        }
        set pairs {}
        foreach first [lrange $nets 0 [expr {$group_size - 1}]] second [lrange $nets $group_size end-2] {
            lappend pairs [list $first $second]
        }
        foreach pair $pairs {
            lassign $pair first second
            if {$first eq $second} continue
            set key [pair_key $first $second]
            if {![dict exists $kinds $kind $key]} {
                error "$name measures $first and $second, which no device of kind $kind joins"
            }
            if {[dict exists $measured $kind $key]} {
                error "$first and $second measured twice"
            }
            dict set measured $kind $key 1
        }
        lassign [dict get $groups $name] peak time index
        set position [expr {round($index)}]
        if {abs($index - $position) > 0.01 || $position < 0 || $position >= $group_size} {
            error "$name: index $index of no pair"
        }
        lassign [lindex $pairs $position] first second
        if {$first eq $second} {
            error "$name: index $position is an unused input"
        }
        if {![dict exists $worst $kind] || $peak > [lindex [dict get $worst $kind] 0]} {
            dict set worst $kind [list $peak $time {*}[dict get $kinds $kind [pair_key $first $second]]]
        }
    }
    dict for {kind pairs} $kinds {
        foreach key [dict keys $pairs] {
            if {![dict exists $measured $kind $key]} {
                lassign [lindex [dict get $pairs $key] 2 0] device label
                error "$device: [join [dict get $::terminal_names $label] { to }] is not measured"
            }
        }
    }
    foreach group [dict keys $groups] {
        if {![llength [lsearch -all -index 0 $measures $group]]} {
            error "a result for $group, which the bench does not have"
        }
    }
    return $worst
}

proc figure {name value} {
    return "$name = [format %.10g $value]"
}

# the figures of a run: the worst device of each kind in the last plot, the change from the first
# plot where there are two or more, and the spread
proc oxide_report {devices measures results} {
    set plots {}
    foreach result $results {
        lassign $result plot groups spread
        lappend plots [list [worst_pairs $devices $measures $groups] $spread]
    }
    lassign [lindex $plots end] worst spread
    set lines {}
    set overall {}
    foreach kind [lsort [dict keys $worst]] {
        lassign [dict get $worst $kind] peak time first second roles
        lappend lines [figure oxide_${kind}_v $peak]
        lappend lines "worst $kind: [roles_text $roles] ($first to $second),\
            [format %.4f $peak] V at [format %.3f [expr {$time * 1e9}]] ns"
        if {![llength $overall] || $peak > [lindex $overall 0]} {
            set overall [list $peak $time $kind]
        }
    }
    lappend lines [figure oxide_peak_v [lindex $overall 0]]
    lappend lines [figure oxide_peak_ns [expr {[lindex $overall 1] * 1e9}]]
    lappend lines [figure oxide_spread_v [lindex $spread 0]]
    if {[llength $plots] > 1} {
        set shift 0
        set first [lindex $plots 0 0]
        dict for {kind values} $worst {
            set change [expr {abs([lindex $values 0] - [lindex [dict get $first $kind] 0])}]
            if {$change > $shift} { set shift $change }
        }
        lappend lines [figure oxide_step_shift_mv [expr {$shift * 1000}]]
    }
    return $lines
}

# the plots of a run folder in the order they were made
proc run_results {folder} {
    set files {}
    foreach path [glob -nocomplain -directory $folder oxide_*.txt] {
        if {![regexp {oxide_[a-z]+(\d+)\.txt$} $path -> number]} {
            error "$path: not a plot of the measure"
        }
        lappend files [list $number $path]
    }
    if {![llength $files]} {
        error "no oxide_*.txt in $folder"
    }
    set results {}
    foreach file [lsort -integer -index 0 $files] {
        lappend results [read_peaks [lindex $file 1]]
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set command [lindex $argv 0]
    if {[catch {
        switch -- $command {
            measure {
                if {[llength $argv] != 3} {
                    error "usage: oxide.tcl measure DECK OUT_PREFIX"
                }
                if {![info exists env(PDK_ROOT)]} {
                    error "PDK_ROOT is not set"
                }
                # the extraction comes after the leaves; a bench that needs it and finds it missing
                # fails on the subckt it lacks
                set libraries [concat [lsort [glob build/xschem/*.spice]] [file join $env(PDK_ROOT) $kit_cells]]
                if {[file exists $extraction]} {
                    lappend libraries $extraction
                }
                lassign [oxide_measure [lindex $argv 1] $libraries [lindex $argv 2]] devices pairs groups
                puts stderr "oxide: [lindex $argv 1]: $devices devices, $pairs pairs in $groups groups"
            }
            report {
                set folder [lindex $argv 1]
                if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {
                    set folder $env(SIGNOFF_DIR)
                }
                if {$folder eq "" || [llength $argv] > 2} {
                    error "usage: oxide.tcl report RUN_FOLDER, or SIGNOFF_DIR set"
                }
                lassign [oxide_devices [file join $folder run.sp] {}] devices passive measures
                puts [join [oxide_report $devices $measures [run_results $folder]] \n]
            }
            default {
                error "usage: oxide.tcl measure DECK OUT_PREFIX | report [RUN_FOLDER]"
            }
        }
    } message]} {
        fail $message
    }
}
