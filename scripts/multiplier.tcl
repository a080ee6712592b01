# ngspice can drop m= on a subcircuit instance without a word, and copies made with m share one
# mismatch draw, so no instance of a subcircuit of the project may carry one

# subcircuits of the project: the xschem leaves and the levels typed out above them
proc project_cells {root} {
    set cells {}
    foreach path [glob -nocomplain -directory [file join $root xschem] *.sch] {
        lappend cells [string tolower [file rootname [file tail $path]]]
    }
    foreach path [glob -nocomplain -directory [file join $root spice] *.spice] {
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                lappend cells [string tolower $name]
            }
        }
        close $handle
    }
    if {![llength $cells]} {
        error "no subcircuit of the project under $root"
    }
    return [lsort -unique $cells]
}

# Instances of the given cells that carry m=, one "line: instance" each. Continuation lines are
# joined first, and each instance line is read as name, nodes, subcircuit, then parameters.
proc multiplied_instances {text cells} {
    set joined {}
    set number 0
    set first 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $joined]} {
            lset joined end 1 "[lindex $joined end 1] $rest"
        } else {
            lappend joined [list $number $line]
        }
    }

    set found {}
    foreach entry $joined {
        lassign $entry number line
        set line [string trim $line]
        if {![string match -nocase x* $line]} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        set tokens [regexp -all -inline {\S+} $line]
        set cell ""
        set parameters {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} {
                lappend parameters [string tolower [lindex [split $token =] 0]]
            } elseif {![llength $parameters] && [string tolower $token] ne "params:"} {
                set cell [string tolower $token]
            }
        }
        if {$cell in $cells && "m" in $parameters} {
            lappend found "$number: [lindex $tokens 0]"
        }
    }
    return $found
}
