# Channel layout

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile
namespace import strand_tile::*

set build [start_block $root]
addpath [file join $build mag]

# Sub-cell geometry

set ring_labels {TAIL_GATE EN VDD VSS OUTP OUTN S1P S1N S2P S2N S3P S3N S4P S4N}
set gm_labels {INP INN PBIAS TG_A TG_B VDD VSS}
set bias_labels {IREF PBIAS VSS}
foreach {cell labels} [list ring $ring_labels gm $gm_labels bias $bias_labels] {
    dict set boxes $cell cell [cell_box $cell cell]
    foreach label $labels {
        dict set boxes $cell $label [cell_box $cell $label]
    }
}

# Placement

# Place a cell with its bounding box's lower left at x y
#
# orientation is 0, h (mirrored left to right) or v (mirrored top to
# bottom). Returns the placement, which maps the sub-cell's boxes.
proc put {cell orientation x y} {
    global boxes
    lassign [dict get $boxes $cell cell] x1 y1 x2 y2
    switch -- $orientation {
        0 {set origin_x [expr {$x - $x1}]; set origin_y [expr {$y - $y1}]}
        h {set origin_x [expr {$x + $x2}]; set origin_y [expr {$y - $y1}]}
        v {set origin_x [expr {$x - $x1}]; set origin_y [expr {$y + $y2}]}
        default {error "orientation '$orientation' is not 0, h or v"}
    }
    set origin_x [on_grid [format %.3f $origin_x] "x of $cell"]
    set origin_y [on_grid [format %.3f $origin_y] "y of $cell"]
    box values ${origin_x}um ${origin_y}um ${origin_x}um ${origin_y}um
    if {$orientation eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    return [list $cell $orientation $origin_x $origin_y]
}

# Map a box of a placed sub-cell into the channel
proc mapped {placement what} {
    global boxes
    lassign $placement cell orientation origin_x origin_y
    lassign [dict get $boxes $cell $what] x1 y1 x2 y2
    switch -- $orientation {
        0 {return [list [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]]}
        h {return [list [expr {$origin_x - $x2}] [expr {$origin_y + $y1}] [expr {$origin_x - $x1}] [expr {$origin_y + $y2}]]}
        v {return [list [expr {$origin_x + $x1}] [expr {$origin_y - $y2}] [expr {$origin_x + $x2}] [expr {$origin_y - $y1}]]}
    }
}

# Label a placed sub-cell's terminal as a port of the channel
#
# The label sits on a copy of the terminal's metal in the channel cell, so
# that it is attached to paint of the top cell.
proc port_on {name layer box} {
    paint_rect $layer {*}$box
    pin $name $layer {*}$box
}

# Label a net of a placed sub-cell without making it a port
proc name_on {name layer box} {
    paint_rect $layer {*}$box
    lassign $box x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

file delete -force [file join $build mag channel.mag]
load channel -force

set ring_width $strand_tile::ring_width
set clearance 1.5

# Ring A sits this much higher in its p+ ring, so that no piece of one
# ring's side column comes within the extraction's 8 um coupling reach of
# the other's
set separation 5.0
set lane 6.0
set gap 1.5

# Column of the transconductor and the bias mirror
#
# The transconductor is mirrored so that its outputs face the rings. The
# bias mirror sits above it, mirrored so that its PBIAS faces the
# transconductor's PBIAS.
lassign [dict get $boxes gm cell] gx1 gy1 gx2 gy2
set gm_width [expr {$gx2 - $gx1}]
set gm_height [expr {$gy2 - $gy1}]
set gm [put gm h 0 0]
set gm_pbias [mapped $gm PBIAS]

lassign [dict get $boxes bias cell] bx1 by1 bx2 by2
set bias_x [expr {[centre $gm_pbias x] - [centre [dict get $boxes bias PBIAS] x] + $bx1}]
set bias_x [expr {round($bias_x / 0.005) * 0.005}]
if {$bias_x < 0 || $bias_x + $bx2 - $bx1 > $gm_width} {
    error "the bias mirror reaches out of the column, from $bias_x um over [expr {$bx2 - $bx1}] um"
}
set bias [put bias v $bias_x [expr {$gm_height + $gap}]]
set bias_pbias [mapped $bias PBIAS]

# Rings in closed p+ rings of their own, ring B below ring A
#
# Both p+ rings are grounded, and ring A's lower side is ring B's upper
# side, so one grounded ring separates the rings.
lassign [dict get $boxes ring cell] rx1 ry1 rx2 ry2
set enclosure_left [expr {$gm_width + $lane}]
set inner_width [expr {$rx2 - $rx1 + 2 * $clearance}]
set inner_height [expr {$ry2 - $ry1 + 2 * $clearance}]
set ring_b_guard [guard_ring p [expr {$enclosure_left + $ring_width}] $ring_width \
    [expr {$enclosure_left + $ring_width + $inner_width}] [expr {$ring_width + $inner_height}]]
lassign [dict get $ring_b_guard inner] - - - ring_b_inner_top
set ring_a_guard [guard_ring p [expr {$enclosure_left + $ring_width}] [expr {$ring_b_inner_top + $ring_width}] \
    [expr {$enclosure_left + $ring_width + $inner_width}] [expr {$ring_b_inner_top + $ring_width + $inner_height + $separation}]]
set placements [dict create]
foreach name {a b} guard [list $ring_a_guard $ring_b_guard] extra [list $separation 0] {
    lassign [dict get $guard inner] llx lly
    dict set placements $name [put ring 0 [expr {$llx + $clearance}] [expr {$lly + $clearance + $extra}]]
}
set ring_a [dict get $placements a]
set ring_b [dict get $placements b]

# Lane between the column and the rings

set lane_left $gm_width
set x_vdd [expr {$lane_left + 0.8}]
set x_en [expr {$lane_left + 1.9}]
set x_vss [expr {$lane_left + 5.2}]

# Order the tail-gate risers so that neither jog crosses the other riser
#
# A jog runs from the transconductor's edge to its own riser, so it passes
# only the riser nearer the edge. The nearer riser goes to the net whose
# jog would otherwise cross the other's span.
proc span {net} {
    global gm ring_a ring_b
    set placement [expr {$net eq "A" ? $ring_a : $ring_b}]
    set from [centre [mapped $gm TG_$net] y]
    set to [centre [mapped $placement TAIL_GATE] y]
    return [list $from [expr {min($from, $to) - 0.5}] [expr {max($from, $to) + 0.5}]]
}
lassign [span A] a_from a_low a_high
lassign [span B] b_from b_low b_high
set near [expr {$lane_left + 3.0}]
set far [expr {$lane_left + 4.1}]
if {$b_from < $a_low || $b_from > $a_high} {
    set x_tg_a $near
    set x_tg_b $far
} elseif {$a_from < $b_low || $a_from > $b_high} {
    set x_tg_a $far
    set x_tg_b $near
} else {
    error "the tail-gate jogs cross each other's riser in either order"
}

# Draw a metal2 jog from x1 to x2 at y, with a via2 at the lane end
proc jog {y x1 x2 lane_x} {
    track $y $x1 $x2
    via2 $lane_x $y
}

# Return the ends of a riser, at least long enough for the metal3 area rule
proc riser_span {y1 y2} {
    set shortest 0.8
    if {abs($y2 - $y1) >= $shortest} {
        return [list $y1 $y2]
    }
    set middle [expr {($y1 + $y2) / 2.0}]
    return [list [expr {$middle - $shortest / 2.0}] [expr {$middle + $shortest / 2.0}]]
}

# Tail gates from the transconductor's diodes to each ring
foreach name {A B} placement [list $ring_a $ring_b] lane_x [list $x_tg_a $x_tg_b] {
    set from [mapped $gm TG_$name]
    set to [mapped $placement TAIL_GATE]
    set from_y [centre $from y]
    set to_y [centre $to y]
    jog $from_y [lindex $from 0] $lane_x $lane_x
    riser $lane_x {*}[riser_span $from_y $to_y]
    jog $to_y $lane_x [lindex $to 2] $lane_x
}

# Bias current from the bias mirror to the transconductor's tails
set pbias_x [centre $gm_pbias x]
riser $pbias_x [lindex $gm_pbias 1] [lindex $bias_pbias 3]

# EN to both rings on metal4, joined on a metal3 riser in the lane
set en_ys {}
foreach placement [list $ring_a $ring_b] {
    set en [mapped $placement EN]
    set en_x [centre $en x]
    set en_y [centre $en y]
    via3 $en_x $en_y
    wire4 $en_y $x_en $en_x
    via3 $x_en $en_y
    lappend en_ys $en_y
}
riser $x_en {*}[riser_span [tcl::mathfunc::min {*}$en_ys] [tcl::mathfunc::max {*}$en_ys]]

# VDD from each ring's n+ ring and the transconductor's to a riser in the lane
set vdd_ys {}
foreach placement [list $ring_a $ring_b] {
    set vdd [mapped $placement VDD]
    set y [centre $vdd y]
    via1 [centre $vdd x] $y
    jog $y $x_vdd [centre $vdd x] $x_vdd
    lappend vdd_ys $y
}
set gm_vdd [mapped $gm VDD]
set y [centre $gm_vdd y]
via1 [centre $gm_vdd x] $y
jog $y $x_vdd [centre $gm_vdd x] $x_vdd
lappend vdd_ys $y
riser $x_vdd [tcl::mathfunc::min {*}$vdd_ys] [tcl::mathfunc::max {*}$vdd_ys]

# VSS of the bias mirror, from its p+ ring on top to ring A's p+ ring
set bias_vss [mapped $bias VSS]
set y [centre $bias_vss y]
via1 [centre $bias_vss x] $y
jog $y [centre $bias_vss x] $x_vss $x_vss
set ring_a_top [dict get $ring_a_guard top]
set ring_a_left [dict get $ring_a_guard left]
riser $x_vss [expr {$ring_a_top}] $y
via2 $x_vss $ring_a_top
track $ring_a_top $x_vss $ring_a_left
via1 $ring_a_left $ring_a_top

# VSS of the transconductor, bridged on metal1 to ring B's p+ ring
set gm_vss [mapped $gm VSS]
lassign [dict get $ring_b_guard outer] ring_b_left ring_b_bottom
paint_rect m1 [lindex $gm_vss 0] [lindex $gm_vss 1] [expr {$ring_b_left + $ring_width}] [lindex $gm_vss 3]

# Each ring's p+ rings bridged to its enclosing ring along the bottom
foreach placement [list $ring_a $ring_b] guard [list $ring_a_guard $ring_b_guard] {
    set cell [mapped $placement cell]
    lassign [dict get $guard inner] - inner_bottom
    set vss [mapped $placement VSS]
    for {set x [lindex $vss 0]} {$x < [lindex $cell 2] - 2.0} {set x [expr {$x + 20.0}]} {
        paint_rect m1 $x $inner_bottom [expr {$x + 1.0}] [expr {[lindex $cell 1] + $ring_width}]
    }
}

# Pins
set gm_inp [mapped $gm INP]
set gm_inn [mapped $gm INN]
port_on INP m2 $gm_inp
port_on INN m2 $gm_inn
set bias_iref [mapped $bias IREF]
port_on IREF m3 $bias_iref
port_on EN m3 [list [expr {$x_en - 0.17}] [expr {[tcl::mathfunc::max {*}$en_ys] - 0.5}] [expr {$x_en + 0.17}] [tcl::mathfunc::max {*}$en_ys]]
port_on VDD m3 [list [expr {$x_vdd - 0.17}] [expr {[tcl::mathfunc::max {*}$vdd_ys] - 0.5}] [expr {$x_vdd + 0.17}] [tcl::mathfunc::max {*}$vdd_ys]]
lassign [dict get $ring_b_guard outer] x1 y1
port_on VSS m1 [list $x1 $y1 [expr {$x1 + 1.0}] [expr {$y1 + $ring_width}]]
foreach name {A B} placement [list $ring_a $ring_b] {
    port_on OUT${name}_P m3 [mapped $placement OUTP]
    port_on OUT${name}_N m3 [mapped $placement OUTN]
}

# Stage outputs named in the top cell, so that benches can probe them
foreach name {A B} placement [list $ring_a $ring_b] {
    foreach stage {1 2 3 4} {
        foreach side {P N} {
            name_on R${name}_S$stage$side m3 [mapped $placement S$stage$side]
        }
    }
}

# Write the views, ports in the schematic's order
write_cell channel {VDD VSS INP INN IREF EN OUTA_P OUTA_N OUTB_P OUTB_N} $build
quit -noprompt
