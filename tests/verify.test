# Predictions against ngspice

lappend auto_path tcl
package require fujis

# Compare within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

# Run a controlled-source deck with its parameters replaced, and read its response
proc deck_points {path name {replace {}}} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set deck [string map $replace [read $channel]]
    close $channel
    set run [fujis::spice::run $deck -name $name -root [tcltest::makeDirectory runs] -corner none]
    return [fujis::fit::read [file join [dict get $run folder] response.data]]
}

# Print a fit beside the exact roots, and compare them
proc against_roots {label fit roots tolerance} {
    set truth [list f1_hz [dict get $roots dominant_hz]]
    if {[dict get $roots kind] eq "complex"} {
        lappend truth fn_hz [dict get $roots fn_hz] q [dict get $roots q]
    }
    set result {}
    foreach {name value} $truth {
        puts [format "%-22s %-8s exact %-12.5g fitted %-12.5g" $label $name $value [dict get $fit $name]]
        lappend result $name [near [dict get $fit $name] $value $tolerance]
    }
    return $result
}

# One entry for the judge
proc entry {name predicted simulated} {
    list "tt vcm=0.4" $name $predicted $simulated
}

# Verdicts of judged entries
proc verdicts {judged} {
    lmap row [dict get $judged rows] {dict get $row verdict}
}

set paper {gm1 50u gmc 133u gm2 1.5m r1 2Meg r2 25k c1 0.3p cc 0.5p cl 5p c_inj 0.2p}

tcltest::test verify-fit-paper {the fit of the Fig. 4 deck in ngspice recovers its exact pole pair within 2%} -body {
    set points [deck_points tests/cases/verify/model_paper.sp verify_paper]
    set fit [fujis::fit::response $points]
    set roots [dict get [fujis::model opamp -comp paper $paper] roots]
    list [dict get $roots kind] [against_roots "Fig. 4 deck" $fit $roots 0.02]
} -result {complex {f1_hz 1 fn_hz 1 q 1}}

tcltest::test verify-fit-paper-real {with gmc 500 uS and CL 20 pF the same deck's two real poles are recovered within 2%} -body {
    set points [deck_points tests/cases/verify/model_paper.sp verify_paper_real {gmc=133u gmc=500u cl=5p cl=20p}]
    set fit [fujis::fit::response $points]
    set roots [dict get [fujis::model opamp -comp paper [dict replace $paper gmc 500u cl 20p]] roots]
    lassign [dict get $roots real_hz] low high
    lassign [dict get $fit real_hz] fitted_low fitted_high
    puts [format "Fig. 4 deck, real pair  exact %.5g and %.5g  fitted %.5g and %.5g" $low $high $fitted_low $fitted_high]
    list [dict get $roots kind] [dict get $fit kind] [against_roots "Fig. 4 deck, real" $fit $roots 0.02] \
        [near $fitted_low $low 0.02] [near $fitted_high $high 0.02]
} -result {real real {f1_hz 1} 1 1}

tcltest::test verify-fit-series-band {the series deck and the exact model, fitted in the band that verify uses, agree within 2%} -body {
    set series {gm1 38.4u cgg 357f cgd 168f c_tail 134f r1 2.42Meg c1 118f gm_top 111.8u gmb_top 21.6u cgd_top 92.5f
        g_triode 78u c_inj 1f c_mirror_inj 506f gm_mirror 76.7u c_mirror 1004f gm2 366u cgd2 0 r2 320k cl 5.08p cc 848f}
    set model [fujis::model opamp -comp indirect_series $series]
    set points [deck_points tests/cases/fit/model_series.sp verify_series]
    set high [expr {$fujis::verify::band * [dict get $model figures ugf_hz]}]
    set fit [fujis::fit::response $points -high $high]
    set model_fit [fujis::fit::response [fujis::verify::model_points $model $points] -high $high]
    set result {}
    foreach name {f1_hz fn_hz q} {
        puts [format "series deck, band %.3g Hz  %-6s model %-12.5g deck %-12.5g" $high $name [dict get $model_fit $name] [dict get $fit $name]]
        lappend result $name [near [dict get $fit $name] [dict get $model_fit $name] 0.02]
    }
    set result
} -result {f1_hz 1 fn_hz 1 q 1}

tcltest::test verify-judge-edges {ratios just inside and just past 1.5, in both directions} -body {
    verdicts [fujis::verify::judge [list [entry a 1.0 1.49] [entry b 1.0 1.51] [entry c 1.49 1.0] [entry d 1.51 1.0]]]
} -result {pass FAIL pass FAIL}

tcltest::test verify-judge-worst-first {the worst of two unequal ratios is reported when it comes first} -body {
    dict get [fujis::verify::judge [list [entry fn_hz 1.0 0.6] [entry q 1.0 1.3]]] worst name
} -result fn_hz

tcltest::test verify-judge-worst-last {the worst of two unequal ratios is reported when it comes last} -body {
    dict get [fujis::verify::judge [list [entry q 1.0 1.3] [entry fn_hz 1.0 0.6]]] worst name
} -result fn_hz

tcltest::test verify-judge-sign {a simulated value of the other sign is as far off as it can be} -body {
    set judged [fujis::verify::judge [list [entry fz_hz 5e7 -5e7] [entry gm_db 7 20]]]
    list [verdicts $judged] [dict get $judged worst name]
} -result {{FAIL FAIL} fz_hz}

tcltest::test verify-judge-garbled {a value that is not a number fails naming it} -body {
    fujis::verify::judge [list [entry pm_deg 60 fast]]
} -returnCodes error -result {the pm_deg at tt vcm=0.4 is "fast", which is not a finite number}

tcltest::test verify-regions-edges {VDS just under and just over VDSAT, and the saturation headroom just met and just missed} -body {
    set wanted {m4b triode m6 saturation}
    set rows [fujis::verify::regions $wanted [list \
        {tt m4b x1 0.079 0.080} {tt m4b x2 0.081 0.080} {tt m6 x3 0.131 0.080} {tt m6 x4 0.129 0.080}]]
    lmap row $rows {list [dict get $row region] [dict get $row verdict]}
} -result {{triode pass} {saturation FAIL} {saturation pass} {saturation FAIL}}

tcltest::test verify-regions-garbled {an operating point that is not a number fails} -body {
    fujis::verify::regions {m4b triode} {{tt m4b x1 nan 0.08}}
} -returnCodes error -result {the operating point of m4b (x1) at tt holds "nan", which is not a number}

tcltest::test verify-verdict-region {a device out of its region fails, named with its corner and region} -body {
    set judged [fujis::verify::judge [list [entry cc_f 1e-12 1.1e-12]]]
    set regions [fujis::verify::regions {m4b triode} {{{tt vcm=0.4} m4b xm4b_1 0.143 0.080}}]
    fujis::verify::verdict opamp_ifc schematic $judged $regions
} -returnCodes error -result {fujis::verify: opamp_ifc (schematic) fails 0 of 1 comparisons and 1 of 1 regions: m4b (xm4b_1) at tt vcm=0.4 is in saturation with VDS 143.0 mV and VDSAT 80.0 mV, but must be in triode}

tcltest::test verify-verdict-worst-region {of two devices out of their regions the one of least margin is named, in both orders} -body {
    set judged [fujis::verify::judge [list [entry cc_f 1e-12 1.1e-12]]]
    set far {{tt vcm=0.4} m4b xm4b_1 0.143 0.080}
    set near {{tt vcm=0.4} m6 xm6_1 0.120 0.080}
    set result {}
    foreach readings [list [list $far $near] [list $near $far]] {
        catch {fujis::verify::verdict opamp_ifc schematic $judged [fujis::verify::regions {m4b triode m6 saturation} $readings]} message
        regexp {regions: (.*)$} $message -> cause
        lappend result $cause
    }
    set result
} -result {{m4b (xm4b_1) at tt vcm=0.4 is in saturation with VDS 143.0 mV and VDSAT 80.0 mV, but must be in triode} {m4b (xm4b_1) at tt vcm=0.4 is in saturation with VDS 143.0 mV and VDSAT 80.0 mV, but must be in triode}}

# Read the committed netlist of the block
proc schematic {} {
    set channel [open designs/opamp_ifc/opamp_ifc.spice]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Find the lines of the transistors on a gate whose drain and source are two nets, in either order
proc lines_on {lines gate ends} {
    set found {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string match -nocase x* [lindex $fields 0]] && [string match -nocase *fet* [lindex $fields 5]]
                && [lindex $fields 2] eq $gate && [lsort [list [lindex $fields 1] [lindex $fields 3]]] eq [lsort $ends]} {
            lappend found $index
        }
    }
    if {![llength $found]} {
        error "the netlist has no transistor on $gate between [join $ends { and }]"
    }
    return $found
}

# Rewrite the fields of the first such line
proc rewrite_first {text gate ends command} {
    set lines [split $text \n]
    set index [lindex [lines_on $lines $gate $ends] 0]
    lset lines $index [join [{*}$command [regexp -all -inline {\S+} [lindex $lines $index]]]]
    return [join $lines \n]
}

# Swap drain and source of every such line
proc swap_ends {text gate ends} {
    set lines [split $text \n]
    foreach index [lines_on $lines $gate $ends] {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        lset lines $index [join [lreplace $fields 1 3 [lindex $fields 3] [lindex $fields 2] [lindex $fields 1]]]
    }
    return [join $lines \n]
}

# Renumber the first m6 transistor, swap its drain and source as Magic writes them, add two dummies, and match
proc match_renumbered {text} {
    set text [rewrite_first $text n1 {out vss} {apply {fields {lreplace $fields 0 3 X17 [lindex $fields 3] [lindex $fields 2] [lindex $fields 1]}}}]
    set text [string map {".ends" "X90 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=3.5 l=4\nX91 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1\n.ends"} $text]
    set matched [fujis::verify::match [netlist::topology opamp_ifc] [netlist::read_sizing designs/opamp_ifc/sizing.tcl] \
        [fujis::verify::parse $text opamp_ifc]]
    list [lindex [dict get $matched instances m6] 0] [llength [dict get $matched instances m6]] [dict get $matched dummies]
}

# Move the gate of the first m6 transistor onto inj, and match
proc match_stranger {text} {
    set text [rewrite_first $text n1 {out vss} {apply {fields {lreplace $fields 2 2 inj}}}]
    fujis::verify::match [netlist::topology opamp_ifc] [netlist::read_sizing designs/opamp_ifc/sizing.tcl] \
        [fujis::verify::parse $text opamp_ifc]
}

tcltest::test verify-match-nets {devices are found by their nets with drain and source in either order, and dummies are skipped} -body {
    match_renumbered [schematic]
} -result {x17 9 2}

tcltest::test verify-match-nets-swapped {the same holds on a schematic whose m6 has drain and source swapped} -body {
    match_renumbered [swap_ends [schematic] n1 {out vss}]
} -result {x17 9 2}

tcltest::test verify-match-stranger {a transistor on nets of no device fails naming it} -body {
    match_stranger [schematic]
} -returnCodes error -match regexp -result {^the transistor xm6_1 \(nfet_01v8_lvt on (out inj vss|vss inj out) vss\) matches no device of opamp_ifc$}

tcltest::test verify-match-stranger-swapped {the same stranger is refused on a schematic whose m6 has drain and source swapped} -body {
    match_stranger [swap_ends [schematic] n1 {out vss}]
} -returnCodes error -match regexp -result {^the transistor xm6_1 \(nfet_01v8_lvt on (out inj vss|vss inj out) vss\) matches no device of opamp_ifc$}

tcltest::test verify-match-missing {a device without a transistor fails naming it} -body {
    regsub -all -line {^xmro_1 .*$} [schematic] "" text
    fujis::verify::match [netlist::topology opamp_ifc] [netlist::read_sizing designs/opamp_ifc/sizing.tcl] \
        [fujis::verify::parse $text opamp_ifc]
} -returnCodes error -result {the netlist of opamp_ifc has no transistor on the nets of mro (vbp nm vss vss)}

tcltest::test verify-missing-node {a netlist without the injection node fails before any run} -setup {
    set path [file join [tcltest::temporaryDirectory] no_inj.spice]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts $channel [string map {" inj " " inx "} [schematic]]
    close $channel
} -body {
    fujis::verify opamp_ifc -extracted -netlist $path -corners tt -root [tcltest::makeDirectory runs]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {fujis::verify: the netlist at * has no net inj}

tcltest::test verify-stale-schematic {a schematic netlist that is not the sizing's fails} -setup {
    set path [file join [tcltest::temporaryDirectory] stale.spice]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [string map {"w=16.5" "w=16"} [schematic]]
    close $channel
} -body {
    fujis::verify opamp_ifc -netlist $path -corners tt -root [tcltest::makeDirectory runs]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {fujis::verify: * is not what tcl/netlist.tcl writes from designs/opamp_ifc/sizing.tcl}

tcltest::test verify-garbled-ac {a garbled AC file fails with its line} -setup {
    set folder [tcltest::makeDirectory garbled_run]
    file copy -force tests/cases/fit/garbled.data [file join $folder response.data]
} -body {
    fujis::verify::simulated [dict create folder $folder values {gmc_s 2e-4}] {}
} -returnCodes error -match glob -result {fujis::fit::read: *response.data line 3 holds 2 columns*}

tcltest::test verify-unknown-corner {a corner that the sizer does not know is refused} -body {
    fujis::verify opamp_ifc -corners warm -root [tcltest::makeDirectory runs]
} -returnCodes error -result {fujis::verify: no corner named warm}

tcltest::test verify-schematic-tt {the sized schematic meets every prediction and region at tt} -body {
    puts "verify.test: running fujis::verify on the schematic at tt"
    set result [fujis::verify opamp_ifc -corners tt -root [tcltest::makeDirectory runs]]
    list [llength [dict get $result rows]] [dict get $result failed] [dict get $result failed_regions]
} -result {28 0 0}


tcltest::test verify-miller-tt {the Miller schematic meets every prediction and region at tt} -body {
    puts "verify.test: running fujis::verify on the Miller schematic at tt"
    set result [fujis::verify opamp_miller -corners tt -root [tcltest::makeDirectory runs]]
    list [dict get $result failed] [dict get $result failed_regions]
} -result {0 0}

tcltest::cleanupTests
