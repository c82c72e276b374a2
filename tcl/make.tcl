# Fujis make targets

lappend auto_path [file dirname [file normalize [info script]]]
package require fujis

# Build the project's table set
proc build_tables {} {
    set bare [fujis::spice::bare_load]
    puts "tables: one bare model load took [format %.1f $bare] s"
    set result [fujis::tables]
    set seconds [dict get $result seconds]
    set runs [dict size [dict get $result corners]]
    puts "tables: project set in [format %.1f $seconds] s with $runs ngspice runs, [format %.1f [expr {$seconds / $bare}]] times one bare model load"
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {tables mismatch}} {
    puts stderr "usage: tclsh tcl/make.tcl tables|mismatch"
    exit 2
}
if {[catch {
    switch -- [lindex $argv 0] {
        tables {build_tables}
        mismatch {fujis::mismatch}
    }
} message]} {
    puts stderr "fujis: $message"
    exit 1
}
