# PTAT core sizer, trim and sweep figures

lappend auto_path tcl
package require fujis

# Give a case file's path
proc case {name} {
    return tests/cases/ptat_core/$name
}

# Compare two numbers within an absolute tolerance
proc near {value hand tolerance} {
    expr {abs($value - $hand) <= $tolerance}
}

# Compare two numbers within a relative tolerance
proc close_to {value hand fraction} {
    expr {abs($value / double($hand) - 1) <= $fraction}
}

# Build trim rows on a 1 C grid from -40 C to 125 C: V(T) = k (T + 273.15) + q (T - 27)^2 + dV
proc trim_rows {k offset {curvature 0.0}} {
    set rows {}
    for {set temp -40} {$temp <= 125} {incr temp} {
        lappend rows [list $temp [expr {$k * ($temp + 273.15) + $curvature * ($temp - 27) ** 2 + $offset}]]
    }
    return $rows
}

# Give the hand error after a trim at 27 C, written out as (V(T) + dV) 300.15 / (V(27) + dV) - 273.15 - T
proc trim_hand {k offset curvature temp} {
    set ptat [expr {$k * ($temp + 273.15) + $curvature * ($temp - 27) ** 2}]
    set ptat_27 [expr {$k * 300.15}]
    return [expr {($ptat + $offset) * 300.15 / ($ptat_27 + $offset) - 273.15 - $temp}]
}

# Trim with the hand errors at both ends, and report both
proc trim_case {label k offset {curvature 0.0}} {
    set trim [fujis::ptat::trim [trim_rows $k $offset $curvature]]
    set cold [trim_hand $k $offset $curvature -40]
    set hot [trim_hand $k $offset $curvature 125]
    puts [format "ptat.test: %s, hand %+.6f C at -40 C and %+.6f C at 125 C, trim gives %.6f C (%+.6f C) at %s C" \
        $label $cold $hot [dict get $trim error_c] [dict get $trim signed_c] [dict get $trim worst_temp]]
    return [list $trim $cold $hot]
}

# Trim arithmetic

tcltest::test ptat-trim-ideal {an ideal PTAT voltage gives no error after the trim} -body {
    set trim [fujis::ptat::trim [trim_rows 0.25e-3 0.0]]
    puts [format "ptat.test: ideal PTAT of 0.25 mV/K, error %.3g C, slope %.6f mV/K, %.5f mV at 27 C" \
        [dict get $trim error_c] [expr {1e3 * [dict get $trim slope_v_per_k]}] [expr {1e3 * [dict get $trim vptat_trim_v]}]]
    list [expr {[dict get $trim error_c] < 1e-9}] [near [dict get $trim slope_v_per_k] 0.25e-3 1e-12] \
        [near [dict get $trim vptat_trim_v] [expr {0.25e-3 * 300.15}] 1e-12]
} -result {1 1 1}

# An offset alone gives an error of dV (27 - T) / (V(27) + dV), which grows with the distance from
# 27 C, so 125 C is the worst end for either sign of dV
foreach {name offset} {positive 2e-3 negative -2e-3} {
    tcltest::test ptat-trim-offset-$name "an offset of [expr {1e3 * $offset}] mV gives the hand error at 125 C" -body {
        lassign [trim_case "offset $offset V" 0.25e-3 $offset] trim cold hot
        list [near [dict get $trim error_c] [expr {max(abs($cold), abs($hot))}] 1e-9] \
            [near [dict get $trim signed_c] $hot 1e-9] [dict get $trim worst_temp] [expr {abs($hot) > abs($cold)}]
    } -result {1 1 125 1}
}

# A bow of q = 37.1 nV/K^2 adds +0.65 C at -40 C and +1.39 C at 125 C to the +1.74 C and -2.54 C
# of a +2 mV offset, so -40 C is worst. With dV = -2 mV the offset gives -1.83 C and +2.68 C, and
# the two add at 125 C. The error is a parabola opening upward, and its least value (-1.17 C near
# 117 C for dV = +2 mV) stays smaller in magnitude than the worst end.
foreach {name offset worst} {cold 2e-3 -40 hot -2e-3 125} {
    tcltest::test ptat-trim-worst-$name "a bowed PTAT voltage with an offset of [expr {1e3 * $offset}] mV is worst at $worst C" -body {
        lassign [trim_case "offset $offset V, bow 37.1 nV/K^2" 0.25e-3 $offset 37.1e-9] trim cold hot
        set hand [expr {abs($cold) > abs($hot) ? $cold : $hot}]
        list [near [dict get $trim error_c] [expr {abs($hand)}] 1e-9] [near [dict get $trim signed_c] $hand 1e-9] \
            [dict get $trim worst_temp]
    } -result [list 1 1 $worst]
}

# For an error e at 125 C, dV = e k 300.15 / (98 - e)
foreach {name error} {inside 0.999 past 1.001} {
    tcltest::test ptat-trim-edge-$name "an offset that gives $error C at 125 C gives exactly that figure" -body {
        set offset [expr {$error * 0.25e-3 * 300.15 / (98 - $error)}]
        lassign [trim_case "offset [format %.4e $offset] V" 0.25e-3 $offset] trim cold hot
        list [near [dict get $trim error_c] $error 1e-9] [near $hot -$error 1e-9] [expr {[dict get $trim error_c] < 1.0}]
    } -result [list 1 1 [expr {$error < 1}]]
}

# Refusals of the trim
set good [trim_rows 0.25e-3 0.0]
set coarse {}
for {set temp -40} {$temp <= 125} {incr temp 5} {
    lappend coarse [list $temp [expr {0.25e-3 * ($temp + 273.15)}]]
}
foreach {name rows pattern} [list \
    no-trim-point $coarse {the trim sweep has no point at the trim temperature of 27 C} \
    stops-120 [lrange $good 0 end-5] {the trim sweep runs from -40 C to 120 C, short of -40 C to 125 C} \
    ends-short [lreplace $good end end {124.99 0.1}] {the trim sweep runs from -40 C to 124.99 C, short of -40 C to 125 C} \
    starts-35 [lrange $good 5 end] {the trim sweep runs from -35 C to 125 C, short of -40 C to 125 C} \
    falling [lreplace $good 10 11 [lindex $good 11] [lindex $good 10]] {the trim sweep's temperature does not rise at -30 C} \
    three-values [lreplace $good 3 3 {-37 0.05895 0.1}] {the trim sweep has a row that is not a temperature and a voltage: -37 0.05895 0.1} \
    not-number [lreplace $good 3 3 {-37 0.O5895}] {the trim sweep has a row that is not numbers: -37 0.O5895} \
    zero-volts [lreplace $good 3 3 {-37 0}] {the PTAT voltage is 0 V at -37 C, so the core is off or reversed} \
    negative-volts [lreplace $good 3 3 {-37 -0.05895}] {the PTAT voltage is -0.05895 V at -37 C, so the core is off or reversed} \
    two-rows [list {27 0.075} {125 0.1}] {the trim sweep holds 2 points, fewer than three}] {
    tcltest::test ptat-trim-refuse-$name "the trim refuses a sweep: $name" -body {
        puts "ptat.test: trim of [llength $rows] rows from [lindex $rows 0 0] C to [lindex $rows end 0] C ($name)"
        fujis::ptat::trim $rows
    } -returnCodes error -result $pattern
}

# Worst of several samples

tcltest::test ptat-worst-orders {unequal samples in both orders give the same greatest and least} -body {
    set result {}
    foreach samples {{tt 0.42 ss_cold 0.57} {ss_cold 0.57 tt 0.42}} {
        set greatest [fujis::ptat::worst $samples max]
        set least [fujis::ptat::worst $samples min]
        puts "ptat.test: worst of $samples, greatest $greatest, least $least"
        lappend result $greatest $least
    }
    set result
} -result {{ss_cold 0.57} {tt 0.42} {ss_cold 0.57} {tt 0.42}}

tcltest::test ptat-worst-equal {equal samples give the first one} -body {
    set samples {tt 0.5 ff_hot 0.5}
    set result [list [fujis::ptat::worst $samples] [fujis::ptat::worst $samples min]]
    puts "ptat.test: worst of $samples gives $result"
    set result
} -result {{tt 0.5} {tt 0.5}}

tcltest::test ptat-worst-not-number {a sample that is not a number fails} -body {
    puts "ptat.test: worst of tt 0.5 ff_hot 0.5x"
    fujis::ptat::worst {tt 0.5 ff_hot 0.5x} max
} -returnCodes error -result {sample ff_hot gives "0.5x", which is not a number}

tcltest::test ptat-worst-empty {an empty set of samples fails} -body {
    puts "ptat.test: worst of no samples"
    fujis::ptat::worst {} max
} -returnCodes error -result {there are no samples to pick from}

tcltest::test ptat-worst-sense {a sense other than max or min fails} -body {
    puts "ptat.test: worst of tt 0.5 by mean"
    fujis::ptat::worst {tt 0.5} mean
} -returnCodes error -result {fujis::ptat::worst takes max or min, got "mean"}

# Sweep figures

# Give the hand figures of a sweep file's rows
proc sweep_hand {rows} {
    set error 0.0
    set nodes {}
    set gates {}
    foreach row $rows {
        lassign $row temp a b c g
        set error [expr {max($error, abs($b - $a))}]
        lappend nodes $a $b
        lappend gates $g
    }
    return [dict create error_mv [expr {1e3 * $error}] node_min_v [tcl::mathfunc::min {*}$nodes] \
        node_max_v [tcl::mathfunc::max {*}$nodes] gate_min_v [tcl::mathfunc::min {*}$gates] gate_max_v [tcl::mathfunc::max {*}$gates]]
}

# In the first file the lowest node is a at 125 C, the highest b at -40 C, the greatest difference
# 4 mV at 27 C, and the gate falls with temperature; in the second they are b, a, 5 mV at 125 C
# and a rising gate.
set sweep_hands {
    ptat_sweep_a_low.data {error_mv 4.0 node_min_v 0.45 node_max_v 0.563 gate_min_v 0.87 gate_max_v 0.95}
    ptat_sweep_b_low.data {error_mv 5.0 node_min_v 0.451 node_max_v 0.563 gate_min_v 0.88 gate_max_v 0.94}
}

tcltest::test ptat-sweep-hand {the hand figures of the sweep files lie where the files were drawn} -body {
    set result {}
    dict for {file drawn} $sweep_hands {
        set hand [sweep_hand [fujis::ptat::read_sweep [case $file]]]
        puts "ptat.test: $file drawn as $drawn, hand figures $hand"
        dict for {name value} $drawn {
            lappend result [near [dict get $hand $name] $value 1e-9]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

foreach {file lowest} {ptat_sweep_a_low.data a ptat_sweep_b_low.data b} {
    tcltest::test ptat-loop-figures-$lowest "the loop figures of a sweep with $lowest lowest match the hand figures" -body {
        set rows [fujis::ptat::read_sweep [case $file]]
        set figures [fujis::ptat::loop_figures $rows]
        set hand [sweep_hand $rows]
        set result {}
        foreach name {error_mv node_min_v node_max_v gate_min_v gate_max_v} {
            puts [format "ptat.test: %s %s, %.6g by hand, %.6g from loop_figures" $file $name [dict get $hand $name] [dict get $figures $name]]
            lappend result [near [dict get $figures $name] [dict get $hand $name] 1e-9]
        }
        list [llength $rows] $result
    } -result {3 {1 1 1 1 1}}
}

tcltest::test ptat-read-sweep-missing {a missing sweep fails} -body {
    puts "ptat.test: read_sweep of ptat_no_such.data"
    fujis::ptat::read_sweep [case ptat_no_such.data]
} -returnCodes error -result {there is no sweep at tests/cases/ptat_core/ptat_no_such.data}

tcltest::test ptat-read-sweep-four {a line of four numbers fails} -body {
    puts "ptat.test: read_sweep of ptat_sweep_four.data"
    fujis::ptat::read_sweep [case ptat_sweep_four.data]
} -returnCodes error -result {tests/cases/ptat_core/ptat_sweep_four.data has a line that is not a temperature and four node voltages: 27 0.5100 0.5140 0.4400}

foreach {name file line} {nan ptat_sweep_nan.data {27 0.5100 nan 0.4400 0.9200} letter ptat_sweep_letter.data {27 0.5100 0.5140 0.44OO 0.9200}} {
    tcltest::test ptat-read-sweep-$name "a sweep with a value that is not a number fails ($name)" -body {
        puts "ptat.test: read_sweep of $file"
        fujis::ptat::read_sweep [case $file]
    } -returnCodes error -result "tests/cases/ptat_core/$file has a line that is not numbers: $line"
}

tcltest::test ptat-loop-figures-short {a sweep that stops at 120 C fails} -body {
    puts "ptat.test: loop_figures of ptat_sweep_short.data"
    fujis::ptat::loop_figures [fujis::ptat::read_sweep [case ptat_sweep_short.data]]
} -returnCodes error -result {the sweep runs from -40 C to 120 C, short of -40 C to 125 C}

tcltest::test ptat-loop-figures-falling {a sweep whose temperature falls fails} -body {
    set rows [linsert [fujis::ptat::read_sweep [case ptat_sweep_a_low.data]] 2 {20 0.51 0.514 0.44 0.92}]
    puts "ptat.test: loop_figures of rows at [join [lmap row $rows {lindex $row 0}] {, }] C"
    fujis::ptat::loop_figures $rows
} -returnCodes error -result {the sweep's temperature does not rise at 20 C}

# Run the bench's post script on a folder, returning its exit code and output
proc run_figures {folder args} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        set code [catch {exec [info nameofexecutable] designs/ptat_core/benches/figures.tcl {*}$args 2>@1} output options]
    } finally {
        if {$saved eq ""} {
            unset -nocomplain ::env(SIGNOFF_DIR)
        } else {
            set ::env(SIGNOFF_DIR) $saved
        }
    }

    # Take the child's own exit status, and drop the line that exec adds for it
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "figures.tcl did not run: $output"
        }
        set code [lindex $status 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    puts "ptat.test: figures.tcl $args in [file tail $folder] exits with $code: [join [split $output \n] {; }]"
    return [list $code $output]
}

# Read the printed name = value lines, failing on any other line
proc printed {output} {
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unparsed line from figures.tcl: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# Give the hand trim figures of a sweep file: error, worst temperature, PTAT voltage at 27 C and slope
proc trim_figures_hand {rows} {
    set ptat [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 2] - [lindex $row 3]}]}]
    set at_trim [lindex [lsearch -inline -index 0 -real $ptat 27] 1]
    set worst 0.0
    foreach row $ptat {
        lassign $row temp volts
        set error [expr {$volts * 300.15 / $at_trim - 273.15 - $temp}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set worst_temp $temp
        }
    }
    set slope [expr {([lindex $ptat end 1] - [lindex $ptat 0 1]) / 165.0}]
    return [dict create error_c [expr {abs($worst)}] worst_temp_c $worst_temp vptat_mv [expr {1e3 * $at_trim}] \
        slope_uv_per_k [expr {1e6 * $slope}]]
}

# The PTAT voltages b - c of the first file are 63, 74 and 93 mV, so the trim gives
# 63 x 300.15 / 74 - 233.15 = 22.383 C at -40 C and 93 x 300.15 / 74 - 398.15 = -20.93 C at 125 C,
# and a slope of 30 mV / 165 K = 181.8 uV/K. The second file's are 61, 72 and 91 mV, for 21.144 C
# at -40 C and -18.79 C at 125 C.
foreach {file lowest} {ptat_sweep_a_low.data a ptat_sweep_b_low.data b} {
    tcltest::test ptat-post-$lowest-low "the post script prints the hand figures of $file for loop and trim" -body {
        set folder [file normalize [tcltest::makeDirectory post_[file rootname $file]]]
        file copy -force [case $file] [file join $folder sweep.data]
        set rows [fujis::ptat::read_sweep [case $file]]
        set result {}
        foreach {bench hand} [list loop [sweep_hand $rows] trim [trim_figures_hand $rows]] {
            lassign [run_figures $folder $bench] code output
            set figures [printed $output]
            puts "ptat.test: $bench by hand: $hand"
            lappend result $bench $code [expr {[lsort [dict keys $figures]] eq [lsort [dict keys $hand]]}]
            dict for {name value} $hand {
                lappend result [expr {[dict exists $figures $name] && [near [dict get $figures $name] $value 1e-6]}]
            }
        }
        set result
    } -result {loop 0 1 1 1 1 1 1 trim 0 1 1 1 1 1}
}

tcltest::test ptat-post-no-sweep {the post script fails on a folder without sweep.data} -body {
    set folder [file normalize [tcltest::makeDirectory post_empty]]
    lassign [run_figures $folder loop] code output
    list $code [string match "figures: there is no sweep at *sweep.data" $output]
} -result {1 1}

tcltest::test ptat-post-no-dir {the post script fails without SIGNOFF_DIR} -body {
    run_figures "" trim
} -result {1 {figures: SIGNOFF_DIR is not set}}

foreach {name words} {bad-argument noise no-argument {} two-arguments {loop trim}} {
    tcltest::test ptat-post-$name "the post script fails on a wrong argument ($name)" -body {
        set folder [file normalize [tcltest::makeDirectory post_argument]]
        file copy -force [case ptat_sweep_a_low.data] [file join $folder sweep.data]
        run_figures $folder {*}$words
    } -result {1 {figures: usage: tclsh designs/ptat_core/benches/figures.tcl loop|trim}}
}

# Loop gain at constructed points

# With every branch capacitance at zero the branches give gm_p (r + 1/gm_c - 1/gm_a), which is
# gm_p r for gm_a = gm_c. Here gm_p r = 40 uS x 25 kOhm = 1, so the loop is the amplifier alone.
set plain_loop [dict create gain [expr {10 ** (62 / 20.0)}] f1 6e3 fz 1e30 rout 1.0 c_gate 1e-30 \
    gm_p 40e-6 gm_a 40e-6 gm_c 40e-6 c_a 0.0 c_b 0.0 c_c 0.0 c_in 0.0 r 25e3]

# Give the crossing and margin of a gain over poles and one zero, from |L| = 1 by bisection in log f
proc hand_crossing {gain poles {zero ""}} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set frequency [expr {sqrt($low * $high)}]
        set magnitude $gain
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $frequency / $pole)}]
        }
        if {$zero ne ""} {
            set magnitude [expr {$magnitude * hypot(1, $frequency / $zero)}]
        }
        if {$magnitude > 1} {
            set low $frequency
        } else {
            set high $frequency
        }
    }
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($frequency / $pole) * 180 / acos(-1)}]
    }
    if {$zero ne ""} {
        set margin [expr {$margin + atan($frequency / $zero) * 180 / acos(-1)}]
    }
    return [list $frequency $margin]
}

tcltest::test ptat-loop-one-pole {a loop of one pole gives the hand DC gain, crossing and margin} -body {
    set gain [dict get $plain_loop gain]
    set f1 [dict get $plain_loop f1]
    set ugf [expr {$f1 * sqrt($gain ** 2 - 1)}]
    set margin [expr {90 + atan(1 / sqrt($gain ** 2 - 1)) * 180 / acos(-1)}]
    set figures [fujis::ptat::loop_margin $plain_loop]
    lassign [fujis::ptat::loop_gain $plain_loop $f1] real imaginary
    puts [format "ptat.test: one pole, hand 62.000 dB, %.4f MHz, %.3f deg, L(f1) %.2f %+.2fj; loop_margin %.3f dB, %.4f MHz, %.3f deg, L(f1) %.2f %+.2fj" \
        [expr {$ugf / 1e6}] $margin [expr {$gain / 2}] [expr {-$gain / 2}] [dict get $figures loop_db] \
        [expr {[dict get $figures ugf_hz] / 1e6}] [dict get $figures pm_deg] $real $imaginary]
    list [close_to [dict get $figures loop_db] 62.0 0.005] [close_to [dict get $figures ugf_hz] $ugf 0.005] \
        [near [dict get $figures pm_deg] $margin 0.2] [near [dict get $figures pm_min_deg] $margin 0.2] \
        [dict get $figures crossings] [close_to $real [expr {$gain / 2}] 0.005] [close_to $imaginary [expr {-$gain / 2}] 0.005]
} -result {1 1 1 1 1 1 1}

# With gm_c r = 1 the node-c pole gm_c / (2 pi c_c) stands alone: the branch difference is
# r + 1 / (gm_c + s c_c) - 1 / gm_a, which is r / (1 + s c_c / gm_c) for gm_a = gm_c = 1 / r
tcltest::test ptat-loop-node-c {a node-c pole of 15 MHz gives the hand crossing and margin} -body {
    set pole [expr {[dict get $plain_loop gm_c] / (2 * acos(-1) * 424.4e-15)}]
    lassign [hand_crossing [dict get $plain_loop gain] [list [dict get $plain_loop f1] $pole]] ugf margin
    set figures [fujis::ptat::loop_margin [dict replace $plain_loop c_c 424.4e-15]]
    puts [format "ptat.test: node-c pole %.3f MHz, hand %.4f MHz and %.3f deg, loop_margin %.4f MHz and %.3f deg" \
        [expr {$pole / 1e6}] [expr {$ugf / 1e6}] $margin [expr {[dict get $figures ugf_hz] / 1e6}] [dict get $figures pm_deg]]
    list [close_to [dict get $figures ugf_hz] $ugf 0.005] [near [dict get $figures pm_deg] $margin 0.5] \
        [close_to [dict get $figures loop_db] 62.0 0.005]
} -result {1 1 1}

# At the core's own gm_c r = ln 8 = 2.079 the resistor puts a zero at gm_c / (2 pi c_c (1 - 1 / (gm_c r)))
# above the node-c pole: r + 1 / (gm_c (1 + s / wc)) - 1 / gm_c = r (1 + s (1 - 1 / (gm_c r)) / wc) / (1 + s / wc)
tcltest::test ptat-loop-node-c-zero {a node-c pole with the resistor's zero gives the hand crossing and margin} -body {
    set conductance [expr {log(8) / 25e3}]
    set capacitance [expr {$conductance / (2 * acos(-1) * 15e6)}]
    set zero [expr {15e6 / (1 - 1 / log(8))}]
    lassign [hand_crossing [dict get $plain_loop gain] [list [dict get $plain_loop f1] 15e6] $zero] ugf margin
    set figures [fujis::ptat::loop_margin [dict replace $plain_loop gm_a $conductance gm_c $conductance c_c $capacitance]]
    puts [format "ptat.test: node-c pole 15 MHz, zero %.3f MHz, hand %.4f MHz and %.3f deg, loop_margin %.4f MHz and %.3f deg" \
        [expr {$zero / 1e6}] [expr {$ugf / 1e6}] $margin [expr {[dict get $figures ugf_hz] / 1e6}] [dict get $figures pm_deg]]
    list [close_to [dict get $figures ugf_hz] $ugf 0.005] [near [dict get $figures pm_deg] $margin 0.5]
} -result {1 1}

tcltest::test ptat-loop-inverted {a loop whose DC phase is inverted is refused} -body {
    puts "ptat.test: loop_margin of the one-pole loop with a gain of [format %.1f [expr {-[dict get $plain_loop gain]}]]"
    fujis::ptat::loop_margin [dict replace $plain_loop gain [expr {-[dict get $plain_loop gain]}]]
} -returnCodes error -result {fujis::size ptat: the predicted loop is positive feedback at 1 Hz}

# Option refusals, all before any simulation
foreach {name options result} {
    ratio-7 {-ratio 7} {fujis::size ptat: -ratio 7 gives 8 units a step, which no square common-centroid array holds; use 3, 8, 15 or 24}
    ratio-x {-ratio x} {fujis::size ptat: -ratio is a whole number of 2 or more, got "x"}
    ratio-1 {-ratio 1} {fujis::size ptat: -ratio is a whole number of 2 or more, got "1"}
    res-nokit {-res res_nokit_po_0p35} {fujis::size ptat: -res res_nokit_po_0p35 is not a precision poly resistor of the kit, such as res_xhigh_po_0p35}
    res-fet {-res pfet_01v8} {fujis::size ptat: -res pfet_01v8 is not a precision poly resistor of the kit, such as res_xhigh_po_0p35}
    amp-nokit {-amp nokit} {fujis::size ptat: -amp nokit is not a block with a committed sizing that fujis::size judges}
    ibranch-negative {-ibranch -1u} {fujis::size ptat: -ibranch -1u lies outside 0.5e-6 to 100e-6}
    ibranch-low {-ibranch 0.49u} {fujis::size ptat: -ibranch 0.49u lies outside 0.5e-6 to 100e-6}
    ibranch-high {-ibranch 101u} {fujis::size ptat: -ibranch 101u lies outside 0.5e-6 to 100e-6}
    ibranch-1a {-ibranch 1} {fujis::size ptat: -ibranch 1 lies outside 0.5e-6 to 100e-6}
    node-order {-node_min 0.8 -node_max 0.7} {fujis::size ptat: -node_min must lie under -node_max}
    pm-order {-pm_target 40 -pm 45} {fujis::size ptat: -pm_target must be at least -pm}
    jobs-0 {-jobs 0} {fujis::size ptat: -jobs is a count of 1 or more, got "0"}
    unknown {-load 5p} {fujis::size ptat: unknown option -load, expected one of *}
    odd {-ratio 8 -res} {fujis::size ptat: options come in pairs, got "-ratio 8 -res"}
} {
    tcltest::test ptat-size-refuse-$name "fujis::size ptat refuses $options" -body {
        set code [catch {fujis::size ptat {*}$options} message]
        puts "ptat.test: fujis::size ptat $options: $message"
        list $code [string match $result $message]
    } -result {1 1}
}

# Sizer against simulation at tt

# Run the sizer once for every test that reads it
proc sized {} {
    if {![info exists ::sized]} {
        set ::sized [list [catch {fujis::size ptat -ratio 8 -res res_xhigh_po_0p35 -ibranch 12u -amp opamp_ifc -jobs 2} result] $result]
    }
    lassign $::sized code result
    if {$code} {
        error "fujis::size ptat failed: $result"
    }
    return $result
}

# Simulate the sweep bench at tt once, returning its rows
proc simulated {} {
    if {![info exists ::simulated]} {
        set ::simulated [list [catch {
            set lines [fujis::evaluate::header [fujis::kit] {name tt process tt temp 27 vdd 1.8 res nom cap nom}]
            lappend lines ".param vdd=1.8" ".include [file normalize designs/opamp_ifc/opamp_ifc.spice]" \
                ".include [file normalize designs/ptat_core/ptat_core.spice]"
            lappend lines {*}[lrange [split [string trimright [fujis::read_text designs/ptat_core/benches/sweep.sp]] \n] 1 end]
            set root [file normalize [tcltest::makeDirectory size_sweep]]
            set run [fujis::spice::run [join $lines \n] -name sweep_tt -root $root -corner tt]
            puts "ptat.test: sweep at tt ran in [dict get $run seconds] s in [dict get $run folder]"
            fujis::ptat::read_sweep [file join [dict get $run folder] sweep.data]
        } result] $result]
    }
    lassign $::simulated code result
    if {$code} {
        error "the sweep at tt failed: $result"
    }
    return $result
}

# Pick one temperature's row of the simulated sweep
proc simulated_row {temp} {
    set row [lsearch -inline -index 0 -real [simulated] $temp]
    if {$row eq ""} {
        error "the simulated sweep has no row at $temp C"
    }
    return $row
}

tcltest::test ptat-size-committed {the sizer gives the committed sizing's devices and resistors} -body {
    set ours [dict get [sized] sizing]
    set committed [netlist::read_sizing designs/ptat_core/sizing.tcl]
    set differences {}
    foreach group {devices resistors} {
        set names [lsort [dict keys [dict get $ours $group]]]
        if {$names ne [lsort [dict keys [dict get $committed $group]]]} {
            lappend differences "$group $names against [lsort [dict keys [dict get $committed $group]]]"
            continue
        }
        foreach name $names {
            set entry [dict get $ours $group $name]
            set other [dict get $committed $group $name]
            if {[lsort [dict keys $entry]] ne [lsort [dict keys $other]]} {
                lappend differences "$name {$entry} against {$other}"
                continue
            }
            dict for {key value} $entry {
                set wanted [dict get $other $key]
                if {[string is double -strict $value] && [string is double -strict $wanted] ? $value != $wanted : $value ne $wanted} {
                    lappend differences "$name $key $value against $wanted"
                }
            }
        }
    }
    puts "ptat.test: sizer against designs/ptat_core/sizing.tcl, [llength $differences] differences: [join $differences {; }]"
    set differences
} -result {}

tcltest::test ptat-size-slope {the predicted PTAT slope at tt lies within 5% of the simulated one} -body {
    set predicted [dict get [sized] slope_v_per_k]
    set cold [simulated_row -40]
    set hot [simulated_row 125]
    set slope [expr {(([lindex $hot 2] - [lindex $hot 3]) - ([lindex $cold 2] - [lindex $cold 3])) / 165.0}]
    puts [format "ptat.test: PTAT slope at tt, %.2f uV/K predicted, %.2f uV/K simulated, %+.2f%%" \
        [expr {1e6 * $predicted}] [expr {1e6 * $slope}] [expr {100 * ($predicted / $slope - 1)}]]
    close_to $predicted $slope 0.05
} -result 1

tcltest::test ptat-size-node {the predicted forced node at tt lies within 10 mV of the simulated node a at 27 C and 125 C} -body {
    set result {}
    foreach temp {27 125} {
        set predicted [dict get [sized] predictions tt $temp node]
        set node [lindex [simulated_row $temp] 1]
        puts [format "ptat.test: node a at tt, %d C, %.2f mV predicted, %.2f mV simulated, %+.2f mV" \
            $temp [expr {1e3 * $predicted}] [expr {1e3 * $node}] [expr {1e3 * ($predicted - $node)}]]
        lappend result [near $predicted $node 10e-3]
    }
    set result
} -result {1 1}

tcltest::test ptat-size-vptat {the predicted PTAT voltage at tt, 27 C lies within 2% of the simulated one} -body {
    set predicted [dict get [sized] predictions tt 27 vptat]
    set row [simulated_row 27]
    set vptat [expr {[lindex $row 2] - [lindex $row 3]}]
    puts [format "ptat.test: PTAT voltage at tt, 27 C, %.3f mV predicted, %.3f mV simulated, %+.2f%%" \
        [expr {1e3 * $predicted}] [expr {1e3 * $vptat}] [expr {100 * ($predicted / $vptat - 1)}]]
    close_to $predicted $vptat 0.02
} -result 1

tcltest::test ptat-size-loop {the predicted loop at tt crosses within a factor of 1.5 of 5.6 MHz with at least 45 deg} -body {
    set loop [dict get [sized] loops tt]
    set ugf [dict get $loop ugf_hz]
    puts [format "ptat.test: loop at tt, %d crossing at %.3f MHz, %.2f deg, least %.2f deg, %.2f dB" [dict get $loop crossings] \
        [expr {$ugf / 1e6}] [dict get $loop pm_deg] [dict get $loop pm_min_deg] [dict get $loop loop_db]]
    list [expr {$ugf >= 5.6e6 / 1.5 && $ugf <= 5.6e6 * 1.5}] [expr {[dict get $loop pm_min_deg] >= 45}]
} -result {1 1}
