# Netlist writer tests

source -encoding utf-8 tcl/netlist.tcl

# Read the project sizing
set topology [netlist::topology opamp_ifc]
set sizing [netlist::read_sizing designs/opamp_ifc/sizing.tcl]
set text [netlist::write $topology $sizing designs/opamp_ifc/sizing.tcl]

# Copy the sizing with one value changed
proc changed {args} {
    set copy $::sizing
    dict set copy {*}$args
    return $copy
}

tcltest::test netlist-units {every device appears as its units with its sizes} -body {
    set wrong {}
    dict for {name device} [dict get $sizing devices] {
        set pattern "^x${name}_\\d+ .* sky130_fd_pr__[dict get $device model] w=[dict get $device w] l=[dict get $device l] nf=[dict get $device nf] "
        set found [regexp -all -line $pattern $text]
        set named [regexp -all -line "^x${name}_\\d+ " $text]
        if {$found != [dict get $device units] || $named != $found} {
            lappend wrong "$name: $found of [dict get $device units]"
        }
    }
    set wrong
} -result {}

tcltest::test netlist-passives {capacitors and resistors appear once with their sizes} -body {
    set cc [dict get $sizing capacitors cc]
    set cm [dict get $sizing capacitors cm]
    list [regexp -all -line "^xcc inj out sky130_fd_pr__cap_mim_m3_1 w=[dict get $cc w] l=[dict get $cc l]\$" $text] \
        [regexp -all -line "^xcm nb vbp sky130_fd_pr__cap_mim_m3_1 w=[dict get $cm w] l=[dict get $cm l]\$" $text] \
        [regexp -all -line "^xrref_1 nr vss vss sky130_fd_pr__res_high_po_0p35 l=[dict get $sizing resistors rref l]\$" $text]
} -result {1 1 1}

tcltest::test netlist-count {the netlist holds no other instance} -body {
    set expected 3
    dict for {name device} [dict get $sizing devices] {
        incr expected [dict get $device units]
    }
    expr {[regexp -all -line {^x} $text] == $expected}
} -result 1

tcltest::test netlist-no-m {no instance carries m=} -body {
    regexp -line {^x.* m=} $text
} -result 0

tcltest::test netlist-committed {the committed netlist is the one the sizing gives} -body {
    set channel [open designs/opamp_ifc/opamp_ifc.spice]
    fconfigure $channel -encoding utf-8
    set committed [read $channel]
    close $channel
    expr {$committed eq $text}
} -result 1

tcltest::test netlist-missing-key {a device without a length names the cause} -body {
    set broken [dict remove [dict get $sizing devices m6] l]
    netlist::write $topology [changed devices m6 $broken] designs/opamp_ifc/sizing.tcl
} -returnCodes error -result {sizing has no l for devices m6}

tcltest::test netlist-missing-section {a sizing without capacitors names the cause} -body {
    netlist::write $topology [dict remove $sizing capacitors] designs/opamp_ifc/sizing.tcl
} -returnCodes error -result {sizing has no capacitors section}

tcltest::test netlist-unknown-device {a device that the cell does not hold is refused} -body {
    netlist::write $topology [changed devices m9 [dict get $sizing devices m6]] designs/opamp_ifc/sizing.tcl
} -returnCodes error -result {sizing names devices m9, which opamp_ifc does not hold}

tcltest::test netlist-nokit {a model of no kit is refused} -body {
    netlist::write $topology [changed devices m6 model nokit_nfet] designs/opamp_ifc/sizing.tcl
} -returnCodes error -result {sizing gives devices m6 the unknown model 'nokit_nfet'}

tcltest::test netlist-bad-number {a width that is no number is refused} -body {
    netlist::write $topology [changed devices m6 w 12u] designs/opamp_ifc/sizing.tcl
} -returnCodes error -result {sizing gives devices m6 w = '12u', which is not a positive number}

tcltest::test netlist-zero-units {a unit count of zero is refused} -body {
    netlist::write $topology [changed devices m6 units 0] designs/opamp_ifc/sizing.tcl
} -returnCodes error -result {sizing gives devices m6 units = '0', which is not a positive number}

tcltest::test netlist-garbled {a garbled sizing file names the cause} -body {
    netlist::read_sizing tests/cases/opamp_ifc/sizing_garbled.tcl
} -returnCodes error -match glob -result {sizing file tests/cases/opamp_ifc/sizing_garbled.tcl is garbled: *}

tcltest::test netlist-not-dict {a sizing that is no dict is refused} -body {
    netlist::read_sizing tests/cases/opamp_ifc/sizing_odd.tcl
} -returnCodes error -result {sizing file tests/cases/opamp_ifc/sizing_odd.tcl is garbled: sizing is not a dict}

tcltest::test netlist-missing-file {a missing sizing file names the cause} -body {
    netlist::read_sizing tests/cases/opamp_ifc/no_such_sizing.tcl
} -returnCodes error -result {sizing file tests/cases/opamp_ifc/no_such_sizing.tcl can't be read}

tcltest::test netlist-script-fails {the script exits non-zero on a bad sizing} -body {
    list [catch {exec [info nameofexecutable] tcl/netlist.tcl opamp_ifc tests/cases/opamp_ifc/sizing_garbled.tcl \
        [file join [tcltest::temporaryDirectory] garbled.spice]} message] \
        [string match {*netlist.tcl: sizing file tests/cases/opamp_ifc/sizing_garbled.tcl is garbled*} $message]
} -result {1 1}

# PTAT core with its amplifier instance
set ptat_topology [netlist::topology ptat_core]
set ptat_sizing [netlist::read_sizing designs/ptat_core/sizing.tcl]

tcltest::test netlist-instance {the core holds one opamp_ifc instance with inp on b, inn on a and out on g} -body {
    set text [netlist::write $ptat_topology $ptat_sizing designs/ptat_core/sizing.tcl]
    regexp -all -line {^xamp b a g vdd vss opamp_ifc$} $text
} -result 1

tcltest::test netlist-instance-units {the core's units and resistor units appear one instance each, with no m=} -body {
    set text [netlist::write $ptat_topology $ptat_sizing designs/ptat_core/sizing.tcl]
    list [regexp -all -line {^xmd1_\d+ a a vss vss } $text] [regexp -all -line {^xmd8_\d+ c c vss vss } $text] \
        [regexp -all -line {^xrptat_\d+ b c vss sky130_fd_pr__res_xhigh_po_0p35 } $text] [regexp -all {\mm=} $text]
} -result {4 32 2 0}

tcltest::test netlist-instance-no-cell {an instance without a cell is refused} -body {
    set copy $ptat_topology
    netlist::write [dict set copy instances amp {pins {b a g vdd vss}}] $ptat_sizing test
} -returnCodes error -result {topology of ptat_core gives instance amp no cell}

tcltest::test netlist-instance-no-pins {an instance without pins is refused} -body {
    set copy $ptat_topology
    netlist::write [dict set copy instances amp {cell opamp_ifc}] $ptat_sizing test
} -returnCodes error -result {topology of ptat_core gives instance amp no pins}
