# CACE datasheet run, with plain ngspice in its place when CACE can't run

namespace eval fujis::cace {
    variable root build/cace

    # What each bench prints for each datasheet result, and the scale from that to the datasheet's unit
    variable printed {
        gain_db {gain_db 1} ugf {ugf_mhz 1} pm_deg {pm_deg 1} idd {idd_ua 1} cc {cc_pf 1}
        ref_ratio {ref_ratio 1} settle {settle_ns 1} sigma_vos {sigma_vos_mv 1} psrr_db {psrr_db 1}
    }
}

# Corner files and the ngspice start-up file that the templates include
proc fujis::cace::setup {kit folder} {
    file mkdir $folder/corners
    foreach corner $fujis::size::corners {
        fujis::write_text $folder/corners/[dict get $corner name].spice [join [fujis::evaluate::header $kit $corner] \n]\n
    }

    # The typical corner with the kit's mismatch switched on, at a fixed seed
    set mismatch [lreplace [fujis::evaluate::header $kit [lindex $fujis::size::corners 0]] 1 1 ".param MC_MM_SWITCH=1"]
    fujis::write_text $folder/corners/tt_mm.spice [join [concat $mismatch [list ".option seed=1"]] \n]\n
    set lines {}
    foreach line [split [fujis::read_text [file join [dict get $kit models] spinit]] \n] {
        if {[regexp {^\s*set\s} $line]} {
            lappend lines [string trim $line]
        }
    }
    # Let the benches' own includes, relative to the project, resolve in CACE's run folders
    lappend lines "set num_threads=1" "setcs sourcepath = ( \$sourcepath [pwd] )"
    fujis::write_text $folder/spiceinit [join $lines \n]\n
}

# Parse the table of a CACE summary into rows of parameter, result, limits, values and status
proc fujis::cace::summary {path} {
    if {![file readable $path]} {
        error "there is no CACE summary at $path"
    }
    set text [fujis::read_text $path]
    if {![regexp -line {^\*\*netlist source\*\*:\s*(\S+)} $text -> source]} {
        error "the CACE summary $path names no netlist source"
    }
    set rows {}
    set header 0
    foreach line [split $text \n] {
        if {![string match |* [string trim $line]]} {
            continue
        }
        # Drop the zero-width spaces that CACE writes in empty cells
        set cells [lmap cell [lrange [split [string trim $line] |] 1 end-1] {string trim [string map [list \u200b ""] $cell]}]
        if {[lindex $cells 0] eq "Parameter"} {
            set header 1
            continue
        }
        if {[string match :-* [lindex $cells 0]]} {
            continue
        }
        if {!$header || [llength $cells] != 10} {
            error "the CACE summary $path has a row that is not of ten cells: [string trim $line]"
        }
        lassign $cells display tool result min_limit min_value typ_target typ_value max_limit max_value status
        if {![regexp {^(Pass|Fail|Skip)} $status -> verdict]} {
            error "the CACE summary $path gives $result the status \"$status\""
        }
        lappend rows [dict create display $display tool $tool result $result min_limit $min_limit min_value $min_value \
            max_limit $max_limit max_value $max_value status $verdict]
    }
    if {![llength $rows]} {
        error "the CACE summary $path holds no result"
    }
    return [dict create source $source rows $rows text $text]
}

# Number and unit of a summary cell
proc fujis::cace::cell {text} {
    if {![regexp {^([-+0-9.eE]+)\s*(\S*)$} $text -> number unit] || ![fujis::finite $number]} {
        error "the CACE summary cell \"$text\" is not a number with a unit"
    }
    return [list $number $unit]
}

# One judged row of the summary; a stretch row is judged and marked, and never fails the run
proc fujis::cace::row {entry result least most cace} {
    set verdict [expr {[judge $least $entry] eq "Pass" && [judge $most $entry] eq "Pass" ? "Pass" : "Fail"}]
    set stretch [dict exists $entry stretch]
    return [dict create display [dict get $entry display] result $result unit [dict get $entry unit] \
        minimum [expr {[dict exists $entry minimum] ? [dict get $entry minimum] : ""}] least $least \
        maximum [expr {[dict exists $entry maximum] ? [dict get $entry maximum] : ""}] most $most cace $cace \
        verdict $verdict status [expr {$stretch ? "$verdict (stretch)" : $verdict}]]
}

# The project's judgement of CACE's rows, against the limits of the datasheet's writer
proc fujis::cace::rejudge {rows} {
    set entries {}
    dict for {name parameter} $fujis::emit::parameters {
        dict for {result entry} [dict get $parameter results] {
            dict set entries $result $entry
        }
    }
    set judged {}
    set seen {}
    foreach cace $rows {
        set result [dict get $cace result]
        if {$result eq "area" && [dict get $cace tool] eq "magic_area" && [dict get $cace status] eq "Skip"} {
            continue
        }
        if {![dict exists $entries $result]} {
            error "CACE reports $result, which the datasheet's writer does not hold"
        }
        if {[dict get $cace status] eq "Skip"} {
            error "CACE skipped $result"
        }
        set entry [dict get $entries $result]

        # Read the value that CACE compared with each limit, in the datasheet's unit
        set values {}
        foreach side {min max} {
            set text [dict get $cace ${side}_value]
            if {$text eq ""} {
                continue
            }
            lassign [cell $text] number unit
            if {$unit ne [dict get $entry unit]} {
                error "CACE gives $result in \"$unit\", where the datasheet asks for \"[dict get $entry unit]\""
            }
            lappend values $number
        }
        if {![llength $values]} {
            error "CACE gives no value of $result"
        }
        lappend judged [row $entry $result [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] [dict get $cace status]]
        lappend seen $result
    }
    foreach result [dict keys $entries] {
        if {$result ni $seen} {
            error "CACE's summary holds no $result"
        }
    }
    return $judged
}

# Summary table of judged rows
proc fujis::cace::table {rows} {
    set lines [list "| Parameter | Result | Min limit | Least | Max limit | Greatest | CACE | Status |" "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {}
        lappend lines [format "| %s | %s | %s | %.5g %s | %s | %.5g %s | %s | %s |" $display $result \
            [expr {$minimum eq "" ? "" : "$minimum $unit"}] $least $unit [expr {$maximum eq "" ? "" : "$maximum $unit"}] \
            $most $unit [expr {$cace eq "" ? "not run" : $cace}] $status]
    }
    return [join $lines \n]
}

# Judge one value against the datasheet's limits
proc fujis::cace::judge {value limits} {
    if {![fujis::finite $value]} {
        error "the value \"$value\" is not a number"
    }
    if {[dict exists $limits minimum] && $value < [dict get $limits minimum]} {
        return Fail
    }
    if {[dict exists $limits maximum] && $value > [dict get $limits maximum]} {
        return Fail
    }
    return Pass
}

# Replace each include of a project file with the file itself
proc fujis::cace::inline {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(designs/\S+)$} [string trim $line] -> path]} {
            lappend lines {*}[lrange [split [fujis::read_text $path] \n] 1 end]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The same benches as plain ngspice control scripts, on xschem's netlist of the schematic
proc fujis::cace::fallback {block kit corners netlist folder jobs} {
    variable printed
    set cell [fujis::read_text $netlist]
    set runs {}
    set cases {}
    dict for {name parameter} $fujis::emit::parameters {
        set bench [inline [fujis::read_text designs/$block/benches/[dict get $parameter bench].sp]]
        set levels [expr {"vcm" in [dict get $parameter conditions] ? {0.4 0.7} : {""}}]
        set own $corners
        if {[dict exists $parameter corner]} {
            set mismatch [lreplace [fujis::evaluate::header $kit [lindex $fujis::size::corners 0]] 1 1 ".param MC_MM_SWITCH=1"]
            set own [list [dict merge [lindex $fujis::size::corners 0] {name tt_mm}]]
        }
        foreach corner $own {
            foreach vcm $levels {
                set run [string map {. p} "${name}_[dict get $corner name][expr {$vcm eq "" ? "" : "_$vcm"}]"]
                if {[dict get $corner name] eq "tt_mm"} {
                    set deck [concat $mismatch [list ".option seed=1"]]
                } else {
                    set deck [fujis::evaluate::header $kit $corner]
                }
                lappend deck ".param vdd=[dict get $corner vdd] cload=5p" $cell
                if {$vcm ne ""} {
                    lappend deck ".param vcm=$vcm"
                }
                lappend deck {*}[lrange [split $bench \n] 1 end]
                set expect [lmap result [dict keys [dict get $parameter results]] {lindex [dict get $printed $result] 0}]
                lappend runs [list $run [join $deck \n] [dict get $corner name] $expect]
                lappend cases [list $name $run [dict get $corner name] $vcm]
            }
        }
    }
    set results [fujis::spice::batch $runs -jobs $jobs -kit [dict get $kit name] -root $folder/fallback]

    # Worst case of each result over the corners and levels
    set rows {}
    dict for {name parameter} $fujis::emit::parameters {
        dict for {result entry} [dict get $parameter results] {
            lassign [dict get $printed $result] figure scale
            set values {}
            foreach case $cases {
                lassign $case case_name run
                if {$case_name eq $name} {
                    lappend values [expr {$scale * [dict get $results $run values $figure]}]
                }
            }
            set least [tcl::mathfunc::min {*}$values]
            set most [tcl::mathfunc::max {*}$values]
            lappend rows [row $entry $result $least $most ""]
        }
    }
    return $rows
}

# Run the datasheet of a block with CACE, or the same benches with ngspice when CACE can't run
proc fujis::cace {block args} {
    variable cace::root
    set options [fujis::options $args [list -cace "" -corners {tt} -jobs 4 -root $root -netlist build/xschem/$block.spice] fujis::cace]
    set folder [dict get $options -root]
    set kit [fujis::kit]
    set sheet designs/$block/cace/$block.yaml
    foreach path [list $sheet [dict get $options -netlist]] {
        if {![file readable $path]} {
            error "fujis::cace: there is no $path"
        }
    }
    set corners {}
    foreach name [dict get $options -corners] {
        set found [lsearch -inline -index 1 $fujis::size::corners $name]
        if {$found eq ""} {
            error "fujis::cace: $name is not a corner of the datasheet"
        }
        lappend corners $found
    }
    file mkdir $folder
    cace::setup $kit $folder

    # The datasheet at the chosen corners, rooted at the block
    set text [fujis::read_text $sheet]
    set names [lmap corner $corners {dict get $corner name}]
    set text [string map [list "enumerate: \[tt, ss_cold, ff_hot\]" "enumerate: \[[join $names {, }]\]" \
        "  root: .." "  root: [file normalize designs/$block]"] $text]
    set run_sheet [file normalize $folder/$block.yaml]
    fujis::write_text $run_sheet $text

    # Find CACE
    set cace [dict get $options -cace]
    if {$cace eq ""} {
        set cace [expr {[file executable build/venv/bin/cace] ? "build/venv/bin/cace" : [lindex [auto_execok cace] 0]}]
    }
    set reason ""
    if {$cace eq "" || ![file executable $cace]} {
        set reason "CACE is absent[expr {$cace eq "" ? "" : " ($cace)"}]"
    }

    # Run CACE, and read its summary
    set cace_exit ""
    if {$reason eq ""} {
        puts "cace: running $cace on $run_sheet at [join $names {, }]"
        set before [glob -nocomplain -directory $folder/runs RUN_*]
        set ::env(PDK_ROOT) [file dirname [file dirname [file dirname [dict get $kit models]]]]
        set ::env(PDK) sky130A
        set cace_exit [catch {exec $cace $run_sheet -s schematic -j [dict get $options -jobs] --no-progress-bar 2>@1} output]
        if {$cace_exit} {
            set cace_exit [lindex $::errorCode 2]
        }
        set after [lsort [glob -nocomplain -directory $folder/runs RUN_*]]
        set fresh [lmap run $after {expr {$run in $before ? [continue] : $run}}]
        if {[llength $fresh] != 1} {
            set reason "CACE made [llength $fresh] run folders, not one (exit $cace_exit): [lindex [split [string trim $output] \n] end]"
        } elseif {[catch {cace::summary [lindex $fresh 0]/summary.md} parsed]} {
            set reason "CACE wrote no summary that can be read (exit $cace_exit): $parsed"
        } elseif {$cace_exit ni {0 2}} {
            set reason "CACE failed with exit $cace_exit"
        }
    }

    # Judge CACE's figures again, and refuse a result missing or skipped where it should have run
    if {$reason eq ""} {
        if {[catch {cace::rejudge [dict get $parsed rows]} rows]} {
            set reason "CACE's summary can't be judged: $rows"
        }
    }

    # Take the ngspice path when CACE can't run or fails, and say so
    if {$reason eq ""} {
        set path "CACE ([file tail $cace], exit $cace_exit, netlist source [dict get $parsed source])"
        set table [cace::table $rows]
        set failed [llength [lmap row $rows {expr {[dict get $row status] eq "Fail" ? 1 : [continue]}}]]
        set passed [expr {$cace_exit == 0 && $failed == 0 && [dict get $parsed source] eq "schematic"}]
    } else {
        puts "cace: $reason, so the benches run as plain ngspice control scripts"
        set path "ngspice fallback: $reason"
        set rows [cace::fallback $block $kit $corners [dict get $options -netlist] $folder [dict get $options -jobs]]
        set table [cace::table $rows]
        set failed [llength [lmap row $rows {expr {[dict get $row status] eq "Fail" ? 1 : [continue]}}]]
        # A CACE that ran and failed is never a pass, whatever the ngspice path gives
        set passed [expr {$failed == 0 && [string match "CACE is absent*" $reason]}]
    }

    # Write the summary of the path taken
    set summary [join [list "# $block CACE run at [join $names {, }]" "" "Path: $path" "" $table ""] \n]
    fujis::write_text $folder/summary.md $summary
    puts $summary
    puts "cace: wrote $folder/summary.md"
    set result [dict create path $path passed $passed rows $rows summary $folder/summary.md]
    if {!$passed} {
        error "fujis::cace: $block does not pass its datasheet at [join $names {, }] on the path $path"
    }
    return $result
}
