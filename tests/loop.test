# Follower loop bench tests on stand-in circuits

source -encoding utf-8 tests/loops.tcl

# Run the loop deck on a stand-in, keeping its figures and error lines
proc run_loop {standin parameters} {
    set deckfile [file join [file normalize [tcltest::makeDirectory loop[incr ::run]]] loop.sp]
    set channel [open $deckfile w]
    fconfigure $channel -encoding utf-8
    puts $channel "* loop deck on [file tail $standin]"
    foreach {name value} $parameters {
        puts $channel ".param $name = $value"
    }
    puts $channel ".include [file normalize $standin]"
    puts $channel ".include [file normalize designs/opamp_ifc/benches/loop.sp]"
    puts $channel ".end"
    close $channel

    return [deck_figures $deckfile]
}

# Path of a stand-in
proc standin {name} {
    file normalize tests/cases/opamp_ifc/$name
}

# Run the loop deck on the crossings stand-in with a gain, poles and zeros
proc run_chain {gain poles zeros} {
    return [run_loop [standin standin_crossings.spice] \
        [concat {vdd 1.8 vcm 0.4 cload 5p} [chain_parameters $gain $poles $zeros]]]
}

# The 40 points a decade of the sweep, interpolated linearly, misplace these
# crossings by under 0.03% and their margins by under 0.03 deg, so the tests
# allow 0.1% and 0.1 deg where the hand loop is exact.

tcltest::test loop-twopole {the follower's loop of the two-pole stand-in gives the hand crossing and margin} -body {
    lassign [last_crossing 1e3 [list 1e3 [load_pole 5e-12]]] ugf margin
    set figures [run_loop [standin standin_twopole.spice] {vdd 1.8 vcm 0.4 cload 5p}]
    puts "two-pole follower: [dict get $figures ugf_mhz] MHz and [dict get $figures pm_deg] deg, [format %.4f $ugf] MHz and [format %.2f $margin] deg by hand"
    list [near $figures loop_db 60 0.05] [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.001}] \
        [near $figures pm_deg $margin 0.1] [near $figures pm_min_deg $margin 0.1] [dict get $figures errors]
} -result {1 1 1 1 {}}

tcltest::test loop-inn-lag {a pole on the inverting input alone lowers the loop's margin by its lag, which the ac deck does not see} -body {
    # A 4 MHz pole between inn and the transconductor, driven by a buffer so that it loads nothing
    set lagged [altered [standin standin_twopole.spice] "g1 0 n1 inp inn 1m" \
        "einn innb 0 inn 0 1\nrinn innb innl 1k\ncinn innl 0 39.78874p\ng1 0 n1 inp innl 1m" standin_inn_lag.spice]
    lassign [last_crossing 1e3 [list 1e3 [load_pole 5e-12] 4e6]] ugf margin
    lassign [last_crossing 1e3 [list 1e3 [load_pole 5e-12]]] - open
    set figures [run_loop $lagged {vdd 1.8 vcm 0.4 cload 5p}]
    puts "inn lag: [dict get $figures pm_deg] deg against [format %.2f $margin] deg by hand, [format %.2f $open] deg without the lag"
    list [near $figures pm_deg $margin 0.1] [expr {$open - $margin > 10}] [dict get $figures errors]
} -cleanup {
    tcltest::removeFile standin_inn_lag.spice
} -result {1 1 {}}

tcltest::test loop-inn-load {5 pF on inn loads out like the load itself, as the probe keeps it} -body {
    set loaded [altered [standin standin_twopole.spice] "iload vdd vss 42u" "iload vdd vss 42u\ncinn inn 0 5p" standin_inn_load.spice]
    lassign [last_crossing 1e3 [list 1e3 [load_pole 10e-12]]] ugf margin
    lassign [last_crossing 1e3 [list 1e3 [load_pole 5e-12]]] - unloaded
    set figures [run_loop $loaded {vdd 1.8 vcm 0.4 cload 5p}]
    puts "inn load: [dict get $figures pm_deg] deg against [format %.2f $margin] deg by hand at 10 pF, [format %.2f $unloaded] deg at 5 pF"
    list [near $figures pm_deg $margin 0.1] [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.001}] \
        [expr {$unloaded - $margin > 10}] [dict get $figures errors]
} -cleanup {
    tcltest::removeFile standin_inn_load.spice
} -result {1 1 1 {}}

tcltest::test loop-load-cut {a deck that divides the load by ten misses the hand margin at 5 pF} -body {
    # Deliberate test bug: the copy of the deck loads the output with a tenth of cload
    set channel [open designs/opamp_ifc/benches/loop.sp]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[string first "cl out 0 {cload}" $text] < 0} {
        error "loop.sp holds no load line"
    }
    set deck [tcltest::makeFile [string map {"cl out 0 {cload}" "cl out 0 {cload / 10}"} $text] loop_light.sp]
    set folder [file normalize [tcltest::makeDirectory loop_light]]
    set channel [open [file join $folder run.sp] w]
    fconfigure $channel -encoding utf-8
    puts $channel "* light loop deck\n.param vdd = 1.8\n.param vcm = 0.4\n.param cload = 5p"
    puts $channel ".include [standin standin_twopole.spice]\n.include [file normalize $deck]\n.end"
    close $channel
    set figures [deck_figures [file join $folder run.sp]]
    lassign [last_crossing 1e3 [list 1e3 [load_pole 5e-12]]] - margin
    expr {abs([dict get $figures pm_deg] - $margin) < 0.1}
} -cleanup {
    tcltest::removeFile loop_light.sp
} -result 0

tcltest::test loop-last-worse {the deck gives the last of three crossings, which is also the least margin} -body {
    lassign [crossing_loop last_worse] gain poles zeros
    set hand [crossings $gain $poles {} $zeros]
    lassign [lindex $hand end] ugf margin
    set figures [run_chain $gain $poles $zeros]
    list [llength $hand] [dict get $figures crossings] [expr {[lindex $hand 0 1] > $margin}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.001}] \
        [near $figures pm_deg $margin 0.1] [near $figures pm_min_deg $margin 0.1] [dict get $figures errors]
} -result {3 3 1 1 1 1 {}}

tcltest::test loop-first-worse {the deck gives the first crossing's margin as the least when it is worse than the last} -body {
    lassign [crossing_loop first_worse] gain poles zeros
    set hand [crossings $gain $poles {} $zeros]
    set first [lindex $hand 0 1]
    lassign [lindex $hand end] ugf margin
    set figures [run_chain $gain $poles $zeros]
    list [llength $hand] [dict get $figures crossings] [expr {$first < $margin}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.001}] \
        [near $figures pm_deg $margin 0.1] [near $figures pm_min_deg $first 0.1] [dict get $figures errors]
} -result {3 3 1 1 1 1 {}}

tcltest::test loop-end-above {a loop gain of +1 dB at 10 GHz gives no margin and an error} -body {
    set figures [run_chain [expr {10 * 10 ** (1 / 20.0)}] {1e3 1e13 1e13 1e13 1e13} {1e4 1e13 1e13}]
    list [dict exists $figures pm_deg] [dict exists $figures pm_min_deg] \
        [expr {"Error: the loop gain is still above 0 dB at 10 GHz, so its last crossing lies outside the sweep" in [dict get $figures errors]}]
} -result {0 0 1}

tcltest::test loop-end-below {a loop gain of -1 dB at 10 GHz is judged} -body {
    set figures [run_chain [expr {10 * 10 ** (-1 / 20.0)}] {1e3 1e13 1e13 1e13 1e13} {1e4 1e13 1e13}]
    list [dict get $figures crossings] [dict exists $figures pm_deg] [dict get $figures errors]
} -result {1 1 {}}

tcltest::test loop-never {a loop gain that stays below 0 dB gives no margin and an error} -body {
    set figures [run_chain 0.5 {1e3 1e13 1e13 1e13 1e13} {1e13 1e13 1e13}]
    list [dict get $figures crossings] [dict exists $figures pm_deg] [expr {[llength [dict get $figures errors]] > 0}]
} -result {0 0 1}

tcltest::test loop-positive {swapped inputs make the follower's loop positive feedback, which gives no margin} -body {
    set swapped [altered [standin standin_twopole.spice] "g1 0 n1 inp inn" "g1 0 n1 inn inp" standin_swapped.spice]
    set figures [run_loop $swapped {vdd 1.8 vcm 0.4 cload 5p}]
    list [dict exists $figures pm_deg] [dict exists $figures pm_min_deg] \
        [expr {"Error: the follower's loop is positive feedback at 1 Hz, so it has no phase margin" in [dict get $figures errors]}]
} -cleanup {
    tcltest::removeFile standin_swapped.spice
} -result {0 0 1}

tcltest::test loop-no-load {the loop deck refuses to run without a load parameter} -body {
    set figures [run_loop [standin standin_twopole.spice] {vdd 1.8 vcm 0.4}]
    list [dict exists $figures pm_deg] [expr {[llength [dict get $figures errors]] > 0}]
} -result {0 1}

tcltest::test loop-no-cell {the loop deck gives no margin for a file without the amplifier} -body {
    set empty [file normalize tests/cases/opamp_ifc/empty_header.spice]
    set figures [run_loop $empty {vdd 1.8 vcm 0.4 cload 5p}]
    list [dict exists $figures pm_deg] [expr {[llength [dict get $figures errors]] > 0}]
} -result {0 1}

tcltest::cleanupTests
