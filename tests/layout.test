# Layout generator tests

source -encoding utf-8 tcl/netlist.tcl
source -encoding utf-8 tcl/layout.tcl
set topology [netlist::topology opamp_ifc]
set sizing [netlist::read_sizing designs/opamp_ifc/sizing.tcl]
set load_units [dict get $sizing devices m7 units]
set folder [file normalize [tcltest::temporaryDirectory]]

# Read the slot list that the drawing script leaves
# Each line holds the item name, the item kind, its well, the cell kind and
# the slot itself.
proc read_slots {path} {
    if {![file readable $path]} {
        error "no slot list at $path"
    }
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [string trim [read $channel]]
    close $channel
    if {$text eq {}} {
        error "$path lists no slots"
    }
    set slots {}
    foreach line [split $text \n] {
        if {[catch {llength $line} count] || $count != 5 ||
            [catch {dict get [lindex $line 4] cell}] || [lindex $line 3] ni {mos tap res cap}} {
            error "$path: cannot read '$line'"
        }
        lappend slots $line
    }
    return $slots
}

# Give the cell and terminals that each device's units must show
proc expected_units {} {
    global topology sizing
    set expected {}
    dict for {name terminals} [dict get $topology mosfets] {
        set device [dict get $sizing devices $name]
        set cell [stack::cell_name opamp_ifc_[dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $device nf]]
        dict set expected $name [list [list $cell {*}[lrange $terminals 0 2]] [dict get $device units]]
    }
    dict for {name pins} [dict get $topology resistors] {
        set resistor [dict get $sizing resistors $name]
        set cell [stack::cell_name opamp_ifc_[dict get $resistor model] [dict get $resistor l]]
        dict set expected $name [list [list $cell {*}[lrange $pins 0 1]] [dict get $resistor units]]
    }
    dict for {name pins} [dict get $topology capacitors] {
        set capacitor [dict get $sizing capacitors $name]
        set cell [stack::cell_name opamp_ifc_[dict get $capacitor model] \
            [dict get $capacitor w] [dict get $capacitor l]]
        dict set expected $name [list [list $cell {*}$pins] 1]
    }
    return $expected
}

# List the slots that a layout placing every unit once would hold
proc ideal_slots {} {
    set slots {}
    dict for {name entry} [expected_units] {
        lassign $entry key units
        set terminals [lrange $key 1 end]
        if {[llength $terminals] == 3} {
            lassign $terminals drain gate source
            set line [list row1 row {} mos [dict create cell [lindex $key 0] \
                drain $drain gate $gate source $source dummy 0]]
        } else {
            set line [list caps caps {} [expr {[string match *cap_* $key] ? "cap" : "res"}] \
                [dict create cell [lindex $key 0] nets $terminals dummy 0]]
        }
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend slots $line
        }
    }
    return $slots
}

# Name every device whose units are not placed exactly once each
proc unit_misses {slots} {
    set counts {}
    foreach line $slots {
        lassign $line item item_kind well kind slot
        if {$kind eq "tap" || [dict get $slot dummy]} {
            continue
        }
        if {$kind eq "mos"} {
            set key [list [dict get $slot cell] [dict get $slot drain] [dict get $slot gate] [dict get $slot source]]
        } else {
            set key [list [dict get $slot cell] {*}[dict get $slot nets]]
        }
        dict incr counts $key
    }
    set misses {}
    dict for {name entry} [expected_units] {
        lassign $entry key units
        set found 0
        if {[dict exists $counts $key]} {
            set found [dict get $counts $key]
            dict unset counts $key
        }
        if {$found != $units} {
            lappend misses "$name: $found of $units units"
        }
    }
    dict for {key count} $counts {
        lappend misses "[join $key /]: $count units of no device"
    }
    return $misses
}

# Name every device row that is not framed by taps of one net setting its well
proc row_misses {slots} {
    set rows {}
    foreach line $slots {
        lassign $line item item_kind
        if {$item_kind eq "row"} {
            dict lappend rows $item $line
        }
    }
    set misses {}
    dict for {item lines} $rows {
        if {[lsearch -exact -index 3 $lines mos] < 0} {
            continue
        }
        if {[lindex $lines 0 3] ne "tap" || [lindex $lines end 3] ne "tap"} {
            lappend misses "$item: no tap at each end"
            continue
        }
        set taps {}
        foreach line $lines {
            if {[lindex $line 3] eq "tap"} {
                set slot [lindex $line 4]
                set type [expr {[string match *_ntap_* [dict get $slot cell]] ? "n" : "p"}]
                lappend taps [list $type [dict get $slot nets]]
            }
        }
        if {[llength [lsort -unique $taps]] != 1} {
            lappend misses "$item: taps differ ([lsort -unique $taps])"
            continue
        }
        lassign [lindex $taps 0] type net
        set well [expr {$type eq "n" ? $net : {}}]
        if {[lindex $lines 0 2] ne $well} {
            lappend misses "$item: well '[lindex $lines 0 2]' with $type-taps on $net"
        }
    }
    return $misses
}

# Count the instances of each cell in one structure of a GDS file
proc gds_instances {path structure} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set counts {}
    set name {}
    set at 0
    set ended 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4 || $at + $length > [string length $data]} {
            error "$path: broken record at byte $at"
        }
        set body [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] \0]
        switch $type {
            4 {
                set ended 1
                break
            }
            6 {
                set name $body
            }
            11 {
                if {$name eq $structure} {
                    error "$path: $structure holds an array, which is not counted"
                }
            }
            18 {
                if {$name eq $structure} {
                    dict incr counts $body
                }
            }
        }
        incr at $length
    }
    if {!$ended} {
        error "$path ends before its library does"
    }
    if {![dict size $counts]} {
        error "$path holds no instance in $structure"
    }
    return $counts
}

# Read the SIZE line of a LEF file
proc lef_size {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$path has no SIZE line"
    }
    return "$width BY $height"
}

# Count slots per cell
proc slot_counts {slots} {
    set counts {}
    foreach line $slots {
        dict incr counts [dict get [lindex $line 4] cell]
    }
    return $counts
}

# Write a file into the test folder
proc write_case {name text {translation auto}} {
    set path [file join $::folder $name]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation $translation
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Draw the layout once, listing its slots on the way out
# The list is written only when the generator reaches quit, because Magic
# exits with status 0 after a script error.
foreach name {gds/opamp_ifc.gds lef/opamp_ifc.lef slots.txt magic.log} {
    file delete [file join $folder $name]
}
set script [write_case draw.tcl [string map [list @SLOTS@ [list $folder/slots.txt]] {# Draw opamp_ifc and list its slots
    trace add execution quit enter [list apply {{path args} {
        set channel [open $path w]
        fconfigure $channel -encoding utf-8
        foreach item $stack::items {
            foreach slot [dict get $item slots] {
                set kind [dict get $stack::cells [dict get $slot cell] kind]
                puts $channel [list [dict get $item name] [dict get $item kind] [dict get $item well] $kind $slot]
            }
        }
        close $channel
    }} @SLOTS@]
    if {[catch {source -encoding utf-8 designs/opamp_ifc/layout.tcl} message]} {
        trace remove execution quit enter [lindex [trace info execution quit] 0 1]
        puts "layout: generator failed: $message"
        quit -noprompt
    }
}]]
set pdk /opt/pdk
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
}
puts "layout: drawing opamp_ifc with Magic into $folder"
set failed [catch {
    exec env OPAMP_IFC_BUILD=$folder magic -dnull -noconsole \
        -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc $script < /dev/null 2>@1
} log]
write_case magic.log $log\n
foreach line [split $log \n] {
    if {[string match opamp_ifc:* $line] || [string match layout:* $line]} {
        puts $line
    }
}

tcltest::test layout-drawn {Magic draws the layout and lists its slots} -body {
    set missing {}
    if {$failed} {
        lappend missing "magic failed: [lindex [split $log \n] end]"
    }
    foreach name {gds/opamp_ifc.gds lef/opamp_ifc.lef slots.txt} {
        if {![file exists [file join $folder $name]] || ![file size [file join $folder $name]]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

tcltest::test layout-units {every unit of every device is placed exactly once} -body {
    unit_misses [read_slots $folder/slots.txt]
} -result {}

tcltest::test layout-rows {every device row stands between taps of one net, which sets its well} -body {
    row_misses [read_slots $folder/slots.txt]
} -result {}

tcltest::test layout-instances {the GDS top cell holds exactly the listed slots} -body {
    set slots [slot_counts [read_slots $folder/slots.txt]]
    set placed [gds_instances $folder/gds/opamp_ifc.gds opamp_ifc]
    expr {[lsort -stride 2 $slots] eq [lsort -stride 2 $placed] ? {} : "slots $slots, GDS $placed"}
} -result {}

tcltest::test layout-size {the drawn LEF has the size of the committed one} -body {
    set drawn [lef_size $folder/lef/opamp_ifc.lef]
    set committed [lef_size lef/opamp_ifc.lef]
    expr {$drawn eq $committed ? {} : "drawn $drawn, committed $committed"}
} -result {}

# Check the checks on made-up slot lists and files

tcltest::test layout-units-ideal {a list with every unit once passes} -body {
    unit_misses [ideal_slots]
} -result {}

tcltest::test layout-units-short {a device one unit short is named} -body {
    set slots [ideal_slots]
    set index [lsearch -glob -index 4 $slots {*drain out gate vbp*}]
    unit_misses [lreplace $slots $index $index]
} -result [list "m7: [expr {$load_units - 1}] of $load_units units"]

tcltest::test layout-units-extra {a device with one unit too many is named} -body {
    set slots [ideal_slots]
    set line [lindex $slots [lsearch -glob -index 4 $slots {*drain out gate vbp*}]]
    unit_misses [linsert $slots 0 $line]
} -result [list "m7: [expr {$load_units + 1}] of $load_units units"]

tcltest::test layout-units-stray {a unit of no device is named} -body {
    set line [list row1 row {} mos [dict create cell opamp_ifc_nfet_01v8_12_0p5_1 \
        drain out gate n1 source vdd dummy 0]]
    unit_misses [linsert [ideal_slots] 0 $line]
} -result {{opamp_ifc_nfet_01v8_12_0p5_1/out/n1/vdd: 1 units of no device}}

tcltest::test layout-units-dummy {a dummy does not count as a unit} -body {
    set slots [ideal_slots]
    set index [lsearch -glob -index 4 $slots {*drain out gate vbp*}]
    unit_misses [lreplace $slots $index $index [lreplace [lindex $slots $index] 4 4 \
        [dict replace [lindex $slots $index 4] dummy 1]]]
} -result [list "m7: [expr {$load_units - 1}] of $load_units units"]

# Make a row of two taps around one device
proc tapped_row {well type net} {
    set tap [list output_p1 row $well tap [dict create cell opamp_ifc_${type}tap_8p28 nets [list $net] dummy 0]]
    set device [list output_p1 row $well mos [dict create cell opamp_ifc_pfet_01v8_8_2_1 \
        drain out gate vbp source vdd dummy 0]]
    return [list $tap $device $tap]
}

tcltest::test layout-rows-good {rows with n-taps in their well and p-taps outside pass} -body {
    concat [row_misses [tapped_row vdd n vdd]] [row_misses [tapped_row {} p vss]]
} -result {}

tcltest::test layout-rows-well {a row whose well is not its n-taps' net is named} -body {
    concat [row_misses [tapped_row {} n vdd]] [row_misses [tapped_row vss n vdd]] \
        [row_misses [tapped_row vdd p vss]]
} -result {{output_p1: well '' with n-taps on vdd} {output_p1: well 'vss' with n-taps on vdd} {output_p1: well 'vdd' with p-taps on vss}}

tcltest::test layout-rows-end {a row without a tap at its end is named} -body {
    row_misses [lrange [tapped_row vdd n vdd] 0 1]
} -result {{output_p1: no tap at each end}}

tcltest::test layout-rows-mixed {a row with taps of two nets is named} -body {
    set row [tapped_row vdd n vdd]
    row_misses [lreplace $row end end [lindex [tapped_row vdd n ta] end]]
} -result {{output_p1: taps differ ({n ta} {n vdd})}}

tcltest::test layout-slots-missing {a missing slot list is an error} -body {
    read_slots $folder/no_slots.txt
} -returnCodes error -match glob -result {no slot list at *}

tcltest::test layout-slots-empty {an empty slot list is an error} -body {
    read_slots [write_case empty_slots.txt \n]
} -cleanup {
    file delete $folder/empty_slots.txt
} -returnCodes error -match glob -result {*lists no slots}

tcltest::test layout-slots-garbled {a garbled slot list is an error} -body {
    read_slots [write_case garbled_slots.txt "pair1 row tail mos \{cell\n"]
} -cleanup {
    file delete $folder/garbled_slots.txt
} -returnCodes error -match glob -result {*cannot read*}

# Make one GDS record
proc gds_record {type {body {}}} {
    return [binary format Scc [expr {4 + [string length $body]}] $type 0]$body
}

tcltest::test layout-gds-count {instances are counted in the named structure only} -body {
    set data [gds_record 0 [binary format S 600]]
    append data [gds_record 6 unit\0] [gds_record 10] [gds_record 18 tap\0] [gds_record 7]
    append data [gds_record 6 opamp_ifc\0] [gds_record 10] [gds_record 18 unit\0] \
        [gds_record 10] [gds_record 18 unit\0] [gds_record 10] [gds_record 18 tap\0] [gds_record 7]
    append data [gds_record 4]
    gds_instances [write_case count.gds $data binary] opamp_ifc
} -cleanup {
    file delete $folder/count.gds
} -result {unit 2 tap 1}

tcltest::test layout-gds-broken {a GDS record shorter than its header is an error} -body {
    set data [gds_record 0 [binary format S 600]][binary format Scc 2 5 0]
    gds_instances [write_case broken.gds $data binary] opamp_ifc
} -cleanup {
    file delete $folder/broken.gds
} -returnCodes error -match glob -result {*broken record at byte 6}

tcltest::test layout-gds-cut {a GDS file cut before its end is an error} -body {
    gds_instances [write_case cut.gds [gds_record 0 [binary format S 600]] binary] opamp_ifc
} -cleanup {
    file delete $folder/cut.gds
} -returnCodes error -match glob -result {*ends before its library does}

tcltest::test layout-gds-empty {a GDS top cell without instances is an error} -body {
    set data [gds_record 0 [binary format S 600]][gds_record 6 opamp_ifc\0][gds_record 4]
    gds_instances [write_case empty.gds $data binary] opamp_ifc
} -cleanup {
    file delete $folder/empty.gds
} -returnCodes error -match glob -result {*holds no instance in opamp_ifc}

tcltest::test layout-gds-array {an array in the top cell is an error} -body {
    set data [gds_record 0 [binary format S 600]][gds_record 6 opamp_ifc\0][gds_record 11][gds_record 4]
    gds_instances [write_case array.gds $data binary] opamp_ifc
} -cleanup {
    file delete $folder/array.gds
} -returnCodes error -match glob -result {*holds an array, which is not counted}

tcltest::test layout-lef-no-size {a LEF without a SIZE line is an error} -body {
    lef_size [write_case no_size.lef "MACRO opamp_ifc\n  CLASS BLOCK ;\nEND opamp_ifc\n"]
} -cleanup {
    file delete $folder/no_size.lef
} -returnCodes error -match glob -result {*has no SIZE line}
