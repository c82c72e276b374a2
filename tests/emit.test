# xschem views and the CACE datasheet

lappend auto_path tcl
package require fujis

# Attributes of every kit instance in a schematic, by name
proc instances {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set result {}
    foreach {line symbol attributes} [regexp -all -inline -line {^C \{sky130_fd_pr/(\S+)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}$} $text] {
        set fields [dict create symbol $symbol]
        foreach pair [regexp -all -inline {\S+=\S+} $attributes] {
            lassign [split $pair =] key value
            dict set fields $key $value
        }
        if {[dict exists $result [dict get $fields name]]} {
            error "$path holds [dict get $fields name] twice"
        }
        dict set result [dict get $fields name] $fields
    }
    return $result
}

# Write a copy of the committed sizing with one text replaced
proc sizing_copy {name from to} {
    set channel [open designs/opamp_ifc/sizing.tcl]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "the sizing holds no \"$from\""
    }
    set path [file join [tcltest::temporaryDirectory] $name.tcl]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

# Compare two netlists of opamp_ifc with netgen and give its final line
proc netgen_match {first second} {
    set out [file join [tcltest::makeDirectory netgen] [file rootname [file tail $second]].out]
    catch {exec netgen -batch lvs "$first opamp_ifc" "$second opamp_ifc" \
        $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl $out 2>@1} output
    if {![file readable $out]} {
        error "netgen wrote no report: [lindex [split [string trim $output] \n] end]"
    }
    set channel [open $out]
    fconfigure $channel -encoding utf-8
    set report [read $channel]
    close $channel
    if {![regexp -line {^Final result: (.*)$} $report -> result]} {
        error "netgen's report $out holds no final result"
    }
    return $result
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

tcltest::test emit-devices {the schematic holds every device of the sizing once, with its sizes and units} -body {
    set sizing [netlist::read_sizing designs/opamp_ifc/sizing.tcl]
    set drawn [instances designs/opamp_ifc/xschem/opamp_ifc.sch]
    set wrong {}
    dict for {name entry} [dict get $sizing devices] {
        set fields [dict get $drawn $name]
        foreach {key field} {model model w W l L nf nf units mult} {
            if {[dict get $fields $field] != [dict get $entry $key]} {
                lappend wrong "$name $field"
            }
        }
    }
    dict for {name entry} [dict get $sizing capacitors] {
        foreach {key field} {model model w W l L} {
            if {[dict get $drawn $name $field] != [dict get $entry $key]} {
                lappend wrong "$name $field"
            }
        }
    }
    dict for {name entry} [dict get $sizing resistors] {
        foreach {key field} {model model l L units mult} {
            if {[dict get $drawn $name $field] != [dict get $entry $key]} {
                lappend wrong "$name $field"
            }
        }
    }
    set count [expr {[dict size [dict get $sizing devices]] + [dict size [dict get $sizing capacitors]] + [dict size [dict get $sizing resistors]]}]
    puts "emit.test: [dict size $drawn] kit instances in the schematic for $count devices of the sizing"
    list [expr {[dict size $drawn] == $count}] $wrong
} -result {1 {}}

tcltest::test emit-unknown-device {a sizing with a device that the topology does not hold is refused, and nothing is written} -setup {
    set path [sizing_copy unknown "        m6     \{" "        m9     {model nfet_01v8 w 1 l 1 nf 1 units 1}\n        m6     \{"]
    set to [file join [tcltest::temporaryDirectory] unknown_views]
} -body {
    list [catch {fujis::emit -xschem opamp_ifc -sizing $path -to $to} message] $message [file exists $to]
} -cleanup {
    file delete -force $path $to
} -result {1 {fujis::emit: the sizing names m9, which opamp_ifc does not hold} 0}

tcltest::test emit-missing-key {a device without its units is refused, and nothing is written} -setup {
    set path [sizing_copy missing "w 16.5 l 0.5 nf 1 units 9" "w 16.5 l 0.5 nf 1"]
    set to [file join [tcltest::temporaryDirectory] missing_views]
} -body {
    list [catch {fujis::emit -xschem opamp_ifc -sizing $path -to $to} message] $message [file exists $to]
} -cleanup {
    file delete -force $path $to
} -result {1 {fujis::emit: the sizing gives m6 no units} 0}

tcltest::test emit-symbol-pins {the symbol's pins come in the subcircuit's order} -body {
    set channel [open designs/opamp_ifc/xschem/opamp_ifc.sym]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    lmap {line name} [regexp -all -inline -line {^B 5 .* \{name=(\w+) dir=\w+\}$} $text] {set name}
} -result {inp inn out vdd vss}

tcltest::test emit-netgen {netgen matches the netlist writer's view with xschem's netlist of the schematic} -body {
    if {![file readable build/xschem/opamp_ifc.spice]} {
        error "build/xschem/opamp_ifc.spice is missing: run make xschem first"
    }
    netgen_match designs/opamp_ifc/opamp_ifc.spice build/xschem/opamp_ifc.spice
} -result {Circuits match uniquely.}

tcltest::test emit-netgen-moved-gate {netgen finds a gate moved in a copy of xschem's netlist} -setup {
    set channel [open build/xschem/opamp_ifc.spice]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set moved [file join [tcltest::temporaryDirectory] moved_gate.spice]
    set channel [open $moved w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [string map {"Xmro vbp nm vss vss" "Xmro vbp na vss vss"} $text]
    close $channel
} -body {
    netgen_match designs/opamp_ifc/opamp_ifc.spice $moved
} -cleanup {
    file delete $moved
} -result {Netlists do not match.}

tcltest::test emit-testbench-ac {xschem's netlist of the ac testbench runs in ngspice and gives the ac bench's figures} -body {
    set channel [open build/xschem/tb/tb_ac.spice]
    fconfigure $channel -encoding utf-8
    set deck [read $channel]
    close $channel
    set run [fujis::spice::run $deck -name tb_ac -root [tcltest::makeDirectory runs] -corner none -expect {gain_db ugf}]
    set values [dict get $run values]
    puts [format "emit.test: tb_ac gives %.2f dB and %.3f MHz" [dict get $values gain_db] [expr {[dict get $values ugf] / 1e6}]]
    list [expr {[dict get $values gain_db] > 65}] [expr {[dict get $values ugf] > 10e6}]
} -result {1 1}

tcltest::cleanupTests
