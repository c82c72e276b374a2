# Predictions against ngspice

namespace eval fujis::verify {
    variable root build/verify
    variable factor 1.5
    variable corners {tt ss_cold ff_hot}
    variable extracted {build/signoff/$block/netlists/$block.spice}

    # Nets held at AC ground while the injection node is driven
    variable held {n1 d1}

    # Nets that each compensation needs in the netlist
    variable nets {indirect_series {n1 d1 inj} miller_rz {n1 d1 z}}

    # Top of the fit band, in unity-gain frequencies: the pair and the poles that it stands for
    variable band 4.0
}

# Read the devices and nets of one subcircuit
proc fujis::verify::parse {text block} {
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {[string index $trimmed 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $trimmed 1 end]"
        } else {
            lappend lines $trimmed
        }
    }

    set inside 0
    set found 0
    set ports {}
    set nets {}
    set mosfets {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $block]}]
            if {$inside} {
                incr found
                set ports [lrange $fields 2 end]
                foreach port $ports {
                    dict set nets $port 1
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }

        # Nets come before the model, which comes before the first parameter
        switch -- [string index $first 0] {
            x {
                set end [lsearch -glob $fields *=*]
                if {$end < 0} {
                    set end [llength $fields]
                }
                set model [lindex $fields $end-1]
                set connections [lrange $fields 1 $end-2]
                if {[regexp {^sky130_fd_pr__([np]fet_\S+)$} $model -> device]} {
                    if {[llength $connections] != 4} {
                        error "the netlist of $block has the transistor $first on [llength $connections] nets, not 4"
                    }
                    lappend mosfets [list $first $connections $device]
                }
            }
            c - r - l - v {
                set connections [lrange $fields 1 2]
            }
            default {
                error "the netlist of $block has the element $first, which fujis::verify does not read"
            }
        }
        foreach net $connections {
            dict set nets $net 1
        }
    }
    if {$found != 1} {
        error "the netlist holds $found subcircuits named $block, not one"
    }
    return [dict create ports $ports nets [dict keys $nets] mosfets $mosfets]
}

# Find the instances of every device by its nets
proc fujis::verify::match {topology sizing parsed} {
    set block [dict get $topology name]
    set result {}
    set dummies 0
    foreach instance [dict get $parsed mosfets] {
        lassign $instance name connections model
        lassign $connections drain gate source body

        # Skip dummies, whose drain, gate and source are one net
        if {$drain eq $gate && $gate eq $source} {
            incr dummies
            continue
        }
        set hits {}
        dict for {device pins} [dict get $topology mosfets] {
            lassign $pins d g s b
            if {$model ne [dict get $sizing devices $device model] || $g ne $gate || $b ne $body} {
                continue
            }
            if {($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain)} {
                lappend hits $device
            }
        }
        if {[llength $hits] != 1} {
            error "the transistor $name ($model on $connections) matches [expr {[llength $hits] ? [join $hits { and }] : {no device}}] of $block"
        }
        dict lappend result [lindex $hits 0] $name
    }
    dict for {device pins} [dict get $topology mosfets] {
        if {![dict exists $result $device]} {
            error "the netlist of $block has no transistor on the nets of $device ([join $pins])"
        }
    }
    return [dict create instances $result dummies $dummies]
}

# Write the AC and operating-point deck of one corner and level
proc fujis::verify::deck {kit corner netlist block vcm cload probes nodes inject} {
    variable held
    set vdd [dict get $corner vdd]
    set lines [fujis::evaluate::header $kit $corner]
    lappend lines $netlist

    # Open loop with the output held at 0.9 V, as in the ac bench
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0" {*}[fujis::evaluate::open_loop xdut $block "" $vcm 1 $cload]

    # A second copy, driven at the injection node with its neighbours held
    if {$inject} {
        lappend lines {*}[fujis::evaluate::open_loop xprobe $block p $vcm 0 $cload] \
            "cdrive_inj xprobe.inj sinj 1" "vsinj sinj 0 dc 0 ac 1"
        foreach net $held {
            lappend lines "cdrive_$net xprobe.$net s$net 1" "vs$net s$net 0 dc 0 ac 0"
        }
    }

    # Operating point of each transistor and node
    lappend lines .control op
    set echoes {}
    foreach probe $probes {
        lassign $probe instance model
        foreach quantity {vds vdsat} {
            lappend lines "let ${quantity}_$instance = @m.xdut.$instance.msky130_fd_pr__$model\[$quantity\]"
            lappend echoes "echo \"${quantity}_$instance = \$&${quantity}_$instance\""
        }
    }
    foreach node $nodes {
        lassign $node net name
        lappend lines "let node_$net = v($name)"
        lappend echoes "echo \"node_$net = \$&node_$net\""
    }
    lappend lines {*}$echoes

    # Open-loop response and the injection current at 1 kHz
    lappend lines "ac dec 40 1 10g" "wrdata response.data v(out)"
    if {$inject} {
        lappend lines "let injected = real(-i(vsinj))" "meas ac gmc_s find injected at=1e3"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Write the cc bench's deck at one corner
proc fujis::verify::cc_deck {kit corner netlist bench} {
    set lines [split [fujis::read_text $bench] \n]
    set deck [fujis::evaluate::header $kit $corner]
    lappend deck ".param vdd=[dict get $corner vdd]" $netlist {*}[lrange $lines 1 end]
    return [join $deck \n]
}

# Ratio of a simulated value to its prediction, judged against the factor
proc fujis::verify::judge {entries {factor ""}} {
    if {$factor eq ""} {
        set factor $fujis::verify::factor
    }
    set rows {}
    set worst ""
    foreach entry $entries {
        lassign $entry where name predicted simulated
        foreach value [list $predicted $simulated] {
            if {![fujis::finite $value]} {
                error "the $name at $where is \"$value\", which is not a finite number"
            }
        }
        # A change of sign or a zero is as far off as it can be
        if {$predicted == 0 || $simulated / $predicted <= 0} {
            set ratio [expr {$predicted == 0 ? "inf" : $simulated / $predicted}]
            set distance inf
        } else {
            set ratio [expr {double($simulated) / $predicted}]
            set distance [expr {max($ratio, 1.0 / $ratio)}]
        }
        set pass [expr {$distance ne "inf" && $distance <= $factor}]
        set row [dict create where $where name $name predicted $predicted simulated $simulated ratio $ratio \
            distance $distance verdict [expr {$pass ? "pass" : "FAIL"}]]
        lappend rows $row
        if {$worst eq "" || [further $distance [dict get $worst distance]]} {
            set worst $row
        }
    }
    return [dict create rows $rows worst $worst factor $factor]
}

# Tell whether one distance lies further than another
proc fujis::verify::further {distance other} {
    if {$other eq "inf"} {
        return 0
    }
    return [expr {$distance eq "inf" || $distance > $other}]
}

# Region of every transistor against the one its device needs
proc fujis::verify::regions {wanted readings {headroom ""}} {
    if {$headroom eq ""} {
        set headroom $fujis::evaluate::headroom
    }
    set rows {}
    foreach reading $readings {
        lassign $reading where device instance vds vdsat
        foreach value [list $vds $vdsat] {
            if {![fujis::finite $value]} {
                error "the operating point of $device ($instance) at $where holds \"$value\", which is not a number"
            }
        }
        set vds [expr {abs($vds)}]
        set vdsat [expr {abs($vdsat)}]
        set region [expr {$vds < $vdsat ? "triode" : "saturation"}]
        if {[dict get $wanted $device] eq "triode"} {
            set margin [expr {$vdsat - $vds}]
        } else {
            set margin [expr {$vds - $vdsat - $headroom}]
        }
        lappend rows [dict create where $where device $device instance $instance vds $vds vdsat $vdsat \
            wanted [dict get $wanted $device] region $region margin $margin verdict [expr {$margin > 0 ? "pass" : "FAIL"}]]
    }
    return $rows
}

# Operating point of each device's transistors at one corner and level
proc fujis::verify::readings {where topology wanted instances values schematic_values extracted} {
    set result {}
    dict for {device kind} $wanted {
        if {$extracted} {
            # Node voltages of the extracted netlist, VDSAT of the schematic
            lassign [dict get $topology mosfets $device] drain gate source
            set voltages {}
            foreach net [list $drain $source] {
                if {![dict exists $values node_$net]} {
                    error "the extracted run at $where printed no voltage of $net"
                }
                lappend voltages [dict get $values node_$net]
            }
            if {![dict exists $schematic_values op_${device}_vdsat]} {
                error "the schematic's operating point at $where holds no VDSAT of $device"
            }
            lassign $voltages drain_v source_v
            set names [dict get $instances $device]
            lappend result [list $where $device [lindex $names 0][expr {[llength $names] > 1 ? " +[expr {[llength $names] - 1}]" : ""}] \
                [expr {$drain_v - $source_v}] [dict get $schematic_values op_${device}_vdsat]]
        } else {
            foreach instance [dict get $instances $device] {
                foreach quantity {vds vdsat} {
                    if {![dict exists $values ${quantity}_$instance]} {
                        error "the schematic run at $where printed no $quantity of $instance"
                    }
                }
                lappend result [list $where $device $instance [dict get $values vds_$instance] [dict get $values vdsat_$instance]]
            }
        }
    }
    return $result
}

# Print the comparison and the regions
proc fujis::verify::report {block mode judged regions} {
    puts [format "verify: %s, %s, each prediction within a factor of %s" $block $mode [dict get $judged factor]]
    puts [format "  %-18s %-14s %12s %12s %8s  %s" where figure predicted simulated ratio verdict]
    foreach row [dict get $judged rows] {
        dict with row {}
        puts [format "  %-18s %-14s %12.4g %12.4g %8s  %s" $where $name $predicted $simulated \
            [expr {$ratio eq "inf" ? "inf" : [format %.3f $ratio]}] $verdict]
    }

    # One line for each device, at its transistor of least margin
    set least {}
    set counts {}
    foreach row $regions {
        set key [list [dict get $row where] [dict get $row device]]
        dict incr counts $key
        if {![dict exists $least $key] || [dict get $row margin] < [dict get $least $key margin]} {
            dict set least $key $row
        }
    }
    puts [format "  %-18s %-8s %-18s %-10s %-10s %9s %9s  %s" where device "least margin of" wanted found "VDS mV" "VDSAT mV" verdict]
    dict for {key row} $least {
        dict with row {}
        set of [format "%s of %d" $instance [dict get $counts $key]]
        puts [format "  %-18s %-8s %-18s %-10s %-10s %9.1f %9.1f  %s" $where $device $of $wanted $region \
            [expr {1000 * $vds}] [expr {1000 * $vdsat}] $verdict]
    }
}

# Pass, or fail naming the worst entry and the worst region
proc fujis::verify::verdict {block mode judged regions} {
    set causes {}
    set worst [dict get $judged worst]
    if {[dict get $worst verdict] ne "pass"} {
        dict with worst {}
        lappend causes [format "%s at %s is %.4g against a prediction of %.4g, a ratio of %s" $name $where $simulated $predicted \
            [expr {$ratio eq "inf" ? "inf" : [format %.3f $ratio]}]]
    }
    set least ""
    set named {}
    foreach row $regions {
        if {[dict get $row verdict] eq "pass"} {
            continue
        }
        if {$least eq "" || [dict get $row margin] < [dict get $least margin]} {
            set least $row
        }

        # Name each device that fails once at each corner and level
        set key [list [dict get $row where] [dict get $row device]]
        if {$key ni $named} {
            lappend named $key
            dict with row {}
            puts [format "verify: %s at %s is in %s (VDS %.1f mV, VDSAT %.1f mV) but must be in %s" \
                $device $where $region [expr {1000 * $vds}] [expr {1000 * $vdsat}] $wanted]
        }
    }
    if {$least ne ""} {
        dict with least {}
        lappend causes [format "%s (%s) at %s is in %s with VDS %.1f mV and VDSAT %.1f mV, but must be in %s" \
            $device $instance $where $region [expr {1000 * $vds}] [expr {1000 * $vdsat}] $wanted]
    }
    set failed [llength [lsearch -all -exact [lmap row [dict get $judged rows] {dict get $row verdict}] FAIL]]
    set failed_regions [llength [lsearch -all -exact [lmap row $regions {dict get $row verdict}] FAIL]]
    set result [dict create block $block mode $mode rows [dict get $judged rows] regions $regions worst $worst \
        failed $failed failed_regions $failed_regions]
    if {[llength $causes]} {
        error "fujis::verify: $block ($mode) fails $failed of [llength [dict get $judged rows]] comparisons and $failed_regions of [llength $regions] regions: [join $causes {; }]"
    }
    puts "verify: $block ($mode) passes [llength [dict get $judged rows]] comparisons and [llength $regions] regions"
    return $result
}

# Options of the sizing's command that name its specification
proc fujis::verify::options {command} {
    set result {}
    foreach {option value} $command {
        if {$option ni {-name -jobs -study}} {
            lappend result $option $value
        }
    }
    return $result
}

# Regions that the topology asks of each device, without those it leaves out
proc fujis::verify::wanted {topology} {
    set asked [fujis::evaluate::block [dict get $topology name]]
    set result {}
    foreach device [dict keys [dict get $topology mosfets]] {
        if {$device in [dict get $asked ignore]} {
            continue
        }
        dict set result $device [expr {$device in [dict get $asked triode] ? "triode" : "saturation"}]
    }
    return $result
}

# Entries of one corner and level, from the prediction and the simulation
proc fujis::verify::entries {where prediction simulated} {
    set pi [expr {acos(-1)}]
    set model [dict get $prediction model]
    set params [dict get $prediction params]
    set figures [dict get $model figures]
    set response [dict get $simulated response]
    set fit [dict get $simulated fit]
    set model_fit [dict get $simulated model_fit]
    set cc [dict get $simulated cc_f]
    set f2 [expr {[dict get $fit kind] eq "real" ? [lindex [dict get $fit real_hz] 0] : [dict get $fit fn_hz]}]
    set result [list \
        [list $where dc_gain [expr {10 ** ([dict get $figures gain_db] / 20.0)}] [expr {10 ** ([dict get $response gain_db] / 20.0)}]] \
        [list $where fun_hz [dict get $figures ugf_hz] [dict get $response ugf_hz]] \
        [list $where fun_closed_hz [dict get $model fun_hz] [dict get $response ugf_hz]] \
        [list $where pm_deg [dict get $figures pm_min_deg] [dict get $response pm_min_deg]] \
        [list $where gm_db [dict get $figures gm_db] [dict get $response gm_db]] \
        [list $where f1_hz [dict get $model roots dominant_hz] [dict get $response f3db_hz]] \
        [list $where f1_closed_hz [dict get $model f1_hz] [dict get $response f3db_hz]] \
        [list $where fit_f1_hz [dict get $model roots dominant_hz] [dict get $fit f1_hz]] \
        [list $where fn_hz [dict get $model_fit fn_hz] [dict get $fit fn_hz]] \
        [list $where q [dict get $model_fit q] [dict get $fit q]] \
        [list $where cc_f [dict get $params cc] $cc]]

    # Indirect compensation has no f2 of its own: f2 and f3 of the paper make the pair, so fn^2 stands for f2 f3
    if {![dict exists $simulated gmc_s]} {
        lappend result [list $where f2_hz [dict get $model f2_hz] $f2]
    } else {
        set gmc [dict get $simulated gmc_s]
        lappend result \
            [list $where f2f3_hz [expr {sqrt([dict get $model f2_hz] * [dict get $model f3_hz])}] [dict get $fit fn_hz]] \
            [list $where gmc_s [dict get $model gmc] $gmc] \
            [list $where fz_hz [dict get $model fz_hz] [expr {$gmc / (2 * $pi * $cc)}]]
    }
    return $result
}

# Model response at the simulated frequencies
proc fujis::verify::model_points {model points} {
    set pi [expr {acos(-1)}]
    set result {}
    foreach point $points {
        set s [list 0.0 [expr {2 * $pi * [lindex $point 0]}]]
        set value [fujis::model::cdiv [fujis::model::peval [dict get $model numerator] $s] \
            [fujis::model::peval [dict get $model denominator] $s]]
        lappend result [list [lindex $point 0] {*}$value]
    }
    return $result
}

# Read one simulated corner and level, and fit it and the model in one band
proc fujis::verify::simulated {run prediction} {
    variable band
    set values [dict get $run values]
    set folder [dict get $run folder]
    set points [fujis::fit::read [file join $folder response.data]]
    set response [fujis::model::margins [fujis::model::bode $points] "the simulated gain"]
    set model [dict get $prediction model]
    set high [expr {$band * [dict get $model figures ugf_hz]}]
    if {[catch {fujis::fit::response $points -high $high} fit]} {
        error "the fit of the simulated response in $folder failed: $fit"
    }
    if {[catch {fujis::fit::response [model_points $model $points] -high $high} model_fit]} {
        error "the fit of the model's response for $folder failed: $model_fit"
    }
    set result [dict create response $response fit $fit model_fit $model_fit values $values]
    if {[dict get $prediction comp] eq "indirect_series"} {
        if {![dict exists $values gmc_s]} {
            error "ngspice printed no gmc_s in $folder"
        }
        dict set result gmc_s [dict get $values gmc_s]
    }
    return $result
}

# Compare every prediction with ngspice
proc fujis::verify {block args} {
    variable verify::root

    # Take -extracted alone as -extracted 1
    set given {}
    for {set index 0} {$index < [llength $args]} {incr index} {
        set word [lindex $args $index]
        lappend given $word
        if {$word eq "-extracted" && [lindex $args $index+1] ni {0 1}} {
            lappend given 1
        } elseif {$word eq "-extracted"} {
            lappend given [lindex $args [incr index]]
        }
    }
    set options [fujis::options $given [list -extracted 0 -corners $verify::corners -jobs 4 -root $root -netlist ""] fujis::verify]
    if {[dict get $options -extracted] ni {0 1}} {
        error "fujis::verify: -extracted is 0 or 1, got \"[dict get $options -extracted]\""
    }
    set extracted [dict get $options -extracted]
    set mode [expr {$extracted ? "extracted" : "schematic"}]
    set folder [file join [dict get $options -root] $block $mode]

    # Sizing, topology and the specification of its command
    set sizing_path designs/$block/sizing.tcl
    set topology [netlist::topology $block]
    set sizing [netlist::read_sizing $sizing_path]
    set spec [fujis::size::specification {*}[verify::options [fujis::size::command $sizing_path]]]
    set kit [fujis::kit [dict get $spec kit]]

    # Corners by name
    set corners {}
    foreach name [dict get $options -corners] {
        set found ""
        foreach corner [concat $fujis::size::corners $fujis::size::crossings] {
            if {[dict get $corner name] eq $name} {
                set found $corner
            }
        }
        if {$found eq ""} {
            error "fujis::verify: no corner named $name"
        }
        lappend corners $found
    }
    if {[llength $corners] == 0} {
        error "fujis::verify: -corners is empty"
    }

    # The netlist simulated, which must match the sizing when it is the schematic
    set written [netlist::write $topology $sizing $sizing_path]
    if {$extracted} {
        set path [dict get $options -netlist]
        if {$path eq ""} {
            set path [string map [list {$block} $block] $verify::extracted]
        }
    } else {
        set path [expr {[dict get $options -netlist] eq "" ? "designs/$block/$block.spice" : [dict get $options -netlist]}]
    }
    if {![file readable $path]} {
        error "fujis::verify: there is no netlist at $path[expr {$extracted ? {: run signoff run first} : {}}]"
    }
    set netlist [fujis::read_text $path]
    if {!$extracted && $netlist ne $written} {
        error "fujis::verify: $path is not what tcl/netlist.tcl writes from $sizing_path"
    }
    set parsed [verify::parse $netlist $block]
    set comp [dict get [fujis::evaluate::block $block] comp]
    foreach net [concat [dict get $topology ports] [dict get $verify::nets $comp]] {
        if {$net ni [dict get $parsed nets]} {
            error "fujis::verify: the netlist at $path has no net $net"
        }
    }
    set matched [verify::match $topology $sizing $parsed]
    set instances [dict get $matched instances]
    set wanted [verify::wanted $topology]

    # Probes of the schematic, node voltages of the extracted netlist
    set probes {}
    set nodes {}
    if {$extracted} {
        set nets {}
        dict for {device kind} $wanted {
            lassign [dict get $topology mosfets $device] drain gate source
            dict set nets $drain 1
            dict set nets $source 1
        }
        foreach net [dict keys $nets] {
            lappend nodes [list $net [expr {$net in [dict get $parsed ports] ? $net : "xdut.$net"}]]
        }
    } else {
        dict for {device kind} $wanted {
            foreach instance [dict get $instances $device] {
                lappend probes [list $instance [dict get $sizing devices $device model]]
            }
        }
    }

    # Predictions from the schematic's operating point
    puts "verify: predicting $block at [join [dict get $options -corners] {, }]"
    set predicted [fujis::size::evaluate $spec $topology $sizing -corners $corners -samples 0 \
        -jobs [dict get $options -jobs] -root [file join $folder predict]]
    set details [dict get $predicted details]

    # Simulate every corner and level, and Cc at every corner
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach vcm [dict get $spec vcm] {
            lappend runs [list [fujis::evaluate::run_name $corner $vcm] \
                [verify::deck $kit $corner $netlist $block $vcm [dict get $spec cl] $probes $nodes \
                    [expr {$comp eq "indirect_series"}]] $name {}]
        }
        lappend runs [list cc_$name [verify::cc_deck $kit $corner $netlist designs/$block/benches/cc.sp] $name cc_pf]
    }
    puts "verify: simulating the $mode netlist $path in [llength $runs] runs"
    set results [fujis::spice::batch $runs -jobs [dict get $options -jobs] -kit [dict get $kit name] -root [file join $folder simulate]]

    # Compare at every corner and level
    set entries {}
    set readings {}
    foreach corner $corners {
        set name [dict get $corner name]
        set cc [expr {1e-12 * [dict get $results cc_$name values cc_pf]}]
        foreach vcm [dict get $spec vcm] {
            set where "$name vcm=$vcm"
            set prediction [dict get $details $where]
            dict set prediction comp $comp
            set run [dict get $results [fujis::evaluate::run_name $corner $vcm]]
            set simulated [verify::simulated $run $prediction]
            dict set simulated cc_f $cc
            lappend entries {*}[verify::entries $where $prediction $simulated]
            lappend readings {*}[verify::readings $where $topology $wanted $instances [dict get $simulated values] \
                [dict get $prediction values] $extracted]
        }
    }
    set judged [verify::judge $entries]
    set regions [verify::regions $wanted $readings]
    verify::report $block $mode $judged $regions
    return [verify::verdict $block $mode $judged $regions]
}
