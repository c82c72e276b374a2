# Datasheet generator

lappend auto_path tcl
package require fujis

# Write a values file with some lines
proc values_file {name lines} {
    set path [file join [tcltest::temporaryDirectory] $name.csv]
    fujis::write_text $path [join $lines \n]\n
    return $path
}

tcltest::test datasheet-csv-quoted {a quoted field with a comma is one field} -body {
    fujis::datasheet::csv {sigma_vos,"tt vcm=0.4, sigma of 40 samples",1.41,mV,layout}
} -result {sigma_vos {tt vcm=0.4, sigma of 40 samples} 1.41 mV layout}

tcltest::test datasheet-values {signoff's values are gathered by row} -body {
    set path [values_file good {row,where,value,unit,netlist {ugf,tt cload=5p vcm=0.4,11.4,MHz,layout} {ugf,ss_cold cload=5p vcm=0.4,10.6,MHz,layout}}]
    dict get [fujis::datasheet::values $path] ugf
} -cleanup {
    file delete $path
} -result {{{tt cload=5p vcm=0.4} 11.4 MHz} {{ss_cold cload=5p vcm=0.4} 10.6 MHz}}

tcltest::test datasheet-values-header {a values file without signoff's header is refused} -body {
    set path [values_file header {row,value {ugf,11.4}}]
    fujis::datasheet::values $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {fujis::datasheet: * does not start with the header of signoff's values}

tcltest::test datasheet-values-garbled {a value that is not a number is refused} -body {
    set path [values_file garbled {row,where,value,unit,netlist {ugf,tt,fast,MHz,layout}}]
    fujis::datasheet::values $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {fujis::datasheet: * gives ugf at tt the value "fast"}

tcltest::test datasheet-values-missing {a missing values file is refused} -body {
    fujis::datasheet::values build/nothing/values.csv
} -returnCodes error -result {fujis::datasheet: there is no build/nothing/values.csv: run signoff run first}

tcltest::test datasheet-rows {the rows come from the locked limits and the project's configuration} -body {
    set rows [fujis::datasheet::rows signoff/opamp_ifc.toml]
    set names [lmap row $rows {dict get $row name}]
    set settling [lindex [lmap row $rows {expr {[dict get $row name] eq "settling" ? $row : [continue]}}] 0]
    list [expr {"dc_gain" in $names}] [expr {"gain_margin" in $names}] [dict get $settling stretch]
} -result {1 1 true}

tcltest::test datasheet-engineering-prefixes {a value just under and just over each prefix boundary takes the lower and the higher prefix} -body {
    lmap power {-15 -12 -9 -6 -3 0 3 6 9 12} {
        list [fujis::datasheet::engineering [expr {0.9999 * 10.0 ** $power}] Hz] [fujis::datasheet::engineering [expr {1.001 * 10.0 ** $power}] Hz]
    }
} -result {{{999.9 aHz} {1.001 fHz}} {{999.9 fHz} {1.001 pHz}} {{999.9 pHz} {1.001 nHz}} {{999.9 nHz} {1.001 µHz}} {{999.9 µHz} {1.001 mHz}} {{999.9 mHz} {1.001 Hz}} {{999.9 Hz} {1.001 kHz}} {{999.9 kHz} {1.001 MHz}} {{999.9 MHz} {1.001 GHz}} {{999.9 GHz} {1.001 THz}}}

tcltest::test datasheet-engineering-rounding {a value that rounds up to 1000 takes the higher prefix} -body {
    list [fujis::datasheet::engineering 999.94 Hz] [fujis::datasheet::engineering 999.96 Hz]
} -result {{999.9 Hz} {1 kHz}}

tcltest::test datasheet-engineering-figures {the model table's figures read with a prefix, capacitance in pF} -body {
    list [fujis::datasheet::engineering 1.23e+07 Hz] [fujis::datasheet::engineering 7.334e-13 F p] [fujis::datasheet::engineering 2593 Hz] \
        [fujis::datasheet::engineering 5011]
} -result {{12.3 MHz} {0.7334 pF} {2.593 kHz} 5011}

tcltest::test datasheet-engineering-zero {zero reads 0 with and without a unit} -body {
    list [fujis::datasheet::engineering 0 Hz] [fujis::datasheet::engineering 0.0] [fujis::datasheet::engineering -0.0 F p]
} -result {{0 Hz} 0 {0 pF}}

tcltest::test datasheet-engineering-negative {a negative value keeps its sign and takes its prefix by magnitude} -body {
    list [fujis::datasheet::engineering -484.6e-6 V] [fujis::datasheet::engineering -0.4846]
} -result {{-484.6 µV} -0.4846}

tcltest::test datasheet-engineering-plain {a unit without a prefix, such as %, gets decimals and never an exponent} -body {
    list [fujis::datasheet::engineering 8.598e-06 %] [fujis::datasheet::engineering 0.0003683] [fujis::datasheet::engineering 123456 dB]
} -result {{0.000008598 %} 0.0003683 {123500 dB}}

foreach {name arguments pattern} {
    word {fast Hz} {fujis::datasheet: "fast" is not a number}
    empty {{} Hz} {fujis::datasheet: "" is not a number}
    infinite {Inf Hz} {fujis::datasheet: "Inf" is not a number}
    prefix {1 Hz x} {fujis::datasheet: "x" is not an SI prefix}
    unit {1 % p} {fujis::datasheet: the unit "%" takes no SI prefix}
} {
    tcltest::test datasheet-engineering-refuse-$name "a figure with a bad $name is refused" -body {
        fujis::datasheet::engineering {*}$arguments
    } -returnCodes error -result $pattern
}

tcltest::test datasheet-current {the committed datasheet is what fujis::datasheet writes from the present signoff run, but for the GDS's hash} -body {
    puts "datasheet.test: writing the datasheet again"
    set out [file join [tcltest::makeDirectory datasheet] opamp_ifc_datasheet.md]
    fujis::datasheet opamp_ifc -out $out -root [tcltest::makeDirectory datasheet_runs]
    set texts {}
    # Leave out the verdict line, which names the GDS by its hash, and that changes with every build
    foreach path [list $out doc/opamp_ifc_datasheet.md] {
        lappend texts [lsearch -all -inline -not -glob [split [fujis::read_text $path] \n] {SIGNOFF *}]
    }
    expr {[lindex $texts 0] eq [lindex $texts 1]}
} -result 1

tcltest::cleanupTests
