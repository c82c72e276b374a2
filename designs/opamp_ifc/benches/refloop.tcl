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

# Write the analysis and its sweep file
proc refloop::control {datafile} {
    return [string map [list @datafile@ $datafile] {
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
set wr_singlescale
set wr_vecnames
wrdata @datafile@ mag ph
.endc
.end
}]
}

# Write the whole deck
proc refloop::deck {header netlist vdd datafile} {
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
        [control $datafile]] \n]
}

# Tell a finite number
proc refloop::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < 1e300}} small] && $small}]
}

# Read the sweep, one frequency with its gain in dB and phase in degrees a line
proc refloop::sweep {datafile} {
    if {![file readable $datafile]} {
        error "ngspice wrote no sweep to $datafile"
    }
    set channel [open $datafile]
    fconfigure $channel -encoding utf-8
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency mag ph}} {
        error "$datafile does not begin with the columns frequency, mag and ph"
    }

    set rows {}
    set previous 0
    foreach line [lmap line [lrange $lines 1 end] {string trim $line}] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 3} {
            error "unparsed line in $datafile: $line"
        }
        foreach value $row {
            if {![finite $value]} {
                error "unparsed line in $datafile: $line"
            }
        }
        if {[lindex $row 0] <= $previous} {
            error "the frequency does not rise in $datafile at: $line"
        }
        lappend rows $row
        set previous [lindex $row 0]
    }
    if {[llength $rows] < 2} {
        error "$datafile holds fewer than two points"
    }
    return $rows
}

# List the frequency and phase margin of every 0 dB crossing
proc refloop::crossings {rows} {
    # Interpolate linearly in frequency, as meas does
    set result {}
    lassign [lindex $rows 0] frequency gain phase
    foreach row [lrange $rows 1 end] {
        lassign $row next_frequency next_gain next_phase
        if {($gain >= 0) != ($next_gain >= 0)} {
            set fraction [expr {double($gain) / ($gain - $next_gain)}]
            lappend result [list [expr {$frequency + ($next_frequency - $frequency) * $fraction}] \
                [expr {180 + $phase + ($next_phase - $phase) * $fraction}]]
        }
        lassign $row frequency gain phase
    }
    return $result
}

# Judge the loop from its sweep
proc refloop::judge {rows} {
    lassign [lindex $rows 0] frequency gain phase

    # Refuse positive feedback
    set wrapped [expr {fmod(abs($phase), 360.0)}]
    if {$gain <= 0 || ($wrapped > 90 && $wrapped < 270)} {
        error "the loop is not negative feedback at [format %g $frequency] Hz (gain $gain dB, phase $phase deg)"
    }

    # Refuse a last crossing beyond the sweep
    lassign [lindex $rows end] frequency gain
    if {$gain >= 0} {
        error "the loop gain is still above 0 dB at [format %g $frequency] Hz, so its last crossing lies outside the sweep"
    }

    # Give the last crossing and the worst one
    set found [crossings $rows]
    lassign [lindex $found end] ugf margin
    return [dict create loop_db [lindex $rows 0 1] ugf_mhz [expr {$ugf / 1e6}] pm_deg $margin \
        pm_min_deg [tcl::mathfunc::min {*}[lmap crossing $found {lindex $crossing 1}]] crossings [llength $found]]
}

# Run ngspice on a deck, keep its output in a log beside it, and fail on any error
proc refloop::simulate {deckfile logname} {
    set failed [catch {exec ngspice -b $deckfile 2>@1} output]
    set channel [open [file join [file dirname $deckfile] $logname] w]
    fconfigure $channel -encoding utf-8
    puts $channel $output
    close $channel
    if {$failed} {
        error "ngspice failed on $deckfile: [lindex [split [string trim $output] \n] end]"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $output line]} {
        error "ngspice reported an error on $deckfile: [string trim $line]"
    }
    return $output
}

# Run ngspice and read the figures
proc refloop::measure {deckfile datafile} {
    # Delete an old sweep, so that a run that writes none can't pass on it
    file delete -force $datafile
    simulate $deckfile refloop.log
    return [judge [sweep $datafile]]
}

# Read the netlist that signoff gives a command bench
proc refloop::signoff_netlist {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set channel [open $::env(SIGNOFF_NETLIST)]
    fconfigure $channel -encoding utf-8
    set netlist [read $channel]
    close $channel
    return $netlist
}

# Write a deck, run it, and print its figures as signoff reads them
proc refloop::run_bench {deckname dataname text_command measure_command} {
    set deckfile [file join $::env(SIGNOFF_DIR) $deckname]
    set datafile [file join $::env(SIGNOFF_DIR) $dataname]
    set channel [open $deckfile w]
    fconfigure $channel -encoding utf-8
    puts $channel [{*}$text_command $datafile]
    close $channel
    dict for {name value} [{*}$measure_command $deckfile $datafile] {
        puts "$name = $value"
    }
}

# Run as a signoff command bench
proc refloop::main {} {
    set netlist [signoff_netlist]
    puts "refloop: breaking vbp in $::env(SIGNOFF_NETLIST)"
    run_bench refloop.sp refloop.data \
        [list refloop::deck $::env(SIGNOFF_HEADER) [break_line $netlist] $::env(SIGNOFF_VDD)] refloop::measure
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch refloop::main message]} {
        puts stderr "refloop: $message"
        exit 1
    }
}
