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

# Judge the committed sizing and write it again
proc judge_sizing {} {
    # The sizer judges the schematic, which reads the gain margin about 1.7 dB under the
    # extracted block, so a missed limit is reported here and signoff run decides.
    set result [fujis::size opamp -comp indirect_series -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m \
        -start designs/opamp_ifc/sizing.tcl -passes 0 -name opamp_ifc]
    foreach {rule entry} [dict get $result judged] {
        if {![dict get $entry limit_met]} {
            puts "size: the schematic misses the limit of $rule: [format %.4g [dict get $entry value]] at [dict get $entry where]"
        }
    }
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {tables mismatch size}} {
    puts stderr "usage: tclsh tcl/make.tcl tables|mismatch|size"
    exit 2
}
if {[catch {
    switch -- [lindex $argv 0] {
        tables {build_tables}
        mismatch {fujis::mismatch}
        size {judge_sizing}
    }
} message]} {
    puts stderr "fujis: $message"
    exit 1
}
