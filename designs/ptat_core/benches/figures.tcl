# Figures of the sweep bench, for the loop or the trim rows

lappend auto_path tcl
package require fujis

if {[catch {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {loop trim}} {
        error "usage: tclsh designs/ptat_core/benches/figures.tcl loop|trim"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [fujis::ptat::read_sweep [file join $::env(SIGNOFF_DIR) sweep.data]]

    # Print the chosen figures
    if {[lindex $argv 0] eq "loop"} {
        set figures [fujis::ptat::loop_figures $rows]
    } else {
        set trim [fujis::ptat::trim [fujis::ptat::ptat_rows $rows]]
        set figures [dict create error_c [dict get $trim error_c] worst_temp_c [dict get $trim worst_temp] \
            vptat_mv [expr {1e3 * [dict get $trim vptat_trim_v]}] slope_uv_per_k [expr {1e6 * [dict get $trim slope_v_per_k]}]]
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
} message]} {
    puts stderr "figures: $message"
    exit 1
}
