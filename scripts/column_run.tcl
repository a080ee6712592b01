set here [file dirname [file normalize [info script]]]
source [file join $here column.tcl]
source [file join $here trim_window.tcl]
source [file join $here multiplier.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set workdir $env(SIGNOFF_DIR)
set root [pwd]
set cells [project_cells $project_root]

# the corner's own supply and temperature, for the modes that run there
foreach name {SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        fail "$name is not set"
    }
}
set corner_vdd $env(SIGNOFF_VDD)
set corner_temp $env(SIGNOFF_TEMP)

cd $workdir
set handle [open [file join $workdir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
close $handle

proc write_deck {name text} {
    global workdir cells
    set multiplied [multiplied_instances $text $cells]
    if {[llength $multiplied]} {
        fail "$name.spice: m= on a subcircuit of the project at line [join $multiplied {, }]"
    }
    set handle [open [file join $workdir $name.spice] w]
    puts $handle $text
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
    set text [read_file $log]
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
