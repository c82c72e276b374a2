# Datasheet of a signed-off block

namespace eval fujis::datasheet {
    variable root build/datasheet
    variable corners {tt ss_cold ff_hot}

    # Units that take an SI prefix, and the prefixes by power of ten
    variable scaled {Hz F V A s W H Ω}
    variable prefixes {-18 a -15 f -12 p -9 n -6 µ -3 m 0 {} 3 k 6 M 9 G 12 T}
}

# A number to four significant digits, in decimals without an exponent
proc fujis::datasheet::decimal {value} {
    set rounded [format %.3e $value]
    if {$rounded == 0} {
        return 0
    }
    regexp {e([-+]\d+)$} $rounded -> power
    set places [expr {3 - [scan $power %d]}]
    if {$places <= 0} {
        return [format %.0f $rounded]
    }
    return [string trimright [string trimright [format %.${places}f $rounded] 0] .]
}

# A figure with its unit, and an SI prefix when the unit takes one
# The prefix keeps the mantissa from 1 to below 1000 unless one is asked for.
proc fujis::datasheet::engineering {value {unit ""} {prefix auto}} {
    variable scaled
    variable prefixes
    if {![fujis::finite $value]} {
        error "fujis::datasheet: \"$value\" is not a number"
    }
    set power 0
    if {$unit in $scaled} {
        if {$prefix ne "auto"} {
            set found [lsearch -exact [dict values $prefixes] $prefix]
            if {$found < 0} {
                error "fujis::datasheet: \"$prefix\" is not an SI prefix"
            }
            set power [lindex [dict keys $prefixes] $found]
        } elseif {[format %.3e $value] != 0} {
            # Take the power after rounding, so that 999.96 Hz reads 1 kHz
            regexp {e([-+]\d+)$} [format %.3e $value] -> exponent
            set power [expr {max(-18, min(12, 3 * int(floor([scan $exponent %d] / 3.0))))}]
        }
    } elseif {$prefix ne "auto"} {
        error "fujis::datasheet: the unit \"$unit\" takes no SI prefix"
    }
    set text [decimal [expr {$value / 10.0 ** $power}]]
    if {$unit eq ""} {
        return $text
    }
    return "$text [dict get $prefixes $power]$unit"
}

# Rows of the specification from the configuration and its included limits
proc fujis::datasheet::rows {config} {
    set files [list $config]
    set text [fujis::read_text $config]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set files [list $included $config]
    }
    set rows {}
    foreach path $files {
        set lines [split [fujis::read_text $path] \n]
        set current ""
        foreach line [concat $lines {{[[end]]}}] {
            set line [string trim $line]
            if {[string match {\[\[*\]\]} $line] || [string match {\[*\]} $line]} {
                if {$current ne "" && [dict exists $current name]} {
                    lappend rows $current
                }
                set current [expr {$line eq {[[spec]]} ? [dict create stretch false] : ""}]
                continue
            }
            if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
                continue
            }
            if {[regexp {^"(.*)"$} $value -> inner]} {
                set value $inner
            }
            dict set current $key $value
        }
    }
    return $rows
}

# Fields of one CSV line, some of them quoted
proc fujis::datasheet::csv {line} {
    set fields {}
    set rest $line
    while {1} {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $rest -> field separator rest] || [regexp {^([^,"]*)(,|$)(.*)$} $rest -> field separator rest]} {
            lappend fields $field
            if {$separator eq ""} {
                return $fields
            }
        } else {
            error "fujis::datasheet: a CSV line can't be read: $line"
        }
    }
}

# Values of every row at every case from signoff's values.csv
proc fujis::datasheet::values {path} {
    if {![file readable $path]} {
        error "fujis::datasheet: there is no $path: run signoff run first"
    }
    set lines [split [string trim [fujis::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "fujis::datasheet: $path does not start with the header of signoff's values"
    }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [csv $line]
        if {[llength $fields] != 5} {
            error "fujis::datasheet: $path has a line that is not five fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![fujis::finite $value]} {
            error "fujis::datasheet: $path gives $row at $where the value \"$value\""
        }
        dict lappend result $row [list $where $value $unit]
    }
    return $result
}

# One line of an SVG plot through points scaled onto a box
proc fujis::datasheet::polyline {points xmin xmax ymin ymax left top width height colour {logx 1}} {
    set coordinates {}
    foreach point $points {
        lassign $point x y
        set fx [expr {$logx ? (log10($x) - log10($xmin)) / (log10($xmax) - log10($xmin)) : ($x - $xmin) / ($xmax - $xmin)}]
        set fy [expr {($y - $ymin) / ($ymax - $ymin)}]
        if {$fx < 0 || $fx > 1} {
            continue
        }
        set fy [expr {max(0.0, min(1.0, $fy))}]
        lappend coordinates [format "%.1f,%.1f" [expr {$left + $fx * $width}] [expr {$top + (1 - $fy) * $height}]]
    }
    return "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\" points=\"[join $coordinates]\"/>"
}

# A framed panel with labelled ticks
proc fujis::datasheet::panel {left top width height xticks yticks xmin xmax ymin ymax title {logx 1}} {
    set lines [list "<rect x=\"$left\" y=\"$top\" width=\"$width\" height=\"$height\" fill=\"none\" stroke=\"#888\"/>" \
        "<text x=\"[expr {$left + 4}]\" y=\"[expr {$top + 14}]\" font-size=\"12\" font-family=\"sans-serif\">$title</text>"]
    foreach {value label} $xticks {
        set fx [expr {$logx ? (log10($value) - log10($xmin)) / (log10($xmax) - log10($xmin)) : ($value - $xmin) / ($xmax - $xmin)}]
        set x [expr {$left + $fx * $width}]
        lappend lines "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"[expr {$top + $height}]\" stroke=\"#ddd\"/>" \
            "<text x=\"$x\" y=\"[expr {$top + $height + 14}]\" font-size=\"10\" text-anchor=\"middle\" font-family=\"sans-serif\">$label</text>"
    }
    foreach value $yticks {
        set y [expr {$top + (1 - ($value - $ymin) / double($ymax - $ymin)) * $height}]
        lappend lines "<line x1=\"$left\" y1=\"$y\" x2=\"[expr {$left + $width}]\" y2=\"$y\" stroke=\"#ddd\"/>" \
            "<text x=\"[expr {$left - 4}]\" y=\"[expr {$y + 4}]\" font-size=\"10\" text-anchor=\"end\" font-family=\"sans-serif\">$value</text>"
    }
    return $lines
}

# Bode plot of the open loop at the corners
proc fujis::datasheet::bode {responses path} {
    set colours {tt #1f77b4 ss_cold #2ca02c ff_hot #d62728}
    set lines [list {<svg xmlns="http://www.w3.org/2000/svg" width="640" height="520">} {<rect width="640" height="520" fill="white"/>}]
    set ticks {1 1Hz 100 100Hz 1e4 10kHz 1e6 1MHz 1e8 100MHz 1e10 10GHz}
    lappend lines {*}[panel 60 20 560 200 $ticks {-40 0 40 80} 1 1e10 -60 90 "Gain (dB)"]
    lappend lines {*}[panel 60 280 560 200 $ticks {-270 -180 -90 0} 1 1e10 -300 10 "Phase (deg)"]
    set y 500
    set x 60
    dict for {corner points} $responses {
        set colour [dict get $colours $corner]
        lappend lines [polyline [lmap point $points {list [lindex $point 0] [lindex $point 1]}] 1 1e10 -60 90 60 20 560 200 $colour]
        lappend lines [polyline [lmap point $points {list [lindex $point 0] [lindex $point 2]}] 1 1e10 -300 10 60 280 560 200 $colour]
        lappend lines "<text x=\"$x\" y=\"515\" font-size=\"11\" fill=\"$colour\" font-family=\"sans-serif\">$corner</text>"
        incr x 90
    }
    lappend lines {</svg>}
    write $path [join $lines \n]
}

# Step response of the tran bench
proc fujis::datasheet::step {points path} {
    set lines [list {<svg xmlns="http://www.w3.org/2000/svg" width="640" height="280">} {<rect width="640" height="280" fill="white"/>}]
    lappend lines {*}[panel 60 20 560 220 {0 0us 1e-6 1us 2e-6 2us 3e-6 3us 4e-6 4us 5e-6 5us} {0.2 0.4 0.6 0.8 1.0} 0 5e-6 0.1 1.1 "Output (V), tt" 0]
    lappend lines [polyline $points 0 5e-6 0.1 1.1 60 20 560 220 #1f77b4 0] {</svg>}
    write $path [join $lines \n]
}

# Write a file
proc fujis::datasheet::write {path text} {
    file mkdir [file dirname $path]
    fujis::write_text $path $text\n
}

# Write the datasheet of a block from its last signoff run
proc fujis::datasheet {block args} {
    variable datasheet::root
    variable datasheet::corners
    set options [fujis::options $args [list -config signoff/$block.toml -out doc/${block}_datasheet.md -root $root] fujis::datasheet]
    set report_path build/signoff/$block/report.json
    set values_path build/signoff/$block/spec/values.csv
    set netlist_path build/signoff/$block/netlists/$block.spice
    foreach path [list $report_path $netlist_path] {
        if {![file readable $path]} {
            error "fujis::datasheet: there is no $path: run signoff run first"
        }
    }
    set values [datasheet::values $values_path]
    set rows [datasheet::rows [dict get $options -config]]
    set report [fujis::read_text $report_path]
    if {![regexp {"verdict":\s*"(\w+)"} $report -> verdict] || ![regexp {"version":\s*"([^"]+)"} $report -> version]} {
        error "fujis::datasheet: $report_path names no verdict or version"
    }
    if {![regexp "\"build/gds/$block.gds\":\\s*\"(\[0-9a-f\]+)\"" $report -> gds_hash]} {
        error "fujis::datasheet: $report_path names no GDS of $block"
    }
    set figures_folder [file rootname [dict get $options -out]]
    set media [file tail $figures_folder]

    # Open loop at the three corners and the tran bench at tt, on the extracted netlist
    set kit [fujis::kit]
    set netlist [fujis::read_text $netlist_path]
    set runs {}
    foreach name $corners {
        set corner [lsearch -inline -index 1 $fujis::size::corners $name]
        lappend runs [list ac_$name [join [concat [fujis::evaluate::header $kit $corner] \
            [list $netlist "vvdd vdd 0 [dict get $corner vdd]" "vvss vss 0 0"] [fujis::evaluate::open_loop xdut $block "" 0.4 1 5p] \
            [list ".control" "ac dec 20 1 10g" "wrdata response.data v(out)" ".endc" ".end"]] \n] $name {}]
    }
    lappend runs [list step [fujis::evaluate::step_deck $block [fujis::evaluate::header $kit [lindex $fujis::size::corners 0]] $netlist 1.8] \
        tt settle_ns]
    set results [fujis::spice::batch $runs -jobs 4 -kit [dict get $kit name] -root [dict get $options -root]]
    set responses {}
    foreach name $corners {
        set points [fujis::fit::read [file join [dict get $results ac_$name folder] response.data]]
        dict set responses $name [fujis::model::bode $points]
    }
    datasheet::bode $responses $figures_folder/bode.svg
    # Keep one point in five of the transient
    set wave [fujis::spice::wave [file join [dict get $results step folder] wave.data]]
    set kept {}
    for {set index 0} {$index < [llength $wave]} {incr index 5} {
        lappend kept [lrange [lindex $wave $index] 0 1]
    }
    datasheet::step $kept $figures_folder/step.svg

    # Predictions against the extracted block
    set compared [fujis::verify $block -extracted 1 -netlist $netlist_path -corners $corners -root [file join [dict get $options -root] verify]]

    # Layout picture and symbol
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    exec $python layout/picture.py build/gds/$block.gds $figures_folder/layout.png 2>@1
    file mkdir $::env(HOME)/.xschem
    exec sh -c "cd designs/$block/xschem && xschem -q -x --rcfile ./xschemrc --svg --plotfile [file normalize $figures_folder/symbol.svg] $block.sym" 2>@1
    if {![file exists $figures_folder/symbol.svg]} {
        error "fujis::datasheet: xschem wrote no symbol picture"
    }
    set lines {}
    lappend lines "# $block datasheet" "" \
        "Generated by fujis::datasheet from build/signoff/$block/report.json and spec/values.csv of the signoff run below, with the\
plots and the model table simulated on that run's extracted netlist. Do not edit." "" \
        "`$block` is a two-stage amplifier with indirect feedback compensation and its own bias reference, for the PTAT core of a temperature monitor." "" \
        "!\[symbol\]($media/symbol.svg)" "" "## Pins" "" "| Pin | Direction | Description |" "|---|---|---|" \
        "| `inp` | input | non-inverting input |" "| `inn` | input | inverting input |" "| `out` | output | amplifier output, up to 5 pF |" \
        "| `vdd` | supply | 1.8 V |" "| `vss` | supply | ground and substrate |" "" \
        "## Conditions" "" "| Condition | Value |" "|---|---|" "| Supply | 1.8 V |" "| Load | 5 pF |" "| Input level | 0.4 V and 0.7 V |" \
        "| Corners | tt 27 °C; ss −40 °C with res and cap high; ff 125 °C with res and cap low; and the ten crossings of `signoff/$block.toml` |" ""

    # Every row over the corners
    lappend lines "## Specification" "" "Least, typical (tt, the first input level) and greatest value over every corner and input level, on the extracted block." "" \
        "| Row | Limit | Min | Typ | Max | Unit | Kind |" "|---|---|---|---|---|---|---|"
    foreach row $rows {
        if {[dict exists $row cell] && [dict get $row cell] ne $block} {
            continue
        }
        set name [dict get $row name]
        if {![dict exists $values $name]} {
            continue
        }
        set cases [dict get $values $name]
        set numbers [lmap case $cases {lindex $case 1}]
        set limit [string trim "[expr {[dict exists $row min] ? ">= [dict get $row min]" : ""}] [expr {[dict exists $row max] ? "<= [dict get $row max]" : ""}]"]

        # Format the typical value outside expr, which would turn it back into a number with an exponent
        set typical [lindex [lsearch -inline -glob -index 0 $cases "tt*"] 1]
        if {$typical ne ""} {
            set typical [datasheet::engineering $typical]
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" $name $limit [datasheet::engineering [tcl::mathfunc::min {*}$numbers]] \
            $typical [datasheet::engineering [tcl::mathfunc::max {*}$numbers]] \
            [lindex $cases 0 2] [expr {[dict get $row stretch] eq "true" ? "stretch" : "binding"}]]
    }

    # Model against the block
    lappend lines "" "## Model and extracted block" "" "The sizer's predictions from the schematic's operating point against the extracted block, inputs at 0.4 V (`fujis::verify -extracted`)." "" \
        "| Figure | [join $corners { | }] |" "|---[string repeat |--- [llength $corners]]|"
    # Capacitance in pF, as the specification gives cc
    foreach {figure unit prefix} {dc_gain "" auto fun_hz Hz auto pm_deg deg auto gm_db dB auto f1_hz Hz auto fn_hz Hz auto cc_f F p fz_hz Hz auto} {
        set cells {}
        foreach name $corners {
            set row [lindex [lmap row [dict get $compared rows] {expr {[dict get $row where] eq "$name vcm=0.4" && [dict get $row name] eq $figure ? $row : [continue]}}] 0]
            lappend cells "[datasheet::engineering [dict get $row predicted] $unit $prefix] / [datasheet::engineering [dict get $row simulated] $unit $prefix]"
        }
        lappend lines "| $figure, predicted / extracted | [join $cells { | }] |"
    }

    lappend lines "" "## Frequency response" "" "Open-loop gain and phase with 5 pF, inputs at 0.4 V, at tt, ss_cold and ff_hot." "" "!\[Bode plot\]($media/bode.svg)" "" \
        "## Step response" "" "The tran bench at tt: a gain of −1 around 0.55 V, the output stepping from 0.8 V to 0.3 V at 1 µs and back at 3 µs." "" "!\[Step response\]($media/step.svg)" "" \
        "## Layout" "" "!\[Layout\]($media/layout.png)" "" \
        "Area [datasheet::engineering [lindex [dict get $values area] 0 1]] µm² (bounding box)." "" \
        "## Sign-off" "" "SIGNOFF $verdict $block, `signoff run signoff/$block.toml` with signoff $version on the GDS of SHA-256 `[string range $gds_hash 0 15]…`."
    datasheet::write [dict get $options -out] [join $lines \n]
    puts "datasheet: wrote [dict get $options -out] and $figures_folder"
    return [dict get $options -out]
}
