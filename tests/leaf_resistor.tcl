# Resistor string from the leaf units

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tile]
package require strand_tile

set leaf_dir [expr {[info exists env(LEAF_DIR)] ? $env(LEAF_DIR) : [file join $root leaf]}]
set work [expr {[info exists env(WORK_DIR)] ? $env(WORK_DIR) : [file join $root build tests leaf_resistor]}]
set failures 0

# String under test
set pitch 0.90
set row {res_dummy res_unit res_unit res_unit res_unit res_dummy}

# Expected leaf geometry and devices, in um
set extent {0.105 0 0.795 56.125}
set pads {low {0.105 0 0.795 2.16} high {0.105 53.965 0.795 56.125}}
set expected_units 4
set expected_dummies 2
set expected_model sky130_fd_pr__res_high_po_0p69
set expected_w 0.69
set expected_l 51.965
set tolerance 0.0025

# Read extraction lengths in Magic's internal units of 5 nm
set ext_unit 0.005

proc fail {text} {
    global failures
    puts "RES $text"
    incr failures
}

proc finish {} {
    global failures
    puts "RESISTOR FAILED $failures"
    quit -noprompt
}

# Check one point for metal1, alone or under its contact
proc has_metal1 {x y} {
    box values ${x}um ${y}um [expr {$x + 0.005}]um [expr {$y + 0.005}]um
    select clear
    select area
    set layers [lindex [what -list] 0]
    select clear
    return [expr {"metal1" in $layers || "viali" in $layers}]
}

proc near {value expected} {
    global tolerance
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Copy the leaves into the work folder
units microns
file mkdir $work
cd $work
foreach cell [lsort -unique $row] {
    set path [file join $leaf_dir $cell.mag]
    if {![file exists $path]} {
        fail "MISSING_FILE $path"
        continue
    }
    file copy -force $path [file join $work $cell.mag]
}
if {$failures > 0} {
    finish
}

# Check each leaf's extent and pads
foreach cell [lsort -unique $row] {
    load $cell
    select top cell
    set drawn [box values]
    select clear
    set matched 1
    foreach value $drawn expected $extent {
        if {![near $value $expected]} {
            set matched 0
        }
    }
    if {$matched} {
        puts "RES LEAF $cell EXTENT OK"
    } else {
        fail "LEAF $cell EXTENT $drawn expected $extent"
    }
    dict for {side box} $pads {
        lassign $box x1 y1 x2 y2
        set missing 0
        foreach {x y} [list $x1 $y1 [expr {$x2 - 0.005}] $y1 $x1 [expr {$y2 - 0.005}] \
                [expr {$x2 - 0.005}] [expr {$y2 - 0.005}] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]] {
            if {![has_metal1 $x $y]} {
                set missing 1
            }
        }
        if {$missing} {
            fail "LEAF $cell PAD $side NO_METAL1"
        } else {
            puts "RES LEAF $cell PAD $side OK"
        }
    }
}

# Place the row on the pitch
load res_string
set positions [strand_tile::row_positions [llength $row] $pitch]
set units {}
foreach cell $row x $positions {
    strand_tile::place $cell $x 0
    if {$cell eq "res_unit"} {
        lappend units $x
    }
}
puts "RES PLACED [llength $row] cells, [llength $units] units"

# Strap the units in series, alternating top and bottom
set side high
for {set index 0} {$index < [llength $units] - 1} {incr index} {
    lassign [dict get $pads $side] x1 y1 x2 y2
    set left [lindex $units $index]
    set right [lindex $units [expr {$index + 1}]]
    strand_tile::paint_rect metal1 [expr {$left + $x1}] $y1 [expr {$right + $x2}] $y2
    set side [expr {$side eq "high" ? "low" : "high"}]
}

# Label the two ends of the string
#
# Each label covers a small box on the pad, because a point label on the
# placed pad came out unattached in the flattened extraction.
foreach {name x end} [list A [lindex $units 0] low B [lindex $units end] $side] {
    lassign [dict get $pads $end] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    box values [expr {$x + $x1 + 0.02}]um [expr {$yc - 0.04}]um [expr {$x + $x1 + 0.1}]um [expr {$yc + 0.04}]um
    label $name c metal1
}
save res_string

# Extract the flattened string
#
# Extraction runs before the DRC run, because in one Magic session a
# full-rule check over the resistor left the next extraction without its
# res_high_po devices.
flatten res_flat
load res_flat
file delete -force res_flat.ext res_flat.spice
extract all
ext2spice lvs
ext2spice

# Join the netlist's continuation lines
set lines {}
if {[catch {open res_flat.spice} stream]} {
    fail "NO_NETLIST res_flat.spice"
} else {
    foreach line [split [read $stream] "\n"] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $stream
}

# Read the terminal widths from the extraction
set widths [dict create]
if {[catch {open res_flat.ext} stream]} {
    fail "NO_EXTRACTION res_flat.ext"
} else {
    foreach line [split [read $stream] "\n"] {
        if {![string match "device *" $line]} {
            continue
        }
        if {[regexp {^device rsubckt (\S+) (-?\d+) (-?\d+) \S+ \S+(?: \w+=\d+)+ "[^"]*" "[^"]*" \S+ \S+ "[^"]*" (\d+) \S+ "[^"]*" (\d+) \S+$} \
                $line -> model x y first second]} {
            dict set widths "$x $y" [format %.3f [expr {($first + $second) / 2.0 * $ext_unit}]]
        } else {
            fail "UNREAD_EXTRACTION $line"
        }
    }
    close $stream
}

# Sort the devices into units and shorted dummies
set active {}
set shorted {}
set substrates {}
foreach line $lines {
    if {![string match -nocase "x*" $line]} {
        if {[regexp {^[A-Za-z]} $line]} {
            fail "UNEXPECTED_LINE $line"
        }
        continue
    }
    if {![regexp {^(\S+) (\S+) (\S+) (\S+) (\S+)((?: \w+=\S+)+)$} $line -> name first second substrate model values]} {
        fail "UNREAD_DEVICE $line"
        continue
    }
    set parameters [dict create]
    foreach pair $values {
        lassign [split $pair =] key value
        dict set parameters $key $value
    }

    # Take the width from the model's name, or else from its w
    if {[regexp {^sky130_fd_pr__res_high_po_(\d+)p(\d+)$} $model -> whole fraction]} {
        set width "$whole.$fraction"
    } elseif {$model eq "sky130_fd_pr__res_high_po" && [dict exists $parameters w]} {
        set width [dict get $parameters w]
    } else {
        fail "MODEL $name $model expected $expected_model"
        continue
    }
    set length [expr {[dict exists $parameters l] ? [dict get $parameters l] : ""}]
    if {![string is double -strict $width] || ![string is double -strict $length]} {
        fail "UNREAD_DEVICE $line"
        continue
    }
    lappend substrates $substrate
    set device [list $name $first $second $model $width $length]
    if {$first eq $second} {
        lappend shorted $device
    } else {
        lappend active $device
    }
}
if {[llength [lsort -unique $substrates]] > 1} {
    fail "SUBSTRATES [lsort -unique $substrates]"
}
if {[dict size $widths] != [llength $active] + [llength $shorted]} {
    fail "EXTRACTION [dict size $widths] devices in res_flat.ext, [expr {[llength $active] + [llength $shorted]}] in the netlist"
}

# Check counts and sizes
if {[llength $active] == $expected_units} {
    puts "RES UNITS [llength $active] OK"
} else {
    fail "COUNT [llength $active] expected $expected_units"
}
if {[llength $shorted] == $expected_dummies} {
    puts "RES SHORTED [llength $shorted] OK"
} else {
    fail "SHORTED [llength $shorted] expected $expected_dummies"
}
foreach device [concat $active $shorted] {
    lassign $device name first second model width length
    if {$model ne $expected_model || ![near $width $expected_w]} {
        fail "WIDTH $name $model w $width expected $expected_model w $expected_w"
    }
    if {![near $length $expected_l]} {
        fail "LENGTH $name l $length expected $expected_l"
    }
}
dict for {place width} $widths {
    if {![near $width $expected_w]} {
        fail "DRAWN_WIDTH device at $place w $width expected $expected_w"
    }
}

# Walk the string from A to B
set walked 0
set net A
set left $active
while {$net ne "B"} {
    set next {}
    foreach device $left {
        if {$net in [lrange $device 1 2]} {
            lappend next $device
        }
    }
    if {[llength $next] != 1} {
        fail "CHAIN net $net reaches [llength $next] units"
        break
    }
    set device [lindex $next 0]
    set left [lsearch -all -inline -not -exact $left $device]
    set net [expr {[lindex $device 1] eq $net ? [lindex $device 2] : [lindex $device 1]}]
    incr walked
}
if {$net eq "B" && [llength $left] == 0 && $walked > 0} {
    puts "RES CHAIN A to B through $walked units OK"
} elseif {$net eq "B"} {
    fail "CHAIN A to B through $walked units, [llength $left] units off the chain"
}

# Run Magic's full rules on the string
if {[catch {
    drc style drc(full)
    if {[drc list style] ne "drc(full)"} {
        error "style is [drc list style]"
    }
    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {rule boxes} [drc listall why] {
        puts "RES DRC_RULE [llength $boxes] $rule"
        incr errors [llength $boxes]
    }
    select clear
    if {$errors == 0} {
        puts "RES DRC 0 errors OK"
    } else {
        fail "DRC $errors errors"
    }
} message]} {
    fail "DRC_NOT_RUN $message"
}
finish
