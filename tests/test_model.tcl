#!/usr/bin/env tclsh
# The read testbench of the model runs on the test parameters of model_window.svh and on the variants in
# tests/cases/model_*.svh. The known case gives its access times, worked out by hand from the
# model's equations, on "// expect" lines. In sleep the model gives each pin the current of its
# parameter and their sum. A parameter file that is garbled, short of a parameter
# or missing must stop the compile.

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
set root [file dirname $here]
set cases [file join $here cases]
set placeholder [file join $cases model_window.svh]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file delete -force $work
file mkdir $work

# one compile per parameter file, which the testbench finds by its include name
proc build {name parameters} {
    global root work
    set folder [file join $work $name]
    file mkdir $folder
    if {$parameters ne ""} {
        file copy -force $parameters [file join $folder puca_corner.svh]
    }
    set image [file join $folder tb.vvp]
    set status [catch {
        exec iverilog -g2012 -I $folder -o $image \
            [file join $root model puca.sv] [file join $root model puca_read_tb.sv] 2>@1
    } message]
    return [list $status $message $image]
}

proc simulate {image args} {
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        error "vvp failed: [lindex [split $output \n] 0]"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unparsed figure: $line"
            }
            dict set figures $name $value
        }
    }
    foreach name {standby_current sleep_vdd_current sleep_vneg_current sleep_current errors violations} {
        if {![dict exists $figures $name]} {
            error "no $name in the output"
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no $name in the output"
    }
    return [dict get $figures $name]
}

proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc within {value wanted tolerance} {
    return [expr {abs($value - $wanted) <= $tolerance * abs($wanted)}]
}

# a rejection counts only when the placeholder file compiles with the same sources and tools
proc rejected {name parameters} {
    global passed placeholder_built
    lassign [build $name $parameters] status message
    if {!$placeholder_built} {
        check $name "the placeholder parameters do not compile either"
    } elseif {$status} {
        puts "PASS $name: compile stopped ([lindex [split $message \n] 0])"
        incr passed
    } else {
        check $name "compiled"
    }
}

# runs of the placeholder parameters
lassign [build placeholder $placeholder] status message image
set placeholder_built [expr {!$status}]
if {$status} {
    check placeholder "compile failed: [lindex [split $message \n] 0]"
} else {
    set problem ""
    if {[catch {
        set figures [simulate $image]
        set one [figure $figures access_one]
        set zero [figure $figures access_zero]
        set slower [figure $figures access_time]
        if {[figure $figures errors] != 0} {
            append problem "errors [figure $figures errors]; "
        }
        if {[figure $figures violations] != 0} {
            append problem "violations [figure $figures violations]; "
        }
        if {$one <= 0 || $zero <= 0 || $slower != max($one, $zero)} {
            append problem "access $one and $zero, access_time $slower; "
        }
        set parameters [contents $placeholder]
        foreach {name figure} {I_ARRAY_NA standby_current I_SLEEP_VDD_NA sleep_vdd_current I_SLEEP_VNEG_NA sleep_vneg_current} {
            if {![regexp -line "^localparam real $name = (\\S+);\$" $parameters -> wanted]} {
                append problem "no $name in the placeholder file; "
            } elseif {![within [figure $figures $figure] $wanted 1e-6]} {
                append problem "$figure [figure $figures $figure], expected $wanted; "
            } else {
                set pin($name) $wanted
            }
        }
        if {[array size pin] == 3} {
            set sum [expr {$pin(I_ARRAY_NA) + $pin(I_SLEEP_VDD_NA) + $pin(I_SLEEP_VNEG_NA)}]
            if {![within [figure $figures sleep_current] $sum 1e-6]} {
                append problem "sleep_current [figure $figures sleep_current], expected $sum; "
            }
        }
    } message]} {
        set problem $message
    }
    check placeholder [string trimright $problem {; }]

    foreach {name arguments} {early_strobe +tsae=1 code_low +code=0 code_high +code=31} {
        if {[catch {simulate $image $arguments} figures]} {
            check $name $figures
        } elseif {[figure $figures errors] == 0} {
            check $name "no errors with $arguments"
        } elseif {$name eq "early_strobe" && [dict exists $figures access_one]} {
            check $name "access_one printed with no rising Q0"
        } else {
            check $name ""
        }
    }
}

# known answer
set known [file join $cases model_known.svh]
lassign [build known $known] status message image
if {$status} {
    check known_answer "compile failed: [lindex [split $message \n] 0]"
} else {
    set problem ""
    if {[catch {
        set figures [simulate $image]
        set text [contents $known]
        set expected [regexp -all -inline -line {^// expect (\w+) (\S+)$} $text]
        if {[llength $expected] != 6} {
            error "expected two expect lines in model_known.svh"
        }
        foreach {line name wanted} $expected {
            set got [figure $figures $name]
            if {![within $got $wanted 0.01]} {
                append problem "$name $got, expected $wanted; "
            }
        }
        if {[figure $figures errors] != 0} {
            append problem "errors [figure $figures errors]; "
        }
    } message]} {
        set problem $message
    }
    check known_answer [string trimright $problem {; }]
}

# a difference inside the set band keeps Q, so the 1 is read as the 0 before it
lassign [build band [file join $cases model_band.svh]] status message image
if {$status} {
    check band "compile failed: [lindex [split $message \n] 0]"
} elseif {[catch {simulate $image} figures]} {
    check band $figures
} elseif {[figure $figures errors] == 0 || [dict exists $figures access_one]} {
    check band "errors [figure $figures errors], access_one printed: [dict exists $figures access_one]"
} else {
    check band ""
}

# parameter files that must not compile
rejected garbled_parameters [file join $cases model_garbled.svh]
rejected missing_parameter [file join $cases model_missing_parameter.svh]
rejected missing_file ""

file delete -force $work
finish
