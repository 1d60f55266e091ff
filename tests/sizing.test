# Ring sizing script tests

package require tcltest
namespace import tcltest::*
configure {*}$argv
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root sizing ring_frequency.tcl]
set cases [file join $root tests cases sizing]
source $script

# Run the script as a command and return its exit status and output
proc run_script {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error "tclsh did not run: $output"
        }
        set output [string trimright [regsub {child process exited abnormally$} $output ""]]
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $output]
    if {[llength $found] != 2} {
        return -code error "$name is printed [expr {[llength $found] / 2}] times"
    }
    return [lindex $found 1]
}

proc within {value expected tolerance} {
    set error [expr {abs($value - $expected) / abs($expected)}]
    if {$error > $tolerance} {
        return "$value is [format %.3g [expr {100 * $error}]]% from $expected"
    }
    return ok
}

# One stage worked by hand
test hand-26 {equation (26) for four stages at tt, worked by hand} -body {
    puts "sizing: equation (26) by hand, N = 4, tt, ISS = 2 uA, VSW = 0.6 V"

    # tt is 27 C, the cards' tnom is 303.15 K, so each term moves by -3 K
    set delta [expr {300.15 - 303.15}]
    set cjs_n [expr {0.000831 * (1 + 0.00067434 * $delta)}]
    set cjsws_n [expr {8.64309e-11 * (1 + 0.0002493 * $delta)}]
    set pbs_n [expr {0.72468 - 0.001344 * $delta}]
    set pbsws_n [expr {0.29067 - 0.00099005 * $delta}]
    set cjs_p [expr {0.0007408 * (1 + 0.00096 * $delta)}]
    set cjsws_p [expr {9.99806e-11 * (1 + 3e-5 * $delta)}]

    # Gate terms: Cin of the next pair device (W = 8 um, L = 4 um), Cgdp of the load (W = 1 um, L = 8 um)
    set cox_n [expr {3.9 * 8.854e-12 / 1.16e-8}]
    set cox_p [expr {3.9 * 8.854e-12 / 1.175e-8}]
    set cin [expr {2.0 / 3.0 * 8e-6 * 4e-6 * $cox_n}]
    set cgdp [expr {0.5 * 1e-6 * 8e-6 * $cox_p}]

    # Pair drain (Ad = 3.6 um2, Pd = 17.8 um) at V = VDD = 3.3 V
    set area_n [expr {$cjs_n * 3.6e-12 / pow(1 + 3.3 / $pbs_n, 0.295)}]
    set side_n [expr {$cjsws_n * 17.8e-6 / pow(1 + 3.3 / $pbsws_n, 0.037586)}]

    # Load drain (Ad = 0.45 um2, Pd = 2.9 um) at zero bias
    set area_p [expr {$cjs_p * 0.45e-12}]
    set side_p [expr {$cjsws_p * 2.9e-6}]

    # Overlap with its Miller factor for N = 4
    set overlap [expr {(1 + cos(acos(-1) / 4)) * 8e-6 * 2.75468e-10}]

    set total [expr {$cin + $cgdp + $area_n + $side_n + $area_p + $side_p + $overlap}]
    set f [expr {2e-6 / (2 * 4 * 0.6 * $total)}]
    puts [format "sizing: Cin %.3f fF, Cgdp %.3f fF, NMOS junction %.3f + %.3f fF, PMOS junction %.3f + %.3f fF, overlap %.3f fF" \
        [expr {$cin * 1e15}] [expr {$cgdp * 1e15}] [expr {$area_n * 1e15}] [expr {$side_n * 1e15}] \
        [expr {$area_p * 1e15}] [expr {$side_p * 1e15}] [expr {$overlap * 1e15}]]
    puts [format "sizing: by hand f = %.5f MHz" [expr {$f / 1e6}]]

    lassign [run_script --corner tt --dump [file join $cases tt.txt] --stages 4 --iss 2e-6 --vsw 0.6] status output
    puts "sizing: script f_eq26_mhz = [figure $output f_eq26_mhz]"
    list $status [within [expr {[figure $output f_eq26_mhz] * 1e6}] $f 0.01] \
        [within [expr {[figure $output c26_ff] * 1e-15}] $total 0.01]
} -result {0 ok ok}

test equations-1 {the five equations keep their stated relations} -body {
    puts "sizing: relations between the equations at tt"
    lassign [run_script --corner tt --dump [file join $cases tt.txt] --stages 5 --iss 1.5e-6 --vsw 0.7] status output
    set cl [figure $output cl_ff]
    set c26 [figure $output c26_ff]
    set overlap [expr {[figure $output miller] * [figure $output cgdn_ff]}]
    set f2 [figure $output f_eq2_mhz]
    set f4 [figure $output f_eq4_mhz]
    set f5 [figure $output f_eq5_mhz]
    set c5 [figure $output c5_ff]

    # (2) differs from (26) only by the overlap, (4) from (2) only by ln 2, (5) by 0.8 and C5
    list $status [within [expr {$c26 - $cl}] $overlap 1e-5] [within [expr {$f4 * log(2)}] $f2 1e-5] \
        [within [expr {$f5 * 0.8 * $c5}] [expr {$f2 * $cl}] 1e-5] [figure $output r_kohm]
} -result {0 ok ok ok 466.667}

# Model dumps
test dump-1 {a garbled dump fails} -body {
    puts "sizing: a garbled dump"
    run_script --corner tt --dump [file join $cases garbled.txt]
} -match glob -result {1 {*garbled line in the pair parameter block*}}
test dump-2 {an empty dump fails} -body {
    puts "sizing: an empty dump"
    run_script --corner tt --dump [file join $cases empty.txt]
} -match glob -result {1 {*model dump*empty.txt is empty}}
test dump-3 {a question mark for a needed parameter fails} -body {
    puts "sizing: a dump with cgdo printed as ?????????"
    run_script --corner tt --dump [file join $cases unknown.txt]
} -match glob -result {1 {*cgdo of the pair device (nfet_g5v0d10v5) is printed as '?????????', not a value}}
test dump-4 {a missing parameter fails} -body {
    puts "sizing: a dump without the load's toxe"
    run_script --corner tt --dump [file join $cases missing.txt]
} -match glob -result {1 {*toxe is missing for the load device (pfet_g5v0d10v5)}}
test dump-5 {a parameter printed twice fails} -body {
    puts "sizing: a dump with cjs twice"
    run_script --corner tt --dump [file join $cases twice.txt]
} -match glob -result {1 {*cjs of the pair device is printed twice}}
test dump-6 {a dump that is not there fails} -body {
    puts "sizing: a dump that is not there"
    run_script --corner tt --dump [file join $cases absent.txt]
} -match glob -result {1 {*cannot read model dump*absent.txt*}}
test dump-7 {a non-number fails} -body {
    puts "sizing: a dump with pbs = 0.7x"
    run_script --corner tt --dump [file join $cases not_number.txt]
} -match glob -result {1 {*pbs '0.7x' is not a number for the load device (pfet_g5v0d10v5)}}
test dump-8 {a garbled gate charge row fails} -body {
    puts "sizing: a dump with a garbled gate charge row"
    run_script --corner tt --dump [file join $cases garbled_table.txt]
} -match glob -result {1 {*gate charge qg '5.1x6e-14' is not a number}}
test dump-9 {a dump without the gate charge table fails} -body {
    puts "sizing: a dump without the gate charge table"
    run_script --corner tt --dump [file join $cases no_table.txt]
} -match glob -result {1 {*no gate charge table of the pair device}}
test dump-10 {every corner's saved dump reads} -body {
    puts "sizing: the three saved dumps"
    set result {}
    foreach corner {tt ss_cold ff_hot} {
        lassign [run_script --corner $corner --dump [file join $cases $corner.txt]] status output
        lappend result $status [figure $output corner]
    }
    set result
} -result {0 tt 0 ss_cold 0 ff_hot}

# Invalid input
test input-1 {one stage fails} -body {
    puts "sizing: N = 1"
    run_script --corner tt --dump [file join $cases tt.txt] --stages 1
} -result {1 {ring_frequency.tcl: error: stage count 1 is below 2: a ring needs at least two differential stages with crossed feedback}}
test input-2 {zero ISS fails} -body {
    puts "sizing: ISS = 0"
    run_script --corner tt --dump [file join $cases tt.txt] --iss 0
} -result {1 {ring_frequency.tcl: error: ISS 0.0 A must be above zero}}
test input-3 {a negative VSW fails} -body {
    puts "sizing: VSW = -0.6"
    run_script --corner tt --dump [file join $cases tt.txt] --vsw -0.6
} -result {1 {ring_frequency.tcl: error: VSW -0.6 V must be above zero}}
test input-4 {zero VSW fails} -body {
    run_script --corner tt --dump [file join $cases tt.txt] --vsw 0
} -result {1 {ring_frequency.tcl: error: VSW 0.0 V must be above zero}}
test input-5 {a negative ISS fails} -body {
    run_script --corner tt --dump [file join $cases tt.txt] --iss -2e-6
} -result {1 {ring_frequency.tcl: error: ISS -2e-6 A must be above zero}}
test input-6 {an unknown corner fails} -body {
    puts "sizing: corner warm"
    run_script --corner warm --dump [file join $cases tt.txt]
} -result {1 {ring_frequency.tcl: error: unknown corner 'warm' (known: tt, ss_cold, ff_hot)}}
test input-7 {a non-number ISS fails} -body {
    puts "sizing: ISS = 2u"
    run_script --corner tt --dump [file join $cases tt.txt] --iss 2u
} -result {1 {ring_frequency.tcl: error: ISS '2u' is not a number}}
test input-8 {a fractional stage count fails} -body {
    run_script --corner tt --dump [file join $cases tt.txt] --stages 4.5
} -result {1 {ring_frequency.tcl: error: stage count '4.5' is not a whole number}}
test input-9 {a non-number wiring capacitance fails} -body {
    run_script --corner tt --dump [file join $cases tt.txt] --wire-ff ten
} -result {1 {ring_frequency.tcl: error: wiring capacitance 'ten' is not a number}}
test input-10 {a negative wiring capacitance fails} -body {
    run_script --corner tt --dump [file join $cases tt.txt] --wire-ff -1
} -result {1 {ring_frequency.tcl: error: wiring capacitance -1.0 fF is negative}}
test input-11 {an unknown option fails} -body {
    lindex [run_script --corner tt --dump [file join $cases tt.txt] --stage 4] 0
} -result 1
test input-12 {a missing corner fails} -body {
    lindex [run_script --dump [file join $cases tt.txt]] 0
} -result 1
test input-13 {an infinite VSW fails} -body {
    run_script --corner tt --dump [file join $cases tt.txt] --vsw 1e999
} -result {1 {ring_frequency.tcl: error: VSW '1e999' is not a finite number}}
test input-14 {two stages give the paper's equations and no extension} -body {
    puts "sizing: N = 2"
    lassign [run_script --corner tt --dump [file join $cases tt.txt] --stages 2] status output
    list $status [regexp {f_eq26_mhz = } $output] [regexp -line {^extension: the switching waveform has no finite period with 2 stages$} $output] \
        [regexp {f_ext_mhz} $output]
} -result {0 1 1 0}

# Temperature correction
test temperature-1 {cjs rises from -40 C to 85 C} -body {
    puts "sizing: cjs at -40 C and 85 C"
    set raw [::sizing::read_dump [file join $cases tt.txt]]
    set cold [::sizing::at_temperature $raw -40]
    set hot [::sizing::at_temperature $raw 85]
    set result {}
    foreach device {pair load} {
        lappend result [expr {[dict get $cold $device cjs] < [dict get $raw $device cjs]}] \
            [expr {[dict get $hot $device cjs] > [dict get $raw $device cjs]}] \
            [expr {[dict get $cold $device pbs] > [dict get $hot $device pbs]}]
    }
    set result
} -result {1 1 1 1 1 1}
test temperature-2 {the correction agrees with the formula at -40 C} -body {
    puts "sizing: pair cjs at -40 C against cjs (1 + tcj (T - Tnom))"
    set raw [::sizing::read_dump [file join $cases tt.txt]]
    set cold [::sizing::at_temperature $raw -40]
    set expected [expr {0.000831 * (1 + 0.00067434 * (233.15 - 303.15))}]
    list [within [dict get $cold pair cjs] $expected 1e-9] \
        [within [dict get $cold pair pbs] [expr {0.72468 - 0.001344 * (233.15 - 303.15)}] 1e-9]
} -result {ok ok}
test temperature-3 {a tempmod other than 0 fails} -body {
    set raw [::sizing::read_dump [file join $cases tt.txt]]
    dict set raw load tempmod 1
    ::sizing::at_temperature $raw 27
} -returnCodes error -result {tempmod of the load device is 1, and only tempmod = 0 is corrected here}

# Current tally
test tally-1 {the tally at ISS = 2 uA is 21 uA} -body {
    puts "sizing: tally at ISS = 2 uA"
    lassign [run_script --corner ss_cold --tally --iss 2e-6] status output
    list $status [figure $output total_ua] [figure $output ring_a_ua] [figure $output replica_b_ua] \
        [regexp {same at every corner} $output] [regexp {tally_over} $output]
} -result {0 21 8 1 1 0}
test tally-2 {the bias chain follows its unit counts} -body {
    puts "sizing: IREF through MNR, 2/5 of it through MPD, each tail twice MPD"
    lassign [run_script --corner tt --tally] status output
    list $status [figure $output bias_mirror_ua] [figure $output bias_diode_ua] [figure $output i0_ua] \
        [figure $output transconductor_ua]
} -result {0 1 0.4 0.8 1.6}
test tally-3 {the tally at the chain's ISS of 2 I0} -body {
    puts "sizing: tally at ISS = 1.6 uA"
    lassign [run_script --corner tt --tally --iss 1.6e-6] status output
    list $status [figure $output total_ua] [figure $output ring_b_ua] [figure $output replica_a_ua]
} -result {0 17.4 6.4 0.8}
test tally-4 {a total just past 25 uA is flagged} -body {
    puts "sizing: tally at ISS = 2.4455556 uA (25.01 uA)"
    lassign [run_script --corner tt --tally --iss 2.4455556e-6] status output
    list $status [figure $output total_ua] \
        [regexp -line {^tally_over: the total of 25.01 uA is above the 25 uA supply_current row$} $output]
} -result {1 25.01 1}
test tally-5 {a total just under 25 uA is not flagged} -body {
    puts "sizing: tally at ISS = 2.4433333 uA (24.99 uA)"
    lassign [run_script --corner ff_hot --tally --iss 2.4433333e-6] status output
    list $status [figure $output total_ua] [regexp {tally_over} $output]
} -result {0 24.99 0}
test tally-6 {the tally is the same at every corner} -body {
    set totals {}
    foreach corner {tt ss_cold ff_hot} {
        lassign [run_script --corner $corner --tally --iss 2e-6] status output
        lappend totals [regsub -line -all {^(tally at|corner = ).*$} $output {}]
    }
    expr {[lindex $totals 0] eq [lindex $totals 1] && [lindex $totals 1] eq [lindex $totals 2]}
} -result 1
test tally-7 {the tally refuses an unknown corner} -body {
    run_script --corner warm --tally
} -result {1 {ring_frequency.tcl: error: unknown corner 'warm' (known: tt, ss_cold, ff_hot)}}

test tally-8 {the default run prints the five equations and the tally} -body {
    puts "sizing: default run at tt"
    lassign [run_script --corner tt --dump [file join $cases tt.txt]] status output
    set found {}
    foreach name {f_eq2_mhz f_eq4_mhz f_eq5_mhz f_eq18_mhz f_eq26_mhz total_ua} {
        lappend found [expr {[figure $output $name] > 0}]
    }
    list $status $found [regexp {tally_over} $output]
} -result {0 {1 1 1 1 1 1} 0}
test tally-9 {the default run flags a tally over the row} -body {
    puts "sizing: default run at ISS = 2.5 uA (25.5 uA)"
    lassign [run_script --corner tt --dump [file join $cases tt.txt] --iss 2.5e-6] status output
    list $status [figure $output total_ua] [expr {[figure $output f_eq26_mhz] > 0}]
} -result {1 25.5 1}
test tally-10 {the equations alone print no tally} -body {
    lassign [run_script --corner tt --dump [file join $cases tt.txt] --iss 2.5e-6 --equations] status output
    list $status [regexp {total_ua|tally} $output]
} -result {0 0}

# Extension
test extension-1 {the waveform factor rises with the stage count} -body {
    puts "sizing: switching waveform for 3, 4 and 8 stages"
    set factors {}
    foreach stages {3 4 8} {
        lappend factors [dict get [::sizing::waveform $stages] factor]
    }
    list [expr {[lindex $factors 0] < [lindex $factors 1]}] [expr {[lindex $factors 1] < [lindex $factors 2]}] \
        [format %.3f [lindex $factors 1]]
} -result {1 1 1.373}
test extension-2 {the wiring capacitance adds to the extension's total} -body {
    puts "sizing: extension with 0 and 10 fF of wiring"
    lassign [run_script --corner tt --dump [file join $cases tt.txt]] status bare
    lassign [run_script --corner tt --dump [file join $cases tt.txt] --wire-ff 10] status wired
    list [within [expr {[figure $wired ext_total_ff] - [figure $bare ext_total_ff]}] 10 1e-4] \
        [within [expr {[figure $bare f_ext_mhz] / [figure $wired f_ext_mhz]}] \
            [expr {[figure $wired ext_total_ff] / [figure $bare ext_total_ff]}] 1e-4]
} -result {ok ok}
test extension-3 {a swing past the gate charge table fails} -body {
    run_script --corner tt --dump [file join $cases tt.txt] --vsw 3
} -match glob -result {1 {*a swing of 3.0 V below vgs = * V is outside the gate charge table}}

# Kit and ngspice failures
test kit-1 {a kit that is not there fails} -body {
    puts "sizing: PDK_ROOT pointing at a kit named nokit"
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [file dirname $::cases] nokit]
    try {
        run_script --corner tt
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result {1 {ring_frequency.tcl: error: ngspice failed on the pair device deck at tt: *nokit/sky130A/libs.tech/combined/sky130.lib.spice not found*}}
test kit-2 {an unset PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        run_script --corner tt
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {ring_frequency.tcl: error: PDK_ROOT is not set, so the kit's models cannot be read}}

# ngspice at tt against the saved dump
test ngspice-1 {ngspice at tt gives the saved dump's values} -body {
    puts "sizing: running ngspice on the model decks at tt"
    set fresh [::sizing::parse_models [::sizing::run_models tt]]
    set saved [::sizing::read_dump [file join $cases tt.txt]]
    set differences {}
    foreach device {pair load} {
        foreach name $::sizing::parameters {
            set value [dict get $fresh $device $name]
            set expected [dict get $saved $device $name]
            if {abs($value - $expected) > 1e-6 * abs($expected)} {
                lappend differences $device.$name
            }
        }
    }
    set rows [dict get $saved gate]
    if {[llength [dict get $fresh gate]] != [llength $rows]} {
        lappend differences gate
    }
    foreach row [dict get $fresh gate] expected $rows {
        foreach value $row target $expected {
            if {abs($value - $target) > 1e-6 * abs($target)} {
                lappend differences "gate row [lsearch -exact $rows $expected]"
                break
            }
        }
    }
    puts "sizing: [llength $rows] gate charge rows and [llength $::sizing::parameters] parameters of each device compared"
    lsort -unique $differences
} -result {}

cleanupTests
