# Trim error study of ptat_core

lappend auto_path tcl
package require fujis

set signoff build/signoff/ptat_core/spec/trim
set root build/study/ptat_core
set jobs 7

# Trim figures of one sweep file, with the offset b - a at the trim point
proc figures {path} {
    set rows [fujis::ptat::read_sweep $path]
    set trim [fujis::ptat::trim [fujis::ptat::ptat_rows $rows]]
    foreach row $rows {
        if {abs([lindex $row 0] - 27) < 1e-6} {
            dict set trim offset_mv [expr {1e3 * ([lindex $row 2] - [lindex $row 1])}]
        }
    }
    return $trim
}

# Sample decks of the signoff run, in sample order
set samples [lsort -dictionary [glob -nocomplain -directory $signoff -type d tt_sample_*]]
if {[llength $samples] != 40} {
    error "study: $signoff holds [llength $samples] samples, not 40: run signoff run signoff/ptat_core.toml first"
}

# Rerun every sample with the mismatch of one part switched off. The switch goes on each
# subcircuit's own line, because a .param inside a subcircuit reaches every instance of the deck.
set runs {}
foreach case {amplifier core} switches {{opamp_ifc 1 ptat_core 0} {opamp_ifc 0}} {
    foreach folder $samples {
        set cells [split [fujis::read_text [file join $folder cells.spice]] \n]
        set patched {}
        set found {}
        foreach line $cells {
            if {[regexp -nocase {^\.subckt\s+(\S+)\s} $line -> cell] && [dict exists $switches $cell]} {
                append line " MC_MM_SWITCH=[dict get $switches $cell]"
                lappend found $cell
            }
            lappend patched $line
        }
        if {[llength $found] != [dict size $switches]} {
            error "study: [file join $folder cells.spice] lacks a subcircuit of [join [dict keys $switches] {, }]"
        }
        set deck [fujis::read_text [file join $folder run.sp]]
        if {[string first ".include cells.spice" $deck] < 0} {
            error "study: [file join $folder run.sp] does not include cells.spice"
        }
        set deck [string map [list ".include cells.spice" [join $patched \n]] $deck]
        lappend runs [list ${case}_[file tail $folder] $deck tt {}]
    }
}
puts "study: [llength $runs] sample runs with $jobs jobs"
set results [fujis::spice::batch $runs -jobs $jobs -root $root]

# Collect the figures of every case
set table [dict create]
foreach folder $samples {
    set sample [file tail $folder]
    dict set table all $sample [figures [file join $folder sweep.data]]
    foreach case {amplifier core} {
        dict set table $case $sample [figures [file join [dict get $results ${case}_$sample folder] sweep.data]]
    }
}
set nominal [figures [file join $signoff tt sweep.data]]

# Report each case
puts [format "study: no mismatch, tt: %.3f C at %s C, offset b - a %.4f mV at 27 C" [dict get $nominal error_c] \
    [dict get $nominal worst_temp] [dict get $nominal offset_mv]]
foreach case {all amplifier core} {
    set errors [dict map {sample entry} [dict get $table $case] {dict get $entry error_c}]
    set offsets [lmap entry [dict values [dict get $table $case]] {dict get $entry offset_mv}]
    lassign [fujis::ptat::worst $errors max] worst value
    set mean 0.0
    foreach offset $offsets {
        set mean [expr {$mean + $offset / 40.0}]
    }
    set spread 0.0
    foreach offset $offsets {
        set spread [expr {$spread + ($offset - $mean) ** 2 / 39.0}]
    }
    set errors_sorted [lsort -real [dict values $errors]]
    puts [format "study: %-9s mismatch: trim error %.2f C to %.2f C, median %.2f C, worst %s (%.2f C); offset b - a sigma %.3f mV" \
        $case [lindex $errors_sorted 0] [lindex $errors_sorted end] [lindex $errors_sorted 19] $worst $value [expr {sqrt($spread)}]]
}

# Systematic offset: the same nominal sweep with V(a) - V(c) in place of V(b) - V(c)
set rows [fujis::ptat::read_sweep [file join $signoff tt sweep.data]]
set without [fujis::ptat::trim [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 1] - [lindex $row 3]}]}]]
puts [format "study: without the systematic offset b - a, tt: %.3f C" [dict get $without error_c]]

# Amplifier's sigma for a smaller and a larger input pair, from the sizer's judgement at tt
set spec [fujis::size::specification {*}[fujis::ptat::amplifier_options opamp_ifc]]
set topology [netlist::topology opamp_ifc]
set sizing [netlist::read_sizing designs/opamp_ifc/sizing.tcl]
set units [dict get $sizing devices m1 units]
foreach scale {0.5 1 2} {
    set changed $sizing
    foreach device {m1 m2} {
        dict set changed devices $device units [expr {int(round($units * $scale))}]
    }
    set final [fujis::size::evaluate $spec $topology $changed -jobs $jobs -corners [lrange $fujis::size::corners 0 0]]
    set judged [fujis::size::judge $spec [dict get $final cases]]
    puts [format "study: pair of %d units a side: sigma(Vos) %.3f mV at tt" [expr {int(round($units * $scale))}] \
        [dict get $judged sigma_vos value]]
}
