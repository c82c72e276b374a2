# ngspice runner

namespace eval fujis::spice {
    variable root build/run
}

# Find the first error line
proc fujis::spice::first_error {output} {
    set lines [split $output \n]
    set index 0
    foreach line $lines {
        incr index
        if {[regexp -nocase {^\s*(error|fatal)\M|\merror:|could not find a valid modelname|simulation interrupted|^\s*no such vector} $line]} {
            set line [string trim $line]

            # Join a header to its cause
            if {[string index $line end] eq ":"} {
                foreach next [lrange $lines $index end] {
                    if {[string trim $next] ne ""} {
                        append line " " [string trim $next]
                        break
                    }
                }
            }
            return $line
        }
    }
    return ""
}

# Read name = number lines
proc fujis::spice::values {output where} {
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
            error "ngspice printed $name = $value for $where, which is not a finite number"
        }
        if {[fujis::finite $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Write the run's init file
proc fujis::spice::init {folder kit} {
    set lines {}
    set spinit [file join [dict get $kit models] spinit]
    if {![file readable $spinit]} {
        error "kit [dict get $kit name] has no spinit at $spinit"
    }
    foreach line [split [fujis::read_text $spinit] \n] {
        if {[regexp {^\s*set\s} $line]} {
            lappend lines [string trim $line]
        }
    }
    lappend lines "set num_threads=1"
    fujis::write_text [file join $folder .spiceinit] [join $lines \n]\n
}

# Run one deck in its own folder
proc fujis::spice::run {deck args} {
    variable root
    set options [fujis::options $args [list -name "" -corner "" -expect {} -kit "" -root $root] fujis::spice::run]
    set name [dict get $options -name]
    if {![regexp {^[\w.-]+$} $name]} {
        error "fujis::spice::run needs -name, a word that names its run folder, got \"$name\""
    }
    set corner [expr {[dict get $options -corner] eq "" ? "none" : [dict get $options -corner]}]
    set results [batch [list [list $name $deck $corner [dict get $options -expect]]] -jobs 1 \
        -kit [dict get $options -kit] -root [dict get $options -root]]
    return [dict get $results $name]
}

# Time one bare model load
proc fujis::spice::bare_load {args} {
    set options [fujis::options $args {-corner tt -kit "" -root ""} fujis::spice::bare_load]
    set kit [fujis::kit [dict get $options -kit]]
    set corner [dict get $options -corner]
    fujis::temperature $corner 27
    set deck [join [list \
        "* bare model load" \
        ".lib [dict get $kit library] $corner" \
        "rload a 0 1k" \
        "vload a 0 1" \
        ".control" "op" "print i(vload)" ".endc" ".end"] \n]
    set extra [expr {[dict get $options -root] eq "" ? {} : [list -root [dict get $options -root]]}]
    set result [run $deck -name bare_load_$corner -corner $corner -kit [dict get $kit name] {*}$extra]
    return [dict get $result seconds]
}

# Check one finished run and read its values
proc fujis::spice::finish {folder corner expect output failed seconds} {
    fujis::write_text [file join $folder ngspice.log] $output\n
    set where "[file join $folder deck.sp] at corner $corner"

    # Refuse a failed run
    set cause [first_error $output]
    if {$failed || $cause ne ""} {
        if {$cause eq ""} {
            set cause [lindex [split [string trim $output] \n] end]
        }
        error "ngspice failed on $where: $cause"
    }
    set values [values $output $where]
    foreach wanted $expect {
        if {![dict exists $values $wanted]} {
            error "ngspice printed no $wanted for $where"
        }
    }
    return [dict create folder $folder values $values seconds $seconds]
}

# Read the columns of numbers that wrdata writes, of a given count if one is named
proc fujis::spice::wave {path {columns ""}} {
    if {![file readable $path]} {
        error "there is no waveform at $path"
    }
    set lines [split [fujis::read_text $path] \n]
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$columns ne "" && [llength $fields] != $columns} {
            error "$path has a line that is not $columns numbers: $line"
        }
        foreach field $fields {
            if {![fujis::finite $field]} {
                error "$path has a line that is not numbers: $line"
            }
        }
        lappend result $fields
    }
    if {[llength $result] < 2} {
        error "$path holds fewer than two points"
    }
    return $result
}

# Run several decks at once, each in its own folder
proc fujis::spice::batch {runs args} {
    variable root
    set options [fujis::options $args [list -jobs 4 -kit "" -root $root] fujis::spice::batch]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "fujis::spice::batch: -jobs is a count of 1 or more, got \"$jobs\""
    }
    set kit [fujis::kit [dict get $options -kit]]

    # Prepare every folder first
    set pending {}
    foreach run $runs {
        lassign $run name deck corner expect
        if {![regexp {^[\w.-]+$} $name]} {
            error "fujis::spice::batch needs a word for each run folder, got \"$name\""
        }
        set folder [file join [dict get $options -root] $name]
        file delete -force $folder
        file mkdir $folder
        init $folder $kit
        fujis::write_text [file join $folder deck.sp] $deck\n
        lappend pending [list $name $folder $corner $expect]
    }

    # Keep at most -jobs ngspice processes running, each with one thread
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
    set ::env(OMP_NUM_THREADS) 1
    set results {}
    set running {}
    try {
        while {[llength $pending] || [llength $running]} {
            while {[llength $running] < $jobs && [llength $pending]} {
                set pending [lassign $pending next]
                set folder [lindex $next 1]
                set channel [open "|[list sh -c "cd [list $folder] && exec ngspice -b deck.sp 2>&1"]" r]
                fconfigure $channel -encoding utf-8
                lappend running [list $channel $next [clock milliseconds]]
            }
            set running [lassign $running first]
            lassign $first channel next start
            lassign $next name folder corner expect
            set output [read $channel]
            set failed [catch {close $channel}]
            set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
            dict set results $name [finish $folder $corner $expect $output $failed $seconds]
        }
    } finally {
        # Wait for the others before an error leaves
        foreach entry $running {
            catch {close [lindex $entry 0]}
        }
        if {$saved eq ""} {
            unset -nocomplain ::env(OMP_NUM_THREADS)
        } else {
            set ::env(OMP_NUM_THREADS) $saved
        }
    }
    return $results
}
