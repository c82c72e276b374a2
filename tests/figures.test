# Schematic figures against hand calculations

source -encoding utf-8 tcl/netlist.tcl
set sizing [netlist::read_sizing designs/opamp_ifc/sizing.tcl]

# Run one bench on the schematic through signoff and read its figures
proc simulate {bench args} {
    set output [exec signoff sim signoff/opamp_ifc.toml $bench --schematic {*}$args 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp "^$bench \\S+.*?: (.*)$" $line -> values]} {
            foreach pair [split $values ,] {
                if {[regexp {(\w+)=(\S+)} [string trim $pair] -> name value]} {
                    dict set figures $name $value
                }
            }
        }
    }
    if {[dict size $figures] == 0} {
        error "signoff sim $bench printed no figures: [lindex [split $output \n] end]"
    }
    return $figures
}

# Read one constant of the kit's typical MIM model
proc kit_constant {name} {
    set path $::env(PDK_ROOT)/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {![regexp "$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$path holds no $name"
    }
    return $value
}

# Calculate Cc from the kit's MIM constants, in pF
proc hand_cc {} {
    set width [dict get $::sizing capacitors cc w]
    set length [dict get $::sizing capacitors cc l]
    return [expr {([kit_constant camimc] * $width * $length + [kit_constant cpmimc] * 2 * ($width + $length)) * 1e12}]
}

tcltest::test figures-cc-hand {the schematic cc at tt lies within 2% of the MIM area and perimeter calculation} -body {
    set hand [hand_cc]
    set schematic [dict get [simulate cc --corner tt] cc_pf]
    puts "cc at tt: [format %.3f $schematic] pF on the schematic, [format %.3f $hand] pF from the kit constants"
    expr {abs($schematic / $hand - 1) < 0.02}
} -result 1

tcltest::test figures-ugf-hand {the first-cut fun from the op run's gm values lies within 10% of the schematic ugf at tt} -body {
    set op [simulate op --corner tt]
    set share [expr {[dict get $op gmtop_us] / ([dict get $op gmtop_us] + [dict get $op gtriode_us])}]
    set hand [expr {[dict get $op gm1_us] * 1e-6 / (2 * acos(-1) * $share * [hand_cc] * 1e-12) / 1e6}]
    set schematic [dict get [simulate ac --corner tt --at vcm=0.55 --at cload=5p] ugf_mhz]
    puts "gm1 [dict get $op gm1_us] uS, share [format %.3f $share], fun [format %.2f $hand] MHz by hand, ugf $schematic MHz on the schematic at tt, vcm 0.55"
    expr {abs($hand / $schematic - 1) < 0.10}
} -result 1

tcltest::test figures-op-balance {the operating point's branch currents add up to the supply current} -body {
    set figures [simulate op --corner tt]
    set branches [expr {2 * [dict get $figures ref_ua] + 2 * [dict get $figures stage1_ua] + [dict get $figures stage2_ua]}]
    set rest [expr {[dict get $figures idd_ua] - $branches}]
    puts "supply [dict get $figures idd_ua] uA, main branches $branches uA, start-up and regulating amplifier $rest uA"
    expr {$rest > 0 && $rest < 3}
} -result 1

tcltest::test figures-op-devices {each probe of the op bench names a whole device of the sizing, with no multiplier} -body {
    set channel [open designs/opamp_ifc/benches/op.sp]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    set wrong {}
    set found 0
    foreach {-> device} [regexp -all -inline {@m\.xdut\.x(\w+)\.} $text] {
        incr found
        if {![dict exists $sizing devices $device]} {
            lappend wrong "$device is no device of the sizing"
        }
    }
    foreach {line} [regexp -all -inline -line {^let \w+ = \d+ \* @m.*$} $text] {
        lappend wrong "a multiplied probe: $line"
    }
    if {$found == 0} {
        error "the op bench probes no device"
    }
    join $wrong {; }
} -result {}
