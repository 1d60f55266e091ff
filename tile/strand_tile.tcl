# strand_tile placement package

package provide strand_tile 0.1

namespace eval strand_tile {
    namespace export *

    # Drawing constants of the leaf cells, in um
    variable grid 0.005
    variable finger_sd 0.45
    variable finger_gap 0.5
    variable ring_width 0.41
    variable ring_pitch 1.0
    variable nwell_margin 0.35
    variable track_width 0.32
    variable track_pitch 0.6
    variable track_clearance 0.3
    variable via1_size 0.26
    variable via2_size 0.28
    variable via3_size 0.32
    variable m3_width 0.34
    variable m4_width 0.4
    variable m1_spacing 0.14
    variable contact_every 16

    # Leaf cells made of fingers, with their device, width and length
    variable fingers {
        nfet_w4_l4       {kind n w 4 l 4 dummy 0}
        nfet_w4_l4_dummy {kind n w 4 l 4 dummy 1}
        nfet_w2_l8       {kind n w 2 l 8 dummy 0}
        nfet_w2_l8_dummy {kind n w 2 l 8 dummy 1}
        pfet_w1_l8       {kind p w 1 l 8 dummy 0}
        pfet_w1_l8_dummy {kind p w 1 l 8 dummy 1}
        pfet_w1_l16      {kind p w 1 l 16 dummy 0}
        pfet_w1_l16_dummy {kind p w 1 l 16 dummy 1}
        pfet_w4_l4       {kind p w 4 l 4 dummy 0}
        pfet_w4_l4_dummy {kind p w 4 l 4 dummy 1}
        pfet_w4_l8       {kind p w 4 l 8 dummy 0}
        pfet_w4_l8_dummy {kind p w 4 l 8 dummy 1}
        nfet_w8_l8       {kind n w 8 l 8 dummy 0}
        nfet_w8_l8_dummy {kind n w 8 l 8 dummy 1}
        pfet_w4_l16      {kind p w 4 l 16 dummy 0}
        pfet_w4_l16_dummy {kind p w 4 l 16 dummy 1}
        pfet_w16_l8      {kind p w 16 l 8 dummy 0}
        pfet_w16_l8_dummy {kind p w 16 l 8 dummy 1}
        pfet_w16_l4      {kind p w 16 l 4 dummy 0}
        pfet_w16_l4_dummy {kind p w 16 l 4 dummy 1}
        nfet_w2_l0p5     {kind n w 2 l 0.5 dummy 0}
        nfet_w1_l0p5     {kind n w 1 l 0.5 dummy 0}
        pfet_w1_l0p5     {kind p w 1 l 0.5 dummy 0}
    }
}

# Arithmetic

# Round a length to the database grid, failing when it is off the grid
proc strand_tile::on_grid {value {what value}} {
    variable grid
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    set steps [expr {round($value / $grid)}]
    if {abs($steps * $grid - $value) > 1e-9} {
        error "$what $value um is off the ${grid} um grid"
    }
    return [expr {$steps * $grid}]
}

# Check a count of units
proc strand_tile::check_count {count {what count}} {
    if {![string is integer -strict $count]} {
        error "$what '$count' is not a whole number"
    }
    if {$count < 0} {
        error "$what $count is negative"
    }
    if {$count == 0} {
        error "$what is zero units"
    }
    return $count
}

# Return the x positions of a row of units on a pitch
proc strand_tile::row_positions {count pitch {origin 0}} {
    check_count $count "unit count"
    set pitch [on_grid $pitch pitch]
    set origin [on_grid $origin origin]
    if {$pitch <= 0} {
        error "pitch $pitch um must be positive"
    }
    set positions {}
    for {set index 0} {$index < $count} {incr index} {
        lappend positions [format %.3f [expr {$origin + $index * $pitch}]]
    }
    return $positions
}

# Put a dummy at each end of a row
proc strand_tile::with_dummies {units dummy} {
    if {[llength $units] == 0} {
        error "row has zero units"
    }
    return [concat [list $dummy] $units [list $dummy]]
}

# Return the centroid of each device in a row of unit names
proc strand_tile::centroids {names positions} {
    if {[llength $names] != [llength $positions]} {
        error "[llength $names] names for [llength $positions] positions"
    }
    set sums [dict create]
    foreach name $names position $positions {
        dict lappend sums $name $position
    }
    set result [dict create]
    dict for {name list} $sums {
        set total 0.0
        foreach position $list {
            set total [expr {$total + $position}]
        }
        dict set result $name [expr {$total / [llength $list]}]
    }
    return $result
}

# Geometry of a finger cell, relative to its origin
proc strand_tile::finger_geometry {cell} {
    variable fingers
    variable finger_sd
    variable finger_gap
    if {![dict exists $fingers $cell]} {
        error "no finger cell named '$cell'"
    }
    set info [dict get $fingers $cell]
    set width [dict get $info w]
    set length [dict get $info l]
    set left [expr {$finger_gap / 2.0}]
    set gate_left [expr {$left + $finger_sd}]
    set gate_right [expr {$gate_left + $length}]
    dict set info pitch [format %.3f [expr {2 * $finger_sd + $length + $finger_gap}]]
    dict set info S [format %.3f [expr {$left + 0.225}]]
    dict set info D [format %.3f [expr {$gate_right + 0.225}]]
    dict set info G [format %.3f [expr {($gate_left + $gate_right) / 2.0}]]
    dict set info pad_low {-0.65 -0.30}
    dict set info pad_high [list [format %.3f [expr {$width + 0.70}]] [format %.3f [expr {$width + 1.03}]]]
    return $info
}

# Leaf cell names of a list of units
proc strand_tile::cells_of {units} {
    set cells {}
    foreach unit $units {
        lappend cells [lindex $unit 0]
    }
    return $cells
}

# Width of a row of finger cells
proc strand_tile::row_width {cells} {
    set total 0.0
    foreach cell $cells {
        set total [expr {$total + [dict get [finger_geometry $cell] pitch]}]
    }
    return [format %.3f $total]
}

# Number of straight pieces along each side of a guard ring
proc strand_tile::ring_counts {width height} {
    variable ring_pitch
    foreach {value what} [list $width width $height height] {
        if {![string is double -strict $value]} {
            error "ring $what '$value' is not a number"
        }
        if {$value <= 0} {
            error "ring $what $value um must be positive"
        }
    }
    set across [expr {int(ceil($width / $ring_pitch - 1e-9))}]
    set up [expr {int(ceil($height / $ring_pitch - 1e-9))}]
    return [list $across $up]
}

# Y centres of a channel's tracks, from its lower edge upwards
proc strand_tile::track_positions {nets bottom} {
    variable track_pitch
    variable track_width
    variable track_clearance
    if {[llength $nets] == 0} {
        error "channel has no tracks"
    }
    if {[llength [lsort -unique $nets]] != [llength $nets]} {
        error "channel lists a net twice: $nets"
    }
    set bottom [on_grid $bottom "channel bottom"]
    set result [dict create]
    set y [expr {$bottom + $track_clearance + $track_width / 2.0}]
    foreach net $nets {
        dict set result $net [format %.3f $y]
        set y [expr {$y + $track_pitch}]
    }
    return $result
}

# Height of a channel of tracks with its clearances
proc strand_tile::channel_height {count} {
    variable track_pitch
    variable track_width
    variable track_clearance
    check_count $count "track count"
    return [format %.3f [expr {2 * $track_clearance + $track_width + ($count - 1) * $track_pitch}]]
}

# Fail when two vertical straps of different nets come too close
proc strand_tile::check_straps {straps} {
    variable m1_spacing
    set count [llength $straps]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $straps $i] net_a x1a y1a x2a y2a
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $straps $j] net_b x1b y1b x2b y2b
            if {$net_a eq $net_b} {
                continue
            }
            set apart_x [expr {max($x1b - $x2a, $x1a - $x2b)}]
            set apart_y [expr {max($y1b - $y2a, $y1a - $y2b)}]
            if {$apart_x < $m1_spacing - 1e-9 && $apart_y < $m1_spacing - 1e-9} {
                error "straps of $net_a and $net_b are closer than $m1_spacing um near x = $x1a"
            }
        }
    }
    return $count
}

# Drawing in Magic

proc strand_tile::paint_rect {layer x1 y1 x2 y2} {
    variable grid
    set corners {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [format %.3fum [expr {round($value / $grid) * $grid}]]
    }
    box values {*}$corners
    paint $layer
}

# Place a cell with its origin at x y, flipped upside down when asked
proc strand_tile::place {cell x y {flip 0}} {
    set x [on_grid $x "x of $cell"]
    set y [on_grid $y "y of $cell"]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}

# Place a row of finger cells and return their terminals
#
# Each unit is {cell source drain gate}. A flipped row has its source and
# drain pads on top and its gate pads below.
proc strand_tile::row {units x0 y0 {flip 0}} {
    set terminals {}
    set x $x0
    foreach unit $units {
        lassign $unit cell source drain gate
        set info [finger_geometry $cell]
        place $cell $x $y0 $flip
        set low [dict get $info pad_low]
        set high [dict get $info pad_high]
        if {$flip} {
            set low [list [expr {$y0 - [lindex $low 1]}] [expr {$y0 - [lindex $low 0]}]]
            set high [list [expr {$y0 - [lindex $high 1]}] [expr {$y0 - [lindex $high 0]}]]
        } else {
            set low [list [expr {$y0 + [lindex $low 0]}] [expr {$y0 + [lindex $low 1]}]]
            set high [list [expr {$y0 + [lindex $high 0]}] [expr {$y0 + [lindex $high 1]}]]
        }
        set sd_side [expr {$flip ? "top" : "bottom"}]
        set gate_side [expr {$flip ? "bottom" : "top"}]
        lappend terminals [list $source [expr {$x + [dict get $info S]}] {*}$low $sd_side]
        lappend terminals [list $drain [expr {$x + [dict get $info D]}] {*}$low $sd_side]
        lappend terminals [list $gate [expr {$x + [dict get $info G]}] {*}$high $gate_side]
        set x [expr {$x + [dict get $info pitch]}]
    }
    return $terminals
}

# Draw a via1 centred on x y
proc strand_tile::via1 {x y} {
    variable via1_size
    set half [expr {$via1_size / 2.0}]
    paint_rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via2 centred on x y
proc strand_tile::via2 {x y} {
    variable via2_size
    set half [expr {$via2_size / 2.0}]
    paint_rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a via3 centred on x y, on a metal3 pad
#
# The pad gives the cut 0.09 um of metal3 on two adjacent edges (via3.5),
# which a metal3 riser of the usual width alone does not.
proc strand_tile::via3 {x y} {
    variable via3_size
    set half [expr {$via3_size / 2.0}]
    paint_rect m3 [expr {$x - 0.19}] [expr {$y - 0.25}] [expr {$x + 0.19}] [expr {$y + 0.25}]
    paint_rect via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a vertical metal3 riser at x from y1 to y2
proc strand_tile::riser {x y1 y2} {
    variable m3_width
    set half [expr {$m3_width / 2.0}]
    paint_rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a horizontal metal4 wire at y from x1 to x2
proc strand_tile::wire4 {y x1 x2} {
    variable m4_width
    set half [expr {$m4_width / 2.0}]
    paint_rect m4 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Connect terminals to the horizontal metal2 tracks of a channel
#
# tracks is a dict of net and y centre. Terminals on a side facing the
# channel and on a listed net get a metal1 strap and a via1. Returns the
# x extent of each track's vias.
proc strand_tile::connect {terminals tracks channel_bottom channel_top} {
    variable track_width
    set half_strap 0.14
    set over [expr {$track_width / 2.0}]
    set straps {}
    set reach [dict create]
    foreach terminal $terminals {
        lassign $terminal net x y1 y2 side
        if {![dict exists $tracks $net]} {
            continue
        }
        if {$side eq "top" && $y2 <= $channel_bottom + 1e-9} {
            set y [dict get $tracks $net]
            lappend straps [list $net [expr {$x - $half_strap}] $y1 [expr {$x + $half_strap}] [expr {$y + $over}]]
        } elseif {$side eq "bottom" && $y1 >= $channel_top - 1e-9} {
            set y [dict get $tracks $net]
            lappend straps [list $net [expr {$x - $half_strap}] [expr {$y - $over}] [expr {$x + $half_strap}] $y2]
        } else {
            continue
        }
        dict lappend reach $net $x
    }
    check_straps $straps
    foreach strap $straps {
        lassign $strap net x1 y1 x2 y2
        paint_rect m1 $x1 $y1 $x2 $y2
        via1 [expr {($x1 + $x2) / 2.0}] [dict get $tracks $net]
    }
    set extents [dict create]
    dict for {net list} $reach {
        set sorted [lsort -real $list]
        dict set extents $net [list [lindex $sorted 0] [lindex $sorted end]]
    }
    return $extents
}

# Draw a metal2 track from x1 to x2 at its y centre
proc strand_tile::track {y x1 x2} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    set left [expr {min($x1, $x2) - 0.2}]
    set right [expr {max($x1, $x2) + 0.2}]
    paint_rect m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# Label a port on a layer over a box
proc strand_tile::pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}

# Return a cell's bounding box or one label's box, in um of the cell
#
# Loads the cell, so call it before loading the cell that is being built.
proc strand_tile::cell_box {cell what} {
    load $cell
    box values 0 0 1um 1um
    set per_um [lindex [box values] 2]
    if {$what eq "cell"} {
        select top cell
    } elseif {[catch {findlabel $what}]} {
        error "cell $cell has no label $what"
    }
    set result {}
    foreach value [box values] {
        lappend result [format %.3f [expr {double($value) / $per_um}]]
    }
    return $result
}

# Return the centre of a box along x or y
proc strand_tile::centre {box axis} {
    set index [expr {$axis eq "x" ? 0 : 1}]
    return [expr {([lindex $box $index] + [lindex $box [expr {$index + 2}]]) / 2.0}]
}

# Prepare a block build and return its build folder
#
# STRAND_BUILD, which the Makefile sets, names the build folder.
proc strand_tile::start_block {root} {
    global env
    set build [expr {[info exists env(STRAND_BUILD)] ? $env(STRAND_BUILD) : [file join $root build]}]
    file mkdir [file join $build mag] [file join $build gds]
    addpath [file join $root leaf]
    drc off
    return $build
}

# Number the ports in order, then save the cell and write its GDS
proc strand_tile::write_cell {name ports build} {
    set index 1
    foreach net $ports {
        port $net index $index
        incr index
    }
    select top cell
    puts "$name box: [box values]"
    cd [file join $build mag]
    save $name
    gds write [file join $build gds $name.gds]
}

# Leaf piece at one position along a ring side
#
# Only every contact_every-th piece and the last carry contacts, so that
# the extracted VSS and VDD nets hold fewer resistors.
proc strand_tile::ring_piece {kind side index count} {
    variable contact_every
    check_count $count "piece count"
    if {$index < 0 || $index >= $count} {
        error "piece $index is outside a side of $count pieces"
    }
    if {$index % $contact_every == 0 || $index == $count - 1} {
        return ring_${kind}_${side}
    }
    return ring_${kind}_${side}_bare
}

# Close a guard ring around an inner rectangle
#
# kind is p (p+ on VSS) or n (n+ in n-well on VDD). The inner rectangle
# grows to a whole number of pieces. Returns a dict of the ring's inner
# and outer boxes and the centre lines of its four sides.
proc strand_tile::guard_ring {kind llx lly urx ury} {
    variable ring_width
    variable ring_pitch
    variable nwell_margin
    if {$kind ni {p n}} {
        error "guard ring kind '$kind' is neither p nor n"
    }
    set llx [on_grid $llx "ring x"]
    set lly [on_grid $lly "ring y"]
    lassign [ring_counts [expr {$urx - $llx}] [expr {$ury - $lly}]] across up
    set urx [expr {$llx + $across * $ring_pitch}]
    set ury [expr {$lly + $up * $ring_pitch}]
    set w $ring_width

    # Corners
    place ring_${kind}_c [expr {$llx - $w}] [expr {$lly - $w}]
    place ring_${kind}_c $urx [expr {$lly - $w}]
    place ring_${kind}_c [expr {$llx - $w}] $ury
    place ring_${kind}_c $urx $ury

    # Straight pieces
    for {set index 0} {$index < $across} {incr index} {
        set x [expr {$llx + $index * $ring_pitch}]
        set piece [ring_piece $kind h $index $across]
        place $piece $x [expr {$lly - $w}]
        place $piece $x $ury
    }
    for {set index 0} {$index < $up} {incr index} {
        set y [expr {$lly + $index * $ring_pitch}]
        set piece [ring_piece $kind v $index $up]
        place $piece [expr {$llx - $w}] $y
        place $piece $urx $y
    }

    # Fill the n-well inside an n+ ring
    if {$kind eq "n"} {
        set margin [expr {$w + $nwell_margin}]
        paint_rect nwell [expr {$llx - $margin}] [expr {$lly - $margin}] [expr {$urx + $margin}] [expr {$ury + $margin}]
    }

    set half [expr {$w / 2.0}]
    return [dict create \
        inner [list $llx $lly $urx $ury] \
        outer [list [expr {$llx - $w}] [expr {$lly - $w}] [expr {$urx + $w}] [expr {$ury + $w}]] \
        left [expr {$llx - $half}] right [expr {$urx + $half}] \
        bottom [expr {$lly - $half}] top [expr {$ury + $half}]]
}

# Return the shared centroid of a matched pair of devices
#
# units is a list of {device x y}, sides a list of the two sides' device
# names. Fails when a side has no unit, a position is not a number, or
# the two centroids differ by more than one database unit in x or y.
proc strand_tile::matched_centroids {units sides} {
    variable grid
    if {[llength $sides] != 2} {
        error "a matched pair has [llength $sides] sides, not 2"
    }
    foreach device [lindex $sides 0] {
        if {$device in [lindex $sides 1]} {
            error "device $device is on both sides"
        }
    }
    set names {}
    set xs {}
    set ys {}
    foreach unit $units {
        if {[llength $unit] != 3} {
            error "unit '$unit' is not {device x y}"
        }
        lassign $unit device x y
        foreach value [list $x $y] {
            if {![string is double -strict $value]} {
                error "unit $device has position '$value', which is not a number"
            }
        }
        if {$device in [lindex $sides 0]} {
            lappend names A
        } elseif {$device in [lindex $sides 1]} {
            lappend names B
        } else {
            continue
        }
        lappend xs $x
        lappend ys $y
    }
    set by_x [centroids $names $xs]
    set by_y [centroids $names $ys]
    foreach side {A B} devices $sides {
        if {![dict exists $by_x $side]} {
            error "no unit of [join $devices {, }] is placed"
        }
    }
    foreach axis {x y} centres [list $by_x $by_y] {
        set apart [expr {abs([dict get $centres A] - [dict get $centres B])}]
        if {$apart > $grid + 1e-9} {
            error [format "centroids differ by %.4f um in %s: %.4f for %s, %.4f for %s" $apart $axis \
                [dict get $centres A] [join [lindex $sides 0] {, }] [dict get $centres B] [join [lindex $sides 1] {, }]]
        }
    }
    return [list [dict get $by_x A] [dict get $by_y A]]
}
