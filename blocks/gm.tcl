# Transconductor layout

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile
namespace import strand_tile::*

set build [start_block $root]

# Start from no layout, so that a failed build leaves none behind
file delete -force [file join $build mag gm.mag] [file join $build gds gm.gds]
load gm -force

# Devices of each unit, as {source drain gate}
set devices {
    MTA1 {VDD TA1 PBIAS}  MTB1 {VDD TB1 PBIAS}
    MTA2 {TA1 SA PBIAS}   MTB2 {TB1 SB PBIAS}
    MINA {SA TG_A INN}    MINB {SB TG_B INP}
    MDA1 {DA1 TG_A TG_A}  MDB1 {DB1 TG_B TG_B}
    MDA2 {DA2 DA1 TG_A}   MDB2 {DB2 DB1 TG_B}
    MDA3 {DA3 DA2 TG_A}   MDB3 {DB3 DB2 TG_B}
    MDA4 {VSS DA3 TG_A}   MDB4 {VSS DB3 TG_B}
}

# Matched pairs, each the devices of its two sides
set matched {
    tail {{MTA1 MTA2} {MTB1 MTB2}}
    pair {MINA MINB}
    diode {{MDA1 MDA2 MDA3 MDA4} {MDB1 MDB2 MDB3 MDB4}}
}

# Rows of each region, from the bottom up
#
# A row is {name cell dummy pattern flips shift}. The pattern names the
# device of each unit and is symmetric about the row's centre. flips gives
# each device's orientation: 0 puts its source and drain pads below the
# row and its gate pad above, 1 the other way round. shift moves the row
# right of centre.
#
# TG_A and TG_B feed ring A and ring B, whose coupling must stay near zero,
# so no channel carries both. The pair rows turn A and B units opposite
# ways, so that each side of a row carries the drains of one device only,
# and both rows give B's drains to the channel between them. The diode rows
# hold one device each, in the order A B B A, and the channel between the
# upper A and B rows carries no TG net. TG_A is collected on the right and
# TG_B on the left.
proc pattern {units a b} {
    lmap unit $units {expr {$unit eq "A" ? $a : $b}}
}
set abba8 {A B B A A B B A}
set baab8 {B A A B B A A B}
set abba16 [concat $abba8 $abba8]
set offset 0.475
set pmos_rows [list \
    p1 pfet_w4_l4 pfet_w4_l4_dummy [pattern $abba16 MINA MINB] {MINA 0 MINB 1 dummy 0} 0 \
    p2 pfet_w4_l4 pfet_w4_l4_dummy [pattern $abba16 MINA MINB] {MINA 1 MINB 0 dummy 0} $offset \
    t4 pfet_w4_l8 pfet_w4_l8_dummy [pattern $baab8 MTA2 MTB2] {* 0} 0 \
    t3 pfet_w4_l8 pfet_w4_l8_dummy [pattern $abba8 MTA1 MTB1] {* 1} $offset \
    t2 pfet_w4_l8 pfet_w4_l8_dummy [pattern $baab8 MTA1 MTB1] {* 0} 0 \
    t1 pfet_w4_l8 pfet_w4_l8_dummy [pattern $abba8 MTA2 MTB2] {* 1} $offset]
set nmos_rows [list \
    a_low nfet_w2_l8 nfet_w2_l8_dummy {MDA2 MDA3 MDA3 MDA2 MDA2 MDA3 MDA3 MDA2} {* 1} 0 \
    b_low nfet_w2_l8 nfet_w2_l8_dummy {MDB2 MDB3 MDB3 MDB2 MDB2 MDB3 MDB3 MDB2} {* 0} $offset \
    b_high nfet_w2_l8 nfet_w2_l8_dummy {MDB4 MDB1 MDB1 MDB4 MDB4 MDB1 MDB1 MDB4} {* 1} 0 \
    a_high nfet_w2_l8 nfet_w2_l8_dummy {MDA4 MDA1 MDA1 MDA4 MDA4 MDA1 MDA1 MDA4} {* 0} $offset]

# Channels between the rows, from the bottom up
#
# In a channel shared by two rows, the lower row's nets take the lower
# tracks and the upper row's nets the upper ones, so that straps from the
# two rows do not overlap. Each TG track in the pair region has another
# track between it and each pair row beside it, which shields it from the
# other TG net's diffusion in that row.
set pmos_channels {
    p_bottom {TG_A SA INP}
    p_pair {SB TG_B INN}
    p_source {INP TG_A SA SB TA1 TB1}
    p_bias_low {PBIAS}
    p_middle {VDD TA1 TB1}
    p_bias_high {PBIAS}
    p_top {SA SB TA1 TB1}
}
set nmos_channels {
    n_gate_a {TG_A}
    n_chain {DA1 DA2 DA3 VSS DB3 DB2 DB1}
    n_gate_b {TG_B}
    n_drain {DB1 DB3 VSS DA3 DA1}
    n_top {TG_A}
}

# The two channels between A and B diode rows get the same height, so that
# the A and B rows share one centroid
set channel_floor {n_drain 7}

# Space between a ring's inside and its widest row, between a ring's
# inside and its outer channels, and between the outer edges of rings.
# Magic draws the thick-oxide marker 0.215 um beyond a p+ ring and over
# the whole n-well of an n+ ring, 0.35 um beyond the ring. The markers
# must stay 0.7 um apart (hvi.2a), so the rings are 1.3 um apart.
set margin 0.6
set ring_gap 1.3
set channel_margin 0.2

# Return the units of a row, dummies included
proc row_units {cell dummy pattern bulk_net} {
    global devices
    set units {}
    foreach device $pattern {
        lappend units [concat [list $cell] [dict get $devices $device]]
    }
    return [with_dummies $units [list $dummy $bulk_net $bulk_net $bulk_net]]
}

# Return the orientation of each unit of a row, dummies included
proc row_flips {pattern flips} {
    set result {}
    foreach device [concat dummy $pattern dummy] {
        if {[dict exists $flips $device]} {
            lappend result [dict get $flips $device]
        } else {
            lappend result [dict get $flips *]
        }
    }
    return $result
}

# Number of track places in a channel
proc track_count {channel nets} {
    global channel_floor
    set count [llength $nets]
    if {[dict exists $channel_floor $channel]} {
        set count [expr {max($count, [dict get $channel_floor $channel])}]
    }
    return $count
}

# Lay out a stack of alternating channels and rows from the bottom up
#
# A row's pads reach 0.65 um beyond its diffusion on the source and drain
# side and 1.03 um on the gate side. Returns a dict of each channel's
# tracks and limits and each row's diffusion bottom, and the stack's top.
proc stack {channels rows bottom} {
    set layout [dict create]
    set y $bottom
    set names [dict keys $channels]
    foreach {row cell dummy pattern flips shift} $rows channel [lrange $names 0 end-1] {
        set nets [dict get $channels $channel]
        set top [expr {$y + [channel_height [track_count $channel $nets]]}]
        dict set layout $channel [dict create tracks [track_positions $nets $y] bottom $y top $top]
        set y $top
        set orientations [row_flips $pattern $flips]
        set width [dict get [finger_geometry $cell] w]
        set diffusion [expr {$y + (1 in $orientations ? 1.03 : 0.65)}]
        dict set layout $row [dict create diffusion [format %.3f $diffusion] bottom $y]
        set y [format %.3f [expr {$diffusion + $width + (0 in $orientations ? 1.03 : 0.65)}]]
    }
    set channel [lindex $names end]
    set nets [dict get $channels $channel]
    set top [expr {$y + [channel_height [track_count $channel $nets]]}]
    dict set layout $channel [dict create tracks [track_positions $nets $y] bottom $y top $top]
    return [list $layout [format %.3f $top]]
}

# Widest row of a region, with the offset between its rows
proc widest {rows bulk_net} {
    global offset
    set result 0.0
    foreach {row cell dummy pattern flips shift} $rows {
        set result [expr {max($result, [row_width [cells_of [row_units $cell $dummy $pattern $bulk_net]]])}]
    }
    return [expr {$result + $offset}]
}

set pmos_width [expr {ceil([widest $pmos_rows VDD] + 2 * $margin)}]
set nmos_width [expr {ceil([widest $nmos_rows VSS] + 2 * $margin)}]
set inner_width [expr {max($pmos_width, $nmos_width)}]

# Place the rows of one region and record every unit
#
# Each row is centred, less half the offset, and moved right by its
# shift. Returns the terminals of each row and its left and right ends.
set units_placed {}
proc place_rows {layout rows bulk_net width} {
    global offset units_placed
    set terminals [dict create]
    foreach {row cell dummy pattern flips shift} $rows {
        set units [row_units $cell $dummy $pattern $bulk_net]
        set row_width [row_width [cells_of $units]]
        set x [on_grid [format %.3f [expr {round(($width - $row_width - $offset) / 2.0 / 0.005) * 0.005 + $shift}]] "$row x"]
        set info [finger_geometry $cell]
        set pitch [dict get $info pitch]
        set finger_width [dict get $info w]
        set diffusion [dict get $layout $row diffusion]
        set row_terminals {}
        set unit_x $x
        foreach unit $units device [concat dummy $pattern dummy] flip [row_flips $pattern $flips] {
            set origin [expr {$flip ? $diffusion + $finger_width : $diffusion}]
            lappend row_terminals {*}[row [list $unit] $unit_x $origin $flip]
            if {$device ne "dummy"} {
                lappend units_placed [list $device [expr {$unit_x + $pitch / 2.0}] [expr {$diffusion + $finger_width / 2.0}]]
            }
            set unit_x [expr {$unit_x + $pitch}]
        }
        dict set terminals $row $row_terminals
        dict set terminals $row,x $x
        dict set terminals $row,end [expr {$x + $row_width}]
    }
    return $terminals
}

# NMOS region at the bottom
set nmos_bottom 0.0
lassign [stack $nmos_channels $nmos_rows [expr {$nmos_bottom + $channel_margin}]] nmos_layout nmos_top
set nmos_terminals [place_rows $nmos_layout $nmos_rows VSS $inner_width]

# PMOS region above it
set pmos_bottom [expr {ceil($nmos_top + $channel_margin) + 2 * 0.41 + $ring_gap}]
lassign [stack $pmos_channels $pmos_rows [expr {$pmos_bottom + $channel_margin}]] pmos_layout pmos_top
set pmos_terminals [place_rows $pmos_layout $pmos_rows VDD $inner_width]
set layout [dict merge $nmos_layout $pmos_layout]

# Check the centroids of every matched pair
foreach {pair sides} $matched {
    lassign [matched_centroids $units_placed $sides] x y
    puts [format "gm centroid of the %s: x %.3f y %.3f on both sides" $pair $x $y]
}

# Guard rings
#
# The resistor's p+ ring sits right of the PMOS ring. The NMOS ring is
# widened to come within a bridge of at least 0.1 um of it, and the bridge
# is filled with p+ diffusion and metal1, so that the two rings share VSS.
# Rings that nearly touch would leave the local interconnect of their
# contact pieces closer than its spacing rule, or a gap in the thick-oxide
# marker.
set pmos_ring [guard_ring n 0 $pmos_bottom $inner_width [expr {$pmos_top + $channel_margin}]]
set resistor_outer_left [expr {[lindex [dict get $pmos_ring outer] 2] + $ring_gap}]
set nmos_ring_width [expr {floor($resistor_outer_left - 0.41 - 0.1)}]
set nmos_ring [guard_ring p 0 $nmos_bottom $nmos_ring_width [expr {$nmos_top + $channel_margin}]]

# Resistor string
#
# Seven units in series from SA to SB with a dummy at each end, joined
# alternately at the top and the bottom.
set resistor_pitch 0.9
set resistor_extent {0.105 0 0.795 56.125}
set resistor_pads {low {0.105 0 0.795 2.16} high {0.105 53.965 0.795 56.125}}
set resistor_units 7
set resistor_margin 0.5

# Check the leaf against the drawing constants
foreach cell {res_unit res_dummy} {
    load $cell
    select top cell
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    select top cell
    set drawn {}
    foreach value [box values] {
        lappend drawn [format %.3f [expr {double($value) / $per_um}]]
    }
    foreach value $drawn expected $resistor_extent {
        if {abs($value - $expected) > 0.0025} {
            error "leaf $cell spans $drawn, expected $resistor_extent"
        }
    }
}
load gm

set resistor_row [concat res_dummy [lrepeat $resistor_units res_unit] res_dummy]
lassign $resistor_extent extent_x1 extent_y1 extent_x2 extent_y2
set string_width [expr {([llength $resistor_row] - 1) * $resistor_pitch + $extent_x2 - $extent_x1}]
set resistor_left [expr {$resistor_outer_left + 0.41}]
set resistor_inner_width [expr {ceil($string_width + 2 * $resistor_margin)}]
set resistor_top [lindex [dict get $pmos_ring inner] 3]
set resistor_inner_height [expr {ceil($extent_y2 - $extent_y1 + 2 * $resistor_margin)}]
set resistor_ring [guard_ring p $resistor_left [expr {$resistor_top - $resistor_inner_height}] \
    [expr {$resistor_left + $resistor_inner_width}] $resistor_top]
lassign [dict get $nmos_ring outer] - - bridge_left bridge_top
lassign [dict get $resistor_ring outer] bridge_right bridge_bottom
if {$bridge_bottom >= $bridge_top} {
    error "the resistor's ring does not reach down to the NMOS ring"
}

# Run the fill 0.03 um past the rings' ends, because Magic draws each
# ring's thick-oxide marker 0.03 um wider than the fill's, and the step
# would leave a notch under the marker's 0.7 um spacing (hvi.2a)
paint_rect mvpsubdiff $bridge_left [expr {$bridge_bottom - 0.03}] $bridge_right [expr {$bridge_top + 0.03}]
paint_rect m1 $bridge_left $bridge_bottom $bridge_right $bridge_top
set string_x [on_grid [format %.3f [expr {round(($resistor_left + ($resistor_inner_width - $string_width) / 2.0 - $extent_x1) / 0.005) * 0.005}]] "string x"]
set string_y [on_grid [format %.3f [expr {$resistor_top - $resistor_margin - $extent_y2}]] "string y"]
set resistor_x {}
foreach cell $resistor_row x [row_positions [llength $resistor_row] $resistor_pitch $string_x] {
    place $cell $x $string_y
    lappend resistor_x $x
}

# Return a resistor pad's box in place
proc resistor_pad {x side} {
    global resistor_pads string_y
    lassign [dict get $resistor_pads $side] x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$string_y + $y1}] [expr {$x + $x2}] [expr {$string_y + $y2}]]
}

# Join the units in series
set unit_x [lrange $resistor_x 1 end-1]
set side high
for {set index 0} {$index < $resistor_units - 1} {incr index} {
    lassign [resistor_pad [lindex $unit_x $index] $side] x1 y1
    lassign [resistor_pad [lindex $unit_x [expr {$index + 1}]] $side] - - x2 y2
    paint_rect m1 $x1 $y1 $x2 $y2
    set side [expr {$side eq "high" ? "low" : "high"}]
}
set resistor_ends [dict create SA [resistor_pad [lindex $unit_x 0] low] SB [resistor_pad [lindex $unit_x end] $side]]

# Tie the dummies to the ring halfway up
set resistor_inner [dict get $resistor_ring inner]
set tie_y [expr {$string_y + ($extent_y1 + $extent_y2) / 2.0}]
foreach x [list [lindex $resistor_x 0] [lindex $resistor_x end]] edge [list [lindex $resistor_inner 0] [lindex $resistor_inner 2]] {
    set middle [expr {$x + ($extent_x1 + $extent_x2) / 2.0}]
    paint_rect m1 [expr {min($middle, $edge) - 0.2}] [expr {$tie_y - 0.2}] [expr {max($middle, $edge) + 0.2}] [expr {$tie_y + 0.2}]
}

# Well taps across the tail and pair rows
#
# The centres of the tail rows and of the pair rows lie more than 15 um
# from the ring, which the latch-up rule LU.3 forbids. Each tap runs along
# the middle of a channel, its diffusion and local interconnect pass under
# the straps, and it joins the ring's metal1 at each end only.
proc well_tap {channel} {
    global layout inner_width
    set y [expr {([dict get $layout $channel bottom] + [dict get $layout $channel top]) / 2.0}]
    paint_rect mvnsubdiff 0 [expr {$y - 0.205}] $inner_width [expr {$y + 0.205}]
    paint_rect locali 0.2 [expr {$y - 0.085}] [expr {$inner_width - 0.2}] [expr {$y + 0.085}]
    for {set x 0.5} {$x < $inner_width - 0.4} {set x [expr {$x + 2.0}]} {
        paint_rect mvnsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    foreach {x side} [list 0.4 -1 [expr {$inner_width - 0.4}] 1] {
        paint_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        paint_rect m1 [expr {min($x - 0.15, $x + $side * 0.7)}] [expr {$y - 0.15}] [expr {max($x + 0.15, $x + $side * 0.7)}] [expr {$y + 0.15}]
    }
}
well_tap p_middle
well_tap p_pair

# Shields between the A and B diode rows
#
# Magic couples facing poly edges up to 8 um apart, and only poly between
# them shields. A poly line on VSS, with local interconnect along it, runs
# along the middle of each channel that parts an A row from a B row, and
# joins the ring's metal1 at each end.
proc poly_shield {channel right} {
    global layout
    set y [expr {([dict get $layout $channel bottom] + [dict get $layout $channel top]) / 2.0}]
    paint_rect poly 0.6 [expr {$y - 0.2}] [expr {$right - 0.6}] [expr {$y + 0.2}]
    paint_rect locali 0.635 [expr {$y - 0.15}] [expr {$right - 0.635}] [expr {$y + 0.15}]
    foreach {x side} [list 0.8 -1 [expr {$right - 0.8}] 1] {
        paint_rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        set inner [expr {$x + $side * 0.4}]
        paint_rect locali [expr {min($x, $inner) - 0.165}] [expr {$y - 0.085}] [expr {max($x, $inner) + 0.165}] [expr {$y + 0.085}]
        paint_rect viali [expr {$inner - 0.085}] [expr {$y - 0.085}] [expr {$inner + 0.085}] [expr {$y + 0.085}]
        set outer [expr {$side < 0 ? -0.2 : $right + 0.2}]
        paint_rect m1 [expr {min($inner - 0.15, $outer)}] [expr {$y - 0.15}] [expr {max($inner + 0.15, $outer)}] [expr {$y + 0.15}]
    }
}
poly_shield n_chain $nmos_ring_width
poly_shield n_drain $nmos_ring_width

# Tie each row's end dummies to its ring
proc tie_dummies {terminals rows ring} {
    lassign [dict get $ring inner] left bottom right top
    foreach {row cell dummy pattern flips shift} $rows {
        set row_terminals [dict get $terminals $row]
        lassign [lindex $row_terminals 0] net x y1 y2
        paint_rect m1 [expr {$left - 0.2}] $y1 [expr {$x + 0.14}] $y2
        lassign [lindex $row_terminals end-1] net x y1 y2
        paint_rect m1 [expr {$x - 0.14}] $y1 [expr {$right + 0.2}] $y2
    }
}
tie_dummies $nmos_terminals $nmos_rows $nmos_ring
tie_dummies $pmos_terminals $pmos_rows $pmos_ring

# Strap every channel to the rows above and below it
proc strap_region {layout channels rows terminals} {
    set names [dict keys $channels]
    set row_names {}
    foreach {row cell dummy pattern flips shift} $rows {
        lappend row_names $row
    }
    set reach [dict create]
    foreach channel $names index [lsearch -all $names *] {
        set nearby {}
        foreach neighbour [list [lindex $row_names [expr {$index - 1}]] [lindex $row_names $index]] {
            if {$neighbour ne ""} {
                lappend nearby {*}[dict get $terminals $neighbour]
            }
        }
        set info [dict get $layout $channel]
        dict set reach $channel [connect $nearby [dict get $info tracks] [dict get $info bottom] [dict get $info top]]
    }
    return $reach
}
set reach [dict merge \
    [strap_region $nmos_layout $nmos_channels $nmos_rows $nmos_terminals] \
    [strap_region $pmos_layout $pmos_channels $pmos_rows $pmos_terminals]]

# Return a track's y centre
proc track_y {channel net} {
    global layout
    return [dict get $layout $channel tracks $net]
}

# Widen a track's extent to reach more points
set extra [dict create]
proc reach_to {channel net args} {
    global extra
    foreach x $args {
        dict lappend extra $channel,$net $x
    }
}

# Risers, each {x channels}
#
# TG_B rises at the left inside the rings and TG_A at the right, each more
# than 8 um from the nearest track of the other.
set riser_pitch 0.9
set right [expr {$inner_width - 0.2}]
set risers [dict create \
    TG_B [list 0.2 {p_pair n_gate_b}] \
    TG_A [list $right {p_source p_bottom n_top n_gate_a}]]
foreach {net channels} {
    INP {p_bottom p_source}
    SB {p_top p_source p_pair}
    SA {p_top p_source p_bottom}
    TB1 {p_top p_middle p_source}
    TA1 {p_top p_middle p_source}
} step {2 3 4 5 6} {
    dict set risers $net [list [expr {$right - $step * $riser_pitch}] $channels]
}
foreach {net channels} {
    DA1 {n_chain n_drain}
    DB1 {n_chain n_drain}
    DA3 {n_chain n_drain}
    DB3 {n_chain n_drain}
} step {1 2 3 4} {
    dict set risers $net [list [expr {$right - $step * $riser_pitch}] $channels]
}

# Bias riser at the centre of the tail rows, up to the top edge
set bias_x [expr {$inner_width / 2.0}]
dict set risers PBIAS [list $bias_x {p_bias_low p_bias_high}]

dict for {net riser} $risers {
    lassign $riser x channels
    foreach channel $channels {
        reach_to $channel $net $x
    }
}

# Output pins on the left edge, input pins on the right edge
set cell_left [expr {[lindex [dict get $pmos_ring outer] 0] - 0.35}]
set cell_right [lindex [dict get $resistor_ring outer] 2]
set cell_top [expr {[lindex [dict get $pmos_ring outer] 3] + 0.35}]
set pin_tracks {TG_A n_gate_a TG_B n_gate_b INN p_pair INP p_bottom}
dict for {net channel} $pin_tracks {
    if {$net in {TG_A TG_B}} {
        reach_to $channel $net [expr {$cell_left + 0.2}]
    } else {
        reach_to $channel $net [expr {$cell_right - 0.2}]
    }
}

# Source tracks run on to the resistor's ends
set resistor_tracks {SA p_bottom SB p_top}
dict for {net channel} $resistor_tracks {
    lassign [dict get $resistor_ends $net] x1 y1 x2 y2
    reach_to $channel $net [expr {($x1 + $x2) / 2.0}]
}

# Draw the tracks, supply tracks from ring to ring
set rings [dict create p_middle $pmos_ring n_chain $nmos_ring n_drain $nmos_ring]
set extents [dict create]
dict for {channel info} $layout {
    if {![dict exists $info tracks]} {
        continue
    }
    dict for {net y} [dict get $info tracks] {
        set points {}
        if {[dict exists $reach $channel $net]} {
            lappend points {*}[dict get $reach $channel $net]
        }
        if {[dict exists $extra $channel,$net]} {
            lappend points {*}[dict get $extra $channel,$net]
        }
        if {$net in {VDD VSS}} {
            set ring [dict get $rings $channel]
            lappend points [dict get $ring left] [dict get $ring right]
            via1 [dict get $ring left] $y
            via1 [dict get $ring right] $y
        }
        if {[llength $points] == 0} {
            error "track $net in $channel reaches nothing"
        }
        dict set extents $channel,$net [list [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]]
    }
}

# Widen the tracks beside each TG track to cover it
foreach {channel net neighbours} {
    p_pair TG_B {SB INN}
    p_bottom TG_A {SA INP}
    p_source TG_A {INP SA}
} {
    lassign [dict get $extents $channel,$net] low high
    foreach neighbour $neighbours {
        lassign [dict get $extents $channel,$neighbour] x1 x2
        dict set extents $channel,$neighbour [list [expr {min($x1, $low - 0.4)}] [expr {max($x2, $high + 0.4)}]]
    }
}
dict for {key extent} $extents {
    lassign [split $key ,] channel net
    lassign $extent x1 x2
    track [track_y $channel $net] $x1 $x2
}

# Take the diode drains on TG across their own row
#
# The upper diode rows give their level-one drains to the gate channel on
# their far side, so that the channel between them carries no TG net. Each
# strap runs over the drain's own diffusion, clear of the gate.
foreach {row channel net drain_side} {b_high n_gate_b TG_B top a_high n_top TG_A bottom} {
    set y [track_y $channel $net]
    foreach terminal [dict get $nmos_terminals $row] {
        lassign $terminal terminal_net x y1 y2 side
        if {$terminal_net eq $net && $side eq $drain_side} {
            paint_rect m1 [expr {$x - 0.14}] [expr {min($y1, $y) - 0.16}] [expr {$x + 0.14}] [expr {max($y2, $y) + 0.16}]
            via1 $x $y
        }
    }
}

# Draw the risers
dict for {net riser} $risers {
    lassign $riser x channels
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        via2 $x $y
        lappend ys $y
    }
    riser $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
riser $bias_x [track_y p_bias_high PBIAS] [expr {$cell_top - 0.17}]

# Drop from each source track to its resistor end on metal2
dict for {net channel} $resistor_tracks {
    lassign [dict get $resistor_ends $net] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set track [track_y $channel $net]
    paint_rect m2 [expr {$x - 0.16}] [expr {min($y, $track) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $track) + 0.16}]
    via1 $x $y
}

# Pins
dict for {net channel} $pin_tracks {
    set y [track_y $channel $net]
    if {$net in {TG_A TG_B}} {
        pin $net m2 $cell_left [expr {$y - 0.16}] [expr {$cell_left + 0.3}] [expr {$y + 0.16}]
    } else {
        pin $net m2 [expr {$cell_right - 0.3}] [expr {$y - 0.16}] $cell_right [expr {$y + 0.16}]
    }
}
pin PBIAS m3 [expr {$bias_x - 0.17}] [expr {$cell_top - 0.3}] [expr {$bias_x + 0.17}] $cell_top
lassign [dict get $pmos_ring outer] x1 y1 x2 y2
pin VDD m1 $x1 [expr {$y2 - 0.41}] [expr {$x1 + 1.0}] $y2
lassign [dict get $nmos_ring outer] x1 y1 x2 y2
pin VSS m1 $x1 $y1 [expr {$x1 + 1.0}] [expr {$y1 + 0.41}]

# Write the views, ports in the schematic's order
write_cell gm {INP INN PBIAS TG_A TG_B VDD VSS} $build
quit -noprompt
