# Reference loop bench tests

source -encoding utf-8 designs/opamp_ifc/benches/refloop.tcl
source -encoding utf-8 tests/loops.tcl

# Read a case file
proc case {name} {
    set channel [open tests/cases/opamp_ifc/$name]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Poles of the ideal loop, loaded by the bias-line capacitance
proc ideal_poles {} {
    set pi [expr {acos(-1)}]
    return [list [expr {1 / (2 * $pi * 100e3 * 150e-12)}] [expr {1 / (2 * $pi * 100e3 * 0.01e-12)}]]
}

# Run the deck on a netlist
proc run_loop {netlist {header tests/cases/opamp_ifc/empty_header.spice}} {
    set folder [file normalize [tcltest::makeDirectory refloop[incr ::run]]]
    set deckfile [file join $folder refloop.sp]
    set datafile [file join $folder refloop.data]
    set channel [open $deckfile w]
    fconfigure $channel -encoding utf-8
    puts $channel [refloop::deck [file normalize $header] $netlist 1.8 $datafile]
    close $channel
    return [refloop::measure $deckfile $datafile]
}

# Run the deck on the crossings stand-in with a gain, poles and zeros
proc run_chain {gain poles zeros} {
    set header [file join [file normalize [tcltest::makeDirectory chain[incr ::run]]] header.spice]
    set channel [open $header w]
    fconfigure $channel -encoding utf-8
    foreach {name value} [chain_parameters $gain $poles $zeros] {
        puts $channel ".param $name = $value"
    }
    close $channel
    return [run_loop [case standin_crossings.spice] $header]
}

tcltest::test refloop-break-amp {the amplifier's output devices move to vbp_amp, in either channel order} -body {
    set text [refloop::break_line [case refloop_extracted.spice]]
    list [regexp -line {^X1 ta na vbp_amp ta } $text] [regexp -line {^X3 vbp_amp nm vss vss } $text]
} -result {1 1}

tcltest::test refloop-break-line {gates, start-up, capacitor and wiring stay on the bias line} -body {
    set text [refloop::break_line [case refloop_extracted.spice]]
    list [regexp -line {^X0 vdd vbp na } $text] [regexp -line {^X4 vss st vbp } $text] \
        [regexp -line {^X5 nb vbp } $text] [regexp -line {^C0 vbp vss } $text] \
        [regexp -all {vbp_amp} $text]
} -result {1 1 1 1 2}

tcltest::test refloop-no-amp {a netlist without an output device on nm fails} -body {
    refloop::break_line [case refloop_no_amp.spice]
} -returnCodes error -result {no transistor of opamp_ifc has its gate on nm and a channel terminal on vbp}

tcltest::test refloop-no-cell {a netlist without the subcircuit fails} -body {
    refloop::break_line "* empty\n.end\n"
} -returnCodes error -result {netlist holds no subcircuit opamp_ifc}

tcltest::test refloop-ideal {the phase margin of a known loop matches the hand calculation} -body {
    lassign [last_crossing 1e4 [ideal_poles]] ugf margin
    set figures [run_loop [case refloop_ideal.spice]]
    list [expr {abs([dict get $figures pm_deg] - $margin) < 0.5}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.01}] \
        [expr {abs([dict get $figures loop_db] - 80) < 0.1}]
} -result {1 1 1}

tcltest::test refloop-ideal-value {the hand calculation itself lies where expected} -body {
    lassign [last_crossing 1e4 [ideal_poles]] ugf margin
    list [expr {$ugf > 70 && $ugf < 100}] [expr {$margin > 50 && $margin < 70}]
} -result {1 1}

tcltest::test refloop-positive {a loop of positive feedback is refused} -body {
    set header [tcltest::makeFile ".param sense = -1m" positive_header.spice]
    run_loop [case refloop_ideal.spice] $header
} -cleanup {
    tcltest::removeFile positive_header.spice
} -returnCodes error -match glob -result {the loop is not negative feedback at 1 Hz*}

tcltest::test refloop-no-probe-net {a netlist that ngspice can't probe fails} -body {
    run_loop [string map {vbp_amp other} [case refloop_ideal.spice]]
} -returnCodes error -match glob -result {ngspice*}

tcltest::test refloop-missing-env {the command refuses to run without its environment} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch refloop::main message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_NETLIST is not set}}

tcltest::test refloop-missing-netlist {the command fails on a missing netlist} -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_NETLIST tests/cases/opamp_ifc/no_such.spice SIGNOFF_HEADER tests/cases/opamp_ifc/empty_header.spice \
        SIGNOFF_DIR [tcltest::temporaryDirectory] SIGNOFF_VDD 1.8]
    set code [catch refloop::main message]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list $code [string match {couldn't open*} $message]
} -result {1 1}

tcltest::test refloop-peaked {a loop with a resonance that crosses 0 dB once gives its negative margin} -body {
    set pole [expr {1 / (2 * acos(-1) * 100e3 * 1.05e-9)}]
    set hand [crossings 1e3 [list $pole] [series_rlc 100 53.05165e-6 53.05165e-12]]
    lassign [lindex $hand end] ugf margin
    set figures [run_loop [case refloop_peaked.spice]]
    puts "peaked loop: [llength $hand] crossing at [format %.3f $ugf] MHz and [format %.1f $margin] deg from its poles, [dict get $figures crossings] at [dict get $figures ugf_mhz] MHz and [dict get $figures pm_deg] deg from the probe"
    list [llength $hand] [dict get $figures crossings] [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.01}] \
        [near $figures pm_deg $margin 1] [near $figures pm_min_deg $margin 1] [expr {$margin < 0}]
} -result {1 1 1 1 1 1}

# The 40 points a decade of the sweep, interpolated linearly, misplace these
# crossings by under 0.03% and their margins by under 0.03 deg, so the tests
# allow 0.1% and 0.1 deg.

tcltest::test refloop-crossing-hand {the hand loops cross three times, with the middle crossing never the worst} -body {
    set result {}
    foreach order {last_worse first_worse} {
        lassign [crossing_loop $order] gain poles zeros
        set hand [crossings $gain $poles {} $zeros]
        lassign [lmap crossing $hand {lindex $crossing 1}] first middle last
        puts "$order: [join [lmap crossing $hand {format "%.4f MHz %.2f deg" {*}$crossing}] {, }]"
        lappend result [llength $hand] [expr {$middle > max($first, $last) + 90}] [expr {abs($first - $last) > 20}]
    }
    set result
} -result {3 1 1 3 1 1}

tcltest::test refloop-last-crossing {the probe judges the last of three crossings, here the worst} -body {
    lassign [crossing_loop last_worse] gain poles zeros
    set hand [crossings $gain $poles {} $zeros]
    lassign [lindex $hand end] ugf margin
    set figures [run_chain $gain $poles $zeros]
    puts "last worse: [dict get $figures crossings] crossings, last at [dict get $figures ugf_mhz] MHz, [dict get $figures pm_deg] deg, least [dict get $figures pm_min_deg] deg"
    list [dict get $figures crossings] [expr {[lindex $hand 0 1] > $margin}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.001}] \
        [near $figures pm_deg $margin 0.1] [near $figures pm_min_deg $margin 0.1]
} -result {3 1 1 1 1}

tcltest::test refloop-first-worse {the least margin is the first crossing's when that is worse than the last} -body {
    lassign [crossing_loop first_worse] gain poles zeros
    set hand [crossings $gain $poles {} $zeros]
    set first [lindex $hand 0 1]
    lassign [lindex $hand end] ugf margin
    set figures [run_chain $gain $poles $zeros]
    puts "first worse: [dict get $figures crossings] crossings, last at [dict get $figures ugf_mhz] MHz, [dict get $figures pm_deg] deg, least [dict get $figures pm_min_deg] deg"
    list [dict get $figures crossings] [expr {$first < $margin}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.001}] \
        [near $figures pm_deg $margin 0.1] [near $figures pm_min_deg $first 0.1]
} -result {3 1 1 1 1}

# Read the gain and phase of a refused loop
proc refused {message} {
    if {![regexp {^the loop is not negative feedback at 1 Hz \(gain (\S+) dB, phase (\S+) deg\)$} $message -> gain phase]} {
        error "not a refusal of the loop's sense: $message"
    }
    return [list $gain $phase]
}

# A zero at 100 Hz lifts the loop above 0 dB after 1 Hz
tcltest::test refloop-gain-above {a loop of +1 dB at 1 Hz is judged} -body {
    set figures [run_chain [expr {10 ** (1 / 20.0)}] {1e3 1e4 1e13 1e13 1e13} {100 1e13 1e13}]
    list [near $figures loop_db 1 0.01] [dict get $figures crossings]
} -result {1 1}

tcltest::test refloop-gain-below {a loop of -1 dB at 1 Hz is refused, though it rises above 0 dB later} -body {
    catch {run_chain [expr {10 ** (-1 / 20.0)}] {1e3 1e4 1e13 1e13 1e13} {100 1e13 1e13}} message
    lassign [refused $message] gain phase
    expr {abs($gain + 1) < 0.01}
} -result 1

# Two poles of 1 / tan(42.5 deg) and 1 / tan(47.5 deg) Hz give 85 and 95 deg at 1 Hz
tcltest::test refloop-phase-85 {a loop 85 deg behind at 1 Hz is judged} -body {
    set pole [expr {1 / tan(42.5 * acos(-1) / 180)}]
    set figures [run_chain 1000 [list $pole $pole 1e13 1e13 1e13] {1e13 1e13 1e13}]
    dict get $figures crossings
} -result 1

tcltest::test refloop-phase-95 {a loop 95 deg behind at 1 Hz is refused} -body {
    set pole [expr {1 / tan(47.5 * acos(-1) / 180)}]
    catch {run_chain 1000 [list $pole $pole 1e13 1e13 1e13] {1e13 1e13 1e13}} message
    lassign [refused $message] gain phase
    expr {abs($phase + 95) < 0.01}
} -result 1

# A pole at 1 kHz and a zero at 10 kHz leave the loop flat at a tenth of its gain
tcltest::test refloop-end-below {a loop at -1 dB at 10 GHz is judged} -body {
    set figures [run_chain [expr {10 * 10 ** (-1 / 20.0)}] {1e3 1e13 1e13 1e13 1e13} {1e4 1e13 1e13}]
    dict get $figures crossings
} -result 1

tcltest::test refloop-end-above {a loop at +1 dB at 10 GHz is refused, since its last crossing lies outside the sweep} -body {
    run_chain [expr {10 * 10 ** (1 / 20.0)}] {1e3 1e13 1e13 1e13 1e13} {1e4 1e13 1e13}
} -returnCodes error -result {the loop gain is still above 0 dB at 1e+10 Hz, so its last crossing lies outside the sweep}

tcltest::test refloop-rises-at-end {a loop that dips below 0 dB and rises again for good is refused} -body {
    run_chain 1000 {1e3 1e4 1e13 1e13 1e13} {1e6 1e6 1e6}
} -returnCodes error -match glob -result {the loop gain is still above 0 dB at 1e+10 Hz*}

tcltest::test refloop-judge-orders {the least margin is found in either order of two unequal ones} -body {
    set last_worse {{1 10 -20} {2 -10 -60} {3 10 -180} {4 -10 -80}}
    set first_worse {{1 10 -80} {2 -10 -180} {3 10 -60} {4 -10 -20}}
    set result {}
    foreach rows [list $last_worse $first_worse] {
        set figures [refloop::judge $rows]
        lappend result [dict get $figures crossings] [dict get $figures pm_deg] [dict get $figures pm_min_deg]
    }
    set result
} -result {3 50.0 50.0 3 140.0 50.0}

tcltest::test refloop-sweep-read {a sweep that ngspice writes is read row by row} -body {
    refloop::sweep tests/cases/opamp_ifc/refloop_sweep.data
} -result {{1.00000000e+00 4.00000000e+01 -1.00000000e+00} {1.00000000e+01 -2.00000000e+01 -9.00000000e+01}}

tcltest::test refloop-sweep-missing {a run that wrote no sweep fails} -body {
    refloop::sweep tests/cases/opamp_ifc/no_such.data
} -returnCodes error -result {ngspice wrote no sweep to tests/cases/opamp_ifc/no_such.data}

tcltest::test refloop-sweep-columns {a sweep with other columns fails} -body {
    refloop::sweep tests/cases/opamp_ifc/refloop_columns.data
} -returnCodes error -match glob -result {*does not begin with the columns frequency, mag and ph}

tcltest::test refloop-sweep-garbled {a sweep with a short row fails} -body {
    refloop::sweep tests/cases/opamp_ifc/refloop_garbled.data
} -returnCodes error -match glob -result {unparsed line in *: 3.16227766e+00  1.99999567e+01}

tcltest::test refloop-sweep-nan {a sweep with a value that is not a number fails} -body {
    refloop::sweep tests/cases/opamp_ifc/refloop_nan.data
} -returnCodes error -match glob -result {unparsed line in *nan*}

tcltest::test refloop-sweep-order {a sweep whose frequency falls fails} -body {
    refloop::sweep tests/cases/opamp_ifc/refloop_falling.data
} -returnCodes error -match glob -result {the frequency does not rise in *}

tcltest::test refloop-sweep-short {a sweep of one point fails} -body {
    refloop::sweep tests/cases/opamp_ifc/refloop_short.data
} -returnCodes error -match glob -result {*holds fewer than two points}

tcltest::test refloop-stale-sweep {a run that writes no sweep fails, though an old one lies in its folder} -body {
    set folder [file normalize [tcltest::makeDirectory stale]]
    file copy -force tests/cases/opamp_ifc/refloop_sweep.data [file join $folder refloop.data]
    set channel [open [file join $folder refloop.sp] w]
    fconfigure $channel -encoding utf-8
    puts $channel "* deck that writes no sweep\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end"
    close $channel
    refloop::measure [file join $folder refloop.sp] [file join $folder refloop.data]
} -returnCodes error -match glob -result {ngspice wrote no sweep to *}
