# PTAT core loop gain at the amplifier output

source -encoding utf-8 [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] \
    opamp_ifc benches refloop.tcl]

namespace eval stability {
    variable cell ptat_core
    variable amplifier opamp_ifc
    variable line_net g
    variable amp_net g_amp
    variable nets {a b c g vdd vss}

    # Least v(a) of the on state, since the core also has a zero-current state
    variable node_a_min 0.2
    variable inside {a b c g}

    # The kit's xhigh_po model turns the body resistance of a 2 um unit negative past about
    # 37 V, which gives the core a second solution with b some 18 V under vss. Newton iteration
    # lands there at some corners and matrix orders, so a missed on state is found again by
    # ramping the supply over 10 us.
    variable ramp {0 0 0 10n 20u 10u}
}

# Group physical lines into statements, each the span of its first and last line
proc stability::statements {lines} {
    set result {}
    set index 0
    foreach line $lines {
        if {[regexp {^\s*\+} $line] && [llength $result] > 0} {
            lset result end 1 $index
        } else {
            lappend result [list $index $index]
        }
        incr index
    }
    return $result
}

# Join a statement's lines into one
proc stability::joined {lines span} {
    lassign $span first last
    set parts [list [lindex $lines $first]]
    foreach line [lrange $lines [expr {$first + 1}] $last] {
        lappend parts [regsub {^\s*\+} $line ""]
    }
    return [string trim [join $parts " "]]
}

# Find the statements of a subcircuit, from its .subckt line to its .ends line
proc stability::subcircuit {lines statements} {
    variable cell

    set starts {}
    set position 0
    foreach span $statements {
        if {[regexp -nocase {^\.subckt\s+(\S+)} [joined $lines $span] -> name]
                && [string equal -nocase $name $cell]} {
            lappend starts $position
        }
        incr position
    }
    if {[llength $starts] == 0} {
        error "netlist holds no subcircuit $cell"
    }
    if {[llength $starts] > 1} {
        error "netlist defines subcircuit $cell [llength $starts] times"
    }

    set start [lindex $starts 0]
    for {set position [expr {$start + 1}]} {$position < [llength $statements]} {incr position} {
        set text [joined $lines [lindex $statements $position]]
        if {[regexp -nocase {^\.subckt\M} $text]} {
            error "subcircuit $cell holds a nested subcircuit, which the bench does not read"
        }
        if {[regexp -nocase {^\.ends\M} $text]} {
            return [list $start $position]
        }
    }
    error "subcircuit $cell has no .ends line"
}

# Read the port order of the subcircuit
proc stability::ports {text} {
    variable cell
    variable nets

    set lines [split $text \n]
    set statements [statements $lines]
    lassign [subcircuit $lines $statements] start
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [joined $lines [lindex $statements $start]]] 2 end] {
        if {[string equal -nocase $word params:] || [string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }
    if {[lsort [string tolower $ports]] ne [lsort $nets]} {
        error "subcircuit $cell has the ports [join $ports], expected $nets in any order"
    }
    return $ports
}

# Move the amplifier's output to its own net
# Only the output pin of the one opamp_ifc instance moves to g_amp, so every mirror
# gate stays on g and the probe between the two nets keeps the loading of both sides.
proc stability::break_output {text} {
    variable cell
    variable amplifier
    variable line_net
    variable amp_net

    set lines [split $text \n]
    set statements [statements $lines]
    lassign [subcircuit $lines $statements] start end

    # Find the amplifier instances
    set found {}
    foreach span [lrange $statements [expr {$start + 1}] [expr {$end - 1}]] {
        set words [regexp -all -inline {\S+} [joined $lines $span]]
        if {[string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        if {[lsearch -exact -nocase $words $amp_net] >= 0} {
            error "subcircuit $cell already has a net $amp_net"
        }
        if {[regexp -nocase {^x} [lindex $words 0]]
                && [lsearch -exact -nocase [lrange $words 1 end] $amplifier] >= 0} {
            lappend found $span
        }
    }
    if {[llength $found] == 0} {
        error "subcircuit $cell holds no instance of $amplifier"
    }
    if {[llength $found] > 1} {
        set names [lmap span $found {lindex [regexp -all -inline {\S+} [joined $lines $span]] 0}]
        error "subcircuit $cell holds [llength $found] instances of $amplifier ([join $names {, }]), expected one"
    }

    # Parse the instance: name, five pins, the cell and its parameters
    set span [lindex $found 0]
    set text [joined $lines $span]
    if {![regexp -nocase {^(x\S+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+(\S+)((?:\s+[^\s=]+=\S+)*)$} \
            $text -> name inp inn out vdd vss model rest]
            || ![string equal -nocase $model $amplifier]} {
        error "can't parse the instance of $amplifier in $cell: $text"
    }
    if {![string equal -nocase $out $line_net]} {
        error "instance $name of $amplifier drives $out, not the mirror gates on $line_net"
    }

    # Rewrite the instance alone, on one line
    lassign $span first last
    set lines [lreplace $lines $first $last "$name $inp $inn $amp_net $vdd $vss $model$rest"]
    return [join $lines \n]
}

# Write the operating-point check, the analysis and its sweep file
proc stability::control {datafile} {
    variable node_a_min
    variable ramp
    variable inside

    # Demand v(a) above its least and every core node within the rails
    set terms [list "(v(a) ge $node_a_min)"]
    foreach net $inside {
        lappend terms "(v($net) ge v(vss))" "(v($net) le v(vdd))"
    }
    set check "let on_state = [join $terms { & }]"

    # The ramp stays in force, so each ac run starts from the same on state
    return [string map [list @datafile@ $datafile @node_a_min@ $node_a_min @check@ $check @ramp@ $ramp \
        @inside@ [join $inside]] {
.control
set num_threads = 1

* find the on state, ramping the supply when Newton iteration misses it
op
@check@
if on_state eq 0
echo Note: the operating point is not the on state so it is found again by a supply ramp
optran @ramp@
op
@check@
end
let node_a_v = v(a)
print node_a_v

* refuse the zero-current state and an operating point off the rails
if node_a_v lt @node_a_min@
echo Error: v(a) is $&node_a_v V and under @node_a_min@ V so the core sits in its zero-current state
else
if on_state eq 0
echo Error: a node of @inside@ lies outside the supply rails at the operating point
else
ac dec 40 1 10g
let vl = v(xdut.g_amp)
let vr = v(g)
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 10g
let ip = i(vprobe)
let tv = -{$voltage_plot}.vl / {$voltage_plot}.vr
let ti = ip / (-ip - 1)
let t = (tv * ti - 1) / (tv + ti + 2)
let mag = db(t)
let ph = 180 / pi * cph(t)
set wr_singlescale
set wr_vecnames
wrdata @datafile@ mag ph
end
end
.endc
.end
}]
}

# Write the whole deck
proc stability::deck {header netlist vdd datafile} {
    variable cell
    variable amp_net
    variable line_net

    # Connect each port to the top-level net of its name
    return [join [list \
        "* loop gain of $cell at the amplifier output" \
        "* Generated by designs/ptat_core/benches/stability.tcl" \
        ".include $header" \
        [break_output $netlist] \
        "xdut [join [ports $netlist]] $cell" \
        "vvdd vdd 0 $vdd" \
        "vvss vss 0 0" \
        "vprobe xdut.$amp_net $line_net dc 0 ac 1" \
        "iprobe 0 $line_net dc 0 ac 0" \
        [control $datafile]] \n]
}

# Run ngspice and read the figures
proc stability::measure {deckfile datafile} {
    variable node_a_min

    # Delete an old sweep, so that a run that writes none can't pass on it
    file delete -force $datafile
    set output [refloop::simulate $deckfile stability.log]

    # Check the operating point before the sweep
    if {![regexp -line {^node_a_v\s*=\s*(\S+)\s*$} $output -> level] || ![refloop::finite $level]} {
        error "ngspice printed no node_a_v on $deckfile"
    }
    if {$level < $node_a_min} {
        error "v(a) is $level V, under $node_a_min V, so the core sits in its zero-current state"
    }

    return [dict merge [dict create node_a_v $level] [refloop::judge [refloop::sweep $datafile]]]
}

# Run as a signoff command bench
proc stability::main {} {
    variable cell
    set netlist [refloop::signoff_netlist]
    puts "stability: breaking the amplifier output of $cell in $::env(SIGNOFF_NETLIST)"
    refloop::run_bench stability.sp stability.data \
        [list stability::deck $::env(SIGNOFF_HEADER) $netlist $::env(SIGNOFF_VDD)] stability::measure
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch stability::main message]} {
        puts stderr "stability: $message"
        exit 1
    }
}
