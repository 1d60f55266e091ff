# Ring layout

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile
namespace import strand_tile::*

set build [start_block $root]
addpath [file join $build mag]

# Stage geometry

load stage
proc stage_box {what} {
    return [cell_box stage $what]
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
set load_source_box [stage_box LOAD_SOURCE]
set tail_gate_y [centre $tail_gate_box y]
set bias_y [centre $bias_box y]
set source_y [centre $source_box y]
set inp_y [centre $inp_box y]
set inn_y [centre $inn_box y]
set load_source_y [centre $load_source_box y]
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

# Lane between the side column and stage 1
#
# The lane is as wide as the stage's gap between its p+ and n+ rings,
# because the side column's n-well faces stage 1's p+ ring across it. It
# holds the EN and ENB risers.
set lane 2.0
set riser_pitch 0.9
set side_right [expr {$stage_ring_left - $lane - $ring_width}]
set riser_enb [expr {$side_right + $ring_width + 0.6}]
set riser_en [expr {$riser_enb + $riser_pitch}]

# Run a supply track from one side of a ring to the other
proc ring_track {ring y} {
    set left [dict get $ring left]
    set right [dict get $ring right]
    via1 $left $y
    via1 $right $y
    track $y $left $right
}

# Bottom strip: tail switches, pull-downs, balance devices and MINN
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

# Place MINN at the strip's left end, below stage 1's free corner
set minn_x 1.0
set minn_terminals [row [list {nfet_w1_l0p5 VSS ENB EN}] $minn_x $strip_y 1]
set strip_terminals $minn_terminals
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

# Take MINN's drain left to the ENB riser
set minn_drain [lindex [lindex $minn_terminals 1] 1]
paint_rect m1 [expr {$minn_drain - 0.14}] [expr {$strip_y + 0.30}] [expr {$minn_drain + 0.14}] [expr {$local_y + 0.16}]
via1 $minn_drain $local_y
track $local_y $riser_enb $minn_drain
via2 $riser_enb $local_y

# Side column left of stage 1
#
# MREP and MMR are four series fingers each, two to a row. A finger lists
# the net of its left pad first, so that the nets between levels meet at
# the pads of neighbouring fingers (Q1, Q3, R1, R3) or in one column of two
# rows (Q2, R2). Every row has its gates up, and the gates of a column share
# one strap over the upper finger.
#
# The replica's dummies are W = 4 um, L = 4 um fingers, because dummies of
# the replica's length would widen the column by 24 um. Their poly faces
# the end finger at the same spacing as a neighbouring finger's poly.
set mirror_dummy {nfet_w8_l8_dummy VSS VSS VSS}
set replica_dummy {pfet_w4_l4_dummy VDD VDD VDD}
set mirror_lower [with_dummies {{nfet_w8_l8 R2 R3 TAIL_GATE} {nfet_w8_l8 R3 VSS TAIL_GATE}} $mirror_dummy]
set mirror_upper [with_dummies {{nfet_w8_l8 R2 R1 TAIL_GATE} {nfet_w8_l8 R1 VBIAS TAIL_GATE}} $mirror_dummy]
set replica_lower [with_dummies {{pfet_w4_l16 Q2 Q3 VBIAS} {pfet_w4_l16 Q3 VDD VBIAS}} $replica_dummy]
set replica_upper [with_dummies {{pfet_w4_l16 Q2 Q1 VBIAS} {pfet_w4_l16 Q1 VBIAS VBIAS}} $replica_dummy]
set minp {pfet_w1_l0p5 VDD ENB EN}

set margin 0.2
set widest 0.0
foreach units [list $mirror_lower $mirror_upper $replica_lower $replica_upper] {
    set widest [expr {max($widest, [row_width [cells_of $units]])}]
}
set side_width [expr {ceil($margin + $widest + $margin - 1e-9)}]
set side_left [expr {$side_right - $side_width}]
set row_x [expr {$side_left + $margin}]

# Finger heights
#
# Poly reaches 0.6 um above a finger's diffusion and 0.2 um below it.
set m1_space $strand_tile::m1_spacing
set poly_space 0.21
set poly_head 0.6
set poly_foot 0.2
set mirror_w [dict get [finger_geometry nfet_w8_l8] w]
set pad_bottom [lindex [dict get [finger_geometry nfet_w8_l8] pad_low] 0]
set mirror_gate_top [lindex [dict get [finger_geometry nfet_w8_l8] pad_high] 1]
set replica_gate_top [lindex [dict get [finger_geometry pfet_w4_l16] pad_high] 1]
set minp_gate_top [lindex [dict get [finger_geometry pfet_w1_l0p5] pad_high] 1]

# Mirror rows in a p+ ring from the strip's bottom
#
# The upper row's poly foot keeps the poly spacing from the lower row's
# poly head, so its source and drain pads sit beside the lower row's gate
# pads. The TAIL_GATE track crosses the upper row.
set p_inner_bottom [lindex [dict get $strip_ring inner] 1]
set mirror_lower_y [expr {$p_inner_bottom + $m1_space - $pad_bottom}]
set mirror_upper_y [expr {$mirror_lower_y + $mirror_w + $poly_head + $poly_space + $poly_foot}]
set mirror_lower_terminals [row $mirror_lower $row_x $mirror_lower_y 0]
set mirror_upper_terminals [row $mirror_upper $row_x $mirror_upper_y 0]
set side_p_ring [guard_ring p $side_left $p_inner_bottom $side_right [expr {$mirror_upper_y + $mirror_gate_top + $m1_space}]]

# Replica rows in an n+ ring, as low as its gap to the p+ ring allows
#
# The upper row's gate pads reach the top of the VBIAS track. The lower
# row's gate pads end at the upper row's poly foot, and MINP sits below the
# lower row.
set half_track [expr {$strand_tile::track_width / 2.0}]
set replica_upper_y [expr {$bias_y + $half_track - $replica_gate_top}]
set replica_lower_y [expr {$replica_upper_y - $poly_foot - $replica_gate_top}]
set minp_y [expr {$replica_lower_y + $pad_bottom - $m1_space - $minp_gate_top}]
set n_inner_bottom [expr {[lindex [dict get $side_p_ring outer] 3] + 2.0 + $ring_width}]
if {$minp_y + $pad_bottom < $n_inner_bottom + $m1_space - 1e-9} {
    error "MINP does not fit between the replica's rows and the mirror device"
}
set replica_lower_terminals [row $replica_lower $row_x $replica_lower_y 0]
set replica_upper_terminals [row $replica_upper $row_x $replica_upper_y 0]
set side_n_ring [guard_ring n $side_left $n_inner_bottom $side_right [expr {$bias_y + $half_track + $m1_space}]]
if {[lindex [dict get $side_n_ring outer] 3] > $stage_n_top + 1e-9} {
    error "the side column's n+ ring reaches above the stages' n+ rings"
}

# Place MINP below the lower row's right dummy, where the EN and ENB jogs
# to the lane are short
set minp_x [on_grid [expr {$side_right - $margin - [row_width [list [lindex $minp 0]]] - 1.0}] "MINP x"]
set minp_terminals [row [list $minp] $minp_x $minp_y 0]

# Place the load switches in a row left of MINP
#
# Between the row and MINP lie, from the left, the LOAD_SOURCE riser and
# the ENB drop to the switches' gates.
set load_switch {pfet_w1_l0p5 VDD LOAD_SOURCE ENB}
set load_switch_count 8
set switch_enb_x [expr {$minp_x - 0.5}]
set switch_riser_x [expr {$switch_enb_x - 0.7}]
set switch_pitch [dict get [finger_geometry [lindex $load_switch 0]] pitch]
set switch_drain [dict get [finger_geometry [lindex $load_switch 0]] D]
set switch_x [on_grid [expr {$switch_riser_x - 0.6 - $switch_drain - ($load_switch_count - 1) * $switch_pitch}] "load switch x"]
if {$switch_x < $row_x - 1e-9} {
    error "the load switches do not fit left of MINP"
}
set switch_units [lrepeat $load_switch_count $load_switch]
set switch_terminals [row $switch_units $switch_x $minp_y 0]

# Side column wiring

# Return the terminal of a row's unit, counted from 0, by S, D or G
proc terminal {terminals unit which} {
    set index [lsearch {S D G} $which]
    if {$index < 0} {
        error "terminal '$which' is not S, D or G"
    }
    return [lindex $terminals [expr {3 * $unit + $index}]]
}

# Join two pads of one row side by side on metal1
proc jumper {from to} {
    lassign $from net_a x_a y1 y2
    lassign $to net_b x_b
    if {$net_a ne $net_b} {
        error "a jumper would join $net_a to $net_b"
    }
    paint_rect m1 [expr {min($x_a, $x_b) - 0.14}] $y1 [expr {max($x_a, $x_b) + 0.14}] $y2
}

# Join two pads in one column on metal1, over the finger between them
proc column_strap {from to} {
    lassign $from net_a x_a y1_a y2_a
    lassign $to net_b x_b y1_b y2_b
    if {$net_a ne $net_b} {
        error "a column strap would join $net_a to $net_b"
    }
    if {abs($x_a - $x_b) > 1e-6} {
        error "pads of $net_a at x = $x_a and $x_b are not in one column"
    }
    paint_rect m1 [expr {$x_a - 0.14}] [expr {min($y1_a, $y1_b)}] [expr {$x_a + 0.14}] [expr {max($y2_a, $y2_b)}]
}

# Tie a row-end dummy's source and drain bar to the guard ring beside it
proc tie_dummy {terminals which ring_x} {
    set terminal [lindex $terminals [expr {$which eq "first" ? 0 : [llength $terminals] - 2}]]
    lassign $terminal net x y1 y2
    if {$which eq "first"} {
        paint_rect m1 [expr {$ring_x - 0.2}] $y1 [expr {$x + 0.14}] $y2
    } else {
        paint_rect m1 [expr {$x - 0.14}] $y1 [expr {$ring_x + 0.2}] $y2
    }
}

# Tie the dummies to the rings and the supply ends to the dummies
foreach terminals [list $mirror_lower_terminals $mirror_upper_terminals $replica_lower_terminals $replica_upper_terminals] {
    tie_dummy $terminals first $side_left
    tie_dummy $terminals last $side_right
}
jumper [terminal $mirror_lower_terminals 2 D] [terminal $mirror_lower_terminals 3 S]
jumper [terminal $replica_lower_terminals 2 D] [terminal $replica_lower_terminals 3 S]

# Nets between levels
jumper [terminal $mirror_lower_terminals 1 D] [terminal $mirror_lower_terminals 2 S]
jumper [terminal $mirror_upper_terminals 1 D] [terminal $mirror_upper_terminals 2 S]
jumper [terminal $replica_lower_terminals 1 D] [terminal $replica_lower_terminals 2 S]
jumper [terminal $replica_upper_terminals 1 D] [terminal $replica_upper_terminals 2 S]
column_strap [terminal $mirror_lower_terminals 1 S] [terminal $mirror_upper_terminals 1 S]
column_strap [terminal $replica_lower_terminals 1 S] [terminal $replica_upper_terminals 1 S]

# Gates of each column to their track
#
# A gate strap runs over the upper finger, which carries no other metal1
# between its pads.
set tail_gate_vias {}
set bias_vias {}
foreach unit {1 2} {
    column_strap [terminal $mirror_lower_terminals $unit G] [terminal $mirror_upper_terminals $unit G]
    set x [lindex [terminal $mirror_upper_terminals $unit G] 1]
    via1 $x $tail_gate_y
    lappend tail_gate_vias $x

    column_strap [terminal $replica_lower_terminals $unit G] [terminal $replica_upper_terminals $unit G]
    set x [lindex [terminal $replica_upper_terminals $unit G] 1]
    via1 $x $bias_y
    lappend bias_vias $x
}

# Diode connection of MREP1 up its drain column to the VBIAS track
lassign [terminal $replica_upper_terminals 2 D] net x y1
paint_rect m1 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] [expr {$bias_y + $half_track}]
via1 $x $bias_y
lappend bias_vias $x

# Drain of MMR1 on a metal3 riser up to the VBIAS track
lassign [terminal $mirror_upper_terminals 2 D] net x y1 y2
set y [expr {($y1 + $y2) / 2.0}]
set riser_vbias [expr {$x + 0.6}]
via1 $x $y
track $y $x $riser_vbias
via2 $riser_vbias $y
riser $riser_vbias $y $bias_y
via2 $riser_vbias $bias_y

# Take MINP's source to the n+ ring and its drain and gate to the lane
lassign [terminal $minp_terminals 0 S] net x y1 y2
paint_rect m1 [expr {$x - 0.14}] [expr {$n_inner_bottom - 0.2}] [expr {$x + 0.14}] $y2
lassign [terminal $minp_terminals 0 D] net x y1 y2
set enb_top [expr {($y1 + $y2) / 2.0}]
via1 $x $enb_top
track $enb_top $switch_enb_x $riser_enb
via2 $riser_enb $enb_top
lassign [terminal $minp_terminals 0 G] net x y1 y2
set en_top [expr {($y1 + $y2) / 2.0}]
via1 $x $en_top
track $en_top $x $riser_en
via2 $riser_en $en_top

# Load switches: sources to the n+ ring, gates to the ENB jog, drains to
# the LOAD_SOURCE track of the stages
set gate_xs {}
set drain_xs {}
for {set unit 0} {$unit < $load_switch_count} {incr unit} {
    lassign [terminal $switch_terminals $unit S] net x y1 y2
    paint_rect m1 [expr {$x - 0.14}] [expr {$n_inner_bottom - 0.2}] [expr {$x + 0.14}] $y2
    lappend gate_xs [lindex [terminal $switch_terminals $unit G] 1]
    lassign [terminal $switch_terminals $unit D] net x y1 y2
    via1 $x [expr {($y1 + $y2) / 2.0}]
    lappend drain_xs $x
}
lassign [terminal $switch_terminals 0 G] net x switch_gate_bottom switch_gate_top
paint_rect m1 [expr {[lindex $gate_xs 0] - 0.14}] $switch_gate_bottom [expr {$switch_enb_x + 0.14}] $switch_gate_top
set switch_gate_y [expr {($switch_gate_bottom + $switch_gate_top) / 2.0}]
via1 $switch_enb_x $switch_gate_y
paint_rect m2 [expr {$switch_enb_x - 0.16}] $enb_top [expr {$switch_enb_x + 0.16}] [expr {$switch_gate_y + 0.2}]
track $enb_top [lindex $drain_xs 0] $switch_riser_x
via2 $switch_riser_x $enb_top
riser $switch_riser_x $enb_top $load_source_y
via2 $switch_riser_x $load_source_y
track $load_source_y $switch_riser_x [expr {[lindex $stage_x 0] + [lindex $load_source_box 0]}]

# Side tracks, running on into the stages
set tail_gate_end [expr {$last_x + [lindex $tail_gate_box 0] + 0.3}]
set bias_end [expr {$last_x + [lindex $bias_box 0] + 0.3}]
set tail_gate_start [tcl::mathfunc::min {*}$tail_gate_vias]
set bias_start [tcl::mathfunc::min {*}$bias_vias]
track $tail_gate_y $tail_gate_start $tail_gate_end
track $bias_y $bias_start $bias_end

# Lane risers down to the strip
riser $riser_enb [dict get $strip_gate_tracks ENB] $enb_top
via2 $riser_enb [dict get $strip_gate_tracks ENB]
riser $riser_en [dict get $strip_gate_tracks EN] $en_top
via2 $riser_en [dict get $strip_gate_tracks EN]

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
set x1 $tail_gate_start
pin TAIL_GATE m2 $x1 [expr {$tail_gate_y - 0.16}] [expr {$x1 + 0.3}] [expr {$tail_gate_y + 0.16}]
set x1 $bias_start
pin VBIAS m2 $x1 [expr {$bias_y - 0.16}] [expr {$x1 + 0.3}] [expr {$bias_y + 0.16}]
pin EN m3 [expr {$riser_en - 0.17}] [expr {$en_top - 0.6}] [expr {$riser_en + 0.17}] [expr {$en_top - 0.3}]
lassign $side_n_outer x1 y1 x2 y2
pin VDD m1 $x1 [expr {$y2 - $ring_width}] [expr {$x1 + 1.0}] $y2
lassign $strip_outer x1 y1 x2 y2
pin VSS m1 $x1 $y1 [expr {$x1 + 1.0}] [expr {$y1 + $ring_width}]

# Name the load switches' net on its track, which is not a port
box values [expr {$switch_riser_x + 0.3}]um [expr {$load_source_y - 0.16}]um [expr {$switch_riser_x + 0.6}]um [expr {$load_source_y + 0.16}]um
label LOAD_SOURCE c m2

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
