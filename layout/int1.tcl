# ============================================================================
# int1.tcl  first-integrator layout from the kit's generators
# ============================================================================

# ----------------------------------------------------------------------------
# Ports, in the order of the int1 subcircuit
# ----------------------------------------------------------------------------

set ports {VDD VSS sa sb y1a y1b ph1 ph2 rst xa xb ib vr3 vcm3 vcm9}

# ----------------------------------------------------------------------------
# Transistors, two rows that face the channel between them
# ----------------------------------------------------------------------------
# Width is per finger, in um, and the last column is the bulk. A device split
# into units has a line a unit, and the units add up to the schematic width.
# The OTA output is y1a for outn and y1b for outp.

# below the channel: nMOS chopper and cascodes, sinks, boosters and bias
set row_below {
    IA1   n   1     0.15  1    xan    xa     VSS    VSS
    IA2   p   2     0.15  1    xan    xa     VDD    VDD
    IB1   n   1     0.15  1    xbn    xb     VSS    VSS
    IB2   p   2     0.15  1    xbn    xb     VDD    VDD
    SN1   n   10    0.15  1    da     xbn    ca     VSS
    SN2   n   10    0.15  1    db     xbn    cb     VSS
    SN3   n   10    0.15  1    da     xan    cb     VSS
    SN4   n   10    0.15  1    db     xan    ca     VSS
    M5    n   10    0.5   20   y1a    vga    ca     VSS
    M6    n   10    0.5   20   y1b    vgb    cb     VSS
    BT1   p   5     1     1    bta    ib     VDD    VDD
    BA1   p   10    1     1    vga    ca     bta    bta
    BA2   p   10    1     1    bda    vcm9   bta    bta
    BA3   n   2     2     1    bda    bda    VSS    VSS
    BA4   n   2     2     1    vga    bda    VSS    VSS
    BT2   p   5     1     1    btb    ib     VDD    VDD
    BB1   p   10    1     1    vgb    cb     btb    btb
    BB2   p   10    1     1    bdb    vcm9   btb    btb
    BB3   n   2     2     1    bdb    bdb    VSS    VSS
    BB4   n   2     2     1    vgb    bdb    VSS    VSS
    M3    n   10    1     53   da     vbn1   VSS    VSS
    M4    n   10    1     53   db     vbn1   VSS    VSS
    MB0   p   5     1     4    ib     ib     VDD    VDD
    MB1   p   5     1     1    vbn1   ib     VDD    VDD
    MB2   n   10    1     1    vbn1   vbn1   VSS    VSS
    MB6   n   10    1     1    vbp2   vbn1   VSS    VSS
    MB7   p   1     4     1    vbp2   vbp2   VDD    VDD
}

# above the channel: the pair, the pMOS side and every switch that meets a
# capacitor
set row_above {
    SR5   n   0.5   0.15  1    ga     rst    vcm9   VSS
    SR6   n   0.5   0.15  1    gb     rst    vcm9   VSS
    M1a   p   12.5  0.7   10   da     ga     tail   tail
    M2a   p   12.5  0.7   10   db     gb     tail   tail
    M2b   p   12.5  0.7   10   db     gb     tail   tail
    M1b   p   12.5  0.7   10   da     ga     tail   tail
    M0    p   5     1     48   tail   ib     VDD    VDD
    SX1   n   12    0.15  2    ta     xa     sa     VSS
    SX2   n   12    0.15  2    tb     xa     sb     VSS
    SX3   n   12    0.15  2    ta     xb     sb     VSS
    SX4   n   12    0.15  2    tb     xb     sa     VSS
    SR1   n   8     0.15  1    sa     rst    vr3    VSS
    SR2   n   8     0.15  1    sb     rst    vr3    VSS
    SR3   n   8     0.15  1    y1a    rst    y1b    VSS
    SPa   n   4     0.15  1    xpa    ph1    VSS    VSS
    SPb   n   4     0.15  1    xpb    ph1    VSS    VSS
    S1    n   0.5   0.15  1    ra     ph1    vcm3   VSS
    S2    n   0.5   0.15  1    rb     ph1    ib     VSS
    S3    n   0.5   0.15  1    rc     ph1    vcm3   VSS
    S4    n   0.5   0.15  1    rd     ph1    ib     VSS
    S5    n   0.5   0.15  1    ra     ph2    y1b    VSS
    S6    n   0.5   0.15  1    rb     ph2    vcmfb  VSS
    S7    n   0.5   0.15  1    rc     ph2    y1a    VSS
    S8    n   0.5   0.15  1    rd     ph2    vcmfb  VSS
    M7    p   5     1     27   pa     vcmfb  VDD    VDD
    M8    p   5     1     27   pb     vcmfb  VDD    VDD
    SP1   p   10    0.15  2    pa     xb     qa     VDD
    SP2   p   10    0.15  2    pb     xb     qb     VDD
    SP3   p   10    0.15  2    pa     xa     qb     VDD
    SP4   p   10    0.15  2    pb     xa     qa     VDD
    M9    p   10    1     10   y1a    vbp2   qa     VDD
    M10   p   10    1     10   y1b    vbp2   qb     VDD
}

# ----------------------------------------------------------------------------
# Capacitors, a band above the upper row
# ----------------------------------------------------------------------------
# Square MIM units of the given side in um, stacked in a column. The top
# plate comes first. Each side of the circuit has its own column of groups,
# from the channel upwards.

set stacks {
    {
        CC1   31.5  2   ga     sa
        CXa   31.5  2   y1a    xpa
        CS2   15.8  1   y1a    vcmfb
        CR2   15.8  1   rc     rd
    }
    {
        CC2   31.5  2   gb     sb
        CXb   31.5  2   y1b    xpb
        CS1   15.8  1   y1b    vcmfb
        CR1   15.8  1   ra     rb
    }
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
set group_gap    4.0    ;# between groups of one column
set gate_gap     10.0   ;# above a gate's group, clear of the next plate's edge
set drop_width   1.0
set drop_pitch   1.5    ;# between neighbouring m4 drops in one gap
set track_width  0.4
set power_width  2.0
set track_space  0.4
set jumper_pitch 0.8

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

# a terminal that reaches its channel track on m2 from a row or on m4 from
# the capacitor band
proc pin {net side x y layer} {
    global pins
    lappend pins [list $net $side $x $y $layer]
}

proc place {cell name x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
    identify $name
}

# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
# Every cell is made before the top cell is loaded, because the generator
# leaves the box in the cell that it drew last. A guard ring is li all round
# and takes m1 only where it is asked to, so each row gets its own cells with
# m1 on the side that faces the channel.

set cells [dict create]
foreach {side devices ring_via} [list below $row_below viagt above $row_above viagb] {
    foreach {name type w l nf drain gate source body} $devices {
        set key "mos $type $w $l $nf $side"
        if {![dict exists $cells $key]} {
            dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
                w $w l $l nf $nf topc 1 botc 1 $ring_via 100]
        }
    }
}
set mim_kinds [list $cint_side 1 $cint_side 2 $cint_side 4]
foreach stack $stacks {
    foreach {name side units top bottom} $stack {lappend mim_kinds $side $units}
}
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
# One m3 track a net and side. The lower row's tracks all lie below the
# upper row's, so that the m2 drops of the two rows never overlap. A net met
# on both sides has a track in each half, joined by an m2 jumper left of the
# rows.

proc terminals {devices} {
    set nets {}
    foreach {name type w l nf drain gate source body} $devices {
        lappend nets $drain $gate $source $body
    }
    return $nets
}

proc without {nets drop} {
    set kept {}
    foreach net $nets {
        if {$net ni $drop && $net ni $kept} {lappend kept $net}
    }
    return $kept
}

set power {VSS VDD}
set below [without [terminals $row_below] {}]
set above [concat $ports [terminals $row_above] $cint_columns]
foreach stack $stacks {
    foreach {name side units top bottom} $stack {lappend above $top $bottom}
}
set above [without $above {}]
set shared [lmap net $below {if {$net ni $above} continue; set net}]
set signals [without $shared $power]

# Summing nodes, pair gates and Cint top plates lie between quiet tracks,
# side b mirroring side a, so that no clock track runs beside them and both
# sides see the same load. The gate tracks flank vr3, which is static,
# because gb's track runs further than ga's.
set guarded {vcmfb ta vcm3 sa ga vr3 gb sb tail tb}

set lower [concat $power [without $below $shared] $signals]
set upper [concat $signals [without $above [concat $shared $guarded]] $guarded [lreverse $power]]

set y 0.5
foreach {half nets} [list below $lower above $upper] {
    foreach net $nets {
        set width [expr {$net in $power ? $power_width : $track_width}]
        foreach side [expr {$net in $shared ? $half : "below above"}] {
            dict set track "$net $side" [list [expr {$y + $width / 2.0}] $width]
        }
        set y [expr {$y + $width + $track_space}]
    }
}
set channel_top [expr {$y + 0.1}]

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------
# Every guard ring meets the channel side of its row on one line. Each
# terminal leaves towards the channel on m2: source and drain from each
# column, the gate from a link left of the ring, the body from a stub right
# of it.

proc row {devices side base} {
    global cells reach device_gap
    set dir [expr {$side eq "below" ? 1 : -1}]
    set x 0.0
    set height 0.0
    foreach {name type w l nf drain gate source body} $devices {
        set cell [dict get $cells "mos $type $w $l $nf $side"]
        lassign [cellname list property $cell FIXED_BBOX] bx0 by0 bx1 by1
        set rx [expr {$bx1 / 200.0}]
        set ry [expr {$by1 / 200.0}]
        set height [expr {max($height, 2 * $ry)}]
        set link $x
        set ox [expr {$link + $reach + $rx}]
        set oy [expr {$base - $dir * $ry}]
        place $cell $name $ox $oy

        # finger pitch as the generator rounds it
        set half [expr {($nf > 1 ? max($l, 0.185) : $l) / 2.0 + 0.145}]
        set pitch [expr {2 * ceil($half * 200 - 1e-6) / 200.0}]

        # source and drain columns
        set yc [expr {$oy + $dir * ($w / 2.0 - 0.18)}]
        for {set i 0} {$i <= $nf} {incr i} {
            set xc [expr {$ox + ($i - $nf / 2.0) * $pitch}]
            via1 $xc $yc
            pin [expr {$i % 2 ? $source : $drain}] $side $xc $yc m2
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
        rect m1 [expr {$link - 0.13}] [expr {$oy - $pad_y - 0.115}] [expr {$link + 0.13}] [expr {$oy + $pad_y + 0.115}]
        via1 $link [expr {$oy + $dir * $pad_y}]
        pin $gate $side $link [expr {$oy + $dir * $pad_y}] m2

        # body tie from the ring's channel side
        set tie [expr {$ox + $rx + $reach}]
        rect m1 [expr {$ox + $rx - 0.4}] [expr {$base - 0.115}] [expr {$tie + 0.13}] [expr {$base + 0.115}]
        via1 $tie $base
        pin $body $side $tie $base m2

        set x [expr {$tie + $device_gap}]
    }
    return [list $x $height]
}

lassign [row $row_below below 0.0] below_length
set upper_base [expr {$channel_top + 0.5}]
lassign [row $row_above above $upper_base] above_length above_height
set band_bottom [expr {$upper_base + $above_height + 1.5}]

# ----------------------------------------------------------------------------
# Capacitor band
# ----------------------------------------------------------------------------
# The generator centres a column on its origin, with the plate offset 0.73 um
# left of it and the bottom-plate via strip on the right. Drops to the channel
# are m4: the top plate's in the gap on the outer side, the bottom plate's in
# the gap on the inner side, both jogging out of the lowest unit. In a stack
# the k-th group from the bottom takes the k-th drop out from the column.
# Side b's stack is mirrored, so the pair between the stacks meets only
# bottom-plate drops and the output drops lie outside both gate tracks.

# A gate floats while int1 holds, so a drop of these nets has a VSS drop in
# the next slot out, from the top of its group to below the gate tracks.
set shielded {ga gb}
set gate_floor [expr {[tcl::mathfunc::min {*}[lmap net $shielded {
    lindex [dict get $track "$net above"] 0}]] - 1.0}]

proc mim_column {name side units x_left y_bottom {flip 0}} {
    global cells
    set cell [dict get $cells "mim $side $units"]
    set ox [expr {$x_left + $side / 2.0 + 0.93}]
    set oy [expr {$y_bottom + ($units * ($side + 1.6) - 1.2) / 2.0}]
    place $cell $name $ox $oy $flip
    return [list $ox $oy]
}

# m4 in stack coordinates, measured from the top-plate edge of the column
proc stack_m4 {edge sense u0 y0 u1 y1} {
    set x0 [expr {$edge + $sense * $u0}]
    set x1 [expr {$edge + $sense * $u1}]
    rect m4 [expr {min($x0, $x1)}] $y0 [expr {max($x0, $x1)}] $y1
}

proc mim_stack {groups x_left y_bottom {mirror 0}} {
    global drop_width drop_pitch group_gap gate_gap shielded gate_floor
    set widest [tcl::mathfunc::max {*}[lmap {name side units top bottom} $groups {set side}]]
    set x_right [expr {$x_left + $widest + 1.86}]
    set edge [expr {$mirror ? $x_right : $x_left}]
    set sense [expr {$mirror ? -1 : 1}]
    set y $y_bottom
    set k 0
    set slot 0
    foreach {name side units top bottom} $groups {
        set x_column [expr {$mirror ? $x_right - $side - 1.86 : $x_left}]
        mim_column $name $side $units $x_column $y $mirror
        set y_top [expr {$y + $units * ($side + 1.6)}]
        set jog0 [expr {$y + 0.7}]
        set jog1 [expr {$jog0 + $drop_width}]
        set top_u [expr {-0.5 - $drop_width / 2.0 - $slot * $drop_pitch}]
        set bottom_u [expr {$widest + 1.86 + 0.5 + $drop_width / 2.0 + $k * $drop_pitch}]
        stack_m4 $edge $sense [expr {$top_u - $drop_width / 2.0}] $jog0 1.2 $jog1
        stack_m4 $edge $sense [expr {$side + 1.36}] $jog0 [expr {$bottom_u + $drop_width / 2.0}] $jog1
        pin $top above [expr {$edge + $sense * $top_u}] $jog1 m4
        pin $bottom above [expr {$edge + $sense * $bottom_u}] $jog1 m4
        if {$top in $shielded} {
            incr slot
            set shield_u [expr {$top_u - $drop_pitch}]
            set shield_x [expr {$edge + $sense * $shield_u}]
            stack_m4 $edge $sense [expr {$shield_u - $drop_width / 2.0}] $gate_floor \
                [expr {$shield_u + $drop_width / 2.0}] $y_top
            pin VSS above $shield_x $jog1 m4
        }
        set y [expr {$y_top + ($top in $shielded ? $gate_gap : $group_gap)}]
        incr k
        incr slot
    }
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
        pin VSS above $xd $yd m4
    }
}

# Side a's gate drop lands on ga's leftmost pin in the row, so that the
# gate track ends at its drop. Each gap takes a drop a group, and the
# top-plate side one more for the shield.
set groups [expr {[llength [lindex $stacks 0]] / 5}]
set bottom_fan [expr {0.5 + $groups * $drop_pitch}]
set top_fan [expr {$bottom_fan + $drop_pitch}]
set first_gate [tcl::mathfunc::min {*}[lmap p [lsearch -all -inline -index 0 $pins ga] {
    lindex $p 2}]]
set x [expr {$first_gate + 0.5 + $drop_width / 2.0}]
set x [expr {[mim_stack [lindex $stacks 0] $x $band_bottom] + 2 * $bottom_fan}]
set x [expr {[mim_stack [lindex $stacks 1] $x $band_bottom 1] + $top_fan}]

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
    mim_stack [list CI$c $cint_side 2 $top $bottom] $x [expr {$band_bottom + $pitch_y}]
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

set edge [expr {1.5 + [llength $shared] * $jumper_pitch + 1.0}]
foreach key [dict keys $track] {
    set span([dict get $track $key]) {}
}
foreach p $pins {
    lassign $p net side xp
    lappend span([dict get $track "$net $side"]) $xp
}

# jumpers between the two halves of a shared net
set xj -1.5
foreach net $shared {
    set y0 [lindex [dict get $track "$net below"] 0]
    set y1 [lindex [dict get $track "$net above"] 0]
    via2 $xj $y0
    via2 $xj $y1
    rect m2 [expr {$xj - 0.14}] $y0 [expr {$xj + 0.14}] $y1
    lappend span([dict get $track "$net below"]) $xj
    lappend span([dict get $track "$net above"]) $xj
    set xj [expr {$xj - $jumper_pitch}]
}
foreach net $ports {
    lappend span([dict get $track "$net above"]) [expr {0.5 - $edge}]
}

foreach key [array names span] {
    lassign $key yt width
    set x0 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.5}]
    set x1 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.5}]
    rect m3 $x0 [expr {$yt - $width / 2.0}] $x1 [expr {$yt + $width / 2.0}]
}

foreach p $pins {
    lassign $p net side xp yp layer
    set yt [lindex [dict get $track "$net $side"] 0]
    if {$layer eq "m2"} {
        via2 $xp $yt
        rect m2 [expr {$xp - 0.14}] [expr {min($yp, $yt)}] [expr {$xp + 0.14}] [expr {max($yp, $yt)}]
    } else {
        via3 $xp $yt [expr {$drop_width / 2.0 - 0.1}]
        rect m4 [expr {$xp - $drop_width / 2.0}] [expr {$yt - 0.165}] [expr {$xp + $drop_width / 2.0}] $yp
    }
}

set index 0
foreach net $ports {
    lassign [dict get $track "$net above"] yt width
    rect m3 [expr {-$edge}] [expr {$yt - $width / 2.0}] [expr {1.0 - $edge}] [expr {$yt + $width / 2.0}]
    label $net c m3
    port make [incr index]
}

gds write int1.gds
quit -noprompt
