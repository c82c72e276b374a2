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
    cascode {-comp cascode} {fujis::size opamp: -comp cascode is not built, expected indirect_series or miller_rz}
    vcm-outside {-vcm {0.4 1.9}} {fujis::size: -vcm level 1.9 V lies outside the supply}
    bad-yield {-yield {idd area}} {fujis::size: -yield names area*}
    bad-passes {-passes -1} {fujis::size: -passes is a count of 0 or more, got "-1"}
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

# Limits of the specification at its own corners, and a crossing that may miss them
set passing {gain_db 66.0 ugf_hz 1.1e7 pm_min_deg 56.0 crossings 1 gm_db 7.0 cc 0.9 vos_abs_mv 0.3 idd_ua 150 region_mv 20 sigma_mv 1.9 n1_d1_abs_mv 4}

tcltest::test size-reach-inside {figures just inside every limit at the specification's corners are accepted} -body {
    set judged [fujis::size::reach $spec [list {tt vcm=0.4} $passing {fs_hot vcm=0.4} [dict replace $passing gain_db 60.0]]]
    dict get $judged gain where
} -result {tt vcm=0.4}

foreach {rule figure value} {gain gain_db 64.99 ugf ugf_hz 9.99e6 pm pm_min_deg 54.99 cc cc 1.001 sigma_vos sigma_mv 2.001 idd idd_ua 200.1} {
    tcltest::test size-reach-past-$rule "$rule just past its limit at a corner of the specification is refused" -body {
        fujis::size::reach $spec [list {tt vcm=0.4} $passing {ss_cold vcm=0.7} [dict replace $passing $figure $value]]
    } -returnCodes error -match glob -result "fujis::size: the specification is out of reach: $rule reaches * at ss_cold vcm=0.7 against its limit *"
}

tcltest::test size-reach-no-corner {cases without a corner of the specification fail} -body {
    fujis::size::reach $spec [list {fs_hot vcm=0.4} $passing]
} -returnCodes error -result {fujis::size: no case lies at the specification's corners tt, ss_cold, ff_hot}

# Constructed tables: gm/ID = 25 - 20 VGS and ID/W = 0.1 nA/um exp(10 VGS) (2 um / L), with cdg of
# 1 fF/um at L = 2 um and 4 fF/um at L = 4 um; the top device's table, nfet_01v8_lvt at L = 0.5 um,
# peaks at gm/ID 24/0.85 = 28.235 so that the top runs at gm/ID 24
proc constructed_tables {dir {garble ""}} {
    set folder [file join $dir tt_27]
    file mkdir $folder
    foreach device {pfet_01v8_lvt pfet_01v8_lvt nfet_01v8_lvt} length {2 4 0.5} cdg {1e-15 4e-15 1e-15} peak {25 25 28.235294} {
        set lines [list "# constructed table for the sizer tests" "kit sky130A" "device $device" "corner tt" "temp 27" \
            "w 5" "l $length" "columns vds vgs id_w gm_id gm_gds ft vdsat cgg_w cdg_w"]
        foreach vds {0.3 0.7 1.2} {
            for {set step 0} {$step <= 100} {incr step} {
                set vgs [expr {$step / 100.0}]
                lappend lines [format "%g %g %.6e %.8g 100 1e8 0.1 5e-15 %g" $vds $vgs \
                    [expr {1e-10 * exp(10 * $vgs) * 2.0 / $length}] [expr {$peak - 20 * $vgs}] $cdg]
            }
        }
        if {$garble eq $length} {
            lset lines 20 "0.3 0.12 1.0e-9 ten 100 1e8 0.1 5e-15 $cdg"
        }
        set channel [open [file join $folder ${device}_l$length.tsv] w]
        fconfigure $channel -encoding utf-8
        puts $channel [join $lines \n]
        close $channel
    }
}

proc first_cut {first} {
    list [dict get $first cc_side] [format %.1f [expr {1e15 * [dict get $first cc]}]] \
        [format %.2f [expr {1e6 * [dict get $first gm1]}]] [dict get $first tail_units] \
        [format %.3f [expr {1e6 * [dict get $first pair_current]}]] [format %.2f [dict get $first pair_gm_id]] \
        [dict get $first pair_l] [format %.0f [dict get $first pair_area]] [format %.1f [expr {1e-6 * [dict get $first zero_hz]}]] \
        [dict get $first pair_units] [dict get $first pair_w] [format %.2f [dict get $first top_gm_id]]
}

tcltest::test size-initial-hand {the constructed tables give the hand-calculated first sizing} -body {
    set dir [tcltest::makeDirectory constructed]
    constructed_tables $dir
    lmap coefficient {4e-3 12e-3} {
        first_cut [fujis::size::initial $spec [list pfet_01v8_lvt $coefficient] -dir $dir -lengths {2 4}]
    }
    # Cc side: 2.231 s^2 + 1.4 s = 776 fF gives 18.3, so 18 um and 661.7 fF at the typical corner.
    # gm1 = 2 pi 12 MHz 661.7 fF = 49.89 uS. gmc = 1.7 tan(60) gm1 = 146.9 uS at the top's gm/ID of
    # 0.85 x 28.235 = 24, so the buffer takes 6.121 uA a side.
    # 4 mV um asks (4 / 1)^2 = 16 um2. At 6.121 uA, gm1 needs gm/ID 8.151, VGS 0.8425 V:
    # L = 2 um: ID/W = 0.1 nA/um exp(8.425) = 0.4560 uA/um, W = 13.42 um, zero gm1 / (2 pi 1 fF 13.42) = 591.6 MHz;
    # L = 4 um: W = 26.84 um (107 um2), zero gm1 / (2 pi 4 fF 26.84) = 73.95 MHz.
    # Both give gm1 at the same current and both zeros clear 5 x 12 MHz, so the longer, L = 4 um, wins.
    # 12 mV um asks 144 um2: at L = 4 um, W = 36 um gives gm/ID 8.737 and 53.48 uS at 6.121 uA, but its
    # zero 53.48 uS / (2 pi 4 fF 36 um) = 59.1 MHz misses 5 x 12 MHz; at L = 2 um, W = 72 um gives
    # gm/ID 11.51 and 70.45 uS (41% over gm1) with its zero at 70.45 uS / (2 pi 1 fF 72 um) = 155.7 MHz,
    # so L = 2 um, the one length whose zero clears 60 MHz, wins.
    # Tail: 2 x 6.121 / 3.07 = 3.99, so 4 units and 6.140 uA a side; at 26.84 um and L = 4 um that is
    # ID/W 0.2287 uA/um, VGS 0.8428 V, gm/ID 8.14; at 72 um and L = 2 um, 0.0853 uA/um, VGS 0.6748 V, gm/ID 11.50.
    # Units: 2 round(26.84 / 8) = 6 of 4.5 um; 2 round(72 / 8) = 18 of 4 um.
    # The lookup interpolates linearly between rows 10 mV apart, which gives 11.51 for the hand 11.50 and
    # 155.8 MHz for the hand 155.7 MHz; the other figures agree with the hand ones as rounded.
} -result {{18 661.7 49.89 4 6.140 8.14 4 107 74.0 6 4.5 24.00} {18 661.7 49.89 4 6.140 11.51 2 144 155.8 18 4.0 24.00}}

tcltest::test size-initial-current {where no width reaches gm1 at the buffer's current, the pair at its area takes more} -body {
    set dir [tcltest::makeDirectory current]
    constructed_tables $dir
    first_cut [fujis::size::initial $spec [list pfet_01v8_lvt 4e-3] -dir $dir -lengths {2 4} -buffer 0.2]
    # The buffer then takes 0.7201 uA, and even 200 um gives only 11.8 uS at L = 4 um. At its area of 16 um2,
    # L = 2 um and W = 8 um reach gm1 at 7.411 uA (VGS 0.9134 V, gm/ID 6.732), and L = 4 um and W = 4 um
    # cannot below VGS = 1 V, so L = 2 um: 2 x 7.411 / 3.07 = 4.83 gives 5 tail units, 7.675 uA a side
    # at ID/W 0.9594 uA/um, VGS 0.9169 V, gm/ID 6.66; zero gm1 / (2 pi 1 fF 8 um) = 992.5 MHz; 2 units of 4 um.
} -result {18 661.7 49.89 5 7.675 6.66 2 16 992.5 2 4.0 24.00}

tcltest::test size-initial-garbled {a garbled table stops the first sizing} -body {
    set dir [tcltest::makeDirectory garbled]
    constructed_tables $dir 4
    fujis::size::initial $spec {pfet_01v8_lvt 8e-3} -dir $dir -lengths {2 4}
} -returnCodes error -match glob -result {garbled table *pfet_01v8_lvt_l4.tsv, line 21: "ten" is not a finite number}

tcltest::test size-length-outside {the sizer refuses a length that the tables do not hold} -body {
    set dir [tcltest::makeDirectory outside]
    constructed_tables $dir
    fujis::size::width_for pfet_01v8_lvt 3 6e-6 50e-6 tt 0.7 $dir
} -returnCodes error -result {L 3 um is outside the tables of pfet_01v8_lvt at tt, which hold L = 2, 4 um}

tcltest::test size-committed-written {the committed sizing is what the sizer's writer gives for it, apart from its note of the values set by hand} -body {
    set path designs/opamp_ifc/sizing.tcl
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set committed [read $channel]
    close $channel

    # Drop the note, from its first line to the sizing
    set lines [split $committed \n]
    set first [lsearch -exact $lines "# Then set by hand for the phase margin of the unity-gain follower's own loop:"]
    set last [lsearch -exact $lines "set sizing \{"]
    if {$first < 0 || $last < $first} {
        error "$path holds no note of the values set by hand before its sizing"
    }
    set committed [join [lreplace $lines $first [expr {$last - 1}]] \n]
    set copy [file join [tcltest::makeDirectory written] opamp_ifc sizing.tcl]
    fujis::size::write $copy [netlist::read_sizing $path] "fujis::size opamp [fujis::size::command $path]"
    set channel [open $copy]
    fconfigure $channel -encoding utf-8
    set written [read $channel]
    close $channel
    expr {$written eq $committed}
} -result 1

# The series point of the model tests, as one evaluation at tt
set series {gm1 38.4u cgg 357f cgd 168f c_tail 134f r1 2.42Meg c1 118f gm_top 111.8u gmb_top 21.6u cgd_top 92.5f
    g_triode 78u c_inj 1f c_mirror_inj 506f gm_mirror 76.7u c_mirror 1004f gm2 366u cgd2 0 r2 320k cl 5.08p cc 848f}

tcltest::test size-predictions {the predictions give the hand zero, branch currents, input capacitance and output resistance} -body {
    set sizing [dict create devices {mtail {units 4} m1 {units 6} m6 {units 8} mpa {units 2}}]
    set evaluation [dict create model [fujis::model opamp -comp indirect_series $series] \
        params {cgg 357e-15 cgd 168e-15 r2 320e3} \
        values {op_mtail_id -3.07e-6 op_m1_id 1.0e-6 op_m6_id 6.5e-6 op_mpa_id -3.1e-6}]
    set final [dict create cases [list {tt vcm=0.4} {gain_db 70 sigma_mv 1.5}] details [dict create {tt vcm=0.4} $evaluation]]
    set entry [dict get [fujis::size::predictions $sizing $final] {tt vcm=0.4}]
    # fz = (111.8 + 21.6 + 78) uS / (2 pi 848 fF) = 39.68 MHz; cin = 357 + 168 fF; tail 4 x 3.07 uA
    list [format %.2f [expr {1e-6 * [dict get $entry fz_hz]}]] [format %.0f [expr {1e15 * [dict get $entry cin_f]}]] \
        [format %.0f [dict get $entry rout_ohm]] [format %.2f [dict get $entry tail_ua]] [format %.1f [dict get $entry side_ua]] \
        [format %.1f [dict get $entry stage_ua]] [format %.1f [dict get $entry reference_ua]] [dict get $entry gain_db] \
        [expr {[dict exists $entry fn_hz] || [dict exists $entry real_hz]}]
} -result {39.68 525 320000 12.28 6.0 52.0 6.2 70 1}

tcltest::test size-predictions-missing {an evaluation without a device current fails} -body {
    set sizing [dict create devices {mtail {units 4} m1 {units 6} m6 {units 8} mpa {units 2}}]
    set evaluation [dict create model [fujis::model opamp -comp indirect_series $series] \
        params {cgg 357e-15 cgd 168e-15 r2 320e3} values {op_mtail_id -3.07e-6 op_m1_id 1.0e-6 op_m6_id 6.5e-6}]
    set final [dict create cases [list {tt vcm=0.4} {gain_db 70}] details [dict create {tt vcm=0.4} $evaluation]]
    fujis::size::predictions $sizing $final
} -returnCodes error -result {key "op_mpa_id" not known in dictionary}

tcltest::test size-separate {study corners are set apart from the corners aimed at} -body {
    lassign [fujis::size::separate [list {tt vcm=0.4} $low {fs_hot vcm=0.4} $high {ss_cold vcm=0.7} $low] {fs_hot}] kept studied
    list [dict keys $kept] [dict keys $studied]
} -result {{{tt vcm=0.4} {ss_cold vcm=0.7}} {{fs_hot vcm=0.4}}}

tcltest::test size-study-misses {a study corner lists the limits it misses, judged on the figures it holds} -body {
    set corner [dict remove [dict replace $passing gain_db 61.2 ugf_hz 9.6e6] sigma_mv n1_d1_abs_mv]
    fujis::size::study_misses $spec [list {fs_hot vcm=0.4} $corner {fs_hot vcm=0.7} [dict remove $passing sigma_mv n1_d1_abs_mv]]
} -result {fs_hot {{gain 61.2 at fs_hot vcm=0.4 (limit 65)} {ugf 9.6e+06 at fs_hot vcm=0.4 (limit 1e+07)}}}

tcltest::test size-study-garbled {a study corner with a figure that is not a number fails} -body {
    fujis::size::study_misses $spec [list {fs_hot vcm=0.4} [dict replace $passing gain_db ten]]
} -returnCodes error -result {the figure gain_db at fs_hot vcm=0.4 is "ten", which is not a number}

tcltest::test size-worst-garbled {a figure that is not a number stops the judgement} -body {
    fujis::size::judge $spec [list a $low b [dict replace $high gain_db 7O.0]]
} -returnCodes error -result {the figure gain_db at b is "7O.0", which is not a number}

tcltest::test size-command-missing {a sizing file that names no fujis::size command fails} -body {
    fujis::size::command tests/cases/fujis/model_series.sp
} -returnCodes error -result {tests/cases/fujis/model_series.sp does not name the fujis::size command that wrote it}

tcltest::test size-sigma-miller {the Miller offset spread from the pair and the unsplit mirror, against a hand figure} -body {
    set sizing {devices {m2 {model pfet_01v8_lvt w 4 l 4 nf 1 units 4} m4 {model nfet_01v8_lvt w 20 l 8 nf 1 units 1}}}
    # Pair 8.333 mV um / 8 um = 1.0416 mV, mirror 5.372 mV um / 12.65 um x 60/50 = 0.5096 mV,
    # so sqrt(2 (1.0416^2 + 0.5096^2)) = 1.6399 mV
    format %.4f [fujis::size::sigma $sizing {gm1 50e-6 gm_mirror 60e-6} {pfet_01v8_lvt 8.333e-3 nfet_01v8_lvt 5.372e-3}]
} -result 1.6399

tcltest::test size-knobs-miller {the Miller knobs move the unsplit mirror, Cc and the length of Rz} -body {
    set knobs [fujis::size::knobs miller_rz {0.5 1 2 4 8}]
    set sizing [fujis::size::skeleton miller_rz]
    set sizing [fujis::size::knob_set $sizing [dict get $knobs rz_l] 8]
    set sizing [fujis::size::knob_set $sizing [dict get $knobs mirror_units] 3]
    list [dict exists $knobs top_units] [dict get $sizing resistors rz l] [dict get $sizing devices m3 units] \
        [dict get $sizing devices m4 units] [fujis::size::knob_get $sizing [dict get $knobs rz_l]]
} -result {0 8 3 3 8}

tcltest::test size-resistance {R0 + rho L of res_high_po_0p35 predicts a third length within 1% in a second run} -body {
    set kit [fujis::kit]
    lassign [fujis::size::resistance $kit res_high_po_0p35] r0 rho
    set deck [join [list "* res_high_po_0p35 at 6 um" ".lib [dict get $kit library] tt" \
        "xr a 0 0 sky130_fd_pr__res_high_po_0p35 l=6" "v a 0 1" .control op "let r = -1 / i(v)" {echo "r = $&r"} .endc .end] \n]
    set measured [dict get [fujis::spice::run $deck -name resistance_6 -corner tt -expect r -root [tcltest::makeDirectory runs]] values r]
    set predicted [expr {$r0 + 6 * $rho}]
    puts [format "size.test: res_high_po_0p35 at 6 um, %.1f Ohm predicted from R0 %.1f Ohm and %.1f Ohm/um, %.1f Ohm simulated" \
        $predicted $r0 $rho $measured]
    expr {abs($predicted / $measured - 1) < 0.01}
} -result 1
