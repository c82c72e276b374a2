# ac deck tests on loops that cross 0 dB more than once

source -encoding utf-8 tests/loops.tcl

# Run the ac deck on a stand-in, keeping its figures and error lines
proc run_ac {parameters {standin tests/cases/opamp_ifc/standin_crossings.spice}} {
    set deckfile [file join [file normalize [tcltest::makeDirectory ac[incr ::run]]] ac.sp]
    set channel [open $deckfile w]
    fconfigure $channel -encoding utf-8
    puts $channel "* ac deck on [file tail $standin]"
    foreach {name value} [concat {vdd 1.8 vcm 0.4 cload 5p} $parameters] {
        puts $channel ".param $name = $value"
    }
    puts $channel ".include [file normalize $standin]"
    puts $channel ".include [file normalize designs/opamp_ifc/benches/ac.sp]"
    puts $channel ".end"
    close $channel

    return [deck_figures $deckfile]
}

# Run the ac deck on the crossings stand-in with a gain, poles and zeros
proc run_chain {gain poles zeros} {
    return [run_ac [chain_parameters $gain $poles $zeros]]
}

# The 40 points a decade of the sweep, interpolated linearly, misplace these
# crossings by under 0.03% and their margins by under 0.03 deg, so the tests
# allow 0.1% and 0.1 deg.

tcltest::test crossings-ac-last-worse {the deck gives the last of three crossings, which is also the least margin} -body {
    lassign [crossing_loop last_worse] gain poles zeros
    set hand [crossings $gain $poles {} $zeros]
    lassign [lindex $hand end] ugf margin
    set figures [run_chain $gain $poles $zeros]
    puts "last worse: [dict get $figures crossings] crossings, last at [dict get $figures ugf_mhz] MHz, [dict get $figures pm_deg] deg, least [dict get $figures pm_min_deg] deg"
    list [llength $hand] [dict get $figures crossings] [expr {[lindex $hand 0 1] > $margin}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.001}] \
        [near $figures pm_deg $margin 0.1] [near $figures pm_min_deg $margin 0.1] [dict get $figures errors]
} -result {3 3 1 1 1 1 {}}

tcltest::test crossings-ac-first-worse {the deck gives the first crossing's margin as the least when it is worse than the last} -body {
    lassign [crossing_loop first_worse] gain poles zeros
    set hand [crossings $gain $poles {} $zeros]
    set first [lindex $hand 0 1]
    lassign [lindex $hand end] ugf margin
    set figures [run_chain $gain $poles $zeros]
    puts "first worse: [dict get $figures crossings] crossings, last at [dict get $figures ugf_mhz] MHz, [dict get $figures pm_deg] deg, least [dict get $figures pm_min_deg] deg"
    list [llength $hand] [dict get $figures crossings] [expr {$first < $margin}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.001}] \
        [near $figures pm_deg $margin 0.1] [near $figures pm_min_deg $first 0.1] [dict get $figures errors]
} -result {3 3 1 1 1 1 {}}

tcltest::test crossings-ac-one {a gain that crosses once gives the same least and last margin} -body {
    set figures [run_chain 1000 {1e3 2e6 1e13 1e13 1e13} {1e13 1e13 1e13}]
    list [dict get $figures crossings] [expr {[dict get $figures pm_min_deg] == [dict get $figures pm_deg]}] \
        [dict get $figures errors]
} -result {1 1 {}}

# A pole at 1 kHz and a zero at 10 kHz leave the gain flat at a tenth of its DC value
tcltest::test crossings-ac-end-below {a gain of -1 dB at 10 GHz is judged} -body {
    set figures [run_chain [expr {10 * 10 ** (-1 / 20.0)}] {1e3 1e13 1e13 1e13 1e13} {1e4 1e13 1e13}]
    list [dict get $figures crossings] [dict exists $figures pm_deg] [dict exists $figures pm_min_deg] \
        [dict get $figures errors]
} -result {1 1 1 {}}

tcltest::test crossings-ac-end-above {a gain of +1 dB at 10 GHz gives no margin and an error} -body {
    set figures [run_chain [expr {10 * 10 ** (1 / 20.0)}] {1e3 1e13 1e13 1e13 1e13} {1e4 1e13 1e13}]
    list [dict exists $figures pm_deg] [dict exists $figures pm_min_deg] \
        [expr {"Error: the gain is still above 0 dB at 10 GHz, so its last crossing lies outside the sweep" in [dict get $figures errors]}]
} -result {0 0 1}

tcltest::test crossings-ac-rises-at-end {a gain that dips below 0 dB and rises again for good gives no margin} -body {
    set figures [run_chain 1000 {1e3 1e4 1e13 1e13 1e13} {1e6 1e6 1e6}]
    list [dict get $figures crossings] [dict exists $figures pm_deg] [dict exists $figures pm_min_deg] \
        [expr {[llength [dict get $figures errors]] > 0}]
} -result {2 0 0 1}

tcltest::test crossings-ac-never {a gain that stays below 0 dB gives no margin and an error} -body {
    set figures [run_chain 0.5 {1e3 1e13 1e13 1e13 1e13} {1e13 1e13 1e13}]
    list [dict get $figures crossings] [dict exists $figures pm_deg] [dict exists $figures pm_min_deg] \
        [expr {[llength [dict get $figures errors]] > 0}]
} -result {0 0 0 1}

tcltest::test crossings-ac-inverting {swapped inputs give neither margin} -body {
    set channel [open tests/cases/opamp_ifc/standin_crossings.spice]
    fconfigure $channel -encoding utf-8
    set cell [string map {"eamp diff 0 inp inn" "eamp diff 0 inn inp"} [read $channel]]
    close $channel
    set swapped [tcltest::makeFile $cell standin_swapped.spice]
    lassign [crossing_loop last_worse] gain poles zeros
    set figures [run_ac [chain_parameters $gain $poles $zeros] $swapped]
    list [dict exists $figures pm_deg] [dict exists $figures pm_min_deg] [dict exists $figures gain_db] \
        [expr {[llength [dict get $figures errors]] > 0}]
} -cleanup {
    tcltest::removeFile standin_swapped.spice
} -result {0 0 1 1}

tcltest::test crossings-shared-header {ac.sp and mirror.sp take the amplifier, supplies, load and DC loop from one file} -body {
    set channel [open designs/opamp_ifc/benches/open_loop.sp]
    fconfigure $channel -encoding utf-8
    set devices [regexp -all -inline -line {^[a-z]\w*} [read $channel]]
    close $channel
    set result [list $devices]
    foreach deck {ac.sp mirror.sp} {
        set channel [open designs/opamp_ifc/benches/$deck]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
        set copies 0
        foreach device $devices {
            incr copies [regexp -all -line -nocase "^$device\\s" $text]
        }
        lappend result [regexp -all -line {^\.include designs/opamp_ifc/benches/open_loop\.sp$} $text] $copies
    }
    set result
} -result {{xdut vvdd vvss cl vshift lfb cfb vfbac} 1 0 1 0}

# Read the [[spec]] rows of a configuration that judge a figure, as dicts of raw values
proc spec_rows {path figure} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set rows {}
    foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
        if {![string match {spec]]*} $block]} {
            continue
        }
        set row {}
        foreach line [split $block \n] {
            if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
                dict set row $key $value
            }
        }
        if {[dict exists $row figure] && [dict get $row figure] eq "\"$figure\""} {
            lappend rows $row
        }
    }
    return $rows
}

tcltest::test crossings-pm-min-row {the least margin is judged against the locked phase-margin limit at the locked conditions} -body {
    set locked [lindex [spec_rows signoff/opamp_ifc.limits.toml ac.pm_deg] 0]
    set project [spec_rows signoff/opamp_ifc.toml ac.pm_min_deg]
    list [llength $project] [expr {[dict get [lindex $project 0] min] == [dict get $locked min]}] \
        [expr {[dict get [lindex $project 0] at] eq [dict get $locked at]}]
} -result {1 1 1}

# Gain margin and follower peaking against the exact response
lappend auto_path tcl
package require fujis

# Exact open-loop and follower polynomials of the chain
proc chain_polynomials {gain poles zeros} {
    set pi [expr {acos(-1)}]
    set denominator {1.0}
    foreach pole $poles {
        set denominator [fujis::model::pmul $denominator [list 1.0 [expr {1.0 / (2 * $pi * $pole)}]]]
    }
    set numerator [list $gain]
    foreach zero $zeros {
        set numerator [fujis::model::pmul $numerator [list 1.0 [expr {1.0 / (2 * $pi * $zero)}]]]
    }
    return [fujis::model::figures $numerator $denominator $numerator [fujis::model::padd $denominator $numerator]]
}

tcltest::test crossings-ac-gain-margin {one -180 degree crossing gives the exact gain margin and follower peak} -body {
    set loop {1000 {1e3 5e6 1e7 2e7 1e9} {1e12 1e12 1e12}}
    set exact [chain_polynomials {*}$loop]
    set figures [run_chain {*}$loop]
    puts "one flip: deck gm_db [dict get $figures gm_db], peak_db [dict get $figures peak_db]; exact [dict get $exact gm_db], [dict get $exact peak_db]"
    # The stand-in takes inp - inn, so the loop through inn has the same margin
    list [dict get $figures flips] [near $figures gm_db [dict get $exact gm_db] 0.1] \
        [near $figures gm_loop_db [dict get $exact gm_db] 0.1] \
        [near $figures peak_db [dict get $exact peak_db] 0.1] [dict get $figures errors]
} -result {1 1 1 1 {}}

tcltest::test crossings-ac-conditional {a -180 degree crossing below the unity-gain frequency is passed over} -body {
    # Three low poles take the phase past -180 degrees at 349 Hz with 57 dB of gain, the zeros bring
    # it back, and the gain margin is read at 23.6 kHz, above the unity-gain frequency of 4.66 kHz.
    set loop {1e5 {10 100 1e3 2e6 5e6} {2e4 5e4 1e5}}
    set exact [chain_polynomials {*}$loop]
    set figures [run_chain {*}$loop]
    puts "conditional: deck gm_db [dict get $figures gm_db], exact [dict get $exact gm_db] at [dict get $exact f180_hz] Hz"
    list [format %.1f [dict get $exact gm_db]] [dict get $figures flips] [near $figures gm_db [dict get $exact gm_db] 0.1]
} -result {37.5 1 1}

tcltest::test crossings-ac-no-flip {a loop that never reaches -180 degrees prints no gain margin} -body {
    set figures [run_chain 1000 {1e3 1e9 1e9 1e9 1e9} {1e8 1e8 1e8}]
    list [dict get $figures flips] [dict exists $figures gm_db] [dict exists $figures peak_db]
} -result {0 0 1}
