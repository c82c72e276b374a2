# PTAT core stability bench tests

source -encoding utf-8 designs/ptat_core/benches/stability.tcl
source -encoding utf-8 tests/loops.tcl
lappend auto_path tcl
package require fujis

# Read a case file
proc case {name} {
    return [fujis::read_text tests/cases/ptat_core/$name]
}

# Write a header of the given lines and run the bench's deck on a netlist
proc run_bench {netlist lines} {
    set folder [file normalize [tcltest::makeDirectory stability[incr ::run]]]
    set header [file join $folder header.spice]
    set deckfile [file join $folder stability.sp]
    set datafile [file join $folder stability.data]
    fujis::write_text $header [join $lines \n]\n
    fujis::write_text $deckfile [stability::deck $header $netlist 1.8 $datafile]\n
    set ::last_folder $folder
    return [stability::measure $deckfile $datafile]
}

# Set the stand-in's parameters in header lines
proc standin_header {args} {
    set parameters [dict merge {sense 1e-3 c1 1e-9 c2 0.5e-12 vb 0.6 vc 0.3} $args]
    return [lmap {name value} $parameters {format ".param %s = %s" $name $value}]
}

# Run the bench on the stand-in loop with some parameters changed
proc run_standin {args} {
    return [run_bench [case standin_loop.spice] [standin_header {*}$args]]
}

# Give the loop gain and poles of the stand-in, its output loaded by the feedback divider
proc standin_loop {c1 c2} {
    set pi [expr {acos(-1)}]
    set load [expr {1 / (1 / 100e3 + 1 / (50e3 + 50e3))}]
    set gain [expr {1e-3 * 100e3 * 1e-3 * $load * 50e3 / (50e3 + 50e3)}]
    return [list $gain [list [expr {1 / (2 * $pi * 100e3 * $c1)}] [expr {1 / (2 * $pi * $load * $c2)}]]]
}

# Compare the bench with the hand calculation
proc matches_hand {figures gain poles} {
    set hand [crossings $gain $poles]
    lassign [lindex $hand 0] ugf margin
    puts "hand: [llength $hand] crossing at [format %.4f $ugf] MHz, [format %.2f $margin] deg,\
        [format %.2f [expr {20 * log10($gain)}]] dB at DC"
    puts "bench: [dict get $figures crossings] crossing at [format %.4f [dict get $figures ugf_mhz]] MHz,\
        [format %.2f [dict get $figures pm_deg]] deg, [format %.2f [dict get $figures loop_db]] dB at 1 Hz,\
        v(a) [dict get $figures node_a_v] V"
    return [list [llength $hand] [dict get $figures crossings] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.02}] \
        [expr {abs([dict get $figures pm_deg] - $margin) < 1}] \
        [expr {abs([dict get $figures pm_min_deg] - $margin) < 1}] \
        [expr {abs([dict get $figures loop_db] - 20 * log10($gain)) < 0.1}]]
}

# Run the command as signoff does, with the given environment
proc run_command {environment} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $environment
    set code [catch {exec [info nameofexecutable] designs/ptat_core/benches/stability.tcl} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return [list $code $output]
}

# Write a test deck from a case, with its sweep file in a new folder
proc test_deck {name} {
    set folder [file normalize [tcltest::makeDirectory deck[incr ::run]]]
    set datafile [file join $folder stability.data]
    fujis::write_text [file join $folder stability.sp] [string map [list @datafile@ $datafile] [case $name]]
    return [list [file join $folder stability.sp] $datafile]
}

# Output rewrite

tcltest::test ptat-break-output {the amplifier's output pin moves to g_amp} -body {
    set text [stability::break_output [case rewrite_core.spice]]
    list [regexp -line {^xamp b a g_amp vdd vss opamp_ifc$} $text] [regexp -all {g_amp} $text]
} -result {1 1}

tcltest::test ptat-break-keeps {every other line is kept, the mirror gates and the second cell included} -body {
    set before [split [case rewrite_core.spice] \n]
    set after [split [stability::break_output [case rewrite_core.spice]] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed "$old -> $new"
        }
    }
    list [llength $before] [llength $after] $changed
} -result {26 26 {{xamp b a g vdd vss opamp_ifc -> xamp b a g_amp vdd vss opamp_ifc}}}

tcltest::test ptat-break-extracted {a continued instance line in capitals is rewritten on one line} -body {
    set text [stability::break_output [case rewrite_extracted.spice]]
    list [regexp -line {^XAMP b a g_amp vdd vss OPAMP_IFC$} $text] [regexp -line {^\+} $text] \
        [llength [split $text \n]] [regexp -line {^C0 g vss 1.2f$} $text]
} -result {1 0 9 1}

tcltest::test ptat-break-no-cell {a netlist without the subcircuit fails} -body {
    stability::break_output "* empty\n.end\n"
} -returnCodes error -result {netlist holds no subcircuit ptat_core}

tcltest::test ptat-break-flat {a netlist whose amplifier is flattened into transistors fails} -body {
    stability::break_output [case rewrite_flat.spice]
} -returnCodes error -result {subcircuit ptat_core holds no instance of opamp_ifc}

tcltest::test ptat-break-two {a netlist with two amplifiers fails} -body {
    stability::break_output [case rewrite_two_amps.spice]
} -returnCodes error -result {subcircuit ptat_core holds 2 instances of opamp_ifc (xamp, xamp2), expected one}

tcltest::test ptat-break-garbled {an amplifier instance short of a pin fails} -body {
    stability::break_output [case rewrite_garbled.spice]
} -returnCodes error -result {can't parse the instance of opamp_ifc in ptat_core: xamp b a g vdd opamp_ifc}

tcltest::test ptat-break-trailing {an amplifier instance with a stray word after the cell fails} -body {
    stability::break_output [string map {"g vdd vss opamp_ifc\n.ends ptat_core" "g vdd vss opamp_ifc m\n.ends ptat_core"} \
        [case rewrite_core.spice]]
} -returnCodes error -result {can't parse the instance of opamp_ifc in ptat_core: xamp b a g vdd vss opamp_ifc m}

tcltest::test ptat-break-other-net {an amplifier that drives another net than g fails} -body {
    stability::break_output [string map {"xamp b a g vdd vss opamp_ifc\n.ends ptat_core" "xamp b a gx vdd vss opamp_ifc\n.ends ptat_core"} \
        [case rewrite_core.spice]]
} -returnCodes error -result {instance xamp of opamp_ifc drives gx, not the mirror gates on g}

tcltest::test ptat-break-taken {a subcircuit that already uses g_amp fails} -body {
    stability::break_output [string map {"xmjb_1 b vss" "xmjb_1 g_amp vss"} [case rewrite_core.spice]]
} -returnCodes error -result {subcircuit ptat_core already has a net g_amp}

tcltest::test ptat-break-twice {a netlist that defines the subcircuit twice fails} -body {
    set text [case rewrite_core.spice]
    stability::break_output "$text\n[string map {ptat_pair ptat_core} [lindex [split $text \n] end-3]]\n.ends\n"
} -returnCodes error -result {netlist defines subcircuit ptat_core 2 times}

tcltest::test ptat-break-no-ends {a subcircuit without its .ends line fails} -body {
    stability::break_output [string map {".ends ptat_core" ""} [case rewrite_core.spice]]
} -returnCodes error -result {subcircuit ptat_core holds a nested subcircuit, which the bench does not read}

tcltest::test ptat-break-open {a subcircuit left open at the end of the netlist fails} -body {
    stability::break_output [lindex [split [case rewrite_extracted.spice] \n] 1]
} -returnCodes error -result {subcircuit ptat_core has no .ends line}

# Ports

tcltest::test ptat-ports {the ports are read in their own order} -body {
    stability::ports [string map {"ptat_core a b c g vdd vss" "ptat_core vss vdd g c b a"} [case rewrite_core.spice]]
} -result {vss vdd g c b a}

tcltest::test ptat-ports-capitals {ports in capitals are taken as the same nets} -body {
    stability::ports [string map {"ptat_core a b c g vdd vss" "ptat_core A B C G VDD VSS"} [case rewrite_core.spice]]
} -result {A B C G VDD VSS}

tcltest::test ptat-ports-extra {a subcircuit with a port the bench does not drive fails} -body {
    stability::ports [string map {"ptat_core a b c g vdd vss" "ptat_core a b c g vdd vss st"} [case rewrite_core.spice]]
} -returnCodes error -result {subcircuit ptat_core has the ports a b c g vdd vss st, expected a b c g vdd vss in any order}

tcltest::test ptat-ports-missing {a subcircuit without the port c fails} -body {
    stability::ports [string map {"ptat_core a b c g vdd vss" "ptat_core a b g vdd vss"} [case rewrite_core.spice]]
} -returnCodes error -result {subcircuit ptat_core has the ports a b g vdd vss, expected a b c g vdd vss in any order}

# Known loop

tcltest::test ptat-standin-hand {the hand calculation of the stand-in lies where expected} -body {
    lassign [standin_loop 1e-9 0.5e-12] gain poles
    set hand [crossings $gain $poles]
    lassign [lindex $hand 0] ugf margin
    list [llength $hand] [expr {$gain == 2500}] [expr {$ugf > 2.5 && $ugf < 4}] [expr {$margin > 55 && $margin < 70}]
} -result {1 1 1 1}

tcltest::test ptat-standin {the margin and crossing of the stand-in match the hand calculation} -body {
    lassign [standin_loop 1e-9 0.5e-12] gain poles
    matches_hand [run_standin] $gain $poles
} -result {1 1 1 1 1 1}

tcltest::test ptat-standin-ports {the ports are wired by name in whatever order the subcircuit gives them} -body {
    lassign [standin_loop 1e-9 0.5e-12] gain poles
    set netlist [string map {"ptat_core a b c g vdd vss" "ptat_core vss vdd g c b a"} [case standin_loop.spice]]
    set figures [run_bench $netlist [standin_header]]
    list [regexp -line {^xdut vss vdd g c b a ptat_core$} [fujis::read_text [file join $::last_folder stability.sp]]] \
        {*}[matches_hand $figures $gain $poles]
} -result {1 1 1 1 1 1 1}

tcltest::test ptat-standin-positive {a stand-in of positive feedback is refused} -body {
    run_standin sense -1e-3
} -returnCodes error -match regexp -result {^the loop is not negative feedback at 1 Hz \(gain 6\.79\d*e\+01 dB, phase -?1\.79\d*e\+02 deg\)$}

# Poles at 15.9 MHz and 3.2 THz leave the loop at 12 dB at 10 GHz
tcltest::test ptat-standin-end-above {a stand-in still above 0 dB at 10 GHz is refused} -body {
    lassign [standin_loop 1e-13 1e-18] gain poles
    set end_db [expr {20 * log10([lindex [loop_response 1e10 $gain $poles] 0])}]
    puts "hand: [format %.2f $end_db] dB at 10 GHz"
    list [expr {$end_db > 11 && $end_db < 13}] [catch {run_standin c1 1e-13 c2 1e-18} message] $message
} -result {1 1 {the loop gain is still above 0 dB at 1e+10 Hz, so its last crossing lies outside the sweep}}

tcltest::test ptat-standin-no-parameters {a deck that ngspice can't read fails} -body {
    run_bench [case standin_loop.spice] {}
} -returnCodes error -match glob -result {ngspice*}

# Operating point

# The stand-in holds v(a) at vb times 2500 / 2501
tcltest::test ptat-on-above {a core with node a at 0.201 V is judged} -body {
    set figures [run_standin vb 0.201]
    list [expr {abs([dict get $figures node_a_v] - 0.201 * 2500 / 2501) < 1e-6}] [dict get $figures crossings]
} -result {1 1}

tcltest::test ptat-on-below {a core with node a at 0.199 V is refused as off} -body {
    run_standin vb 0.199
} -returnCodes error -match glob -result {ngspice reported an error on *: Error: v(a) is 0.19892* V and under 0.2 V so the core sits in its zero-current state}

tcltest::test ptat-rail-low-inside {a core with c 10 mV above vss is judged} -body {
    dict get [run_standin vc 0.01] crossings
} -result 1

tcltest::test ptat-rail-low-outside {a core with c 10 mV under vss is refused} -body {
    run_standin vc -0.01
} -returnCodes error -match glob -result {*Error: a node of a b c g lies outside the supply rails at the operating point}

tcltest::test ptat-rail-high-inside {a core with c 10 mV under vdd is judged} -body {
    dict get [run_standin vc 1.79] crossings
} -result 1

tcltest::test ptat-rail-high-outside {a core with c 10 mV above vdd is refused} -body {
    run_standin vc 1.81
} -returnCodes error -match glob -result {*Error: a node of a b c g lies outside the supply rails at the operating point}

tcltest::test ptat-ramp {an operating point off the rails is found again by a supply ramp} -body {
    lassign [standin_loop 1e-9 0.5e-12] gain poles
    set figures [run_bench [case standin_bistable.spice] [standin_header]]
    set log [fujis::read_text [file join $::last_folder stability.log]]
    list [regexp {Note: the operating point is not the on state} $log] {*}[matches_hand $figures $gain $poles]
} -result {1 1 1 1 1 1 1}

tcltest::test ptat-no-ramp {an operating point on the rails is kept without a ramp} -body {
    run_standin
    regexp {Note: the operating point is not the on state} [fujis::read_text [file join $::last_folder stability.log]]
} -result 0

# Runs that fail

tcltest::test ptat-level-low {a level of node a under 0.2 V fails even without an error line} -body {
    stability::measure {*}[test_deck deck_low_level.sp]
} -returnCodes error -result {v(a) is 1.000000e-01 V, under 0.2 V, so the core sits in its zero-current state}

tcltest::test ptat-level-missing {a run that prints no level of node a fails} -body {
    stability::measure {*}[test_deck deck_no_level.sp]
} -returnCodes error -match glob -result {ngspice printed no node_a_v on *}

tcltest::test ptat-stale-sweep {a run that writes no sweep fails, though an old one lies in its folder} -body {
    lassign [test_deck deck_no_sweep.sp] deckfile datafile
    file copy -force tests/cases/opamp_ifc/refloop_sweep.data $datafile
    stability::measure $deckfile $datafile
} -returnCodes error -match glob -result {ngspice wrote no sweep to *}

tcltest::test ptat-sweep-columns {a sweep without its phase column fails} -body {
    stability::measure {*}[test_deck deck_columns.sp]
} -returnCodes error -match glob -result {*does not begin with the columns frequency, mag and ph}

# Command

tcltest::test ptat-command {the command prints every figure of the stand-in} -body {
    set folder [file normalize [tcltest::makeDirectory command[incr ::run]]]
    fujis::write_text [file join $folder netlist.spice] [case standin_loop.spice]
    fujis::write_text [file join $folder header.spice] [join [standin_header] \n]\n
    lassign [run_command [list SIGNOFF_NETLIST [file join $folder netlist.spice] SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.8]] code output
    puts $output
    list $code [lmap line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            continue
        }
        set name
    }]
} -result {0 {node_a_v loop_db ugf_mhz pm_deg pm_min_deg crossings}}

tcltest::test ptat-command-fails {the command exits non-zero with its message when the core is off} -body {
    set folder [file normalize [tcltest::makeDirectory command[incr ::run]]]
    fujis::write_text [file join $folder netlist.spice] [case standin_loop.spice]
    fujis::write_text [file join $folder header.spice] [join [standin_header vb 0.1] \n]\n
    lassign [run_command [list SIGNOFF_NETLIST [file join $folder netlist.spice] SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.8]] code output
    list $code [regexp -line {^stability: ngspice reported an error .*zero-current state$} $output]
} -result {1 1}

tcltest::test ptat-missing-env {the command refuses to run without its environment} -body {
    lassign [run_command {}] code output
    list $code [lindex [split $output \n] end]
} -result {1 {stability: SIGNOFF_NETLIST is not set}}

tcltest::test ptat-missing-netlist {the command fails on a missing netlist} -body {
    lassign [run_command [list SIGNOFF_NETLIST tests/cases/ptat_core/no_such.spice SIGNOFF_HEADER tests/cases/opamp_ifc/empty_header.spice \
        SIGNOFF_DIR [tcltest::temporaryDirectory] SIGNOFF_VDD 1.8]] code output
    list $code [string match {stability: couldn't open*} $output]
} -result {1 1}

# Real core

tcltest::test ptat-stability-tt {the core at tt crosses once, with at least 45 deg, between 1 and 20 MHz} -body {
    set netlist [fujis::read_text designs/opamp_ifc/opamp_ifc.spice]\n[fujis::read_text designs/ptat_core/ptat_core.spice]
    set header [fujis::evaluate::header [fujis::kit] {name tt process tt temp 27 vdd 1.8 res nom cap nom}]
    set figures [run_bench $netlist $header]
    set ramped [regexp {Note: the operating point is not the on state} [fujis::read_text [file join $::last_folder stability.log]]]
    puts "tt: [dict get $figures crossings] crossing at [format %.3f [dict get $figures ugf_mhz]] MHz,\
        [format %.2f [dict get $figures pm_deg]] deg (least [format %.2f [dict get $figures pm_min_deg]] deg),\
        [format %.2f [dict get $figures loop_db]] dB at 1 Hz, v(a) [dict get $figures node_a_v] V,\
        [expr {$ramped ? "on state found by the supply ramp" : "on state found by Newton iteration"}]"
    set ugf [dict get $figures ugf_mhz]
    list [dict get $figures crossings] [expr {[dict get $figures pm_deg] >= 45}] [expr {$ugf >= 1 && $ugf <= 20}]
} -result {1 1 1}
