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
    array unset ::env CHECK_*
    return [list $status $output]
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

if {![file readable build/gds/opamp_ifc.gds]} {
    error "build/gds/opamp_ifc.gds is missing: run make layout first"
}

# Read where the rows and the ring lie from a check of the built GDS
lassign [check_gds build/gds/opamp_ifc.gds] clean_status clean_output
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

tcltest::test check-missing-gds {a missing GDS fails} -body {
    lassign [check_gds build/gds/nothing.gds] status output
    list $status [llength [lines $output "FAIL there is no GDS"]]
} -result {1 1}

tcltest::test check-missing-cell {a cell that the GDS does not hold fails} -body {
    lassign [check_gds build/gds/opamp_ifc.gds opamp_nokit] status output
    list $status [llength [lines $output "FAIL the GDS * holds no cell opamp_nokit"]]
} -result {1 1}

tcltest::cleanupTests
