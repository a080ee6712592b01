#!/usr/bin/env tclsh

# usage: tclsh scripts/plots.tcl RUN SWEEP OUT
# The datasheet's curves from a sign-off run of signoff/puca.toml (RUN, its build folder) and the
# trim-sweep record (SWEEP): each is drawn as SVG and turned into PNG by ImageMagick.

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] != 3} {
    fail "usage: plots.tcl RUN SWEEP OUT"
}
lassign $argv run sweep out
if {[auto_execok magick] eq ""} {
    fail "magick (ImageMagick) not found"
}
foreach path [list [file join $run spec values.csv] $sweep] {
    if {![file exists $path]} {
        fail "no $path"
    }
}

# figures printed by a command bench, from its run log
proc printed {folder} {
    set path [file join $folder command.log]
    if {![file exists $path]} {
        fail "no $path"
    }
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [read_file $path]] {
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name where} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "no number for $name in $where"
    }
    return [dict get $figures $name]
}

set corners {tt ss ff fs sf}
set colours {tt #000000 ss #1f5fbf ff #c0392b fs #27864a sf #8e44ad}

# chart frame: pixel size, plot area and the mapping of data to pixels
set width 640
set height 400
set left 70
set right 20
set top 40
set bottom 60
proc x_pixel {value} {
    global x_low x_high left right width
    return [format %.1f [expr {$left + double($value - $x_low) / ($x_high - $x_low) * ($width - $left - $right)}]]
}
proc y_pixel {value} {
    global y_low y_high top bottom height y_log
    if {$y_log} {
        set value [expr {log10($value)}]
        set low [expr {log10($y_low)}]
        set high [expr {log10($y_high)}]
    } else {
        set low $y_low
        set high $y_high
    }
    return [format %.1f [expr {$height - $bottom - double($value - $low) / ($high - $low) * ($height - $top - $bottom)}]]
}
proc escape {text} {
    return [string map {& &amp; < &lt; > &gt;} $text]
}

# Axes with ticks and labels. ImageMagick's own SVG renderer draws every line, path and polyline
# black and one pixel wide, so lines are drawn as filled rectangles and polygons.
proc bar {x1 y1 x2 y2 colour} {
    set x [expr {min($x1, $x2)}]
    set y [expr {min($y1, $y2)}]
    return "<rect x=\"$x\" y=\"$y\" width=\"[expr {max(abs($x2 - $x1), 1)}]\" height=\"[expr {max(abs($y2 - $y1), 1)}]\" fill=\"$colour\"/>"
}

proc frame {title x_label y_label x_ticks y_ticks} {
    global width height left right top bottom
    set items [list "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"]
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 [expr {$height - $bottom}]
    set y1 $top
    foreach {value label} $x_ticks {
        set x [x_pixel $value]
        lappend items [bar $x $y1 [expr {$x + 1}] $y0 #dddddd]
        lappend items [bar $x $y0 [expr {$x + 1}] [expr {$y0 + 5}] #000000]
        lappend items "<text x=\"$x\" y=\"[expr {$y0 + 20}]\" font-family=\"DejaVu Sans\" font-size=\"12\" text-anchor=\"middle\">[escape $label]</text>"
    }
    foreach {value label} $y_ticks {
        set y [y_pixel $value]
        lappend items [bar $x0 $y $x1 [expr {$y + 1}] #dddddd]
        lappend items [bar [expr {$x0 - 5}] $y $x0 [expr {$y + 1}] #000000]
        lappend items "<text x=\"[expr {$x0 - 8}]\" y=\"[expr {$y + 4}]\" font-family=\"DejaVu Sans\" font-size=\"12\" text-anchor=\"end\">[escape $label]</text>"
    }
    foreach {a b c d} [list $x0 $y1 $x1 [expr {$y1 + 1}] $x0 $y0 $x1 [expr {$y0 + 1}] $x0 $y1 [expr {$x0 + 1}] $y0 $x1 $y1 [expr {$x1 + 1}] $y0] {
        lappend items [bar $a $b $c $d #000000]
    }
    lappend items "<text x=\"[expr {($x0 + $x1) / 2}]\" y=\"22\" font-family=\"DejaVu Sans\" font-size=\"14\" text-anchor=\"middle\">[escape $title]</text>"
    lappend items "<text x=\"[expr {($x0 + $x1) / 2}]\" y=\"[expr {$height - 15}]\" font-family=\"DejaVu Sans\" font-size=\"12\" text-anchor=\"middle\">[escape $x_label]</text>"
    lappend items "<text x=\"16\" y=\"[expr {($y0 + $y1) / 2}]\" font-family=\"DejaVu Sans\" font-size=\"12\" text-anchor=\"middle\" transform=\"rotate(-90 16 [expr {($y0 + $y1) / 2}])\">[escape $y_label]</text>"
    return $items
}

# a line of data as a filled polygon of the given thickness in pixels
proc segment {x1 y1 x2 y2 colour {thickness 2}} {
    set ax [x_pixel $x1]
    set ay [y_pixel $y1]
    set bx [x_pixel $x2]
    set by [y_pixel $y2]
    set length [expr {max(hypot($bx - $ax, $by - $ay), 1e-6)}]
    set nx [expr {-($by - $ay) / $length * $thickness / 2.0}]
    set ny [expr {($bx - $ax) / $length * $thickness / 2.0}]
    set points [format "%.1f,%.1f %.1f,%.1f %.1f,%.1f %.1f,%.1f" [expr {$ax + $nx}] [expr {$ay + $ny}] \
        [expr {$bx + $nx}] [expr {$by + $ny}] [expr {$bx - $nx}] [expr {$by - $ny}] [expr {$ax - $nx}] [expr {$ay - $ny}]]
    return "<polygon points=\"$points\" fill=\"$colour\"/>"
}
proc dot {x y colour {radius 4}} {
    return "<circle cx=\"[x_pixel $x]\" cy=\"[y_pixel $y]\" r=\"$radius\" fill=\"$colour\"/>"
}
proc label {x y text {colour #000000} {anchor start}} {
    return "<text x=\"$x\" y=\"$y\" font-family=\"DejaVu Sans\" font-size=\"12\" fill=\"$colour\" text-anchor=\"$anchor\">[escape $text]</text>"
}

proc save {name items} {
    global out width height
    set svg [file join $out $name.svg]
    set handle [open $svg w]
    puts $handle "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\">"
    puts $handle [join $items \n]
    puts $handle "</svg>"
    close $handle
    if {[catch {exec magick $svg [file join $out $name.png]} message]} {
        fail "magick on $name.svg: $message"
    }
    file delete $svg
}

# sweep record rows: corner, vdd, temperature and the columns after them
set sweep_rows {}
foreach line [split [read_file $sweep] \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[lindex $cells 0] in $corners} {
        lappend sweep_rows $cells
    }
}
if {![llength $sweep_rows]} {
    fail "no rows in $sweep"
}

# standby current against temperature, from the model of each sweep condition at the highest supply
set x_low -5
set x_high 110
set y_low 0.001
set y_high 100
set y_log 1
set items [frame "Array standby current (model, from block runs of the trim sweep)" "Temperature (C), 1.78 V at 0 and 105 C, 1.7 V at 25 C" \
    "Array standby current (nA)" {0 0 25 25 50 50 75 75 105 105} {0.001 0.001 0.01 0.01 0.1 0.1 1 1 10 10 100 100}]
set row_y [expr {$height - $bottom - 90}]
foreach corner $corners {
    set points {}
    foreach cells $sweep_rows {
        lassign $cells name vdd temp
        set standby [lindex $cells end]
        if {$name ne $corner || ![string is double -strict $standby] || $standby <= 0} {
            continue
        }
        if {($temp == 25 && $vdd == 1.7) || ($temp != 25 && $vdd == 1.78)} {
            lappend points [list $temp $standby]
        }
    }
    set points [lsort -real -index 0 $points]
    set colour [dict get $colours $corner]
    foreach point $points {
        lappend items [dot {*}$point $colour]
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lappend items [segment {*}[lindex $points [expr {$index - 1}]] {*}[lindex $points $index] $colour]
    }
    lappend items [label [expr {$width - $right - 60}] $row_y $corner $colour]
    incr row_y 15
}
set values [read_file [file join $run spec values.csv]]
if {![regexp -line {^array_standby,ff,([-0-9.eE+]+),nA} $values -> measured]} {
    fail "no array_standby at ff in the run"
}
lappend items [bar [expr {[x_pixel 105] - 6}] [expr {[y_pixel $measured] - 6}] [expr {[x_pixel 105] + 6}] [expr {[y_pixel $measured] + 6}] #000000]
lappend items [label [expr {$width - $right - 70}] [expr {$height - $bottom - 110}] "square: ff, extracted array, [format %.2f $measured] nA" #000000 end]
lappend items [segment $x_low 20 $x_high 20 #888888 1]
lappend items [label [expr {[x_pixel $x_low] + 8}] [expr {[y_pixel 20] - 6}] "limit 20 nA (ff, 1.78 V, 105 C)" #888888]
save standby_temperature $items

# trim window at each corner: transistor trim of the run, and the model at 25 C and 1.7 V
set x_low -1
set x_high 32
set y_low 0
set y_high 6
set y_log 0
set items [frame "Pre-trim pass window of the critical column, 25 C, 1.7 V" "Code" "" \
    {0 0 4 4 8 8 12 12 16 16 20 20 24 24 28 28 31 31} {}]
set nominal [timing [read_timing] code_nom]
lappend items [segment $nominal 0 $nominal 6 #888888 1]
lappend items [label [x_pixel $nominal] [expr {[y_pixel 6] - 4}] "nominal code $nominal" #888888 middle]
set level 5
foreach corner $corners {
    set folder [glob -nocomplain -type d [file join $run spec trim ${corner}_temp_25_vdd_1.7]]
    if {![llength $folder]} {
        fail "no trim run at $corner"
    }
    set figures [printed [lindex $folder 0]]
    set first [figure $figures first $corner]
    set last [figure $figures last $corner]
    set code [figure $figures code $corner]
    set colour [dict get $colours $corner]
    lappend items [segment $first $level $last $level $colour 8]
    lappend items [dot $code $level #ffffff 3]
    lappend items [label [expr {[x_pixel $x_low] - 8}] [expr {[y_pixel $level] + 4}] $corner $colour end]
    foreach cells $sweep_rows {
        lassign $cells name vdd temp model_first model_last
        if {$name eq $corner && $vdd == 1.7 && $temp == 25 && [string is integer -strict $model_first]} {
            lappend items [segment $model_first [expr {$level - 0.3}] $model_last [expr {$level - 0.3}] $colour 2]
        }
    }
    set level [expr {$level - 1}]
}
lappend items [label [expr {[x_pixel $x_low] + 8}] [expr {$top + 16}] "thick: transistor trim with its code (white); thin: the model's window" #444444]
save trim_window $items

# read access at each corner: one transistor read of the critical column and the model
set x_low 0
set x_high 6
set y_low 0
set y_high 6
set y_log 0
set ticks {}
set position 1
foreach corner $corners {
    lappend ticks $position $corner
    incr position
}
set items [frame "Read access, far read wordline to Q, at each corner" "Corner" "Read access (ns)" $ticks {0 0 1 1 2 2 3 3 4 4 5 5 6 6}]
set position 1
foreach corner $corners {
    set folder [glob -nocomplain -type d [file join $run spec model $corner]]
    if {![llength $folder]} {
        fail "no model run at $corner"
    }
    set figures [printed [lindex $folder 0]]
    set transistor [figure $figures transistor_access_ns $corner]
    set model [figure $figures model_access_ns $corner]
    set colour [dict get $colours $corner]
    lappend items [segment [expr {$position - 0.15}] 0 [expr {$position - 0.15}] $transistor $colour 18]
    lappend items [segment [expr {$position + 0.15}] 0 [expr {$position + 0.15}] $model #aaaaaa 18]
    incr position
}
if {[regexp -line {^read_access,ss,([-0-9.eE+]+),ns} $values -> extracted]} {
    lappend items [dot 2 $extracted #000000 5]
    lappend items [label [expr {[x_pixel 2] + 10}] [expr {[y_pixel $extracted] - 8}] "ss, extracted array: [format %.2f $extracted] ns"]
}
lappend items [segment $x_low 5 $x_high 5 #888888 1]
lappend items [label [expr {[x_pixel $x_high] - 8}] [expr {[y_pixel 5] - 6}] "limit 5 ns (ss, 1.62 V, 0 C, extracted)" #888888 end]
lappend items [label [expr {[x_pixel $x_low] + 8}] [expr {$top + 16}] "coloured: transistor read of the critical column; grey: model" #444444]
save read_access $items

# hold margin of 200 mismatch samples at 0 and 105 C, as histograms
set margins {0 {} 105 {}}
foreach {line temp value} [regexp -all -inline -line {^hold_margin,tt temp=(\d+) vdd=1\.62 sample \d+,([-0-9.eE+]+),mV} $values] {
    dict lappend margins $temp $value
}
foreach temp {0 105} {
    if {[llength [dict get $margins $temp]] == 0} {
        fail "no hold_margin samples at $temp C in the run"
    }
}
set bin 25
set x_low 250
set x_high 1025
set y_low 0
set y_high 60
set y_log 0
set items [frame "Hold noise margin, 200 mismatch samples, 1.62 V, typical" "Hold noise margin (mV), bins of $bin mV" "Samples" \
    {300 300 400 400 500 500 600 600 700 700 800 800 900 900 1000 1000} {0 0 20 20 40 40 60 60}]
foreach temp {0 105} shift {-6 6} colour {#1f5fbf #c0392b} {
    set counts {}
    foreach value [dict get $margins $temp] {
        dict incr counts [expr {int(floor($value / $bin)) * $bin}]
    }
    dict for {start count} $counts {
        set x [expr {$start + $bin / 2.0}]
        set pixel [expr {[x_pixel $x] + $shift}]
        lappend items [bar [expr {$pixel - 5}] [y_pixel 0] [expr {$pixel + 5}] [y_pixel $count] $colour]
    }
    set worst [tcl::mathfunc::min {*}[dict get $margins $temp]]
    lappend items [label [expr {[x_pixel $x_low] + 70}] [expr {$top + ($temp ? 60 : 42)}] "$temp C, worst [format %.1f $worst] mV" $colour]
}
lappend items [segment 300 $y_low 300 $y_high #888888 1]
lappend items [label [expr {[x_pixel 300] + 4}] [expr {[y_pixel $y_high] + 14}] "limit 300 mV" #888888]
save hold_margin $items

puts "plots: standby_temperature, trim_window, read_access and hold_margin written to $out"
