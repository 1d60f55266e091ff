# Ring layout

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile
namespace import strand_tile::*

set build [start_block $root]
addpath [file join $build mag]

# Stage geometry

# Return the number of database units in 1 um
proc units_per_um {} {
    box values 0 0 1um 1um
    return [lindex [box values] 2]
}

load stage
set per_um [units_per_um]
proc stage_box {what} {
    global per_um
    if {$what eq "cell"} {
        select top cell
    } elseif {[catch {findlabel $what}]} {
        error "the stage has no label $what"
    }
    set result {}
    foreach value [box values] {
        lappend result [format %.3f [expr {double($value) / $per_um}]]
    }
    return $result
}
proc centre {box axis} {
    set index [expr {$axis eq "x" ? 0 : 1}]
    return [expr {([lindex $box $index] + [lindex $box [expr {$index + 2}]]) / 2.0}]
}

lassign [stage_box cell] stage_left stage_bottom stage_right stage_top
set pitch [expr {$stage_right - $stage_left}]
set source_box [stage_box TAIL_SOURCE]
set inp_box [stage_box INP]
set inn_box [stage_box INN]
set tail_gate_box [stage_box TAIL_GATE]
set bias_box [stage_box VBIAS]
set outp_box [stage_box OUTP]
set outn_box [stage_box OUTN]
set tail_gate_y [centre $tail_gate_box y]
set bias_y [centre $bias_box y]
set source_y [centre $source_box y]
set inp_y [centre $inp_box y]
set inn_y [centre $inn_box y]
set outp_x [centre $outp_box x]
set outn_x [centre $outn_box x]

# Vias onto a stage track sit beside the terminal's via1 at its left end
set offset 0.6
set drop_x [dict create T [expr {[lindex $source_box 0] + $offset}] P $outp_x N $outn_x]
set inp_x [expr {[lindex $inp_box 0] + $offset}]
set inn_x [expr {[lindex $inn_box 0] + $offset}]

# Stage outer edges of the p+ and n+ rings, from the stage build
set ring_width 0.41
set stage_ring_left [expr {$stage_left + 0.35}]
set stage_ring_right [expr {$stage_right - 0.35}]
set stage_p_top 17.41
set stage_n_bottom 19.41
set stage_n_top 27.23

# Start from an empty cell, not from the last build on the search path
file delete -force [file join $build mag ring.mag]
load ring -force

# Stages in a row, bounding boxes abutting
set stage_x {}
for {set index 0} {$index < 4} {incr index} {
    set x [expr {$index * $pitch}]
    lappend stage_x $x
    place stage $x 0
}
set last_x [lindex $stage_x end]

# Side column left of stage 1
set nmos_row {
    {nfet_w2_l8_dummy VSS VSS VSS}
    {nfet_w2_l8 RS VBIAS TAIL_GATE}
    {nfet_w2_l8_dummy VSS VSS VSS}
    {nfet_w2_l0p5 VSS RS EN}
    {nfet_w1_l0p5 VSS ENB EN}
}
set pmos_row {
    {pfet_w1_l8_dummy VDD VDD VDD}
    {pfet_w1_l16 VDD VBIAS VBIAS}
    {pfet_w1_l8_dummy VDD VDD VDD}
    {pfet_w1_l0p5 VDD ENB EN}
}
set margin 1.0
set riser_pitch 0.9
set widest [expr {max([row_width [cells_of $nmos_row]], [row_width [cells_of $pmos_row]])}]
set side_width [expr {ceil($margin + $widest + 1.2 + 2 * $riser_pitch + 1.2)}]
set side_right [expr {$stage_ring_left - 0.7 - $ring_width}]
set side_left [expr {$side_right - $side_width}]
set row_x [expr {$side_left + $margin}]
set riser_vbias [expr {$row_x + $widest + 1.2}]
set riser_enb [expr {$riser_vbias + $riser_pitch}]
set riser_en [expr {$riser_enb + $riser_pitch}]

# Side NMOS: gate channel aligned with the stages' TAIL_GATE track
set side_gate_bottom [expr {$tail_gate_y - 1.06}]
set side_gate_tracks [track_positions {EN TAIL_GATE} $side_gate_bottom]
set side_gate_top [expr {$side_gate_bottom + [channel_height 2]}]
set side_nmos_y [expr {$side_gate_top + 2.0 + 1.03}]
set side_nmos_terminals [row $nmos_row $row_x $side_nmos_y 1]
set side_middle_bottom [expr {$side_nmos_y + 0.65}]
set side_middle_tracks [track_positions {RS VSS ENB VBIAS} $side_middle_bottom]
set side_middle_top [expr {$side_middle_bottom + [channel_height 4]}]
set side_p_ring [guard_ring p $side_left [expr {$side_gate_bottom - 0.6}] $side_right [expr {$side_middle_top + 0.6}]]

# Side PMOS: bias channel aligned with the stages' VBIAS track
set side_bias_bottom [expr {$bias_y - 0.46}]
set side_bias_tracks [track_positions {VBIAS EN} $side_bias_bottom]
set side_bias_top [expr {$side_bias_bottom + [channel_height 2]}]
set side_pmos_y [expr {$side_bias_bottom - 1.03 - 1.0}]
set side_pmos_terminals [row $pmos_row $row_x $side_pmos_y 0]
set side_load_top [expr {$side_pmos_y - 0.65}]
set side_load_bottom [expr {$side_load_top - [channel_height 3]}]
set side_load_tracks [track_positions {ENB VDD VBIAS} $side_load_bottom]
set side_n_ring [guard_ring n $side_left [expr {$side_load_bottom - 0.6}] $side_right [expr {$side_bias_top + 0.6}]]

# Side column straps and tracks
set side_channels [list \
    gate [list $side_nmos_terminals $side_gate_tracks $side_gate_bottom $side_gate_top] \
    middle [list $side_nmos_terminals $side_middle_tracks $side_middle_bottom $side_middle_top] \
    load [list $side_pmos_terminals $side_load_tracks $side_load_bottom $side_load_top] \
    bias [list $side_pmos_terminals $side_bias_tracks $side_bias_bottom $side_bias_top]]
set side_reach [dict create]
foreach {name channel} $side_channels {
    lassign $channel terminals tracks bottom top
    dict set side_reach $name [connect $terminals $tracks $bottom $top]
}

# Return the x extent of a side track, widened to reach more points
proc side_extent {channel net args} {
    global side_reach
    if {![dict exists $side_reach $channel $net]} {
        error "side track $net in the $channel channel has no terminal"
    }
    set points [concat [dict get $side_reach $channel $net] $args]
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

# Side tracks, ending at the risers or running on into the stages
set tail_gate_end [expr {$last_x + [lindex $tail_gate_box 0] + 0.3}]
set bias_end [expr {$last_x + [lindex $bias_box 0] + 0.3}]
track [dict get $side_gate_tracks EN] {*}[side_extent gate EN $riser_en]
track $tail_gate_y {*}[side_extent gate TAIL_GATE $tail_gate_end]
track [dict get $side_middle_tracks RS] {*}[side_extent middle RS]
ring_track $side_p_ring [dict get $side_middle_tracks VSS]
track [dict get $side_middle_tracks ENB] {*}[side_extent middle ENB $riser_enb]
track [dict get $side_middle_tracks VBIAS] {*}[side_extent middle VBIAS $riser_vbias]
track [dict get $side_load_tracks ENB] {*}[side_extent load ENB $riser_enb]
ring_track $side_n_ring [dict get $side_load_tracks VDD]
track [dict get $side_load_tracks VBIAS] {*}[side_extent load VBIAS $riser_vbias]
track $bias_y {*}[side_extent bias VBIAS $bias_end]
track [dict get $side_bias_tracks EN] {*}[side_extent bias EN $riser_en]

# Bottom strip: tail switches, pull-downs and balance devices
set strip_inner_top [expr {min($stage_bottom, [lindex [dict get $side_p_ring outer] 1]) - 0.7 - $ring_width}]
set strip_sd_top [expr {$strip_inner_top - 0.6}]
set strip_sd_bottom [expr {$strip_sd_top - [channel_height 2]}]
set strip_vss_y [expr {$strip_sd_bottom + 0.46}]
set local_y [expr {$strip_vss_y + 0.6}]
set strip_y [expr {$strip_sd_bottom - 0.65}]
set strip_gate_top [expr {$strip_y - 2.0 - 1.03}]
set strip_gate_bottom [expr {$strip_gate_top - [channel_height 3]}]
set strip_gate_tracks [track_positions {EN ENB VSS} $strip_gate_bottom]
set strip_height [expr {ceil($strip_inner_top - $strip_gate_bottom + 0.6 - 1e-9)}]
set strip_right [expr {$last_x + $stage_ring_right - $ring_width}]
set strip_ring [guard_ring p $side_left [expr {$strip_inner_top - $strip_height}] $strip_right $strip_inner_top]

set strip_terminals {}
set locals {}
foreach x $stage_x index {1 2 3 4} {
    foreach {kind cell gate} {T nfet_w2_l0p5 EN P nfet_w1_l0p5 VSS N nfet_w1_l0p5 ENB} {
        set net [dict get [dict create T T$index P S${index}P N S${index}N] $kind]
        set drop [expr {$x + [dict get $drop_x $kind]}]
        set drain [expr {$drop - 1.0}]
        set origin [on_grid [expr {$drain - [dict get [finger_geometry $cell] D]}] "$cell x"]
        lappend strip_terminals {*}[row [list [list $cell VSS $net $gate]] $origin $strip_y 1]
        lappend locals [list $kind $net $drain $drop]
    }
}
connect $strip_terminals [dict create VSS $strip_vss_y] $strip_sd_bottom $strip_sd_top
ring_track $strip_ring $strip_vss_y
set strip_gate_reach [connect $strip_terminals $strip_gate_tracks $strip_gate_bottom $strip_gate_top]
ring_track $strip_ring [dict get $strip_gate_tracks VSS]
track [dict get $strip_gate_tracks EN] $riser_en [lindex [dict get $strip_gate_reach EN] 1]
track [dict get $strip_gate_tracks ENB] $riser_enb [lindex [dict get $strip_gate_reach ENB] 1]

# Drains up to the stages: metal1 strap, metal2 jog, metal3 drop
set top_of [dict create T $source_y P [centre $outp_box y] N [centre $outn_box y]]
foreach local $locals {
    lassign $local kind net drain drop
    paint_rect m1 [expr {$drain - 0.14}] [expr {$strip_y + 0.30}] [expr {$drain + 0.14}] [expr {$local_y + 0.16}]
    via1 $drain $local_y
    track $local_y $drain $drop
    via2 $drop $local_y
    riser $drop $local_y [dict get $top_of $kind]
    if {$kind eq "T"} {
        via2 $drop $source_y
    }
}

# Side risers
riser $riser_vbias [dict get $side_middle_tracks VBIAS] $bias_y
foreach y [list [dict get $side_middle_tracks VBIAS] [dict get $side_load_tracks VBIAS] $bias_y] {
    via2 $riser_vbias $y
}
riser $riser_enb [dict get $strip_gate_tracks ENB] [dict get $side_load_tracks ENB]
foreach y [list [dict get $strip_gate_tracks ENB] [dict get $side_middle_tracks ENB] [dict get $side_load_tracks ENB]] {
    via2 $riser_enb $y
}
riser $riser_en [dict get $strip_gate_tracks EN] [dict get $side_bias_tracks EN]
foreach y [list [dict get $strip_gate_tracks EN] [dict get $side_gate_tracks EN] [dict get $side_bias_tracks EN]] {
    via2 $riser_en $y
}

# Stage links on metal4
#
# The links between neighbouring stages run in the gap between the p+ and n+
# rings. The crossed feedback runs apart from them, over the load row, so that
# no wire runs beside a wire of another stage.
set link_y [expr {($stage_p_top + $stage_n_bottom) / 2.0}]
set level [dict create \
    LN [expr {$link_y - 0.6}] LP [expr {$link_y + 0.6}] \
    FN [expr {$bias_y - 2.7}] FP [expr {$bias_y - 0.7}]]

# Connect one stage output to the next stage's input track
proc link {from_x to_x to_track_y y} {
    via3 $from_x $y
    wire4 $y $from_x $to_x
    via2 $to_x $to_track_y
    riser $to_x $to_track_y $y
    via3 $to_x $y
}
for {set index 0} {$index < 3} {incr index} {
    set here [lindex $stage_x $index]
    set next [lindex $stage_x [expr {$index + 1}]]
    link [expr {$here + $outp_x}] [expr {$next + $inp_x}] $inp_y [dict get $level LP]
    link [expr {$here + $outn_x}] [expr {$next + $inn_x}] $inn_y [dict get $level LN]
}

# Cross the feedback from stage 4 to stage 1, above stage 4's risers
set first [lindex $stage_x 0]
riser [expr {$last_x + $outn_x}] [centre $outn_box y] [dict get $level FN]
riser [expr {$last_x + $outp_x}] [centre $outp_box y] [dict get $level FP]
link [expr {$last_x + $outn_x}] [expr {$first + $inp_x}] $inp_y [dict get $level FN]
link [expr {$last_x + $outp_x}] [expr {$first + $inn_x}] $inn_y [dict get $level FP]

# Supply bridges between rings
#
# The p+ fill joins the thick-oxide marker of neighbouring rings, which Magic
# grows 0.185 um from each cell's diffusion and which must not leave a gap
# under 0.7 um (hvi.2a). A ring's marker is widened to 0.84 um, so it
# reaches 0.03 um further than the fill's, and each fill runs 0.03 um past
# the rings' ends to meet it.
set side_p_outer [dict get $side_p_ring outer]
set side_n_outer [dict get $side_n_ring outer]
set strip_outer [dict get $strip_ring outer]
for {set index 0} {$index < 3} {incr index} {
    set left [expr {[lindex $stage_x $index] + $stage_ring_right}]
    set right [expr {[lindex $stage_x [expr {$index + 1}]] + $stage_ring_left}]
    paint_rect m1 $left $stage_bottom $right $stage_p_top
    paint_rect mvpsubdiff $left [expr {$stage_bottom - 0.03}] $right [expr {$stage_p_top + 0.03}]
    paint_rect m1 $left $stage_n_bottom $right $stage_n_top
}
paint_rect m1 [lindex $side_p_outer 2] $stage_bottom $stage_ring_left [expr {min([lindex $side_p_outer 3], $stage_p_top)}]
paint_rect m1 [lindex $side_n_outer 2] $stage_n_bottom $stage_ring_left $stage_n_top
paint_rect m1 $stage_ring_left [lindex $strip_outer 3] [expr {$last_x + $stage_ring_right}] $stage_bottom
paint_rect m1 [lindex $side_p_outer 0] [lindex $strip_outer 3] [lindex $side_p_outer 2] [lindex $side_p_outer 1]
paint_rect mvpsubdiff [expr {[lindex $side_p_outer 0] - 0.03}] [lindex $strip_outer 3] $stage_ring_left [lindex $side_p_outer 1]
paint_rect mvpsubdiff [lindex $side_p_outer 2] [lindex $strip_outer 3] $stage_ring_left [expr {[lindex $side_p_outer 3] + 0.03}]

# Pins
lassign [side_extent gate TAIL_GATE] x1
pin TAIL_GATE m2 $x1 [expr {$tail_gate_y - 0.16}] [expr {$x1 + 0.3}] [expr {$tail_gate_y + 0.16}]
lassign [side_extent bias VBIAS] x1
pin VBIAS m2 $x1 [expr {$bias_y - 0.16}] [expr {$x1 + 0.3}] [expr {$bias_y + 0.16}]
set en_top [dict get $side_bias_tracks EN]
pin EN m3 [expr {$riser_en - 0.17}] [expr {$en_top - 0.6}] [expr {$riser_en + 0.17}] [expr {$en_top - 0.3}]
lassign $side_n_outer x1 y1 x2 y2
pin VDD m1 $x1 [expr {$y2 - $ring_width}] [expr {$x1 + 1.0}] $y2
lassign $strip_outer x1 y1 x2 y2
pin VSS m1 $x1 $y1 [expr {$x1 + 1.0}] [expr {$y1 + $ring_width}]

# Stage outputs, labelled on their drops
foreach x $stage_x index {1 2 3 4} {
    foreach side {P N} box [list $outp_box $outn_box] column [list $outp_x $outn_x] {
        set y [centre $box y]
        set x1 [expr {$x + $column - 0.17}]
        set x2 [expr {$x + $column + 0.17}]
        if {$index == 4} {
            pin OUT$side m3 $x1 [expr {$y - 0.4}] $x2 [expr {$y - 0.1}]
        }
        box values ${x1}um [expr {$y - 0.9}]um ${x2}um [expr {$y - 0.6}]um
        label S$index$side c m3
    }
}

# Write the views, ports in the schematic's order
write_cell ring {OUTP OUTN EN TAIL_GATE VBIAS VDD VSS} $build
quit -noprompt
