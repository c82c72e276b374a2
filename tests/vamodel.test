# Behavioural model against the extracted block at tt

lappend auto_path tcl
package require fujis

# Compile the model, failing when openvaf fails or writes nothing
proc compile {source out} {
    file mkdir [file dirname $out]
    file delete $out
    if {[catch {exec openvaf $source -o $out 2>@1} output]} {
        error "openvaf failed on $source: [lindex [split [string trim $output] \n] end]"
    }
    if {![file exists $out]} {
        error "openvaf wrote no $out"
    }
    return [file normalize $out]
}

# Run one bench deck on the model, loaded from an OSDI file with pre_osdi
proc run_model {osdi bench parameters name} {
    set folder [tcltest::makeDirectory $name]
    set channel [open $folder/.spiceinit w]
    fconfigure $channel -encoding utf-8
    puts $channel "set num_threads=1"
    close $channel
    set channel [open designs/opamp_ifc/benches/$bench]
    fconfigure $channel -encoding utf-8
    set body [fujis::cace::inline [read $channel]]
    close $channel
    set lines [list [lindex [split $body \n] 0]]
    foreach {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    # Load the model before the netlist is read
    lappend lines ".control" "pre_osdi $osdi" ".endc" ".include [file normalize models/opamp_ifc_tt.spice]" \
        ".subckt opamp_ifc inp inn out vdd vss" "nva inp inn out vdd vss opamp_ifc_va" ".ends" \
        {*}[lrange [split $body \n] 1 end]
    set channel [open $folder/deck.sp w]
    fconfigure $channel -encoding utf-8
    puts $channel [join $lines \n]
    close $channel
    catch {exec sh -c "cd $folder && ngspice -b deck.sp" 2>@1} output
    set cause [fujis::spice::first_error $output]
    if {$cause ne ""} {
        error "ngspice failed on the model with $bench: $cause"
    }
    return [fujis::spice::values $output $folder/deck.sp]
}

# Compare within a relative tolerance, and say so
proc within {label model extracted tolerance} {
    puts [format "vamodel.test: %-22s model %-12.5g extracted %-12.5g" $label $model $extracted]
    expr {abs($model / $extracted - 1) <= $tolerance}
}

set osdi [file normalize build/osdi/opamp_ifc.osdi]
set runs build/signoff/opamp_ifc/spec

tcltest::test va-compile {openvaf compiles the model} -body {
    file exists [compile models/opamp_ifc.va $osdi]
} -result 1

tcltest::test va-compile-garbled {a model that does not parse is refused, and no OSDI file is left} -setup {
    set channel [open models/opamp_ifc.va]
    fconfigure $channel -encoding utf-8
    set text [string map {"analog begin" "analog bgin"} [read $channel]]
    close $channel
    set garbled [file join [tcltest::temporaryDirectory] garbled.va]
    set channel [open $garbled w]
    fconfigure $channel -encoding utf-8
    puts $channel $text
    close $channel
} -body {
    set out [file join [tcltest::temporaryDirectory] garbled.osdi]
    list [catch {compile $garbled $out} message] [string match "openvaf failed on *" $message] [file exists $out]
} -cleanup {
    file delete $garbled
} -result {1 1 0}

tcltest::test va-missing-osdi {a missing OSDI file fails the run} -body {
    run_model /nonexistent/opamp_ifc.osdi dc.sp {vdd 1.8 vcm 0.4} va_missing
} -returnCodes error -match glob -result {ngspice failed on the model with dc.sp: *}

tcltest::test va-ac {the model's gain, unity-gain frequency and phase margin match the extracted block at tt, 0.4 V} -body {
    set model [run_model $osdi ac.sp {vdd 1.8 vcm 0.4 cload 5p} va_ac]
    set block [fujis::vamodel::logged $runs ac tt_cload_5p_vcm_0.4]
    list [within "gain (V/V)" [expr {10 ** ([dict get $model gain_db] / 20)}] [expr {10 ** ([dict get $block gain_db] / 20)}] 0.1] \
        [within "ugf (MHz)" [dict get $model ugf_mhz] [dict get $block ugf_mhz] 0.1] \
        [expr {abs([dict get $model pm_deg] - [dict get $block pm_deg]) <= 2}] \
        [within "phase margin (deg)" [dict get $model pm_deg] [dict get $block pm_deg] 1]
} -result {1 1 1 1}

tcltest::test va-step-slew {the model slews as the extracted block on both edges of the tran bench at tt} -body {
    set model [run_model $osdi settle.sp {vdd 1.8 cload 5p} va_tran]
    set block [fujis::vamodel::logged $runs tran tt_cload_5p]
    list [within "slew, rising (V/us)" [dict get $model slew_rise_v_us] [dict get $block slew_rise_v_us] 0.1] \
        [within "slew, falling (V/us)" [dict get $model slew_fall_v_us] [dict get $block slew_fall_v_us] 0.1]
} -result {1 1}

tcltest::test va-step-settling {the model settles as the extracted block in the tran bench at tt} -body {
    set model [run_model $osdi settle.sp {vdd 1.8 cload 5p} va_settling]
    set block [fujis::vamodel::logged $runs tran tt_cload_5p]
    within "settling (ns)" [dict get $model settle_ns] [dict get $block settle_ns] 0.1
} -result 1

tcltest::test va-supply {the model draws the extracted block's supply current at tt} -body {
    set model [run_model $osdi dc.sp {vdd 1.8 vcm 0.4} va_dc]
    set block [fujis::vamodel::logged $runs dc tt_vcm_0.4]
    within "supply (uA)" [dict get $model idd_ua] [dict get $block idd_ua] 0.1
} -result 1

tcltest::test va-card-current {the committed model card is what fujis::vamodel writes from the present signoff run} -body {
    set fresh [file join [tcltest::makeDirectory card] opamp_ifc_tt.spice]
    fujis::vamodel opamp_ifc -out $fresh -root [tcltest::makeDirectory card_runs]
    set texts {}
    foreach path [list $fresh models/opamp_ifc_tt.spice] {
        set channel [open $path]
        fconfigure $channel -encoding utf-8
        lappend texts [lrange [split [read $channel] \n] 3 end]
        close $channel
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

tcltest::test va-card-no-runs {the model card can't be written without a signoff run} -body {
    fujis::vamodel opamp_ifc -runs [tcltest::makeDirectory empty_runs] -out [file join [tcltest::temporaryDirectory] none.spice] \
        -root [tcltest::makeDirectory card_runs_empty]
} -returnCodes error -match glob -result {fujis::vamodel: there is no run log at *}

tcltest::test va-steepest-edges {the steepest fall between the two times and the steepest rise after the second, by hand 4 and 5 V/us} -body {
    lmap slope [fujis::vamodel::steepest tests/cases/fujis/wave_edges.data 1.0e-6 3.0e-6] {format %.3g [expr {$slope / 1e6}]}
} -result {4 5}

tcltest::test va-steepest-swapped {the same edges with each pair of slopes in the other order} -body {
    lmap slope [fujis::vamodel::steepest tests/cases/fujis/wave_edges_swapped.data 1.0e-6 3.0e-6] {format %.3g [expr {$slope / 1e6}]}
} -result {4 5}

tcltest::test va-steepest-garbled {a waveform with a row of three numbers fails} -body {
    fujis::vamodel::steepest tests/cases/fujis/wave_three.data 1.0e-6 3.0e-6
} -returnCodes error -match glob -result {*has a line that is not 2 numbers: *}

tcltest::cleanupTests
