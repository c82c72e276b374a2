# ptat_core start-up and sweep bench tests

source -encoding utf-8 tests/loops.tcl
lappend auto_path tcl
package require fujis

# The three corners of the specification
set corners {
    tt {name tt process tt temp 27 vdd 1.8 res nom cap nom}
    ss_cold {name ss_cold process ss temp -40 vdd 1.8 res high cap high}
    ff_hot {name ff_hot process ff temp 125 vdd 1.8 res low cap low}
}

# Run a bench deck on some netlists at a corner, keeping its figures and error lines
proc run_deck {deck netlists corner {edit {}}} {
    set folder [file normalize [tcltest::makeDirectory ptat[incr ::run]]]
    fujis::spice::init $folder [fujis::kit]
    set lines [fujis::evaluate::header [fujis::kit] [dict get $::corners $corner]]
    lappend lines ".param vdd=1.8"
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    set body [lrange [split [string trimright [fujis::read_text $deck]] \n] 1 end]
    set text [join $body \n]
    foreach {from to} $edit {
        if {[string first $from $text] < 0} {
            error "$deck holds no \"$from\""
        }
        set text [string map [list $from $to] $text]
    }
    fujis::write_text [file join $folder run.sp] "[join $lines \n]\n$text\n"
    return [deck_figures [file join $folder run.sp] folder]
}

# The core with the committed amplifier
set core {designs/opamp_ifc/opamp_ifc.spice designs/ptat_core/ptat_core.spice}
set startup designs/ptat_core/benches/startup.sp
set sweep designs/ptat_core/benches/sweep.sp

# A stand-in core from a case file
proc standin {name} {
    file normalize tests/cases/ptat_core/$name
}

# The sweep deck cut to its first four temperatures
set first_four [list "foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125" \
    "foreach celsius -40 -35 -30 -25"]

tcltest::test ptat-startup-corners {the core with the committed amplifier starts from a ramp that begins at 0 V at the three corners} -body {
    set result {}
    foreach corner {tt ss_cold ff_hot} {
        set figures [run_deck $startup $core $corner]
        puts "ptat startup at $corner: [dict get $figures ptat_mv] mV, ratio [dict get $figures core_ratio], settled at [dict get $figures settled_us] us"
        lappend result [expr {abs([dict get $figures core_ratio] - 1) < 1e-3}] [expr {[dict get $figures vdd_start_v] < 1e-6}] \
            [dict get $figures errors]
    }
    set result
} -result {1 1 {} 1 1 {} 1 1 {}}

# The amplifier of a variant sizing, with which Newton iteration misses the on state at ff_hot
proc load21 {} {
    source -encoding utf-8 tcl/netlist.tcl
    set case tests/cases/ptat_core/sizing_load21.tcl
    return [tcltest::makeFile [netlist::write [netlist::topology opamp_ifc] [netlist::read_sizing $case] $case] load21.spice]
}

tcltest::test ptat-startup-ramp-found {with the variant amplifier at ff_hot the on state is found again by the supply ramp} -body {
    set figures [run_deck $startup [list [load21] designs/ptat_core/ptat_core.spice] ff_hot]
    set log [fujis::read_text [file join [dict get $figures folder] run.log]]
    list [regexp {Note: the operating point is not the on state} $log] [expr {abs([dict get $figures core_ratio] - 1) < 1e-3}] \
        [dict get $figures errors]
} -result {1 1 {}}

tcltest::test ptat-startup-no-ramp {a copy of the deck without the supply ramp after a missed operating point gives no ratio with the variant amplifier at ff_hot} -body {
    # Deliberate test bug: the copy drops the ramp that finds the on state again
    set figures [run_deck $startup [list [load21] designs/ptat_core/ptat_core.spice] ff_hot {"  optran 0 0 0 10n 40u 10u\n" ""}]
    list [dict exists $figures core_ratio] [expr {[llength [dict get $figures errors]] > 0}]
} -result {0 1}

tcltest::test ptat-startup-no-alter {a copy of the deck whose transient starts at the full supply gives an error and no ratio} -body {
    # Deliberate test bug: the copy drops the supply ramp of the transient
    set figures [run_deck $startup $core tt {"    alter @vvdd\[pwl\] = \[ 0 0 10u $&vdd_op \]\n" ""}]
    list [dict exists $figures core_ratio] [expr {[llength [lsearch -all -glob [dict get $figures errors] "Error: the supply starts at*"]] > 0}]
} -result {0 1}

tcltest::test ptat-startup-off {a core that holds every node at vss gives an error and no ratio} -body {
    set figures [run_deck $startup [list [standin standin_off.spice]] tt]
    list [dict exists $figures core_ratio] \
        [expr {"Error: the PTAT voltage is under 10 mV at the operating point, so the core is off" in [dict get $figures errors]}]
} -result {0 1}

tcltest::test ptat-startup-floor {10.1 mV of PTAT voltage gives a ratio and 9.9 mV gives an error} -body {
    set result {}
    foreach ptat {10.1m 9.9m} {
        set cell [tcltest::makeFile [string map [list {{ptat}} $ptat] [fujis::read_text [standin standin_fast.spice]]] floor_$ptat.spice]
        set figures [run_deck $startup [list $cell] tt]
        lappend result [dict exists $figures core_ratio] [llength [dict get $figures errors]]
    }
    set result
} -result {1 0 0 1}

tcltest::test ptat-startup-rails {a core whose nodes sit under vss gives an error and no ratio} -body {
    set figures [run_deck $startup [list [standin standin_rails.spice]] tt]
    list [dict exists $figures core_ratio] \
        [expr {"Error: a node of the core lies outside the supply rails at the operating point" in [dict get $figures errors]}]
} -result {0 1}

tcltest::test ptat-startup-fast {a PTAT voltage that follows the ramp with a lag of 1 us gives a ratio of 1 and the hand settling time} -body {
    # b follows 0.3 vdd through 1 us; the ramp leaves it 54 mV short at 10 us, and the
    # 5% band is 27 mV wide, so it enters the band ln 2 us later (hand)
    set cell [tcltest::makeFile [string map [list {{ptat}} 0.54] [fujis::read_text [standin standin_fast.spice]]] fast.spice]
    set figures [run_deck $startup [list $cell] tt]
    set hand [expr {10 + log(2)}]
    puts "ptat startup stand-in: settled at [dict get $figures settled_us] us, [format %.3f $hand] us by hand"
    list [expr {abs([dict get $figures core_ratio] - 1) < 1e-3}] [expr {abs([dict get $figures settled_us] - $hand) < 0.05}] \
        [dict get $figures errors]
} -result {1 1 {}}

tcltest::test ptat-startup-slow {a PTAT voltage that follows the supply through 1 ms gives the hand ratio, far under 0.95} -body {
    # At 55 us to 60 us the voltage has risen by about (t - 5 us) / 1 ms of its final value (hand)
    set figures [run_deck $startup [list [standin standin_slow.spice]] tt]
    set hand [expr {1 - exp(-52.5e-6 / 1e-3)}]
    puts "ptat startup slow stand-in: ratio [dict get $figures core_ratio], [format %.4f $hand] by hand"
    list [expr {abs([dict get $figures core_ratio] / $hand - 1) < 0.02}] [dict get $figures errors]
} -result {1 {}}

tcltest::test ptat-startup-no-core {a netlist without the core gives no ratio} -body {
    set figures [run_deck $startup [list designs/opamp_ifc/opamp_ifc.spice] tt]
    list [dict exists $figures core_ratio] [expr {[llength [dict get $figures errors]] > 0}]
} -result {0 1}

tcltest::test ptat-sweep-cold {the sweep deck settles from -40 C to -25 C at ss_cold with the committed amplifier} -body {
    set figures [run_deck $sweep $core ss_cold $first_four]
    set rows [lrange [split [string trim [fujis::read_text [file join [dict get $figures folder] sweep.data]]] \n] 1 end]
    list [llength $rows] [dict get $figures errors]
} -result {4 {}}

# The amplifier of a second variant sizing, with which the default tolerance wanders at ss_cold
proc stage8 {} {
    source -encoding utf-8 tcl/netlist.tcl
    set case tests/cases/ptat_core/sizing_stage8.tcl
    return [tcltest::makeFile [netlist::write [netlist::topology opamp_ifc] [netlist::read_sizing $case] $case] stage8.spice]
}

tcltest::test ptat-sweep-variant {the sweep deck settles from -40 C to -25 C at ss_cold with the second variant amplifier} -body {
    set figures [run_deck $sweep [list [stage8] designs/ptat_core/ptat_core.spice] ss_cold $first_four]
    dict get $figures errors
} -result {}

tcltest::test ptat-sweep-default-tolerance {a copy of the sweep deck at the default reltol wanders past 20 uV at ss_cold with the second variant amplifier} -body {
    # Deliberate test bug: the copy drops the deck's tolerance
    set figures [run_deck $sweep [list [stage8] designs/ptat_core/ptat_core.spice] ss_cold [concat $first_four [list "option reltol = 1e-4" ""]]]
    dict get $figures errors
} -result {{Error: the core has not settled by 40 us at -35 C}}

tcltest::cleanupTests
