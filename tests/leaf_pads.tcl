# Leaf pad positions against the package

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile

set leaf_dir [expr {[info exists env(LEAF_DIR)] ? $env(LEAF_DIR) : [file join $root leaf]}]
set failures 0

# Check one point for metal1
proc has_metal1 {x y} {
    box values ${x}um ${y}um [expr {$x + 0.005}]um [expr {$y + 0.005}]um
    select clear
    select area
    set layers [lindex [what -list] 0]
    select clear
    return [expr {"metal1" in $layers}]
}

foreach cell [dict keys $strand_tile::fingers] {
    set path [file join $leaf_dir $cell.mag]
    if {![file exists $path]} {
        puts "PAD $cell MISSING_FILE $path"
        incr failures
        continue
    }
    load [file rootname $path]
    set geometry [strand_tile::finger_geometry $cell]
    lassign [dict get $geometry pad_low] low_bottom low_top
    lassign [dict get $geometry pad_high] high_bottom high_top

    # Probe beside each pad's contact, inside its metal1
    set points [list \
        S [expr {[dict get $geometry S] + 0.11}] [expr {($low_bottom + $low_top) / 2.0}] \
        D [expr {[dict get $geometry D] + 0.11}] [expr {($low_bottom + $low_top) / 2.0}] \
        G [expr {[dict get $geometry G] + 0.11}] [expr {($high_bottom + $high_top) / 2.0}]]
    foreach {terminal x y} $points {
        if {[has_metal1 $x $y]} {
            puts "PAD $cell $terminal OK"
        } else {
            puts "PAD $cell $terminal NO_METAL1 at $x $y"
            incr failures
        }
    }
}
puts "PADS FAILED $failures"
quit -noprompt
