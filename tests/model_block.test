# Model of opamp_ifc against its extracted block at tt

lappend auto_path tcl
package require fujis

# Read name = value lines of a figures file
proc read_figures {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set figures {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            error "$path has a line that is not name = value: $line"
        }
        dict set figures $name $value
    }
    close $channel
    return $figures
}

# Run benches through signoff at tt on the extracted block
proc simulate {args} {
    if {![file exists build/gds/opamp_ifc.gds]} {
        error "build/gds/opamp_ifc.gds is missing: run make layout first"
    }
    set out [tcltest::makeDirectory signoff_sim]
    set output [exec signoff sim signoff/opamp_ifc.toml {*}$args --corner tt --at vcm=0.55 --at cload=5p --out $out 2>@1]

    # Read every figure from the run logs, since the summary line is cut short
    set result {}
    foreach bench $args {
        foreach log [glob -nocomplain [file join $out spec $bench * run.log]] {
            set channel [open $log]
            fconfigure $channel -encoding utf-8
            foreach line [split [read $channel] \n] {
                if {[regexp {^(\w+)\s+=\s+(\S+)$} [string trim $line] -> name value] && [fujis::finite $value]} {
                    dict set result $bench $name $value
                }
            }
            close $channel
        }
    }
    foreach bench $args {
        if {![dict exists $result $bench]} {
            error "signoff sim printed no figures of $bench: [lindex [split $output \n] end]"
        }
    }
    return $result
}

tcltest::test model-fill-fixture {the smallsignal figures map onto the model's parameters} -body {
    set fill [fujis::model::fill [read_figures tests/cases/opamp_ifc/smallsignal_tt.txt]]
    set params [dict get $fill params]
    # gm1 is g_inp_n1, Cc is -c_out_inj, gm2 is g_n1_out, and gm_top + gmb_top is -g_inj_n1 - gds_top
    list [format %.2f [expr {[dict get $params gm1] * 1e6}]] [format %.1f [expr {[dict get $params cc] * 1e15}]] \
        [format %.1f [expr {[dict get $params gm2] * 1e6}]] \
        [format %.2f [expr {([dict get $params gm_top] + [dict get $params gmb_top]) * 1e6}]] [dict get $fill clamped]
} -result {38.43 848.4 366.2 133.34 1}

tcltest::test model-fill-missing {a figures set without one figure fails naming it} -body {
    fujis::model::fill [dict remove [read_figures tests/cases/opamp_ifc/smallsignal_tt.txt] c_out_inj]
} -returnCodes error -result {the smallsignal figures hold no c_out_inj}

tcltest::test model-fill-garbled {a figure that is not a number fails} -body {
    fujis::model::fill [dict replace [read_figures tests/cases/opamp_ifc/smallsignal_tt.txt] g_n1_out fast]
} -returnCodes error -result {the smallsignal figure g_n1_out is "fast", which is not a number}

tcltest::test model-fill-impossible {a negative node capacitance fails} -body {
    fujis::model::fill [dict replace [read_figures tests/cases/opamp_ifc/smallsignal_tt.txt] c_n1_n1 -5]
} -returnCodes error -match glob -result {the smallsignal figures give c1 = -*, which can't be}

tcltest::test model-block-tt {the filled model predicts the extracted block within 1.5 times, and the ac deck's follower figures match a follower run} -body {
    puts "model_block.test: running the ac, follower and smallsignal benches at tt"
    set simulated [simulate ac follower smallsignal]
    set fill [fujis::model::fill [dict get $simulated smallsignal]]
    set model [fujis::model opamp -comp indirect_series [dict get $fill params]]
    set figures [dict get $model figures]
    set ac [dict get $simulated ac]
    set follower [dict get $simulated follower]

    # Compare gains as magnitudes, frequencies and margins as they are
    set rows [list \
        gain [expr {10 ** ([dict get $figures gain_db] / 20)}] [expr {10 ** ([dict get $ac gain_db] / 20)}] \
        fun_mhz [expr {[dict get $figures ugf_hz] / 1e6}] [dict get $ac ugf_mhz] \
        pm_deg [dict get $figures pm_deg] [dict get $ac pm_deg] \
        gain_at_flip [expr {10 ** (-[dict get $figures gm_db] / 20)}] [expr {10 ** (-[dict get $ac gm_db] / 20)}]]
    set result {}
    foreach {name predicted measured} $rows {
        set ratio [expr {$predicted / $measured}]
        puts [format "model %-13s predicted %-10.4g ac bench %-10.4g ratio %.3f" $name $predicted $measured $ratio]
        lappend result $name [expr {$ratio > 1 / 1.5 && $ratio < 1.5}]
    }
    puts [format "model fn %.2f MHz, Q %.2f" [expr {[dict get $model roots fn_hz] / 1e6}] [dict get $model roots q]]

    # The follower run is the second simulation of peak_db and gm_loop_db
    foreach {name deck run} [list peak_db [dict get $ac peak_db] [dict get $follower peak_db] \
            gm_loop_db [dict get $ac gm_loop_db] [dict get $follower gm_db]] {
        puts [format "ac deck %-10s %.3f dB, follower run %.3f dB" $name $deck $run]
        lappend result $name [expr {abs($deck - $run) < 1.0}]
    }
    set result
} -result {gain 1 fun_mhz 1 pm_deg 1 gain_at_flip 1 peak_db 1 gm_loop_db 1}
