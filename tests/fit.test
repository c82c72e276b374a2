# Pole and zero fit of AC responses

lappend auto_path tcl
package require fujis

set pi [expr {acos(-1)}]

# Compare within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# Build a response of the fitted form, 20 points a decade from 0.1 Hz to 100 GHz
proc synthetic {a0 f1 fz fn q} {
    set numerator [list $a0 [expr {$a0 / $fz}]]
    set denominator [fujis::model::pmul [list 1.0 [expr {1.0 / $f1}]] [list 1.0 [expr {1.0 / ($fn * $q)}] [expr {1.0 / ($fn * $fn)}]]]
    set points {}
    for {set index 0} {$index <= 240} {incr index} {
        set frequency [expr {10.0 ** (-1 + $index / 20.0)}]
        set value [fujis::model::cdiv [fujis::model::peval $numerator [list 0.0 $frequency]] \
            [fujis::model::peval $denominator [list 0.0 $frequency]]]
        lappend points [list $frequency {*}$value]
    }
    return $points
}

# Print and compare fitted figures with true ones
proc compare {label fit truth tolerance} {
    set result {}
    foreach {name value} $truth {
        puts [format "%-22s %-8s true %-12.5g fitted %-12.5g" $label $name $value [dict get $fit $name]]
        lappend result $name [near [dict get $fit $name] $value $tolerance]
    }
    puts [format "%-22s residual %.3g over %d points" $label [dict get $fit residual] [dict get $fit points]]
    return $result
}

tcltest::test fit-synthetic {a response with a left half-plane zero and a pair is recovered within 1%} -body {
    set truth {f1_hz 1e3 fz_hz 40e6 fn_hz 30e6 q 1.3}
    set fit [fujis::fit::response [synthetic 2000 {*}[dict values $truth]]]
    list [compare synthetic $fit $truth 0.01] [dict get $fit kind] [near [dict get $fit a0] 2000 0.01]
} -result {{f1_hz 1 fz_hz 1 fn_hz 1 q 1} complex 1}

tcltest::test fit-synthetic-right {an inverting response with a right half-plane zero is recovered within 1%} -body {
    set truth {f1_hz 200 fz_hz -25e6 fn_hz 60e6 q 0.8}
    set fit [fujis::fit::response [synthetic -5000 {*}[dict values $truth]]]
    list [compare "right half-plane zero" $fit $truth 0.01] [near [dict get $fit a0] -5000 0.01]
} -result {{f1_hz 1 fz_hz 1 fn_hz 1 q 1} 1}

tcltest::test fit-real-poles {a pair of real poles at 10 and 90 MHz, Q 0.3, is recovered within 1%} -body {
    # fn = sqrt(10 90) = 30 MHz and Q = 30 / (10 + 90) = 0.3
    set truth {f1_hz 1e3 fz_hz 40e6 fn_hz 30e6 q 0.3}
    set fit [fujis::fit::response [synthetic 2000 {*}[dict values $truth]]]
    lassign [dict get $fit real_hz] low high
    puts [format "real poles             true 1e+07 and 9e+07  fitted %.5g and %.5g" $low $high]
    list [compare "real poles" $fit $truth 0.01] [dict get $fit kind] [near $low 10e6 0.01] [near $high 90e6 0.01]
} -result {{f1_hz 1 fz_hz 1 fn_hz 1 q 1} real 1 1}

tcltest::test fit-series {the fit of the series model deck in ngspice agrees with the exact roots within 2%} -body {
    # A parameter set near opamp_ifc at tt, as in model.test
    set series {gm1 38.4u cgg 357f cgd 168f c_tail 134f r1 2.42Meg c1 118f gm_top 111.8u gmb_top 21.6u cgd_top 92.5f
        g_triode 78u c_inj 1f c_mirror_inj 506f gm_mirror 76.7u c_mirror 1004f gm2 366u cgd2 0 r2 320k cl 5.08p cc 848f}
    set roots [dict get [fujis::model opamp -comp indirect_series $series] roots]

    # Run the deck and fit up to 50 MHz, which holds the pair
    set channel [open tests/cases/fit/model_series.sp]
    fconfigure $channel -encoding utf-8
    set deck [read $channel]
    close $channel
    set run [fujis::spice::run $deck -name fit_series -root [tcltest::makeDirectory runs] -corner none]
    set points [fujis::fit::read [file join [dict get $run folder] response.data]]
    puts "series deck: [llength $points] points from ngspice"
    set fit [fujis::fit::response $points -high 50e6]
    puts [format "%-22s %-8s fitted %-12.5g" series fz_hz [dict get $fit fz_hz]]
    compare series $fit [list f1_hz [dict get $roots dominant_hz] fn_hz [dict get $roots fn_hz] q [dict get $roots q]] 0.02
} -result {f1_hz 1 fn_hz 1 q 1}

tcltest::test fit-read-named {the names that wr_vecnames adds are skipped} -body {
    set points [fujis::fit::read tests/cases/fit/named.data]
    list [llength $points] [lindex $points 0]
} -result {3 {1000.0 0.999960523 -0.00628293727}}

tcltest::test fit-read-missing {a missing file is named} -body {
    fujis::fit::read tests/cases/fit/missing.data
} -returnCodes error -result {fujis::fit::read: there is no readable file tests/cases/fit/missing.data}

tcltest::test fit-read-garbled {a garbled line is named with its number} -body {
    fujis::fit::read tests/cases/fit/garbled.data
} -returnCodes error -result {fujis::fit::read: tests/cases/fit/garbled.data line 3 holds 2 columns where frequency, real and imaginary parts were expected: "1.00000000e+04  9.96067682e-01"}

tcltest::test fit-read-nan {a value that is not a number is named with its line} -body {
    fujis::fit::read tests/cases/fit/nan.data
} -returnCodes error -result {fujis::fit::read: tests/cases/fit/nan.data line 2 holds "nan", which is not a finite number}

tcltest::test fit-read-empty {an empty file is refused} -body {
    fujis::fit::read tests/cases/fit/empty.data
} -returnCodes error -result {fujis::fit::read: tests/cases/fit/empty.data holds no points}

tcltest::test fit-read-falling {a frequency that does not rise is refused} -body {
    fujis::fit::read tests/cases/fit/falling.data
} -returnCodes error -result {fujis::fit::read: tests/cases/fit/falling.data line 3 has the frequency 3.16227766e+03, which does not rise above 3.16227766e+03}

tcltest::test fit-noise {pure noise can't be fitted} -body {
    expr {srand(7)}
    set points {}
    for {set index 0} {$index <= 240} {incr index} {
        lappend points [list [expr {10.0 ** (-1 + $index / 20.0)}] [expr {rand() - 0.5}] [expr {rand() - 0.5}]]
    }
    fujis::fit::response $points
} -returnCodes error -match regexp -result {^fujis::fit::response: (the fit's rms relative error is .* above the limit of 0.05|the fitted denominator has a root in the right half plane)}

tcltest::test fit-right-pole {a dominant pole in the right half plane is refused} -body {
    fujis::fit::response [synthetic 2000 -1e3 40e6 30e6 1.3]
} -returnCodes error -result {fujis::fit::response: the fitted denominator has a root in the right half plane at 1000+0j Hz, so the response is not that of a stable amplifier}

tcltest::test fit-right-pair {a pair in the right half plane is refused} -body {
    fujis::fit::response [synthetic 2000 1e3 40e6 30e6 -1.3]
} -returnCodes error -match glob -result {fujis::fit::response: the fitted denominator has a root in the right half plane at 1.154e+07*}

tcltest::test fit-few-points {fewer points than unknowns are refused} -body {
    fujis::fit::response [lrange [synthetic 2000 1e3 40e6 30e6 1.3] 0 3]
} -returnCodes error -result {fujis::fit::response: 4 points lie in the band, fewer than the 5 unknowns of the fit}

tcltest::test fit-not-finite {a value that is not finite is refused} -body {
    set points [synthetic 2000 1e3 40e6 30e6 1.3]
    lset points 10 1 Inf
    fujis::fit::response $points
} -returnCodes error -match glob -result {fujis::fit::response: the point "0.31622776601683794 Inf *" holds "Inf", which is not a finite number}

tcltest::test fit-passes {an iteration that has not converged within its count of passes is refused} -setup {
    set saved $fujis::fit::passes
    set fujis::fit::passes 1
} -body {
    fujis::fit::response [synthetic 2000 1e3 40e6 30e6 1.3]
} -cleanup {
    set fujis::fit::passes $saved
} -returnCodes error -result {fujis::fit::response: the pole and zero iteration did not converge within 1 passes}
