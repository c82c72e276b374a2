# Parameters of the behavioural model from the extracted block at tt

namespace eval fujis::vamodel {
    variable root build/vamodel
}

# Read the figures that a signoff run printed for one bench at one case
proc fujis::vamodel::logged {folder bench case} {
    set path [file join $folder $bench $case run.log]
    if {![file readable $path]} {
        error "fujis::vamodel: there is no run log at $path: run signoff run first"
    }
    set text [fujis::read_text $path]
    return [fujis::spice::values $text $path]
}

# Gain, unity-gain frequency and phase margin of the fitted form
proc fujis::vamodel::figures {a0 f1 fz fn q} {
    set pi [expr {acos(-1)}]
    set points {}
    for {set index 0} {$index <= 1000} {incr index} {
        set frequency [expr {10.0 ** ($index / 100.0)}]
        set value [fujis::fit::evaluate [list $a0 [expr {2 * $pi * $f1}] [expr {1.0 / (2 * $pi * $fz)}] [expr {2 * $pi * $fn}] $q] \
            [list 0.0 [expr {2 * $pi * $frequency}]]]
        lappend points [list $frequency {*}$value]
    }
    return [fujis::model::margins [fujis::model::bode $points] "the model"]
}

# Move the dominant pole and the pair's Q until the model's unity-gain frequency and phase margin are the block's
proc fujis::vamodel::match {a0 f1 fz fn q ugf pm} {
    for {set step 0} {$step < 40} {incr step} {
        set here [figures $a0 $f1 $fz $fn $q]
        set errors [list [expr {log([dict get $here ugf_hz] / $ugf)}] [expr {[dict get $here pm_min_deg] - $pm}]]
        if {abs([lindex $errors 0]) < 1e-4 && abs([lindex $errors 1]) < 1e-3} {
            return [list $f1 $q]
        }

        # Newton step on log f1 and log q, with a numerical Jacobian
        set columns {}
        foreach {scale_f1 scale_q} {1.01 1.0 1.0 1.01} {
            set moved [figures $a0 [expr {$f1 * $scale_f1}] $fz $fn [expr {$q * $scale_q}]]
            lappend columns [list [expr {(log([dict get $moved ugf_hz] / $ugf) - [lindex $errors 0]) / log(1.01)}] \
                [expr {([dict get $moved pm_min_deg] - $pm - [lindex $errors 1]) / log(1.01)}]]
        }
        lassign $columns column_f1 column_q
        set change [fujis::fit::solve [list [list [lindex $column_f1 0] [lindex $column_q 0]] [list [lindex $column_f1 1] [lindex $column_q 1]]] \
            [list [expr {-[lindex $errors 0]}] [expr {-[lindex $errors 1]}]]]
        set f1 [expr {$f1 * exp(max(-0.3, min(0.3, [lindex $change 0])))}]
        set q [expr {$q * exp(max(-0.3, min(0.3, [lindex $change 1])))}]
    }
    error "fujis::vamodel: the model did not reach the block's unity-gain frequency and phase margin within 40 steps"
}

# Steepest rise and fall of a waveform after two times
proc fujis::vamodel::steepest {path fall_start rise_start} {
    set points [fujis::spice::wave $path 2]
    set rise 0.0
    set fall 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t1 v1
        lassign $second t2 v2
        set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
        if {$t1 >= $fall_start && $t1 < $rise_start} {
            set fall [expr {min($fall, $slope)}]
        } elseif {$t1 >= $rise_start} {
            set rise [expr {max($rise, $slope)}]
        }
    }
    return [list $rise [expr {-$fall}]]
}

# Write a model card
proc fujis::vamodel::card {path block comments parameters} {
    set lines [concat $comments [list ".model ${block}_va ${block}_va"]]
    dict for {name value} $parameters {
        lappend lines [format "+ %s=%.6g" $name $value]
    }
    file mkdir [file dirname $path]
    fujis::write_text $path [join $lines \n]\n
}

# Fill the model's parameters and write its model card
proc fujis::vamodel {block args} {
    variable vamodel::root
    set options [fujis::options $args [list -netlist build/signoff/$block/netlists/$block.spice -runs build/signoff/$block/spec \
        -out models/${block}_tt.spice -vcm 0.4 -root $root] fujis::vamodel]
    set netlist_path [dict get $options -netlist]
    if {![file readable $netlist_path]} {
        error "fujis::vamodel: there is no extracted netlist at $netlist_path: run signoff run first"
    }
    set netlist [fujis::read_text $netlist_path]
    set kit [fujis::kit]
    set corner [lindex $fujis::size::corners 0]
    set vcm [dict get $options -vcm]
    set header [fujis::evaluate::header $kit $corner]

    # Open loop at tt, and the output's reach with 50 mV of input either way
    set open [join [concat $header [list $netlist "vvdd vdd 0 1.8" "vvss vss 0 0"] \
        [fujis::evaluate::open_loop xdut $block "" $vcm 1 5p] \
        [list ".control" "ac dec 40 1 10g" "wrdata response.data v(out)" ".endc" ".end"]] \n]
    set swing [join [concat $header [list $netlist \
        "xdut inp inn out vdd vss $block" "vvdd vdd 0 1.8" "vvss vss 0 0" "vinn inn 0 0.55" "vinp inp 0 0.6" "cl out 0 5p" \
        ".control" "op" "let high = v(out)" "alter vinp dc = 0.5" "op" "let low = v(out)" \
        {echo "out_high = $&op1.high"} {echo "out_low = $&low"} ".endc" ".end"]] \n]
    # The tran bench, for the output's steepest slope on each edge
    set step_deck [fujis::evaluate::step_deck $block $header $netlist 1.8]
    set results [fujis::spice::batch [list [list open $open tt {}] [list swing $swing tt {out_high out_low}] \
        [list step $step_deck tt settle_ns]] -jobs 3 -kit [dict get $kit name] -root [dict get $options -root]]
    lassign [vamodel::steepest [file join [dict get $results step folder] wave.data] 1.0e-6 3.0e-6] rising falling

    # Fit the open loop in the band that verify uses
    set points [fujis::fit::read [file join [dict get $results open folder] response.data]]
    set response [fujis::model::margins [fujis::model::bode $points] "the extracted gain"]
    set fit [fujis::fit::response $points -high [expr {$fujis::verify::band * [dict get $response ugf_hz]}]]
    if {[dict get $fit a0] <= 0} {
        error "fujis::vamodel: the fitted gain from inp is not positive"
    }

    # Offset, supply current and slew from the signoff run at tt
    set runs [dict get $options -runs]
    set offset [dict get [vamodel::logged $runs offset tt_vcm_$vcm] vos_mv]
    set supply [dict get [vamodel::logged $runs dc tt_vcm_$vcm] idd_ua]
    set swing_values [dict get $results swing values]

    # Keep the fitted gain, zero and pair frequency, and move the dominant pole and Q onto the block's ugf and margin
    lassign [vamodel::match [dict get $fit a0] [dict get $fit f1_hz] [dict get $fit fz_hz] [dict get $fit fn_hz] [dict get $fit q] \
        [dict get $response ugf_hz] [dict get $response pm_min_deg]] f1 q
    set parameters [dict create \
        a0 [dict get $fit a0] f1 $f1 fz [dict get $fit fz_hz] fn [dict get $fit fn_hz] q $q \
        vos [expr {1e-3 * $offset}] sr_rise $rising sr_fall $falling vlow [dict get $swing_values out_low] \
        vhigh [dict get $swing_values out_high] vmid 0.9 idd [expr {1e-6 * $supply}]]
    dict for {name value} $parameters {
        if {![fujis::finite $value]} {
            error "fujis::vamodel: the parameter $name is \"$value\", which is not a number"
        }
    }
    set lines [list "* $block behavioural model at tt, with the inputs at $vcm V" \
        "* Generated by fujis::vamodel from $netlist_path and the signoff run in $runs; do not edit." \
        "* Gain, zero and pair frequency from a fit with [format %.2g [dict get $fit residual]] of rms error up to [format %.3g [expr {$fujis::verify::band * [dict get $response ugf_hz]}]] Hz;" \
        "* the dominant pole moved from the fit's [format %.5g [dict get $fit f1_hz]] Hz and Q from [format %.3g [dict get $fit q]] onto the block's ugf and phase margin;" \
        "* slew limits from the steepest slope of each edge of the tran bench"]
    set path [dict get $options -out]
    vamodel::card $path $block $lines $parameters
    puts "vamodel: wrote $path"
    return $parameters
}
