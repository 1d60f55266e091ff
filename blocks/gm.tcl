# Transconductor layout

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile
namespace import strand_tile::*

set build [start_block $root]

# Start from no layout, so that a failed build leaves none behind
file delete -force [file join $build mag gm.mag] [file join $build gds gm.gds]
load gm -force

# Rows of each region, from the bottom up
#
# A unit is {device cell left right gate}, naming the nets of its left
# pad, right pad and gate. The two PMOS rows have their pads below and
# their gates above. The two NMOS rows face each other with their gates,
# so that the lower one has its pads below and the upper one above.
#
# Every row holds its A units at both ends and its B units in the
# middle, and each unit stands on a unit of the same device and nets in
# the row below, so that stacked pads join with one strap. TG_A is the
# drain of the outer pair units and the gate of the outer diodes, TG_B
# that of the middle ones, and dummies part the A and B diodes. The
# PMOS diode MPD, one unit of the tails' stacking, stands at the centre
# of the PMOS rows, so that it shares the tails' centroid.
set pmos_dummy {dummy pfet_w16_l4_dummy VDD VDD VDD}
set nmos_dummy {dummy nfet_w8_l8_dummy VSS VSS VSS}
set rows [dict create \
    nmos_low [list $nmos_dummy \
        {MDA2 nfet_w8_l8 DA2 DA1 TG_A} $nmos_dummy \
        {MDB3 nfet_w8_l8 DB2 DB3 TG_B} {MDB4 nfet_w8_l8 DB3 VSS TG_B} $nmos_dummy \
        {MDA3 nfet_w8_l8 DA3 DA2 TG_A} $nmos_dummy] \
    nmos_high [list $nmos_dummy \
        {MDA1 nfet_w8_l8 TG_A DA1 TG_A} $nmos_dummy \
        {MDB2 nfet_w8_l8 DB2 DB1 TG_B} {MDB1 nfet_w8_l8 DB1 TG_B TG_B} $nmos_dummy \
        {MDA4 nfet_w8_l8 DA3 VSS TG_A} $nmos_dummy] \
    pmos_low [list $pmos_dummy \
        {MINA pfet_w16_l4 TG_A SA INN} {MTA1 pfet_w16_l8 VDD TA1 PBIAS} {MTB1 pfet_w16_l8 TB1 VDD PBIAS} \
        {MINB pfet_w16_l4 SB TG_B INP} {MPD1 pfet_w16_l8 VDD TP1 PBIAS} {MINB pfet_w16_l4 TG_B SB INP} \
        {MTB1 pfet_w16_l8 VDD TB1 PBIAS} {MTA1 pfet_w16_l8 TA1 VDD PBIAS} {MINA pfet_w16_l4 SA TG_A INN} \
        $pmos_dummy] \
    pmos_high [list $pmos_dummy \
        {MINA pfet_w16_l4 TG_A SA INN} {MTA2 pfet_w16_l8 SA TA1 PBIAS} {MTB2 pfet_w16_l8 TB1 SB PBIAS} \
        {MINB pfet_w16_l4 SB TG_B INP} {MPD2 pfet_w16_l8 PBIAS TP1 PBIAS} {MINB pfet_w16_l4 TG_B SB INP} \
        {MTB2 pfet_w16_l8 SB TB1 PBIAS} {MTA2 pfet_w16_l8 TA1 SA PBIAS} {MINA pfet_w16_l4 SA TG_A INN} \
        $pmos_dummy]]
set flips {nmos_low 0 nmos_high 1 pmos_low 0 pmos_high 0}

# Matched pairs, each the devices of its two sides
set matched {
    tail {{MTA1 MTA2} {MTB1 MTB2}}
    {bias diode and tail A} {{MPD1 MPD2} {MTA1 MTA2}}
    {bias diode and tail B} {{MPD1 MPD2} {MTB1 MTB2}}
    pair {MINA MINB}
    diode {{MDA1 MDA2 MDA3 MDA4} {MDB1 MDB2 MDB3 MDB4}}
}

# Return the length of a row
proc row_length {row} {
    global rows
    row_width [lmap unit [dict get $rows $row] {lindex $unit 1}]
}

# Spacing
#
# A pad reaches 0.65 um beyond its finger's diffusion and a gate pad
# 1.03 um. The NMOS rows lie so that their gate pads coincide. The PMOS
# rows leave room between them for an n-well tap, which keeps the inner
# edges of both rows within 15 um of a tap (LU.3), with local
# interconnect 0.17 um from the pads on either side. Magic draws the
# thick-oxide marker 0.215 um beyond a p+ ring and 0.35 um beyond an
# n+ ring's n-well, and the markers must stay 0.7 um apart (hvi.2a), so
# the rings are 1.3 um apart.
set margin 0.3
set ring_gap 1.3
set ring_width $strand_tile::ring_width
set nwell_margin $strand_tile::nwell_margin
set nmos_w [dict get [finger_geometry nfet_w8_l8] w]
set pmos_w [dict get [finger_geometry pfet_w16_l8] w]
set nmos_bottom_channel 1.4
set nmos_row_pitch [expr {[tcl::mathop::+ {*}[dict get [finger_geometry nfet_w8_l8] pad_high]] - $nmos_w}]
set pmos_bottom_channel 1.0
set pmos_row_pitch 18.3
set tap_offset 17.33
set top_clearance 0.14

# Rings
#
# The resistor's ring shares its left side with the NMOS ring and must
# stay ring_gap from the wider PMOS ring, so the NMOS ring reaches past
# the PMOS ring by that much.
set pmos_inner_width [expr {ceil([row_length pmos_low] + 2 * $margin - 1e-9)}]
set nmos_inner_width [expr {ceil(max([row_length nmos_low] + 2 * $margin, \
    $pmos_inner_width + $ring_width + $ring_gap) - 1e-9)}]

# NMOS region at the bottom
set nmos_inner_bottom $ring_width
set nmos_low_y [expr {$nmos_inner_bottom + $nmos_bottom_channel}]
set nmos_high_y [expr {$nmos_low_y + $nmos_row_pitch}]
set nmos_ring [guard_ring p 0 $nmos_inner_bottom $nmos_inner_width \
    [expr {$nmos_high_y + $nmos_w + 0.65 + $top_clearance}]]

# PMOS region above it
set pmos_inner_bottom [expr {[lindex [dict get $nmos_ring outer] 3] + $ring_gap + $ring_width}]
set pmos_low_y [expr {$pmos_inner_bottom + $pmos_bottom_channel}]
set pmos_high_y [expr {$pmos_low_y + $pmos_row_pitch}]
set pmos_ring [guard_ring n 0 $pmos_inner_bottom $pmos_inner_width \
    [expr {$pmos_high_y + $pmos_w + 1.03 + $top_clearance}]]

# Place every row centred in its ring and record its units
#
# Each unit keeps its terminals as {net x y1 y2 side} for its left pad,
# right pad and gate pad.
set units_placed {}
set terminals [dict create]
set diffusion [dict create nmos_low $nmos_low_y nmos_high $nmos_high_y pmos_low $pmos_low_y pmos_high $pmos_high_y]
dict for {row units} $rows {
    set inner_width [expr {[string match nmos* $row] ? $nmos_inner_width : $pmos_inner_width}]
    set x [on_grid [format %.3f [expr {round(($inner_width - [row_length $row]) / 2.0 / 0.005) * 0.005}]] "$row x"]
    set y [dict get $diffusion $row]
    set flip [dict get $flips $row]
    set index 0
    foreach unit $units {
        lassign $unit device cell left right gate
        set info [finger_geometry $cell]
        set width [dict get $info w]
        set origin [expr {$flip ? $y + $width : $y}]
        dict set terminals $row,$index [row [list [list $cell $left $right $gate]] $x $origin $flip]
        if {$device ne "dummy"} {
            lappend units_placed [list $device [expr {$x + [dict get $info pitch] / 2.0}] [expr {$y + $width / 2.0}]]
        }
        set x [expr {$x + [dict get $info pitch]}]
        incr index
    }
    dict set terminals $row,count $index
}

# Check the centroids of every matched pair
foreach {pair sides} $matched {
    lassign [matched_centroids $units_placed $sides] x y
    puts [format "gm centroid of the %s: x %.3f y %.3f on both sides" $pair $x $y]
}

# Terminals

# Return one terminal of a unit, side L, R or G
proc terminal {row index side} {
    global terminals
    lindex [dict get $terminals $row,$index] [lsearch {L R G} $side]
}

# Return a terminal's net, its x, or its pad's centre y
proc pad_net {row index side} {
    lindex [terminal $row $index $side] 0
}
proc pad_x {row index side} {
    lindex [terminal $row $index $side] 1
}
proc pad_y {row index side} {
    lassign [terminal $row $index $side] net x y1 y2
    expr {($y1 + $y2) / 2.0}
}

# Drawing

# Draw a vertical metal1 strap at x
proc strap {x y1 y2} {
    paint_rect m1 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}]
}

# Join the right pad of one unit to the left pad of the next on metal1
proc jumper {row index} {
    lassign [terminal $row $index R] net_a x1 y1 y2
    lassign [terminal $row [expr {$index + 1}] L] net_b x2
    if {$net_a ne $net_b} {
        error "$row units $index and [expr {$index + 1}] meet with $net_a and $net_b"
    }
    paint_rect m1 [expr {$x1 - 0.14}] $y1 [expr {$x2 + 0.14}] $y2
}

# Join the stacked pads of two rows with a strap
proc tie_rows {low high index side} {
    set net [pad_net $low $index $side]
    if {$net ne [pad_net $high $index $side]} {
        error "$low and $high differ at unit $index $side: $net and [pad_net $high $index $side]"
    }
    lassign [terminal $low $index $side] - x low_y1 low_y2
    lassign [terminal $high $index $side] - - high_y1 high_y2
    strap $x [expr {min($low_y1, $high_y1)}] [expr {max($low_y2, $high_y2)}]
}

# Draw a vertical metal3 riser at x from y1 to y2 with a via2 at each end
#
# The riser runs 0.2 um past each via, because a via2 needs 0.085 um of
# metal3 on both sides in one direction (via2.5).
proc riser_between {x y1 y2} {
    set half [expr {$strand_tile::m3_width / 2.0}]
    paint_rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.2}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.2}]
    via2 $x $y1
    via2 $x $y2
}

# Drop from a via1 at x y1 on metal2 and metal3 to a via2 at y2
proc drop3 {x y1 y2} {
    set step [expr {$y2 < $y1 ? -0.45 : 0.45}]
    paint_rect m2 [expr {$x - 0.16}] [expr {min($y1, $y1 + $step) - 0.2}] [expr {$x + 0.16}] [expr {max($y1, $y1 + $step) + 0.2}]
    riser_between $x [expr {$y1 + $step}] $y2
}

# Tie the end dummies of a row to its ring
proc tie_dummies {row ring} {
    global terminals
    lassign [dict get $ring inner] left bottom right top
    set last [expr {[dict get $terminals $row,count] - 1}]
    lassign [terminal $row 0 L] net x y1 y2
    paint_rect m1 [expr {$left - 0.2}] $y1 [expr {$x + 0.14}] $y2
    lassign [terminal $row $last R] net x y1 y2
    paint_rect m1 [expr {$x - 0.14}] $y1 [expr {$right + 0.2}] $y2
}
dict for {row units} $rows {
    tie_dummies $row [expr {[string match nmos* $row] ? $nmos_ring : $pmos_ring}]
}

# NMOS rows

# Join the stacked pads of one net, neighbouring pads of one net, and
# the VSS pads to the next dummy
foreach {index side} {1 R 3 L 6 L} {
    tie_rows nmos_low nmos_high $index $side
}
foreach {row index} {nmos_high 3 nmos_low 3 nmos_low 4 nmos_high 6} {
    jumper $row $index
}

# Carry DA2 below the lower row
set da2_y [expr {$nmos_inner_bottom + 0.35}]
set da2_x {}
foreach index {1 6} side {L R} {
    lassign [terminal nmos_low $index $side] net x y1 y2
    strap $x [expr {$da2_y - 0.15}] $y2
    lappend da2_x $x
}
paint_rect m1 [expr {[lindex $da2_x 0] - 0.14}] [expr {$da2_y - 0.15}] [expr {[lindex $da2_x 1] + 0.14}] [expr {$da2_y + 0.15}]

# Tie the inner dummies of the upper row to the ring
set nmos_top [lindex [dict get $nmos_ring inner] 3]
foreach index {2 5} {
    lassign [terminal nmos_high $index G] net x
    lassign [terminal nmos_high $index L] net - y1 y2
    strap $x $y1 [expr {$nmos_top + 0.2}]
}

# Join the B gates in the middle
set gate_y [pad_y nmos_low 3 G]
paint_rect m1 [pad_x nmos_low 3 G] [expr {$gate_y - 0.14}] [pad_x nmos_low 4 G] [expr {$gate_y + 0.14}]

# Strap the A gates at both ends and one B gate over the upper row to
# the pads above it, and the A gates over the lower row to the TG_A link
set nmos_pad_y [pad_y nmos_high 1 L]
foreach index {1 4 6} {
    strap [pad_x nmos_high $index G] $gate_y [expr {$nmos_pad_y + 0.16}]
}
set link_y [expr {$nmos_low_y - 0.45}]
foreach index {1 6} {
    set x [pad_x nmos_low $index G]
    strap $x $gate_y [expr {$link_y - 0.16}]
    via1 $x $link_y
}

# PMOS rows

# Join the stacked pads of one net, and neighbouring pads of one net
set pmos_count [dict get $terminals pmos_low,count]
for {set index 1} {$index < $pmos_count - 1} {incr index} {
    foreach side {L R} {
        if {[pad_net pmos_low $index $side] eq [pad_net pmos_high $index $side]} {
            tie_rows pmos_low pmos_high $index $side
        }
    }
}
foreach row {pmos_low pmos_high} {
    for {set index 1} {$index < $pmos_count - 2} {incr index} {
        if {[pad_net $row $index R] eq [pad_net $row [expr {$index + 1}] L]} {
            jumper $row $index
        }
    }
}

# Take the lower row's VDD pads down to the ring
for {set index 1} {$index < $pmos_count - 1} {incr index} {
    foreach side {L R} {
        lassign [terminal pmos_low $index $side] net x y1 y2
        if {$net eq "VDD"} {
            strap $x [expr {$pmos_inner_bottom - 0.2}] $y2
        }
    }
}

# Return the index of a device's unit in a row
proc unit_index {row device} {
    global rows
    set index [lsearch -index 0 [dict get $rows $row] $device]
    if {$index < 0} {
        error "row $row has no unit of $device"
    }
    return $index
}

# Join the diode's drain to its gate between the rows
set diode_index [unit_index pmos_high MPD2]
if {[unit_index pmos_low MPD1] != $diode_index} {
    error "MPD1 and MPD2 do not stand on one another"
}
lassign [terminal pmos_high $diode_index L] net x y1 y2
if {$net ne "PBIAS" || [pad_net pmos_high $diode_index G] ne "PBIAS"} {
    error "MPD2's left pad and gate are not both PBIAS"
}
paint_rect m1 [expr {$x - 0.14}] $y1 [expr {[pad_x pmos_high $diode_index G] + 0.14}] $y2

# N-well tap between the rows
#
# Its diffusion and local interconnect pass under the straps, and it
# joins the ring's metal1 at each end only.
proc well_tap {y width} {
    paint_rect mvnsubdiff 0 [expr {$y - 0.205}] $width [expr {$y + 0.205}]
    paint_rect locali 0.2 [expr {$y - 0.085}] [expr {$width - 0.2}] [expr {$y + 0.085}]
    for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 2.0}]} {
        paint_rect mvnsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    foreach {x side} [list 0.4 -1 [expr {$width - 0.4}] 1] {
        paint_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        paint_rect m1 [expr {min($x - 0.15, $x + $side * 0.7)}] [expr {$y - 0.15}] [expr {max($x + 0.15, $x + $side * 0.7)}] [expr {$y + 0.15}]
    }
}
well_tap [expr {$pmos_low_y + $tap_offset}] $pmos_inner_width

# Strap every gate of the lower row over the upper row to its gate pad
set pmos_gate_top [lindex [terminal pmos_high 1 G] 3]
for {set index 1} {$index < $pmos_count - 1} {incr index} {
    lassign [terminal pmos_low $index G] net x y1
    strap $x $y1 $pmos_gate_top
}

# Tracks over the rows, from the bottom up
set track_y [dict create]
foreach {first nets} [list [expr {$pmos_low_y + 2.5}] {SA SB TA1 TB1} [expr {$pmos_high_y + 13.5}] {TG_A PBIAS INP INN}] {
    set y $first
    foreach net $nets {
        dict set track_y $net $y
        set y [expr {$y + 0.6}]
    }
}

# Return the x of every stacked strap and gate strap of a net in the PMOS rows
proc pmos_points {net} {
    global pmos_count
    set points {}
    for {set index 1} {$index < $pmos_count - 1} {incr index} {
        foreach side {L R G} {
            if {[pad_net pmos_low $index $side] eq $net && [pad_net pmos_high $index $side] eq $net} {
                lappend points [pad_x pmos_low $index $side]
            }
        }
    }
    if {[llength $points] == 0} {
        error "net $net has no strap in the PMOS rows"
    }
    return $points
}

# Resistor string
#
# Seven units in series from SA to SB with a dummy at each end, joined
# alternately at the top and the bottom. The string stands right of the
# two regions in a p+ ring that shares its left side with the NMOS ring.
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
set resistor_left [expr {[lindex [dict get $nmos_ring inner] 2] + $ring_width}]
set pmos_right [lindex [dict get $pmos_ring outer] 2]
if {$resistor_left - $ring_width < $pmos_right + $ring_gap} {
    error "the resistor's ring comes within $ring_gap um of the PMOS ring"
}
set resistor_inner_width [expr {ceil($string_width + 2 * $resistor_margin - 1e-9)}]
set resistor_inner_height [expr {ceil($extent_y2 - $extent_y1 + 2 * $resistor_margin - 1e-9)}]
set resistor_ring [guard_ring p $resistor_left $nmos_inner_bottom \
    [expr {$resistor_left + $resistor_inner_width}] [expr {$nmos_inner_bottom + $resistor_inner_height}]]
set string_x [on_grid [format %.3f [expr {round(($resistor_left + ($resistor_inner_width - $string_width) / 2.0 - $extent_x1) / 0.005) * 0.005}]] "string x"]
set string_y [on_grid [format %.3f [expr {$nmos_inner_bottom + $resistor_margin - $extent_y1}]] "string y"]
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

# Cell edges
set cell_left [expr {[lindex [dict get $pmos_ring outer] 0] - $nwell_margin}]
set cell_right [lindex [dict get $resistor_ring outer] 2]
set cell_top [expr {[lindex [dict get $pmos_ring outer] 3] + $nwell_margin}]

# Tracks of the PMOS rows
#
# SA and SB run on to a metal2 drop over the resistor's left ring side,
# SA down to the string's lower end and SB up to its upper end.
set drop_x [expr {$resistor_left - $ring_width / 2.0}]
foreach net {SA SB TA1 TB1 PBIAS INP INN} {
    set y [dict get $track_y $net]
    set points [pmos_points $net]
    foreach x $points {
        via1 $x $y
    }
    if {$net in {SA SB}} {
        lappend points $drop_x
    }
    track $y [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}
dict for {net box} $resistor_ends {
    lassign $box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set from [dict get $track_y $net]
    paint_rect m2 [expr {$drop_x - 0.16}] [expr {min($y, $from) - 0.16}] [expr {$drop_x + 0.16}] [expr {max($y, $from) + 0.16}]
    track $y $drop_x $x
    via1 $x $y
}

# Input pins on the right edge, above the resistor's ring
#
# Each input rises on metal3 beside the PMOS ring to its pin track.
set resistor_top [lindex [dict get $resistor_ring outer] 3]
set pin_y [dict create INP [expr {$cell_top - 1.04}] INN [expr {$cell_top - 0.44}]]
foreach net {INP INN} step {1.5 2.5} {
    set x [expr {$pmos_right + $step}]
    set from [dict get $track_y $net]
    set to [dict get $pin_y $net]
    track $from [tcl::mathfunc::max {*}[pmos_points $net]] $x
    riser_between $x $from $to
    track $to $x [expr {$cell_right - 0.2}]
}
if {[dict get $pin_y INP] - 0.16 < $resistor_top + 0.2} {
    error "the input pins come down onto the resistor's ring"
}

# Bias riser to the top edge
#
# The channel stands the bias mirror above this cell, both mirrored, with
# the mirror's PBIAS over this pin. That riser lies a quarter of the
# mirror's unit pitch right of the mirror's middle, so the pin sits as
# far left of this cell's middle and the mirror is centred over the cell.
set bias_pitch [dict get [finger_geometry nfet_w2_l8] pitch]
set bias_x [expr {round((($cell_left + $cell_right) / 2.0 - $bias_pitch / 4.0) / 0.005) * 0.005}]
via2 $bias_x [dict get $track_y PBIAS]
paint_rect m3 [expr {$bias_x - 0.17}] [expr {[dict get $track_y PBIAS] - 0.2}] [expr {$bias_x + 0.17}] $cell_top

# Separation of TG_A and TG_B
#
# Magic couples facing edges of one layer, and an edge to another layer,
# up to 8 um apart. Poly and metal are shielded by a grounded plate that
# covers them, but metal couples to a diffusion contact of another net
# up to 8 um away whatever lies between. The TG_B drains fill the middle
# of both PMOS rows, so the two halves of TG_A meet only below the NMOS
# rows, and TG_B leaves from the middle over a plate to its pin.

# TG_A
#
# Each half drops on metal3 from its outer pair drains to the A units at
# its end of the NMOS rows, and the two halves meet on metal2 over DA2
# below the lower NMOS row. The left half runs on to the pin.
set tga_y [dict get $track_y TG_A]
set tga_x {}
foreach index [list 1 [expr {$pmos_count - 2}]] side {L R} {
    if {[pad_net pmos_low $index $side] ne "TG_A" || [pad_net pmos_high $index $side] ne "TG_A"} {
        error "unit $index $side of the PMOS rows is not TG_A"
    }
    lappend tga_x [pad_x pmos_low $index $side]
}
set x [lindex $tga_x 0]
strap $x [pad_y pmos_high 1 L] [expr {$tga_y + 0.16}]
via1 $x $tga_y
track $tga_y [expr {$cell_left + 0.2}] $x

foreach x $tga_x index [list 1 [expr {[dict get $terminals nmos_high,count] - 2}]] {
    set y [pad_y pmos_low 1 L]
    via1 $x $y
    drop3 $x $y $nmos_pad_y
    set gate_x [pad_x nmos_high $index G]
    set points [list $x $gate_x]
    via1 $gate_x $nmos_pad_y
    if {[pad_net nmos_high $index L] eq "TG_A"} {
        set drain_x [pad_x nmos_high $index L]
        via1 $drain_x $nmos_pad_y
        lappend points $drain_x
    }
    track $nmos_pad_y [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points]
}

set link_x [list [pad_x nmos_low 1 G] [pad_x nmos_low 6 G]]
track $da2_y {*}$link_x
foreach x $link_x {
    paint_rect m2 [expr {$x - 0.16}] [expr {$da2_y - 0.16}] [expr {$x + 0.16}] [expr {$link_y + 0.2}]
}

# Grounded metal2 plate over the B units of the lower NMOS row
#
# It keeps the TG_A link from coupling to their gates. Metal2 beside the
# link stops its fringe, while plates of local interconnect or metal1
# over the gates would leave slivers of them open next to the drain and
# source contacts. A metal2 plate wider than 3 um keeps 0.28 um from
# other metal2.
set b_plate [list [expr {[pad_x nmos_low 3 L] - 0.5}] [expr {$da2_y + 0.16 + 0.28}] \
    [expr {[pad_x nmos_low 4 R] + 0.5}] [expr {$gate_y - 0.15}]]
paint_rect m2 {*}$b_plate

# TG_B
#
# The middle pair drains on either side of the diode join on metal2
# below the lower row, and TG_B drops on metal3 from the diode's centre
# to the B units. It leaves on metal4 down over their middle and along
# the bottom to its pin, over a grounded metal3 plate that covers every
# piece of TG_A within 8 um of it.
set y [pad_y pmos_low $diode_index L]
set tgb_drains {}
foreach index [list [expr {$diode_index - 1}] [expr {$diode_index + 1}]] side {R L} {
    if {[pad_net pmos_low $index $side] ne "TG_B"} {
        error "unit $index $side of the lower PMOS row is not TG_B"
    }
    set x [pad_x pmos_low $index $side]
    via1 $x $y
    lappend tgb_drains $x
}
track $y {*}$tgb_drains
set tgb_x [pad_x pmos_low $diode_index G]
drop3 $tgb_x $y $nmos_pad_y
set tgb_drain_x [pad_x nmos_high 4 R]
via1 [pad_x nmos_high 4 G] $nmos_pad_y
via1 $tgb_drain_x $nmos_pad_y
track $nmos_pad_y $tgb_x $tgb_drain_x

set down_x [expr {round(([pad_x nmos_high 3 R] + [pad_x nmos_high 4 G]) / 2.0 / 0.005) * 0.005}]
set turn_y [expr {$nmos_pad_y - 0.7}]
via2 $down_x $nmos_pad_y
paint_rect m3 [expr {$down_x - 0.19}] [expr {$turn_y - 0.25}] [expr {$down_x + 0.19}] [expr {$nmos_pad_y + 0.2}]
via3 $down_x $turn_y
set m4_half [expr {$strand_tile::m4_width / 2.0}]
paint_rect m4 [expr {$down_x - $m4_half}] [expr {$link_y - $m4_half}] [expr {$down_x + $m4_half}] [expr {$turn_y + 0.2}]
set pin_x [expr {$cell_left + 0.35}]
wire4 $link_y $pin_x $down_x
via3 $pin_x $link_y
paint_rect m3 [expr {$pin_x - 0.19}] [expr {$da2_y - 0.2}] [expr {$pin_x + 0.19}] [expr {$link_y + 0.25}]
via2 $pin_x $da2_y
paint_rect m2 $cell_left [expr {$da2_y - 0.16}] [expr {$pin_x + 0.2}] [expr {$da2_y + 0.16}]

# The plate starts 8 um left of the lower left A gate and joins the NMOS
# ring and the metal2 plate
set a_gate_left [expr {[pad_x nmos_low 1 L] + 0.225}]
set plate [list [expr {$a_gate_left - 8.0}] 0 [expr {$down_x + 8.5}] [expr {$link_y + 9.6}]]
paint_rect m3 {*}$plate
set x [expr {[lindex $plate 0] + 0.3}]
via1 $x [expr {$ring_width / 2.0}]
paint_rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.8}] $ring_width
via2 [expr {$x + 0.6}] [expr {$ring_width / 2.0}]
lassign $b_plate x1 y1 x2 y2
foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
    via2 $x [expr {($y1 + $y2) / 2.0}]
}

# Pins
#
# Each pin gets its own paint in this cell. Without it, Magic wrote the
# VSS label, which lay only on a ring piece's metal1, as a sliver 0.075 um
# tall.
proc grid_pin {name layer x1 y1 x2 y2} {
    set box [lmap value [list $x1 $y1 $x2 $y2] {format %.3f [expr {round($value / 0.005) * 0.005}]}]
    paint_rect $layer {*}$box
    pin $name $layer {*}$box
}
grid_pin TG_A m2 $cell_left [expr {$tga_y - 0.16}] [expr {$cell_left + 0.3}] [expr {$tga_y + 0.16}]
grid_pin TG_B m2 $cell_left [expr {$da2_y - 0.16}] [expr {$cell_left + 0.3}] [expr {$da2_y + 0.16}]
foreach net {INP INN} {
    set y [dict get $pin_y $net]
    grid_pin $net m2 [expr {$cell_right - 0.3}] [expr {$y - 0.16}] $cell_right [expr {$y + 0.16}]
}
grid_pin PBIAS m3 [expr {$bias_x - 0.17}] [expr {$cell_top - 0.3}] [expr {$bias_x + 0.17}] $cell_top
lassign [dict get $pmos_ring outer] x1 y1 x2 y2
grid_pin VDD m1 $x1 [expr {$y2 - $ring_width}] [expr {$x1 + 1.0}] $y2
lassign [dict get $nmos_ring outer] x1 y1 x2 y2
grid_pin VSS m1 $x1 $y1 [expr {$x1 + 1.0}] [expr {$y1 + $ring_width}]

# Write the views, ports in the schematic's order
write_cell gm {INP INN PBIAS TG_A TG_B VDD VSS} $build
quit -noprompt
