# Fujis package

namespace eval fujis {
    variable home [file dirname [file normalize [info script]]]
    variable kits {sky130A}
    variable temperatures {tt 27 ss -40 ff 125}
    variable corners {tt ss ff sf fs}
}

# Read a text file as UTF-8
proc fujis::read_text {path} {
    set channel [open $path]
    try {
        fconfigure $channel -encoding utf-8
        return [read $channel]
    } finally {
        close $channel
    }
}

# Write a text file as UTF-8, exactly as given
proc fujis::write_text {path text} {
    set channel [open $path w]
    try {
        fconfigure $channel -encoding utf-8
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Parse options against their defaults
proc fujis::options {arguments defaults {command fujis}} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got \"$arguments\""
    }
    set result $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "$command: unknown option $name, expected one of [join [dict keys $defaults] {, }]"
        }
        dict set result $name $value
    }
    return $result
}

# Check a finite number
proc fujis::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} small]} {
        return 0
    }
    return $small
}

# Demand positive numbers
proc fujis::positive {name values} {
    if {[llength $values] == 0} {
        error "$name is empty"
    }
    foreach value $values {
        if {![finite $value] || $value <= 0} {
            error "$name must hold positive numbers, got \"$value\""
        }
    }
    return $values
}

# Locate the kit's combined models
proc fujis::kit {{name ""}} {
    variable kits
    if {$name eq ""} {
        set name [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    }
    if {$name ni $kits} {
        error "unknown kit $name: fujis supports [join $kits {, }]"
    }
    set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set combined [file join $root $name libs.tech combined]
    set library [file join $combined sky130.lib.spice]
    if {![file readable $library]} {
        error "kit $name has no models at $library"
    }
    return [dict create name $name library $library models $combined]
}

# Tell a corner's temperature
proc fujis::temperature {corner {temp ""}} {
    variable temperatures
    variable corners
    if {$corner ni $corners} {
        error "unknown corner $corner, expected one of [join $corners {, }]"
    }
    if {$temp ne ""} {
        if {![finite $temp] || $temp < -55 || $temp > 150} {
            error "temperature $temp is not a number from -55 to 150"
        }
        return $temp
    }
    if {![dict exists $temperatures $corner]} {
        error "corner $corner has no temperature of the specification, so give -temp"
    }
    return [dict get $temperatures $corner]
}

# Check a device against the kit
proc fujis::device {name {kit ""}} {
    variable devices
    if {![regexp {^([np])fet_\w+$} $name -> polarity]} {
        error "unknown device $name: fujis takes the kit's nfet and pfet devices, such as nfet_01v8"
    }
    set models [dict get [kit $kit] models]
    if {![info exists devices($models)]} {
        set text [read_text [file join $models continuous models_fet.spice]]
        set devices($models) {}
        foreach {line found} [regexp -all -inline -line {^\.subckt\s+sky130_fd_pr__(\S+)} $text] {
            lappend devices($models) $found
        }
    }
    if {$name ni $devices($models)} {
        error "unknown device $name: the kit has no sky130_fd_pr__$name"
    }
    return $polarity
}

foreach part {spice tables mismatch model fit netlist evaluate size bounds family ptat verify emit cace vamodel datasheet} {
    source -encoding utf-8 [file join $fujis::home $part.tcl]
}
unset part

package provide fujis 0.1
