# Guard ring, dummy and centroid check in Magic

lappend auto_path tcl
package require fujis

set magicrc /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc
if {[info exists env(PDK_ROOT)]} {
    set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
}

# Run the check on a GDS and give its exit status and output
proc check_gds {gds {cell opamp_ifc}} {
    set env_backup [array get ::env]
    set ::env(CHECK_GDS) $gds
    set ::env(CHECK_CELL) $cell
    set ::env(CHECK_DIR) [tcltest::makeDirectory check[incr ::run]]
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc layout/check.tcl 2>@1} output]
    set folder $::env(CHECK_DIR)
    array unset ::env CHECK_*
    return [list $status $output $folder]
}

# Lines of the check that start with a word
proc lines {output word} {
    lmap line [split $output \n] {expr {[string match "check: $word*" $line] ? $line : [continue]}}
}

# Write a damaged copy of the built GDS
proc damaged {kind x y} {
    set out [file join [tcltest::makeDirectory damaged] damaged_[incr ::run].gds]
    set ::env(EDIT_GDS) [file normalize build/gds/opamp_ifc.gds]
    set ::env(EDIT_OUT) $out
    set ::env(EDIT_KIND) $kind
    set ::env(EDIT_X) $x
    set ::env(EDIT_Y) $y
    set folder [tcltest::makeDirectory edit$::run]
    exec sh -c "cd $folder && magic -dnull -noconsole -rcfile $::magicrc [file normalize tests/cases/opamp_ifc/layout_edit.tcl]" 2>@1
    array unset ::env EDIT_*
    return $out
}

# Find a transistor whose unnamed gate net drives no other transistor, in the check's extraction
proc lone_gate {folder} {
    set channel [open [file join $folder opamp_ifc_check.ext]]
    fconfigure $channel -encoding utf-8
    set devices {}
    set gates {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^device msubckt \S+ (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) "[^"]*" "([^"]*)"} $line -> x y length width gate]} {
            lappend devices [list $x $y $length $width $gate]
            dict incr gates $gate
        }
    }
    close $channel
    foreach device $devices {
        set gate [lindex $device 4]
        if {[string match a_* $gate] && [dict get $gates $gate] == 1} {
            return $device
        }
    }
    error "the extraction in $folder has no transistor alone on an unnamed gate net"
}

# Load the check's procedures into an interpreter of their own.
# The check runs there on a missing GDS, with exit turned into an error, so that sourcing it stops without leaving.
proc check_procedures {} {
    set child [interp create]
    $child alias exit apply {{{code 0}} {return -code error "exit $code"}}
    $child eval {proc puts args {}}
    set ::env(CHECK_GDS) [file join [tcltest::temporaryDirectory] none.gds]
    set ::env(CHECK_DIR) [tcltest::makeDirectory procedures]
    catch {$child eval [list source [file normalize layout/check.tcl]]}
    array unset ::env CHECK_*
    if {[$child eval {info procs pair_of}] eq ""} {
        error "layout/check.tcl defines no pair_of"
    }
    return $child
}

# A transistor for the pair finder, with its x in internal units
proc fet {gate x first second {body tail}} {
    dict create model sky130_fd_pr__pfet_01v8_lvt x $x y 0 l 800 w 700 body $body gate $gate terminals [list $first $second]
}

# Tail, pair size and faults that the pair finder gives
proc pair_found {devices} {
    set found [$::procedures eval [list pair_of $devices]]
    list [dict get $found tail] [llength [dict get $found pair]] [dict get $found faults]
}

set procedures [check_procedures]

if {![file readable build/gds/opamp_ifc.gds]} {
    error "build/gds/opamp_ifc.gds is missing: run make layout first"
}

# Read where the rows and the ring lie from a check of the built GDS
lassign [check_gds build/gds/opamp_ifc.gds] clean_status clean_output clean_folder
regexp {pair row at y (\S+) um, x (\S+) to (\S+) um} $clean_output -> row_y row_left row_right
regexp {ring through \((\S+), (\S+)\) to \((\S+), (\S+)\) um} $clean_output -> ring_left ring_bottom ring_right ring_top

tcltest::test check-built {the built GDS passes: a closed ring with contacts on every side, dummies at every row end, a common-centroid pair} -body {
    puts $clean_output
    list $clean_status [lindex [split [string trim $clean_output] \n] end] [llength [lines $clean_output "pair row"]] \
        [llength [lines $clean_output "mirror row"]]
} -result {0 {LAYOUT CHECK PASS} 3 3}

tcltest::test check-dummy-removed {a copy without the left dummy of the first pair row fails naming the row, side and place} -body {
    lassign [check_gds [damaged instance $row_left $row_y]] status output
    list $status [llength [lines $output "FAIL pair row at y $row_y um: the left end"]]
} -result {1 1}

tcltest::test check-ring-gap {a copy with the ring cut on its left side fails naming the side and place} -body {
    set middle [expr {($ring_bottom + $ring_top) / 2.0}]
    lassign [check_gds [damaged gap $ring_left $middle]] status output
    puts [join [lines $output FAIL] \n]
    list $status [llength [lines $output "FAIL the ring is open on its left side at ($ring_left, *) um"]]
} -result {1 1}

tcltest::test check-not-centroid {a copy without one active device of the first pair row fails on the centroid} -body {
    # The second transistor from the left is the first active one, 1.068 um of pitch to the right of the dummy
    set pitch [expr {($row_right - $row_left) / 5.0}]
    lassign [check_gds [damaged instance [expr {$row_left + $pitch}] $row_y]] status output
    puts [join [lines $output FAIL] \n]
    list $status [llength [lines $output "FAIL the pair is not common-centroid"]]
} -result {1 1}

tcltest::test check-stray-input {a copy with another transistor's gate labelled inp fails naming it as a stray on inp, and nothing else} -body {
    lassign [lone_gate $clean_folder] x y length width
    set center_x [expr {($x + $length / 2.0) * 0.005}]
    set center_y [expr {($y + $width / 2.0) * 0.005}]
    lassign [check_gds [damaged inp $center_x $center_y]] status output
    puts [join [lines $output FAIL] \n]
    set where [format "(%.3f, %.3f)" [expr {$x * 0.005}] [expr {$y * 0.005}]]
    list $status [llength [lines $output "FAIL a transistor gated by inp at $where um is not on the pair's tail *, with its source on *"]] \
        [llength [lines $output "pair row"]] [lsearch -all -inline -glob [split $output \n] "LAYOUT CHECK *"]
} -result {1 1 3 {{LAYOUT CHECK FAIL: 1 fault}}}

tcltest::test check-pair-most-first {the tail is the node with the most gated transistors when it comes first} -body {
    pair_found [list [fet inp 0 n1 tail] [fet inn 200 d1 tail] [fet inp 400 n1 tail] [fet inp 600 n2 side side] [fet inn 800 d2 side side]]
} -result {tail 3 {{a transistor gated by inp at (3.000, 0.000) um is not on the pair's tail tail, with its source on side} {a transistor gated by inn at (4.000, 0.000) um is not on the pair's tail tail, with its source on side}}}

tcltest::test check-pair-most-last {the tail is the node with the most gated transistors when it comes last} -body {
    pair_found [list [fet inp 600 n2 side side] [fet inn 800 d2 side side] [fet inp 0 n1 tail] [fet inn 200 d1 tail] [fet inp 400 n1 tail]]
} -result {tail 3 {{a transistor gated by inp at (3.000, 0.000) um is not on the pair's tail tail, with its source on side} {a transistor gated by inn at (4.000, 0.000) um is not on the pair's tail tail, with its source on side}}}

tcltest::test check-pair-one-input {a node that holds more transistors but only of inp is not the tail} -body {
    pair_found [list [fet inp 0 a side side] [fet inp 200 b side side] [fet inp 400 c side side] [fet inp 600 n1 tail] [fet inn 800 d1 tail]]
} -result {tail 2 {{a transistor gated by inp at (0.000, 0.000) um is not on the pair's tail tail, with its source on side} {a transistor gated by inp at (1.000, 0.000) um is not on the pair's tail tail, with its source on side} {a transistor gated by inp at (2.000, 0.000) um is not on the pair's tail tail, with its source on side}}}

tcltest::test check-pair-tied {two nodes that hold as many gated transistors leave the tail undecided} -body {
    pair_found [list [fet inp 0 n1 tail] [fet inn 200 d1 tail] [fet inp 400 n2 side side] [fet inn 600 d2 side side]]
} -result {{} 0 {{the pair's tail is undecided: side and tail each hold 2 transistors gated by inp or inn}}}

tcltest::test check-pair-shared-drains {a pair whose drains are one node fails, because that node ties with the tail} -body {
    pair_found [list [fet inp 0 n1 tail] [fet inn 200 n1 tail]]
} -result {{} 0 {{the pair's tail is undecided: n1 and tail each hold 2 transistors gated by inp or inn}}}

tcltest::test check-pair-shorted {a pair transistor with both terminals on the tail fails} -body {
    pair_found [list [fet inp 0 n1 tail] [fet inn 200 d1 tail] [fet inp 400 tail tail]]
} -result {tail 3 {{a transistor gated by inp at (2.000, 0.000) um has both terminals on the pair's tail tail}}}

tcltest::test check-pair-stray-floating {a stray whose terminals are both off its body is named by both} -body {
    pair_found [list [fet inp 0 n1 tail] [fet inn 200 d1 tail] [fet inn 400 a b vss]]
} -result {tail 2 {{a transistor gated by inn at (2.000, 0.000) um is not on the pair's tail tail, with its terminals on a and b}}}

tcltest::test check-pair-no-shared-node {gated transistors with no node shared by inp and inn fail} -body {
    pair_found [list [fet inp 0 n1 a] [fet inn 200 d1 b]]
} -result {{} 0 {{no node is shared by transistors gated by inp and by inn}}}

tcltest::test check-pair-no-input {transistors without a gate on inp or inn fail} -body {
    pair_found [list [fet vbp 0 out vdd vdd]]
} -result {{} 0 {{no transistor has its gate on inp or inn}}}

tcltest::test check-missing-gds {a missing GDS fails} -body {
    lassign [check_gds build/gds/nothing.gds] status output
    list $status [llength [lines $output "FAIL there is no GDS"]]
} -result {1 1}

tcltest::test check-missing-cell {a cell that the GDS does not hold fails} -body {
    lassign [check_gds build/gds/opamp_ifc.gds opamp_nokit] status output
    list $status [llength [lines $output "FAIL the GDS * holds no cell opamp_nokit"]]
} -result {1 1}

interp delete $procedures
tcltest::cleanupTests
