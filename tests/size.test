# Sizer rules, refusals and worst cases

lappend auto_path tcl
package require fujis

set spec [fujis::size::specification -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m]

tcltest::test size-targets {a margin of 0.2 gives the targets of the design rules} -body {
    set limits [fujis::size::limits $spec]
    list [lmap rule {ugf cc sigma_vos gain pm gm idd} {format %.4g [dict get $limits $rule target]}] [dict get $limits gm limit]
} -result {{1.2e+07 0.8 1.6 68 60 10 200} 6.0}

tcltest::test size-suffixes {the user's units are read} -body {
    set other [fujis::size::specification -cl 2.5p -gbw 12meg -itotal 0.15m -sigma_vos 1.5m]
    lmap key {cl gbw itotal sigma_vos} {format %.4g [dict get $other $key]}
} -result {2.5e-12 1.2e+07 0.00015 0.0015}

foreach {name options pattern} {
    unknown-option {-load 5p} {fujis::size: unknown option -load*}
    zero-load {-cl 0} {fujis::size: -cl must be positive, got "0"}
    negative-load {-cl -5p} {fujis::size: -cl must be positive, got "-5p"}
    bad-unit {-cl 5q} {parameter -cl is "5q", which is not a number}
    low-gain-margin {-gm 5.9} {fujis::size: -gm is 5.9 dB, but a gain margin under 6 dB is never accepted}
    nokit {-kit nokit} {unknown kit nokit: fujis supports sky130A}
    miller {-comp miller_rz} {fujis::size opamp: -comp miller_rz is not built yet*}
    vcm-outside {-vcm {0.4 1.9}} {fujis::size: -vcm level 1.9 V lies outside the supply}
    bad-yield {-yield {idd area}} {fujis::size: -yield names area*}
    bad-passes {-passes 0} {fujis::size: -passes is a count of 1 or more, got "0"}
} {
    tcltest::test size-refuse-$name "the sizer refuses $name" -body {
        fujis::size::specification {*}$options
    } -returnCodes error -match glob -result $pattern
}

tcltest::test size-gm-edge {a gain margin of exactly 6 dB is accepted} -body {
    dict get [fujis::size::specification -gm 6] gm
} -result 6.0

# Two cases with unequal figures, in both orders
set low {gain_db 66.0 ugf_hz 1.3e7 pm_min_deg 58.0 crossings 1 gm_db 7.0 cc 0.75 vos_abs_mv 0.3 idd_ua 60 region_mv 20 sigma_mv 1.5 n1_d1_abs_mv 4}
set high {gain_db 70.0 ugf_hz 1.1e7 pm_min_deg 62.0 crossings 1 gm_db 11.0 cc 0.85 vos_abs_mv 0.6 idd_ua 80 region_mv 40 sigma_mv 1.7 n1_d1_abs_mv 12}

tcltest::test size-worst-first {the worst case is picked when it comes first} -body {
    set judged [fujis::size::judge $spec [list a $low b $high]]
    lmap rule {gain ugf pm gm cc offset idd region sigma_vos balance} {dict get $judged $rule where}
} -result {a b a a b b b a b b}

tcltest::test size-worst-second {the worst case is picked when it comes second} -body {
    set judged [fujis::size::judge $spec [list b $high a $low]]
    lmap rule {gain ugf pm gm cc offset idd region sigma_vos balance} {dict get $judged $rule where}
} -result {a b a a b b b a b b}

tcltest::test size-target-edges {figures just inside and just past a target and a limit} -body {
    set inside [dict replace $low ugf_hz 1.2001e7 cc 0.7999 gain_db 65.01]
    set past [dict replace $low ugf_hz 1.1999e7 cc 0.8001 gain_db 64.99]
    set first [fujis::size::judge $spec [list a $inside]]
    set second [fujis::size::judge $spec [list a $past]]
    list [dict get $first ugf target_met] [dict get $second ugf target_met] \
        [dict get $first cc target_met] [dict get $second cc target_met] \
        [dict get $first gain limit_met] [dict get $second gain limit_met]
} -result {1 0 1 0 1 0}

tcltest::test size-missing-figure {a case set without a figure fails} -body {
    fujis::size::judge $spec [list a [dict remove $low sigma_mv]]
} -returnCodes error -result {no case holds the figure sigma_mv}
