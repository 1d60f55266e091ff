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
#
# The replica MREP is three series levels of three pfet_w1_l16 units and its
# mirror device MMR four series levels of four nfet_w2_l8 units. A level's
# units share one row, and the nets between levels (Q1, Q2, R1 to R3) are
# tracks in the channels between the rows. MINP and MINN make ENB.
set mirror_upper [concat \
    [list {nfet_w2_l8_dummy VSS VSS VSS}] \
    [lrepeat 4 {nfet_w2_l8 R2 R1 TAIL_GATE}] \
    [lrepeat 4 {nfet_w2_l8 R1 VBIAS TAIL_GATE}] \
    [list {nfet_w2_l8_dummy VSS VSS VSS}]]
set mirror_lower [concat \
    [list {nfet_w2_l8_dummy VSS VSS VSS}] \
    [lrepeat 4 {nfet_w2_l8 R3 R2 TAIL_GATE}] \
    [lrepeat 4 {nfet_w2_l8 VSS R3 TAIL_GATE}] \
    [list {nfet_w2_l8_dummy VSS VSS VSS}] \
    [list {nfet_w1_l0p5 VSS ENB EN}]]
set replica_upper [with_dummies [lrepeat 3 {pfet_w1_l16 Q1 VBIAS VBIAS}] {pfet_w1_l16_dummy VDD VDD VDD}]
set replica_middle [with_dummies [lrepeat 3 {pfet_w1_l16 Q2 Q1 VBIAS}] {pfet_w1_l16_dummy VDD VDD VDD}]
set replica_lower [concat \
    [with_dummies [lrepeat 3 {pfet_w1_l16 VDD Q2 VBIAS}] {pfet_w1_l16_dummy VDD VDD VDD}] \
    [list {pfet_w1_l0p5 VDD ENB EN}]]

set margin 1.0
set riser_pitch 0.9
set widest 0.0
foreach units [list $mirror_upper $mirror_lower $replica_upper $replica_middle $replica_lower] {
    set widest [expr {max($widest, [row_width [cells_of $units]])}]
}
set replica_width [row_width [cells_of $replica_lower]]
set side_width [expr {ceil($margin + $widest + $margin)}]

# Leave a lane between the side column and stage 1 for the EN and ENB risers,
# as wide as the stage's gap between its p+ and n+ rings, because the side
# column's n-well faces stage 1's p+ ring across it
set lane 2.0
set side_right [expr {$stage_ring_left - $lane - $ring_width}]
set side_left [expr {$side_right - $side_width}]
set row_x [expr {$side_left + $margin}]

# Risers: Q2 and VBIAS right of the replica's rows, R2 over the mirror's left
# dummies, ENB and EN in the lane
set riser_q2 [expr {$row_x + $replica_width + 0.6}]
set riser_vbias [expr {$riser_q2 + $riser_pitch}]
set riser_r2 [expr {$row_x + [dict get [finger_geometry nfet_w2_l8_dummy] pitch] / 2.0}]
set riser_enb [expr {$side_right + $ring_width + 0.6}]
set riser_en [expr {$riser_enb + $riser_pitch}]

# Tie a row-end dummy's source and drain bar to the guard ring beside it
#
# The dummies of rows whose channel has no supply track reach their bulk
# this way, which saves that track's height.
proc tie_dummy {terminals which ring_x} {
    set terminal [lindex $terminals [expr {$which eq "first" ? 0 : [llength $terminals] - 2}]]
    lassign $terminal net x y1 y2
    if {$which eq "first"} {
        paint_rect m1 [expr {$ring_x - 0.2}] $y1 [expr {$x + 0.14}] $y2
    } else {
        paint_rect m1 [expr {$x - 0.14}] $y1 [expr {$ring_x + 0.2}] $y2
    }
}

# Side NMOS: one gate channel on the stages' TAIL_GATE track, a flipped row
# above it and a row below it, each with its own source and drain channel
set mirror_w [dict get [finger_geometry nfet_w2_l8] w]
set side_gate_bottom [expr {$tail_gate_y - 1.06}]
set side_gate_tracks [track_positions {EN TAIL_GATE} $side_gate_bottom]
set side_gate_top [expr {$side_gate_bottom + [channel_height 2]}]
set upper_y [expr {$side_gate_top + $mirror_w + 1.03}]
set upper_terminals [row $mirror_upper $row_x $upper_y 1]
set upper_bottom [expr {$upper_y + 0.65}]
set upper_tracks [track_positions {R2 R1 VBIAS} $upper_bottom]
set upper_top [expr {$upper_bottom + [channel_height 3]}]
set lower_y [expr {$side_gate_bottom - $mirror_w - 1.03}]
set lower_terminals [row $mirror_lower $row_x $lower_y 0]
set lower_top [expr {$lower_y - 0.65}]
set lower_bottom [expr {$lower_top - [channel_height 4]}]
set lower_tracks [track_positions {VSS R3 R2 ENB} $lower_bottom]
set nmos_inner_top [expr {$upper_top + 0.6}]
set nmos_height [expr {ceil($nmos_inner_top - ($lower_bottom - 0.6) - 1e-9)}]
set side_p_ring [guard_ring p $side_left [expr {$nmos_inner_top - $nmos_height}] $side_right $nmos_inner_top]

# Side PMOS: the top gate channel on the stages' VBIAS track, then rows
# upper, middle (flipped) and lower downwards
set replica_w [dict get [finger_geometry pfet_w1_l16] w]
set side_bias_bottom [expr {$bias_y - 0.46}]
set side_bias_tracks [track_positions {VBIAS} $side_bias_bottom]
set side_bias_top [expr {$side_bias_bottom + [channel_height 1]}]
set replica_upper_y [expr {$side_bias_bottom - $replica_w - 1.03}]
set replica_upper_terminals [row $replica_upper $row_x $replica_upper_y 0]
set series_top [expr {$replica_upper_y - 0.65}]
set series_bottom [expr {$series_top - [channel_height 3]}]
set series_tracks [track_positions {Q2 Q1 VBIAS} $series_bottom]
set replica_middle_y [expr {$series_bottom - 0.65}]
set replica_middle_terminals [row $replica_middle $row_x $replica_middle_y 1]
set replica_gate_top [expr {$replica_middle_y - $replica_w - 1.03}]
set replica_gate_bottom [expr {$replica_gate_top - [channel_height 2]}]
set replica_gate_tracks [track_positions {EN VBIAS} $replica_gate_bottom]
set replica_lower_y [expr {$replica_gate_bottom - $replica_w - 1.03}]
set replica_lower_terminals [row $replica_lower $row_x $replica_lower_y 0]
set supply_top [expr {$replica_lower_y - 0.65}]
set supply_bottom [expr {$supply_top - [channel_height 3]}]
set supply_tracks [track_positions {VDD Q2 ENB} $supply_bottom]

# Place the n+ ring as low as its gap to the p+ ring allows
set pmos_inner_top [expr {$side_bias_top + 0.6}]
set pmos_lowest [expr {[lindex [dict get $side_p_ring outer] 3] + 2.0 + $ring_width}]
set pmos_needed [expr {$supply_bottom - 0.6}]
if {$pmos_lowest > $pmos_needed + 1e-9} {
    error "the replica's rows do not fit between the mirror device and the VBIAS track"
}
set pmos_height [expr {ceil($pmos_inner_top - $pmos_needed - 1e-9)}]
set pmos_inner_bottom [expr {max($pmos_lowest, $pmos_inner_top - $pmos_height)}]
set side_n_ring [guard_ring n $side_left $pmos_inner_bottom $side_right [expr {$pmos_inner_bottom + $pmos_height}]]

# Dummies of the rows without a supply track
tie_dummy $upper_terminals first $side_left
tie_dummy $upper_terminals last $side_right
foreach terminals [list $replica_upper_terminals $replica_middle_terminals] {
    tie_dummy $terminals first $side_left
    tie_dummy $terminals last $side_right
}

# Side column straps and tracks
set replica_terminals [concat $replica_upper_terminals $replica_middle_terminals]
set side_channels [list \
    gate [list [concat $upper_terminals $lower_terminals] $side_gate_tracks $side_gate_bottom $side_gate_top] \
    upper [list $upper_terminals $upper_tracks $upper_bottom $upper_top] \
    lower [list $lower_terminals $lower_tracks $lower_bottom $lower_top] \
    bias [list $replica_upper_terminals $side_bias_tracks $side_bias_bottom $side_bias_top] \
    series [list $replica_terminals $series_tracks $series_bottom $series_top] \
    replica_gate [list [concat $replica_middle_terminals $replica_lower_terminals] $replica_gate_tracks $replica_gate_bottom $replica_gate_top] \
    supply [list $replica_lower_terminals $supply_tracks $supply_bottom $supply_top]]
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
track [dict get $upper_tracks R2] {*}[side_extent upper R2 $riser_r2]
track [dict get $upper_tracks R1] {*}[side_extent upper R1]
track [dict get $upper_tracks VBIAS] {*}[side_extent upper VBIAS $riser_vbias]
ring_track $side_p_ring [dict get $lower_tracks VSS]
track [dict get $lower_tracks R3] {*}[side_extent lower R3]
track [dict get $lower_tracks R2] {*}[side_extent lower R2 $riser_r2]
track [dict get $lower_tracks ENB] {*}[side_extent lower ENB $riser_enb]
track $bias_y {*}[side_extent bias VBIAS $riser_vbias $bias_end]
track [dict get $series_tracks Q2] {*}[side_extent series Q2 $riser_q2]
track [dict get $series_tracks Q1] {*}[side_extent series Q1]
track [dict get $series_tracks VBIAS] {*}[side_extent series VBIAS $riser_vbias]
track [dict get $replica_gate_tracks EN] {*}[side_extent replica_gate EN $riser_en]
track [dict get $replica_gate_tracks VBIAS] {*}[side_extent replica_gate VBIAS $riser_vbias]
ring_track $side_n_ring [dict get $supply_tracks VDD]
track [dict get $supply_tracks Q2] {*}[side_extent supply Q2 $riser_q2]
track [dict get $supply_tracks ENB] {*}[side_extent supply ENB $riser_enb]

# Bottom strip: tail switches, pull-downs and balance devices
set strip_inner_top [expr {$stage_bottom - 0.7 - $ring_width}]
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
set strip_ring [guard_ring p [expr {$stage_ring_left + $ring_width}] [expr {$strip_inner_top - $strip_height}] $strip_right $strip_inner_top]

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
riser $riser_vbias [dict get $upper_tracks VBIAS] $bias_y
foreach y [list [dict get $upper_tracks VBIAS] [dict get $replica_gate_tracks VBIAS] [dict get $series_tracks VBIAS] $bias_y] {
    via2 $riser_vbias $y
}
riser $riser_q2 [dict get $supply_tracks Q2] [dict get $series_tracks Q2]
foreach y [list [dict get $supply_tracks Q2] [dict get $series_tracks Q2]] {
    via2 $riser_q2 $y
}
riser $riser_r2 [dict get $lower_tracks R2] [dict get $upper_tracks R2]
foreach y [list [dict get $lower_tracks R2] [dict get $upper_tracks R2]] {
    via2 $riser_r2 $y
}

# Lane risers down to the strip
riser $riser_enb [dict get $strip_gate_tracks ENB] [dict get $supply_tracks ENB]
foreach y [list [dict get $strip_gate_tracks ENB] [dict get $lower_tracks ENB] [dict get $supply_tracks ENB]] {
    via2 $riser_enb $y
}
riser $riser_en [dict get $strip_gate_tracks EN] [dict get $replica_gate_tracks EN]
foreach y [list [dict get $strip_gate_tracks EN] [dict get $side_gate_tracks EN] [dict get $replica_gate_tracks EN]] {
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
paint_rect m1 $stage_ring_left [lindex $strip_outer 3] [expr {$last_x + $stage_ring_right}] $stage_bottom
paint_rect mvpsubdiff [expr {$stage_ring_left - 0.03}] [lindex $strip_outer 3] [expr {$last_x + $stage_ring_right + 0.03}] $stage_bottom

# Bridge the lane from the side column's rings to the stages
#
# The n-well fills the lane beside the stage's n-well, because two HV n-wells
# must be 2.0 um apart (nwell.8) unless they merge.
set well_margin 0.35
paint_rect m1 [lindex $side_p_outer 2] [lindex $side_p_outer 1] $stage_ring_left [lindex $side_p_outer 3]
paint_rect m1 [lindex $side_n_outer 2] $stage_n_bottom $stage_ring_left [expr {min([lindex $side_n_outer 3], $stage_n_top)}]
paint_rect nwell [lindex $side_n_outer 2] [expr {$stage_n_bottom - $well_margin}] $stage_ring_left [expr {[lindex $side_n_outer 3] + $well_margin}]

# Pins
lassign [side_extent gate TAIL_GATE] x1
pin TAIL_GATE m2 $x1 [expr {$tail_gate_y - 0.16}] [expr {$x1 + 0.3}] [expr {$tail_gate_y + 0.16}]
lassign [side_extent bias VBIAS] x1
pin VBIAS m2 $x1 [expr {$bias_y - 0.16}] [expr {$x1 + 0.3}] [expr {$bias_y + 0.16}]
set en_top [dict get $replica_gate_tracks EN]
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
            box values ${x1}um [expr {$y - 0.9}]um ${x2}um [expr {$y - 0.6}]um
            label S$index$side c m3
        } else {
            pin S$index$side m3 $x1 [expr {$y - 0.9}] $x2 [expr {$y - 0.6}]
        }
    }
}

# Write the views, ports in the schematic's order
write_cell ring {OUTP OUTN S1P S1N S2P S2N S3P S3N EN TAIL_GATE VBIAS VDD VSS} $build
quit -noprompt
