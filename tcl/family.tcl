# Family of specifications for the sizer

namespace eval fujis::family {
    variable cases tests/cases/fujis/family
    variable root build/family

    # Rows judged on the benches: figure, sense, and the specification's key or a fixed limit
    variable rows {
        gain   {bench ac     figure gain_db       sense min limit gain}
        ugf    {bench ac     figure ugf_mhz       sense min limit gbw}
        pm     {bench ac     figure pm_min_deg    sense min limit pm}
        gm     {bench ac     figure gm_db         sense min limit 6.0}
        idd    {bench dc     figure idd_ua        sense max limit itotal}
        offset {bench offset figure vos_mv        sense max limit offset}
        cc     {bench cc     figure cc_pf         sense max limit cc_max}
        sigma  {bench sigma  figure sigma_vos_mv  sense max limit sigma_vos}
    }

    # Scale of each specification key in the bench's unit
    variable scale {gain 1 gbw 1e-6 pm 1 itotal 1e6 offset 1e3 cc_max 1e12 sigma_vos 1e3}

    # Marks of the table's block in the user guide
    variable begin "<!-- family table: written by make family from its run; do not edit -->"
    variable end "<!-- end of family table -->"
}

# Read one case: its options, what it expects, and the hand bound of a refusal
proc fujis::family::read_case {path} {
    if {![file readable $path]} {
        error "no family case $path"
    }
    set result [dict create name [file rootname [file tail $path]] about ""]
    set number 0
    foreach line [split [fujis::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[dict get $result about] eq ""} {
                dict set result about [string trim [string range $line 1 end]]
            }
            continue
        }
        set key [lindex [split $line] 0]
        set value [string trim [string range $line [string length $key] end]]
        switch -- $key {
            options {dict set result options $value}
            expect {
                if {$value ni {sizing refusal}} {
                    error "garbled family case $path, line $number: expect is \"$value\", not sizing or refusal"
                }
                dict set result expect $value
            }
            bound {dict set result bound $value}
            default {error "garbled family case $path, line $number: \"$line\""}
        }
    }
    foreach key {options expect} {
        if {![dict exists $result $key]} {
            error "garbled family case $path: no $key line"
        }
    }
    if {[dict get $result expect] eq "refusal" && ![dict exists $result bound]} {
        error "garbled family case $path: a refusal names no hand bound"
    }
    # The options must make a specification
    dict set result spec [fujis::size::specification {*}[dict get $result options]]
    return $result
}

# Decks of the project's benches around one sizing at one corner and level, each with its bench's name
proc fujis::family::decks {kit block netlist corner vcm cload} {
    set header [fujis::evaluate::header $kit $corner]
    set runs {}
    set benches {ac dc offset cc}
    if {[dict get $corner name] eq "tt"} {
        lappend benches sigma
    }
    foreach bench $benches {
        set path designs/$block/benches/$bench.sp
        if {![file readable $path]} {
            error "$block has no bench $path"
        }
        set lines {}
        foreach line [lrange [split [fujis::read_text $path] \n] 1 end] {
            # Read an included bench part from its own path
            if {[regexp {^\.include\s+(\S+)$} $line -> included]} {
                set line ".include [file normalize $included]"
            }
            lappend lines $line
        }
        set top $header
        if {$bench eq "sigma"} {
            set top [concat [lreplace $header 1 1 ".param MC_MM_SWITCH=1"] [list ".option seed=1"]]
        }
        set deck [concat [list "* $block $bench bench for the family"] [lrange $top 1 end] \
            [list ".param vdd=[dict get $corner vdd] vcm=$vcm cload=$cload" $netlist] $lines]
        set expect [dict get {ac {gain_db ugf_mhz crossings} dc idd_ua offset vos_mv cc cc_pf sigma sigma_vos_mv} $bench]
        lappend runs $bench [list [string map {. p} "${bench}_[dict get $corner name]_$vcm"] [join $deck \n] [dict get $corner name] $expect]
    }
    return $runs
}

# Run the benches of one sizing at the specification's corners and levels
proc fujis::family::measure {spec sizing args} {
    set options [fujis::options $args [list -jobs 7 -root $fujis::family::root/runs] fujis::family::measure]
    set kit [fujis::kit [dict get $spec kit]]
    set block [fujis::size::block [dict get $spec comp]]
    set topology [netlist::topology $block]
    set netlist [netlist::write $topology $sizing "fujis::family"]
    set runs {}
    set places {}
    foreach corner $fujis::size::corners {
        foreach vcm [dict get $spec vcm] {
            foreach {bench run} [decks $kit $block $netlist $corner $vcm [dict get $spec cl]] {
                lappend runs $run
                lappend places [lindex $run 0] "[dict get $corner name] vcm=$vcm" $bench
            }
        }
    }
    set results [fujis::spice::batch $runs -jobs [dict get $options -jobs] -kit [dict get $kit name] -root [dict get $options -root]]
    set cases {}
    foreach {name where bench} $places {
        dict set cases $where $bench [dict get $results $name values]
    }
    return $cases
}

# Judge the benches' figures against the specification: the worst of each row and its case
proc fujis::family::judge {spec cases} {
    variable rows
    variable scale
    set result {}
    dict for {row entry} $rows {
        dict with entry {}
        set key $limit
        set bound [expr {[string is double -strict $key] ? $key : [dict get $spec $key] * [dict get $scale $key]}]
        set worst ""
        dict for {where benches} $cases {
            if {![dict exists $benches $bench]} {
                continue
            }
            set values [dict get $benches $bench]
            if {![dict exists $values $figure]} {
                # A follower whose phase never reaches -180 degrees has no gain margin to print
                if {$row eq "gm" && [dict exists $values gain_db]} {
                    set value inf
                } else {
                    error "the $bench bench printed no $figure at $where"
                }
            } else {
                set value [dict get $values $figure]
                if {![fujis::finite $value]} {
                    error "the $bench bench's $figure at $where is \"$value\", which is not a number"
                }
                if {$row eq "offset"} {
                    set value [expr {abs($value)}]
                }
            }
            set key_value [expr {$value eq "inf" ? ($sense eq "min" ? 1e300 : -1e300) : $value}]
            if {$worst eq "" || ($sense eq "min" ? $key_value < [lindex $worst 2] : $key_value > [lindex $worst 2])} {
                set worst [list $where $value $key_value]
            }
        }
        if {$worst eq ""} {
            error "no case holds the $bench bench's $figure"
        }
        lassign $worst where value key_value
        set met [expr {$sense eq "min" ? $key_value >= $bound : $key_value <= $bound}]
        dict set result $row [dict create value $value where $where limit $bound sense $sense met $met]
    }
    return $result
}

# Size one case and judge it
proc fujis::family::run {case args} {
    set options [fujis::options $args [list -jobs 7] fujis::family::run]
    set name [dict get $case name]
    set start [clock milliseconds]
    set outcome [dict create name $name]
    if {[catch {fujis::size opamp {*}[dict get $case options] -jobs [dict get $options -jobs]} sized]} {
        dict set outcome seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        dict set outcome refusal [lindex [split $sized \n] 0]
        set by_bound [string match "*out of reach by its bounds*" $sized]
        dict set outcome kind [expr {$by_bound ? "bound" : "search"}]
        dict set outcome ok [expr {[dict get $case expect] eq "refusal" && $by_bound}]
        return $outcome
    }
    dict set outcome size_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set sizing [dict get $sized sizing]
    fujis::size::write $fujis::family::root/$name/sizing.tcl $sizing "fujis::size opamp [dict get $case options]"
    set judged [judge [dict get $case spec] [measure [dict get $case spec] $sizing -jobs [dict get $options -jobs] \
        -root $fujis::family::root/$name/runs]]
    dict set outcome seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict set outcome judged $judged
    set met 1
    dict for {row entry} $judged {
        set met [expr {$met && [dict get $entry met]}]
    }
    dict set outcome kind sizing
    dict set outcome ok [expr {[dict get $case expect] eq "sizing" && $met}]
    return $outcome
}

# Table of the outcomes, in Markdown
proc fujis::family::table {cases outcomes} {
    variable rows
    set lines [list "| Case | Specification | Result | [join [dict keys $rows] { | }] | Time |" \
        "|---|---|---|[string repeat {---|} [dict size $rows]]---|"]
    foreach case $cases {
        set name [dict get $case name]
        if {![dict exists $outcomes $name]} {
            error "the family run holds no outcome of $name"
        }
        set outcome [dict get $outcomes $name]
        foreach key {kind ok seconds} {
            if {![dict exists $outcome $key]} {
                error "the outcome of $name holds no $key"
            }
        }
        set cells [list $name "`[dict get $case options]`"]
        if {[dict get $outcome kind] eq "sizing"} {
            lappend cells [expr {[dict get $outcome ok] ? "sized, meets every limit" : "sized, misses a limit (listed miss)"}]
            dict for {row entry} [dict get $outcome judged] {
                set value [dict get $entry value]
                set text [expr {$value eq "inf" ? "none" : [format %.4g $value]}]
                lappend cells "$text[expr {[dict get $entry met] ? "" : " (misses [format %.4g [dict get $entry limit]])"}]"
            }
        } else {
            set reason [string map {| /} [dict get $outcome refusal]]
            set state [expr {[dict get $outcome ok] ? "refused by its bounds" : "refused by the [dict get $outcome kind] (listed miss)"}]
            lappend cells "$state: $reason"
            foreach row [dict keys $rows] {
                lappend cells ""
            }
        }
        lappend cells [format "%.0f s" [dict get $outcome seconds]]
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Write the table into its block of the user guide
proc fujis::family::place {path text} {
    variable begin
    variable end
    set guide [fujis::read_text $path]
    set first [string first $begin $guide]
    set last [string first $end $guide]
    if {$first < 0 || $last < $first} {
        error "$path holds no family table block"
    }
    set guide "[string range $guide 0 [expr {$first + [string length $begin] - 1}]]\n$text\n[string range $guide $last end]"
    fujis::write_text $path $guide
}

# Size and judge every case
proc fujis::family {args} {
    set options [fujis::options $args [list -jobs 7 -cases $family::cases -guide doc/fujis.md -only ""] fujis::family]
    set cases {}
    foreach path [lsort [glob -nocomplain -directory [dict get $options -cases] *.spec]] {
        lappend cases [family::read_case $path]
    }
    if {[llength $cases] < 8} {
        error "the family holds [llength $cases] cases, fewer than 8"
    }
    set outcomes {}
    set file [file join $family::root outcomes.tcl]
    if {[dict get $options -only] ne "" && [file readable $file]} {
        set outcomes [fujis::read_text $file]
    }
    foreach case $cases {
        if {[dict get $options -only] ne "" && [dict get $case name] ni [dict get $options -only]} {
            continue
        }
        puts "family: [dict get $case name]: fujis::size opamp [dict get $case options]"
        set outcome [family::run $case -jobs [dict get $options -jobs]]
        dict set outcomes [dict get $case name] $outcome
        file mkdir $family::root
        fujis::write_text $file $outcomes
        puts [format "family: %s ends %s in %.0f s" [dict get $case name] \
            [expr {[dict get $outcome ok] ? "as expected" : "as a listed miss"}] [dict get $outcome seconds]]
    }
    set text [family::table $cases $outcomes]
    fujis::write_text [file join $family::root table.md] $text\n
    family::place [dict get $options -guide] $text
    set misses [lmap case $cases {expr {[dict get $outcomes [dict get $case name] ok] ? [continue] : [dict get $case name]}}]
    puts "family: [llength $cases] cases, [expr {[llength $cases] - [llength $misses]}] as expected, misses: [expr {[llength $misses] ? [join $misses {, }] : "none"}]"
    return $outcomes
}
