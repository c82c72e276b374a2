# Datasheet generator

lappend auto_path tcl
package require fujis

# Write a values file with some lines
proc values_file {name lines} {
    set path [file join [tcltest::temporaryDirectory] $name.csv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

tcltest::test sheet-csv-quoted {a quoted field with a comma is one field} -body {
    fujis::sheet::csv {sigma_vos,"tt vcm=0.4, sigma of 40 samples",1.41,mV,layout}
} -result {sigma_vos {tt vcm=0.4, sigma of 40 samples} 1.41 mV layout}

tcltest::test sheet-values {signoff's values are gathered by row} -body {
    set path [values_file good {row,where,value,unit,netlist {ugf,tt cload=5p vcm=0.4,11.4,MHz,layout} {ugf,ss_cold cload=5p vcm=0.4,10.6,MHz,layout}}]
    dict get [fujis::sheet::values $path] ugf
} -cleanup {
    file delete $path
} -result {{{tt cload=5p vcm=0.4} 11.4 MHz} {{ss_cold cload=5p vcm=0.4} 10.6 MHz}}

tcltest::test sheet-values-header {a values file without signoff's header is refused} -body {
    set path [values_file header {row,value {ugf,11.4}}]
    fujis::sheet::values $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {fujis::sheet: * does not start with the header of signoff's values}

tcltest::test sheet-values-garbled {a value that is not a number is refused} -body {
    set path [values_file garbled {row,where,value,unit,netlist {ugf,tt,fast,MHz,layout}}]
    fujis::sheet::values $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {fujis::sheet: * gives ugf at tt the value "fast"}

tcltest::test sheet-values-missing {a missing values file is refused} -body {
    fujis::sheet::values build/nothing/values.csv
} -returnCodes error -result {fujis::sheet: there is no build/nothing/values.csv: run signoff run first}

tcltest::test sheet-rows {the rows come from the locked limits and the project's configuration} -body {
    set rows [fujis::sheet::rows signoff/opamp_ifc.toml]
    set names [lmap row $rows {dict get $row name}]
    set settling [lindex [lmap row $rows {expr {[dict get $row name] eq "settling" ? $row : [continue]}}] 0]
    list [expr {"dc_gain" in $names}] [expr {"gain_margin" in $names}] [dict get $settling stretch]
} -result {1 1 true}

tcltest::test sheet-current {the committed datasheet is what fujis::sheet writes from the present signoff run, but for the GDS's hash} -body {
    puts "sheet.test: writing the datasheet again"
    set out [file join [tcltest::makeDirectory sheet] opamp_ifc_datasheet.md]
    fujis::sheet opamp_ifc -out $out -root [tcltest::makeDirectory sheet_runs]
    set texts {}
    foreach path [list $out doc/opamp_ifc_datasheet.md] {
        set channel [open $path]
        # The verdict line names the GDS by its hash, which changes with every build
        set text [string map {sheet/opamp_ifc_datasheet/ opamp_ifc_datasheet/} [read $channel]]
        lappend texts [lsearch -all -inline -not -glob [split $text \n] {SIGNOFF *}]
        close $channel
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

tcltest::cleanupTests
