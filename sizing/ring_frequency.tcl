#!/usr/bin/env tclsh
# Ring frequency sizing

namespace eval ::sizing {
    # Stage sizes, in um and um2
    variable stage {
        pair_w 8 pair_l 4 pair_fingers 2 pair_finger_w 4 pair_ad 3.6 pair_pd 17.8
        load_w 1 load_l 8 load_ad 0.45 load_pd 2.9
        tail_w 2 tail_l 8 tail_fingers 2
    }

    # Corners of the specification
    variable corners {
        tt      {process tt vdd 3.3 temp 27}
        ss_cold {process ss vdd 3.0 temp -40}
        ff_hot  {process ff vdd 3.6 temp 85}
    }

    # Channel currents and the supply_current row, in A
    variable iref 1e-6
    variable channel_stages 4
    variable supply_limit 25e-6

    # Unit counts of the bias mirror, and of the diode MPD against each transconductor tail
    variable mirror_units {reference 5 copy 2}
    variable tail_units {diode 1 tail 2}

    # Devices of the model decks, with the stage's finger sizes
    variable devices {
        pair {instance xpair cell nfet_g5v0d10v5 w pair_finger_w l pair_l}
        load {instance xload cell pfet_g5v0d10v5 w load_w l load_l}
    }
    variable parameters {
        cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs cgdo toxe
        tnom tempmod tcj tcjsw tcjswg tpb tpbsw tpbswg
    }

    # Gate charge sweep of one pair finger, in V below VDD
    variable sweep {source_drop 1.5 drain_drop 0.5 top 2.5 step 0.01}

    variable epsilon_ox [expr {3.9 * 8.854e-12}]
    variable pi [expr {acos(-1)}]
}

# Input checks

proc ::sizing::number {name text} {
    if {![string is double -strict $text]} {
        error "$name '$text' is not a number"
    }
    if {[catch {expr {double($text)}} value] || $value != $value || abs($value) > 1e300} {
        error "$name '$text' is not a finite number"
    }
    return $value
}

proc ::sizing::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

proc ::sizing::check_ring {stages iss vsw} {
    if {![string is integer -strict $stages]} {
        error "stage count '$stages' is not a whole number"
    }
    if {$stages < 2} {
        error "stage count $stages is below 2: a ring needs at least two differential stages with crossed feedback"
    }
    set iss [number ISS $iss]
    if {$iss <= 0} {
        error "ISS $iss A must be above zero"
    }
    set vsw [number VSW $vsw]
    if {$vsw <= 0} {
        error "VSW $vsw V must be above zero"
    }
    return [list $stages $iss $vsw]
}

# Model decks and ngspice

proc ::sizing::model_deck {device corner_name} {
    variable devices
    variable parameters
    variable stage
    variable sweep
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's models cannot be read"
    }
    set corner [corner $corner_name]
    set spec [dict get $devices $device]
    set instance [dict get $spec instance]
    set cell sky130_fd_pr__[dict get $spec cell]
    set w [dict get $stage [dict get $spec w]]
    set l [dict get $stage [dict get $spec l]]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set vdd [dict get $corner vdd]
    set source [expr {$vdd - [dict get $sweep source_drop]}]
    set drain [expr {$vdd - [dict get $sweep drain_drop]}]
    set probe @m.$instance.m$cell

    set lines [list \
        "Model parameters of the $device device" \
        ".lib $library [dict get $corner process]" \
        ".temp [dict get $corner temp]"]
    if {$device eq "pair"} {
        lappend lines "$instance d g s 0 $cell w=$w l=$l nf=1" "vd d 0 $drain" "vg g s 0" "vs s 0 $source"
    } else {
        lappend lines "$instance d g 0 0 $cell w=$w l=$l nf=1" "vd d 0 0" "vg g 0 0"
    }
    lappend lines \
        ".control" \
        "set num_threads=1" \
        "op" \
        "showmod m.$instance.m$cell : [join $parameters]"

    # Sweep the pair finger's gate for its charge and current
    if {$device eq "pair"} {
        lappend lines \
            "save all $probe\[qg\] $probe\[id\]" \
            "dc vg 0 [dict get $sweep top] [dict get $sweep step]" \
            "let vgs = v(g,s)" \
            "let qg = $probe\[qg\]" \
            "let id = $probe\[id\]" \
            "set nobreak" \
            "print vgs qg id"
    }
    lappend lines "quit" ".endc" ".end" ""
    return [join $lines \n]
}

proc ::sizing::run_models {corner_name} {
    variable devices
    corner $corner_name
    set output ""
    foreach device [dict keys $devices] {
        set deck [model_deck $device $corner_name]
        set channel [file tempfile path sizing_model.sp]
        puts -nonewline $channel $deck
        close $channel

        # Run ngspice in batch and keep its whole output
        set status [catch {exec ngspice -b $path 2>@1} text]
        file delete $path
        if {$status} {
            set text [string trim [regsub {child process exited abnormally$} [string trim $text] ""]]
            error "ngspice failed on the $device device deck at $corner_name: [string range $text end-600 end]"
        }
        append output $text \n
    }
    return $output
}

# Parameter blocks and the gate charge table

proc ::sizing::parse_models {text} {
    variable devices
    variable parameters
    set instances {}
    dict for {device spec} $devices {
        dict set instances [dict get $spec instance] $device
    }

    set blocks {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]

        # A model line opens the block of one device
        if {[lindex $fields 0] eq "model" && [llength $fields] == 2} {
            set name [lindex $fields 1]
            set instance [lindex [split $name :] 0]
            if {![dict exists $instances $instance]} {
                error "line $number: model '$name' belongs to no device of the model decks"
            }
            set current [dict get $instances $instance]
            if {[dict exists $blocks $current]} {
                error "line $number: a second parameter block for the $current device"
            }
            dict set blocks $current {}
            continue
        }
        if {$current eq ""} {
            continue
        }

        # A blank line after the values, or a new header, closes the block
        if {[llength $fields] == 0} {
            if {[dict size [dict get $blocks $current]] > 0} {
                set current ""
            }
            continue
        }
        if {[string match {*models (*} $line] || [string match ngspice*done* [string trim $line]]} {
            set current ""
            continue
        }
        if {[llength $fields] != 2} {
            error "line $number: garbled line in the $current parameter block: '[string trim $line]'"
        }
        lassign $fields parameter value
        if {[dict exists $blocks $current $parameter]} {
            error "line $number: $parameter of the $current device is printed twice"
        }
        dict set blocks $current $parameter $value
    }

    # Every needed parameter once, as a finite number
    set result {}
    dict for {device spec} $devices {
        set label "$device device ([dict get $spec cell])"
        if {![dict exists $blocks $device]} {
            error "no parameter block for the $label"
        }
        foreach parameter $parameters {
            if {![dict exists $blocks $device $parameter]} {
                error "$parameter is missing for the $label"
            }
            set value [dict get $blocks $device $parameter]
            if {[string match {\?*} $value]} {
                error "$parameter of the $label is printed as '$value', not a value"
            }
            if {[catch {number $parameter $value} value]} {
                error "$value for the $label"
            }
            dict set result $device $parameter $value
        }
    }
    dict set result gate [parse_gate_table $text]
    return $result
}

proc ::sizing::parse_gate_table {text} {
    set rows {}
    set state before
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {Index v-sweep vgs qg id}} {
            if {$state ne "before"} {
                error "line $number: the gate charge table is printed twice"
            }
            set state header
            continue
        }
        if {$state eq "before" || $state eq "after"} {
            continue
        }
        if {[llength $fields] == 0 || [regexp {^-+$} [string trim $line]]} {
            if {$state eq "rows"} {
                set state after
            }
            continue
        }
        if {[llength $fields] != 5} {
            if {$state eq "rows"} {
                set state after
                continue
            }
            error "line $number: garbled line in the gate charge table: '[string trim $line]'"
        }
        lassign $fields index sweep vgs qg id
        if {$index ne [llength $rows]} {
            error "line $number: gate charge row '$index' where row [llength $rows] belongs"
        }
        foreach name {vgs qg id} {
            if {[catch {number "gate charge $name" [set $name]} value]} {
                error "line $number: $value"
            }
            set $name $value
        }
        lappend rows [list $vgs $qg $id]
        set state rows
    }
    if {$state eq "before"} {
        error "no gate charge table of the pair device"
    }
    if {[llength $rows] < 20} {
        error "the gate charge table has [llength $rows] rows, at least 20 are needed"
    }

    # Rising gate voltage and current, positive current
    set previous {}
    foreach row $rows {
        lassign $row vgs qg id
        if {$id <= 0} {
            error "the gate charge table has a current of $id A at vgs = $vgs V"
        }
        if {[llength $previous] && ($vgs <= [lindex $previous 0] || $id <= [lindex $previous 2])} {
            error "the gate charge table does not rise at vgs = $vgs V"
        }
        set previous $row
    }
    return $rows
}

proc ::sizing::read_dump {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read model dump $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "model dump $path is empty"
    }
    return [parse_models $text]
}

# Temperature correction of BSIM4 with tempmod = 0

proc ::sizing::at_temperature {params temp_c} {
    set result $params
    foreach device {pair load} {
        set values [dict get $params $device]
        if {[dict get $values tempmod] != 0} {
            error "tempmod of the $device device is [dict get $values tempmod], and only tempmod = 0 is corrected here"
        }
        set delta [expr {$temp_c + 273.15 - [dict get $values tnom]}]
        foreach {capacitance coefficient} {cjs tcj cjsws tcjsw cjswgs tcjswg} {
            dict set values $capacitance [expr {[dict get $values $capacitance]
                * (1.0 + [dict get $values $coefficient] * $delta)}]
        }
        foreach {potential coefficient} {pbs tpb pbsws tpbsw pbswgs tpbswg} {
            dict set values $potential [expr {[dict get $values $potential]
                - [dict get $values $coefficient] * $delta}]
        }
        foreach name {cjs cjsws cjswgs pbs pbsws pbswgs} {
            if {[dict get $values $name] <= 0} {
                error "$name of the $device device is [dict get $values $name] at $temp_c C"
            }
        }
        dict set result $device $values
    }
    return $result
}

# Capacitances of one output node by the paper, in F

proc ::sizing::junction {area perimeter values bias} {
    dict with values {
        return [expr {$cjs * $area / pow(1.0 + $bias / $pbs, $mjs)
            + $cjsws * $perimeter / pow(1.0 + $bias / $pbsws, $mjsws)}]
    }
}

proc ::sizing::capacitances {params vdd stages} {
    variable stage
    variable epsilon_ox
    variable pi
    set pair [dict get $params pair]
    set load [dict get $params load]
    dict with stage {}

    set cox_n [expr {$epsilon_ox / [dict get $pair toxe]}]
    set cox_p [expr {$epsilon_ox / [dict get $load toxe]}]
    dict set result cin [expr {2.0 / 3.0 * $pair_w * $pair_l * 1e-12 * $cox_n}]
    dict set result cgdp [expr {0.5 * $load_w * $load_l * 1e-12 * $cox_p}]

    # NMOS drain at V = VDD, PMOS drain at zero bias
    dict set result cdbn [junction [expr {$pair_ad * 1e-12}] [expr {$pair_pd * 1e-6}] $pair $vdd]
    dict set result cdbp [junction [expr {$load_ad * 1e-12}] [expr {$load_pd * 1e-6}] $load 0.0]
    dict set result cgdn [expr {$pair_w * 1e-6 * [dict get $pair cgdo]}]
    dict set result miller [expr {1.0 + cos($pi / $stages)}]
    return $result
}

# The five equations of the source-coupled-pair paper

proc ::sizing::frequencies {caps stages iss vsw} {
    dict with caps {}
    set cl [expr {$cin + $cgdp + $cdbn + $cdbp}]
    set c26 [expr {$cl + $miller * $cgdn}]
    set c5 [expr {$cgdn + $cdbn + $cgdp + $cdbp + $cin}]
    set r [expr {$vsw / $iss}]

    dict set result cl $cl
    dict set result c26 $c26
    dict set result c5 $c5
    dict set result r $r
    dict set result eq2 [expr {$iss / (2.0 * $stages * $cl * $vsw)}]
    dict set result eq4 [expr {1.0 / (2.0 * $stages * $r * $cl * log(2.0))}]
    dict set result eq5 [expr {1.0 / (2.0 * $stages * 0.8 * $r * $c5)}]
    dict set result eq18 [expr {$iss / (2.0 * $stages * $vsw * ($cin + $cgdp))}]
    dict set result eq26 [expr {$iss / (2.0 * $stages * $vsw * $c26)}]
    return $result
}

# Switching waveform of the triode-loaded ring

# The load's drop u, in units of its overdrive, rises at the rate (1 - u)^2
# while the pair steers ISS to its side and falls at the rate u (2 - u)
# while the other side has it, with time in units of C Vov / ISS. The load
# carries exactly ISS at u = 1, where the replica puts the edge of saturation.
proc ::sizing::rise {t low} {
    return [expr {1.0 - 1.0 / ($t + 1.0 / (1.0 - $low))}]
}

proc ::sizing::fall {t high} {
    return [expr {2.0 / (1.0 + (2.0 - $high) / $high * exp(2.0 * $t))}]
}

proc ::sizing::settle {half} {
    # Repeat half periods until both ends of the swing stay put
    set low 0.0
    set high 0.5
    for {set i 0} {$i < 500} {incr i} {
        set next_high [rise $half $low]
        set next_low [fall $half $next_high]
        set change [expr {abs($next_high - $high) + abs($next_low - $low)}]
        set high $next_high
        set low $next_low
        if {$change < 1e-14} {
            break
        }
    }

    # Find where the rising and the falling side cross
    set a 0.0
    set b $half
    for {set i 0} {$i < 100} {incr i} {
        set t [expr {($a + $b) / 2.0}]
        if {[rise $t $low] < [fall $t $high]} {
            set a $t
        } else {
            set b $t
        }
    }
    return [list $low $high [expr {($a + $b) / 2.0}]]
}

proc ::sizing::waveform {stages} {
    # Bracket the half period where N stage delays fill it
    set a 1e-3
    set b 1e3
    lassign [settle $a] low high delay
    if {$a - $stages * $delay >= 0} {
        error "the switching waveform has no finite period with $stages stages"
    }
    for {set i 0} {$i < 200} {incr i} {
        set half [expr {sqrt($a * $b)}]
        lassign [settle $half] low high delay
        if {$half - $stages * $delay < 0} {
            set a $half
        } else {
            set b $half
        }
        if {$b / $a - 1.0 < 1e-12} {
            break
        }
    }
    set half [expr {sqrt($a * $b)}]
    lassign [settle $half] low high delay
    return [dict create low $low high $high half $half \
        factor [expr {$stages * ($high - $low) / $half}]]
}

# The project's extension of equation (26)

proc ::sizing::junction_average {area perimeter values bias_low bias_high} {
    dict with values {}
    set total 0.0
    foreach {c size pb m} [list $cjs $area $pbs $mjs $cjsws $perimeter $pbsws $mjsws] {
        if {abs(1.0 - $m) < 1e-9} {
            error "a grading coefficient of $m has no closed-form charge here"
        }
        set charge [expr {$c * $size * $pb / (1.0 - $m)
            * (pow(1.0 + $bias_high / $pb, 1.0 - $m) - pow(1.0 + $bias_low / $pb, 1.0 - $m))}]
        set total [expr {$total + $charge / ($bias_high - $bias_low)}]
    }
    return $total
}

proc ::sizing::interpolate {xs ys x} {
    set count [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the table ([lindex $xs 0] to [lindex $xs end])"
    }
    for {set i 1} {$i < $count - 1 && [lindex $xs $i] < $x} {incr i} {}
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc ::sizing::extension {params caps shape vdd stages iss vsw wire} {
    variable stage
    variable epsilon_ox
    dict with stage {}
    set pair [dict get $params pair]
    set load [dict get $params load]
    set low [dict get $shape low]
    set high [dict get $shape high]

    # Gate charge of the next pair finger between its off and on states
    set vgs {}
    set charge {}
    set logs {}
    foreach row [dict get $params gate] {
        lassign $row v q i
        lappend vgs $v
        lappend charge $q
        lappend logs [expr {log($i)}]
    }
    set finger_current [expr {$iss / $pair_fingers}]
    if {[catch {interpolate $logs $vgs [expr {log($finger_current)}]} on]} {
        error "a finger current of $finger_current A is outside the gate charge table"
    }
    if {[catch {expr {([interpolate $vgs $charge $on]
            - [interpolate $vgs $charge [expr {$on - $vsw}]]) / $vsw}} finger]} {
        error "a swing of $vsw V below vgs = $on V is outside the gate charge table"
    }
    set overlap [dict get $caps cgdn]
    dict set result vgs_on $on
    dict set result cin [expr {$pair_fingers * $finger - $overlap}]

    # Load gate-drain capacitance over its triode range
    set area [expr {$load_w * $load_l * 1e-12 * $epsilon_ox / [dict get $load toxe]}]
    dict set result cgdp [expr {$area * 2.0 / 3.0
        * (($high - 1.0 / (2.0 - $high)) - ($low - 1.0 / (2.0 - $low))) / ($high - $low)}]

    # Junctions averaged over the swing
    set overdrive [expr {$vsw / ($high - $low)}]
    dict set result cdbn [junction_average [expr {$pair_ad * 1e-12}] [expr {$pair_pd * 1e-6}] \
        $pair [expr {$vdd - $vsw}] $vdd]
    dict set result cdbp [junction_average [expr {$load_ad * 1e-12}] [expr {$load_pd * 1e-6}] \
        $load [expr {$low * $overdrive}] [expr {$high * $overdrive}]]
    dict set result overlap [expr {[dict get $caps miller] * $overlap}]
    dict set result wire [expr {$wire * 1e-15}]

    set total 0.0
    foreach name {cin cgdp cdbn cdbp overlap wire} {
        set total [expr {$total + [dict get $result $name]}]
    }
    dict set result total $total
    dict set result factor [dict get $shape factor]
    dict set result overdrive $overdrive
    dict set result frequency [expr {[dict get $shape factor] * $iss / (2.0 * $stages * $vsw * $total)}]
    return $result
}

# Current tally of the channel's blocks

proc ::sizing::bias_chain {} {
    variable iref
    variable mirror_units
    variable tail_units

    # Copy IREF into the diode, then the diode into each tail
    set diode [expr {$iref * [dict get $mirror_units copy] / double([dict get $mirror_units reference])}]
    set tail [expr {$diode * [dict get $tail_units tail] / double([dict get $tail_units diode])}]
    return [dict create reference $iref diode $diode tail $tail]
}

proc ::sizing::tally {iss} {
    variable channel_stages
    set iss [number ISS $iss]
    if {$iss <= 0} {
        error "ISS $iss A must be above zero"
    }
    set chain [bias_chain]
    set lines [list \
        bias_mirror [dict get $chain reference] \
        bias_diode [dict get $chain diode] \
        transconductor [expr {2 * [dict get $chain tail]}] \
        ring_a [expr {$channel_stages * $iss}] \
        ring_b [expr {$channel_stages * $iss}] \
        replica_a [expr {$iss / 2.0}] \
        replica_b [expr {$iss / 2.0}]]
    set total 0.0
    foreach {name current} $lines {
        set total [expr {$total + $current}]
    }
    lappend lines total $total
    return $lines
}

proc ::sizing::over_budget {total} {
    variable supply_limit
    return [expr {$total > $supply_limit * (1.0 + 1e-9)}]
}

# Command line

proc ::sizing::usage {} {
    return "usage: tclsh sizing/ring_frequency.tcl --corner tt|ss_cold|ff_hot \[--stages N\] \[--iss A\] \[--vsw V\] \[--wire-ff F\] \[--dump FILE | --save-dump FILE\] \[--tally | --equations\]"
}

proc ::sizing::options {argv} {
    set options {stages 4 iss 2e-6 vsw 0.6 wire-ff 0 print both}
    while {[llength $argv]} {
        set argv [lassign $argv flag]
        switch -- $flag {
            --corner - --stages - --iss - --vsw - --wire-ff - --dump - --save-dump {
                if {![llength $argv]} {
                    error "$flag needs a value\n[usage]"
                }
                set argv [lassign $argv value]
                dict set options [string range $flag 2 end] $value
            }
            --tally - --equations {
                dict set options print [string range $flag 2 end]
            }
            default {
                error "unknown option '$flag'\n[usage]"
            }
        }
    }
    if {![dict exists $options corner]} {
        error "--corner is required\n[usage]"
    }
    if {[dict exists $options dump] && [dict exists $options save-dump]} {
        error "--dump and --save-dump exclude each other"
    }
    return $options
}

proc ::sizing::show {name value {unit 1.0}} {
    if {[string is double -strict $value]} {
        puts [format "%s = %.6g" $name [expr {$value / $unit}]]
    } else {
        puts "$name = $value"
    }
}

proc ::sizing::report_tally {corner_name iss {header 1}} {
    variable iref
    variable channel_stages
    variable supply_limit
    corner $corner_name
    set lines [tally $iss]
    puts "tally at $corner_name: mirror ratios set every line, so the tally is the same at every corner"
    if {$header} {
        show corner $corner_name
        show iss_ua $iss 1e-6
    }
    show iref_ua $iref 1e-6
    show i0_ua [dict get [bias_chain] tail] 1e-6
    show ring_stages $channel_stages
    foreach {name current} $lines {
        show ${name}_ua $current 1e-6
    }
    show limit_ua $supply_limit 1e-6
    set total [dict get $lines total]
    if {[over_budget $total]} {
        puts [format "tally_over: the total of %.6g uA is above the %.6g uA supply_current row" \
            [expr {$total * 1e6}] [expr {$supply_limit * 1e6}]]
        return 1
    }
    return 0
}

proc ::sizing::report {options} {
    set corner_name [dict get $options corner]
    set corner [corner $corner_name]
    lassign [check_ring [dict get $options stages] [dict get $options iss] [dict get $options vsw]] \
        stages iss vsw
    set wire [number "wiring capacitance" [dict get $options wire-ff]]
    if {$wire < 0} {
        error "wiring capacitance $wire fF is negative"
    }

    # Read the models from a saved dump or from ngspice
    if {[dict exists $options dump]} {
        set raw [read_dump [dict get $options dump]]
    } else {
        set text [run_models $corner_name]
        set raw [parse_models $text]
        if {[dict exists $options save-dump]} {
            set channel [open [dict get $options save-dump] w]
            puts $channel "# made by: tclsh sizing/ring_frequency.tcl --corner $corner_name --save-dump [dict get $options save-dump]"
            puts -nonewline $channel $text
            close $channel
        }
    }
    set vdd [dict get $corner vdd]
    set params [at_temperature $raw [dict get $corner temp]]
    set caps [capacitances $params $vdd $stages]
    set result [frequencies $caps $stages $iss $vsw]

    show corner $corner_name
    show process [dict get $corner process]
    show vdd_v $vdd
    show temp_c [dict get $corner temp]
    show stages $stages
    show iss_ua $iss 1e-6
    show vsw_v $vsw
    show wire_ff $wire
    foreach device {pair load} {
        foreach name {cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs cgdo toxe} {
            show ${device}_$name [dict get $params $device $name]
        }
    }
    foreach name {cin cgdp cdbn cdbp cgdn} {
        show ${name}_ff [dict get $caps $name] 1e-15
    }
    show miller [dict get $caps miller]
    foreach name {cl c26 c5} {
        show ${name}_ff [dict get $result $name] 1e-15
    }
    show r_kohm [dict get $result r] 1e3
    foreach name {eq2 eq4 eq5 eq18 eq26} {
        show f_${name}_mhz [dict get $result $name] 1e6
    }

    # The extension needs a finite switching period
    if {[catch {waveform $stages} shape]} {
        puts "extension: $shape"
        return 0
    }
    set ext [extension $params $caps $shape $vdd $stages $iss $vsw $wire]
    show ext_vgs_on_v [dict get $ext vgs_on]
    foreach name {cin cgdp cdbn cdbp overlap wire total} {
        show ext_${name}_ff [dict get $ext $name] 1e-15
    }
    show ext_overdrive_v [dict get $ext overdrive]
    show ext_factor [dict get $ext factor]
    show f_ext_mhz [dict get $ext frequency] 1e6
    return 0
}

proc ::sizing::main {argv} {
    if {[catch {
        set options [options $argv]
        set status 0
        if {[dict get $options print] ne "tally"} {
            set status [report $options]
        }
        if {[dict get $options print] ne "equations"} {
            set header [expr {[dict get $options print] eq "tally"}]
            set tallied [report_tally [dict get $options corner] [dict get $options iss] $header]
            set status [expr {max($status, $tallied)}]
        }
    } message]} {
        puts stderr "ring_frequency.tcl: error: $message"
        return 1
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::sizing::main $::argv]
}
