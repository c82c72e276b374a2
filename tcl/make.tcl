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

# Run the command named in the committed sizing again and compare its output
proc check_sizing {} {
    set path designs/opamp_ifc/sizing.tcl
    set command [fujis::size::command $path]
    set channel [open $path]
    set committed [read $channel]
    close $channel
    # Same options, written under build/ instead of designs/
    set options {}
    foreach {option value} $command {
        if {$option ne "-name"} {
            lappend options $option $value
        }
    }
    set result [fujis::size opamp {*}$options]
    set fresh build/size/opamp_ifc/sizing.tcl
    fujis::size::write $fresh [dict get $result sizing] "fujis::size opamp $command"
    set channel [open $fresh]
    set written [read $channel]
    close $channel
    if {$written ne $committed} {
        error "$path is not what its command writes now (see $fresh)"
    }
    puts "size: $path is what its command writes"
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {tables mismatch size}} {
    puts stderr "usage: tclsh tcl/make.tcl tables|mismatch|size"
    exit 2
}
if {[catch {
    switch -- [lindex $argv 0] {
        tables {build_tables}
        mismatch {fujis::mismatch}
        size {check_sizing}
    }
} message]} {
    puts stderr "fujis: $message"
    exit 1
}
