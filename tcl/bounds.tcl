# Amplifier sizer's bounds before the search

# The bounds use first-order relations at their most favourable, so that a specification
# they refuse is out of reach by these relations, the hand relations a designer would check:
#   fun = gm1/(2 pi Cc), and the non-dominant poles at least at fun tan(pm), the
#   equivalent second pole that gives the phase margin;
#   indirect: f2 = gm2 Cc/(2 pi CL C1) and f3 = gmc/(2 pi Cc), Section III of the paper;
#   Miller: f2 = gm2 Cc/(2 pi (C1 CL + Cc (C1 + CL))), never above gm2/(2 pi CL);
#   C1 at least the second stage's gate capacitance gm2/(2 pi fT) and the pair's
#   gate-drain capacitance at the area that sigma(Vos) asks;
#   gm/ID and fT never above the largest the tables give at the corner;
#   every branch current mirrored from the reference, so it moves by the reference's
#   spread from one corner to another.

namespace eval fujis::size {
    # Reference devices that draw from vdd
    variable reference_supply {mpa mpb mpt msp}
}

# Path of the reference's table at one corner
proc fujis::size::reference_path {dir corner} {
    set temp [fujis::temperature [dict get $corner process] [dict get $corner temp]]
    return [file join [fujis::table::folder $dir [dict get $corner process] $temp] \
        [format "reference_res%s_vdd%g.tsv" [dict get $corner res] [dict get $corner vdd]]]
}

# Write the reference's table at each corner, from one operating point of the fixed reference
proc fujis::size::reference_tables {spec corners args} {
    variable reference_supply
    set options [fujis::options $args [list -dir $fujis::table::root -root build/size/reference -jobs 4] \
        fujis::size::reference_tables]
    set kit [fujis::kit [dict get $spec kit]]
    set comp [dict get $spec comp]
    set topology [netlist::topology [block $comp]]
    set sizing [skeleton $comp]
    set netlist [netlist::write $topology $sizing "fujis::size"]
    set runs {}
    foreach corner $corners {
        lappend runs [list reference_[dict get $corner name] \
            [fujis::evaluate::deck $kit $topology $sizing $netlist $corner 0.7 [dict get $spec cl]] \
            [dict get $corner name] $fujis::evaluate::expect]
    }
    set results [fujis::spice::batch $runs -jobs [dict get $options -jobs] -kit [dict get $kit name] \
        -root [dict get $options -root]]
    foreach corner $corners {
        set values [dict get $results reference_[dict get $corner name] values]
        set unit [expr {abs([dict get $values op_mpa_id])}]
        set supply 0.0
        foreach device $reference_supply {
            set supply [expr {$supply + abs([dict get $values op_${device}_id]) * [dict get $sizing devices $device units]}]
        }
        set entry [dict get $sizing devices mpa]
        set lines [list "# Reference currents written by fujis::size from one operating point" \
            "kit [dict get $kit name]" "corner [dict get $corner name]" \
            "unit [dict get $entry model] [dict get $entry w]/[dict get $entry l]" \
            [format "unit_a %.6e" $unit] [format "supply_a %.6e" $supply]]
        set path [reference_path [dict get $options -dir] $corner]
        file mkdir [file dirname $path]
        fujis::write_text $path "[join $lines \n]\n"
    }
}

# Read the reference's table at one corner
proc fujis::size::reference_read {path} {
    if {![file readable $path]} {
        error "no reference table $path"
    }
    set result [dict create]
    set number 0
    foreach line [split [fujis::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        if {$key in {unit_a supply_a}} {
            set value [lindex $line 1]
            if {[llength $line] != 2 || ![fujis::finite $value] || $value <= 0} {
                error "garbled reference table $path, line $number: \"$line\""
            }
            dict set result $key $value
        } elseif {$key ni {kit corner unit}} {
            error "garbled reference table $path, line $number: \"$line\""
        }
    }
    foreach key {unit_a supply_a} {
        if {![dict exists $result $key]} {
            error "garbled reference table $path: no $key"
        }
    }
    return $result
}

# Largest value of one column over a device's tables at one corner, in saturation
proc fujis::size::table_most {dir corner device lengths column} {
    set temp [fujis::temperature [dict get $corner process] [dict get $corner temp]]
    set index [lsearch -exact $fujis::table::columns $column]
    set most ""
    foreach length $lengths {
        set table [fujis::table::read [fujis::table::path $dir [dict get $corner process] $temp $device $length]]
        dict for {vds rows} [dict get $table groups] {
            if {$vds < 0.2} {
                continue
            }
            foreach row $rows {
                set value [lindex $row $index]
                if {$most eq "" || $value > $most} {
                    set most $value
                }
            }
        }
    }
    if {$most eq ""} {
        error "the tables of $device at [dict get $corner name] hold no row at VDS of 0.2 V or more"
    }
    return $most
}

# Gate-drain capacitance per width of a device at its longest length, the least a given area gives
proc fujis::size::table_cdg {dir corner device length} {
    set temp [fujis::temperature [dict get $corner process] [dict get $corner temp]]
    set table [fujis::table::read [fujis::table::path $dir [dict get $corner process] $temp $device $length]]
    set index [lsearch -exact $fujis::table::columns cdg_w]
    set least ""
    dict for {vds rows} [dict get $table groups] {
        foreach row $rows {
            set value [lindex $row $index]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# What the bounds read at each corner: from the tables, the MIM constants and the reference's tables
proc fujis::size::bound_data {spec corners coefficients args} {
    set options [fujis::options $args [list -dir $fujis::table::root -lengths {0.5 1 2 4 8}] fujis::size::bound_data]
    set dir [dict get $options -dir]
    set lengths [dict get $options -lengths]
    set kit [fujis::kit [dict get $spec kit]]
    # Both compensations share the pair's device and the second stage's
    set pair pfet_01v8_lvt
    set stage nfet_01v8_lvt

    # Largest drawn Cc: the square whose high-corner capacitance meets -cc_max
    lassign [mim $kit high] area perimeter
    set side [mim_side [dict get $spec cc_max] $area $perimeter]
    set data [dict create cc_side $side]
    foreach corner $corners {
        lassign [mim $kit [dict get $corner cap]] area perimeter
        set reference [reference_read [reference_path $dir $corner]]
        dict set data corners [dict get $corner name] [dict create \
            gmid_pair [table_most $dir $corner $pair $lengths gm_id] \
            gmid_stage [table_most $dir $corner $stage $lengths gm_id] \
            ft_stage [table_most $dir $corner $stage $lengths ft] \
            cdg_pair [table_cdg $dir $corner $pair [lindex [lsort -real $lengths] end]] \
            cc_max [expr {$area * $side ** 2 + 4 * $perimeter * $side}] \
            unit_a [dict get $reference unit_a] supply_a [dict get $reference supply_a]]
    }
    dict set data avt [dict get $coefficients $pair]
    dict set data longest [lindex [lsort -real $lengths] end]
    return $data
}

# Least amplifier current at one corner, over the Cc that the bounds leave
proc fujis::size::least_current {spec entry cc_min cf} {
    set pi [expr {acos(-1)}]
    set fun [dict get $spec gbw]
    set fnd [expr {$fun * tan([dict get $spec pm] * $pi / 180.0)}]
    set cl [dict get $spec cl]
    dict with entry {}
    set best ""
    for {set step 0} {$step <= 400} {incr step} {
        set cc [expr {$cc_min * (1.0 + 1e-6) * ($cc_max / $cc_min) ** ($step / 400.0)}]
        if {[dict get $spec comp] eq "miller_rz"} {
            # f2 under gm2/(2 pi CL); the pair alone sets the side current
            set side [expr {2 * $pi * $fun * $cc / $gmid_pair}]
            set gm2 [expr {2 * $pi * $fnd * $cl}]
        } else {
            # f3 = gmc/(2 pi Cc) and fun = gm1/(2 pi Cc) share the side current
            set side [expr {max(2 * $pi * $fun * $cc / $gmid_pair, 2 * $pi * $fnd * $cc / $gmid_stage)}]
            # f2 = gm2 Cc/(2 pi CL C1) with C1 = gm2/(2 pi fT) + Cf
            set gm2 [expr {2 * $pi * $fnd * $cl * $cf / ($cc - $fnd * $cl / $ft_stage)}]
        }
        set total [expr {2 * $side + $gm2 / $gmid_stage}]
        if {$best eq "" || $total < [dict get $best total]} {
            set best [dict create total $total cc $cc side $side gm2 $gm2]
        }
    }
    return $best
}

# Every bound at every corner, and the first one that breaks a limit
proc fujis::size::bounds {spec data} {
    set pi [expr {acos(-1)}]
    set fun [dict get $spec gbw]
    set fnd [expr {$fun * tan([dict get $spec pm] * $pi / 180.0)}]
    set cl [dict get $spec cl]
    set corners [dict get $data corners]
    foreach name {tt ss_cold ff_hot} {
        if {![dict exists $corners $name]} {
            error "fujis::size: the bounds hold no figures at $name"
        }
    }
    # Area that sigma(Vos) asks of the pair alone, at the longest length
    set area [expr {2 * ([dict get $data avt] / [dict get $spec sigma_vos]) ** 2}]
    set width [expr {$area / [dict get $data longest]}]
    set rows {}
    set refusal ""
    set hot [dict get $corners ff_hot]

    # Cc: f2 at most fT Cc/CL, within the largest Cc that -cc_max allows
    dict for {name entry} $corners {
        set cc_min [expr {$fnd * $cl / [dict get $entry ft_stage]}]
        dict set corners $name cc_min $cc_min
        set row [dict create bound cc corner $name value $cc_min limit [dict get $entry cc_max] \
            how [format "f2 = %.4g Hz needs Cc of at least fun tan(pm) CL/fT = %.4g F, with fT at most %.4g Hz; the largest Cc that -cc_max allows is %.4g F there" \
                $fnd $cc_min [dict get $entry ft_stage] [dict get $entry cc_max]]]
        lappend rows $row
        if {$refusal eq "" && $cc_min > [dict get $entry cc_max]} {
            set refusal $row
        }
    }

    # Supply current at ff_hot: the reference, and the least amplifier current at each corner moved by the spread
    set worst ""
    dict for {name entry} $corners {
        if {[dict get $entry cc_min] > [dict get $entry cc_max]} {
            continue
        }
        set least [least_current $spec $entry [dict get $entry cc_min] [expr {[dict get $entry cdg_pair] * $width}]]
        set spread [expr {[dict get $hot unit_a] / [dict get $entry unit_a]}]
        set total [expr {[dict get $hot supply_a] + $spread * [dict get $least total]}]
        if {$worst eq "" || $total > [lindex $worst 1]} {
            set worst [list $name $total $spread $least]
        }
    }
    if {$worst ne ""} {
        lassign $worst name total spread least
        set row [dict create bound idd corner $name value $total limit [dict get $spec itotal] \
            how [format "at %s the tail needs at least %.4g A and the second stage %.4g A (Cc %.4g F, gm1 and gmc at gm/ID %.4g and %.4g, gm2 %.4g S); the reference's spread of %.3f to ff_hot and its own %.4g A there give %.4g A at ff_hot" \
                $name [expr {2 * [dict get $least side]}] [expr {[dict get $least total] - 2 * [dict get $least side]}] \
                [dict get $least cc] [dict get $corners $name gmid_pair] [dict get $corners $name gmid_stage] [dict get $least gm2] \
                $spread [dict get $hot supply_a] $total]]
        lappend rows $row
        if {$refusal eq "" && $total > [dict get $spec itotal]} {
            set refusal $row
        }
    }
    return [dict create rows $rows refusal $refusal]
}

# Refuse a specification that a bound puts out of reach
proc fujis::size::refuse {spec data} {
    set result [bounds $spec $data]
    set refusal [dict get $result refusal]
    if {$refusal ne ""} {
        set unit [dict get {cc F idd A} [dict get $refusal bound]]
        error [format "fujis::size: the specification is out of reach by its bounds: %s needs at least %.4g %s at %s against its limit %.4g %s; %s" \
            [dict get $refusal bound] [dict get $refusal value] $unit [dict get $refusal corner] \
            [dict get $refusal limit] $unit [dict get $refusal how]]
    }
    return $result
}
