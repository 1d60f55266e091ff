# Bias mirror layout

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile
namespace import strand_tile::*

set build [start_block $root]

# Remove the last build's views
#
# Magic exits with status 0 when this script stops on an error, so a failed
# check must leave no layout behind for make to take as built.
file delete -force [file join $build mag bias.mag] [file join $build gds bias.gds]
load bias -force

# Units of the mirror row, as {cell source drain gate}
#
# MNR (A) takes IREF in five units and MNM (B) gives PBIAS two fifths of
# it from two units, both centroids at the row's middle.
set mirror_pattern {A A B A B A A}
set mirror_nets {A {VSS IREF IREF} B {VSS PBIAS IREF}}

set mirror_units {}
foreach name $mirror_pattern {
    lappend mirror_units [concat nfet_w2_l8 [dict get $mirror_nets $name]]
}
set mirror_units [with_dummies $mirror_units {nfet_w2_l8_dummy VSS VSS VSS}]

# Row placement
set pitch [dict get [finger_geometry nfet_w2_l8] pitch]
set margin 0.3
set inner_width [expr {ceil([row_width [cells_of $mirror_units]] + 2 * $margin - 1e-9)}]
set mirror_x [on_grid [expr {round(($inner_width - [row_width [cells_of $mirror_units]]) / 2.0 / 0.005) * 0.005}]]

# Check the mirror's common centroid
#
# The units are grouped by the net on their drain, so the check follows the
# row as placed rather than the pattern's letters.
set device_names {}
set device_x {}
foreach unit $mirror_units position [row_positions [llength $mirror_units] $pitch $mirror_x] {
    lassign $unit cell source drain gate
    if {[dict get [finger_geometry $cell] dummy]} {
        continue
    }
    lappend device_names $drain
    lappend device_x $position
}
set centres [centroids $device_names $device_x]
foreach net {IREF PBIAS} {
    if {![dict exists $centres $net]} {
        error "the mirror row has no unit with its drain on $net"
    }
}
if {abs([dict get $centres IREF] - [dict get $centres PBIAS]) > $strand_tile::grid / 2.0} {
    error "mirror row is not common-centroid: $centres"
}
puts [format "bias centroid of the mirror: x %.3f for IREF and PBIAS" [dict get $centres IREF]]

# Clearance between a ring and its channels
#
# The channels' own clearance already keeps the straps and vias apart from
# the ring, so 0.14 um is enough, and the mirror's ring closes at exactly 7 um.
set edge 0.14

# Drain channel, mirror row, gate channel
set mirror_w [dict get [finger_geometry nfet_w2_l8] w]
set drain_bottom $edge
set drain_nets {IREF VSS PBIAS}
set drain_tracks [track_positions $drain_nets $drain_bottom]
set drain_top [expr {$drain_bottom + [channel_height [llength $drain_nets]]}]
set mirror_y [expr {$drain_top + 0.65}]
set mirror_terminals [row $mirror_units $mirror_x $mirror_y 0]
set gate_bottom [expr {$mirror_y + $mirror_w + 1.03}]
set gate_tracks [track_positions {IREF} $gate_bottom]
set gate_top [expr {$gate_bottom + [channel_height 1]}]
set ring [guard_ring p 0 0 $inner_width [expr {$gate_top + $edge}]]

# Straps
set channels [list \
    drain [list $drain_tracks $drain_bottom $drain_top] \
    gate [list $gate_tracks $gate_bottom $gate_top]]
set reaches [dict create]
foreach {name channel} $channels {
    lassign $channel tracks bottom top
    dict set reaches $name [connect $mirror_terminals $tracks $bottom $top]
}

# Return the x extent of a track, widened to reach more points
proc span {channel net args} {
    global reaches
    if {![dict exists $reaches $channel $net]} {
        error "track $net in the $channel channel has no terminal"
    }
    set points [concat [dict get $reaches $channel $net] $args]
    return [list [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]]
}

# Risers a quarter pitch either side of the row centre
#
# The row holds an odd count of units, so its centre is a unit's gate
# centre, and there the risers miss every strap, which lie at the unit
# edges and gate centres.
set centre_x [expr {$inner_width / 2.0}]
set iref_x [expr {$centre_x - $pitch / 4.0}]
set pbias_x [expr {$centre_x + $pitch / 4.0}]

# Tracks
set left [dict get $ring left]
set right [dict get $ring right]
set vss_y [dict get $drain_tracks VSS]
via1 $left $vss_y
via1 $right $vss_y
track $vss_y $left $right
track [dict get $drain_tracks IREF] {*}[span drain IREF $iref_x]
track [dict get $drain_tracks PBIAS] {*}[span drain PBIAS $pbias_x]
track [dict get $gate_tracks IREF] {*}[span gate IREF $iref_x]

# Risers to the bottom and top edges
lassign [dict get $ring outer] cell_left cell_bottom cell_right cell_top
set half [expr {$strand_tile::m3_width / 2.0}]
riser $iref_x [expr {$cell_bottom + $half}] [dict get $gate_tracks IREF]
foreach y [list [dict get $drain_tracks IREF] [dict get $gate_tracks IREF]] {
    via2 $iref_x $y
}
riser $pbias_x [dict get $drain_tracks PBIAS] [expr {$cell_top - $half}]
via2 $pbias_x [dict get $drain_tracks PBIAS]

# Pins
pin IREF m3 [expr {$iref_x - $half}] $cell_bottom [expr {$iref_x + $half}] [expr {$cell_bottom + 0.3}]
pin PBIAS m3 [expr {$pbias_x - $half}] [expr {$cell_top - 0.3}] [expr {$pbias_x + $half}] $cell_top
pin VSS m1 $cell_left $cell_bottom [expr {$cell_left + 1.0}] [expr {$cell_bottom + $strand_tile::ring_width}]

# Write the views, ports in the schematic's order
write_cell bias {IREF PBIAS VSS} $build
quit -noprompt
