#!/usr/bin/env tclsh

# usage: tclsh scripts/electrical_table.tcl RUN_LABEL DATASHEET README

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] != 3} {
    fail "usage: electrical_table.tcl RUN_LABEL DATASHEET README"
}
lassign $argv label out readme
set root [file dirname [file dirname [file normalize [info script]]]]

# rows of a configuration and of the files it includes, in their order
proc rows {path} {
    global root
    set text [read_file [file join $root $path]]
    set found {}
    if {[regexp -line {^include = "(.*)"$} $text -> included]} {
        set found [rows $included]
    }
    foreach block [lrange [regexp -all -inline -indices -line {^\[\[spec\]\]$} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(?:\n\[|$)} $rest -> body
        set row [dict create min "" max "" stretch 0 about "" unit ""]
        foreach line [split $body \n] {
            if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
                set value [string trim $value]
                if {[string index $value 0] eq "\""} {
                    set value [string range $value 1 end-1]
                }
                dict set row $key $value
            }
        }
        if {![dict exists $row name]} {
            fail "a row without a name in $path"
        }
        lappend found $row
    }
    return $found
}

# The code each row reads at: pre-trim rows sweep the codes, post-trim rows use the code that the
# trim found at 25 C and 1.7 V, and the whole-macro and column benches use the nominal code.
set trim_state {
    trim_window pre-trim trim_holes pre-trim trim_code_nominal pre-trim
    post_trim_ends post-trim trim_margin post-trim retention_long post-trim retention_settled post-trim
    function_typical nominal function nominal read_access nominal read_access_extracted nominal
    supply_current nominal post_trim_mismatch nominal code_settle nominal model_access nominal
    late_inputs_and_sleep nominal late_inputs_and_sleep_cells nominal oxide_peak nominal oxide_step nominal
    oxide_peak_macro nominal unselected_wordlines nominal retention_1v2 nominal retention_1v2_settled nominal
}

# The netlist each row simulates: the whole-macro benches and read_access take the drawn array as
# extracted with the periphery as schematics; the model row compares the model with a schematic read.
set sources {
    function_typical extracted function extracted array_standby extracted supply_current extracted
    read_access extracted read_access_extracted extracted unselected_wordlines extracted
    oxide_peak_macro extracted standby_settled extracted standby_cells_kept extracted standby_typical extracted
    standby_latches extracted standby_gmin extracted standby_sleep extracted standby_sleep_typical extracted
    standby_column extracted
    model_access model controller_bench logic controller_reset logic
    controller_setup flow controller_hold flow controller_routing flow
}
set source_names {
    extracted "extracted array" model "model and schematic" logic "RTL in Icarus" flow "routed layout"
    schematic "schematic"
}

set corners {tt ss ff fs sf}
set pending [read_file [file join $root signoff pending]]

set lines {}
lappend lines "<!-- written by scripts/electrical_table.tcl from the sign-off runs of $label; do not edit -->"
lappend lines "| Row | Limit | tt | ss | ff | fs | sf | Unit | Source | Code | State |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
set results {}
lappend results "<!-- written by scripts/electrical_table.tcl from the sign-off runs of $label; do not edit -->"
lappend results "| Row | Limit | Worst | Corner | Source | State |"
lappend results "|---|---|---|---|---|---|"
foreach config {puca puca_array} {
    set values [read_file [file join $root build signoff $config spec values.csv]]
    set figures {}
    foreach line [lrange [split [string trim $values] \n] 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != 5} {
            fail "$config values.csv: unparsed line '$line'"
        }
        lassign $cells name where value unit
        set corner [lindex [split $where] 0]
        if {$corner ni $corners || ![string is double -strict $value]} {
            fail "$config values.csv: unparsed line '$line'"
        }
        dict lappend figures $name $corner $value
    }

    foreach row [rows signoff/$config.toml] {
        set name [dict get $row name]
        set min [dict get $row min]
        set max [dict get $row max]
        if {$min ne "" && $max ne ""} {
            set limit [expr {$min == $max ? "exactly $min" : "$min to $max"}]
        } elseif {$min ne ""} {
            set limit "at least $min"
        } else {
            set limit "at most $max"
        }

        # worst at each corner, by the row's own direction
        set worst {}
        set count {}
        if {[dict exists $figures $name]} {
            foreach {corner value} [dict get $figures $name] {
                dict incr count $corner
                if {![dict exists $worst $corner]} {
                    dict set worst $corner $value
                } elseif {$min ne "" && $max eq ""} {
                    dict set worst $corner [expr {min([dict get $worst $corner], $value)}]
                } else {
                    dict set worst $corner [expr {max([dict get $worst $corner], $value)}]
                }
            }
        }
        set cells {}
        set missed 0
        set overall ""
        set overall_badness ""
        set overall_corner "-"
        set corner_values {}
        foreach corner $corners {
            if {![dict exists $worst $corner]} {
                lappend cells "-"
                continue
            }
            set value [dict get $worst $corner]
            # a row bounded on both sides is worst farthest from the middle of its band
            if {$min ne "" && $max ne ""} {
                set badness [expr {abs($value - ($min + $max) / 2.0)}]
            } elseif {$min ne ""} {
                set badness [expr {-$value}]
            } else {
                set badness $value
            }
            if {$overall eq "" || $badness > $overall_badness} {
                set overall $value
                set overall_badness $badness
                set overall_corner $corner
            }
            lappend corner_values $value
            if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
                set missed 1
            }
            set text [format %.4g $value]
            if {[dict get $count $corner] > 1} {
                append text " (worst of [dict get $count $corner])"
            }
            lappend cells $text
        }

        if {![dict size $worst]} {
            set state "not measured"
        } elseif {$missed} {
            set state "missed"
        } else {
            set state "met"
        }
        if {[regexp -line "^$config:spec:$name\\s" $pending]} {
            set state [expr {$state eq "met" ? "within the limit here, pending" : "$state, pending"}]
        }
        if {[dict get $row stretch] eq "true"} {
            append state " (stretch)"
        }
        set source [expr {[dict exists $sources $name] ? [dict get $sources $name] : "schematic"}]
        set code [expr {[dict exists $trim_state $name] ? [dict get $trim_state $name] : "-"}]
        lappend lines "| $name: [dict get $row about] | $limit | [join $cells { | }] | [dict get $row unit] | [dict get $source_names $source] | $code | $state |"
        if {[llength $corner_values] > 1 && [llength [lsort -unique -real $corner_values]] == 1} {
            set overall_corner "every corner"
        }
        set shown [expr {$overall eq "" ? "-" : "[format %.4g $overall] [dict get $row unit]"}]
        lappend results "| $name | $limit [dict get $row unit] | $shown | $overall_corner | [dict get $source_names $source] | $state |"
    }
}

set row_count [expr {[llength $lines] - 3}]

# the model bench's block figures and its comparison, at each corner
set model_rows {
    transistor_access_ns "Read access, one transistor read of the critical column" ns
    model_access_ns "Read access of the model" ns
    access_error "Model against transistors" %
    model_standby_na "Array standby current of the model (256 cells)" nA
    model_sleep_na "Sleep current of the model, VDD + VDDA + VNEG" nA
    t_clk_rwl_ns "CLK to far read wordline at VDD/2" ns
    t_write_ns "Write wordline to the cell flipped" ns
    read_fresh_ua "Read-stack current, a freshly written 1" uA
    read_settled_ua "Read-stack current, a 1 at VDDA" uA
    rbl_cap_ff "Read bitline capacitance" fF
    rbl_droop_na "Leakage on the bitline of a 0, 15 ones beside it" nA
    rwl_step_mv "Step of the bitline of a 0 as its wordline opens" mV
    latch_set_mv "Latch band, VREF - RBL for a 1" mV
    latch_reset_mv "Latch band, RBL - VREF for a 0" mV
    latch_floor_v "Latch input floor" V
    latch_a_ns "Latch delay at 1 V of overdrive" ns
    latch_b_ns "Latch delay per e-fold of overdrive" ns
    tau_code_ns "VREF time constant after a CODE step" ns
    tau_wake_ns "VREF time constant after wake" ns
    string_ua "Reference string current" uA
    cell_leakage_pa "Cell leakage in sleep bias" pA
    sleep_vdd_na "Sleep current of VDD, from one of each periphery block" nA
    sleep_vneg_na "Sleep current of VNEG, from one wordline driver" nA
}
set model_figures {}
foreach corner $corners {
    set text [read_file [file join $root build signoff puca spec model $corner command.log]]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set model_figures $corner $name $value
    }
}
lappend lines ""
lappend lines "| Model figure | tt | ss | ff | fs | sf | Unit |"
lappend lines "|---|---|---|---|---|---|---|"
foreach {name about unit} $model_rows {
    set cells {}
    foreach corner $corners {
        if {![dict exists $model_figures $corner $name] || ![string is double -strict [dict get $model_figures $corner $name]]} {
            fail "no $name in the model run at $corner"
        }
        lappend cells [format %.4g [dict get $model_figures $corner $name]]
    }
    lappend lines "| $about | [join $cells { | }] | $unit |"
}

# the text between a pair of markers of a file, replaced
proc replace_between {path name lines} {
    set text [read_file $path]
    set begin "<!-- begin $name -->"
    set end "<!-- end $name -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "no $name markers in $path"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $lines \n]\n[string range $text $last end]"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
replace_between $out "electrical table" $lines
replace_between $readme "results table" $results
puts "electrical_table: $row_count rows and the model's figures written to $out, the results table to $readme"
