# opamp_ifc layout generator

source -encoding utf-8 tcl/layout.tcl
source -encoding utf-8 tcl/netlist.tcl
set topology [netlist::topology opamp_ifc]
set stack::prefix opamp_ifc_

# Take other inputs and outputs from the environment when set
set sizing_file designs/opamp_ifc/sizing.tcl
set build build
if {[info exists env(OPAMP_IFC_SIZING)]} {
    set sizing_file $env(OPAMP_IFC_SIZING)
}
if {[info exists env(OPAMP_IFC_BUILD)]} {
    set build $env(OPAMP_IFC_BUILD)
}
set sizing [netlist::read_sizing $sizing_file]
snap internal
puts "opamp_ifc: drawing from $sizing_file"

# Read one device size
proc size {name key} {
    return [netlist::need $::topology $::sizing devices $name $key]
}

# Draw the unit cell of a device
proc unit_cell {name} {
    return [stack::mos_cell [size $name model] [size $name w] [size $name l] [size $name nf]]
}

# List one slot for every unit of a device
proc unit_slots {name} {
    lassign [dict get [dict get $::topology mosfets] $name] drain gate source body
    set cell [unit_cell $name]
    set slots {}
    for {set unit 0} {$unit < [size $name units]} {incr unit} {
        lappend slots [stack::mos_slot $cell $drain $gate $source]
    }
    return $slots
}

# Make a dummy that copies a slot
proc dummy_of {slot net} {
    return [stack::mos_slot [dict get $slot cell] $net $net $net 1]
}

# Interleave two devices as ABBA, or BAAB when mirrored
proc interleave {first second mirrored} {
    set order {}
    set count [expr {max([llength $first], [llength $second])}]
    for {set k 0} {$k < $count} {incr k} {
        set pair [list [lindex $first $k] [lindex $second $k]]
        if {($k % 2) != $mirrored} {
            set pair [lreverse $pair]
        }
        foreach slot $pair {
            if {$slot ne {}} {
                lappend order $slot
            }
        }
    }
    return $order
}

# Frame a row with dummies and taps
proc framed {slots dummy_net {tap {}}} {
    set row [concat [list [dummy_of [lindex $slots 0] $dummy_net]] $slots \
        [list [dummy_of [lindex $slots end] $dummy_net]]]
    return [stack::tapped $row $tap]
}

# Measure the tallest finger in some slots
proc finger_height {slots} {
    set tallest 160
    foreach slot $slots {
        set info [dict get $stack::cells [dict get $slot cell]]
        foreach strip [dict get $info strips] {
            lassign $strip x bottom top
            set tallest [expr {max($tallest, $top - $bottom + 56)}]
        }
    }
    return $tallest
}

# Make a tap slot sized for a row
proc tap_for {type net slots} {
    return [stack::net_slot [stack::tap_cell $type [finger_height $slots]] [list $net]]
}

# Check the input pair
set pair_units [size m1 units]
if {$pair_units != [size m2 units] || $pair_units % 2} {
    error "the input pair needs an even number of units, equal for m1 and m2"
}
if {[size m1 model] ne [size m2 model] || [size m1 w] != [size m2 w] || [size m1 l] != [size m2 l]} {
    error "m1 and m2 must be the same size to share a common-centroid array"
}

# Build the pair rows, ABBA then BAAB
set first [unit_slots m1]
set second [unit_slots m2]
set pair_rows {}
for {set row 0} {$row < $pair_units / 2} {incr row} {
    set a [lrange $first [expr {2 * $row}] [expr {2 * $row + 1}]]
    set b [lrange $second [expr {2 * $row}] [expr {2 * $row + 1}]]
    set slots [list [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1]]
    if {$row % 2} {
        set slots [list [lindex $b 0] [lindex $a 0] [lindex $a 1] [lindex $b 1]]
    }
    lappend pair_rows [framed $slots tail [tap_for n tail $slots]]
}

# Build the mirror rows, the top devices in two rows (ABBA over BAAB) when their units split evenly
set mirror_rows {}
set top_units [size m3t units]
if {$top_units == [size m4t units] && $top_units % 2 == 0 && $top_units >= 2} {
    set half [expr {$top_units / 2}]
    set first [unit_slots m3t]
    set second [unit_slots m4t]
    foreach start [list 0 $half] mirrored {0 1} {
        set slots [interleave [lrange $first $start [expr {$start + $half - 1}]] [lrange $second $start [expr {$start + $half - 1}]] $mirrored]
        lappend mirror_rows [framed $slots vss [tap_for p vss $slots]]
    }
} else {
    set slots [interleave [unit_slots m3t] [unit_slots m4t] 0]
    lappend mirror_rows [framed $slots vss [tap_for p vss $slots]]
}
set slots [interleave [unit_slots m3b] [unit_slots m4b] 1]
lappend mirror_rows [framed $slots vss [tap_for p vss $slots]]

# Size the block to the widest array
set limit [tcl::mathfunc::max [stack::row_width [lindex $pair_rows 0]] \
    {*}[lmap row $mirror_rows {stack::row_width $row}]]

# Pack the output stage and the reference
# Each region sits in its own well when its taps are n-taps, because those
# taps tie the well to their net.
set regions {}
foreach {region names type net} {
    output_n {m6} p vss
    output_p {m7 mtail} n vdd
    reference_n {mna mnb mrm mro msn mss} p vss
    reference_p {mpa mpb mpt msp} n vdd
    reference_lvt {mra mrb} n ta
} {
    set slots {}
    foreach name $names {
        lappend slots {*}[unit_slots $name]
    }
    set rows [stack::pack $slots $limit [tap_for $type $net $slots]]
    lappend regions $region $rows [expr {$type eq "n" ? [list well $net] : {}}]
    puts "opamp_ifc: packed $region from $names into [llength $rows]\
        [expr {[llength $rows] == 1 ? "row" : "rows"}]"
}
set slots {}
dict for {name pins} [dict get $topology resistors] {
    set cell [stack::res_cell [netlist::need $topology $sizing resistors $name model] \
        [netlist::need $topology $sizing resistors $name l]]
    for {set unit 0} {$unit < [netlist::need $topology $sizing resistors $name units]} {incr unit} {
        lappend slots [stack::net_slot $cell [lrange $pins 0 1]]
    }
}
lappend regions reference_res [stack::pack $slots $limit] {}

# Draw the capacitors
set caps {}
dict for {name pins} [dict get $topology capacitors] {
    set cell [stack::cap_cell [netlist::need $topology $sizing capacitors $name model] \
        [netlist::need $topology $sizing capacitors $name w] [netlist::need $topology $sizing capacitors $name l]]
    lappend caps [stack::net_slot $cell $pins]
}

# Stack the regions from the pair upwards
stack::add_item ring ring_bottom
stack::add_rows pair $pair_rows well tail
stack::add_rows mirror $mirror_rows
stack::add_item ring ring_top
foreach {region rows options} $regions {
    stack::add_rows $region $rows {*}$options
}
stack::add_item caps caps $caps gap 600

# Place rows and plan channels
set ring_channel mirror1/mirror2
stack::place [dict create $ring_channel vss]

# Put the guard ring around the pair and the mirror
set inner {}
foreach item $stack::items {
    if {[string match {pair*} [dict get $item name]] || [string match {mirror*} [dict get $item name]]} {
        lappend inner [dict get $item box]
    }
}
set ring_left [expr {[tcl::mathfunc::min {*}[lmap box $inner {dict get $box left}]] - 120}]
set ring_right [expr {[tcl::mathfunc::max {*}[lmap box $inner {dict get $box right}]] + 120}]
stack::add_landing $ring_channel $ring_left vss
stack::add_landing $ring_channel $ring_right vss
lassign [stack::outline] left bottom right top
set left [expr {min($left, $ring_left - 29)}]
set right [expr {max($right, $ring_right + 29)}]

# Reach the capacitor plates
# The top plate is met by a metal4 strap from a via3 placed 2 um below the
# plate, which keeps the metal3 trunk of that net clear of capm.11.
set cap_item [stack::item caps]
set straps {}
set plates {}
foreach slot [dict get $cap_item slots] {
    set info [dict get $stack::cells [dict get $slot cell]]
    set dy [expr {[dict get $cap_item base] - [dict get $info base]}]
    set dx [dict get $slot x]
    lassign [dict get $info plate] plate_left plate_bottom plate_right plate_top
    lassign [dict get $info top] top_left top_bottom top_right top_top
    lassign [dict get $slot nets] top_net bottom_net
    stack::add_end $bottom_net [expr {$plate_bottom + $dy + 200}] \
        [expr {$plate_left + $dx + 60}] [expr {$plate_right + $dx - 60}]
    dict set plates $bottom_net [list [expr {($top_left + $top_right) / 2 + $dx}] [expr {$plate_top + $dy}]]
    set via_y [expr {$plate_bottom + $dy - 400}]
    stack::add_end $top_net $via_y [expr {$top_left + $dx + 100}] [expr {$top_right + $dx - 100}]
    lappend straps [list $top_net $via_y [expr {$top_bottom + $dy + 200}]]
}

# Pin each port at the bottom edge, or on its plate at the top edge
set ports {
    inp {signal input}
    inn {signal input}
    out {signal output}
    vdd {power inout}
    vss {ground inout}
}
set pins {}
foreach port [dict keys $ports] {
    if {[dict exists $plates $port]} {
        lassign [dict get $plates $port] x y
        dict set pins $port [list $x [expr {$y - 160}] $y]
    } else {
        stack::add_end $port [expr {$bottom + $stack::track_end}]
        dict set pins $port [list {} $bottom [expr {$bottom + 160}]]
    }
}
# Keep the trunks of nets without a track between the ring's sides off the matched rows; the
# port pins lie just above the ring's lower side, so the box starts 0.5 um above it
set keepout [list [expr {$ring_left - 29}] [expr {[dict get [stack::item ring_bottom] base] + 100}] \
    [expr {$ring_right + 29}] [expr {[dict get [stack::item ring_top] base] + 29}]]
stack::plan_trunks $left $right [list {*}[dict get $topology capacitors cc] \
    {*}[dict get $topology capacitors cm] {*}[dict keys $ports]] $keepout

# Draw everything into the top cell
cellname create opamp_ifc
load opamp_ifc
puts "opamp_ifc: placing devices"
stack::draw_instances
stack::draw_wells
stack::draw_ring ring_bottom ring_top $ring_left $ring_right

# Tie the ring's bottom and top sides to the vss trunk, which crosses both
foreach side {ring_bottom ring_top} {
    stack::tie_ring [dict get $stack::trunks vss] [dict get [stack::item $side] base]
}
puts "opamp_ifc: routing"
stack::draw_routes
foreach strap $straps {
    lassign $strap net via_y plate_y
    set x [lindex [dict get $stack::trunks $net] 0]
    stack::paint_square via3 $x $via_y $stack::via3_size
    stack::paint_rect m4 [expr {$x - 40}] [expr {$via_y - 40}] [expr {$x + 40}] $plate_y
}

# Label the ports
dict for {port kind} $ports {
    lassign [dict get $pins $port] x low high
    if {$x eq {}} {
        set x [lindex [dict get $stack::trunks $port] 0]
    }
    stack::paint_rect m3 [expr {$x - 40}] $low [expr {$x + 40}] $high
    label $port s metal3
    port make
    port use [lindex $kind 0]
    port class [lindex $kind 1]
}

# Write GDS and LEF
select top cell
lassign [select bbox] x1 y1 x2 y2
set area [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]
puts [format "opamp_ifc: %.2f x %.2f um, %.0f um^2" [expr {($x2 - $x1) / 200.0}] \
    [expr {($y2 - $y1) / 200.0}] $area]
file mkdir $build/gds $build/lef
gds write $build/gds/opamp_ifc.gds
lef write $build/lef/opamp_ifc.lef
puts "opamp_ifc: wrote $build/gds/opamp_ifc.gds and $build/lef/opamp_ifc.lef"
quit -noprompt
