# Bench deck tests on stand-in circuits

source -encoding utf-8 tests/loops.tcl
lappend auto_path tcl
package require fujis

# Run a bench deck on a stand-in cell
proc run_bench {bench standin parameters} {
    set folder [tcltest::makeDirectory bench[incr ::run]]
    set deckfile [file join $folder run.sp]
    if {[file pathtype $bench] ne "absolute"} {
        set bench designs/opamp_ifc/benches/$bench
    }
    set channel [open $bench]
    fconfigure $channel -encoding utf-8
    set deck [read $channel]
    close $channel
    if {[file pathtype $standin] ne "absolute"} {
        set standin tests/cases/opamp_ifc/$standin
    }
    set channel [open $standin]
    fconfigure $channel -encoding utf-8
    set cell [read $channel]
    close $channel

    # Keep the deck's title line first
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    set channel [open $deckfile w]
    fconfigure $channel -encoding utf-8
    puts $channel $title
    foreach {name value} $parameters {
        puts $channel ".param $name = $value"
    }
    puts $channel $cell
    puts $channel $body
    close $channel

    catch {exec ngspice -b $deckfile 2>@1} output
    set ::bench_output $output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Whether the last run printed an error line, which voids it in signoff
proc bench_voided {} {
    regexp -line {^(Error|ERROR)} $::bench_output
}

# Copy a bench deck with its included bench files written in and one text replaced
proc altered_deck {bench from to name} {
    set channel [open designs/opamp_ifc/benches/$bench]
    fconfigure $channel -encoding utf-8
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.include\s+(designs/\S+)$} $line -> path]} {
            set included [open $path]
            fconfigure $included -encoding utf-8
            lappend lines [string trimright [read $included] \n]
            close $included
        } else {
            lappend lines $line
        }
    }
    close $channel
    set text [join $lines \n]
    if {[string first $from $text] < 0} {
        error "$bench holds no \"$from\""
    }
    return [file normalize [tcltest::makeFile [string map [list $from $to] $text] $name]]
}

# Schematic of opamp_ifc with the kit's models at tt
proc schematic_cell {name {drop {}} {corner tt} {temp ""}} {
    set pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdk $::env(PDK_ROOT)
    }
    set channel [open designs/opamp_ifc/opamp_ifc.spice]
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel
    foreach device $drop {
        set kept [lsearch -all -inline -not -regexp $lines "^x${device}_\\d+ "]
        if {[llength $kept] == [llength $lines]} {
            error "the schematic holds no $device"
        }
        set lines $kept
    }
    set text ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $corner\n[expr {$temp eq "" ? "" : ".temp $temp\n"}][join $lines \n]"
    return [file normalize [tcltest::makeFile $text $name]]
}

tcltest::test bench-ac {the ac deck gives the stand-in's gain, ugf and phase margin} -body {
    lassign [last_crossing 1e3 [list 1e3 [load_pole 5e-12]]] ugf margin
    set figures [run_bench ac.sp standin_twopole.spice {vdd 1.8 vcm 0.4 cload 5p}]
    list [expr {abs([dict get $figures gain_db] - 60) < 0.05}] \
        [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.01}] \
        [expr {abs([dict get $figures pm_deg] - $margin) < 0.5}]
} -result {1 1 1}

tcltest::test bench-ac-hand {the hand calculation of the stand-in lies where expected} -body {
    lassign [last_crossing 1e3 [list 1e3 [load_pole 5e-12]]] ugf margin
    list [expr {$ugf > 0.85 && $ugf < 0.95}] [expr {$margin > 62 && $margin < 70}]
} -result {1 1}

tcltest::test bench-ac-swapped {swapped inputs give no phase margin} -body {
    set channel [open tests/cases/opamp_ifc/standin_twopole.spice]
    fconfigure $channel -encoding utf-8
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

tcltest::test bench-ac-out-level {the ac deck gives the output level that its DC loop holds} -body {
    set figures [run_bench ac.sp standin_twopole.spice {vdd 1.8 vcm 0.4 cload 5p}]
    set hand [expr {0.9 * 1000 / 1001.0}]
    puts "two-pole stand-in: output at [dict get $figures out_v] V, [format %.6f $hand] V by hand"
    expr {abs([dict get $figures out_v] - $hand) < 1e-4}
} -result 1

tcltest::test bench-ac-out-level-moved {a deck that holds the output at 0.6 V misses the output level} -body {
    # Deliberate test bug: the copy of the deck holds the output at 0.6 V
    set deck [altered_deck ac.sp "vshift out fb {0.9 - vcm}" "vshift out fb {0.6 - vcm}" ac_low.sp]
    set figures [run_bench $deck standin_twopole.spice {vdd 1.8 vcm 0.4 cload 5p}]
    expr {abs([dict get $figures out_v] - 0.9 * 1000 / 1001.0) < 1e-4}
} -cleanup {
    tcltest::removeFile ac_low.sp
} -result 0

tcltest::test bench-ac-load {a tenth of the load moves the ugf and phase margin to the hand calculation} -body {
    set result {}
    foreach cload {5e-12 0.5e-12} {
        lassign [last_crossing 1e3 [list 1e3 [load_pole $cload]]] ugf margin
        set figures [run_bench ac.sp standin_twopole.spice [list vdd 1.8 vcm 0.4 cload $cload]]
        puts "two-pole stand-in at $cload F: [dict get $figures ugf_mhz] MHz and [dict get $figures pm_deg] deg, [format %.4f $ugf] MHz and [format %.2f $margin] deg by hand"
        lappend result [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.01}] \
            [expr {abs([dict get $figures pm_deg] - $margin) < 0.5}]
        dict set margins $cload $margin
    }
    lappend result [expr {[dict get $margins 0.5e-12] - [dict get $margins 5e-12] > 15}]
} -result {1 1 1 1 1}

tcltest::test bench-ac-load-cut {a deck that divides the load by ten misses the hand calculation at 5 pF} -body {
    # Deliberate test bug: the copy of the deck loads the output with a tenth of cload
    set deck [altered_deck ac.sp "cl out 0 {cload}" "cl out 0 {cload / 10}" ac_light.sp]
    lassign [last_crossing 1e3 [list 1e3 [load_pole 5e-12]]] ugf margin
    set figures [run_bench $deck standin_twopole.spice {vdd 1.8 vcm 0.4 cload 5p}]
    list [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) < 0.01}] \
        [expr {abs([dict get $figures pm_deg] - $margin) < 0.5}]
} -cleanup {
    tcltest::removeFile ac_light.sp
} -result {0 0}

tcltest::test bench-ac-sense {a lag of 85 deg at 1 Hz gives a phase margin and one of 95 deg gives an error} -body {
    set result {}
    foreach lag {85 95} {
        # Two equal poles share the lag at 1 Hz
        set pole [expr {1 / tan($lag / 2.0 * acos(-1) / 180)}]
        set figures [run_bench ac.sp standin_lag.spice [list vdd 1.8 vcm 0.4 cload 5p lag $pole]]
        puts "lag of $lag deg at 1 Hz: pm_deg [expr {[dict exists $figures pm_deg] ? [dict get $figures pm_deg] : "not printed"}]"
        lappend result [dict exists $figures pm_deg] [bench_voided]
        if {[dict exists $figures pm_deg]} {
            # A0 of 10000 crosses where both poles give nearly 90 deg
            set margin [expr {2 * atan(1 / sqrt(9999)) * 180 / acos(-1)}]
            lappend result [expr {abs([dict get $figures pm_deg] - $margin) < 0.5}]
        }
    }
    set result
} -result {1 0 1 0 1}

tcltest::test bench-cc {the cc deck gives only the capacitance between out and inj} -body {
    set figures [run_bench cc.sp standin_caps.spice {vdd 1.8}]
    expr {abs([dict get $figures cc_pf] - 0.5) < 0.001}
} -result 1

tcltest::test bench-cc-no-inj {a cell without inj gives an error and no capacitance} -body {
    set cell [altered tests/cases/opamp_ifc/standin_caps.spice inj other standin_no_inj.spice]
    set figures [run_bench cc.sp $cell {vdd 1.8}]
    list [dict exists $figures cc_pf] [bench_voided]
} -cleanup {
    tcltest::removeFile standin_no_inj.spice
} -result {0 1}

tcltest::test bench-cc-floor {1.1 fF from out to inj is printed and 0.9 fF gives an error} -body {
    set result {}
    foreach cc {1.1f 0.9f} {
        set cell [altered tests/cases/opamp_ifc/standin_caps.spice "cc inj out 0.5p" "cc inj out $cc" standin_cc.spice]
        set figures [run_bench cc.sp $cell {vdd 1.8}]
        lappend result [expr {[dict exists $figures cc_pf] && abs([dict get $figures cc_pf] - 1.1e-3) < 1e-6}] [bench_voided]
    }
    set result
} -cleanup {
    tcltest::removeFile standin_cc.spice
} -result {1 0 0 1}

tcltest::test bench-cc-nets {the cc deck holds every inner net of the cell at AC ground} -body {
    source -encoding utf-8 tcl/netlist.tcl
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
    fconfigure $channel -encoding utf-8
    set forced [lsort [regexp -all -inline -line {xdut\.\w+} [read $channel]]]
    close $channel
    expr {[lsort [lmap net $nets {string cat xdut. $net}]] eq $forced}
} -result 1

tcltest::test bench-dc {the dc deck gives the supply current in uA} -body {
    set figures [run_bench dc.sp standin_follower.spice {vdd 1.8 vcm 0.55}]
    expr {abs([dict get $figures idd_ua] - 42) < 0.01}
} -result 1

tcltest::test bench-dc-no-supply {a cell that draws nothing from vdd gives an error and no current} -body {
    set cell [altered tests/cases/opamp_ifc/standin_follower.spice "iload vdd vss 42u\n" "" standin_no_supply.spice]
    set figures [run_bench dc.sp $cell {vdd 1.8 vcm 0.55}]
    list [dict exists $figures idd_ua] [bench_voided]
} -cleanup {
    tcltest::removeFile standin_no_supply.spice
} -result {0 1}

tcltest::test bench-dc-floor {1.1 nA from vdd is printed and 0.9 nA gives an error} -body {
    set result {}
    foreach current {1.1n 0.9n} {
        set cell [altered tests/cases/opamp_ifc/standin_follower.spice "iload vdd vss 42u" "iload vdd vss $current" standin_idd.spice]
        set figures [run_bench dc.sp $cell {vdd 1.8 vcm 0.55}]
        lappend result [expr {[dict exists $figures idd_ua] && abs([dict get $figures idd_ua] - 1.1e-3) < 1e-6}] [bench_voided]
    }
    set result
} -cleanup {
    tcltest::removeFile standin_idd.spice
} -result {1 0 0 1}

tcltest::test bench-dc-no-vcm {the dc deck prints nothing without its input level} -body {
    set figures [run_bench dc.sp standin_follower.spice {vdd 1.8}]
    list [dict exists $figures idd_ua] [bench_voided]
} -result {0 1}

tcltest::test bench-offset {the offset deck gives the input offset with its sign} -body {
    set figures [run_bench offset.sp standin_follower.spice {vdd 1.8 vcm 0.55}]
    expr {abs([dict get $figures vos_mv] - 1.5) < 0.05}
} -result 1

tcltest::test bench-offset-open-loop {a follower that ignores inn gives an error and no offset} -body {
    set cell [altered tests/cases/opamp_ifc/standin_follower.spice "g1 0 n1 shifted inn 1m" "g1 0 n1 shifted 0 1m" standin_open.spice]
    set figures [run_bench offset.sp $cell {vdd 1.8 vcm 0.55}]
    list [dict exists $figures vos_mv] [bench_voided]
} -cleanup {
    tcltest::removeFile standin_open.spice
} -result {0 1}

tcltest::test bench-offset-limit {offsets of 99 mV of either sign are printed and 101 mV give an error} -body {
    set result {}
    foreach offset {99m -99m 101m -101m} {
        set cell [altered tests/cases/opamp_ifc/standin_follower.spice "voff shifted inp 1.5m" "voff shifted inp $offset" standin_offset.spice]
        set figures [run_bench offset.sp $cell {vdd 1.8 vcm 0.55}]
        lappend result [dict exists $figures vos_mv] [bench_voided]
    }
    set result
} -cleanup {
    tcltest::removeFile standin_offset.spice
} -result {1 0 1 0 0 1 0 1}

tcltest::test bench-offset-no-vcm {the offset deck prints nothing without its input level} -body {
    set figures [run_bench offset.sp standin_follower.spice {vdd 1.8}]
    list [dict exists $figures vos_mv] [bench_voided]
} -result {0 1}

tcltest::test bench-startup-settled {a reference that returns to its operating point gives a ratio of 1 after a ramp from 0 V} -body {
    set figures [run_bench startup.sp standin_reference.spice {vdd 1.8 drop 0}]
    list [expr {abs([dict get $figures ref_ratio] - 1) < 1e-6}] [expr {abs([dict get $figures vdd_start_v]) < 1e-9}]
} -result {1 1}

tcltest::test bench-startup-stuck {a reference that ends at half its operating point gives 0.5} -body {
    set figures [run_bench startup.sp standin_reference.spice {vdd 1.8 drop 0.5}]
    expr {abs([dict get $figures ref_ratio] - 0.5) < 1e-6}
} -result 1

tcltest::test bench-startup-no-ramp {a deck without the supply ramp fails the settled case} -body {
    # Deliberate test bug: the copy of the deck starts the transient at the full supply
    set deck [altered_deck startup.sp " pwl(0 0 10u {vdd})" "" startup_flat.sp]
    set figures [run_bench $deck standin_reference.spice {vdd 1.8 drop 0}]
    list [expr {abs([dict get $figures ref_ratio] - 1) < 1e-6}] [expr {abs([dict get $figures vdd_start_v]) < 1e-9}]
} -cleanup {
    tcltest::removeFile startup_flat.sp
} -result {0 0}

tcltest::test bench-startup-floor {10.1 mV on nr at the operating point gives a ratio and 9.9 mV gives an error} -body {
    set result {}
    foreach level {0.0101 0.0099} {
        set cell [altered tests/cases/opamp_ifc/standin_reference.spice "v = 0.1 *" "v = $level *" standin_level.spice]
        set figures [run_bench startup.sp $cell {vdd 1.8 drop 0}]
        lappend result [expr {[dict exists $figures ref_ratio] && abs([dict get $figures ref_ratio] - 1) < 1e-6}] [bench_voided]
    }
    set result
} -cleanup {
    tcltest::removeFile standin_level.spice
} -result {1 0 0 1}

tcltest::test bench-startup-no-node {a cell without nr gives an error and no ratio} -body {
    set cell [altered tests/cases/opamp_ifc/standin_reference.spice "bnr nr 0" "bnr other 0" standin_no_nr.spice]
    set figures [run_bench startup.sp $cell {vdd 1.8 drop 0}]
    list [dict exists $figures ref_ratio] [dict exists $figures ref_mv] [bench_voided]
} -cleanup {
    tcltest::removeFile standin_no_nr.spice
} -result {0 0 1}

tcltest::test bench-startup-tran-fails {a transient that stops gives an error and no ratio} -body {
    set cell [altered tests/cases/opamp_ifc/standin_reference.spice "v(armed) > 0.5 : 1" "sqrt(-1) : 1" standin_stops.spice]
    set figures [run_bench startup.sp $cell {vdd 1.8 drop 0}]
    list [dict exists $figures ref_ratio] [dict exists $figures ref_mv] [bench_voided]
} -cleanup {
    tcltest::removeFile standin_stops.spice
} -result {0 0 1}

tcltest::test bench-startup-no-vdd {the startup deck prints nothing without its supply} -body {
    set figures [run_bench startup.sp standin_reference.spice {drop 0}]
    list [dict exists $figures ref_ratio] [bench_voided]
} -result {0 1}

tcltest::test bench-startup-schematic {the schematic starts after the ramp from 0 V at tt} -body {
    set figures [run_bench startup.sp [schematic_cell schematic_tt.spice] {vdd 1.8}]
    puts "schematic at tt: ref_ratio [dict get $figures ref_ratio], ref_mv [dict get $figures ref_mv]"
    set ratio [dict get $figures ref_ratio]
    list [expr {$ratio >= 0.95 && $ratio <= 1.05}] [expr {abs([dict get $figures vdd_start_v]) < 1e-9}]
} -cleanup {
    tcltest::removeFile schematic_tt.spice
} -result {1 1}

tcltest::test bench-startup-no-branch {the schematic without its start-up branch stays off after the ramp} -body {
    # Deliberate test bug: the copy of the schematic has no start-up devices
    set figures [run_bench startup.sp [schematic_cell schematic_no_start.spice {msp msn mss}] {vdd 1.8}]
    puts "schematic without msp, msn and mss at tt: ref_ratio [dict get $figures ref_ratio]"
    expr {abs([dict get $figures ref_ratio] - 1) > 0.5}
} -cleanup {
    tcltest::removeFile schematic_no_start.spice
} -result 1

tcltest::test bench-startup-no-branch-cold {the schematic without its start-up branch stays off after the ramp at ss, -40 C} -body {
    # Deliberate test bug: the copy of the schematic has no start-up devices
    set figures [run_bench startup.sp [schematic_cell schematic_no_start_cold.spice {msp msn mss} ss -40] {vdd 1.8}]
    puts "schematic without msp, msn and mss at ss, -40 C: ref_ratio [dict get $figures ref_ratio]"
    expr {abs([dict get $figures ref_ratio] - 1) > 0.5}
} -cleanup {
    tcltest::removeFile schematic_no_start_cold.spice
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

tcltest::test bench-settle {the settle deck gives the one-pole stand-in's settling, slew and overshoot by hand} -body {
    set figures [run_bench settle.sp standin_settle.spice {vdd 1.8 cload 5p}]
    puts [format "settle deck on the one-pole stand-in: %s ns falling, %s ns rising, %s V/us, overshoot %s mV" \
        [dict get $figures settle_fall_ns] [dict get $figures settle_rise_ns] [dict get $figures slew_fall_v_us] \
        [dict get $figures overshoot_rise_mv]]
    list [expr {abs([dict get $figures settle_ns] / 219.9 - 1) < 0.02}] \
        [expr {abs([dict get $figures settle_fall_ns] / 219.9 - 1) < 0.02}] \
        [expr {abs([dict get $figures slew_rise_v_us] / 6.80 - 1) < 0.02}] \
        [expr {abs([dict get $figures overshoot_fall_mv]) < 0.5}] [bench_voided]
} -result {1 1 1 1 0}

tcltest::test bench-settle-slow {a stand-in that can't settle within the window gives an error and no settling time} -body {
    set figures [run_bench settle.sp standin_settle_slow.spice {vdd 1.8 cload 5p}]
    list [dict exists $figures settle_ns] [bench_voided]
} -result {0 1}

tcltest::test bench-settle-no-load {the settle deck prints nothing without its load parameter} -body {
    set figures [run_bench settle.sp standin_settle.spice {vdd 1.8}]
    list [dict exists $figures settle_ns] [bench_voided]
} -result {0 1}

tcltest::test bench-miller-copies {each Miller bench but cc is the opamp_ifc bench with the cell renamed} -body {
    set result {}
    foreach bench {open_loop ac dc offset settle} {
        set texts {}
        foreach block {opamp_ifc opamp_miller} {
            set channel [open designs/$block/benches/$bench.sp]
            fconfigure $channel -encoding utf-8
            lappend texts [read $channel]
            close $channel
        }
        lappend result $bench [expr {[string map {opamp_ifc opamp_miller} [lindex $texts 0]] eq [lindex $texts 1]}]
    }
    set result
} -result {open_loop 1 ac 1 dc 1 offset 1 settle 1}

tcltest::test bench-psrr-open-loop {the follower's PSRR at 1 MHz agrees with A_dm/A_supply of the open loop within 0.5 dB at tt} -body {
    set kit [fujis::kit]
    set corner [lindex $fujis::size::corners 0]
    set channel [open designs/opamp_ifc/opamp_ifc.spice]
    fconfigure $channel -encoding utf-8
    set cell [read $channel]
    close $channel
    set header [join [fujis::evaluate::header $kit $corner] \n]

    # Follower, as the psrr bench
    set channel [open designs/opamp_ifc/benches/psrr.sp]
    fconfigure $channel -encoding utf-8
    set bench [read $channel]
    close $channel
    set follower [join [list $header ".param vdd=1.8 cload=5p" $cell {*}[lrange [split $bench \n] 1 end]] \n]
    set closed [dict get [fujis::spice::run $follower -name psrr_follower -root [tcltest::makeDirectory runs] -corner tt -expect psrr_db] values psrr_db]

    # Open loop held at 0.9 V through a DC-only loop, driven from inp and then from vdd
    set open [join [list $header $cell \
        "xdut inp inn out vdd vss opamp_ifc" "vvdd vdd 0 dc 1.8 ac 0" "vvss vss 0 0" "vinp inp 0 dc 0.55 ac 1" "cl out 0 5p" \
        "vshift out fb 0.35" "lfb fb inn 1e9" "cfb inn 0 1" \
        ".control" "ac lin 1 1meg 1meg" "let a_dm = v(out)" "alter vinp ac = 0" "alter vvdd ac = 1" "ac lin 1 1meg 1meg" \
        "let ratio_db = db(ac1.a_dm / v(out))" {echo "ratio_db = $&ratio_db"} ".endc" ".end"] \n]
    set ratio [dict get [fujis::spice::run $open -name psrr_open -root [tcltest::makeDirectory runs] -corner tt -expect ratio_db] values ratio_db]
    puts [format "benches.test: PSRR at 1 MHz, tt, schematic: follower %.2f dB, A_dm/A_supply of the open loop %.2f dB" $closed $ratio]
    expr {abs($closed - $ratio) < 0.5}
} -result 1
