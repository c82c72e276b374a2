# gm/ID tables and lookups

lappend auto_path tcl
package require fujis

set dir [tcltest::makeDirectory tables]
puts "tables.test: building the test tables in $dir"
set built [fujis::tables -devices {nfet_01v8 pfet_01v8_lvt} -L {0.5 1} -corners tt -vds {0.3 0.9} -dir $dir]

# Read one row of a table
proc table_row {device length vds vgs} {
    set table [fujis::table::read [fujis::table::path $::dir tt 27 $device $length]]
    foreach row [dict get $table groups $vds] {
        if {abs([lindex $row 1] - $vgs) < 1e-6} {
            return $row
        }
    }
    error "no row at VDS $vds, VGS $vgs"
}

# Run a single device operating point
proc single_op {device length vds vgs} {
    set kit [fujis::kit]
    set model @m.x1.msky130_fd_pr__$device
    set sign [expr {[fujis::device $device] eq "n" ? "" : "-"}]
    set lines [list "* single device operating point" ".lib [dict get $kit library] tt" ".temp 27" \
        "vg g 0 $sign$vgs" "vd d 0 $sign$vds" "x1 d g 0 0 sky130_fd_pr__$device w=5 l=$length" \
        ".control" "save $model\[gm\] $model\[id\] $model\[gds\] $model\[cgg\] $model\[vdsat\] $model\[cdg\]" "op"]
    foreach quantity {gm id gds cgg vdsat cdg} {
        lappend lines "echo $quantity = \$&$model\[$quantity\]"
    }
    lappend lines .endc .end
    set run [fujis::spice::run [join $lines \n] -name single_$device -root [tcltest::makeDirectory runs] \
        -corner tt -expect {gm id gds cgg vdsat cdg}]
    set values [dict get $run values]
    dict with values {
        return [list [expr {abs($id) / 5}] [expr {$gm / abs($id)}] [expr {$gm / $gds}] \
            [expr {$gm / (2 * acos(-1) * abs($cgg))}] [expr {abs($vdsat)}] [expr {abs($cgg) / 5}] [expr {abs($cdg) / 5}]]
    }
}

# Compare a table row with an operating point
proc against_op {device length vds vgs} {
    set row [lrange [table_row $device $length $vds $vgs] 2 end]
    set single [single_op $device $length $vds $vgs]
    set worst 0.0
    foreach name {id_w gm_id gm_gds ft vdsat cgg_w cdg_w} table $row op $single {
        puts [format "%s L %s um, |VGS| %s V, |VDS| %s V: %-6s table %-12.5g operating point %-12.5g" \
            $device $length $vgs $vds $name $table $op]
        set worst [expr {max($worst, abs($table / $op - 1.0))}]
    }
    return $worst
}

# Largest gm/ID of one sweep
proc peak_gmid {device length vds} {
    set table [fujis::table::read [fujis::table::path $::dir tt 27 $device $length]]
    return [tcl::mathfunc::max {*}[lmap row [dict get $table groups $vds] {lindex $row 3}]]
}

tcltest::test tables-one-run-per-corner {the test set is one ngspice run at tt} -body {
    list [dict keys [dict get $built corners]] [llength [dict get $built corners tt files]]
} -result {tt 4}

tcltest::test tables-nfet-against-op {nfet_01v8 table row matches a single-device operating point within 2%} -body {
    expr {[against_op nfet_01v8 1 0.9 0.7] < 0.02}
} -result 1

tcltest::test tables-pfet-lvt-against-op {pfet_01v8_lvt table row matches a single-device operating point within 2%} -body {
    expr {[against_op pfet_01v8_lvt 0.5 0.3 0.5] < 0.02}
} -result 1

tcltest::test lookup-inside-edge {a gm/ID just inside the peak is found} -body {
    set peak [peak_gmid nfet_01v8 1 0.9]
    set found [fujis::lookup nfet_01v8 -L 1 -gmid [expr {$peak - 0.01}] -corner tt -vds 0.9 -dir $dir]
    expr {[dict get $found vgs] >= 0 && [dict get $found vgs] < 0.5}
} -result 1

tcltest::test lookup-past-edge {a gm/ID just past the peak fails} -body {
    set peak [peak_gmid nfet_01v8 1 0.9]
    fujis::lookup nfet_01v8 -L 1 -gmid [expr {$peak + 0.01}] -corner tt -vds 0.9 -dir $dir
} -returnCodes error -match glob -result {gm/ID * is beyond the table's range*}

tcltest::test lookup-vgs-edges {VGS at the sweep's end is found and just past it fails} -body {
    set inside [dict get [fujis::lookup nfet_01v8 -L 1 -vgs 1.8 -corner tt -dir $dir] vgs]
    set past [catch {fujis::lookup nfet_01v8 -L 1 -vgs 1.81 -corner tt -dir $dir} message]
    list [format %.2f $inside] $past [string match {VGS 1.81 V is beyond*} $message]
} -result {1.80 1 1}

tcltest::test lookup-inverse {VGS from gm/ID and gm/ID back from ID/W agree} -body {
    set forward [fujis::lookup nfet_01v8 -L 1 -gmid 12 -corner tt -dir $dir]
    set back [fujis::lookup nfet_01v8 -L 1 -idw [dict get $forward id_w] -corner tt -dir $dir]
    format %.2f [dict get $back gm_id]
} -result 12.00

tcltest::test lookup-vds-between {a VDS between two levels interpolates, one past them fails} -body {
    set middle [dict get [fujis::lookup nfet_01v8 -L 1 -gmid 12 -corner tt -vds 0.6 -dir $dir] vgs]
    set low [dict get [fujis::lookup nfet_01v8 -L 1 -gmid 12 -corner tt -vds 0.3 -dir $dir] vgs]
    set high [dict get [fujis::lookup nfet_01v8 -L 1 -gmid 12 -corner tt -vds 0.9 -dir $dir] vgs]
    list [expr {($middle - $low) * ($middle - $high) <= 0}] \
        [catch {fujis::lookup nfet_01v8 -L 1 -gmid 12 -corner tt -vds 1.0 -dir $dir}]
} -result {1 1}

tcltest::test lookup-length-outside {a length without a table fails} -body {
    fujis::lookup nfet_01v8 -L 2 -gmid 12 -corner tt -dir $dir
} -returnCodes error -result {L 2 um is outside the tables of nfet_01v8 at tt, which hold L = 0.5, 1 um}

tcltest::test lookup-corner-missing {a corner with no table fails} -body {
    fujis::lookup nfet_01v8 -L 1 -gmid 12 -corner ss -dir $dir
} -returnCodes error -match glob -result {no tables for corner ss at -40 C*}

tcltest::test lookup-unknown-device {an unknown device fails} -body {
    fujis::lookup nfet_09v9 -L 1 -gmid 12 -corner tt -dir $dir
} -returnCodes error -result {unknown device nfet_09v9: the kit has no sky130_fd_pr__nfet_09v9}

tcltest::test tables-unknown-device {fujis::tables refuses a device that is not a transistor} -body {
    fujis::tables -devices {res_xhigh_po_0p35} -corners tt -dir $dir
} -returnCodes error -match glob -result {unknown device res_xhigh_po_0p35: *}

tcltest::test tables-nokit {the made-up kit nokit is refused} -body {
    fujis::tables -devices nfet_01v8 -corners tt -kit nokit -dir $dir
} -returnCodes error -result {unknown kit nokit: fujis supports sky130A}

tcltest::test lookup-nokit {lookup refuses the made-up kit nokit} -body {
    fujis::lookup nfet_01v8 -L 1 -gmid 12 -corner tt -kit nokit -dir $dir
} -returnCodes error -result {unknown kit nokit: fujis supports sky130A}

tcltest::test tables-bad-options {a falling VDS list and an unknown option fail} -body {
    list [catch {fujis::tables -vds {0.9 0.3} -dir $dir} first] $first \
        [catch {fujis::tables -width 5 -dir $dir} second] [string match {fujis::tables: unknown option -width*} $second]
} -result {1 {-vds must rise without repeats, got "0.9 0.3"} 1 1}

# Garbled tables
foreach {name pattern} {
    table_text_value {*line 12: "0.1x" is not a finite number}
    table_short_row {*line 13: 8 values, expected 9}
    table_no_device {*the header has no device}
    table_vgs_falls {*line 13: VGS does not rise}
    table_nan {*line 12: "nan" is not a finite number}
    table_empty {*no rows}
} {
    tcltest::test garbled-$name "the garbled table $name is refused" -body {
        fujis::table::read tests/cases/fujis/$name.tsv
    } -returnCodes error -match glob -result "garbled table tests/cases/fujis/$name.tsv$pattern"
}

tcltest::test garbled-lookup {a lookup through a garbled table fails} -body {
    set folder [file join $dir garbled tt_27]
    file mkdir $folder
    file copy -force tests/cases/fujis/table_text_value.tsv [file join $folder nfet_01v8_l1.tsv]
    fujis::lookup nfet_01v8 -L 1 -gmid 12 -corner tt -dir [file join $dir garbled]
} -returnCodes error -match glob -result {garbled table *line 12*}

tcltest::test table-missing-file {a missing table file fails} -body {
    fujis::table::read tests/cases/fujis/no_such_table.tsv
} -returnCodes error -result {no table tests/cases/fujis/no_such_table.tsv}

# Review row 1 at ss, -40 C
set cold [file join $dir cold]
puts "tables.test: building ss tables of both PMOS types at W = 20 um"
fujis::tables -devices {pfet_01v8 pfet_01v8_lvt} -L {2 4} -corners ss -w 20 -vds {0.6 0.8 1.0 1.2 1.4} -dir $cold

# Solve a diode's VGS from the table
proc diode_vgs {device length current width} {
    set vds 1.0
    for {set step 0} {$step < 4} {incr step} {
        set vds [dict get [fujis::lookup $device -L $length -idw [expr {$current / $width}] -corner ss -vds $vds -dir $::cold] vgs]
    }
    return $vds
}

tcltest::test tables-pfet-svt-headroom {pfet_01v8 20/2 at 5 uA needs the kit notes' 1.24 V at ss, -40 C} -body {
    set vgs [diode_vgs pfet_01v8 2 5e-6 20]
    puts "pfet_01v8 20/2 diode at 5 uA, ss -40 C: table |VGS| [format %.3f $vgs] V, kit notes 1.24 V"
    expr {abs($vgs - 1.24) < 0.03}
} -result 1

tcltest::test tables-pfet-lvt-headroom {pfet_01v8_lvt 20/4 at 2.5 uA matches the kit notes' 40/4 at 5 uA, 0.78 V} -body {
    set vgs [diode_vgs pfet_01v8_lvt 4 2.5e-6 20]
    puts "pfet_01v8_lvt 20/4 diode at 2.5 uA, ss -40 C: table |VGS| [format %.3f $vgs] V, kit notes 0.78 V for 40/4 at 5 uA"
    expr {abs($vgs - 0.78) < 0.03}
} -result 1

tcltest::test tables-find-flat-peak {gm/ID with a flat run at its peak, as pfet_01v8 gives in deep weak inversion, is still found below it} -body {
    set rows {}
    foreach vgs {0 0.1 0.2 0.3 0.4 0.5 0.6} gmid {31.69 31.69 31.69 20 10 5 3} {
        lappend rows [list 1.2 $vgs 1e-9 $gmid 100 1e6 0.05 1e-15 1e-16]
    }
    set row [fujis::table::find $rows 3 7.5 gm/ID " 1/V"]
    format %.3f [lindex $row 1]
} -result 0.450

tcltest::test tables-find-bump {a gm/ID that rises again past its peak keeps only the falling run before the rise} -body {
    set rows {}
    foreach vgs {0 0.1 0.2 0.3 0.4 0.5} gmid {31.69 20 17.5 17.6 10 5} {
        lappend rows [list 1.2 $vgs 1e-9 $gmid 100 1e6 0.05 1e-15 1e-16]
    }
    fujis::table::find $rows 3 7 gm/ID " 1/V"
} -returnCodes error -result {gm/ID 7 1/V is beyond the table's range 17.5 1/V to 31.69 1/V}
