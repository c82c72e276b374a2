# Pelgrom coefficients from the kit

namespace eval fujis::mismatch {
    variable root build/mismatch
    variable shift 0.01
}

# Sample standard deviation
proc fujis::mismatch::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a standard deviation needs two or more samples, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Fit sigma = A / sqrt(area)
proc fujis::pelgrom {points {spread 0.2}} {
    if {[llength $points] % 2} {
        error "fujis::pelgrom takes area and sigma pairs, got \"$points\""
    }
    set areas [dict create]
    foreach {area sigma} $points {
        if {![finite $area] || $area <= 0 || ![finite $sigma] || $sigma <= 0} {
            error "fujis::pelgrom needs positive areas and sigmas, got area \"$area\" and sigma \"$sigma\""
        }
        dict set areas [format %.6g $area] 1
    }
    if {[dict size $areas] < 2} {
        error "fujis::pelgrom needs two or more areas, got [dict size $areas]"
    }

    # Fit with equal relative weights
    set numerator 0.0
    set denominator 0.0
    foreach {area sigma} $points {
        set x [expr {1.0 / sqrt($area)}]
        set numerator [expr {$numerator + $x / $sigma}]
        set denominator [expr {$denominator + ($x / $sigma) ** 2}]
    }
    set coefficient [expr {$numerator / $denominator}]

    # Refuse a set that does not scale
    set worst 0.0
    foreach {area sigma} $points {
        set departure [expr {abs($sigma * sqrt($area) / $coefficient - 1.0)}]
        set worst [expr {max($worst, $departure)}]
    }
    if {$worst > $spread} {
        error "sigma does not scale as 1/sqrt(area): one area departs from the fit by [format %.0f [expr {100 * $worst}]]%, more than [format %.0f [expr {100 * $spread}]]%"
    }
    return [dict create a $coefficient spread $worst]
}

# Read a kit matching constant
proc fujis::mismatch::constant {kit device} {
    set file [file join [dict get $kit models] continuous models_global.spice]
    if {![file readable $file]} {
        error "kit [dict get $kit name] has no models_global.spice at $file"
    }
    set text [fujis::read_text $file]
    if {![regexp -line "^\\+\\s*sw_mm_vth0_sky130_fd_pr__${device}\\s*=\\s*(\\S+)" $text -> value] || ![fujis::finite $value]} {
        error "kit [dict get $kit name] has no matching constant sw_mm_vth0_sky130_fd_pr__$device in $file"
    }
    return $value
}

# Parse a W/L size
proc fujis::mismatch::size {text} {
    if {![regexp {^([0-9.]+)/([0-9.]+)$} $text -> width length]
            || ![fujis::finite $width] || ![fujis::finite $length] || $width <= 0 || $length <= 0} {
        error "a size is W/L in um, such as 4/4, got \"$text\""
    }
    return [list $width $length]
}

# Write the mismatch deck
proc fujis::mismatch::deck {kit corner devices sizes samples seed current} {
    set lines [list \
        "* fujis mismatch at ${corner}_mm, $samples samples per size" \
        ".lib [dict get $kit library] ${corner}_mm" \
        ".option seed=$seed"]
    set nodes {}
    foreach device $devices {
        set polarity [fujis::device $device [dict get $kit name]]
        foreach text $sizes {
            lassign [size $text] width length
            for {set sample 0} {$sample < $samples} {incr sample} {
                set node g[llength $nodes]
                lappend nodes $node

                # Bias each diode alone
                if {$polarity eq "n"} {
                    lappend lines "i$node 0 $node $current" "x$node $node $node 0 0 sky130_fd_pr__$device w=$width l=$length"
                } else {
                    lappend lines "i$node $node 0 $current" "x$node $node $node 0 0 sky130_fd_pr__$device w=$width l=$length"
                }
            }
        }
    }
    lappend lines .control "save [join $nodes]" op "print all" .endc .end
    return [join $lines \n]
}

# Write the sensitivity deck
proc fujis::mismatch::sensitivity_deck {kit corner devices width length current} {
    variable shift
    set lines [list "* fujis threshold sensitivity at $corner" ".lib [dict get $kit library] $corner"]
    set index 0
    foreach device $devices {
        if {[fujis::device $device [dict get $kit name]] eq "n"} {
            lappend lines "is$index 0 s$index $current" "xs$index s$index s$index 0 0 sky130_fd_pr__$device w=$width l=$length"
        } else {
            lappend lines "is$index s$index 0 $current" "xs$index s$index s$index 0 0 sky130_fd_pr__$device w=$width l=$length"
        }
        incr index
    }

    # Shift every threshold once
    lappend lines .control op
    set index 0
    foreach device $devices {
        lappend lines "echo base$index = \$&s$index"
        incr index
    }
    foreach device $devices {
        lappend lines "alterparam sw_vth0_sky130_fd_pr__$device = $shift"
    }
    lappend lines reset op
    set index 0
    foreach device $devices {
        lappend lines "echo shifted$index = \$&s$index"
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Judge one coefficient
proc fujis::mismatch::judge {device fitted largest kit sensitivity {tolerance 0.25} {explained 0.12}} {
    set ratio [expr {$fitted / $kit}]
    set expected [expr {$kit * $sensitivity}]
    set remaining [expr {$largest / $expected}]
    if {abs($ratio - 1.0) > $tolerance} {
        error "$device: fitted A_VT [format %.3f [expr {1e3 * $fitted}]] mV um is [format %.3f $ratio] times the kit's [format %.3f [expr {1e3 * $kit}]] mV um, outside [format %.0f [expr {100 * $tolerance}]]%"
    }

    # Explain the rest at the largest size
    if {abs($remaining - 1.0) > $explained} {
        error "$device: A_VT [format %.3f [expr {1e3 * $largest}]] mV um at the largest size is [format %.3f $remaining] times the kit's constant times the threshold sensitivity [format %.3f $sensitivity], outside [format %.0f [expr {100 * $explained}]]%"
    }
    return [dict create ratio $ratio expected $expected remaining $remaining]
}

# Measure the Pelgrom coefficients
proc fujis::mismatch {args} {
    set options [options $args [list \
        -devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} -corner tt -sizes {2/2 4/4 8/8} \
        -samples 1000 -seed 1 -current 2u -kit "" -dir $mismatch::root] fujis::mismatch]
    set kit [kit [dict get $options -kit]]
    set devices [dict get $options -devices]
    if {[llength $devices] == 0} {
        error "fujis::mismatch: -devices is empty"
    }
    set corner [dict get $options -corner]
    temperature $corner 27
    set sizes [dict get $options -sizes]
    set areas {}
    foreach text $sizes {
        lassign [mismatch::size $text] width length
        lappend areas [expr {$width * $length}]
    }
    if {[llength [lsort -unique -real $areas]] < 2} {
        error "fujis::mismatch: -sizes needs two or more areas, got \"$sizes\""
    }
    set samples [dict get $options -samples]
    if {![string is integer -strict $samples] || $samples < 20} {
        error "fujis::mismatch: -samples is a count of 20 or more, got \"$samples\""
    }
    set seed [dict get $options -seed]
    if {![string is integer -strict $seed] || $seed < 1} {
        error "fujis::mismatch: -seed is a positive integer, got \"$seed\""
    }
    set current [dict get $options -current]
    if {[model::number -current $current] <= 0} {
        error "fujis::mismatch: -current must be positive, got \"$current\""
    }

    set count [expr {[llength $devices] * [llength $sizes] * $samples}]
    puts "mismatch: $count devices at ${corner}_mm, seed $seed, $samples samples of each size [join $sizes {, }] at $current"
    # Run each device type in its own deck, so that its draws do not hang on the others
    set runs {}
    foreach device $devices {
        lappend runs [list mismatch_${corner}_$device [mismatch::deck $kit $corner [list $device] $sizes $samples $seed $current] ${corner}_mm {}]
    }
    set batch [spice::batch $runs -jobs 4 -kit [dict get $kit name]]
    set seconds 0.0
    foreach device $devices {
        set seconds [expr {max($seconds, [dict get $batch mismatch_${corner}_$device seconds])}]
    }
    puts "mismatch: operating points done in [format %.1f $seconds] s"

    # Measure each threshold sensitivity
    lassign [mismatch::size [lindex [lsort -command {apply {{a b} {
        lassign [split $a /] wa la
        lassign [split $b /] wb lb
        expr {$wa * $la < $wb * $lb ? -1 : $wa * $la > $wb * $lb}
    }}} $sizes] end]] width length
    set expect {}
    foreach index [lsearch -all $devices *] {
        lappend expect base$index shifted$index
    }
    set sensitivity [spice::run [mismatch::sensitivity_deck $kit $corner $devices $width $length $current] \
        -name mismatch_${corner}_shift -corner $corner -kit [dict get $kit name] -expect $expect]
    puts "mismatch: threshold sensitivity at $width/$length done in [format %.1f [dict get $sensitivity seconds]] s"

    # Fit each device type
    set result [dict create corner $corner seed $seed samples $samples current $current]
    set rows {}
    set failures {}
    foreach device $devices index [lsearch -all $devices *] {
        set values [dict get $batch mismatch_${corner}_$device values]
        set node 0
        set points {}
        set pairs {}
        set largest 0.0
        set largestarea 0.0
        foreach text $sizes area $areas {
            set vgs {}
            for {set sample 0} {$sample < $samples} {incr sample} {
                if {![dict exists $values g$node]} {
                    error "ngspice printed no voltage of g$node ($device $text) for the mismatch deck"
                }
                lappend vgs [expr {abs([dict get $values g$node])}]
                incr node
            }
            set sigma [mismatch::sigma $vgs]
            set differences {}
            foreach {first second} $vgs {
                if {$second ne ""} {
                    lappend differences [expr {$first - $second}]
                }
            }
            set pair [mismatch::sigma $differences]
            lappend points $area $sigma
            if {$area > $largestarea} {
                set largestarea $area
                set largest [expr {$sigma * sqrt($area)}]
            }
            lappend pairs $area $pair
            lappend rows [list $device $text [format %g $area] [format %.4f [expr {1e3 * $sigma}]] [format %.4f [expr {1e3 * $sigma * sqrt($area)}]] [format %.4f [expr {1e3 * $pair}]]]
        }
        set fit [pelgrom $points]
        set pairfit [pelgrom $pairs]
        set constant [mismatch::constant $kit $device]
        set moved [expr {abs([dict get $sensitivity values shifted$index] - [dict get $sensitivity values base$index]) / $mismatch::shift}]
        set entry [dict create a [dict get $fit a] spread [dict get $fit spread] pair [dict get $pairfit a] \
            largest $largest kit $constant sensitivity $moved]
        if {[catch {mismatch::judge $device [dict get $fit a] $largest $constant $moved} verdict]} {
            lappend failures $verdict
            dict set entry verdict $verdict
        } else {
            dict set entry verdict pass
            dict set entry ratio [dict get $verdict ratio]
            dict set entry remaining [dict get $verdict remaining]
        }
        dict set result devices $device $entry
        puts [format "mismatch: %-14s A_VT %6.3f mV um, kit %6.3f, ratio %.2f, sensitivity %.3f, pair %6.3f mV um" \
            $device [expr {1e3 * [dict get $fit a]}] [expr {1e3 * $constant}] [expr {[dict get $fit a] / $constant}] \
            $moved [expr {1e3 * [dict get $pairfit a]}]]
    }

    # Write the results file
    set folder [file join [dict get $options -dir] $corner]
    file mkdir $folder
    set file [file join $folder pelgrom.tsv]
    set channel [open $file w]
    fconfigure $channel -encoding utf-8
    puts $channel "# fujis mismatch at ${corner}_mm, seed $seed, $samples samples, $current"
    puts $channel [join {device size area_um2 sigma_mv a_mv_um pair_sigma_mv} \t]
    foreach row $rows {
        puts $channel [join $row \t]
    }
    puts $channel ""
    puts $channel [join {device a_mv_um kit_mv_um ratio sensitivity largest_a_mv_um kit_times_sensitivity pair_a_mv_um verdict} \t]
    dict for {device entry} [dict get $result devices] {
        puts $channel [join [list $device [format %.3f [expr {1e3 * [dict get $entry a]}]] \
            [format %.3f [expr {1e3 * [dict get $entry kit]}]] [format %.3f [expr {[dict get $entry a] / [dict get $entry kit]}]] \
            [format %.3f [dict get $entry sensitivity]] [format %.3f [expr {1e3 * [dict get $entry largest]}]] \
            [format %.3f [expr {1e3 * [dict get $entry kit] * [dict get $entry sensitivity]}]] \
            [format %.3f [expr {1e3 * [dict get $entry pair]}]] [dict get $entry verdict]] \t]
    }
    close $channel
    puts "mismatch: results in $file"
    dict set result file $file
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $result
}

# Read the coefficients that the mismatch step wrote, in V um
proc fujis::mismatch::coefficients {file} {
    set lines [split [fujis::read_text $file] \n]
    set header [join {device a_mv_um kit_mv_um ratio sensitivity largest_a_mv_um kit_times_sensitivity pair_a_mv_um verdict} \t]
    set start [lsearch -exact $lines $header]
    if {$start < 0} {
        error "$file holds no coefficient section"
    }
    set result {}
    foreach line [lrange $lines $start+1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 9 || ![fujis::finite [lindex $fields 1]] || [lindex $fields 1] <= 0} {
            error "$file: the coefficient row \"$line\" can't be read"
        }
        if {[lindex $fields end] ne "pass"} {
            error "$file: the mismatch step failed for [lindex $fields 0]: [lindex $fields end]"
        }
        dict set result [lindex $fields 0] [expr {[lindex $fields 1] * 1e-3}]
    }
    if {![dict size $result]} {
        error "$file holds no coefficient"
    }
    return $result
}

