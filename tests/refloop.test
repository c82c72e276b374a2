# Reference loop bench tests

source designs/opamp_ifc/benches/refloop.tcl
source tests/loops.tcl

# Read a case file
proc case {name} {
    set channel [open tests/cases/opamp_ifc/$name]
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
    set folder [tcltest::makeDirectory refloop[incr ::run]]
    set deckfile [file join $folder refloop.sp]
    set channel [open $deckfile w]
    puts $channel [refloop::deck [file normalize $header] $netlist 1.8]
    close $channel
    return [refloop::measure $deckfile]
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

tcltest::test refloop-last-crossing {the probe judges the last crossing of a loop gain that rises above 0 dB again} -body {
    set pole [expr {1 / (2 * acos(-1) * 100e3 * 1.05e-9)}]
    lassign [last_crossing 1e3 [list $pole] [series_rlc 100 53.05165e-6 53.05165e-12]] ugf margin
    set figures [run_loop [case refloop_peaked.spice]]
    puts "peaked loop: last crossing [format %.3f $ugf] MHz and [format %.1f $margin] deg from its poles, [dict get $figures ugf_mhz] MHz and [dict get $figures pm_deg] deg from the probe"
    list [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.01}] \
        [expr {abs([dict get $figures pm_deg] - $margin) < 1}] [expr {$margin < 0}]
} -result {1 1 1}
