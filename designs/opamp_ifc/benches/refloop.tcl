# Reference loop gain at the regulating amplifier output

# The loop of the regulated-drain reference is broken where the regulating
# amplifier drives the bias line vbp. The amplifier's output devices (the
# transistors with a channel terminal on vbp and their gate on na or nm) are
# moved to a new net vbp_amp, so that every gate, the start-up device and the
# compensation capacitor stay on the bias line. A probe between the two nets
# measures the loop gain by Tian's two-injection method, which keeps the
# loading of both sides.

namespace eval refloop {
    variable line_net vbp
    variable amp_net vbp_amp
    variable amp_gates {na nm}
}

# Split the bias line in a subcircuit
proc refloop::break_line {text {cell opamp_ifc}} {
    variable line_net
    variable amp_net
    variable amp_gates

    set lines [split $text \n]
    set start [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
    set end [lsearch -regexp $lines "^\\.ends"]
    if {$start < 0 || $end < $start} {
        error "netlist holds no subcircuit $cell"
    }

    set moved [dict create]
    set result {}
    set index 0
    foreach line $lines {
        if {$index > $start && $index < $end
                && [regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)(.*)$} \
                    $line -> name first gate second body model rest]
                && $gate in $amp_gates
                && ($first eq $line_net || $second eq $line_net)} {
            if {$first eq $line_net} {
                set first $amp_net
            }
            if {$second eq $line_net} {
                set second $amp_net
            }
            set line "$name $first $gate $second $body $model$rest"
            dict incr moved $gate
        }
        lappend result $line
        incr index
    }

    # Demand one output device on each gate
    foreach gate $amp_gates {
        if {![dict exists $moved $gate]} {
            error "no transistor of $cell has its gate on $gate and a channel terminal on $line_net"
        }
    }
    return [join $result \n]
}

# Write the analysis and its measures
proc refloop::control {} {
    return {
.control
set num_threads = 1
ac dec 40 1 10g
let vl = v(xdut.vbp_amp)
let vr = v(xdut.vbp)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 10g
let ip = i(vprobe)
let tv = -ac1.vl / ac1.vr
let ti = ip / (-ip - 1)
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac loop_db find mag at=1
meas ac phase_low find ph at=1
meas ac ugf when mag=0 fall=last
meas ac phase_ugf find ph at=ugf
let ugf_mhz = ugf / 1e6
let pm = 180 + phase_ugf
echo "REFLOOP $&loop_db $&phase_low $&ugf_mhz $&pm"
.endc
.end
}
}

# Write the whole deck
proc refloop::deck {header netlist vdd} {
    return [join [list \
        "* reference loop gain of opamp_ifc" \
        ".include $header" \
        $netlist \
        "xdut inp out out vdd vss opamp_ifc" \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0" \
        "vinp inp 0 0.55" \
        "vprobe xdut.vbp_amp xdut.vbp dc 0 ac 1" \
        "iprobe 0 xdut.vbp dc 0 ac 0" \
        [control]] \n]
}

# Tell a finite number
proc refloop::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < 1e300}} small] && $small}]
}

# Run ngspice and read the figures
proc refloop::measure {deckfile} {
    set folder [file dirname $deckfile]
    set failed [catch {exec ngspice -b $deckfile 2>@1} output]
    set channel [open [file join $folder refloop.log] w]
    puts $channel $output
    close $channel
    if {$failed} {
        error "ngspice failed on $deckfile: [lindex [split [string trim $output] \n] end]"
    }

    if {![regexp {REFLOOP (\S+) (\S+) (\S+) (\S+)} $output -> gain phase ugf margin]} {
        error "ngspice printed no loop gain for $deckfile"
    }
    foreach value [list $gain $phase $ugf $margin] {
        if {![finite $value]} {
            error "ngspice printed a loop figure that is not a finite number: $value"
        }
    }

    # Refuse positive feedback
    set wrapped [expr {fmod(abs($phase), 360.0)}]
    if {$gain <= 0 || ($wrapped > 90 && $wrapped < 270)} {
        error "the loop is not negative feedback at 1 Hz (gain $gain dB, phase $phase deg)"
    }
    return [dict create loop_db $gain ugf_mhz $ugf pm_deg $margin]
}

# Run as a signoff command bench
proc refloop::main {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set channel [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $channel]
    close $channel

    puts "refloop: breaking vbp in $::env(SIGNOFF_NETLIST)"
    set deckfile [file join $::env(SIGNOFF_DIR) refloop.sp]
    set channel [open $deckfile w]
    puts $channel [deck $::env(SIGNOFF_HEADER) [break_line $netlist] $::env(SIGNOFF_VDD)]
    close $channel

    set figures [measure $deckfile]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch refloop::main message]} {
        puts stderr "refloop: $message"
        exit 1
    }
}
