# Delay stage layout

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile
namespace import strand_tile::*

set build [start_block $root]

load stage -force

# Units of each row, as {cell source drain gate}
set tail_fingers 2
set pair_pattern {A B B A}
set pair_nets {A {CS OUTN INP} B {CS OUTP INN}}
set load_pattern {B A}
set load_nets {A {LOAD_SOURCE OUTN VBIAS} B {VDD OUTP VBIAS}}

# Build the rows
proc unit_list {pattern nets cell dummy bulk} {
    set units {}
    foreach name $pattern {
        lappend units [concat [list $cell] [dict get $nets $name]]
    }
    return [with_dummies $units [list $dummy $bulk $bulk $bulk]]
}

set tail_units {}
for {set index 0} {$index < $tail_fingers} {incr index} {
    lappend tail_units {nfet_w2_l8 TAIL_SOURCE CS TAIL_GATE}
}
set tail_units [with_dummies $tail_units {nfet_w2_l8_dummy VSS VSS VSS}]
set pair_units [unit_list $pair_pattern $pair_nets nfet_w4_l4 nfet_w4_l4_dummy VSS]
set load_units [unit_list $load_pattern $load_nets pfet_w1_l8 pfet_w1_l8_dummy VDD]

# Check the pair's common centroid
set pair_x [row_positions [llength $pair_pattern] [dict get [finger_geometry nfet_w4_l4] pitch]]
set centres [centroids $pair_pattern $pair_x]
if {abs([dict get $centres A] - [dict get $centres B]) > 0.005} {
    error "pair rows are not common-centroid: $centres"
}

set margin 1.0
set widest [expr {max([row_width [cells_of $tail_units]], [row_width [cells_of $pair_units]], [row_width [cells_of $load_units]])}]
set inner_width [expr {ceil($widest + 2 * $margin)}]

proc centred_x {units inner_width} {
    set width [row_width [cells_of $units]]
    return [on_grid [expr {round(($inner_width - $width) / 2.0 / 0.005) * 0.005}]]
}

# NMOS region: tail row flipped, pair row above
set tail_w [dict get [finger_geometry nfet_w2_l8] w]
set pair_w [dict get [finger_geometry nfet_w4_l4] w]
set gate_tracks [track_positions {TAIL_GATE} 0.6]
set gate_top [expr {0.6 + [channel_height 1]}]
set tail_y [expr {$gate_top + $tail_w + 1.03}]
set tail_terminals [row $tail_units [centred_x $tail_units $inner_width] $tail_y 1]

set middle_bottom [expr {$tail_y + 0.65}]
set middle_nets {TAIL_SOURCE CS OUTN VSS OUTP}
set middle_tracks [track_positions $middle_nets $middle_bottom]
set middle_top [expr {$middle_bottom + [channel_height [llength $middle_nets]]}]
set pair_y [expr {$middle_top + 0.65}]
set pair_terminals [row $pair_units [centred_x $pair_units $inner_width] $pair_y 0]

set input_bottom [expr {$pair_y + $pair_w + 1.03}]
set input_nets {INP VSS INN}
set input_tracks [track_positions $input_nets $input_bottom]
set input_top [expr {$input_bottom + [channel_height [llength $input_nets]]}]

set nmos_ring [guard_ring p 0 0 $inner_width [expr {$input_top + 0.6}]]

# PMOS region: load row above its channel
set load_w [dict get [finger_geometry pfet_w1_l8] w]
set gap 2.0
set pmos_bottom [expr {[lindex [dict get $nmos_ring outer] 3] + $gap + 0.41}]
set load_channel_bottom [expr {$pmos_bottom + 0.6}]
set load_nets {OUTN LOAD_SOURCE OUTP}
set load_tracks [track_positions $load_nets $load_channel_bottom]
set load_channel_top [expr {$load_channel_bottom + [channel_height [llength $load_nets]]}]
set load_y [expr {$load_channel_top + 0.65}]
set load_terminals [row $load_units [centred_x $load_units $inner_width] $load_y 0]
set bias_bottom [expr {$load_y + $load_w + 1.03}]
set bias_tracks [track_positions {VBIAS} $bias_bottom]
set bias_top [expr {$bias_bottom + [channel_height 1]}]

set pmos_ring [guard_ring n 0 $pmos_bottom $inner_width [expr {$bias_top + 0.6}]]

# Straps and tracks
set all_terminals [concat $tail_terminals $pair_terminals]
set channels [list \
    gate [list $tail_terminals $gate_tracks 0.6 $gate_top] \
    middle [list $all_terminals $middle_tracks $middle_bottom $middle_top] \
    input [list $pair_terminals $input_tracks $input_bottom $input_top] \
    load [list $load_terminals $load_tracks $load_channel_bottom $load_channel_top] \
    bias [list $load_terminals $bias_tracks $bias_bottom $bias_top]]

set extents {}
set reaches [dict create]
foreach {name channel} $channels {
    lassign $channel terminals tracks bottom top
    set reach [connect $terminals $tracks $bottom $top]
    dict set reaches $name $reach
    dict for {net y} $tracks {
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] x1 x2
        } elseif {$net in {VSS VDD}} {
            lassign {0 0} x1 x2
        } else {
            error "track $net has no terminal"
        }
        lappend extents [list $net $y $x1 $x2]
    }
}

# Output risers beside each load drain, inside the pair's track span
set risers [dict create]
foreach net {OUTN OUTP} {
    lassign [dict get $reaches middle $net] low high
    set drain [lindex [dict get $reaches load $net] 0]
    set x [expr {$drain + 0.6 <= $high ? $drain + 0.6 : $drain - 0.6}]
    if {$x < $low || $x > $high} {
        error "no place for the $net riser inside the pair's track span"
    }
    dict set risers $net $x
}

# Bulk tracks reach the rings, output tracks reach the risers
#
# The LOAD_SOURCE track runs to both edges of the cell, so that the
# stages of a ring, abutting, join it.
set left [dict get $nmos_ring left]
set right [dict get $nmos_ring right]
set well_margin $strand_tile::nwell_margin
lassign [dict get $pmos_ring outer] edge_left - edge_right
set edge_left [expr {$edge_left - $well_margin}]
set edge_right [expr {$edge_right + $well_margin}]
set track_boxes [dict create]
foreach extent $extents {
    lassign $extent net y x1 x2
    switch $net {
        VSS - VDD {
            set x1 $left
            set x2 $right
            via1 $left $y
            via1 $right $y
        }
        OUTN - OUTP {
            set x1 [expr {min($x1, [dict get $risers $net])}]
            set x2 [expr {max($x2, [dict get $risers $net])}]
        }
        LOAD_SOURCE {
            set x1 [expr {$edge_left + 0.2}]
            set x2 [expr {$edge_right - 0.2}]
        }
    }
    track $y $x1 $x2
    dict lappend track_boxes $net [list $x1 $y $x2]
}

# Load dummies to the n+ ring, and M4's source to the left dummy
#
# The load channel carries no VDD track, so each dummy's bar is tied to
# the ring beside it and M4's source pad is joined to the bar.
proc pad_strap {x1 x2 terminal} {
    lassign $terminal net x y1 y2
    paint_rect m1 $x1 $y1 $x2 $y2
}
lassign [dict get $pmos_ring inner] ring_left - ring_right
set dummy_left [lindex $load_terminals 0]
set dummy_right [lindex $load_terminals end-1]
pad_strap [expr {$ring_left - 0.2}] [expr {[lindex $dummy_left 1] + 0.14}] $dummy_left
pad_strap [expr {[lindex $dummy_right 1] - 0.14}] [expr {$ring_right + 0.2}] $dummy_right
set dummy_drain [lindex $load_terminals 1]
set supply_source [lindex $load_terminals 3]
if {[lindex $supply_source 0] ne "VDD" || [lindex $dummy_drain 0] ne "VDD"} {
    error "the pads beside the left load dummy are [lindex $dummy_drain 0] and [lindex $supply_source 0], not VDD"
}
pad_strap [expr {[lindex $dummy_drain 1] - 0.14}] [expr {[lindex $supply_source 1] + 0.14}] $dummy_drain

# Output risers on metal3
dict for {net x} $risers {
    set low [dict get $middle_tracks $net]
    set high [dict get $load_tracks $net]
    via2 $x $low
    via2 $x $high
    paint_rect m3 [expr {$x - 0.17}] [expr {$low - 0.17}] [expr {$x + 0.17}] [expr {$high + 0.17}]
}

# Pins
set pin_order {INP INN OUTP OUTN VBIAS TAIL_GATE TAIL_SOURCE LOAD_SOURCE VDD VSS}
foreach net {INP INN VBIAS TAIL_GATE TAIL_SOURCE LOAD_SOURCE} {
    lassign [lindex [dict get $track_boxes $net] 0] x1 y x2
    pin $net m2 $x1 [expr {$y - 0.16}] [expr {$x1 + 0.3}] [expr {$y + 0.16}]
}
dict for {net x} $risers {
    set y [expr {([dict get $middle_tracks $net] + [dict get $load_tracks $net]) / 2.0}]
    pin $net m3 [expr {$x - 0.17}] $y [expr {$x + 0.17}] [expr {$y + 0.3}]
}
lassign [dict get $pmos_ring outer] x1 y1 x2 y2
pin VDD m1 $x1 [expr {$y2 - 0.41}] [expr {$x1 + 1.0}] $y2
lassign [dict get $nmos_ring outer] x1 y1 x2 y2
pin VSS m1 $x1 $y1 [expr {$x1 + 1.0}] [expr {$y1 + 0.41}]

# Write the views, ports in the schematic's order
write_cell stage $pin_order $build
quit -noprompt
