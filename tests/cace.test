# CACE datasheet run and its ngspice path

source -encoding utf-8 tests/loops.tcl
lappend auto_path tcl
package require fujis

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# Run a bench deck on a stand-in cell, as benches.test does
proc standin_run {bench standin parameters} {
    set folder [tcltest::makeDirectory standin[incr ::run]]
    set lines [split [fujis::read_text designs/opamp_ifc/benches/$bench] \n]
    set cell [fujis::read_text tests/cases/opamp_ifc/$standin]
    set deck [list [lindex $lines 0]]
    foreach {name value} $parameters {
        lappend deck ".param $name = $value"
    }
    lappend deck ".option seed=3" $cell {*}[lrange $lines 1 end]
    set run [fujis::spice::run [join $deck \n] -name standin$::run -root $folder -corner none]
    return [dict get $run values]
}

# Judged rows of a summary, as result and status
proc judged {path} {
    lmap row [fujis::cace::rejudge [dict get [fujis::cace::summary $path] rows]] {
        list [dict get $row result] [dict get $row status]
    }
}

tcltest::test cace-summary-read {a CACE summary is read row by row, with its netlist source} -body {
    set parsed [fujis::cace::summary tests/fixtures/cace/summary_tt.md]
    list [dict get $parsed source] [llength [dict get $parsed rows]] [lmap row [dict get $parsed rows] {dict get $row status}]
} -result {schematic 10 {Pass Pass Pass Pass Pass Pass Pass Pass Pass Skip}}

tcltest::test cace-rejudge {the stretch rows that CACE passes with fail false are judged against their limits} -body {
    judged tests/fixtures/cace/summary_tt.md
} -result {{gain_db Pass} {ugf Pass} {pm_deg Pass} {idd Pass} {cc Pass} {ref_ratio Pass} {sigma_vos Pass} {settle {Fail (stretch)}} {psrr_db {Fail (stretch)}}}

tcltest::test cace-summary-no-locale {the summary is read the same in a tclsh without LANG, LC_ALL and LC_CTYPE} -body {
    set script [tcltest::makeFile {
        lappend auto_path tcl
        package require fujis
        puts [lmap row [fujis::cace::rejudge [dict get [fujis::cace::summary tests/fixtures/cace/summary_tt.md] rows]] {
            list [dict get $row result] [dict get $row status]
        }]
    } no_locale.tcl]
    exec env -u LANG -u LC_ALL -u LC_CTYPE [info nameofexecutable] $script
} -result {{gain_db Pass} {ugf Pass} {pm_deg Pass} {idd Pass} {cc Pass} {ref_ratio Pass} {sigma_vos Pass} {settle {Fail (stretch)}} {psrr_db {Fail (stretch)}}}

tcltest::test cace-gain-past {a gain of 64.999 dB that CACE passes fails the 65 dB limit} -body {
    lindex [judged tests/cases/opamp_ifc/cace_summary_gain_past.md] 0
} -result {gain_db Fail}

tcltest::test cace-gain-inside {a gain of 65.001 dB passes} -body {
    lindex [judged tests/cases/opamp_ifc/cace_summary_gain_inside.md] 0
} -result {gain_db Pass}

foreach {name file pattern} {
    short-row cace_summary_short_row.md {the CACE summary * has a row that is not of ten cells: *Phase margin*}
    status cace_summary_status.md {the CACE summary * gives cc the status "Maybe"}
    no-source cace_summary_no_source.md {the CACE summary * names no netlist source}
    no-gain cace_summary_no_gain.md {CACE's summary holds no gain_db}
    unit cace_summary_unit.md {CACE gives gain_db in "V", where the datasheet asks for "dB"}
    skipped cace_summary_skipped.md {CACE skipped idd}
    missing nothing.md {there is no CACE summary at *}
} {
    tcltest::test cace-refuse-$name "a CACE summary with $name is refused" -body {
        judged tests/cases/opamp_ifc/$file
    } -returnCodes error -match glob -result $pattern
}

tcltest::test cace-judge-edges {values just inside and just past a minimum and a maximum} -body {
    set limits {minimum 0.95 maximum 1.05}
    lmap value {0.9501 0.9499 1.0499 1.0501} {fujis::cace::judge $value $limits}
} -result {Pass Fail Pass Fail}

tcltest::test cace-psrr-standin {the psrr deck gives 40 dB on a follower that passes 1% of the supply} -body {
    set values [standin_run psrr.sp standin_psrr.spice {vdd 1.8 vcm 0.55 cload 5p}]
    format %.3f [dict get $values psrr_db]
} -result 40.000

tcltest::test cace-sigma-standin {the sigma deck gives the spread of 40 followers with 1 mV of offset each} -body {
    set values [standin_run sigma.sp standin_sigma.spice {vdd 1.8 vcm 0.55}]
    puts [format "cace.test: 40 stand-in followers of 1 mV sigma give %.3f mV, mean %.3f mV" \
        [dict get $values sigma_vos_mv] [dict get $values mean_vos_mv]]
    expr {abs([dict get $values sigma_vos_mv] - 1.0) < 0.25}
} -result 1

tcltest::test cace-fallback {without CACE the same benches run in ngspice, and the summary says so} -body {
    puts "cace.test: running the datasheet's benches without CACE"
    set root [tcltest::makeDirectory fallback]
    set result [fujis::cace opamp_ifc -cace /nonexistent/cace -root $root]
    set text [fujis::read_text [dict get $result summary]]
    list [dict get $result path] [dict get $result passed] [llength [dict get $result rows]] \
        [regexp -line {^Path: ngspice fallback: CACE is absent \(/nonexistent/cace\)$} $text]
} -result {{ngspice fallback: CACE is absent (/nonexistent/cace)} 1 9 1}

tcltest::test cace-agrees {CACE's run of make check gives signoff's gain, ugf and phase margin of the schematic at tt} -body {
    set parsed [fujis::cace::summary [lindex [lsort [glob -directory build/cace/runs RUN_*]] end]/summary.md]
    set text [fujis::read_text build/cace/summary.md]
    if {![regexp -line {^Path: CACE } $text]} {
        error "the CACE run of make check did not take the CACE path: [lindex [split $text \n] 2]"
    }
    set cace {}
    foreach row [dict get $parsed rows] {
        if {[dict get $row result] in {gain_db ugf pm_deg}} {
            dict set cace [dict get $row result] [lindex [fujis::cace::cell [dict get $row min_value]] 0]
        }
    }

    # The same figures from signoff at both input levels, the least of each
    set out [tcltest::makeDirectory signoff_sim]
    exec signoff sim signoff/opamp_ifc.toml ac --corner tt --schematic --at vcm=0.4,0.7 --at cload=5p --out $out 2>@1
    set least {}
    foreach log [glob [file join $out spec ac * run.log]] {
        foreach line [split [fujis::read_text $log] \n] {
            if {[regexp {^(gain_db|ugf_mhz|pm_deg) = (\S+)$} [string trim $line] -> name value]} {
                if {![dict exists $least $name] || $value < [dict get $least $name]} {
                    dict set least $name $value
                }
            }
        }
    }
    puts [format "cace.test: CACE %.3f dB, %.4f MHz, %.2f deg; signoff %.3f dB, %.4f MHz, %.2f deg" \
        [dict get $cace gain_db] [dict get $cace ugf] [dict get $cace pm_deg] \
        [dict get $least gain_db] [dict get $least ugf_mhz] [dict get $least pm_deg]]
    list [expr {abs([dict get $cace gain_db] - [dict get $least gain_db]) < 0.5}] \
        [expr {abs([dict get $cace ugf] / [dict get $least ugf_mhz] - 1) < 0.05}] \
        [expr {abs([dict get $cace pm_deg] - [dict get $least pm_deg]) < 2}]
} -result {1 1 1}

tcltest::cleanupTests
