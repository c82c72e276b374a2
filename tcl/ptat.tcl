# PTAT core sizer and trim arithmetic

namespace eval fujis::ptat {
    # Trim point and range of the temperature monitor, in C
    variable trim_temp 27
    variable range {-40 125}
}

# Temperature error after a one-point trim, from rows of temperature and PTAT voltage
proc fujis::ptat::trim {rows} {
    variable trim_temp
    variable range
    lassign $range low high

    # Check every row
    set previous ""
    set at_trim ""
    foreach row $rows {
        if {[llength $row] != 2} {
            error "the trim sweep has a row that is not a temperature and a voltage: $row"
        }
        lassign $row temp volts
        if {![fujis::finite $temp] || ![fujis::finite $volts]} {
            error "the trim sweep has a row that is not numbers: $row"
        }
        if {$volts <= 0} {
            error "the PTAT voltage is $volts V at $temp C, so the core is off or reversed"
        }
        if {$previous ne "" && $temp <= $previous} {
            error "the trim sweep's temperature does not rise at $temp C"
        }
        if {abs($temp - $trim_temp) < 1e-6} {
            set at_trim $volts
        }
        set previous $temp
    }
    if {[llength $rows] < 3} {
        error "the trim sweep holds [llength $rows] points, fewer than three"
    }
    if {$at_trim eq ""} {
        error "the trim sweep has no point at the trim temperature of $trim_temp C"
    }
    if {[lindex $rows 0 0] > $low + 1e-6 || [lindex $rows end 0] < $high - 1e-6} {
        error "the trim sweep runs from [lindex $rows 0 0] C to [lindex $rows end 0] C, short of $low C to $high C"
    }

    # Trim at one point, then take the worst error in the range
    set kelvin [expr {$trim_temp + 273.15}]
    set worst 0.0
    set worst_temp ""
    foreach row $rows {
        lassign $row temp volts
        if {$temp < $low - 1e-6 || $temp > $high + 1e-6} {
            continue
        }
        set error [expr {$volts * $kelvin / $at_trim - 273.15 - $temp}]
        if {$worst_temp eq "" || abs($error) > abs($worst)} {
            set worst $error
            set worst_temp $temp
        }
    }
    set first [lindex $rows 0]
    set last [lindex $rows end]
    set slope [expr {([lindex $last 1] - [lindex $first 1]) / ([lindex $last 0] - [lindex $first 0])}]
    return [dict create error_c [expr {abs($worst)}] signed_c $worst worst_temp $worst_temp \
        vptat_trim_v $at_trim slope_v_per_k $slope]
}

# Worst of several samples' figures, with its place
proc fujis::ptat::worst {samples {sense max}} {
    if {$sense ni {max min}} {
        error "fujis::ptat::worst takes max or min, got \"$sense\""
    }
    if {![dict size $samples]} {
        error "there are no samples to pick from"
    }
    set chosen ""
    dict for {name value} $samples {
        if {![fujis::finite $value]} {
            error "sample $name gives \"$value\", which is not a number"
        }
        if {$chosen eq "" || ($sense eq "max" ? $value > $best : $value < $best)} {
            set chosen $name
            set best $value
        }
    }
    return [list $chosen $best]
}

# Read the sweep bench's rows of temperature and the nodes a, b, c and g
proc fujis::ptat::read_sweep {path} {
    if {![file readable $path]} {
        error "there is no sweep at $path"
    }
    set rows {}
    foreach line [split [fujis::read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[llength $fields] != 5} {
            error "$path has a line that is not a temperature and four node voltages: $line"
        }
        foreach field $fields {
            if {![fujis::finite $field]} {
                error "$path has a line that is not numbers: $line"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "$path holds no temperature point"
    }
    return $rows
}

# Forced-node figures of the loop bench over the temperature range
proc fujis::ptat::loop_figures {rows} {
    variable range
    lassign $range low high
    if {[lindex $rows 0 0] > $low + 1e-6 || [lindex $rows end 0] < $high - 1e-6} {
        error "the sweep runs from [lindex $rows 0 0] C to [lindex $rows end 0] C, short of $low C to $high C"
    }
    set error 0.0
    set node_min ""
    set node_max ""
    set gate_min ""
    set gate_max ""
    set previous ""
    foreach row $rows {
        lassign $row temp a b c g
        if {$previous ne "" && $temp <= $previous} {
            error "the sweep's temperature does not rise at $temp C"
        }
        set previous $temp
        set error [expr {max($error, abs($b - $a))}]
        foreach node [list $a $b] {
            set node_min [expr {$node_min eq "" ? $node : min($node_min, $node)}]
            set node_max [expr {$node_max eq "" ? $node : max($node_max, $node)}]
        }
        set gate_min [expr {$gate_min eq "" ? $g : min($gate_min, $g)}]
        set gate_max [expr {$gate_max eq "" ? $g : max($gate_max, $g)}]
    }
    return [dict create error_mv [expr {1e3 * $error}] node_min_v $node_min node_max_v $node_max \
        gate_min_v $gate_min gate_max_v $gate_max]
}

# PTAT voltage b - c against temperature
proc fujis::ptat::ptat_rows {rows} {
    return [lmap row $rows {list [lindex $row 0] [expr {[lindex $row 2] - [lindex $row 3]}]}]
}

namespace eval fujis::ptat {
    # Corners of the core's specification, each swept from -40 C to 125 C
    variable corners {
        {name tt process tt temp 27 vdd 1.8 res nom cap nom}
        {name ss_cold process ss temp -40 vdd 1.8 res high cap high}
        {name ff_hot process ff temp 125 vdd 1.8 res low cap low}
    }
    variable temps {-40 27 125}

    # Table set of the core: both device types at the diode and mirror lengths, at every corner
    # and temperature, with finer VGS steps than the amplifier's set for the weak-inversion diodes
    variable tables build/tables/ptat
    variable vds {0.3 0.4 0.5 0.6 0.9 1.2}

    # Start-up branch and the junction on b, drawn once and not sized
    variable fixed {
        mjb {model nfet_01v8 w 1    l 1 nf 1 units 1}
        msp {model pfet_01v8 w 0.42 l 8 nf 1 units 1}
        mss {model nfet_01v8 w 1    l 1 nf 1 units 1}
    }

    # Candidate resistor lengths, in um
    variable resistor_lengths {1 2 4 8 16}
}

# Read the core's specification from the options
proc fujis::ptat::specification {args} {
    set options [fujis::options $args {
        -ratio 8 -res res_xhigh_po_0p35 -ibranch 12u -amp opamp_ifc -node_min 0.45 -node_max 0.7 -gate_min 0.3
        -pm 45 -pm_target 60 -L 2 -unit 40 -fingers 4 -mirror_l 2 -mirror_unit 4 -mirror_gmid 7 -resistor_units 2
        -vdd 1.8 -name "" -kit "" -jobs 3
    } "fujis::size ptat"]
    set spec [dict create kit [dict get [fujis::kit [dict get $options -kit]] name] name [dict get $options -name]]

    # Ratio, as a square array with the small diode's units at its centre
    set ratio [dict get $options -ratio]
    if {![string is integer -strict $ratio] || $ratio < 2} {
        error "fujis::size ptat: -ratio is a whole number of 2 or more, got \"$ratio\""
    }
    set side [expr {int(round(sqrt($ratio + 1)))}]
    if {$side * $side != $ratio + 1} {
        error "fujis::size ptat: -ratio $ratio gives [expr {$ratio + 1}] units a step, which no square common-centroid array holds; use 3, 8, 15 or 24"
    }
    dict set spec ratio $ratio
    dict set spec side $side

    # Resistor of the kit
    set res [dict get $options -res]
    if {![regexp {^res_(x?high)_po_0p\d+$} $res]} {
        error "fujis::size ptat: -res $res is not a precision poly resistor of the kit, such as res_xhigh_po_0p35"
    }
    set models [file join [dict get [fujis::kit [dict get $spec kit]] models] rescap sky130_fd_pr__model__res.model.spice]
    if {![regexp "\\.subckt\\s+sky130_fd_pr__$res\\s" [fujis::read_text $models]]} {
        error "fujis::size ptat: the kit has no sky130_fd_pr__$res"
    }
    dict set spec res $res

    # Amplifier with a committed sizing
    set amp [dict get $options -amp]
    if {[catch {fujis::evaluate::block $amp}] || ![file readable designs/$amp/sizing.tcl]} {
        error "fujis::size ptat: -amp $amp is not a block with a committed sizing that fujis::size judges"
    }
    dict set spec amp $amp

    # Numbers
    foreach {option key low high} {-ibranch ibranch 0.5e-6 100e-6 -node_min node_min 0.1 1.0 -node_max node_max 0.2 1.5
            -gate_min gate_min 0 1.0 -pm pm 10 89 -pm_target pm_target 10 89 -L l 0.5 8 -unit unit 1 100
            -mirror_l mirror_l 0.5 8 -mirror_unit mirror_unit 0.42 100 -mirror_gmid mirror_gmid 2 25 -vdd vdd 1.0 2.0} {
        set value [fujis::model::number $option [dict get $options $option]]
        if {$value < $low || $value > $high} {
            error "fujis::size ptat: $option [dict get $options $option] lies outside $low to $high"
        }
        dict set spec $key $value
    }
    if {[dict get $spec node_min] >= [dict get $spec node_max]} {
        error "fujis::size ptat: -node_min must lie under -node_max"
    }
    if {[dict get $spec pm_target] < [dict get $spec pm]} {
        error "fujis::size ptat: -pm_target must be at least -pm"
    }
    foreach {option key} {-fingers fingers -resistor_units resistor_units -jobs jobs} {
        set value [dict get $options $option]
        if {![string is integer -strict $value] || $value < 1} {
            error "fujis::size ptat: $option is a count of 1 or more, got \"$value\""
        }
        dict set spec $key $value
    }
    return $spec
}

# Build the core's tables where they are missing
proc fujis::ptat::ensure_tables {spec} {
    variable corners
    variable temps
    variable tables
    variable vds
    set lengths [lsort -unique -real [list [dict get $spec l] [dict get $spec mirror_l]]]
    foreach corner $corners {
        set process [dict get $corner process]
        foreach temp $temps {
            set missing 0
            foreach device {nfet_01v8 pfet_01v8} {
                foreach length $lengths {
                    if {![file exists [fujis::table::path $tables $process $temp $device $length]]} {
                        set missing 1
                    }
                }
            }
            if {$missing} {
                fujis::tables -devices {nfet_01v8 pfet_01v8} -L $lengths -corners $process -temp $temp \
                    -vds $vds -vgs {0 1.8 0.002} -dir $tables -kit [dict get $spec kit]
            }
        }
    }
}

# Measure the resistor's units at every corner and temperature: r(corner, temp, length)
proc fujis::ptat::resistances {spec} {
    variable corners
    variable temps
    variable resistor_lengths
    set kit [fujis::kit [dict get $spec kit]]
    set res [dict get $spec res]
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set lines [fujis::evaluate::header $kit $corner]
        set expect {}
        foreach length $resistor_lengths {
            set tag [string map {. p} $length]
            lappend lines "xr$tag n$tag 0 0 sky130_fd_pr__$res l=$length" "i$tag 0 n$tag 10u"
        }
        lappend lines .control "set num_threads = 1"
        foreach temp $temps {
            set label [string map {- m} $temp]
            lappend lines "option temp = $temp" op
            foreach length $resistor_lengths {
                set tag [string map {. p} $length]
                lappend lines "let r_${tag}_$label = v(n$tag) / 10u" "echo \"r_${tag}_$label = \$&r_${tag}_$label\""
                lappend expect r_${tag}_$label
            }
        }
        lappend lines .endc .end
        lappend runs [list ptat_resistor_$name [join $lines \n] [dict get $corner process] $expect]
    }
    set results [fujis::spice::batch $runs -jobs [dict get $spec jobs] -kit [dict get $spec kit]]
    set table [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set values [dict get $results ptat_resistor_$name values]
        foreach temp $temps {
            set label [string map {- m} $temp]
            foreach length $resistor_lengths {
                set value [dict get $values r_[string map {. p} $length]_$label]
                if {$value <= 0} {
                    error "fujis::size ptat: $res of $length um reads $value Ohm at $name, $temp C"
                }
                dict set table $name $temp $length $value
            }
        }
    }
    return $table
}

# Resistance of one unit of a given length, between the measured lengths
proc fujis::ptat::unit_resistance {measured length} {
    set lengths [lsort -real [dict keys $measured]]
    if {$length < [lindex $lengths 0] || $length > [lindex $lengths end]} {
        error "fujis::size ptat: a resistor unit of $length um lies outside the measured $lengths um"
    }
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        if {$length <= $high} {
            set fraction [expr {($length - $low) / double($high - $low)}]
            return [expr {[dict get $measured $low] + $fraction * ([dict get $measured $high] - [dict get $measured $low])}]
        }
    }
}

# Length of a unit for a given resistance
proc fujis::ptat::unit_length {measured resistance} {
    set lengths [lsort -real [dict keys $measured]]
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        set r_low [dict get $measured $low]
        set r_high [dict get $measured $high]
        if {$resistance >= $r_low && $resistance <= $r_high} {
            return [expr {$low + ($resistance - $r_low) / ($r_high - $r_low) * ($high - $low)}]
        }
    }
    error "fujis::size ptat: a unit of [format %.4g $resistance] Ohm lies outside the measured lengths $lengths um"
}

# One device's operating point from the core's tables at a current per unit
proc fujis::ptat::device {spec device length width current corner temp {vds ""}} {
    variable tables
    set idw [expr {$current / $width}]
    if {$vds eq ""} {
        # Diode: VDS equals VGS, so settle the two
        set vds 0.5
        for {set pass 0} {$pass < 4} {incr pass} {
            set point [fujis::lookup $device -L $length -idw $idw -corner $corner -temp $temp -vds $vds -dir $tables]
            set vds [expr {min(1.2, max(0.3, [dict get $point vgs]))}]
        }
    } else {
        set vds [expr {min(1.2, max(0.3, $vds))}]
    }
    return [fujis::lookup $device -L $length -idw $idw -corner $corner -temp $temp -vds $vds -dir $tables]
}

# Branch current at which the diodes' difference equals the resistor's drop
proc fujis::ptat::solve {spec units resistance corner temp} {
    set ratio [dict get $spec ratio]
    set length [dict get $spec l]
    set width [dict get $spec unit]
    set low 1e-8
    set high 1e-3
    for {set step 0} {$step < 60} {incr step} {
        set current [expr {sqrt($low * $high)}]
        set small [device $spec nfet_01v8 $length $width [expr {$current / $units}] $corner $temp]
        set large [device $spec nfet_01v8 $length $width [expr {$current / ($units * $ratio)}] $corner $temp]
        set excess [expr {[dict get $small vgs] - [dict get $large vgs] - $current * $resistance}]
        if {$excess > 0} {
            set low $current
        } else {
            set high $current
        }
        if {$high / $low < 1.0001} {
            break
        }
    }
    return [dict create current $current vptat [expr {$current * $resistance}] node [dict get $small vgs] \
        gm_small [expr {[dict get $small gm_id] * $current}] gm_large [expr {[dict get $large gm_id] * $current}] \
        cgg_small [expr {[dict get $small cgg_w] * $width * $units}] \
        cgg_large [expr {[dict get $large cgg_w] * $width * $units * $ratio}]]
}

# Predict the core at every corner and temperature for a given set of choices
proc fujis::ptat::predict {spec choice resistors} {
    variable corners
    variable temps
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set process [dict get $corner process]
        foreach temp $temps {
            set measured [dict get $resistors $name $temp]
            set resistance [expr {[unit_resistance $measured [dict get $choice resistor_l]] / [dict get $spec resistor_units]}]
            set point [solve $spec [dict get $choice units] $resistance $process $temp]
            set current [dict get $point current]
            set mirror [device $spec pfet_01v8 [dict get $spec mirror_l] [dict get $spec mirror_unit] \
                [expr {$current / [dict get $choice mirror_units]}] $process $temp \
                [expr {[dict get $corner vdd] - [dict get $point node]}]]
            dict set point resistance $resistance
            dict set point gate [expr {[dict get $corner vdd] - [dict get $mirror vgs]}]
            dict set point gm_mirror [expr {[dict get $mirror gm_id] * $current}]
            dict set point mirror_gmid [dict get $mirror gm_id]
            dict set point cgg_mirror [expr {[dict get $mirror cgg_w] * [dict get $spec mirror_unit] * [dict get $choice mirror_units]}]
            dict set point feedback [expr {[dict get $point gm_mirror] * $resistance}]
            dict set result $name $temp $point
        }
    }
    return $result
}

# Worst node levels and gate level over every corner and temperature
proc fujis::ptat::levels {predictions} {
    set node_min ""
    set node_max ""
    set gate_min ""
    dict for {name temps} $predictions {
        dict for {temp point} $temps {
            set node [dict get $point node]
            set gate [dict get $point gate]
            if {$node_min eq "" || $node < [lindex $node_min 0]} {
                set node_min [list $node "$name $temp C"]
            }
            if {$node_max eq "" || $node > [lindex $node_max 0]} {
                set node_max [list $node "$name $temp C"]
            }
            if {$gate_min eq "" || $gate < [lindex $gate_min 0]} {
                set gate_min [list $gate "$name $temp C"]
            }
        }
    }
    return [dict create node_min $node_min node_max $node_max gate_min $gate_min]
}

# Loop gain of the core at one frequency: amplifier, gate line, mirror and the two branches
proc fujis::ptat::loop_gain {loop frequency} {
    set s [list 0.0 [expr {2 * acos(-1) * $frequency}]]
    dict with loop {}

    # Amplifier: DC gain, dominant pole, zero, and the output pole on the mirror's gate line
    set numerator [list 1.0 [expr {[lindex $s 1] / (2 * acos(-1) * $fz)}]]
    set denominator [fujis::model::cmul [list 1.0 [expr {[lindex $s 1] / (2 * acos(-1) * $f1)}]] \
        [list 1.0 [expr {[lindex $s 1] * $rout * $c_gate}]]]
    set amp [fujis::model::cdiv [list [expr {$gain * [lindex $numerator 0]}] [expr {$gain * [lindex $numerator 1]}]] $denominator]

    # Branches: node a with its diode, node b through the resistor onto node c with its diode,
    # and the amplifier's input capacitance between a and b, fed by equal mirror currents
    set w [lindex $s 1]
    set ya [list $gm_a [expr {$w * $c_a}]]
    set yc [list [expr {$gm_c + 1.0 / $r}] [expr {$w * $c_c}]]
    set yab [list 0.0 [expr {$w * $c_in}]]
    set yb [list [expr {1.0 / $r}] [expr {$w * $c_b}]]

    # Solve the three nodes for a unit current into a and b, with c eliminated
    set zc [fujis::model::cdiv {1.0 0.0} $yc]
    set back [fujis::model::cmul [list [expr {1.0 / $r}] 0.0] [list [expr {[lindex $zc 0] / $r}] [expr {[lindex $zc 1] / $r}]]]
    set ybb [list [expr {[lindex $yb 0] - [lindex $back 0] + [lindex $yab 0]}] [expr {[lindex $yb 1] - [lindex $back 1] + [lindex $yab 1]}]]
    set yaa [list [expr {[lindex $ya 0] + [lindex $yab 0]}] [expr {[lindex $ya 1] + [lindex $yab 1]}]]
    set off [list [expr {-[lindex $yab 0]}] [expr {-[lindex $yab 1]}]]
    set det [fujis::model::cmul $yaa $ybb]
    set cross [fujis::model::cmul $off $off]
    set det [list [expr {[lindex $det 0] - [lindex $cross 0]}] [expr {[lindex $det 1] - [lindex $cross 1]}]]
    set va [fujis::model::cdiv [list [expr {[lindex $ybb 0] - [lindex $off 0]}] [expr {[lindex $ybb 1] - [lindex $off 1]}]] $det]
    set vb [fujis::model::cdiv [list [expr {[lindex $yaa 0] - [lindex $off 0]}] [expr {[lindex $yaa 1] - [lindex $off 1]}]] $det]
    set difference [list [expr {[lindex $vb 0] - [lindex $va 0]}] [expr {[lindex $vb 1] - [lindex $va 1]}]]
    set branches [list [expr {$gm_p * [lindex $difference 0]}] [expr {$gm_p * [lindex $difference 1]}]]
    return [fujis::model::cmul $amp $branches]
}

# Crossing, phase margin and DC loop gain of the core's loop
proc fujis::ptat::loop_margin {loop} {
    set previous ""
    set crossings {}
    set phase_offset 0.0
    set last_phase ""
    for {set step 0} {$step <= 900} {incr step} {
        set frequency [expr {10 ** (0 + $step / 100.0)}]
        set value [loop_gain $loop $frequency]
        set magnitude [expr {hypot([lindex $value 0], [lindex $value 1])}]
        set phase [expr {atan2([lindex $value 1], [lindex $value 0]) * 180 / acos(-1)}]
        if {$last_phase ne ""} {
            while {$phase + $phase_offset - $last_phase > 180} {
                set phase_offset [expr {$phase_offset - 360}]
            }
            while {$phase + $phase_offset - $last_phase < -180} {
                set phase_offset [expr {$phase_offset + 360}]
            }
        }
        set phase [expr {$phase + $phase_offset}]
        set last_phase $phase
        if {$step == 0} {
            set dc_db [expr {20 * log10($magnitude)}]
            if {abs($phase) > 90} {
                error "fujis::size ptat: the predicted loop is positive feedback at 1 Hz"
            }
        }
        if {$previous ne ""} {
            lassign $previous last_frequency last_magnitude before
            if {($last_magnitude >= 1) != ($magnitude >= 1)} {
                set fraction [expr {log($last_magnitude) / (log($last_magnitude) - log($magnitude))}]
                lappend crossings [list [expr {$last_frequency * ($frequency / $last_frequency) ** $fraction}] \
                    [expr {180 + $before + ($phase - $before) * $fraction}]]
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    if {![llength $crossings]} {
        error "fujis::size ptat: the predicted loop gain never crosses 0 dB below 1 GHz"
    }
    lassign [lindex $crossings end] ugf pm
    return [dict create loop_db $dc_db ugf_hz $ugf pm_deg $pm crossings [llength $crossings] \
        pm_min_deg [tcl::mathfunc::min {*}[lmap crossing $crossings {lindex $crossing 1}]]]
}

# Specification options of the command that wrote a block's committed sizing
proc fujis::ptat::amplifier_options {amp} {
    set options {}
    foreach {option value} [fujis::size::command designs/$amp/sizing.tcl] {
        if {$option ni {-name -passes -jobs -start}} {
            lappend options $option $value
        }
    }
    return $options
}

# Amplifier predictions at the core's corners, from the sizer's judgement of its committed sizing
proc fujis::ptat::amplifier {spec} {
    variable corners
    set amp [dict get $spec amp]
    set options [amplifier_options $amp]
    set result [fujis::size opamp {*}$options -start designs/$amp/sizing.tcl -passes 0 -corners $corners -study {} \
        -jobs [dict get $spec jobs]]
    return [dict get $result predictions]
}

# Amplifier prediction at the input level nearest a node voltage
proc fujis::ptat::nearest_level {predictions corner node} {
    set chosen ""
    dict for {where entry} $predictions {
        if {[lindex $where 0] ne $corner || ![regexp {vcm=(\S+)} $where -> level]} {
            continue
        }
        if {$chosen eq "" || abs($level - $node) < abs($best - $node)} {
            set chosen $entry
            set best $level
        }
    }
    if {$chosen eq ""} {
        error "fujis::size ptat: the amplifier has no prediction at $corner"
    }
    return $chosen
}

# Loop of the core at each corner's own temperature
proc fujis::ptat::loops {spec predictions amplifier} {
    variable corners
    set result [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set point [dict get $predictions $name [dict get $corner temp]]
        set amp [nearest_level $amplifier $name [dict get $point node]]
        set loop [dict create gain [expr {10 ** ([dict get $amp gain_db] / 20.0)}] f1 [dict get $amp dominant_hz] \
            fz [dict get $amp fz_hz] rout [dict get $amp rout_ohm] c_gate [expr {2 * [dict get $point cgg_mirror]}] \
            gm_p [dict get $point gm_mirror] gm_a [dict get $point gm_small] gm_c [dict get $point gm_large] \
            c_a [expr {2 * [dict get $point cgg_small]}] c_c [dict get $point cgg_large] c_b 50e-15 \
            c_in [dict get $amp cin_f] r [dict get $point resistance]]
        set margin [loop_margin $loop]
        dict set margin feedback [dict get $point feedback]
        dict set margin pole_a_hz [expr {[dict get $loop gm_a] / (2 * acos(-1) * [dict get $loop c_a])}]
        dict set margin pole_c_hz [expr {[dict get $loop gm_c] / (2 * acos(-1) * [dict get $loop c_c])}]
        dict set margin pole_gate_hz [expr {1 / (2 * acos(-1) * [dict get $loop rout] * [dict get $loop c_gate])}]
        dict set margin amp_ugf_hz [dict get $amp ugf_hz]
        dict set result $name $margin
    }
    return $result
}

# Data line of a written sizing
proc fujis::ptat::data_line {} {
    variable tables
    return "Tables: $tables, resistor: one ngspice run at each corner"
}

# Sizing of the core for one choice
proc fujis::ptat::sizing {spec choice} {
    variable fixed
    set diode [list model nfet_01v8 w [format %g [dict get $spec unit]] l [format %g [dict get $spec l]] nf [dict get $spec fingers]]
    set mirror [list model pfet_01v8 w [format %g [dict get $spec mirror_unit]] l [format %g [dict get $spec mirror_l]] nf 1 \
        units [dict get $choice mirror_units]]
    set devices [dict create mpa $mirror mpb $mirror \
        md1 [concat $diode units [dict get $choice units]] \
        md8 [concat $diode units [expr {[dict get $choice units] * [dict get $spec ratio]}]] \
        msn [concat $diode units [dict get $choice units]]]
    dict for {name entry} $fixed {
        dict set devices $name [list {*}$entry]
    }
    set resistor [list model [dict get $spec res] l [dict get $choice resistor_l] units [dict get $spec resistor_units]]
    return [dict create devices $devices capacitors {} resistors [dict create rptat $resistor]]
}

# Size the PTAT core
proc fujis::ptat::size {args} {
    variable corners
    variable temps
    set spec [specification {*}$args]
    ensure_tables $spec
    set resistors [resistances $spec]
    set ibranch [dict get $spec ibranch]
    set units_list {}

    # Mirror units whose gm/ID at tt lies nearest the target; the kit's pfet_01v8 has a bump in gm/ID
    # near its threshold, so the units are scanned by current density instead of looked up by gm/ID
    set mirror_units ""
    for {set units 1} {$units <= 16} {incr units} {
        set point [device $spec pfet_01v8 [dict get $spec mirror_l] [dict get $spec mirror_unit] [expr {$ibranch / $units}] tt 27 1.2]
        set distance [expr {abs([dict get $point gm_id] - [dict get $spec mirror_gmid])}]
        if {$mirror_units eq "" || $distance < $nearest} {
            set mirror_units $units
            set nearest $distance
        }
    }

    # Diode units: the largest square block whose nodes hold the floor at every corner and temperature
    set chosen ""
    for {set side 1} {$side <= 6} {incr side} {
        set units [expr {$side * $side}]
        set small [device $spec nfet_01v8 [dict get $spec l] [dict get $spec unit] [expr {$ibranch / $units}] tt 27]
        set large [device $spec nfet_01v8 [dict get $spec l] [dict get $spec unit] [expr {$ibranch / ($units * [dict get $spec ratio])}] tt 27]
        set vptat [expr {[dict get $small vgs] - [dict get $large vgs]}]
        set resistance [expr {$vptat / $ibranch}]
        set length [unit_length [dict get $resistors tt 27] [expr {$resistance * [dict get $spec resistor_units]}]]
        set length [expr {round($length * 100) / 100.0}]
        set choice [dict create units $units resistor_l $length mirror_units $mirror_units]
        set predictions [predict $spec $choice $resistors]
        set levels [levels $predictions]
        puts [format "size ptat: %2d diode units, R %.2f kOhm (%d x %.2f um), nodes %.3f V (%s) to %.3f V (%s)" $units \
            [expr {$resistance / 1e3}] [dict get $spec resistor_units] $length {*}[dict get $levels node_min] {*}[dict get $levels node_max]]
        if {[lindex [dict get $levels node_min] 0] < [dict get $spec node_min]} {
            break
        }
        if {[lindex [dict get $levels node_max] 0] <= [dict get $spec node_max]} {
            set chosen [list $choice $predictions $levels]
        }
    }
    if {$chosen eq ""} {
        error "fujis::size ptat: no square block of diode units holds the nodes from [dict get $spec node_min] V to [dict get $spec node_max] V at [format %.3g $ibranch] A a branch; raise -ibranch to lift the nodes"
    }
    lassign $chosen choice predictions levels
    if {[lindex [dict get $levels gate_min] 0] < [dict get $spec gate_min]} {
        error "fujis::size ptat: the mirror's gate falls to [format %.3f [lindex [dict get $levels gate_min] 0]] V at [lindex [dict get $levels gate_min] 1], under [dict get $spec gate_min] V for the amplifier's output"
    }

    # Loop of the whole core against the amplifier's own predictions
    set amplifier [amplifier $spec]
    set loops [loops $spec $predictions $amplifier]
    set worst ""
    dict for {name loop} $loops {
        puts [format "size ptat: loop at %-8s F0 %.3f, %.1f dB, crossing %.2f MHz with %.1f deg, node poles %.1f MHz (a) and %.1f MHz (c), gate line %.1f MHz" \
            $name [dict get $loop feedback] [dict get $loop loop_db] [expr {[dict get $loop ugf_hz] / 1e6}] [dict get $loop pm_deg] \
            [expr {[dict get $loop pole_a_hz] / 1e6}] [expr {[dict get $loop pole_c_hz] / 1e6}] [expr {[dict get $loop pole_gate_hz] / 1e6}]]
        if {$worst eq "" || [dict get $loop pm_min_deg] < [lindex $worst 0]} {
            set worst [list [dict get $loop pm_min_deg] $name]
        }
    }
    if {[lindex $worst 0] < [dict get $spec pm]} {
        error "fujis::size ptat: the predicted loop keeps [format %.1f [lindex $worst 0]] deg at [lindex $worst 1], under [dict get $spec pm] deg"
    }
    if {[lindex $worst 0] < [dict get $spec pm_target]} {
        puts "size ptat: the loop meets its limit only, [format %.1f [lindex $worst 0]] deg at [lindex $worst 1] against the target of [dict get $spec pm_target] deg"
    }

    # PTAT voltage and its slope at tt
    set tt [dict get $predictions tt]
    set slope [expr {([dict get $tt 125 vptat] - [dict get $tt -40 vptat]) / 165.0}]
    puts [format "size ptat: PTAT voltage %.2f mV at tt, 27 C, slope %.1f uV/K from -40 C to 125 C" \
        [expr {1e3 * [dict get $tt 27 vptat]}] [expr {1e6 * $slope}]]

    # Write the sizing when asked
    set sizing [sizing $spec $choice]
    set name [dict get $spec name]
    if {$name ne ""} {
        set path designs/$name/sizing.tcl
        fujis::size::write $path $sizing "fujis::size ptat $args" [data_line]
        puts "size ptat: wrote $path"
    }
    return [dict create sizing $sizing choice $choice predictions $predictions levels $levels loops $loops \
        slope_v_per_k $slope]
}
