# Bench deck tests on stand-in circuits

source tests/loops.tcl

# Run a bench deck on a stand-in cell
proc run_bench {bench standin parameters} {
    set folder [tcltest::makeDirectory bench[incr ::run]]
    set deckfile [file join $folder run.sp]
    set channel [open designs/opamp_ifc/benches/$bench]
    set deck [read $channel]
    close $channel
    if {[file pathtype $standin] ne "absolute"} {
        set standin tests/cases/opamp_ifc/$standin
    }
    set channel [open $standin]
    set cell [read $channel]
    close $channel

    # Keep the deck's title line first
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set channel [open $deckfile w]
    puts $channel $title
    foreach {name value} $parameters {
        puts $channel ".param $name = $value"
    }
    puts $channel $cell
    puts $channel $body
    close $channel

    catch {exec ngspice -b $deckfile 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

tcltest::test bench-ac {the ac deck gives the stand-in's gain, ugf and phase margin} -body {
    lassign [last_crossing 1e3 {1e3 2e6}] ugf margin
    set figures [run_bench ac.sp standin_twopole.spice {vdd 1.8 vcm 0.4 cload 5p}]
    list [expr {abs([dict get $figures gain_db] - 60) < 0.05}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.01}] \
        [expr {abs([dict get $figures pm_deg] - $margin) < 0.5}]
} -result {1 1 1}

tcltest::test bench-ac-hand {the hand calculation of the stand-in lies where expected} -body {
    lassign [last_crossing 1e3 {1e3 2e6}] ugf margin
    list [expr {$ugf > 0.85 && $ugf < 0.95}] [expr {$margin > 62 && $margin < 70}]
} -result {1 1}

tcltest::test bench-ac-swapped {swapped inputs give no phase margin} -body {
    set channel [open tests/cases/opamp_ifc/standin_twopole.spice]
    set cell [string map {"g1 0 n1 inp inn" "g1 0 n1 inn inp"} [read $channel]]
    close $channel
    set swapped [tcltest::makeFile $cell standin_swapped.spice]
    set figures [run_bench ac.sp $swapped {vdd 1.8 vcm 0.4 cload 5p}]
    list [dict exists $figures pm_deg] [dict exists $figures gain_db]
} -cleanup {
    tcltest::removeFile standin_swapped.spice
} -result {0 1}

tcltest::test bench-ac-no-load {the ac deck refuses to run without a load parameter} -body {
    dict exists [run_bench ac.sp standin_twopole.spice {vdd 1.8 vcm 0.4}] pm_deg
} -result 0

tcltest::test bench-cc {the cc deck gives only the capacitance between out and inj} -body {
    set figures [run_bench cc.sp standin_caps.spice {vdd 1.8}]
    expr {abs([dict get $figures cc_pf] - 0.5) < 0.001}
} -result 1

tcltest::test bench-cc-nets {the cc deck holds every inner net of the cell at AC ground} -body {
    source tcl/netlist.tcl
    set topology [netlist::topology opamp_ifc]
    set nets {}
    foreach table [list [dict get $topology mosfets] [dict get $topology capacitors] [dict get $topology resistors]] {
        foreach pins [dict values $table] {
            foreach net $pins {
                if {$net ni {inp inn out vdd vss} && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    set channel [open designs/opamp_ifc/benches/cc.sp]
    set forced [lsort [regexp -all -inline -line {xdut\.\w+} [read $channel]]]
    close $channel
    expr {[lsort [lmap net $nets {string cat xdut. $net}]] eq $forced}
} -result 1

tcltest::test bench-dc {the dc deck gives the supply current in uA} -body {
    set figures [run_bench dc.sp standin_follower.spice {vdd 1.8 vcm 0.55}]
    expr {abs([dict get $figures idd_ua] - 42) < 0.01}
} -result 1

tcltest::test bench-offset {the offset deck gives the input offset with its sign} -body {
    set figures [run_bench offset.sp standin_follower.spice {vdd 1.8 vcm 0.55}]
    expr {abs([dict get $figures vos_mv] - 1.5) < 0.05}
} -result 1

tcltest::test bench-startup-settled {a reference that returns to its operating point gives a ratio of 1} -body {
    set figures [run_bench startup.sp standin_reference.spice {vdd 1.8 drop 0}]
    expr {abs([dict get $figures ref_ratio] - 1) < 1e-6}
} -result 1

tcltest::test bench-startup-stuck {a reference that ends at half its operating point gives 0.5} -body {
    set figures [run_bench startup.sp standin_reference.spice {vdd 1.8 drop 0.5}]
    expr {abs([dict get $figures ref_ratio] - 0.5) < 1e-6}
} -result 1

tcltest::test bench-mirror {the mirror deck gives the pole and resistance of the diode node} -body {
    set figures [run_bench mirror.sp standin_mirror.spice {vdd 1.8 vcm 0.55 cload 5p}]
    set hand [expr {1 / (2 * acos(-1) * 10e3 * 1e-12) / 1e6}]
    list [expr {abs([dict get $figures mirror_mhz] / $hand - 1) < 0.01}] \
        [expr {abs([dict get $figures rd1_kohm] - 10) < 0.01}]
} -result {1 1}

tcltest::test bench-mirror-no-node {the mirror deck gives no pole without a diode node} -body {
    dict exists [run_bench mirror.sp standin_twopole.spice {vdd 1.8 vcm 0.55 cload 5p}] mirror_mhz
} -result 0

tcltest::test bench-ac-last-crossing {the ac deck judges the last crossing of a gain that rises above 0 dB again} -body {
    lassign [last_crossing 1e3 {1e3} [series_rlc 100 53.05165e-6 53.05165e-12]] ugf margin
    set figures [run_bench ac.sp standin_peaked.spice {vdd 1.8 vcm 0.4 cload 5p}]
    puts "peaked stand-in: last crossing [format %.3f $ugf] MHz and [format %.1f $margin] deg from its poles, [dict get $figures ugf_mhz] MHz and [dict get $figures pm_deg] deg from the deck"
    list [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.01}] \
        [expr {abs([dict get $figures pm_deg] - $margin) < 1}] [expr {$margin < 0}]
} -result {1 1 1}
