# Fujis test runner

package require tcltest 2.5

# Usage: tclsh tests/all.tcl ?-file PATTERN?
# A failing test that signoff/pending lists as tests:NAME is reported as a
# listed miss and does not fail the run.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the listed misses
set misses {}
if {[file readable signoff/pending]} {
    set channel [open signoff/pending]
    fconfigure $channel -encoding utf-8
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)\s} $line -> name] && $name ne "*"} {
            lappend misses $name
        }
    }
    close $channel
}

set pattern *.test
if {[llength $argv] == 2 && [lindex $argv 0] eq "-file"} {
    set pattern [lindex $argv 1]
}

set passed 0
set failed {}
set missed {}
foreach file [lsort [glob -directory tests $pattern]] {
    puts "running [file tail $file]"
    if {[catch {exec [info nameofexecutable] tests/one.tcl $file 2>@1} output]} {
        lappend failed "[file tail $file] (stopped: [lindex [split $output \n] end])"
    }
    puts $output
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED} $line -> name]} {
            if {$name in $misses} {
                lappend missed $name
            } else {
                lappend failed $name
            }
        }
    }
    if {[regexp {Passed\s+(\d+)} $output -> count]} {
        incr passed $count
    } else {
        lappend failed "[file tail $file] (no summary)"
    }
}

# Report the outcome
foreach name $missed {
    puts "listed miss: $name"
}
foreach name $failed {
    puts "failed: $name"
}
puts "$passed passed, [expr {[llength $failed] + [llength $missed]}] failed"
exit [expr {[llength $failed] > 0}]
