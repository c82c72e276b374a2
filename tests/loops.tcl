# Closed-form loop gains for the tests

# Gain and phase in degrees of a loop with real poles, an optional resonance and real zeros
proc loop_response {frequency gain poles {resonance {}} {zeros {}}} {
    set magnitude $gain
    set phase 0.0
    foreach pole $poles {
        set magnitude [expr {$magnitude / sqrt(1 + ($frequency / $pole) ** 2)}]
        set phase [expr {$phase - atan($frequency / $pole)}]
    }
    foreach zero $zeros {
        set magnitude [expr {$magnitude * sqrt(1 + ($frequency / $zero) ** 2)}]
        set phase [expr {$phase + atan($frequency / $zero)}]
    }
    if {[llength $resonance] == 2} {
        lassign $resonance natural quality
        set x [expr {$frequency / $natural}]
        set magnitude [expr {$magnitude / sqrt((1 - $x * $x) ** 2 + ($x / $quality) ** 2)}]
        set phase [expr {$phase - atan2($x / $quality, 1 - $x * $x)}]
    }
    return [list $magnitude [expr {180 / acos(-1) * $phase}]]
}

# Last unity crossing in MHz and the phase margin there
proc last_crossing {gain poles {resonance {}}} {
    # Scan down from 10 GHz to the first point above unity
    set frequency 1e10
    while {[lindex [loop_response $frequency $gain $poles $resonance] 0] < 1} {
        set frequency [expr {$frequency / 1.0001}]
        if {$frequency < 1} {
            error "the loop gain never reaches unity"
        }
    }
    return [list [expr {$frequency / 1e6}] [expr {180 + [lindex [loop_response $frequency $gain $poles $resonance] 1]}]]
}

# Tell whether a loop's gain is at or above unity
proc above_unity {frequency gain poles resonance zeros} {
    expr {[lindex [loop_response $frequency $gain $poles $resonance $zeros] 0] >= 1}
}

# Every unity crossing from 1 Hz to 10 GHz, in MHz with the phase margin there
proc crossings {gain poles {resonance {}} {zeros {}}} {
    set result {}
    set above [above_unity 1 $gain $poles $resonance $zeros]

    # Step a thousandth of a decade, then bisect each step that crosses
    for {set step 1} {$step <= 10000} {incr step} {
        set high [expr {$step / 1000.0}]
        if {[above_unity [expr {10 ** $high}] $gain $poles $resonance $zeros] == $above} {
            continue
        }
        set low [expr {$high - 0.001}]
        for {set halving 0} {$halving < 50} {incr halving} {
            set middle [expr {($low + $high) / 2}]
            if {[above_unity [expr {10 ** $middle}] $gain $poles $resonance $zeros] == $above} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set frequency [expr {10 ** $high}]
        lappend result [list [expr {$frequency / 1e6}] \
            [expr {180 + [lindex [loop_response $frequency $gain $poles $resonance $zeros] 1]}]]
        set above [expr {!$above}]
    }
    return $result
}

# Natural frequency and quality factor of a series RLC
proc series_rlc {resistance inductance capacitance} {
    return [list [expr {1 / (2 * acos(-1) * sqrt($inductance * $capacitance))}] \
        [expr {sqrt($inductance / $capacitance) / $resistance}]]
}

# Parameters of standin_crossings.spice for a gain, five poles and three zeros
proc chain_parameters {gain poles zeros} {
    if {[llength $poles] != 5 || [llength $zeros] != 3} {
        error "the crossings stand-in takes five poles and three zeros"
    }
    set parameters [list sense 1m gain $gain]
    foreach name {pole1 pole2 pole3 pole4 pole5} pole $poles {
        lappend parameters $name $pole
    }
    foreach name {zero1 zero2 zero3} zero $zeros {
        lappend parameters $name $zero
    }
    return $parameters
}

# Gain, poles and zeros of the loops that cross 0 dB three times
proc crossing_loop {order} {
    switch -- $order {
        last_worse {
            return {1000 {1e3 7e7 7e7 7e7 7e7} {5e6 5e6 5e6}}
        }
        first_worse {
            return {1e4 {1e2 1e3 3e7 3e7 3e7} {1.5e5 1.5e5 1.5e5}}
        }
    }
    error "no crossing loop $order"
}

# Run ngspice on a deck, from the project's root or with "folder" from the deck's own
# folder, keep its output in run.log beside it, and return its printed figures with
# its error lines under errors
proc deck_figures {deckfile {from root}} {
    set folder [file dirname [file normalize $deckfile]]
    set here [pwd]
    if {$from eq "folder"} {
        cd $folder
    }
    catch {exec ngspice -b [file normalize $deckfile] 2>@1} output
    cd $here
    set channel [open [file join $folder run.log] w]
    fconfigure $channel -encoding utf-8
    puts $channel $output
    close $channel
    set figures [dict create errors {} folder $folder]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[regexp -nocase {^error} $line]} {
            dict lappend figures errors $line
        }
    }
    return $figures
}

# Copy a case with one text replaced, failing when the text is not there
proc altered {source from to name} {
    set channel [open $source]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "$source holds no \"$from\""
    }
    return [file normalize [tcltest::makeFile [string map [list $from $to] $text] $name]]
}

# Compare a figure with its hand value
proc near {figures name value tolerance} {
    expr {abs([dict get $figures $name] - $value) < $tolerance}
}

# Second pole of the two-pole stand-in, from its output resistance and the load
proc load_pole {cload} {
    expr {1 / (2 * acos(-1) * 15.91549e3 * $cload)}
}
