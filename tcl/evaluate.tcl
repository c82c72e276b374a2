# Sized circuit at one corner

namespace eval fujis::evaluate {
    variable root build/size

    # Compensation, nodes driven for the small-signal figures, and the regions each block asks of
    # its devices; the start-up branch is left out
    variable blocks {
        opamp_ifc {comp indirect_series drives {n1 inj d1 out tail} triode {m3b m4b} ignore {msp msn mss}}
        opamp_miller {comp miller_rz drives {n1 z d1 out tail} triode {} ignore {msp msn mss}}
    }

    # Least VDS over VDSAT of a saturated device
    variable headroom 0.05
}

# What the evaluation knows of one block
proc fujis::evaluate::block {name} {
    variable blocks
    if {![dict exists $blocks $name]} {
        error "fujis::evaluate knows no block $name, expected one of [join [dict keys $blocks] {, }]"
    }
    return [dict get $blocks $name]
}

# Corner header, as signoff writes it
proc fujis::evaluate::header {kit corner} {
    dict with corner {}
    set models [dict get $kit models]
    set lines [list "* fujis evaluation at $name" \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    set res_name [dict get {nom typical high high low low} $res]
    set cap_name [dict get {nom typical high high low low} $cap]
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice continuous/models_fet.spice \
            continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
            continuous/models_capacitors.spice corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/res_${res_name}__cap_${cap_name}.spice rescap/res_${res_name}__cap_${cap_name}__lin.spice] {
        set path [file join $models $file]
        if {![file readable $path]} {
            error "kit [dict get $kit name] has no $file for corner $name"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp $temp"
    return $lines
}

# Probe names of one device's first unit
proc fujis::evaluate::probe {instance name model quantity} {
    return "@m.$instance.x${name}_1.msky130_fd_pr__$model\[$quantity\]"
}

# One copy of the block in open loop, its output held at 0.9 V through a DC-only loop as in the ac bench;
# the prefix names its own nets and sources, and the supplies are the deck's
proc fujis::evaluate::open_loop {instance cell prefix vcm ac cload} {
    return [list "$instance ${prefix}inp ${prefix}inn ${prefix}out vdd vss $cell" \
        "v${prefix}inp ${prefix}inp 0 dc $vcm ac $ac" "c${prefix}l ${prefix}out 0 $cload" \
        "v${prefix}shift ${prefix}out ${prefix}fb [expr {0.9 - $vcm}]" "l${prefix}fb ${prefix}fb ${prefix}inn 1e9" \
        "c${prefix}fb ${prefix}inn 0 1"]
}

# The tran bench of a block around a netlist, writing the output's waveform to wave.data
proc fujis::evaluate::step_deck {block header netlist vdd} {
    set bench [split [fujis::read_text designs/$block/benches/settle.sp] \n]
    set at [lsearch -exact $bench "let vo = v(out)"]
    if {$at < 0} {
        error "designs/$block/benches/settle.sp has no line \"let vo = v(out)\" to write the waveform after"
    }
    set bench [linsert $bench [expr {$at + 1}] "wrdata wave.data v(out)"]
    return [join [concat $header [list ".param vdd=$vdd cload=5p" $netlist] [lrange $bench 1 end]] \n]
}

# Write the evaluation deck
proc fujis::evaluate::deck {kit topology sizing netlist corner vcm cload} {
    set drives [dict get [block [dict get $topology name]] drives]
    set vdd [dict get $corner vdd]
    set lines [header $kit $corner]
    lappend lines $netlist

    # Open loop with the output held at 0.9 V, as in the ac bench
    lappend lines "vvdd vdd 0 $vdd" "vvss vss 0 0" {*}[open_loop xdut [dict get $topology name] "" $vcm 0 $cload]
    foreach node $drives {
        set net [expr {$node eq "out" ? "out" : "xdut.$node"}]
        lappend lines "cdrive_$node $net s$node 1" "v$node s$node 0 dc 0 ac 0"
    }

    # Unity follower for the offset and the supply current
    lappend lines \
        "xfollower finp fout fout fvdd 0 [dict get $topology name]" \
        "vfvdd fvdd 0 $vdd" "vfinp finp 0 $vcm" "cfl fout 0 $cload"

    # Operating point of every device
    lappend lines .control op
    set echoes {}
    dict for {name pins} [dict get $topology mosfets] {
        set model [dict get $sizing devices $name model]
        foreach quantity {vds vdsat id gm} {
            lappend lines "let ${name}_$quantity = [probe xdut $name $model $quantity]"
            lappend echoes "echo \"op_${name}_$quantity = \$&${name}_$quantity\""
        }
    }
    foreach node [concat [lsearch -all -inline -exact -not $drives out] vbp nr] {
        lappend lines "let node_$node = v(xdut.$node)"
        lappend echoes "echo \"node_$node = \$&node_$node\""
    }
    lappend lines "let follower_vos = (v(fout) - $vcm) * 1000" "let follower_idd = -i(vfvdd) * 1e6"
    lappend echoes {echo "follower_vos_mv = $&follower_vos"} {echo "follower_idd_ua = $&follower_idd"}
    lappend lines {*}$echoes

    # Drive each node in turn
    foreach node [concat $drives inp] {
        set source [expr {$node eq "inp" ? "vinp" : "v$node"}]
        lappend lines "alter $source ac = 1" "ac dec 1 1e3 1e6" \
            "foreach sense [join $drives]" \
            "  let y = -i(v\$sense)" \
            "  let g = real(y\[0\]) * 1e6" \
            "  let c = imag(y\[3\]) / (2 * pi * 1e6) * 1e15" \
            "  echo \"g_${node}_\$sense = \$&g\"" \
            "  echo \"c_${node}_\$sense = \$&c\"" \
            end "alter $source ac = 0"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Check each device's region
proc fujis::evaluate::regions {topology sizing values} {
    variable headroom
    set wanted [block [dict get $topology name]]
    set result {}
    dict for {name pins} [dict get $topology mosfets] {
        if {$name in [dict get $wanted ignore]} {
            continue
        }
        foreach quantity {vds vdsat} {
            if {![dict exists $values op_${name}_$quantity]} {
                error "the evaluation printed no $quantity of $name"
            }
        }
        set vds [expr {abs([dict get $values op_${name}_vds])}]
        set vdsat [expr {abs([dict get $values op_${name}_vdsat])}]
        if {$name in [dict get $wanted triode]} {
            dict set result $name [dict create region triode margin [expr {$vdsat - $vds}]]
        } else {
            dict set result $name [dict create region saturation margin [expr {$vds - $vdsat - $headroom}]]
        }
    }
    return $result
}

# Read one evaluation run
proc fujis::evaluate::result {topology sizing values} {
    set comp [dict get [block [dict get $topology name]] comp]
    set fill [expr {$comp eq "miller_rz" ? [fujis::model::fill_miller $values] : [fujis::model::fill $values]}]
    set model [fujis::model opamp -comp $comp [dict get $fill params]]
    if {[dict get $model unstable]} {
        set figures [dict create unstable 1]
    } else {
        set figures [dict get $model figures]
        dict set figures unstable 0
    }
    return [dict create values $values params [dict get $fill params] model $model figures $figures \
        regions [regions $topology $sizing $values] vos_mv [dict get $values follower_vos_mv] \
        idd_ua [dict get $values follower_idd_ua] \
        n1_d1_mv [expr {1000 * ([dict get $values node_n1] - [dict get $values node_d1])}]]
}

# Name and expected values of one evaluation run
proc fujis::evaluate::run_name {corner vcm} {
    return [string map {. p - m} "eval_[dict get $corner name]_$vcm"]
}

variable fujis::evaluate::expect {follower_vos_mv follower_idd_ua node_n1 node_d1}

# Deck of many followers in one mismatch run
proc fujis::evaluate::offsets_deck {kit topology sizing corner vcm samples seed cload} {
    set lines [lreplace [header $kit $corner] 1 1 ".param MC_MM_SWITCH=1"]
    lappend lines ".option seed=$seed" [netlist::write $topology $sizing "fujis::size"] \
        "vvdd vdd 0 [dict get $corner vdd]" "vinp inp 0 $vcm"
    set nodes {}
    for {set sample 0} {$sample < $samples} {incr sample} {
        lappend lines "xsample$sample inp out$sample out$sample vdd 0 [dict get $topology name]" "cl$sample out$sample 0 $cload"
        lappend nodes out$sample
    }
    lappend lines .control "save [join $nodes]" op "print all" .endc .end
    return [list [join $lines \n] $nodes]
}

# Spread of the offsets
proc fujis::evaluate::spread {values nodes vcm} {
    set offsets {}
    foreach node $nodes {
        if {![dict exists $values $node]} {
            error "the mismatch run printed no $node"
        }
        lappend offsets [expr {1000 * ([dict get $values $node] - $vcm)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    return [dict create sigma_mv [fujis::mismatch::sigma $offsets] mean_mv $mean offsets_mv $offsets]
}
