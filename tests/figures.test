# Block figures against a hand calculation and a second simulation

source tcl/netlist.tcl
set sizing [netlist::read_sizing designs/opamp_ifc/sizing.tcl]

# Run one bench through signoff and read its figures
proc simulate {bench args} {
    if {"--schematic" ni $args && ![file exists build/gds/opamp_ifc.gds]} {
        error "build/gds/opamp_ifc.gds is missing: run make layout first"
    }
    set output [exec signoff sim signoff/opamp_ifc.toml $bench {*}$args 2>@1]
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
    set text [read $channel]
    close $channel
    if {![regexp "$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$path holds no $name"
    }
    return $value
}

tcltest::test figures-cc-hand {the extracted cc at tt lies within 10% of the MIM area and perimeter calculation} -body {
    set width [dict get $sizing capacitors cc w]
    set length [dict get $sizing capacitors cc l]
    set hand [expr {([kit_constant camimc] * $width * $length + [kit_constant cpmimc] * 2 * ($width + $length)) * 1e12}]
    set extracted [dict get [simulate cc --corner tt] cc_pf]
    puts "cc at tt: [format %.3f $extracted] pF extracted, [format %.3f $hand] pF from the kit constants"
    expr {abs($extracted / $hand - 1) < 0.10}
} -result 1

tcltest::test figures-ac-schematic {the extracted ac figures at tt lie near those of the schematic} -body {
    set extracted [simulate ac --corner tt --at vcm=0.7]
    set schematic [simulate ac --corner tt --at vcm=0.7 --schematic]
    foreach name {gain_db ugf_mhz pm_deg} {
        puts "$name at tt, vcm 0.7: [dict get $extracted $name] extracted, [dict get $schematic $name] schematic"
    }
    list [expr {abs([dict get $extracted gain_db] - [dict get $schematic gain_db]) < 2}] \
        [expr {abs([dict get $extracted ugf_mhz] / [dict get $schematic ugf_mhz] - 1) < 0.15}] \
        [expr {abs([dict get $extracted pm_deg] - [dict get $schematic pm_deg]) < 8}]
} -result {1 1 1}

tcltest::test figures-op-balance {the operating point's branch currents add up to the supply current} -body {
    set figures [simulate op --schematic --corner tt]
    set branches [expr {2 * [dict get $figures ref_ua] + 2 * [dict get $figures stage1_ua] + [dict get $figures stage2_ua]}]
    set rest [expr {[dict get $figures idd_ua] - $branches}]
    puts "supply [dict get $figures idd_ua] uA, main branches $branches uA, start-up and regulating amplifier $rest uA"
    expr {$rest > 0 && $rest < 3}
} -result 1
