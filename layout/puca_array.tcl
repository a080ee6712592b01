source scripts/common.tcl
file mkdir build/layout
cd build/layout

# start from empty cells: load would otherwise read and add to an earlier run's views
foreach name {puca_bitcell puca_tile puca_array} {
    file delete -force $name.mag
}
drc off
snap internal

set cw $pitch_x
set ch $pitch_y
set xc [expr {$cw / 2.0}]
set shift 50.0

# painting helpers, with an optional mirror about the cell centre line
set mirror 0

proc mx {x} {
    global mirror cw
    if {$mirror} {return [expr {$cw - $x}]}
    return $x
}

proc rect {layer x1 y1 x2 y2} {
    global shift
    set a [mx $x1]
    set b [mx $x2]
    if {$a > $b} {lassign [list $a $b] b a}
    box [expr {$a + $shift}]um [expr {$y1 + $shift}]um [expr {$b + $shift}]um [expr {$y2 + $shift}]um
    paint $layer
}

proc square {layer x y half {hx 0} {hy 0}} {
    rect $layer [expr {$x - $half - $hx}] [expr {$y - $half - $hy}] [expr {$x + $half + $hx}] [expr {$y + $half + $hy}]
}

proc mcon {x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.085 0.06 0.03
}

proc track {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc via1 {x y} {
    square via1 $x $y 0.13
    square m1 $x $y 0.13 0.05 0
    square m2 $x $y 0.13 0 0.05
}

proc via2 {x y} {
    square via2 $x $y 0.14
    square m2 $x $y 0.14 0 0.05
    square m3 $x $y 0.14 0.05 0.025
}

# poly contact, li pad long in x, poly pad long in y
proc polycon {x y} {
    square pc $x $y 0.085
    square poly $x $y 0.085 0.05 0.08
    square li $x $y 0.085 0.08 0
}

proc tap {type x y} {
    square [string map {sd sc} $type] $x $y 0.085
    square $type $x $y 0.085 0.06 0.12
    square li $x $y 0.085 0 0.08
}

# device drawn by the kit generator at the origin, then moved to its place
proc device {kind w l x y {turn 0}} {
    global shift
    set params [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
        [list w $w l $l nf 1 guard 0 topc 0 botc 0 full_metal 0 \
             viasrc 0 viadrn 0 viagate 0]]
    box 0 0 0 0
    sky130::sky130_fd_pr__${kind}_01v8_draw $params
    box -4um -4um 4um 4um
    select area
    if {$turn} {clockwise 90}
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[mx $x] + $shift - ($x1 + $x2) * 0.0025}]
    set dy [expr {$y + $shift - ($y1 + $y2) * 0.0025}]
    move e ${dx}um
    move n ${dy}um
    select clear
}

proc contact_strip {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# half cell, drawn once as is and once mirrored
proc half {} {
    global xc ch

    # pull-up MN2, two fingers sharing X2
    device nfet 2 0.15 0.22 1.45
    device nfet 2 0.15 0.66 1.45
    rect poly 0.145 2.53 0.735 2.89
    polycon 0.44 2.725
    mcon 0 1.0
    mcon 0.88 1.0
    track -0.145 1.025 1.0
    via1 0 1.0
    mcon 0.44 2.0
    track 0.295 4.115 2.0
    rect m1 3.825 1.87 4.115 2.815
    mcon 3.97 2.7

    # write access MN7 and MN1 on one diffusion
    device nfet 0.42 1 0.925 3.5
    device nfet 0.42 0.15 1.79 3.5
    polycon 0.925 3.985
    rect li 0.76 3.9 1.2 4.07
    mcon 1.05 3.985
    via1 1.05 3.985
    via2 1.05 3.985
    polycon 1.79 3.985
    mcon 0.28 3.5
    track 0.135 0.78 3.5
    via1 0.6 3.5
    rect li 0.44 2.64 1.655 2.81
    rect li 1.485 2.64 1.655 3.3
    contact_strip 2.01 2.78 3.3
    mcon 2.01 2.9
    via1 2.01 2.9
    mcon 1.57 3.5
    via1 1.57 3.5

    # MP1 in its own well, tied to X1
    rect nwell 0.635 5.67 2.315 7.29
    device pfet 1 0.15 1.18 6.48
    tap nsd 1.99 6.48
    rect nsd 1.905 5.98 2.075 6.98
    polycon 1.18 5.66
    rect poly 1.105 5.6 1.255 5.9
    rect li 1.315 6.9 1.485 7.32
    rect li 1.315 7.15 2.075 7.32
    contact_strip 1.99 6.1 7.32
    mcon 1.99 6.2
    via1 1.99 6.2
    rect m2 1.88 2.9 2.14 6.2
    mcon 0.96 6.8
    track 0.815 3.08 6.8
    via1 2.9 6.8
    tap psd 2.9 7.8
    mcon 2.9 7.8
    via1 2.9 7.8

    # MP2 in the shared supply well
    device pfet 6 0.15 [expr {$xc - 0.91}] 5.6
    polycon [expr {$xc - 0.91}] 8.92
    rect poly [expr {$xc - 0.985}] 8.7 [expr {$xc - 0.835}] 8.9
    mcon [expr {$xc - 0.91}] 8.92
    via1 [expr {$xc - 0.91}] 8.92
    rect nwell [expr {$xc - 1.455}] 2.29 $xc $ch

    via1 2.9 0
    via2 2.9 0

    # columns: supply, bitline, ground
    rect m2 -0.15 0 0.15 $ch
    rect m2 0.47 0 0.73 $ch
    rect m2 2.75 0 3.05 $ch
    via2 0 $ch
}

proc bitcell {} {
    global mirror xc cw ch shift

    set mirror 0
    half
    set mirror 1
    half
    set mirror 0

    # read port: MN9 as two fingers around RS, MN10 turned to share RBL with the row below
    device nfet 1.5 0.15 [expr {$xc - 0.22}] 1.2
    device nfet 1.5 0.15 [expr {$xc + 0.22}] 1.2
    device nfet 0.84 0.15 6.54 0.22 1
    rect poly [expr {$xc - 0.295}] 2.03 [expr {$xc + 0.295}] 2.39
    polycon $xc 2.225
    foreach x [list [expr {$xc - 0.44}] [expr {$xc + 0.44}]] {
        contact_strip $x -0.1 0.5
        mcon $x 0
    }
    mcon $xc 0.95
    mcon 6.54 0.44
    track [expr {$xc - 0.145}] 6.685 0.95
    rect m1 6.395 0.325 6.685 1.08
    mcon 6.54 0
    via1 6.54 0
    rect m2 6.39 0 6.69 $ch
    rect poly 7.0 0.145 7.535 0.295
    rect poly 7.265 0.145 7.535 0.5
    polycon 7.4 0.5
    rect li 7.4 0.42 7.985 0.59
    rect li 7.815 0.42 7.985 0.885
    mcon 7.9 0.8
    via1 7.9 0.8
    via2 7.9 0.8

    # Q into the read gate through the MP2 drain of half a
    rect li [expr {$xc - 0.775}] 2.14 [expr {$xc - 0.605}] 2.6
    rect li [expr {$xc - 0.775}] 2.14 [expr {$xc + 0.085}] 2.31

    # supply well tap on the centre line
    tap nsd $xc 5.5
    contact_strip $xc 5.3 8.3
    mcon $xc 8.2
    via1 $xc 8.2
    rect m2 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] $ch
    via2 $xc $ch

    # latch nodes, Q and QB on their own m1 tracks
    track 1.035 8.555 4.4
    via1 1.57 4.4
    rect m2 1.44 3.5 1.7 4.4
    mcon 1.18 4.4
    rect li 1.095 4.3 1.265 5.7
    mcon [expr {$xc - 0.69}] 4.4
    mcon 8.41 4.4
    rect li 8.325 3.985 8.495 4.5
    via1 [expr {$cw - $xc + 0.91}] 4.4
    rect m2 [expr {$cw - $xc + 0.78}] 4.4 [expr {$cw - $xc + 1.04}] 8.92

    track 1.645 9.165 4.9
    mcon 1.79 4.9
    rect li 1.705 3.985 1.875 4.99
    via1 [expr {$xc - 0.91}] 4.9
    rect m2 [expr {$xc - 1.04}] 4.9 [expr {$xc - 0.78}] 8.92
    mcon [expr {$cw - $xc + 0.69}] 4.9
    via1 8.63 4.9
    rect m2 8.5 3.5 8.76 4.9
    mcon 9.02 4.9
    rect li 8.935 4.81 9.105 5.7

    # rows: ground rail, wordlines, supply
    rect m1 -0.15 -0.17 6.2 0.17
    rect m1 6.88 -0.17 [expr {$cw + 0.15}] 0.17
    tap psd 2.9 0
    mcon 2.9 0
    tap psd 8.3 0
    mcon 8.3 0
    rect m3 0 -0.17 $cw 0.17
    rect m3 0 0.65 $cw 0.95
    rect m3 0 3.835 $cw 4.135
    rect m3 0 [expr {$ch - 0.17}] $cw [expr {$ch + 0.17}]

    # back to the cell origin
    box -10um -10um 100um 100um
    select area
    move w ${shift}um
    move s ${shift}um
    select clear
}

load puca_bitcell -silent
bitcell
save puca_bitcell

# tile of 2x2 cells, mirrored in x and y
load puca_tile -silent
box 0 0 0 0
getcell puca_bitcell child 0 0 parent 0 0
getcell puca_bitcell h child 0 0 parent [expr {2 * $cw}]um 0
getcell puca_bitcell v child 0 0 parent 0 [expr {2 * $ch}]um
getcell puca_bitcell 180 child 0 0 parent [expr {2 * $cw}]um [expr {2 * $ch}]um
save puca_tile

# array of 8x8 tiles
load puca_array -silent
for {set row 0} {$row < 8} {incr row} {
    for {set col 0} {$col < 8} {incr col} {
        box 0 0 0 0
        getcell puca_tile child 0 0 parent [expr {$col * 2 * $cw}]um [expr {$row * 2 * $ch}]um
    }
}

# ports on metal: rows on the left edge, columns on the bottom edge
set index 1
proc port_label {name layer x1 y1 x2 y2} {
    global index
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port use signal
    incr index
}

proc row_y {row y} {
    global ch
    if {$row % 2} {return [expr {($row + 1) * $ch - $y}]}
    return [expr {$row * $ch + $y}]
}

foreach {name y} {WWL 3.985 RWL 0.8} {
    for {set row 0} {$row < 16} {incr row} {
        set center [row_y $row $y]
        port_label $name$row metal3 0 [expr {$center - 0.15}] 0.3 [expr {$center + 0.15}]
    }
}
foreach {name offset} [list WBL 0.6 WBLB [expr {$cw - 0.6}] RBL 6.54] {
    for {set col 0} {$col < 16} {incr col} {
        if {$col % 2} {
            set x [expr {($col + 1) * $cw - $offset}]
        } else {
            set x [expr {$col * $cw + $offset}]
        }
        port_label $name$col metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.3
    }
}
port_label VDDA metal2 -0.15 0 0.15 0.3
port_label VSS metal1 1.0 -0.17 1.3 0.17

save puca_array
gds write puca_array
quit -noprompt
