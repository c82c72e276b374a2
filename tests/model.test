# Small-signal model at constructed points

lappend auto_path tcl
package require fujis

set pi [expr {acos(-1)}]

# Compare within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# The point of the design notes: gm1 50 uS, gmc 133 uS, gm2 1.5 mS, R1 2 MOhm,
# R2 25 kOhm, C1 0.3 pF, Cc 0.5 pF and CL 5 pF
set notes {gm1 50u gmc 133u gm2 1.5m r1 2Meg r2 25k c1 0.3p cc 0.5p cl 5p c_inj 1e-19}

# The exchange point: R1 = Rc = 10 kOhm, Cc 0.5 pF, C1 0.2 pF, CL 5 pF
set exchange {gm1 50u gmc 100u gm2 1.5m r1 10k r2 25k c1 0.2p cc 0.5p cl 5p c_inj 1e-19}

# A point near opamp_ifc at tt
set series {gm1 38.4u cgg 357f cgd 168f c_tail 134f r1 2.42Meg c1 118f gm_top 111.8u gmb_top 21.6u cgd_top 92.5f
    g_triode 78u c_inj 1f c_mirror_inj 506f gm_mirror 76.7u c_mirror 1004f gm2 366u cgd2 0 r2 320k cl 5.08p cc 848f}

tcltest::test model-fz {equation 4 at the notes' point} -body {
    # fz = gmc / (2 pi Cc) = 133e-6 / (2 pi 0.5e-12) = 42.34 MHz
    set hand [expr {133e-6 / (2 * $pi * 0.5e-12)}]
    set model [dict get [fujis::model opamp -comp paper $notes] fz_hz]
    list [format %.4g $hand] [near $model $hand 1e-9]
} -result {4.234e+07 1}

tcltest::test model-f1 {equation 5 at the notes' point} -body {
    # f1 = 1 / (2 pi gm2 R1 R2 Cc) = 4244 Hz
    set hand [expr {1.0 / (2 * $pi * 1.5e-3 * 2e6 * 25e3 * 0.5e-12)}]
    set model [dict get [fujis::model opamp -comp paper $notes] f1_hz]
    list [format %.4g $hand] [near $model $hand 1e-9]
} -result {4244 1}

tcltest::test model-f2 {equation 6, full and approximate, at the notes' point} -body {
    # f2 = gm2 R1 Cc / (2 pi CL (Rc Cc + R1 C1)) = 79.08 MHz, approximately gm2 Cc / (2 pi CL C1) = 79.58 MHz
    set rc [expr {1.0 / 133e-6}]
    set full [expr {1.5e-3 * 2e6 * 0.5e-12 / (2 * $pi * 5e-12 * ($rc * 0.5e-12 + 2e6 * 0.3e-12))}]
    set approx [expr {1.5e-3 * 0.5e-12 / (2 * $pi * 5e-12 * 0.3e-12)}]
    set model [fujis::model opamp -comp paper $notes]
    list [format %.4g $full] [format %.4g $approx] [near [dict get $model f2_hz] $full 1e-9] \
        [near [dict get $model f2_approx_hz] $approx 1e-9]
} -result {7.908e+07 7.958e+07 1 1}

tcltest::test model-f3 {equation 7 at the notes' point} -body {
    # f3 = (Rc Cc + R1 C1) / (2 pi R1 C1 Rc Cc) = 42.60 MHz
    set rc [expr {1.0 / 133e-6}]
    set hand [expr {($rc * 0.5e-12 + 2e6 * 0.3e-12) / (2 * $pi * 2e6 * 0.3e-12 * $rc * 0.5e-12)}]
    set model [dict get [fujis::model opamp -comp paper $notes] f3_hz]
    list [format %.4g $hand] [near $model $hand 1e-9]
} -result {4.26e+07 1}

tcltest::test model-fun {equation 8 at the notes' point} -body {
    # fun = gm1 / (2 pi Cc) = 15.92 MHz
    set hand [expr {50e-6 / (2 * $pi * 0.5e-12)}]
    list [format %.4g $hand] [near [dict get [fujis::model opamp -comp paper $notes] fun_hz] $hand 1e-9]
} -result {1.592e+07 1}

tcltest::test model-f2-apart {at the exchange point the full f2 is under half the approximation} -body {
    # full 7.5e-12 / (2 pi 5e-12 7e-9) = 34.10 MHz, approximate 7.5e-16 / (2 pi 1e-24) = 119.4 MHz
    set model [fujis::model opamp -comp paper $exchange]
    list [format %.4g [dict get $model f2_hz]] [format %.4g [dict get $model f2_approx_hz]] \
        [expr {[dict get $model f2_approx_hz] / [dict get $model f2_hz] > 2}]
} -result {3.41e+07 1.194e+08 1}

tcltest::test model-exchange {at the exchange point, exchanging CL and C1 moves the full f2 by 3.18 times} -body {
    # swapped: 7.5e-12 / (2 pi 0.2e-12 (5e-9 + 5e-8)) = 108.5 MHz, 3.18 times 34.10 MHz
    set swapped [dict replace $exchange c1 5p cl 0.2p]
    set ratio [expr {[dict get [fujis::model opamp -comp paper $swapped] f2_hz] / [dict get [fujis::model opamp -comp paper $exchange] f2_hz]}]
    format %.3f $ratio
} -result 3.182

tcltest::test model-notes-pair {the notes' point has a pair at 58.6 MHz with Q 1.22 where equations 6 and 7 give real poles} -body {
    set roots [dict get [fujis::model opamp -comp paper $notes] roots]
    list [dict get $roots kind] [format %.1f [expr {[dict get $roots fn_hz] / 1e6}]] [format %.2f [dict get $roots q]]
} -result {complex 58.6 1.22}

tcltest::test model-sign-printed {equation 1 with its printed sign gives a pole in the right half plane} -body {
    set values [fujis::model::read paper $notes]
    lassign [fujis::model::circuit paper $values -1] nodes elements sources
    lassign [fujis::model::transfer $nodes $elements $sources out] numerator denominator
    set right 0
    foreach pole [fujis::model::roots $denominator] {
        if {[lindex $pole 0] > 0} {
            incr right
        }
    }
    list [expr {$right > 0}] [dict get [fujis::model opamp -comp paper $notes] unstable]
} -result {1 0}

tcltest::test model-pair-by-hand {a denominator built from fn 50 MHz and Q 1.5 gives them back} -body {
    # (s + a)(s^2 + w s / Q + w^2) with a = 2 pi 1 kHz
    set a [expr {2 * $pi * 1e3}]
    set w [expr {2 * $pi * 50e6}]
    set poly [fujis::model::pmul [list $a 1.0] [list [expr {$w * $w}] [expr {$w / 1.5}] 1.0]]
    set roots [fujis::model::pair [fujis::model::roots $poly]]
    list [dict get $roots kind] [format %.4f [expr {[dict get $roots fn_hz] / 1e6}]] [format %.4f [dict get $roots q]] \
        [format %.2f [dict get $roots dominant_hz]]
} -result {complex 50.0000 1.5000 1000.00}

tcltest::test model-real-by-hand {a denominator of three real poles gives the two upper ones} -body {
    set poly [fujis::model::pmul [list [expr {2 * $pi * 1e3}] 1.0] \
        [fujis::model::pmul [list [expr {2 * $pi * 20e6}] 1.0] [list [expr {2 * $pi * 90e6}] 1.0]]]
    set roots [fujis::model::pair [fujis::model::roots $poly]]
    list [dict get $roots kind] [lmap f [dict get $roots real_hz] {format %.4g $f}]
} -result {real {2e+07 9e+07}}

tcltest::test model-against-ngspice-paper {the Fig. 4 deck in ngspice agrees with the exact roots within 2%} -body {
    set channel [open tests/cases/fujis/model_paper.sp]
    fconfigure $channel -encoding utf-8
    set deck [read $channel]
    close $channel
    set run [fujis::spice::run $deck -name model_paper -root [tcltest::makeDirectory runs] -corner none \
        -expect {gain_db dominant_hz ugf_hz pm_deg}]
    set simulated [dict get $run values]
    set model [fujis::model opamp -comp paper [dict replace $notes c_inj 0.2p]]
    set figures [dict get $model figures]
    set result {}
    foreach {name predicted} [list dominant_hz [dict get $model roots dominant_hz] ugf_hz [dict get $figures ugf_hz] \
            pm_deg [dict get $figures pm_deg]] {
        puts [format "Fig. 4 model %-12s exact roots %-12.5g ngspice %-12.5g" $name $predicted [dict get $simulated $name]]
        lappend result $name [near $predicted [dict get $simulated $name] 0.02]
    }
    set result
} -result {dominant_hz 1 ugf_hz 1 pm_deg 1}

tcltest::test model-against-ngspice-series {the series model deck agrees with the exact roots within 2%, gain margin included} -body {
    set channel [open tests/cases/fujis/model_series.sp]
    fconfigure $channel -encoding utf-8
    set deck [read $channel]
    close $channel
    set run [fujis::spice::run $deck -name model_series -root [tcltest::makeDirectory runs] -corner none \
        -expect {gain_db dominant_hz ugf_hz pm_deg gm_db}]
    set simulated [dict get $run values]
    set model [fujis::model opamp -comp indirect_series $series]
    set figures [dict get $model figures]
    set result {}
    foreach {name predicted} [list dominant_hz [dict get $model roots dominant_hz] ugf_hz [dict get $figures ugf_hz] \
            pm_deg [dict get $figures pm_deg] gm_db [dict get $figures gm_db]] {
        puts [format "series model %-12s exact roots %-12.5g ngspice %-12.5g" $name $predicted [dict get $simulated $name]]
        lappend result $name [near $predicted [dict get $simulated $name] 0.02]
    }
    set result
} -result {dominant_hz 1 ugf_hz 1 pm_deg 1 gm_db 1}

tcltest::test model-miller-forms {the Miller closed forms at one point} -body {
    # fz = 1 / (2 pi Cc (1/gm2 - Rz)) with Rz = 5 kOhm, gm2 = 400 uS: 1 / (2 pi 1e-12 (-2500)) = -63.66 MHz, a left half-plane zero
    set model [fujis::model opamp -comp miller_rz {gm1 40u cgg 0.3p cgd 0.1p c_tail 0.1p r1 1Meg c1 0.2p gm_mirror 90u
        cgd_top 0.05p c_mirror 0.3p gm2 400u cgd2 0 r2 150k cl 5p cc 1p rz 5k c_z 0}]
    # f2 = gm2 Cc / (2 pi (C1 CL + Cc (C1 + CL))) = 4e-16 / (2 pi 6.2e-24) = 10.27 MHz
    list [format %.4g [dict get $model fz_hz]] [format %.4g [dict get $model f2_hz]] [format %.4g [dict get $model fun_hz]] \
        [format %.4g [dict get $model f3_hz]]
} -result {-6.366e+07 1.027e+07 6.366e+06 1.592e+08}

tcltest::test model-suffixes {SPICE suffixes are read} -body {
    lmap value {5p 10Meg 10MEG 1.5m 2k 3u 4n 7f 1g 2t 0.5 1e-12 5pF 100kohm} {format %.4g [fujis::model::number x $value]}
} -result {5e-12 1e+07 1e+07 0.0015 2000 3e-06 4e-09 7e-15 1e+09 2e+12 0.5 1e-12 5e-12 1e+05}

tcltest::test model-missing {a missing parameter is named} -body {
    fujis::model opamp -comp indirect_series [dict remove $series g_triode]
} -returnCodes error -result {parameter g_triode is missing for -comp indirect_series}

tcltest::test model-zero-cap {a zero capacitance is named} -body {
    fujis::model opamp -comp indirect_series [dict replace $series c1 0]
} -returnCodes error -result {parameter c1 is 0.0 F, but a capacitance must be positive}

tcltest::test model-negative-cap {a negative capacitance is named} -body {
    fujis::model opamp -comp indirect_series [dict replace $series cl -5p]
} -returnCodes error -result {parameter cl is -5e-12 F, but a capacitance must be positive}

tcltest::test model-not-number {a value that is not a number is named} -body {
    fujis::model opamp -comp indirect_series [dict replace $series gm2 fast]
} -returnCodes error -result {parameter gm2 is "fast", which is not a number}

tcltest::test model-unknown-parameter {a parameter the compensation does not use is refused} -body {
    fujis::model opamp -comp miller_rz [dict replace $series rz 5k c_z 0]
} -returnCodes error -match glob -result {parameter * is not used by -comp miller_rz}

tcltest::test model-unknown-comp {an unknown compensation is refused} -body {
    fujis::model opamp -comp cascode $series
} -returnCodes error -result {unknown compensation cascode, expected one of indirect_series, miller_rz, paper}

# Worst picks in both orders
tcltest::test model-smallest-margin {the smallest margin is found in either order} -body {
    list [fujis::model::smallest {85.0 40.0 62.0}] [fujis::model::smallest {40.0 85.0 62.0}] [fujis::model::smallest {62.0 85.0 40.0}]
} -result {40.0 40.0 40.0}

tcltest::test model-first-flip {the gain margin is read at the first -180 degree crossing above the unity-gain frequency, in either order} -body {
    # each crossing is {frequency gain_db phase}
    set early {3e5 40.0 -180}
    set first {3e7 -12.0 -180}
    set second {9e7 -4.0 -180}
    list [lindex [fujis::model::first_flip [list $early $first $second] 1e7] 1] \
        [lindex [fujis::model::first_flip [list $second $first $early] 1e7] 1] \
        [fujis::model::first_flip [list $early] 1e7]
} -result {-12.0 -12.0 {}}

tcltest::test model-three-crossings {a loop peaked back above 0 dB crosses three times and is judged on the worst} -body {
    # 5e3 / (1 + s/p1) times a pair at 20 MHz with Q 5: falls through 0 dB near 7 MHz,
    # rises above it before the peak, falls again after it
    set p1 [expr {2 * $pi * 1e3}]
    set w [expr {2 * $pi * 20e6}]
    set denominator [fujis::model::pmul [list 1.0 [expr {1.0 / $p1}]] [list 1.0 [expr {1.0 / (5 * $w)}] [expr {1.0 / ($w * $w)}]]]
    set figures [fujis::model::figures {5e3} $denominator {5e3} [fujis::model::padd $denominator {5e3}]]
    list [dict get $figures crossings] [expr {[dict get $figures pm_min_deg] < [dict get $figures pm_deg] || [dict get $figures pm_min_deg] == [dict get $figures pm_deg]}] \
        [expr {[dict get $figures pm_min_deg] < 0}]
} -result {3 1 1}

# Smallsignal figures of a Miller block with known parameters, in uS and fF
proc miller_figures {} {
    set figures {}
    foreach drive {n1 z d1 out tail inp} {
        foreach sense {n1 z d1 out tail} {
            dict set figures g_${drive}_$sense 0.0
            dict set figures c_${drive}_$sense 0.0
        }
    }
    # Rz 8 kOhm, R1 2 MOhm, Cc 700 fF, c_z 20 fF, C1 100 fF, CL 5 pF, R2 80 kOhm
    return [dict merge $figures {g_n1_z -125.0 g_n1_n1 125.5 c_out_z -700.0 c_z_z 720.0 g_inp_n1 50.0 c_inp_tail -300.0
        c_inp_n1 -20.0 c_tail_tail 700.0 c_n1_n1 130.0 c_out_n1 -30.0 g_d1_d1 60.0 c_d1_n1 -10.0 c_d1_d1 400.0
        g_n1_out 900.0 g_out_out 12.5 c_out_out 5700.0}]
}

tcltest::test model-fill-miller {the Miller smallsignal figures map onto Rz, R1, Cc, c_z, C1 and CL} -body {
    set params [dict get [fujis::model::fill_miller [miller_figures]] params]
    lmap {name scale} {rz 1e-3 r1 1e-6 cc 1e15 c_z 1e15 c1 1e15 cl 1e12 r2 1e-3 gm2 1e6} {
        format %.4g [expr {[dict get $params $name] * $scale}]
    }
} -result {8 2 700 20 100 5 80 900}

tcltest::test model-fill-miller-missing {a Miller figures set without one figure fails naming it} -body {
    fujis::model::fill_miller [dict remove [miller_figures] c_out_z]
} -returnCodes error -result {the smallsignal figures hold no c_out_z}

tcltest::test model-fill-miller-no-rz {a Miller figures set without a path from n1 to z fails} -body {
    fujis::model::fill_miller [dict replace [miller_figures] g_n1_z 0.0]
} -returnCodes error -result {the smallsignal figures give no conductance from n1 to z, so Rz is absent}
