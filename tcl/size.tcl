# Amplifier sizer

namespace eval fujis::size {
    # The specification's corners, with the resistor and capacitor corner of each
    variable corners {
        {name tt process tt temp 27 vdd 1.8 res nom cap nom}
        {name ss_cold process ss temp -40 vdd 1.8 res high cap high}
        {name ff_hot process ff temp 125 vdd 1.8 res low cap low}
    }

    # Crossings of the specification's ranges that the sizer also judges
    variable crossings {
        {name ss_hot process ss temp 125 vdd 1.8 res nom cap nom}
        {name ff_cold process ff temp -40 vdd 1.8 res nom cap nom}
        {name tt_cold process tt temp -40 vdd 1.8 res nom cap nom}
        {name tt_hot process tt temp 125 vdd 1.8 res nom cap nom}
        {name sf_cold process sf temp -40 vdd 1.8 res nom cap nom}
        {name sf_hot process sf temp 125 vdd 1.8 res nom cap nom}
        {name fs_cold process fs temp -40 vdd 1.8 res nom cap nom}
        {name fs_hot process fs temp 125 vdd 1.8 res nom cap nom}
        {name ss_cold_rclow process ss temp -40 vdd 1.8 res low cap low}
        {name ff_hot_rchigh process ff temp 125 vdd 1.8 res high cap high}
        {name ff_hot_lowvdd process ff temp 125 vdd 1.62 res low cap low}
        {name tt_highvdd process tt temp 27 vdd 1.98 res nom cap nom}
    }

    # Crossings that the sizer judges and reports but does not aim at: at fs, 125 C the pair's
    # headroom at 0.4 V and at ff, 125 C with res and cap high the reference's least current
    # leave them short, and chasing them gives up the gain margin at every corner
    variable study {fs_hot ff_hot_rchigh}

    # Reference, cascode-free tail and start-up, drawn once and not sized. The VDS of mpt and mra
    # add up to the VSG of mpa, so the regulating pair's units trade mpt at ss, -40 C, res low
    # against mra at ff, 125 C, res high; two units leave each at least 27 mV over VDSAT
    variable reference {
        mpa    {model pfet_01v8     w 8    l 2   nf 1 units 2}
        mpb    {model pfet_01v8     w 8    l 2   nf 1 units 2}
        mpt    {model pfet_01v8     w 2    l 4   nf 1 units 1}
        mna    {model nfet_01v8     w 4    l 2   nf 1 units 1}
        mnb    {model nfet_01v8     w 4    l 2   nf 1 units 4}
        mra    {model pfet_01v8_lvt w 2    l 8   nf 1 units 2}
        mrb    {model pfet_01v8_lvt w 2    l 8   nf 1 units 2}
        mrm    {model nfet_01v8     w 2    l 2   nf 1 units 1}
        mro    {model nfet_01v8     w 2    l 2   nf 1 units 1}
        msp    {model pfet_01v8     w 0.42 l 8   nf 1 units 1}
        msn    {model nfet_01v8     w 2    l 0.5 nf 1 units 1}
        mss    {model nfet_01v8     w 1    l 1   nf 1 units 1}
    }
    variable reference_passives {
        capacitors {cm {model cap_mim_m3_1 w 18 l 18}}
        resistors {rref {model res_high_po_0p35 l 11 units 1}}
    }

    # Design rules: name, figure, sense, and how -margin moves the limit
    variable rules {
        gain      {figure gain_db sense min guard {add 15}}
        ugf       {figure ugf_hz sense min guard {scale 1}}
        pm        {figure pm_min_deg sense min guard {add 25}}
        crossings {figure crossings sense max guard {none 0}}
        gm        {figure gm_db sense min guard {none 0}}
        cc        {figure cc sense max guard {scale 1}}
        sigma_vos {figure sigma_mv sense max guard {scale 1}}
        offset    {figure vos_abs_mv sense max guard {none 0}}
        balance   {figure n1_d1_abs_mv sense max guard {none 0}}
        idd       {figure idd_ua sense max guard {none 0}}
        region    {figure region_mv sense min guard {none 0}}
    }
}

# Read the specification from the options
proc fujis::size::specification {args} {
    set options [fujis::options $args {
        -comp indirect_series -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m -vdd 1.8 -vcm {0.4 0.7}
        -gain 65 -gm 10 -margin 0.2 -cc_max 1p -offset 0.5m -yield {idd cc sigma_vos ugf gain pm}
        -passes 8 -name "" -kit ""
    } fujis::size]
    if {[dict get $options -comp] ni {indirect_series miller_rz}} {
        error "fujis::size opamp: -comp [dict get $options -comp] is not built, expected indirect_series or miller_rz"
    }
    set spec [dict create comp [dict get $options -comp] name [dict get $options -name] kit [dict get [fujis::kit [dict get $options -kit]] name]]
    foreach {option key} {-cl cl -gbw gbw -pm pm -itotal itotal -sigma_vos sigma_vos -vdd vdd -gain gain -gm gm
            -margin margin -cc_max cc_max -offset offset} {
        set value [fujis::model::number $option [dict get $options $option]]
        if {$option ni {-margin} && $value <= 0} {
            error "fujis::size: $option must be positive, got \"[dict get $options $option]\""
        }
        dict set spec $key $value
    }
    if {[dict get $spec margin] < 0 || [dict get $spec margin] >= 0.5} {
        error "fujis::size: -margin must be at least 0 and under 0.5, got [dict get $spec margin]"
    }
    if {[dict get $spec gm] < 6} {
        error "fujis::size: -gm is [dict get $spec gm] dB, but a gain margin under 6 dB is never accepted"
    }
    if {[dict get $spec pm] >= 90} {
        error "fujis::size: -pm must be under 90 degrees, got [dict get $spec pm]"
    }
    set levels {}
    foreach level [dict get $options -vcm] {
        set value [fujis::model::number -vcm $level]
        if {$value <= 0 || $value >= [dict get $spec vdd]} {
            error "fujis::size: -vcm level $level V lies outside the supply"
        }
        lappend levels $value
    }
    if {[llength $levels] == 0} {
        error "fujis::size: -vcm is empty"
    }
    dict set spec vcm $levels
    set passes [dict get $options -passes]
    if {![string is integer -strict $passes] || $passes < 0} {
        error "fujis::size: -passes is a count of 0 or more, got \"$passes\""
    }
    dict set spec passes $passes
    set order [dict get $options -yield]
    foreach rule $order {
        if {$rule ni {idd cc sigma_vos ugf gain pm}} {
            error "fujis::size: -yield names $rule, expected idd, cc, sigma_vos, ugf, gain and pm"
        }
    }
    dict set spec yield $order
    return $spec
}

# Limit and target of every rule
proc fujis::size::limits {spec} {
    variable rules
    set margin [dict get $spec margin]
    set limits [dict create \
        gain [dict get $spec gain] ugf [dict get $spec gbw] pm [dict get $spec pm] crossings 1 \
        gm 6.0 cc [expr {1e12 * [dict get $spec cc_max]}] \
        sigma_vos [expr {1e3 * [dict get $spec sigma_vos]}] offset [expr {1e3 * [dict get $spec offset]}] \
        balance 10.0 idd [expr {1e6 * [dict get $spec itotal]}] region 0.0]
    set result {}
    dict for {rule limit} $limits {
        lassign [dict get $rules $rule guard] kind amount
        set sense [dict get $rules $rule sense]
        switch -- $kind {
            add {set target [expr {$sense eq "min" ? $limit + $amount * $margin : $limit - $amount * $margin}]}
            scale {set target [expr {$sense eq "min" ? $limit * (1 + $margin) : $limit * (1 - $margin)}]}
            none {set target $limit}
        }

        # Aim the gain margin at -gm, never accepting less than 6 dB
        if {$rule eq "gm"} {
            set target [dict get $spec gm]
        }
        dict set result $rule [dict create limit $limit target $target sense $sense figure [dict get $rules $rule figure]]
    }
    return $result
}

# Pick the worst case of one figure
proc fujis::size::worst {cases figure sense} {
    set result ""
    foreach {where figures} $cases {
        if {![dict exists $figures $figure]} {
            continue
        }
        set value [dict get $figures $figure]
        if {$value eq "inf"} {
            set value [expr {$sense eq "min" ? 1e300 : -1e300}]
        } elseif {![fujis::finite $value]} {
            error "the figure $figure at $where is \"$value\", which is not a number"
        }
        if {$result eq "" || ($sense eq "min" && $value < [lindex $result 1]) || ($sense eq "max" && $value > [lindex $result 1])} {
            set result [list $where $value]
        }
    }
    if {$result eq ""} {
        error "no case holds the figure $figure"
    }
    return $result
}

# Judge every rule over the cases
proc fujis::size::judge {spec cases} {
    set result {}
    dict for {rule limit} [limits $spec] {
        lassign [worst $cases [dict get $limit figure] [dict get $limit sense]] where value
        dict set result $rule [judge_one $limit $where $value]
    }
    return $result
}

# Judge one figure, as worst reads it, against one rule's limit and target
proc fujis::size::judge_one {limit where value} {
    set sense [dict get $limit sense]
    set meets_limit [expr {$sense eq "min" ? $value >= [dict get $limit limit] : $value <= [dict get $limit limit]}]
    set meets_target [expr {$sense eq "min" ? $value >= [dict get $limit target] : $value <= [dict get $limit target]}]
    return [dict merge $limit [dict create value $value where $where limit_met $meets_limit target_met $meets_target]]
}

# Flatten one evaluation into rule figures
proc fujis::size::figures {evaluation} {
    set figures [dict get $evaluation figures]
    if {[dict get $figures unstable]} {
        set figures [dict create gain_db -1e300 ugf_hz 0 pm_min_deg -180 crossings 1e300 gm_db -1e300]
    }
    set result [dict create]
    foreach key {gain_db ugf_hz pm_min_deg crossings gm_db} {
        dict set result $key [dict get $figures $key]
    }
    dict set result cc [expr {1e12 * [dict get $evaluation params cc]}]
    dict set result vos_abs_mv [expr {abs([dict get $evaluation vos_mv])}]
    dict set result n1_d1_abs_mv [expr {abs([dict get $evaluation n1_d1_mv])}]
    dict set result idd_ua [dict get $evaluation idd_ua]
    set least 1e300
    dict for {device entry} [dict get $evaluation regions] {
        set least [expr {min($least, 1000 * [dict get $entry margin])}]
    }
    dict set result region_mv $least
    return $result
}

# Evaluate a sizing at every corner and level
proc fujis::size::evaluate {spec topology sizing args} {
    return [lindex [evaluate_batch $spec $topology [list $sizing] {*}$args] 0]
}

# Evaluate several sizings at every corner and level in one batch of ngspice runs
proc fujis::size::evaluate_batch {spec topology sizings args} {
    variable corners
    set options [fujis::options $args [list -corners $corners -jobs 4 -root $fujis::evaluate::root -samples 40 \
        -coefficients {} -spread 1.0] fujis::size::evaluate]
    set kit [fujis::kit [dict get $spec kit]]
    set cload [dict get $spec cl]

    # Write every run of every sizing
    set runs {}
    set offsets {}
    set index 0
    foreach sizing $sizings {
        set prefix [expr {[llength $sizings] > 1 ? "s${index}_" : ""}]
        set netlist [netlist::write $topology $sizing "fujis::size"]
        foreach corner [dict get $options -corners] {
            foreach vcm [dict get $spec vcm] {
                lappend runs [list $prefix[fujis::evaluate::run_name $corner $vcm] \
                    [fujis::evaluate::deck $kit $topology $sizing $netlist $corner $vcm $cload] \
                    [dict get $corner name] $fujis::evaluate::expect]
                if {[dict get $corner name] eq "tt" && [dict get $options -samples] > 0} {
                    lassign [fujis::evaluate::offsets_deck $kit $topology $sizing $corner $vcm [dict get $options -samples] 1 $cload] deck nodes
                    set name $prefix[string map {. p - m} "offsets_tt_$vcm"]
                    lappend runs [list $name $deck tt $nodes]
                    dict set offsets $index $vcm [list $name $nodes]
                }
            }
        }
        incr index
    }
    set results [fujis::spice::batch $runs -jobs [dict get $options -jobs] -kit [dict get $kit name] -root [dict get $options -root]]

    # Judge each sizing at each corner and level
    set evaluations {}
    set index 0
    foreach sizing $sizings {
        set prefix [expr {[llength $sizings] > 1 ? "s${index}_" : ""}]
        set cases {}
        set details {}
        foreach corner [dict get $options -corners] {
            foreach vcm [dict get $spec vcm] {
                set where "[dict get $corner name] vcm=$vcm"
                set values [dict get $results $prefix[fujis::evaluate::run_name $corner $vcm] values]
                set evaluation [fujis::evaluate::result $topology $sizing $values]
                set figures [figures $evaluation]
                if {[dict exists $offsets $index $vcm] && [dict get $corner name] eq "tt"} {
                    lassign [dict get $offsets $index $vcm] name nodes
                    set spread [fujis::evaluate::spread [dict get $results $name values] $nodes $vcm]
                    dict set figures sigma_mv [dict get $spread sigma_mv]
                    dict set evaluation spread $spread
                } elseif {[dict get $corner name] eq "tt" && [dict size [dict get $options -coefficients]]} {
                    dict set figures sigma_mv [expr {[dict get $options -spread] \
                        * [sigma $sizing [dict get $evaluation params] [dict get $options -coefficients]]}]
                } else {
                    dict unset figures n1_d1_abs_mv
                }
                lappend cases $where $figures
                dict set details $where $evaluation
            }
        }
        lappend evaluations [dict create cases $cases details $details]
        incr index
    }
    return $evaluations
}

# Write a sizing file
proc fujis::size::write {path sizing command {data ""}} {
    if {$data eq ""} {
        set data "Tables: $fujis::table::root, Pelgrom coefficients: $fujis::mismatch::root"
    }
    set lines [list "# [file tail [file dirname $path]] sizing" "" \
        "# Generated by fujis::size, do not edit. Command:" "#   $command" "# $data" "set sizing \{"]
    foreach group {devices capacitors resistors} {
        lappend lines "    $group \{"
        dict for {name entry} [dict get $sizing $group] {
            lappend lines [format "        %-6s {%s}" $name $entry]
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    fujis::write_text $path.part "[join $lines \n]\n"
    file rename -force $path.part $path
}

# Options of the fujis::size command that wrote a sizing file
proc fujis::size::command {path} {
    return [lindex [written_by $path] 1]
}

# Kind and options of the fujis::size command that wrote a sizing file
proc fujis::size::written_by {path} {
    set text [fujis::read_text $path]
    if {![regexp -line {^#   fujis::size (opamp|ptat) (.*)$} $text -> kind options]} {
        error "$path does not name the fujis::size command that wrote it"
    }
    return [list $kind $options]
}

# Knobs of each compensation: devices, key and the values a knob may take
proc fujis::size::knobs {comp lengths} {
    set short [lsearch -all -inline -real -exact -not $lengths 8]
    set pair [list \
        pair_l      [list {m1 m2} l [lsearch -all -inline -not -real -exact $lengths 0.5]] \
        pair_w      {{m1 m2} w {2 3 3.5 4 4.5 5 6 7 8 10 12}} \
        pair_units  {{m1 m2} units {2 4 6 8 10 12 14 16}} \
        tail_units  {{mtail} units {2 3 4 5 6 8 10}}]
    set stage [list \
        stage_w     {{m6} w {4 6 8 12 16 16.5 24 32 48}} \
        stage_l     [list {m6} l $short] \
        stage_units {{m6} units {1 2 3 4 6 7 8 9 10 12}} \
        load_units  {{m7} units {4 5 6 7 8 9 10 12 14 16 18 20 22 24}}]
    if {$comp eq "miller_rz"} {
        return [concat $pair [list \
            mirror_l     [list {m3 m4} l $lengths] \
            mirror_w     {{m3 m4} w {4 6 8 10 12 16 20}} \
            mirror_units {{m3 m4} units {1 2 3 4 5 6 7 8}}] $stage [list \
            cc_side      {{cc} side {14 15 16 17 18 19 20 21 22 23 24 26 28 30}} \
            rz_l         {{rz} l {1 1.5 2 2.5 3 4 5 6 8 10 12 16 20}}]]
    }
    return [concat $pair [list \
        top_l       [list {m3t m4t} l $short] \
        top_w       {{m3t m4t} w {4 6 8 10 12 16 20}} \
        top_units   {{m3t m4t} units {1 2 3 4 5 6 7 8}} \
        bottom_l    [list {m3b m4b} l $lengths] \
        bottom_w    {{m3b m4b} w {4 6 8 10 12 16 20 24}} \
        bottom_units {{m3b m4b} units {1 2 3 4}}] $stage [list \
        cc_side     {{cc} side {14 15 16 17 18 19 20 21 22}}]]
}

# Group of a sizing that holds a name
proc fujis::size::group {sizing name} {
    foreach group {devices capacitors resistors} {
        if {[dict exists $sizing $group $name]} {
            return $group
        }
    }
    error "the sizing holds no $name"
}

# Read a knob's value from a sizing
proc fujis::size::knob_get {sizing knob} {
    lassign $knob devices key
    set device [lindex $devices 0]
    if {$key eq "side"} {
        return [dict get $sizing capacitors $device w]
    }
    return [dict get $sizing [group $sizing $device] $device $key]
}

# Set a knob's value in a sizing
proc fujis::size::knob_set {sizing knob value} {
    lassign $knob devices key
    foreach device $devices {
        if {$key eq "side"} {
            dict set sizing capacitors $device w $value
            dict set sizing capacitors $device l $value
        } else {
            dict set sizing [group $sizing $device] $device $key $value
        }
    }
    return $sizing
}

# Offset spread from the Pelgrom coefficients and the loop's conductances
proc fujis::size::sigma {sizing params coefficients} {
    if {[dict exists $sizing devices m4]} {
        return [sigma_miller $sizing $params $coefficients]
    }
    set area {}
    foreach device {m2 m4t m4b} {
        set entry [dict get $sizing devices $device]
        dict set area $device [expr {[dict get $entry w] * [dict get $entry l] * [dict get $entry units]}]
    }
    dict with params {}
    set source_gain [expr {$gm_top + $gmb_top}]
    set gm_bottom [expr {($gm_mirror * ($source_gain + $g_triode) - $g_triode * $gm_top) / $source_gain}]
    set pair [expr {[dict get $coefficients [dict get $sizing devices m2 model]] / sqrt([dict get $area m2])}]
    set top [expr {[dict get $coefficients [dict get $sizing devices m4t model]] / sqrt([dict get $area m4t]) \
        * $gm_top * $g_triode / ($source_gain + $g_triode) / $gm1}]
    set bottom [expr {[dict get $coefficients [dict get $sizing devices m4b model]] / sqrt([dict get $area m4b]) \
        * $gm_bottom * $source_gain / ($source_gain + $g_triode) / $gm1}]
    return [expr {1e3 * sqrt(2 * ($pair ** 2 + $top ** 2 + $bottom ** 2))}]
}

# Offset spread of the Miller block: the pair and the unsplit mirror
proc fujis::size::sigma_miller {sizing params coefficients} {
    foreach device {m2 m4} {
        set entry [dict get $sizing devices $device]
        set $device [expr {[dict get $coefficients [dict get $entry model]] \
            / sqrt([dict get $entry w] * [dict get $entry l] * [dict get $entry units])}]
    }
    set mirror [expr {$m4 * [dict get $params gm_mirror] / [dict get $params gm1]}]
    return [expr {1e3 * sqrt(2 * ($m2 ** 2 + $mirror ** 2))}]
}

# Cost of a judged sizing
proc fujis::size::cost {spec judged} {
    set cost 0.0
    set order [dict get $spec yield]
    dict for {rule entry} $judged {
        set value [dict get $entry value]
        set scale [expr {max(abs([dict get $entry target]), 1.0)}]
        set short [expr {[dict get $entry sense] eq "min" ? [dict get $entry target] - $value : $value - [dict get $entry target]}]
        set over [expr {[dict get $entry sense] eq "min" ? [dict get $entry limit] - $value : $value - [dict get $entry limit]}]
        set weight [expr {[lsearch $order $rule] < 0 ? 2 + [llength $order] : 1 + [lsearch $order $rule]}]
        if {$short > 0} {
            set cost [expr {$cost + $weight * $short / $scale}]
        }
        if {$over > 0} {
            set cost [expr {$cost + 100.0 * $over / $scale}]
        }
    }
    return $cost
}

# Pelgrom coefficients of the devices, measured when missing
proc fujis::size::coefficients {devices} {
    set file [file join $fujis::mismatch::root tt pelgrom.tsv]
    set found [expr {[file exists $file] ? [fujis::mismatch::coefficients $file] : {}}]
    set missing {}
    foreach device $devices {
        if {![dict exists $found $device]} {
            lappend missing $device
        }
    }
    if {[llength $missing]} {
        puts "size: measuring the Pelgrom coefficients of [join $missing {, }]"
        fujis::mismatch -devices [lsort -unique [concat [dict keys $found] $missing]]
        set found [coefficients {}]
        foreach device $missing {
            if {![dict exists $found $device]} {
                error "the mismatch step gave no coefficient of $device"
            }
        }
    }
    return $found
}

# Tables of the devices, built when missing
proc fujis::size::tables {devices lengths corners} {
    foreach corner $corners {
        set temp [fujis::temperature [dict get $corner process] [dict get $corner temp]]
        foreach device $devices {
            foreach length $lengths {
                if {![file exists [fujis::table::path $fujis::table::root [dict get $corner process] $temp $device $length]]} {
                    puts "size: building the tables at [dict get $corner name]"
                    fujis::tables -devices $devices -L $lengths -corners [dict get $corner process] -temp $temp
                    break
                }
            }
        }
    }
}

# Moves that buy each rule: knob and step, several knobs moving together
proc fujis::size::moves {comp} {
    if {$comp eq "miller_rz"} {
        set current {{tail_units 1} {mirror_units 1}}
        set buffer {{rz_l 1}}
        set mirror {{mirror_units 1}}
    } else {
        set current {{tail_units 1} {top_units 1}}
        set buffer {{top_units 1}}
        set mirror {{bottom_units 1}}
    }
    set stage {{load_units 1} {stage_units 1}}
    set less_stage {{load_units -1} {stage_units -1}}
    set less_current [lmap move $current {list [lindex $move 0] -1}]
    return [dict create \
        ugf       [list $current {{pair_w 1}} {{pair_units 1}} {{cc_side -1}}] \
        pm        [list $stage {{cc_side 1}} $buffer [concat $stage $current]] \
        gm        [list {{cc_side 1}} $buffer $stage] \
        crossings [list $stage {{cc_side 1}} $buffer] \
        gain      [list {{pair_l 1}} {{stage_l 1}} $less_stage] \
        idd       [list $less_stage $less_current {{cc_side -1}}] \
        cc        [list {{cc_side -1}}] \
        sigma_vos [list {{pair_units 1}} {{pair_w 1}} $mirror] \
        offset    [list {{stage_units 1}} {{stage_units -1}} $buffer] \
        balance   [list {{stage_units 1}} {{stage_units -1}} $buffer] \
        region    [list {{pair_w 1}} {{stage_w 1}} {{stage_units 1}}]]
}

# Step a value along a knob's list, taking a value off the list into it; a count off the list
# steps to the list's next value or by an eighth of itself (at least one), whichever is nearer,
# so that 138 pair units move to 121 or 155 and not to the list's 16
proc fujis::size::step_value {values value step} {
    if {[lsearch -exact -real $values $value] < 0} {
        set counts [expr {[string is integer -strict $value] && [llength [lsearch -all -not -regexp $values {^[0-9]+$}]] == 0}]
        if {$counts} {
            set eighth [expr {max(1, int(round($value / 8.0)))}]
            set beyond [lmap other $values {expr {($other - $value) * $step > 0 ? abs($other - $value) : [continue]}}]
            set gap [expr {[llength $beyond] ? min($eighth, [tcl::mathfunc::min {*}$beyond]) : $eighth}]
            set next [expr {$value + $step * $gap}]
            return [expr {$next >= 1 ? $next : ""}]
        }
        set values [lsort -real [concat $values [list $value]]]
    }
    set next [expr {[lsearch -exact -real $values $value] + $step}]
    if {$next < 0 || $next >= [llength $values]} {
        return ""
    }
    return [lindex $values $next]
}

# Apply one move to a sizing, or give "" when a knob is at the end of its list
proc fujis::size::apply_move {sizing knobs move} {
    foreach part $move {
        lassign $part name step
        if {![dict exists $knobs $name]} {
            return ""
        }
        set knob [dict get $knobs $name]
        set value [step_value [lindex $knob 2] [knob_get $sizing $knob] $step]
        if {$value eq ""} {
            return ""
        }
        set sizing [knob_set $sizing $knob $value]
    }
    return $sizing
}

# Moves for the rules short of their targets, most costly first, then every single step
proc fujis::size::candidates {spec judged knobs} {
    set table [moves [dict get $spec comp]]
    set short {}
    dict for {rule entry} $judged {
        if {![dict get $entry target_met] && [dict exists $table $rule]} {
            lappend short [list $rule [cost $spec [dict create $rule $entry]]]
        }
    }
    set directed {}
    foreach item [lsort -real -decreasing -index 1 $short] {
        foreach move [dict get $table [lindex $item 0]] {
            if {$move ni $directed} {
                lappend directed $move
            }
        }
    }
    set every {}
    foreach name [dict keys $knobs] {
        foreach step {-1 1} {
            set move [list [list $name $step]]
            if {$move ni $directed} {
                lappend every $move
            }
        }
    }
    return [list $directed $every]
}

# Search the knobs for the least cost: each pass tries the moves that buy the rules short of
# their targets in one batch, then every single step if none of those helps
proc fujis::size::search {spec topology sizing knobs evaluate} {
    set start [evaluate $spec $topology $sizing {*}$evaluate]
    set judged [judge $spec [dict get $start cases]]
    set best [cost $spec $judged]
    set used 0
    set began [clock milliseconds]
    for {set pass 1} {$pass <= [dict get $spec passes] && $best > 1e-9} {incr pass} {
        incr used
        puts [format "size: pass %d starts at cost %.3f, missing %s" $pass $best [missing $judged]]
        set moved 0
        foreach group [candidates $spec $judged $knobs] kind {directed single} {
            set trials {}
            set names {}
            foreach move $group {
                set trial [apply_move $sizing $knobs $move]
                if {$trial ne "" && $trial ni $trials} {
                    lappend trials $trial
                    lappend names $move
                }
            }
            if {![llength $trials]} {
                continue
            }
            if {[catch {evaluate_batch $spec $topology $trials {*}$evaluate} results]} {
                puts "size: pass $pass, the $kind moves fail to evaluate: [lindex [split $results \n] 0]"
                continue
            }
            # Moves that lower the cost, the best first
            set better {}
            foreach trial $trials move $names result $results {
                set trial_judged [judge $spec [dict get $result cases]]
                set trial_cost [cost $spec $trial_judged]
                if {$trial_cost < $best - 1e-6} {
                    lappend better [list $trial_cost $move $trial $trial_judged $result]
                }
            }
            if {![llength $better]} {
                continue
            }
            set better [lsort -real -index 0 $better]
            lassign [lindex $better 0] trial_cost move trial trial_judged result
            set chosen [list $trial $move $trial_judged $result $trial_cost]

            # Two moves that each help, on other knobs, are tried together
            if {[llength $better] >= 2} {
                set first [lindex $better 0 1]
                foreach item [lrange $better 1 end] {
                    set second [lindex $item 1]
                    set shared 0
                    foreach part $second {
                        if {[lindex $part 0] in [lmap one $first {lindex $one 0}]} {
                            set shared 1
                        }
                    }
                    if {$shared} {
                        continue
                    }
                    set both [concat $first $second]
                    set trial [apply_move $sizing $knobs $both]
                    if {$trial ne "" && ![catch {evaluate_batch $spec $topology [list $trial] {*}$evaluate} results]} {
                        set result [lindex $results 0]
                        set trial_judged [judge $spec [dict get $result cases]]
                        set trial_cost [cost $spec $trial_judged]
                        if {$trial_cost < [lindex $chosen 4] - 1e-6} {
                            set chosen [list $trial $both $trial_judged $result $trial_cost]
                        }
                    }
                    break
                }
            }
            lassign $chosen sizing move judged start best
            puts [format "size: pass %d moves %s, cost %.3f (%.0f s into the search)" $pass \
                [join [lmap part $move {format "%s %+d" {*}$part}] {, }] $best [expr {([clock milliseconds] - $began) / 1000.0}]]
            set moved 1
            break
        }
        if {!$moved} {
            break
        }
    }
    return [list $sizing $judged $best $start $used]
}

# Split the cases into those at other corners and those at the named corners
proc fujis::size::separate {cases names} {
    set others {}
    set named {}
    foreach {where figures} $cases {
        if {[lindex $where 0] in $names} {
            lappend named $where $figures
        } else {
            lappend others $where $figures
        }
    }
    return [list $others $named]
}

# Limits that each study corner misses
proc fujis::size::study_misses {spec studied} {
    set result {}
    foreach {where figures} $studied {
        set name [lindex $where 0]
        if {![dict exists $result $name]} {
            dict set result $name {}
        }
        # Only tt carries sigma and balance, so a study corner is judged on the figures it holds
        dict for {rule limit} [limits $spec] {
            if {![dict exists $figures [dict get $limit figure]]} {
                continue
            }
            lassign [worst [list $where $figures] [dict get $limit figure] [dict get $limit sense]] - value
            set entry [judge_one $limit $where $value]
            if {![dict get $entry limit_met]} {
                dict lappend result $name [format "%s %.4g at %s (limit %.4g)" $rule [dict get $entry value] $where [dict get $entry limit]]
            }
        }
    }
    return $result
}

# Refuse when a limit of the specification is missed at one of its own corners
proc fujis::size::reach {spec cases} {
    variable corners
    set names [lmap corner $corners {dict get $corner name}]
    lassign [separate $cases $names] - own
    if {![llength $own]} {
        error "fujis::size: no case lies at the specification's corners [join $names {, }]"
    }
    set judged [judge $spec $own]
    # Rules of the specification, not the sizer's own design rules
    foreach rule {gain ugf pm cc sigma_vos idd} {
        set entry [dict get $judged $rule]
        if {![dict get $entry limit_met]} {
            error [format "fujis::size: the specification is out of reach: %s reaches %.4g at %s against its limit %.4g" \
                $rule [dict get $entry value] [dict get $entry where] [dict get $entry limit]]
        }
    }
    return $judged
}

# Rules short of their targets, for the progress lines
proc fujis::size::missing {judged} {
    set result {}
    dict for {rule entry} $judged {
        if {![dict get $entry target_met]} {
            lappend result [format "%s %.4g at %s" $rule [dict get $entry value] [dict get $entry where]]
        }
    }
    return [expr {[llength $result] ? [join $result {; }] : "nothing"}]
}

# Round a value onto a knob's list
proc fujis::size::nearest {values value} {
    set result [lindex $values 0]
    foreach candidate $values {
        if {abs($candidate - $value) < abs($result - $value)} {
            set result $candidate
        }
    }
    return $result
}

# Size one amplifier
proc fujis::size {kind args} {
    if {$kind eq "ptat"} {
        return [fujis::ptat::size {*}$args]
    }
    if {$kind ne "opamp"} {
        error "fujis::size sizes an opamp or a ptat core, got \"$kind\""
    }
    set own [dict create -start "" -corners [concat $size::corners $size::crossings] -study $size::study -jobs 6 \
        -lengths {0.5 1 2 4 8} -bounds_only 0]
    set rest {}
    foreach {option value} $args {
        if {[dict exists $own $option]} {
            dict set own $option $value
        } else {
            lappend rest $option $value
        }
    }
    set spec [size::specification {*}$rest]
    set comp [dict get $spec comp]
    set topology [netlist::topology [size::block $comp]]
    set lengths [dict get $own -lengths]

    # Data the rules read: the tables and the reference's currents at the specification's corners
    set devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    set coefficients [size::coefficients $devices]
    size::tables $devices $lengths $size::corners
    set missing {}
    foreach corner $size::corners {
        if {![file exists [size::reference_path $fujis::table::root $corner]]} {
            lappend missing $corner
        }
    }
    if {[llength $missing]} {
        puts "size: writing the reference's table at [join [lmap corner $missing {dict get $corner name}] {, }]"
        size::reference_tables $spec $missing -jobs [dict get $own -jobs]
    }

    # Refuse from the bounds before any run of a sizing
    set data [size::bound_data $spec $size::corners $coefficients -lengths $lengths]
    set bounds [size::refuse $spec $data]
    foreach row [dict get $bounds rows] {
        puts [format "size: bound %-3s %.4g at %-7s (limit %.4g): %s" [dict get $row bound] [dict get $row value] \
            [dict get $row corner] [dict get $row limit] [dict get $row how]]
    }
    if {[dict get $own -bounds_only]} {
        return [dict create bounds $bounds]
    }

    # Start from a sizing file, or from the tables
    set start [dict get $own -start]
    set knobs [size::knobs $comp $lengths]
    if {$start ne ""} {
        set sizing [netlist::read_sizing $start]
    } else {
        set sizing [size::skeleton $comp]
        set unit [dict get [size::reference_read [size::reference_path $fujis::table::root [lindex $size::corners 0]]] unit_a]
        set hot [size::reference_read [size::reference_path $fujis::table::root [lindex $size::corners 2]]]
        set first [size::initial $spec $coefficients -lengths $lengths -unit $unit]
        puts [format "size: from the tables, Cc %.0f fF (%d um side), gm1 %.1f uS, pair %.0f um2 at L = %s um, %.2f uA a side at gm/ID %.1f" \
            [expr {1e15 * [dict get $first cc]}] [dict get $first cc_side] [expr {1e6 * [dict get $first gm1]}] \
            [dict get $first pair_area] [dict get $first pair_l] [expr {1e6 * [dict get $first pair_current]}] [dict get $first pair_gm_id]]
        set set {pair_l pair_w pair_units tail_units cc_side load_units stage_units}
        if {$comp eq "miller_rz"} {
            set load [size::initial_miller $spec $coefficients $first -lengths $lengths -unit $unit \
                -rz_lengths [lindex [dict get $knobs rz_l] 2] -load_max [size::load_max $spec $first $hot]]
            puts [format "size: mirror %d units of 20/%s (%.0f um2) at gm/ID %.1f, d1 near %.3f V, second stage %d units of 16.5/0.5, load %d units, Rz %.2f kOhm (L = %s um)" \
                [dict get $load mirror_units] [dict get $load mirror_l] [dict get $load mirror_area] [dict get $load mirror_gm_id] [dict get $load d1] \
                [dict get $load stage_units] [dict get $load load_units] [expr {1e-3 * [dict get $load rz]}] [dict get $load rz_l]]
            lappend set mirror_l mirror_units rz_l
        } else {
            set load [size::initial_load $spec $first -unit $unit -load_max [size::load_max $spec $first $hot]]
            puts [format "size: mirror top %d units of 20/0.5 at gm/ID %.1f, d1 near %.3f V, second stage %d units of 16.5/0.5, load %d units" \
                [dict get $load top_units] [dict get $load top_gm_id] [dict get $load d1] [dict get $load stage_units] [dict get $load load_units]]
            lappend set top_units
        }
        set first [dict merge $first $load]
        foreach knob $set {
            set sizing [size::knob_set $sizing [dict get $knobs $knob] [dict get $first $knob]]
        }

    }
    dict for {name knob} $knobs {
        set value [size::knob_get $sizing $knob]
        # Move a length onto the tables; the search passes over other values off its list
        if {[lindex $knob 1] eq "l" && [size::group $sizing [lindex $knob 0 0]] eq "devices" \
                && [lsearch -exact -real $lengths $value] < 0} {
            set value [size::nearest [lindex $knob 2] $value]
            puts "size: $name moves to L = $value um, the nearest length the tables hold"
        }
        set sizing [size::knob_set $sizing $knob $value]
    }

    # Corners to aim at, and study corners that are only reported
    set names [lmap corner [dict get $own -corners] {dict get $corner name}]
    foreach name [dict get $own -study] {
        if {$name ni $names} {
            error "fujis::size: -study names $name, which is not among the corners"
        }
    }
    set aimed {}
    set study_corners {}
    foreach corner [dict get $own -corners] {
        if {[dict get $corner name] in [dict get $own -study]} {
            lappend study_corners $corner
        } else {
            lappend aimed $corner
        }
    }
    if {![llength $aimed]} {
        error "fujis::size: -study leaves no corner to aim at"
    }

    # Search at the specification's corners with sigma from the coefficients, then judge every corner
    # with the mismatch run; a crossing short of a limit joins the search, and the mismatch run
    # scales the coefficients' sigma, for at most three rounds
    set search_corners [lmap corner $aimed {expr {[dict get $corner name] in {tt ss_cold ff_hot} ? $corner : [continue]}}]
    if {![llength $search_corners]} {
        set search_corners $aimed
    }
    set spread 1.0
    set left [dict get $spec passes]
    set final ""
    for {set round 1} {$round <= 3} {incr round} {
        if {$left > 0} {
            set names [lmap corner $search_corners {dict get $corner name}]
            puts "size: round $round searches at [join $names {, }] with $left passes left"
            set options [list -jobs [dict get $own -jobs] -samples 0 -coefficients $coefficients -spread $spread \
                -corners $search_corners]
            set before $sizing
            lassign [size::search [dict replace $spec passes $left] $topology $sizing $knobs $options] sizing - - - used
            set left [expr {$left - $used}]
            if {$final ne "" && $sizing eq $before} {
                break
            }
        }
        set final [size::evaluate $spec $topology $sizing -jobs [dict get $own -jobs] -corners $aimed]

        # Scale the coefficients' sigma to the mismatch run
        set measured 0.0
        set estimated 0.0
        foreach {where evaluation} [dict get $final details] {
            if {[dict exists $evaluation spread]} {
                set measured [expr {max($measured, [dict get $evaluation spread sigma_mv])}]
                set estimated [expr {max($estimated, [size::sigma $sizing [dict get $evaluation params] $coefficients])}]
            }
        }
        if {$estimated > 0} {
            set spread [expr {$measured / $estimated}]
            puts [format "size: the mismatch run gives %.3f mV against %.3f mV from the coefficients" $measured $estimated]
        }

        # Corners aimed at that miss a limit join the search
        lassign [size::separate [dict get $final cases] [dict get $own -study]] kept -
        set judged [size::judge $spec $kept]
        set short {}
        dict for {rule entry} $judged {
            if {![dict get $entry limit_met]} {
                lappend short [lindex [dict get $entry where] 0]
            }
        }
        set added 0
        foreach corner $aimed {
            if {[dict get $corner name] in $short && $corner ni $search_corners} {
                lappend search_corners $corner
                set added 1
            }
        }
        if {$left <= 0 || (!$added && [dict get $judged sigma_vos target_met])} {
            break
        }
    }
    if {[llength $study_corners]} {
        set extra [size::evaluate $spec $topology $sizing -jobs [dict get $own -jobs] -corners $study_corners -samples 0]
        set final [dict create cases [concat [dict get $final cases] [dict get $extra cases]] \
            details [dict merge [dict get $final details] [dict get $extra details]]]
    }
    lassign [size::separate [dict get $final cases] [dict get $own -study]] kept studied
    set judged [size::judge $spec $kept]

    # Report the rules
    set binding {}
    dict for {rule entry} $judged {
        set state [expr {[dict get $entry target_met] ? "meets its target" : ([dict get $entry limit_met] ? "meets its limit only" : "misses its limit")}]
        puts [format "size: %-10s %-12.5g at %-18s (limit %.4g, target %.4g) %s" $rule [dict get $entry value] \
            [dict get $entry where] [dict get $entry limit] [dict get $entry target] $state]
        if {![dict get $entry target_met]} {
            lappend binding $rule
        }
    }
    puts "size: binding rules: [expr {[llength $binding] ? [join $binding {, }] : "none"}]"
    set study [size::study_misses $spec $studied]
    dict for {name misses} $study {
        puts "size: study corner $name [expr {[llength $misses] ? "misses [join $misses {; }]" : "meets every limit"}]"
    }
    set predictions [size::predictions $sizing $final]
    dict for {where entry} $predictions {
        if {[lindex $where 0] eq "tt"} {
            puts [format "size: at %s each input loads %.0f fF, and the output resistance is %.2f MOhm" \
                $where [expr {1e15 * [dict get $entry cin_f]}] [expr {1e-6 * [dict get $entry rout_ohm]}]]
        }
    }

    # Refuse a specification out of reach at its own corners
    size::reach $spec [dict get $final cases]

    # Write the sizing when asked
    set name [dict get $spec name]
    if {$name ne ""} {
        set path designs/$name/sizing.tcl
        size::write $path $sizing "fujis::size opamp $args"
        puts "size: wrote $path"
    }
    return [dict create sizing $sizing judged $judged binding $binding study $study cases [dict get $final cases] \
        predictions $predictions]
}

# Predictions at every corner and level, from the model and the operating point
proc fujis::size::predictions {sizing final} {
    set result {}
    set cases [dict get $final cases]
    dict for {where evaluation} [dict get $final details] {
        set model [dict get $evaluation model]
        set params [dict get $evaluation params]
        set entry [dict create]
        foreach key {fz_hz f1_hz f2_hz f2_approx_hz f3_hz fun_hz fun_share_hz share gmc} {
            if {[dict exists $model $key]} {
                dict set entry $key [dict get $model $key]
            }
        }
        # Non-dominant roots, a complex pair or two real poles
        set roots [dict get $model roots]
        dict set entry dominant_hz [dict get $roots dominant_hz]
        if {[dict get $roots kind] eq "complex"} {
            dict set entry fn_hz [dict get $roots fn_hz]
            dict set entry q [dict get $roots q]
        } else {
            dict set entry real_hz [dict get $roots real_hz]
        }
        dict for {key value} [dict get $cases $where] {
            dict set entry $key $value
        }
        # Branch currents from the first unit of each device
        set values [dict get $evaluation values]
        foreach {branch device} {tail_ua mtail side_ua m1 stage_ua m6 reference_ua mpa} {
            dict set entry $branch [expr {1e6 * abs([dict get $values op_${device}_id]) * [dict get $sizing devices $device units]}]
        }
        # What a loop around the amplifier sees
        dict set entry cin_f [expr {[dict get $params cgg] + [dict get $params cgd]}]
        dict set entry rout_ohm [dict get $params r2]
        dict set result $where $entry
    }
    return $result
}

# Sizing of the fixed parts, with the sized devices at their first rules
proc fujis::size::skeleton {{comp indirect_series}} {
    variable reference
    variable reference_passives
    if {$comp eq "miller_rz"} {
        set devices [dict create \
            m1 {model pfet_01v8_lvt w 4 l 4 nf 1 units 4} m2 {model pfet_01v8_lvt w 4 l 4 nf 1 units 4} \
            m3 {model nfet_01v8_lvt w 20 l 1 nf 1 units 2} m4 {model nfet_01v8_lvt w 20 l 1 nf 1 units 2} \
            m6 {model nfet_01v8_lvt w 16.5 l 0.5 nf 1 units 4} m7 {model pfet_01v8 w 8 l 2 nf 1 units 8} \
            mtail {model pfet_01v8 w 8 l 2 nf 1 units 4}]
        set capacitors [dict merge {cc {model cap_mim_m3_1 w 18 l 18}} [dict get $reference_passives capacitors]]
        set resistors [dict merge {rz {model res_high_po_0p35 l 4 units 1}} [dict get $reference_passives resistors]]
        return [dict create devices [dict merge $devices $reference] capacitors $capacitors resistors $resistors]
    }

    # Split mirror of 20/4 bottom devices and an nfet_01v8_lvt second stage, from the exploration
    set devices [dict create \
        m1 {model pfet_01v8_lvt w 4 l 4 nf 1 units 4} m2 {model pfet_01v8_lvt w 4 l 4 nf 1 units 4} \
        m3t {model nfet_01v8_lvt w 20 l 0.5 nf 1 units 2} m3b {model nfet_01v8_lvt w 20 l 4 nf 1 units 2} \
        m4t {model nfet_01v8_lvt w 20 l 0.5 nf 1 units 2} m4b {model nfet_01v8_lvt w 20 l 4 nf 1 units 2} \
        m6 {model nfet_01v8_lvt w 16.5 l 0.5 nf 1 units 4} m7 {model pfet_01v8 w 8 l 2 nf 1 units 8} \
        mtail {model pfet_01v8 w 8 l 2 nf 1 units 4}]
    set capacitors [dict merge {cc {model cap_mim_m3_1 w 18 l 18}} [dict get $reference_passives capacitors]]
    return [dict create devices [dict merge $devices $reference] capacitors $capacitors \
        resistors [dict get $reference_passives resistors]]
}

# Block that a compensation sizes
proc fujis::size::block {comp} {
    dict for {name entry} $fujis::evaluate::blocks {
        if {[dict get $entry comp] eq $comp} {
            return $name
        }
    }
    error "fujis::size: no block has the compensation $comp"
}

# Resistance of a kit resistor as R0 + rho L, from two lengths at tt
proc fujis::size::resistance {kit model} {
    set lines [list "* $model against its length" ".lib [dict get $kit library] tt"]
    foreach length {10 20} {
        lappend lines "xr$length a$length 0 0 sky130_fd_pr__$model l=$length" "v$length a$length 0 1"
    }
    lappend lines .control op "let r10 = -1 / i(v10)" "let r20 = -1 / i(v20)" \
        {echo "r10 = $&r10"} {echo "r20 = $&r20"} .endc .end
    set run [fujis::spice::run [join $lines \n] -name resistance_$model -corner tt -expect {r10 r20} -kit [dict get $kit name]]
    set values [dict get $run values]
    set rho [expr {([dict get $values r20] - [dict get $values r10]) / 10.0}]
    if {$rho <= 0} {
        error "fujis::size: $model does not grow with its length"
    }
    return [list [expr {[dict get $values r10] - 10 * $rho}] $rho]
}

# Mirror, second stage, load and Rz of the Miller block from the tables
proc fujis::size::initial_miller {spec coefficients first args} {
    set options [fujis::options $args [list -dir $fujis::table::root -unit 3.07e-6 -stage 1.9 \
        -mirror_gm_id 12 -mirror_share 0.5 -lengths {0.5 1 2 4 8} -rz_lengths {1 1.5 2 2.5 3 4 5 6 8 10 12 16 20} -load_max 1000] \
        fujis::size::initial_miller]
    set dir [dict get $options -dir]
    set unit [dict get $options -unit]
    set side_current [expr {[dict get $first tail_units] * $unit / 2.0}]
    set gm_id [dict get $options -mirror_gm_id]

    # Least mirror area, from its part of the offset variance at the limit, referred to the input by gm_mirror/gm1
    set sigma [expr {1e-3 * [dict get [limits $spec] sigma_vos limit]}]
    set mirror_sigma [expr {$sigma * sqrt([dict get $options -mirror_share] / 2.0) * [dict get $first pair_gm_id] / $gm_id}]
    set least [expr {([dict get $coefficients nfet_01v8_lvt] / $mirror_sigma) ** 2}]

    # Shortest mirror length that holds that area at the mirror's gm/ID
    set found ""
    foreach length [dict get $options -lengths] {
        set mirror [fujis::lookup nfet_01v8_lvt -L $length -gmid $gm_id -corner tt -vds 0.3 -dir $dir]
        set width [expr {$side_current / [dict get $mirror id_w]}]
        if {$width * $length >= $least} {
            set found $length
            break
        }
    }
    # Where none does, the longest length widens to the area, at a higher gm/ID
    if {$found eq ""} {
        set found [lindex [lsort -real [dict get $options -lengths]] end]
        set width [expr {$least / $found}]
    }
    set mirror_l $found
    set mirror_units [expr {max(1, int(round($width / 20.0)))}]
    set point [fujis::lookup nfet_01v8_lvt -L $mirror_l -idw [expr {$side_current / (20.0 * $mirror_units)}] -corner tt -vds 0.3 -dir $dir]

    # Second stage at the mirror's gate level, so that n1 balances it
    set d1 [dict get $point vgs]
    set stage [fujis::lookup nfet_01v8_lvt -L 0.5 -vgs $d1 -corner tt -vds 0.9 -dir $dir]
    set load_units [expr {min([dict get $options -load_max], max(2, int(round([stage_gm $spec [dict get $options -stage] [dict get $first fun_hz]] / [dict get $stage gm_id] / $unit))))}]
    set load_current [expr {$load_units * $unit}]
    set stage_units [expr {max(1, int(round($load_current / [dict get $stage id_w] / 16.5)))}]

    # Rz that moves the zero onto the second pole, (1 + CL/Cc)/gm2
    set gm2 [expr {[dict get $stage gm_id] * $load_current}]
    set rz [expr {(1.0 + [dict get $spec cl] / [dict get $first cc]) / $gm2}]
    lassign [resistance [fujis::kit [dict get $spec kit]] res_high_po_0p35] r0 rho
    set rz_l [nearest [dict get $options -rz_lengths] [expr {($rz - $r0) / $rho}]]
    return [dict create mirror_l $mirror_l mirror_gm_id $gm_id mirror_area [expr {20.0 * $mirror_units * $mirror_l}] \
        mirror_units $mirror_units d1 $d1 load_units $load_units stage_units $stage_units gm2 $gm2 rz $rz rz_l $rz_l]
}

# MIM constants of one capacitor corner
proc fujis::size::mim {kit cap} {
    set name [dict get {nom typical high high low low} $cap]
    set file [file join [dict get $kit models] rescap res_${name}__cap_${name}__lin.spice]
    if {![file readable $file]} {
        error "kit [dict get $kit name] has no $file"
    }
    set text [fujis::read_text $file]
    foreach key {camimc cpmimc} {
        if {![regexp "\\m$key\\s*=\\s*(\\S+)" $text -> value] || ![fujis::finite $value]} {
            error "$file gives no $key"
        }
        set $key $value
    }
    return [list $camimc $cpmimc]
}

# Side of the square MIM capacitor that meets a capacitance
proc fujis::size::mim_side {capacitance area perimeter} {
    # area s^2 + 4 perimeter s = C
    set side [expr {(-4 * $perimeter + sqrt(16 * $perimeter ** 2 + 4 * $area * $capacitance)) / (2 * $area)}]
    return [expr {int(floor($side))}]
}

# First sizing from the tables: Cc, the pair and the side current chosen together
proc fujis::size::initial {spec coefficients args} {
    set options [fujis::options $args [list -dir $fujis::table::root -lengths {0.5 1 2 4 8} -unit 3.07e-6 \
        -share 1.0 -pair_share 0.5 -wiring 0.97 -buffer 1.7 -top_fraction 0.85 -zero 5 -pair_gm_id 6] fujis::size::initial]
    set kit [fujis::kit [dict get $spec kit]]
    set limits [limits $spec]
    set pi [expr {acos(-1)}]
    set dir [dict get $options -dir]
    set tt [lindex $fujis::size::corners 0]

    # Cc at its target on the high cap corner, with room for the wiring
    lassign [mim $kit high] area perimeter
    set side [mim_side [expr {1e-12 * [dict get $limits cc target] * [dict get $options -wiring]}] $area $perimeter]
    lassign [mim $kit nom] area perimeter
    set cc [expr {$area * $side ** 2 + 4 * $perimeter * $side}]

    # gm1 from the unity-gain target; the share 1.0 holds the 20% that the pair near fun takes off first order
    set gm1 [expr {2 * $pi * [dict get $limits ugf target] * [dict get $options -share] * $cc}]

    # The buffer's zero fz = gmc/(2 pi Cc) sits -buffer times over the equivalent second pole fun tan(pm);
    # 1.7 gives the ratio gmc/gm1 of 3 that the default specification's first cut took at its 60 degree target.
    # The short top device runs at -top_fraction of its largest gm/ID, 24 for nfet_01v8_lvt at tt. The Miller
    # block's pair takes the same side current, which keeps its pair near gm/ID 8 as well.
    set top_gm_id [expr {[dict get $options -top_fraction] * [table_most $dir $tt nfet_01v8_lvt {0.5} gm_id]}]
    set gmc [expr {[dict get $options -buffer] * tan([dict get $limits pm target] * $pi / 180.0) * $gm1}]
    set buffer [expr {$gmc / $top_gm_id}]

    # Least pair area, from its part of the offset variance at the limit
    set sigma [expr {1e-3 * [dict get $limits sigma_vos limit]}]
    set pair_sigma [expr {$sigma * sqrt([dict get $options -pair_share] / 2.0)}]
    set pair_area [expr {([dict get $coefficients pfet_01v8_lvt] / $pair_sigma) ** 2}]

    # At each length, the width that gives gm1 at the buffer's current; where the area asks more,
    # the pair is wider and gives more than gm1, and where no width reaches gm1, the pair at its
    # area takes the current that does
    # The tail takes at least two units, one a side
    set buffer [expr {max($buffer, [dict get $options -unit])}]
    set choices {}
    foreach length [dict get $options -lengths] {
        set width [expr {$pair_area / $length}]
        set current $buffer
        if {[catch {width_for pfet_01v8_lvt $length $buffer $gm1 tt 0.7 $dir} point]} {
            if {![string match "*cannot reach*" $point]} {
                error $point
            }
            if {[catch {current_for pfet_01v8_lvt $length $width $gm1 tt 0.7 $dir} current]} {
                if {![string match "*cannot reach*" $current]} {
                    error $current
                }
                continue
            }
            set current [expr {max($current, $buffer)}]
        } else {
            set width [expr {max($width, [dict get $point width])}]
        }
        # At least -pair_gm_id, so that the pair's source-gate drop leaves the tail its headroom
        set floor [fujis::lookup pfet_01v8_lvt -L $length -gmid [dict get $options -pair_gm_id] -corner tt -vds 0.7 -dir $dir]
        set width [expr {max($width, $current / [dict get $floor id_w])}]
        set point [fujis::lookup pfet_01v8_lvt -L $length -idw [expr {$current / $width}] -corner tt -vds 0.7 -dir $dir]
        set gm [expr {[dict get $point gm_id] * $current}]
        set zero [expr {$gm / (2 * $pi * [dict get $point cdg_w] * $width)}]
        lappend choices [list $length $width $current $gm $zero]
    }
    if {![llength $choices]} {
        error [format "fujis::size: no pair length in the tables reaches gm1 = %.3g S with %.0f um2 at any current up to 1 mA" $gm1 $pair_area]
    }

    # Least side current; within 2% of it, a right-half-plane zero gm/cdg -zero times over fun,
    # then the least excess of gm over gm1, then the longest length, for the pair's output
    # resistance; where no length keeps its zero that high, the highest zero
    set least [tcl::mathfunc::min {*}[lmap choice $choices {lindex $choice 2}]]
    set best ""
    set fastest ""
    foreach choice [lsort -real -index 0 $choices] {
        lassign $choice length width current gm zero
        if {$current > 1.02 * $least} {
            continue
        }
        set rank [expr {round(20 * $gm / $gm1)}]
        if {$zero >= [dict get $options -zero] * [dict get $limits ugf target] && ($best eq "" || $rank <= [lindex $best 0])} {
            set best [list $rank $length $width $current $zero]
        }
        if {$fastest eq "" || $zero > [lindex $fastest 4]} {
            set fastest [list $rank $length $width $current $zero]
        }
    }
    if {$best eq ""} {
        set best $fastest
    }
    lassign $best - pair_l pair_width current zero

    # Tail units at the reference's unit current
    set unit [dict get $options -unit]
    set tail_units [expr {max(2, int(round(2 * $current / $unit)))}]
    set current [expr {$tail_units * $unit / 2.0}]
    set point [fujis::lookup pfet_01v8_lvt -L $pair_l -idw [expr {$current / $pair_width}] -corner tt -vds 0.7 -dir $dir]

    # The layout's common centroid takes an even count of units near 4 um
    set pair_units [expr {max(2, 2 * int(round($pair_width / 8.0)))}]
    set pair_w [expr {max(1.0, round(2.0 * $pair_width / $pair_units) / 2.0)}]

    set fun [expr {[dict get $point gm_id] * $current / (2 * $pi * $cc)}]
    return [dict create fun_hz $fun cc_side $side cc $cc gm1 $gm1 pair_area [expr {$pair_width * $pair_l}] pair_l $pair_l pair_w $pair_w \
        pair_units $pair_units pair_current $current pair_gm_id [dict get $point gm_id] zero_hz $zero tail_units $tail_units \
        top_gm_id $top_gm_id]
}

# Current at which one device of a given width reaches a transconductance, from the tables
proc fujis::size::current_for {device length width gm corner vds dir} {
    # gm rises with the current at a fixed width: bracket on a current grid, then bisect
    set low ""
    set high ""
    for {set step 0} {$step <= 120} {incr step} {
        set current [expr {1e-9 * 1e6 ** ($step / 120.0)}]
        if {[catch {fujis::lookup $device -L $length -idw [expr {$current / $width}] -corner $corner -vds $vds -dir $dir} point]} {
            if {![string match "*beyond the table's range*" $point]} {
                error $point
            }
            continue
        }
        if {[dict get $point gm_id] * $current >= $gm} {
            set high $current
            break
        }
        set low $current
    }
    if {$high eq "" || $low eq ""} {
        error [format "%s at L = %s um and W = %.4g um cannot reach gm %.3g S with a current of 1 nA to 1 mA" \
            $device $length $width $gm]
    }
    return [bisect $low $high [list ::apply {{device length width gm corner vds dir current} {
        expr {[gm_at $device $length $width $current $corner $vds $dir] < $gm}
    } fujis::size} $device $length $width $gm $corner $vds $dir]]
}

# gm of one device at a width and a current, from the tables
proc fujis::size::gm_at {device length width current corner vds dir} {
    set point [fujis::lookup $device -L $length -idw [expr {$current / $width}] -corner $corner -vds $vds -dir $dir]
    return [expr {[dict get $point gm_id] * $current}]
}

# Bisect a rising test between two positive bounds on a log scale, giving the upper end
proc fujis::size::bisect {low high below} {
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$below $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Most load units that nine tenths of the supply budget leave at ff_hot, where the reference gives
# the most current; the last tenth is left to the search
proc fujis::size::load_max {spec first hot} {
    set units [expr {(0.9 * [dict get $spec itotal] - [dict get $hot supply_a]) / [dict get $hot unit_a] - [dict get $first tail_units]}]
    return [expr {max(2, int(floor($units)))}]
}

# gm2 that puts gm2/(2 pi CL) at -stage times the equivalent second pole fun tan(pm): the exact
# non-dominant pair of the signed-off block sat at 0.8 gm2/(2 pi CL) at tt (30.8 MHz against 38.8 MHz),
# and 1.9 leaves it 1.5 times over the equivalent pole. It stands for the 4.5 load units a tail
# unit that the default specification's first cut took.
proc fujis::size::stage_gm {spec stage {fun ""}} {
    set limits [limits $spec]
    set pi [expr {acos(-1)}]
    if {$fun eq ""} {
        set fun [dict get $limits ugf target]
    }
    return [expr {2 * $pi * [dict get $spec cl] * $stage * max($fun, [dict get $limits ugf target]) \
        * tan([dict get $limits pm target] * $pi / 180.0)}]
}

# Width of one device that gives a transconductance at a current, from the tables
proc fujis::size::width_for {device length current gm corner vds dir} {
    # Bracket on a width grid, since gm/ID rises as ID/W falls
    set bracket ""
    set last ""
    for {set step 0} {$step <= 80} {incr step} {
        set width [expr {0.5 * 400.0 ** ($step / 80.0)}]
        if {[catch {fujis::lookup $device -L $length -idw [expr {$current / $width}] -corner $corner -vds $vds -dir $dir} point]} {
            if {![string match "*beyond the table's range*" $point]} {
                error $point
            }
            continue
        }
        set value [expr {[dict get $point gm_id] * $current}]
        if {$last ne "" && [lindex $last 1] < $gm && $value >= $gm} {
            set bracket [list [lindex $last 0] $width]
            break
        }
        set last [list $width $value]
    }
    if {$bracket eq ""} {
        error [format "%s at L = %s um cannot reach gm %.3g S at %.3g A with a width of 0.5 um to 200 um" \
            $device $length $gm $current]
    }

    # Bisect inside the bracket
    lassign $bracket low high
    set high [bisect $low $high [list ::apply {{device length current gm corner vds dir width} {
        expr {[gm_at $device $length $width $current $corner $vds $dir] < $gm}
    } fujis::size} $device $length $current $gm $corner $vds $dir]]
    set point [fujis::lookup $device -L $length -idw [expr {$current / $high}] -corner $corner -vds $vds -dir $dir]
    dict set point width $high
    return $point
}

# Mirror, second stage and load from the tables
proc fujis::size::initial_load {spec first args} {
    set options [fujis::options $args [list -dir $fujis::table::root -unit 3.07e-6 -stage 1.9 -triode_drop 0.05 \
        -load_max 1000] fujis::size::initial_load]
    set dir [dict get $options -dir]
    set unit [dict get $options -unit]
    set side_current [expr {[dict get $first tail_units] * $unit / 2.0}]

    # Mirror top short and weakly inverted, in units of 20 um, the layout's row of top devices
    set top_gm_id [dict get $first top_gm_id]
    set top [fujis::lookup nfet_01v8_lvt -L 0.5 -gmid $top_gm_id -corner tt -vds 0.3 -dir $dir]
    set top_units [expr {max(1, int(round($side_current / [dict get $top id_w] / 20.0)))}]
    set top_point [fujis::lookup nfet_01v8_lvt -L 0.5 -idw [expr {$side_current / (20.0 * $top_units)}] -corner tt -vds 0.3 -dir $dir]

    # Second stage at the level of d1, so that n1 balances it, with the gm2 the phase margin asks
    set d1 [expr {[dict get $top_point vgs] + [dict get $options -triode_drop]}]
    set stage [fujis::lookup nfet_01v8_lvt -L 0.5 -vgs $d1 -corner tt -vds 0.9 -dir $dir]
    set gm2 [stage_gm $spec [dict get $options -stage] [dict get $first fun_hz]]
    set load_units [expr {min([dict get $options -load_max], max(2, int(round($gm2 / [dict get $stage gm_id] / $unit))))}]
    set load_current [expr {$load_units * $unit}]
    set stage_units [expr {max(1, int(round($load_current / [dict get $stage id_w] / 16.5)))}]
    return [dict create top_units $top_units top_gm_id $top_gm_id d1 $d1 load_units $load_units stage_units $stage_units gm2 $gm2]
}
