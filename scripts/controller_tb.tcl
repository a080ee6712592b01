#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set out [lindex $argv 0]
} else {
    puts stderr "usage: controller_tb.tcl folder (or SIGNOFF_DIR set)"
    exit 2
}
file mkdir $out
set out [file normalize $out]

foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "controller_tb: $tool not found"
        exit 1
    }
}

source [file join $root scripts common.tcl]
set timing [read_timing]
foreach name {tclk tsae tcode twake} {
    set $name [timing $timing $name]
}
set clock_ns $tclk
set strobe_ns $tsae
# the small offset keeps a whole number of cycles from rounding up
set code_wait [expr {int(ceil($tcode / $tclk - 1e-6))}]
set wake_wait [expr {int(ceil($twake / $tclk - 1e-6))}]

proc read_case {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    set case [dict create parameters "" holes 0 reset_after 0 code_wait "" strobe_ns "" expect {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set rest [lrange $words 1 end]
        switch -- [lindex $words 0] {
            parameters {
                if {[llength $rest] != 1} {
                    error "bad parameter file in $path: $line"
                }
                dict set case parameters [lindex $rest 0]
            }
            strobe_ns {
                if {![string is double -strict $rest] || $rest <= 0} {
                    error "bad strobe in $path: $line"
                }
                dict set case strobe_ns $rest
            }
            code_wait {
                if {![string is integer -strict $rest] || $rest < 1} {
                    error "bad code wait in $path: $line"
                }
                dict set case code_wait $rest
            }
            reset_after {
                if {![string is integer -strict $rest] || $rest < 1} {
                    error "bad reset time in $path: $line"
                }
                dict set case reset_after $rest
            }
            hole_codes {
                set mask 0
                foreach code $rest {
                    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
                        error "bad hole code in $path: $line"
                    }
                    set mask [expr {$mask | (1 << $code)}]
                }
                dict set case holes $mask
            }
            expect {
                lassign $rest field value
                if {[llength $rest] != 2
                        || $field ni {first last trim empty holes violations}
                        || !([string is integer -strict $value]
                             || ($field eq "violations" && $value eq "positive"))} {
                    error "bad expectation in $path: $line"
                }
                dict set case expect $field $value
            }
            default {
                error "unknown line in $path: $line"
            }
        }
    }
    if {![dict size [dict get $case expect]]} {
        error "no expectation in $path"
    }
    return $case
}

# typical parameters with the case's own lines in place
proc corner_file {overrides} {
    global root
    set handle [open [file join $root model tt puca_corner.svh]]
    set base [split [read $handle] \n]
    close $handle
    if {$overrides eq ""} {
        return [join $base \n]
    }

    set handle [open [file join $root $overrides]]
    set lines [split [read $handle] \n]
    close $handle

    set function {}
    foreach line $lines {
        if {[llength $function]} {
            if {[lindex $function end] ne "endfunction"} {
                lappend function $line
            } elseif {[string trim $line] ne ""} {
                error "line after the function in $overrides: $line"
            }
            continue
        }
        if {[string trim $line] eq "" || [string match //* [string trim $line]]} {
            continue
        }
        if {[string match "function automatic real vref_fraction*" $line]} {
            lappend function $line
            continue
        }
        if {![regexp {^localparam\s+real\s+(\w+)\s*=\s*[^;]+;$} $line -> name]} {
            error "unreadable line in $overrides: $line"
        }
        set index [lsearch -regexp $base "^localparam\\s+\\S+\\s+$name\\s*="]
        if {$index < 0} {
            error "$name of $overrides is no parameter of the model"
        }
        lset base $index $line
    }

    if {[llength $function]} {
        if {[lindex $function end] ne "endfunction"} {
            error "unfinished function in $overrides"
        }
        set first [lsearch -glob $base "function automatic real vref_fraction*"]
        set last [lsearch -exact -start [expr {max($first, 0)}] $base endfunction]
        if {$first < 0 || $last < 0} {
            error "no vref_fraction function in the typical parameters"
        }
        set base [lreplace $base $first $last {*}$function]
    }
    return [join $base \n]
}

proc run_case {name case} {
    global root out clock_ns strobe_ns code_wait wake_wait

    set folder [file join $out controller_$name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder puca_corner.svh] w]
    puts $handle [corner_file [dict get $case parameters]]
    close $handle

    set strobe [dict get $case strobe_ns]
    if {$strobe eq ""} {
        set strobe $strobe_ns
    }
    set wait [dict get $case code_wait]
    if {$wait eq ""} {
        set wait $code_wait
    }

    # compile
    set compile [list iverilog -g2012 -o [file join $folder sim.vvp] -I $folder \
        -Pcontroller_tb.CODE_WAIT=$wait -Pcontroller_tb.WAKE_WAIT=$wake_wait \
        -Pcontroller_tb.CLK_PERIOD=$clock_ns -Pcontroller_tb.SAE_DELAY=$strobe \
        [file join $root tests controller_tb.sv] [file join $root rtl puca_trim.sv] \
        [file join $root model puca.sv]]
    if {[catch {exec {*}$compile >& [file join $folder compile.log]}]} {
        error "compile failed, see [file join $folder compile.log]"
    }

    # simulate
    set log [file join $folder sim.log]
    set run [list timeout 60 vvp -n [file join $folder sim.vvp] \
        +holes=[format %x [dict get $case holes]] +reset_after=[dict get $case reset_after]]
    if {[catch {exec {*}$run >& $log}]} {
        error "simulation failed or timed out, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle

    set pattern {^result first (\d+) last (\d+) trim (\d+) empty (\d) holes (\d+) violations (\d+) reads (\d+)$}
    if {![regexp -line $pattern $text -> first last trim empty holes violations reads]} {
        error "no result line in $log"
    }
    if {![regexp -line {^check failures (\d+) unknown (\d+)$} $text -> failures unknown]} {
        error "no check line in $log"
    }
    set found [dict create first $first last $last trim $trim empty $empty holes $holes \
        violations $violations]

    set problems [regexp -all -line -inline {^FAIL .*$} $text]
    dict for {field wanted} [dict get $case expect] {
        set got [dict get $found $field]
        if {$wanted eq "positive" ? $got <= 0 : $got != $wanted} {
            lappend problems "FAIL $field $got, expected $wanted"
            incr failures
        }
    }
    return [list $found $reads $failures $unknown $problems]
}

set cases [lsort [glob -nocomplain -directory [file join $root tests cases] controller_*.txt]]
if {![llength $cases]} {
    puts stderr "controller_tb: no cases"
    exit 1
}

set total_failures 0
set total_unknown 0
set broken 0
foreach path $cases {
    set name [string range [file rootname [file tail $path]] 11 end]
    if {[catch {run_case $name [read_case $path]} result]} {
        puts "case $name: $result"
        incr total_failures
        incr broken
        continue
    }
    lassign $result found reads failures unknown problems
    foreach problem $problems {
        puts "case $name: $problem"
    }
    dict with found {
        puts [format "case %s: first %d, last %d, trim %d, empty %d, holes %d, %d violations,\
            %d reads, %d failed checks, %d unknown output bits" $name $first $last $trim $empty \
            $holes $violations $reads $failures $unknown]
    }
    incr total_failures $failures
    incr total_unknown $unknown
}

puts "failures = $total_failures"
puts "unknown_outputs = $total_unknown"
if {$broken} {
    exit 1
}
