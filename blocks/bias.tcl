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

# Units of each row, as {cell source drain gate}
set mirror_pattern {A B B A}
set mirror_nets {A {VSS IREF IREF} B {VSS PBIAS IREF}}
set diode_count 4

set mirror_units {}
foreach name $mirror_pattern {
    lappend mirror_units [concat nfet_w2_l8 [dict get $mirror_nets $name]]
}
set mirror_units [with_dummies $mirror_units {nfet_w2_l8_dummy VSS VSS VSS}]
set diode_units {}
for {set index 0} {$index < $diode_count} {incr index} {
    lappend diode_units {pfet_w4_l8 VDD PBIAS PBIAS}
}
set diode_units [with_dummies $diode_units {pfet_w4_l8_dummy VDD VDD VDD}]

# Row placement, both rows on one pitch
set pitch [dict get [finger_geometry nfet_w2_l8] pitch]
if {[dict get [finger_geometry pfet_w4_l8] pitch] != $pitch} {
    error "the mirror and diode rows have different pitches"
}
set margin 0.3
set widest [expr {max([row_width [cells_of $mirror_units]], [row_width [cells_of $diode_units]])}]
set inner_width [expr {ceil($widest + 2 * $margin - 1e-9)}]

proc centred_x {units inner_width} {
    set width [row_width [cells_of $units]]
    return [on_grid [expr {round(($inner_width - $width) / 2.0 / 0.005) * 0.005}]]
}
set mirror_x [centred_x $mirror_units $inner_width]
set diode_x [centred_x $diode_units $inner_width]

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

# Clearance between a ring and its channels
#
# The channels' own clearance already keeps the straps and vias apart from
# the ring, so 0.14 um is enough, and the mirror's ring closes at exactly 7 um.
set edge 0.14

# NMOS region: drain channel, mirror row, gate channel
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
set nmos_ring [guard_ring p 0 0 $inner_width [expr {$gate_top + $edge}]]

# Gap between the rings
#
# Magic grows the thick-oxide marker around the p+ ring and over the n-well.
# With the rings 1.25 um apart the two markers fail rule hvi.2a (0.7 um), so
# the gap is 1.4 um.
set gap 1.4

# PMOS region: source channel, diode row, bias channel
set diode_w [dict get [finger_geometry pfet_w4_l8] w]
set pmos_bottom [expr {[lindex [dict get $nmos_ring outer] 3] + $gap + $strand_tile::ring_width}]
set source_bottom [expr {$pmos_bottom + $edge}]
set source_nets {VDD PBIAS}
set source_tracks [track_positions $source_nets $source_bottom]
set source_top [expr {$source_bottom + [channel_height [llength $source_nets]]}]
set diode_y [expr {$source_top + 0.65}]
set diode_terminals [row $diode_units $diode_x $diode_y 0]
set bias_bottom [expr {$diode_y + $diode_w + 1.03}]
set bias_tracks [track_positions {PBIAS} $bias_bottom]
set bias_top [expr {$bias_bottom + [channel_height 1]}]
set pmos_ring [guard_ring n 0 $pmos_bottom $inner_width [expr {$bias_top + $edge}]]

# Straps
set channels [list \
    drain [list $mirror_terminals $drain_tracks $drain_bottom $drain_top] \
    gate [list $mirror_terminals $gate_tracks $gate_bottom $gate_top] \
    source [list $diode_terminals $source_tracks $source_bottom $source_top] \
    bias [list $diode_terminals $bias_tracks $bias_bottom $bias_top]]
set reaches [dict create]
foreach {name channel} $channels {
    lassign $channel terminals tracks bottom top
    dict set reaches $name [connect $terminals $tracks $bottom $top]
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

# Run a supply track from one side of a ring to the other
proc ring_track {ring y} {
    set left [dict get $ring left]
    set right [dict get $ring right]
    via1 $left $y
    via1 $right $y
    track $y $left $right
}

# Risers a quarter pitch either side of the row centre
#
# There the risers miss every strap of both rows, because the rows share one
# pitch and the straps lie at the unit edges and gate centres.
set centre_x [expr {$inner_width / 2.0}]
set iref_x [expr {$centre_x - $pitch / 4.0}]
set pbias_x [expr {$centre_x + $pitch / 4.0}]

# Tracks
ring_track $nmos_ring [dict get $drain_tracks VSS]
track [dict get $drain_tracks IREF] {*}[span drain IREF $iref_x]
track [dict get $drain_tracks PBIAS] {*}[span drain PBIAS $pbias_x]
track [dict get $gate_tracks IREF] {*}[span gate IREF $iref_x]
ring_track $pmos_ring [dict get $source_tracks VDD]
track [dict get $source_tracks PBIAS] {*}[span source PBIAS $pbias_x]
track [dict get $bias_tracks PBIAS] {*}[span bias PBIAS $pbias_x]

# Risers to the bottom and top edges
set cell_bottom [lindex [dict get $nmos_ring outer] 1]
set cell_top [expr {[lindex [dict get $pmos_ring outer] 3] + $strand_tile::nwell_margin}]
set half [expr {$strand_tile::m3_width / 2.0}]
riser $iref_x [expr {$cell_bottom + $half}] [dict get $gate_tracks IREF]
foreach y [list [dict get $drain_tracks IREF] [dict get $gate_tracks IREF]] {
    via2 $iref_x $y
}
riser $pbias_x [dict get $drain_tracks PBIAS] [expr {$cell_top - $half}]
foreach y [list [dict get $drain_tracks PBIAS] [dict get $source_tracks PBIAS] [dict get $bias_tracks PBIAS]] {
    via2 $pbias_x $y
}

# Pins
pin IREF m3 [expr {$iref_x - $half}] $cell_bottom [expr {$iref_x + $half}] [expr {$cell_bottom + 0.3}]
pin PBIAS m3 [expr {$pbias_x - $half}] [expr {$cell_top - 0.3}] [expr {$pbias_x + $half}] $cell_top
lassign [dict get $pmos_ring outer] x1 y1 x2 y2
pin VDD m1 $x1 [expr {$y2 - $strand_tile::ring_width}] [expr {$x1 + 1.0}] $y2
lassign [dict get $nmos_ring outer] x1 y1 x2 y2
pin VSS m1 $x1 $y1 [expr {$x1 + 1.0}] [expr {$y1 + $strand_tile::ring_width}]

# Write the views, ports in the schematic's order
write_cell bias {IREF PBIAS VDD VSS} $build
quit -noprompt
