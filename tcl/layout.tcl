# Row stack placer and router

namespace eval stack {
    variable prefix ""
    variable cells {}
    variable items {}
    variable channels {}
    variable trunks {}
    variable ends {}

    # Sizes in internal units of 5 nm
    variable track_pitch 100
    variable zone_gap 120
    variable track_width 56
    variable track_end 40
    variable stub_width 52
    variable stub_over 34
    variable via1_size 52
    variable via2_size 56
    variable via3_size 64
    variable trunk_width 80
    variable trunk_pitch 160
    variable trunk_clear 200
    variable m1_margin 70
    variable slot_gap 80
    variable row_gap 120
    variable well_margin 40
    variable well_gap 300

    # Magic grows a tap contact by 14.915 um to find stranded diffusion (LU.2,
    # LU.3). Taps are placed for 14.5 um, which leaves rounding room.
    variable tap_reach 2900
}

# Convert microns to internal units
proc stack::units {um} {
    return [expr {int(round($um * 200.0))}]
}

# Paint one rectangle
proc stack::paint_rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}i ${bottom}i ${right}i ${top}i
    paint $layer
}

# Paint a square around a point
proc stack::paint_square {layer x y size} {
    set half [expr {$size / 2}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x - $half + $size}] [expr {$y - $half + $size}]
}

# Name a cell after its parameters
proc stack::cell_name {prefix args} {
    set name $prefix
    foreach value $args {
        append name _ [string map {. p - m} [format %g $value]]
    }
    return $name
}

# Measure paint in the loaded cell
proc stack::measure {types {area {}}} {
    select top cell
    if {$area eq {}} {
        set area [select bbox]
    }
    box values {*}$area
    select clear
    select area $types
    set found [select bbox]
    select clear
    return $found
}

# Create and load a cell unless it is drawn already
proc stack::open_cell {name} {
    variable cells
    if {[dict exists $cells $name]} {
        return 0
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    return 1
}

# Draw a kit device into the loaded cell
proc stack::draw_device {model args} {
    set device sky130::sky130_fd_pr__$model
    ${device}_draw [dict merge [${device}_defaults] $args]
}

# Draw one transistor cell
proc stack::mos_cell {model width length fingers} {
    variable cells
    if {$fingers > 1 && $length < 0.185} {
        error "$model with $fingers fingers needs l of at least 0.185 um, not $length"
    }
    set name [cell_name $stack::prefix$model $width $length $fingers]
    if {![open_cell $name]} {
        return $name
    }
    set finger_width [expr {double($width) / $fingers}]

    # Gate pads go on top only, so that strips can drop to the channel below
    # without passing a pad.
    draw_device $model w $finger_width l $length nf $fingers m 1 guard 0 topc 1 botc 0

    # Locate strips and pads from the drawn diffusion. As the kit draws them,
    # strip centres sit 0.145 um inside each diffusion end and pad centres
    # 0.32 um (pfet) or 0.275 um (nfet) above the diffusion.
    select top cell
    set bbox [select bbox]
    lassign [measure pdiff,ndiff] diff_left diff_bottom diff_right diff_top
    set pmos [string match pfet* $model]
    set pitch [units [expr {$length + 0.29}]]
    set strip_half [expr {max([units [expr {$finger_width - 0.12}]], 34) / 2 + 12}]
    set middle [expr {($diff_bottom + $diff_top) / 2}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$diff_left + 29 + $k * $pitch}]
        lappend strips [list $x [expr {$middle - $strip_half}] [expr {$middle + $strip_half}]]
    }
    set pad_centre [expr {$diff_top + ($pmos ? 64 : 55)}]
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        set x [expr {$diff_left + 29 + $k * $pitch + $pitch / 2}]
        lappend gates [list $x [expr {$pad_centre - 23}] [expr {$pad_centre + 23}]]
    }

    # Stop if the generator drew its metal elsewhere
    lassign [measure metal1] m1_left m1_bottom m1_right m1_top
    if {$m1_top != $pad_centre + 23 || $m1_left != [lindex $strips 0 0] - 23} {
        error "$name: gate pads or strips are not where expected"
    }

    dict set cells $name [dict create kind mos bbox $bbox base $diff_bottom \
        strips $strips gates $gates m1 [list $m1_bottom $m1_top] fingers $fingers \
        diffusion [list $diff_left $diff_bottom $diff_right $diff_top]]
    return $name
}

# Draw one tap column
proc stack::tap_cell {type height} {
    variable cells
    set name [cell_name ${stack::prefix}${type}tap [expr {$height / 200.0}]]
    if {![open_cell $name]} {
        return $name
    }
    if {$type eq "n"} {
        paint_rect nwell -65 -36 65 [expr {$height + 36}]
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    paint_rect $diffusion -29 0 29 $height
    paint_rect $contact -17 24 17 [expr {$height - 24}]
    paint_rect li -17 8 17 [expr {$height - 8}]
    paint_rect mcon -17 40 17 [expr {$height - 40}]
    paint_rect m1 -23 28 23 [expr {$height - 28}]
    select top cell
    dict set cells $name [dict create kind tap bbox [select bbox] base 0 \
        strips [list [list 0 28 [expr {$height - 28}]]] gates {} \
        m1 [list 28 [expr {$height - 28}]] contact [list -17 24 17 [expr {$height - 24}]]]
    return $name
}

# Draw one poly resistor
proc stack::res_cell {model length} {
    variable cells
    set name [cell_name $stack::prefix$model $length]
    if {![open_cell $name]} {
        return $name
    }
    draw_device $model l $length guard 0
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    lassign [measure metal1 [list $x1 0 $x2 $y2]] left head right top

    # The row lays it on its side, turned 90 degrees, which takes (x, y) to
    # (-y, x). Both heads then face down into the channel.
    set centre [expr {($top + $head) / 2}]
    dict set cells $name [dict create kind res orient 90 \
        bbox [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] base $left \
        strips [list [list [expr {-$centre}] $left $right] [list $centre $left $right]] \
        gates {} m1 [list $left $right]]
    return $name
}

# Draw one MIM capacitor
proc stack::cap_cell {model width length} {
    variable cells
    set name [cell_name $stack::prefix$model $width $length]
    if {![open_cell $name]} {
        return $name
    }
    draw_device $model w $width l $length
    set plate [measure metal3]
    set top [measure mimcap]
    select top cell
    dict set cells $name [dict create kind cap bbox [select bbox] base [lindex $plate 1] \
        plate $plate top $top strips {} gates {} m1 {}]
    return $name
}

# Describe a transistor slot
proc stack::mos_slot {cell drain gate source {dummy 0}} {
    return [dict create cell $cell drain $drain gate $gate source $source dummy $dummy]
}

# Describe a tap, resistor or capacitor slot
proc stack::net_slot {cell nets} {
    return [dict create cell $cell nets $nets dummy 0]
}

# Measure a slot
proc stack::slot_width {slot} {
    variable cells
    lassign [dict get $cells [dict get $slot cell] bbox] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Measure a row of slots
proc stack::row_width {slots} {
    variable slot_gap
    set width 0
    foreach slot $slots {
        incr width [expr {[slot_width $slot] + $slot_gap}]
    }
    return [expr {$width - $slot_gap}]
}

# Frame slots with taps
proc stack::tapped {slots tap} {
    variable cells
    variable slot_gap
    variable tap_reach
    if {$tap eq {}} {
        return $slots
    }

    # Find the middle of each gap between slots
    set count [llength $slots]
    set total [row_width $slots]
    set bounds {}
    set x 0
    foreach slot [lrange $slots 0 end-1] {
        incr x [expr {[slot_width $slot] + $slot_gap}]
        lappend bounds [expr {$x - $slot_gap / 2}]
    }

    # Add inner taps until every diffusion is in reach
    # Each inner tap takes the gap nearest its share of the row, and a tie goes
    # to the gap nearer the middle, so that a symmetric row stays symmetric.
    for {set parts 1} {$parts <= $count} {incr parts} {
        set breaks {}
        for {set part 1} {$part < $parts} {incr part} {
            set target [expr {double($total) * $part / $parts}]
            set best {}
            for {set k 1} {$k < $count} {incr k} {
                set bound [lindex $bounds [expr {$k - 1}]]
                set score [list [expr {abs($bound - $target)}] [expr {abs(2 * $bound - $total)}]]
                if {$best eq {} || [lindex $score 0] < [lindex $best 0] ||
                    ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
                    set best [list {*}$score $k]
                }
            }
            lappend breaks [lindex $best 2]
        }
        set row [list $tap]
        for {set k 0} {$k < $count} {incr k} {
            if {$k in $breaks} {
                lappend row $tap
            }
            lappend row [lindex $slots $k]
        }
        lappend row $tap
        if {[farthest $row] <= $tap_reach} {
            return $row
        }
    }

    # Name the widest diffusion, which no tap beside it can reach
    set widest {}
    set most 0
    foreach slot $slots {
        set info [dict get $cells [dict get $slot cell]]
        if {[dict exists $info diffusion]} {
            lassign [dict get $info diffusion] x1 y1 x2 y2
            if {$x2 - $x1 > $most} {
                set most [expr {$x2 - $x1}]
                set widest [dict get $slot cell]
            }
        }
    }
    error "$widest is [expr {$most / 200.0}] um wide, too wide for taps beside it to reach\
        its middle within [expr {$tap_reach / 200.0}] um (LU.2, LU.3), so give it more units or fewer fingers"
}

# Measure the longest way from a diffusion to a tap contact
proc stack::farthest {row} {
    variable cells
    variable slot_gap

    # Lay the row out from zero, with every base on one line
    set contacts {}
    set diffusions {}
    set x 0
    foreach slot $row {
        set info [dict get $cells [dict get $slot cell]]
        set dx [expr {$x - [lindex [dict get $info bbox] 0]}]
        set dy [expr {-[dict get $info base]}]
        foreach {key list} {contact contacts diffusion diffusions} {
            if {[dict exists $info $key]} {
                lassign [dict get $info $key] x1 y1 x2 y2
                lappend $list [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                    [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            }
        }
        incr x [expr {[slot_width $slot] + $slot_gap}]
    }
    if {![llength $diffusions]} {
        return 0
    }
    if {![llength $contacts]} {
        return Inf
    }

    # Test both ends of each diffusion and every midway point between contacts
    # along it. Magic grows the contacts as squares, so the distance is the
    # larger of the two axis gaps.
    set contacts [lsort -integer -index 0 $contacts]
    set middles {}
    foreach left [lrange $contacts 0 end-1] right [lrange $contacts 1 end] {
        lappend middles [expr {([lindex $left 2] + [lindex $right 0]) / 2}]
    }
    set worst 0
    foreach diffusion $diffusions {
        lassign $diffusion x1 y1 x2 y2
        set points [list $x1 $x2]
        foreach middle $middles {
            if {$middle > $x1 && $middle < $x2} {
                lappend points $middle
            }
        }
        foreach px $points {
            foreach py [list $y1 $y2] {
                set nearest Inf
                foreach contact $contacts {
                    lassign $contact cx1 cy1 cx2 cy2
                    set gap [expr {max($cx1 - $px, $px - $cx2, $cy1 - $py, $py - $cy2, 0)}]
                    set nearest [expr {min($nearest, $gap)}]
                }
                set worst [expr {max($worst, $nearest)}]
            }
        }
    }
    return $worst
}

# Split slots into rows no wider than a limit
proc stack::pack {slots limit {tap {}}} {
    variable slot_gap
    set ends 0
    if {$tap ne {}} {
        set ends [expr {2 * ([slot_width $tap] + $slot_gap)}]
    }
    set count [expr {max(1, int(ceil(double([row_width $slots] + $ends) / $limit)))}]
    while {1} {
        set per [expr {int(ceil(double([llength $slots]) / $count))}]
        set rows {}
        set fits 1
        for {set k 0} {$k < [llength $slots]} {incr k $per} {
            set row [tapped [lrange $slots $k [expr {$k + $per - 1}]] $tap]
            if {[row_width $row] > $limit && $per > 1} {
                set fits 0
            }
            lappend rows $row
        }
        if {$fits} {
            return $rows
        }
        incr count
    }
}

# Add a row, a guard ring side or the capacitors to the stack
proc stack::add_item {kind name {slots {}} args} {
    variable items
    lappend items [dict merge [dict create name $name kind $kind slots $slots well {} gap 0] $args]
}

# Add rows named by a prefix and their count from 1
proc stack::add_rows {prefix rows args} {
    set k 0
    foreach row $rows {
        add_item row $prefix[incr k] $row {*}$args
    }
}

# Centre the slots of an item
proc stack::lay_slots {item} {
    variable cells
    variable slot_gap
    set slots [dict get $item slots]

    # Capacitors stand 1.5 um apart to clear capm.11 between plates
    set spacing $slot_gap
    if {[dict get $item kind] eq "caps"} {
        set spacing 300
    }
    set x [expr {-([row_width $slots] + ([llength $slots] - 1) * ($spacing - $slot_gap)) / 2}]
    set placed {}
    foreach slot $slots {
        lassign [dict get $cells [dict get $slot cell] bbox] x1 y1 x2 y2
        dict set slot x [expr {$x - $x1}]
        lappend placed $slot
        incr x [expr {$x2 - $x1 + $spacing}]
    }
    dict set item slots $placed
    return $item
}

# Find the extents of an item about its base line
proc stack::extents {item} {
    variable cells
    variable well_margin
    if {[dict get $item kind] eq "ring"} {
        return [dict create bottom -29 top 29 m1_bottom -23 m1_top 23 left 0 right 0]
    }
    set bottom {}
    set top {}
    set m1_bottom {}
    set m1_top {}
    set left {}
    set right {}
    foreach slot [dict get $item slots] {
        set info [dict get $cells [dict get $slot cell]]
        set base [dict get $info base]
        lassign [dict get $info bbox] x1 y1 x2 y2
        lappend bottom [expr {$y1 - $base}]
        lappend top [expr {$y2 - $base}]
        lappend left [expr {[dict get $slot x] + $x1}]
        lappend right [expr {[dict get $slot x] + $x2}]
        if {[llength [dict get $info m1]]} {
            lappend m1_bottom [expr {[lindex [dict get $info m1] 0] - $base}]
            lappend m1_top [expr {[lindex [dict get $info m1] 1] - $base}]
        }
    }
    set result [dict create bottom [tcl::mathfunc::min {*}$bottom] top [tcl::mathfunc::max {*}$top] \
        left [tcl::mathfunc::min {*}$left] right [tcl::mathfunc::max {*}$right]]
    if {[dict get $item well] ne {}} {
        dict incr result bottom -$well_margin
        dict incr result top $well_margin
        dict incr result left -$well_margin
        dict incr result right $well_margin
    }
    if {[llength $m1_bottom]} {
        dict set result m1_bottom [tcl::mathfunc::min {*}$m1_bottom]
        dict set result m1_top [tcl::mathfunc::max {*}$m1_top]
    } else {
        dict set result m1_bottom [dict get $result bottom]
        dict set result m1_top [dict get $result top]
    }
    return $result
}

# List the pins of an item
proc stack::pins {item} {
    variable cells
    set down {}
    set up {}
    set base [dict get $item base]
    foreach slot [dict get $item slots] {
        set info [dict get $cells [dict get $slot cell]]
        set dy [expr {$base - [dict get $info base]}]
        set dx [dict get $slot x]
        set strips [dict get $info strips]
        switch [dict get $info kind] {
            mos {
                # A dummy shows one strip only, because tie_dummy joins the rest
                if {[dict get $slot dummy]} {
                    set strips [lrange $strips 0 0]
                }
                set fingers [dict get $info fingers]
                set k 0
                foreach strip $strips {
                    lassign $strip x bottom top
                    if {($k % 2) == ($fingers % 2)} {
                        set net [dict get $slot source]
                    } else {
                        set net [dict get $slot drain]
                    }
                    lappend down [list [expr {$x + $dx}] [expr {$bottom + $dy}] $net]
                    incr k
                }
                if {![dict get $slot dummy]} {
                    foreach gate [dict get $info gates] {
                        lassign $gate x bottom top
                        lappend up [list [expr {$x + $dx}] [expr {$bottom + $dy}] [dict get $slot gate]]
                    }
                }
            }
            tap - res {
                foreach strip $strips net [dict get $slot nets] {
                    lassign $strip x bottom top
                    lappend down [list [expr {$x + $dx}] [expr {$bottom + $dy}] $net]
                }
            }
        }
    }
    return [list $down $up]
}

# List nets in order of first use
proc stack::nets_of {pins} {
    set nets {}
    foreach pin $pins {
        set net [lindex $pin 2]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# Place every item above the one before
proc stack::place {{reserved {}}} {
    variable items
    variable channels
    variable track_pitch
    variable zone_gap
    variable m1_margin
    variable row_gap
    variable well_gap
    set placed {}
    set channels {}
    set below {}
    foreach item $items {
        set item [lay_slots $item]
        set box [extents $item]
        dict set item box $box
        dict set item base 0
        if {$below eq {}} {
            lappend placed $item
            set below $item
            continue
        }

        # Collect the nets that meet in this channel
        set low_box [dict get $below box]
        set low_top [expr {[dict get $below base] + [dict get $low_box top]}]
        set low_m1 [expr {[dict get $below base] + [dict get $low_box m1_top]}]
        set gate_nets [nets_of [lindex [pins $below] 1]]
        set strip_nets [nets_of [lindex [pins $item] 0]]
        set name [dict get $below name]/[dict get $item name]
        if {[dict exists $reserved $name]} {
            foreach net [dict get $reserved $name] {
                if {$net ni $strip_nets} {
                    lappend strip_nets $net
                }
            }
        }

        # Stack gate tracks, then strip tracks, so that no two stubs cross
        set y [expr {$low_m1 + $m1_margin + 26}]
        set tracks {}
        foreach net $gate_nets {
            lappend tracks [list $net $y gate]
            incr y $track_pitch
        }
        if {[llength $gate_nets]} {
            incr y [expr {$zone_gap - $track_pitch}]
        }
        foreach net $strip_nets {
            lappend tracks [list $net $y strip]
            incr y $track_pitch
        }

        # Lift the item clear of the tracks and of a foreign well
        set gap [expr {max($row_gap, [dict get $item gap])}]
        set low_well [dict get $below well]
        set high_well [dict get $item well]
        if {$low_well ne {} && $high_well ne {} && $low_well ne $high_well} {
            set gap [expr {max($gap, $well_gap)}]
        }
        set base [expr {$low_top + $gap - [dict get $box bottom]}]
        if {[llength $tracks]} {
            set last [lindex $tracks end 1]
            set base [expr {max($base, $last + 26 + $m1_margin - [dict get $box m1_bottom])}]
        }
        dict set item base $base
        lappend channels [dict create name $name lower [dict get $below name] \
            upper [dict get $item name] tracks $tracks landings {}]
        lappend placed $item
        set below $item
    }
    set items $placed
}

# Land a strip track on metal1 that is not a pin
proc stack::add_landing {name x net} {
    variable channels
    set updated {}
    foreach channel $channels {
        if {[dict get $channel name] eq $name} {
            dict lappend channel landings [list $x {} $net]
        }
        lappend updated $channel
    }
    set channels $updated
}

# Find a placed item
proc stack::item {name} {
    variable items
    foreach item $items {
        if {[dict get $item name] eq $name} {
            return $item
        }
    }
    error "no item $name"
}

# Outline the placed stack
proc stack::outline {} {
    variable items
    set xs {}
    set ys {}
    foreach item $items {
        set box [dict get $item box]
        lappend xs [dict get $box left] [dict get $box right]
        lappend ys [expr {[dict get $item base] + [dict get $box bottom]}] \
            [expr {[dict get $item base] + [dict get $box top]}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Place the cell instances
proc stack::draw_instances {} {
    variable items
    variable cells
    foreach item $items {
        foreach slot [dict get $item slots] {
            set info [dict get $cells [dict get $slot cell]]
            set x [dict get $slot x]
            set y [expr {[dict get $item base] - [dict get $info base]}]
            if {[dict exists $info orient]} {
                getcell [dict get $slot cell] child 0 0 parent ${x}i ${y}i [dict get $info orient]
            } else {
                getcell [dict get $slot cell] child 0 0 parent ${x}i ${y}i
            }
            if {[dict get $info kind] eq "mos" && [dict get $slot dummy]} {
                tie_dummy $info $x $y
            }
        }
    }
}

# Join the gate, drain and source of a dummy
proc stack::tie_dummy {info x y} {
    set first [lindex [dict get $info strips] 0]
    set last [lindex [dict get $info strips] end]
    set top [lindex [dict get $info gates] 0 2]
    paint_rect m1 [expr {$x + [lindex $first 0] - 23}] [expr {$y + [lindex $first 2] - 60}] \
        [expr {$x + [lindex $last 0] + 23}] [expr {$y + $top}]
}

# Paint the n-wells, merging neighbours on one net
proc stack::draw_wells {} {
    variable items
    set previous {}
    foreach item $items {
        set well [dict get $item well]
        if {$well eq {}} {
            set previous {}
            continue
        }
        set box [dict get $item box]
        set base [dict get $item base]
        set x1 [dict get $box left]
        set x2 [dict get $box right]
        set y1 [expr {$base + [dict get $box bottom]}]
        set y2 [expr {$base + [dict get $box top]}]
        if {$previous ne {} && [lindex $previous 0] eq $well} {
            lassign $previous net px1 py1 px2 py2
            paint_rect nwell [expr {max($x1, $px1)}] $py2 [expr {min($x2, $px2)}] $y1
        }
        paint_rect nwell $x1 $y1 $x2 $y2
        set previous [list $well $x1 $y1 $x2 $y2]
    }
}

# Draw a ptap guard ring through two ring sides
proc stack::draw_ring {bottom_name top_name left right} {
    set y1 [dict get [item $bottom_name] base]
    set y2 [dict get [item $top_name] base]
    set sides [list $left $y1 $right $y1 $left $y2 $right $y2 \
        $left $y1 $left $y2 $right $y1 $right $y2]
    foreach {x1 bottom x2 top} $sides {
        paint_rect psd [expr {$x1 - 29}] [expr {$bottom - 29}] [expr {$x2 + 29}] [expr {$top + 29}]
    }

    # Contacts stop 0.3 um short of the corners, as in the kit's own rings
    foreach {x1 bottom x2 top} $sides {
        set along_x [expr {$bottom == $top ? 60 : 0}]
        set along_y [expr {$bottom == $top ? 0 : 60}]
        set cut [list [expr {$x1 - 17 + $along_x}] [expr {$bottom - 17 + $along_y}] \
            [expr {$x2 + 17 - $along_x}] [expr {$top + 17 - $along_y}]]
        paint_rect psc {*}$cut
        paint_rect li [expr {$x1 - 17}] [expr {$bottom - 17}] [expr {$x2 + 17}] [expr {$top + 17}]
        paint_rect mcon {*}$cut
        paint_rect m1 [expr {$x1 - 23}] [expr {$bottom - 23}] [expr {$x2 + 23}] [expr {$top + 23}]
    }

    # Keep chip fill off the ring and what it guards
    paint_rect fillblock [expr {$left - 29}] [expr {$y1 - 29}] [expr {$right + 29}] [expr {$y2 + 29}]
}

# Tie a horizontal ring side to a trunk that crosses or ends at it, through via1 and via2
proc stack::tie_ring {trunk y} {
    variable via1_size
    variable via2_size
    variable track_end
    lassign $trunk x low high
    if {$y < $low - $track_end - 100 || $y > $high + $track_end + 100} {
        error "the trunk at x $x runs from $low to $high and does not reach the ring at y $y"
    }
    paint_rect m3 [expr {$x - 40}] [expr {$y - 50}] [expr {$x + 40}] [expr {$y + 50}]
    paint_rect m1 [expr {$x - 43}] [expr {$y - 43}] [expr {$x + 43}] [expr {$y + 43}]
    paint_square via1 $x $y $via1_size
    paint_rect m2 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paint_square via2 $x $y $via2_size
}

# Ask for a net to reach a height, within an optional column range
proc stack::add_end {net y {low {}} {high {}}} {
    variable ends
    dict lappend ends $net [list $y $low $high]
}

# Choose a trunk column for every net that spans channels
proc stack::plan_trunks {left right {order {}} {keepout {}}} {
    variable channels
    variable ends
    variable trunks
    variable trunk_pitch
    variable trunk_clear

    # Gather the heights and pin positions of each net
    set spans {}
    set xs {}
    set limits {}
    foreach channel $channels {
        foreach track [dict get $channel tracks] {
            lassign $track net y
            dict lappend spans $net $y
        }
        lassign [channel_pins $channel] down up
        foreach pin [concat $down $up [dict get $channel landings]] {
            dict lappend xs [lindex $pin 2] [lindex $pin 0]
        }
    }
    dict for {net list} $ends {
        foreach end $list {
            lassign $end y low high
            dict lappend spans $net $y
            if {$low ne {}} {
                dict set limits $net [list $low $high]
            }
        }
    }

    # Serve listed nets first, then the longest spans
    set nets {}
    dict for {net list} $spans {
        if {[llength $list] < 2 && ![dict exists $ends $net]} {
            continue
        }
        set low [tcl::mathfunc::min {*}$list]
        set high [tcl::mathfunc::max {*}$list]
        set rank [lsearch $order $net]
        if {$rank < 0} {
            set rank [llength $order]
        }
        lappend nets [list $net $low $high $rank [expr {$high - $low}]]
    }
    set nets [lsort -integer -index 3 [lsort -integer -decreasing -index 4 $nets]]

    # Take the free column nearest the pins
    set columns {}
    for {set x [expr {$left + $trunk_pitch}]} {$x <= $right - $trunk_pitch} {incr x $trunk_pitch} {
        lappend columns $x
    }
    set used {}
    set trunks {}
    foreach entry $nets {
        lassign $entry net low high

        # A net that passes over the keep-out box without a track inside it runs outside it
        set outside 0
        if {[llength $keepout]} {
            lassign $keepout box_left box_bottom box_right box_top
            set inside [llength [lmap y [dict get $spans $net] {expr {$y > $box_bottom && $y < $box_top ? $y : [continue]}}]]
            set outside [expr {!$inside && $low < $box_top && $high > $box_bottom}]
        }
        set want 0
        if {[dict exists $xs $net]} {
            set points [dict get $xs $net]
            set want [expr {[tcl::mathop::+ {*}$points] / [llength $points]}]
        }
        set chosen {}
        foreach x [lsort -command [list stack::closer $want] $columns] {
            if {$outside && $x > $box_left - $trunk_clear && $x < $box_right + $trunk_clear} {
                continue
            }
            if {[dict exists $limits $net]} {
                lassign [dict get $limits $net] lowest highest
                if {$x < $lowest || $x > $highest} {
                    continue
                }
            }
            set free 1
            if {[dict exists $used $x]} {
                foreach span [dict get $used $x] {
                    lassign $span a b
                    if {$low - $trunk_clear < $b && $high + $trunk_clear > $a} {
                        set free 0
                        break
                    }
                }
            }
            if {$free} {
                set chosen $x
                break
            }
        }
        # Past the box's right side when no column outside it is free, which widens the cell
        if {$chosen eq {} && $outside} {
            for {set x [expr {$box_right + $trunk_clear + $trunk_pitch}]} {$chosen eq {}} {incr x $trunk_pitch} {
                if {![dict exists $used $x]} {
                    set chosen $x
                }
            }
        }
        if {$chosen eq {}} {
            error "no trunk column is free for net $net"
        }
        dict lappend used $chosen [list $low $high]
        dict set trunks $net [list $chosen $low $high]
    }
}

# Compare two columns by distance
proc stack::closer {want a b} {
    set da [expr {abs($a - $want)}]
    set db [expr {abs($b - $want)}]
    if {$da != $db} {
        return [expr {$da < $db ? -1 : 1}]
    }
    return [expr {$a < $b ? -1 : 1}]
}

# List the pins facing a channel
proc stack::channel_pins {channel} {
    set up [lindex [pins [item [dict get $channel lower]]] 1]
    set down [lindex [pins [item [dict get $channel upper]]] 0]
    return [list $down $up]
}

# Draw tracks, stubs, vias and trunks
proc stack::draw_routes {} {
    variable channels
    variable trunks
    variable track_width
    variable track_end
    variable stub_width
    variable stub_over
    variable via1_size
    variable via2_size
    variable trunk_width
    set half [expr {$stub_width / 2}]
    foreach channel $channels {
        lassign [channel_pins $channel] down up
        foreach track [dict get $channel tracks] {
            lassign $track net y zone
            set xs {}

            # Drop a stub from each pin of the net
            if {$zone eq "gate"} {
                set pins $up
            } else {
                set pins [concat $down [dict get $channel landings]]
            }
            foreach pin $pins {
                lassign $pin x end pin_net
                if {$pin_net ne $net} {
                    continue
                }
                if {$end eq {}} {
                    paint_rect m1 [expr {$x - $half}] [expr {$y - $stub_over}] \
                        [expr {$x + $half}] [expr {$y + $stub_over}]
                } elseif {$zone eq "gate"} {
                    paint_rect m1 [expr {$x - $half}] $end [expr {$x + $half}] [expr {$y + $stub_over}]
                } else {
                    paint_rect m1 [expr {$x - $half}] [expr {$y - $stub_over}] \
                        [expr {$x + $half}] [expr {$end + 20}]
                }
                paint_square via1 $x $y $via1_size
                lappend xs $x
            }

            # Run the track to its trunk
            if {[dict exists $trunks $net]} {
                set column [lindex [dict get $trunks $net] 0]
                lappend xs $column
                paint_square via2 $column $y $via2_size
            }
            if {[llength $xs] == 0} {
                continue
            }
            paint_rect m2 [expr {[tcl::mathfunc::min {*}$xs] - $track_end}] [expr {$y - $track_width / 2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + $track_end}] [expr {$y + $track_width / 2}]
        }
    }
    dict for {net trunk} $trunks {
        lassign $trunk x low high
        paint_rect m3 [expr {$x - $trunk_width / 2}] [expr {$low - $track_end}] \
            [expr {$x + $trunk_width / 2}] [expr {$high + $track_end}]
    }
}
