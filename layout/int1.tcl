# ============================================================================
# int1.tcl  first-integrator layout from the kit's generators
# ============================================================================

# ----------------------------------------------------------------------------
# Ports, in the order of the int1 subcircuit
# ----------------------------------------------------------------------------

set ports {VDD VSS sa sb y1a y1b ph1 ph2 rst xa xb ib vcm vcm3 vcm9}

# ----------------------------------------------------------------------------
# Transistors, one row from left to right
# ----------------------------------------------------------------------------
# Width is per finger, in um. A device split into units has a line a unit,
# and the units add up to the schematic width. M1 and M2 form ABBA.

set transistors {
    SR5   n   0.5   0.15  1   ga     rst    vcm9
    SR6   n   0.5   0.15  1   gb     rst    vcm9
    M1a   p   10    0.35  4   fa     ga     tail
    M2a   p   10    0.35  4   fb     gb     tail
    M2b   p   10    0.35  4   fb     gb     tail
    M1b   p   10    0.35  4   fa     ga     tail
    M0    p   8     1     8   tail   ib     VDD
    MB0   p   5     1     2   ib     ib     VDD
    MB1   p   5     1     1   vbn1   ib     VDD
    MB3   p   5     1     1   vbn2   ib     VDD
    MB7   p   0.85  1     1   vbp2   vbp2   VDD
    MB2   n   2.5   1     1   vbn1   vbn1   VSS
    MB6   n   2.5   1     1   vbp2   vbn1   VSS
    MB4   n   0.42  1.4   1   vbn2   vbn2   VSS
    M3    n   8     1     4   fa     vcmfb  VSS
    M4    n   8     1     4   fb     vcmfb  VSS
    M5    n   5     0.5   4   ob     vbn2   fa
    M6    n   5     0.5   4   oa     vbn2   fb
    M7    p   8     1     4   pa     ib     VDD
    M8    p   8     1     4   pb     ib     VDD
    M9    p   8     0.5   4   ob     vbp2   pa
    M10   p   8     0.5   4   oa     vbp2   pb
    S1    n   0.5   0.15  1   ra     ph1    vcm3
    S2    n   0.5   0.15  1   rb     ph1    vbn1
    S3    n   0.5   0.15  1   rc     ph1    vcm3
    S4    n   0.5   0.15  1   rd     ph1    vbn1
    S5    n   0.5   0.15  1   ra     ph2    oa
    S6    n   0.5   0.15  1   rb     ph2    vcmfb
    S7    n   0.5   0.15  1   rc     ph2    ob
    S8    n   0.5   0.15  1   rd     ph2    vcmfb
    SR1   n   4     0.15  1   sa     rst    vcm
    SR2   n   4     0.15  1   sb     rst    vcm
    SR3   n   4     0.15  1   y1a    rst    y1b
    SX1   n   6     0.15  4   ta     xa     sa
    SX2   n   6     0.15  4   tb     xa     sb
    SX3   n   6     0.15  4   ta     xb     sb
    SX4   n   6     0.15  4   tb     xb     sa
    SO1   n   6     0.15  4   y1a    xa     ob
    SO2   n   6     0.15  4   y1b    xa     oa
    SO3   n   6     0.15  4   y1a    xb     oa
    SO4   n   6     0.15  4   y1b    xb     ob
}

# ----------------------------------------------------------------------------
# Capacitors, one band from left to right above the channel
# ----------------------------------------------------------------------------
# Square MIM units of the given side in um, stacked in a column. The top
# plate comes first.

set capacitors {
    CC1   31.5  2   sa     ga
    CC2   31.5  2   sb     gb
    CS1   10    1   oa     vcmfb
    CS2   10    1   ob     vcmfb
    CR1   7     1   ra     rb
    CR2   7     1   rc     rd
}

# Cint_a and Cint_b: columns of two units in ABBA order, ringed by dummies
set cint_side 55.7
set cint_columns {
    ta    y1a
    tb    y1b
    tb    y1b
    ta    y1a
}

# ----------------------------------------------------------------------------
# Spacing, in um
# ----------------------------------------------------------------------------

set reach        0.7    ;# guard-ring centre line to gate link or body via
set device_gap   1.0    ;# body via to the next device's gate link
set cap_gap      4.0    ;# between MIM bottom plates, room for two drops
set drop_width   1.0
set track_width  0.5
set power_width  2.0
set track_space  0.5
set edge         3.0    ;# port labels sit this far left of the first device

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

# Internal units are 5 nm. Table sizes may be integers, so every half is
# taken with / 2.0 to keep Tcl from dividing as integers.
proc u {x} {expr {int(round($x * 200.0))}}

proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y half} {
    rect via3 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] [expr {$y + 0.16}]
    rect m3   [expr {$x - $half - 0.05}] [expr {$y - 0.16}] [expr {$x + $half + 0.05}] [expr {$y + 0.16}]
    rect m4   [expr {$x - $half - 0.005}] [expr {$y - 0.165}] [expr {$x + $half + 0.005}] [expr {$y + 0.165}]
}

# a terminal that reaches its channel track from below on m2 or from above on m4
proc pin {net x y layer} {
    global pins
    lappend pins [list $net $x $y $layer]
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# Every cell is made before the top cell is loaded, because the generator
# leaves the box in the cell that it drew last.

set cells [dict create]
foreach {name type w l nf drain gate source} $transistors {
    set key "mos $type $w $l $nf"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf $nf topc 1 botc 1 viagt 100]
    }
}
set mim_kinds [list $cint_side 1 $cint_side 2 $cint_side 4]
foreach {name side units top bottom} $capacitors {lappend mim_kinds $side $units}
foreach {side units} $mim_kinds {
    set key "mim $side $units"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
            w $side l $side ny $units]
    }
}

load int1
snap internal
set pins {}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------
# One m3 track a net, ports first, so each net's track height is known before
# anything is placed.

set nets $ports
set terminals [concat \
    {*}[lmap {name type w l nf drain gate source} $transistors {list $drain $gate $source}] \
    {*}[lmap {name side units top bottom} $capacitors {list $top $bottom}] \
    $cint_columns]
foreach net $terminals {
    if {$net ni $nets} {lappend nets $net}
}

set y 0.5
foreach net $nets {
    set width [expr {$net in {VDD VSS} ? $power_width : $track_width}]
    dict set track $net [list [expr {$y + $width / 2.0}] $width]
    set y [expr {$y + $width + $track_space}]
}
set band_bottom [expr {$y + 1.0}]

# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------
# Guard-ring tops line up at y = 0 under the channel. Every terminal leaves
# upwards on m2: source and drain from each column, the gate from a link left
# of the ring, the body from a stub right of it.

set x 0.0
foreach {name type w l nf drain gate source} $transistors {
    set cell [dict get $cells "mos $type $w $l $nf"]
    lassign [cellname list property $cell FIXED_BBOX] bx0 by0 bx1 by1
    set rx [expr {$bx1 / 200.0}]
    set ry [expr {$by1 / 200.0}]
    set link $x
    set ox [expr {$link + $reach + $rx}]
    set oy [expr {-$ry}]
    place $cell $name $ox $oy

    # finger pitch as the generator rounds it
    set half [expr {($nf > 1 ? max($l, 0.185) : $l) / 2.0 + 0.145}]
    set pitch [expr {2 * ceil($half * 200 - 1e-6) / 200.0}]

    # source and drain columns
    set yc [expr {$oy + $w / 2.0 - 0.18}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$ox + ($i - $nf / 2.0) * $pitch}]
        via1 $xc $yc
        pin [expr {$i % 2 ? $source : $drain}] $xc $yc m2
    }

    # gate straps at both ends, joined left of the ring; fingers under
    # 0.26 um alternate their contacts between the ends
    set pad_y [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    set pad_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set top_end $link
    set bottom_end $link
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$ox + ($j - ($nf - 1) / 2.0) * $pitch + $pad_half}]
        if {!$alternate || $j % 2} {set top_end $xg}
        if {!$alternate || !($j % 2)} {set bottom_end $xg}
    }
    rect m1 [expr {$link - 0.13}] [expr {$oy + $pad_y - 0.115}] $top_end [expr {$oy + $pad_y + 0.115}]
    rect m1 [expr {$link - 0.13}] [expr {$oy - $pad_y - 0.115}] $bottom_end [expr {$oy - $pad_y + 0.115}]
    rect m1 [expr {$link - 0.13}] [expr {$oy - $pad_y - 0.115}] [expr {$link + 0.13}] [expr {$oy + $pad_y}]
    via1 $link [expr {$oy + $pad_y}]
    pin $gate $link [expr {$oy + $pad_y}] m2

    # body tie from the ring's top side
    set body [expr {$ox + $rx + $reach}]
    rect m1 [expr {$ox + $rx - 0.4}] -0.115 [expr {$body + 0.13}] 0.115
    via1 $body 0
    pin [expr {$type eq "p" ? "VDD" : "VSS"}] $body 0 m2

    set x [expr {$body + $device_gap}]
}

# ----------------------------------------------------------------------------
# Capacitor band
# ----------------------------------------------------------------------------
# The generator centres a column on its origin, with the plate offset 0.73 um
# left of it and the bottom-plate via strip on the right. Drops to the channel
# are m4: the top plate's in the gap on the left, the bottom plate's in the
# gap on the right, both jogging out of the lowest unit.

proc mim_column {name side units x_left y_bottom} {
    global cells
    set cell [dict get $cells "mim $side $units"]
    set ox [expr {$x_left + $side / 2.0 + 0.93}]
    set oy [expr {$y_bottom + ($units * ($side + 1.6) - 1.2) / 2.0}]
    place $cell $name $ox $oy
    return [list $ox $oy]
}

proc mim_drops {name side units x_left y_bottom top bottom} {
    global drop_width
    lassign [mim_column $name $side $units $x_left $y_bottom] ox oy
    set x_right [expr {$x_left + $side + 1.86}]
    set jog0 [expr {$y_bottom + 0.7}]
    set jog1 [expr {$jog0 + $drop_width}]
    set top_x [expr {$x_left - 0.5 - $drop_width / 2.0}]
    set bottom_x [expr {$x_right + 0.5 + $drop_width / 2.0}]
    rect m4 [expr {$top_x - $drop_width / 2.0}] $jog0 [expr {$ox - 0.73 - $side / 2.0 + 1.0}] $jog1
    rect m4 [expr {$x_right - 0.5}] $jog0 [expr {$bottom_x + $drop_width / 2.0}] $jog1
    pin $top $top_x $jog1 m4
    pin $bottom $bottom_x $jog1 m4
    return $x_right
}

# dummy units: plates shorted, bottom row dropped to VSS
proc mim_dummy {name side units x_left y_bottom drop} {
    global drop_width
    lassign [mim_column $name $side $units $x_left $y_bottom] ox oy
    set x_right [expr {$x_left + $side + 1.86}]
    for {set k 0} {$k < $units} {incr k} {
        set cy [expr {$y_bottom + $side / 2.0 + 0.2 + $k * ($side + 1.6)}]
        rect m4 [expr {$ox - 0.73 + $side / 2.0 - 2.0}] [expr {$cy - 1.0}] $x_right [expr {$cy + 1.0}]
    }
    if {$drop} {
        set xd [expr {$ox - 0.73}]
        set yd [expr {$y_bottom + 1.2 + $drop_width}]
        rect m4 [expr {$xd - $drop_width / 2.0}] [expr {$y_bottom + 1.2}] [expr {$xd + $drop_width / 2.0}] $yd
        pin VSS $xd $yd m4
    }
}

set x 0.0
foreach {name side units top bottom} $capacitors {
    set x [expr {[mim_drops $name $side $units $x $band_bottom $top $bottom] + $cap_gap}]
}

# Cint ring: dummy columns at both ends, dummy rows above and below
set pitch_y [expr {$cint_side + 1.6}]
set pitch_x [expr {$cint_side + 1.86 + $cap_gap}]
set ring_left $x
set columns [expr {[llength $cint_columns] / 2 + 2}]
mim_dummy CD0 $cint_side 4 $x $band_bottom 1
set x [expr {$x + $pitch_x}]
set c 0
foreach {top bottom} $cint_columns {
    incr c
    mim_dummy CD${c}a $cint_side 1 $x $band_bottom 1
    mim_drops CI$c $cint_side 2 $x [expr {$band_bottom + $pitch_y}] $top $bottom
    mim_dummy CD${c}b $cint_side 1 $x [expr {$band_bottom + 3 * $pitch_y}] 0
    set x [expr {$x + $pitch_x}]
}
mim_dummy CD[incr c] $cint_side 4 $x $band_bottom 1

# top-row dummies tie to the end columns on m3
set y_ties [expr {$band_bottom + 3 * $pitch_y + $cint_side / 2.0 + 0.2}]
for {set c 0} {$c < $columns - 1} {incr c} {
    set x0 [expr {$ring_left + $c * $pitch_x + $cint_side + 1.86}]
    rect m3 $x0 [expr {$y_ties - 2.0}] [expr {$x0 + $cap_gap}] [expr {$y_ties + 2.0}]
}

# ----------------------------------------------------------------------------
# Channel wiring and ports
# ----------------------------------------------------------------------------

foreach net $nets {
    set span($net) {}
}
foreach p $pins {
    lappend span([lindex $p 0]) [lindex $p 1]
}

foreach net $nets {
    lassign [dict get $track $net] yt width
    set x0 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.5}]
    set x1 [expr {[tcl::mathfunc::max {*}$span($net)] + 0.5}]
    if {$net in $ports} {set x0 [expr {-$edge}]}
    rect m3 $x0 [expr {$yt - $width / 2.0}] $x1 [expr {$yt + $width / 2.0}]
}

foreach p $pins {
    lassign $p net xp yp layer
    set yt [lindex [dict get $track $net] 0]
    if {$layer eq "m2"} {
        via2 $xp $yt
        rect m2 [expr {$xp - 0.14}] $yp [expr {$xp + 0.14}] $yt
    } else {
        via3 $xp $yt [expr {$drop_width / 2.0 - 0.1}]
        rect m4 [expr {$xp - $drop_width / 2.0}] [expr {$yt - 0.165}] [expr {$xp + $drop_width / 2.0}] $yp
    }
}

set index 0
foreach net $ports {
    lassign [dict get $track $net] yt width
    rect m3 [expr {-$edge}] [expr {$yt - $width / 2.0}] [expr {1.0 - $edge}] [expr {$yt + $width / 2.0}]
    label $net c m3
    port make [incr index]
}

gds write int1.gds
quit -noprompt
