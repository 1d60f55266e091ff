# strand_tile arithmetic tests

package require tcltest
namespace import tcltest::*
configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile

# Row positions
test row-positions-1 {four units on a pitch} {
    strand_tile::row_positions 4 5.4
} {0.000 5.400 10.800 16.200}
test row-positions-2 {an origin moves every unit} {
    strand_tile::row_positions 2 9.4 1.2
} {1.200 10.600}
test row-positions-3 {one unit is the smallest row} {
    strand_tile::row_positions 1 5.4
} {0.000}
test row-positions-4 {zero units fail} -body {
    strand_tile::row_positions 0 5.4
} -returnCodes error -result {unit count is zero units}
test row-positions-5 {a negative count fails} -body {
    strand_tile::row_positions -1 5.4
} -returnCodes error -result {unit count -1 is negative}
test row-positions-6 {a pitch off the grid fails} -body {
    strand_tile::row_positions 2 5.402
} -returnCodes error -result {pitch 5.402 um is off the 0.005 um grid}
test row-positions-7 {a pitch on the grid passes} {
    strand_tile::row_positions 2 5.405
} {0.000 5.405}
test row-positions-8 {a fractional count fails} -body {
    strand_tile::row_positions 2.5 5.4
} -returnCodes error -result {unit count '2.5' is not a whole number}
test row-positions-9 {a garbled pitch fails} -body {
    strand_tile::row_positions 2 5,4
} -returnCodes error -result {pitch '5,4' is not a number}
test row-positions-10 {a zero pitch fails} -body {
    strand_tile::row_positions 2 0
} -returnCodes error -result {pitch 0.0 um must be positive}
test row-positions-11 {an origin off the grid fails} -body {
    strand_tile::row_positions 2 5.4 0.001
} -returnCodes error -result {origin 0.001 um is off the 0.005 um grid}

# Dummies
test dummies-1 {a dummy at each end} {
    strand_tile::with_dummies {A B B A} D
} {D A B B A D}
test dummies-2 {an empty row fails} -body {
    strand_tile::with_dummies {} D
} -returnCodes error -result {row has zero units}

# Centroids
test centroid-1 {ABBA shares one centroid} {
    set c [strand_tile::centroids {A B B A} {0 1 2 3}]
    expr {[dict get $c A] == [dict get $c B]}
} 1
test centroid-2 {AABB does not} {
    set c [strand_tile::centroids {A A B B} {0 1 2 3}]
    list [dict get $c A] [dict get $c B]
} {0.5 2.5}
test centroid-3 {BBAA gives the same centroids in the other order} {
    set c [strand_tile::centroids {B B A A} {0 1 2 3}]
    list [dict get $c A] [dict get $c B]
} {2.5 0.5}
test centroid-4 {names and positions must pair up} -body {
    strand_tile::centroids {A B} {0 1 2}
} -returnCodes error -result {2 names for 3 positions}

# Finger geometry
test finger-1 {pair unit pitch} {
    dict get [strand_tile::finger_geometry nfet_w4_l4] pitch
} 5.400
test finger-2 {tail unit pads} {
    set g [strand_tile::finger_geometry nfet_w2_l8]
    list [dict get $g S] [dict get $g D] [dict get $g G] [dict get $g pad_high]
} {0.475 8.925 4.700 {2.700 3.030}}
test finger-3 {an unknown cell fails} -body {
    strand_tile::finger_geometry nfet_w3_l3
} -returnCodes error -result {no finger cell named 'nfet_w3_l3'}
test finger-4 {row width adds pitches} {
    strand_tile::row_width {nfet_w2_l8_dummy nfet_w2_l8 nfet_w2_l8 nfet_w2_l8_dummy}
} 37.600

# Guard ring pieces
test ring-1 {whole pieces fit exactly} {
    strand_tile::ring_counts 40 17
} {40 17}
test ring-2 {just past a piece adds one} {
    strand_tile::ring_counts 40.005 17
} {41 17}
test ring-3 {just past a piece adds one in height too} {
    strand_tile::ring_counts 40 16.995
} {40 17}
test ring-4 {a zero width fails} -body {
    strand_tile::ring_counts 0 17
} -returnCodes error -result {ring width 0 um must be positive}
test ring-5 {a negative height fails} -body {
    strand_tile::ring_counts 40 -1
} -returnCodes error -result {ring height -1 um must be positive}
test ring-6 {a garbled width fails} -body {
    strand_tile::ring_counts forty 17
} -returnCodes error -result {ring width 'forty' is not a number}

# Channel tracks
test tracks-1 {tracks stack on the track pitch} {
    strand_tile::track_positions {OUTN VDD OUTP} 1.0
} {OUTN 1.460 VDD 2.060 OUTP 2.660}
test tracks-2 {a net listed twice fails} -body {
    strand_tile::track_positions {VSS CS VSS} 1.0
} -returnCodes error -result {channel lists a net twice: VSS CS VSS}
test tracks-3 {an empty channel fails} -body {
    strand_tile::track_positions {} 1.0
} -returnCodes error -result {channel has no tracks}
test tracks-4 {channel height for three tracks} {
    strand_tile::channel_height 3
} 2.120

# Strap spacing
test straps-1 {straps of two nets 0.14 um apart pass} {
    strand_tile::check_straps {{A 0 0 0.28 1} {B 0.42 0 0.70 1}}
} 2
test straps-2 {straps of two nets 0.135 um apart fail} -body {
    strand_tile::check_straps {{A 0 0 0.28 1} {B 0.415 0 0.695 1}}
} -returnCodes error -match glob -result {straps of A and B are closer than 0.14 um*}
test straps-3 {the same in the other order} -body {
    strand_tile::check_straps {{B 0.415 0 0.695 1} {A 0 0 0.28 1}}
} -returnCodes error -match glob -result {straps of B and A are closer than 0.14 um*}
test straps-4 {straps of one net may touch} {
    strand_tile::check_straps {{A 0 0 0.28 1} {A 0.28 0 0.56 1}}
} 2
test straps-5 {straps apart in height pass} {
    strand_tile::check_straps {{A 0 0 0.28 1} {B 0 1.14 0.28 2}}
} 2

# Leaf cells of a unit list
test cells-of-1 {cells are taken in order} {
    strand_tile::cells_of {{nfet_w2_l8_dummy VSS VSS VSS} {nfet_w2_l8 RS VBIAS TAIL_GATE}}
} {nfet_w2_l8_dummy nfet_w2_l8}

# Finger cells of the ring
test finger-ring-1 {a 0.5 um switch finger is 1.9 um wide} {
    dict get [strand_tile::finger_geometry nfet_w2_l0p5] pitch
} 1.900
test finger-ring-2 {the switch finger's drain strap sits at 1.425 um} {
    dict get [strand_tile::finger_geometry nfet_w1_l0p5] D
} 1.425
test finger-ring-3 {the replica finger is 17.4 um wide} {
    dict get [strand_tile::finger_geometry pfet_w1_l16] pitch
} 17.400
test finger-ring-4 {an unknown finger cell fails} -body {
    strand_tile::finger_geometry pfet_w1_l0p4
} -returnCodes error -result {no finger cell named 'pfet_w1_l0p4'}

# Guard-ring pieces with and without contacts
test ring-piece-1 {the first piece of a side carries contacts} {
    strand_tile::ring_piece p h 0 10
} ring_p_h
test ring-piece-2 {pieces between contact pieces are bare} {
    list [strand_tile::ring_piece n v 1 10] [strand_tile::ring_piece n v 3 10]
} {ring_n_v_bare ring_n_v_bare}
test ring-piece-3 {every sixteenth piece and the last carry contacts} {
    set pieces {}
    for {set index 0} {$index < 34} {incr index} {
        lappend pieces [string match *_bare [strand_tile::ring_piece p v $index 34]]
    }
    list [lsearch -all $pieces 0]
} {{0 16 32 33}}
test ring-piece-4 {a side of one piece has contacts} {
    strand_tile::ring_piece n h 0 1
} ring_n_h
test ring-piece-5 {a position past the side fails} -body {
    strand_tile::ring_piece p h 10 10
} -returnCodes error -result {piece 10 is outside a side of 10 pieces}
test ring-piece-6 {a side of zero pieces fails} -body {
    strand_tile::ring_piece p h 0 0
} -returnCodes error -result {piece count is zero units}

# Centroids of a matched pair
set pair_sides {{MA1 MA2} {MB1 MB2}}
test matched-1 {a common-centroid array passes and gives its centroid} {
    strand_tile::matched_centroids {{MA1 0 0} {MB1 1 0} {MB2 2 0} {MA2 3 0} {MB1 0 5} {MA1 1 5} {MA2 2 5} {MB2 3 5}} $pair_sides
} {1.5 2.5}
test matched-2 {centroids one database unit apart pass} {
    strand_tile::matched_centroids {{MA1 0 0} {MA2 3 0} {MB1 1 0} {MB2 2.01 0}} $pair_sides
} {1.5 0.0}
test matched-3 {B just past one database unit right of A fails} -body {
    strand_tile::matched_centroids {{MA1 0 0} {MA2 3 0} {MB1 1 0} {MB2 2.012 0}} $pair_sides
} -returnCodes error -result {centroids differ by 0.0060 um in x: 1.5000 for MA1, MA2, 1.5060 for MB1, MB2}
test matched-4 {A just past one database unit right of B fails} -body {
    strand_tile::matched_centroids {{MA1 0 0} {MA2 3.012 0} {MB1 1 0} {MB2 2 0}} $pair_sides
} -returnCodes error -result {centroids differ by 0.0060 um in x: 1.5060 for MA1, MA2, 1.5000 for MB1, MB2}
test matched-5 {A above B fails} -body {
    strand_tile::matched_centroids {{MA1 0 0.012} {MA2 3 0} {MB1 1 0} {MB2 2 0}} $pair_sides
} -returnCodes error -result {centroids differ by 0.0060 um in y: 0.0060 for MA1, MA2, 0.0000 for MB1, MB2}
test matched-6 {B above A fails} -body {
    strand_tile::matched_centroids {{MA1 0 0} {MA2 3 0} {MB1 1 0.012} {MB2 2 0}} $pair_sides
} -returnCodes error -result {centroids differ by 0.0060 um in y: 0.0000 for MA1, MA2, 0.0060 for MB1, MB2}
test matched-7 {units of other devices are left out} {
    strand_tile::matched_centroids {{MA1 0 0} {MB1 1 0} {MB2 2 0} {MA2 3 0} {MC1 40 40}} $pair_sides
} {1.5 0.0}
test matched-8 {a side without units fails} -body {
    strand_tile::matched_centroids {{MA1 0 0} {MA2 3 0}} $pair_sides
} -returnCodes error -result {no unit of MB1, MB2 is placed}
test matched-9 {a garbled position fails} -body {
    strand_tile::matched_centroids {{MA1 0 0} {MA2 3 0} {MB1 1,5 0} {MB2 2 0}} $pair_sides
} -returnCodes error -result {unit MB1 has position '1,5', which is not a number}
test matched-10 {a unit without a position fails} -body {
    strand_tile::matched_centroids {{MA1 0 0} {MA2 3} {MB1 1 0}} $pair_sides
} -returnCodes error -result {unit 'MA2 3' is not {device x y}}
test matched-11 {a device on both sides fails} -body {
    strand_tile::matched_centroids {{MA1 0 0} {MB1 1 0}} {{MA1 MB1} {MB1}}
} -returnCodes error -result {device MB1 is on both sides}
test matched-12 {a pair must have two sides} -body {
    strand_tile::matched_centroids {{MA1 0 0}} {{MA1}}
} -returnCodes error -result {a matched pair has 1 sides, not 2}

# Box centres
test centre-1 {the centre of a box along x} {
    strand_tile::centre {1.0 2.0 3.0 6.0} x
} 2.0
test centre-2 {the centre of a box along y} {
    strand_tile::centre {1.0 2.0 3.0 6.0} y
} 4.0

cleanupTests
exit [expr {$tcltest::numTests(Failed) > 0}]
