# Reference bias deck tests on stand-in circuits

# Run the bias deck on a stand-in cell and return what ngspice printed
proc run_bias {standin parameters} {
    set folder [tcltest::makeDirectory bias[incr ::run]]
    set deckfile [file join $folder run.sp]
    set channel [open designs/opamp_ifc/benches/bias.sp]
    fconfigure $channel -encoding utf-8
    set deck [read $channel]
    close $channel
    set channel [open tests/cases/opamp_ifc/$standin]
    fconfigure $channel -encoding utf-8
    set cell [read $channel]
    close $channel

    # Keep the deck's title line first
    set channel [open $deckfile w]
    fconfigure $channel -encoding utf-8
    puts $channel [lindex [split $deck \n] 0]
    puts $channel ".param vdd = 1.8"
    foreach {name value} $parameters {
        puts $channel ".param $name = $value"
    }
    puts $channel $cell
    puts $channel [join [lrange [split $deck \n] 1 end] \n]
    close $channel

    catch {exec ngspice -b $deckfile 2>@1} output
    return $output
}

# Read the figures of a run
proc figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Read the limit of one row of the block's configuration
proc row_max {row} {
    set channel [open signoff/opamp_ifc.toml]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line "^name = \"$row\"\$" $block] && [regexp -line {^max = (\S+)$} $block -> limit]} {
            return $limit
        }
    }
    error "signoff/opamp_ifc.toml has no row $row with a max"
}

# Slope of the stand-in's reference node that gives a shift in percent
proc slope_for {percent} {
    return [expr {$percent / 100.0 / 0.3}]
}

tcltest::test bias-rising {a reference that rises with the input gives its change in percent} -body {
    set figures [figures [run_bias standin_bias.spice [list level 0.1 slope [slope_for 3]]]]
    puts "rising stand-in: [dict get $figures nr_low_mv] mV at 0.4 V, [dict get $figures nr_high_mv] mV at 0.7 V, [dict get $figures ref_shift_pct] %"
    list [expr {abs([dict get $figures nr_low_mv] - 100) < 1e-6}] \
        [expr {abs([dict get $figures nr_high_mv] - 103) < 1e-6}] \
        [expr {abs([dict get $figures ref_shift_pct] - 3) < 1e-4}]
} -result {1 1 1}

tcltest::test bias-falling {a reference that falls with the input gives the same positive change} -body {
    set figures [figures [run_bias standin_bias.spice [list level 0.1 slope [slope_for -3]]]]
    puts "falling stand-in: [dict get $figures nr_high_mv] mV at 0.7 V, [dict get $figures ref_shift_pct] %"
    list [expr {abs([dict get $figures nr_high_mv] - 97) < 1e-6}] \
        [expr {abs([dict get $figures ref_shift_pct] - 3) < 1e-4}]
} -result {1 1}

tcltest::test bias-over-limit {a change just over the row's limit reads over it} -body {
    set limit [row_max ref_input]
    set figures [figures [run_bias standin_bias.spice [list level 0.1 slope [slope_for [expr {$limit * 1.02}]]]]]
    puts "limit $limit %, stand-in at 1.02 times it reads [dict get $figures ref_shift_pct] %"
    expr {[dict get $figures ref_shift_pct] > $limit}
} -result 1

tcltest::test bias-under-limit {a change just under the row's limit reads under it} -body {
    set limit [row_max ref_input]
    set figures [figures [run_bias standin_bias.spice [list level 0.1 slope [slope_for [expr {-$limit * 0.98}]]]]]
    puts "limit $limit %, stand-in at 0.98 times it reads [dict get $figures ref_shift_pct] %"
    expr {[dict get $figures ref_shift_pct] < $limit}
} -result 1

tcltest::test bias-no-node {a cell without the reference node gives no change and an error} -body {
    set output [run_bias standin_follower.spice {}]
    list [dict exists [figures $output] ref_shift_pct] [regexp -line {^Error} $output]
} -result {0 1}

tcltest::test bias-off {a reference that is off gives no change and an error} -body {
    set output [run_bias standin_bias.spice {level 0 slope 0}]
    list [dict exists [figures $output] ref_shift_pct] [regexp -line {^Error: the reference is off} $output]
} -result {0 1}
