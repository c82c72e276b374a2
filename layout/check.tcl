# Guard ring, dummy and centroid check

# Run as magic -dnull -noconsole -rcfile MAGICRC layout/check.tcl, with CHECK_GDS, CHECK_CELL
# and CHECK_DIR in the environment when the defaults do not apply.
set gds [expr {[info exists env(CHECK_GDS)] ? $env(CHECK_GDS) : "build/gds/opamp_ifc.gds"}]
set cell [expr {[info exists env(CHECK_CELL)] ? $env(CHECK_CELL) : "opamp_ifc"}]
set folder [expr {[info exists env(CHECK_DIR)] ? $env(CHECK_DIR) : "build/check"}]
set failures {}

# Internal units of 5 nm
set unit 0.005

# Report and leave with the verdict
proc finish {} {
    global failures
    if {[llength $failures]} {
        foreach failure $failures {
            puts "check: FAIL $failure"
        }
        puts "LAYOUT CHECK FAIL: [llength $failures] [expr {[llength $failures] == 1 ? "fault" : "faults"}]"
        exit 1
    }
    puts "LAYOUT CHECK PASS"
    exit 0
}

# Record a failure
proc fail {message} {
    global failures
    lappend failures $message
}

# Format internal units as microns
proc um {value} {
    return [format %.3f [expr {$value * $::unit}]]
}

# Whether a layer covers a whole box
proc covered {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [lindex [what -list] 0]
    if {![llength $found]} {
        return 0
    }
    return [expr {[select bbox] eq [list $x1 $y1 $x2 $y2]}]
}

# Whether a layer touches a box
proc touched {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    return [expr {[llength [lindex [what -list] 0]] > 0}]
}

# Split the transistors gated by inp or inn into the pair, on the tail that most of them share, and strays
proc pair_of {devices} {
    set gated [lmap device $devices {expr {[dict get $device gate] in {inp inn} ? $device : [continue]}}]
    if {![llength $gated]} {
        return [dict create tail "" pair {} faults [list "no transistor has its gate on inp or inn"]]
    }

    # Count the gated transistors on each node, and the inputs that gate them
    set counts {}
    set inputs {}
    foreach device $gated {
        foreach node [lsort -unique [dict get $device terminals]] {
            dict incr counts $node
            dict set inputs $node [dict get $device gate] 1
        }
    }

    # Take the node that most of them share with both inputs on it.
    # Pair drains shorted together tie with the tail, and fail as undecided.
    set tail ""
    set most 0
    set tied {}
    dict for {node count} $counts {
        if {[dict size [dict get $inputs $node]] < 2} {
            continue
        }
        if {$count > $most} {
            set tail $node
            set most $count
            set tied {}
        } elseif {$count == $most} {
            lappend tied $node
        }
    }
    if {$tail eq ""} {
        return [dict create tail "" pair {} faults [list "no node is shared by transistors gated by inp and by inn"]]
    }
    if {[llength $tied]} {
        return [dict create tail "" pair {} faults [list [format "the pair's tail is undecided: %s each hold %d transistors gated by inp or inn" \
            [join [lsort [linsert $tied 0 $tail]] " and "] $most]]]
    }

    # Name every gated transistor off the tail, and any with both terminals on it
    set pair {}
    set faults {}
    foreach device $gated {
        set terminals [dict get $device terminals]
        set where "([um [dict get $device x]], [um [dict get $device y]]) um"
        if {$tail ni $terminals} {
            set body [lsearch -all -inline -exact $terminals [dict get $device body]]
            set on [expr {[llength $body] == 1 ? "its source on [lindex $body 0]" : "its terminals on [join $terminals { and }]"}]
            lappend faults "a transistor gated by [dict get $device gate] at $where is not on the pair's tail $tail, with $on"
            continue
        }
        if {[lsort -unique $terminals] eq [list $tail]} {
            lappend faults "a transistor gated by [dict get $device gate] at $where has both terminals on the pair's tail $tail"
        }
        lappend pair $device
    }
    return [dict create tail $tail pair $pair faults $faults]
}

# Run every step, so that an error stops the check as a failure
proc check {gds cell folder} {
    global unit
    # Read the GDS and find the cell
    if {![file readable $gds]} {
        fail "there is no GDS at $gds"
        finish
    }
    set gds [file normalize $gds]
    file mkdir $folder
    cd $folder
    snap internal
    gds read $gds
    if {$cell ni [cellname list allcells]} {
        fail "the GDS $gds holds no cell $cell"
        finish
    }
    load $cell
    flatten ${cell}_check
    load ${cell}_check
    select top cell
    puts "check: $cell from $gds, bounding box [lmap value [select bbox] {um $value}] um"

    # Extract the flat cell and read its transistors
    extract no all
    extract all
    set channel [open ${cell}_check.ext]
    fconfigure $channel -encoding utf-8
    set devices {}
    foreach line [split [read $channel] \n] {
        if {![string match "device msubckt *" $line]} {
            continue
        }
        if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) "([^"]*)" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} \
                $line -> model x y length width body gate first second]} {
            fail "the extraction has a transistor line that can't be read: $line"
            continue
        }
        lappend devices [dict create model $model x $x y $y l $length w $width body $body gate $gate terminals [list $first $second]]
    }
    close $channel
    puts "check: [llength $devices] transistors extracted"

    # Find the pair and its tail, and d1 as the drain under inn
    set found [pair_of $devices]
    foreach fault [dict get $found faults] {
        fail $fault
    }
    set tail [dict get $found tail]
    if {$tail eq ""} {
        finish
    }
    set pair [dict get $found pair]
    set d1 ""
    foreach device $pair {
        set drain [lsearch -inline -not -exact [dict get $device terminals] $tail]
        if {[dict get $device gate] eq "inn" && $drain ne ""} {
            set d1 $drain
        }
    }
    set mirror [lmap device $devices {expr {[dict get $device gate] eq $d1 ? $device : [continue]}}]
    if {![llength $mirror]} {
        fail "no transistor has its gate on the drain node of the inn side ($d1)"
        finish
    }

    # Group the rows that hold pair or mirror transistors
    set rows {}
    foreach {kind actives} [list pair $pair mirror $mirror] {
        foreach device $actives {
            dict set rows [dict get $device y] $kind
        }
    }
    set inner {}
    dict for {y kind} $rows {
        set row [lmap device $devices {expr {[dict get $device y] == $y ? $device : [continue]}}]
        set row [lsort -command {apply {{a b} {expr {[dict get $a x] - [dict get $b x]}}}} $row]
        set actives [lmap device $row {expr {[dict get $device gate] in {inp inn} || [dict get $device gate] eq $d1 ? $device : [continue]}}]
        set expected [expr {$kind eq "pair" ? $tail : "vss"}]
        set reference [lindex $actives 0]
        puts "check: $kind row at y [um $y] um, x [um [dict get [lindex $row 0] x]] to [um [dict get [lindex $row end] x]] um,\
            [llength $row] transistors, [llength $actives] active"

        # Each end must be a dummy of the row's cell with every terminal on its tie net
        foreach side {left right} device [list [lindex $row 0] [lindex $row end]] {
            set nodes [concat [list [dict get $device gate]] [dict get $device terminals]]
            set same [expr {[dict get $device model] eq [dict get $reference model] && [dict get $device l] == [dict get $reference l] \
                && [dict get $device w] == [dict get $reference w]}]
            if {[lsort -unique $nodes] ne [list $expected] || !$same} {
                fail [format "%s row at y %s um: the %s end at x %s um is %s %s/%s on %s, not a dummy of the row's cell tied to %s" \
                    $kind [um $y] $side [um [dict get $device x]] [dict get $device model] [um [dict get $device w]] \
                    [um [dict get $device l]] [join $nodes {, }] $expected]
            }
        }

        # Bounding box of the matched transistors
        foreach device $row {
            set box [list [dict get $device x] [dict get $device y] \
                [expr {[dict get $device x] + [dict get $device l]}] [expr {[dict get $device y] + [dict get $device w]}]]
            if {$inner eq ""} {
                set inner $box
            } else {
                set inner [list [expr {min([lindex $inner 0], [lindex $box 0])}] [expr {min([lindex $inner 1], [lindex $box 1])}] \
                    [expr {max([lindex $inner 2], [lindex $box 2])}] [expr {max([lindex $inner 3], [lindex $box 3])}]]
            }
        }
    }

    # Common centroid of the pair, weighted by gate area
    set centroids {}
    foreach side {inp inn} {
        set area 0.0
        set sx 0.0
        set sy 0.0
        foreach device $pair {
            if {[dict get $device gate] ne $side} {
                continue
            }
            set weight [expr {double([dict get $device l]) * [dict get $device w]}]
            set area [expr {$area + $weight}]
            set sx [expr {$sx + $weight * ([dict get $device x] + [dict get $device l] / 2.0)}]
            set sy [expr {$sy + $weight * ([dict get $device y] + [dict get $device w] / 2.0)}]
        }
        dict set centroids $side [list [expr {$sx / $area}] [expr {$sy / $area}]]
    }
    lassign [dict get $centroids inp] px py
    lassign [dict get $centroids inn] nx ny
    puts "check: pair centroids inp ([um $px], [um $py]) um, inn ([um $nx], [um $ny]) um"
    if {abs($px - $nx) > 0.1 / $unit || abs($py - $ny) > 0.1 / $unit} {
        fail "the pair is not common-centroid: inp at ([um $px], [um $py]) um, inn at ([um $nx], [um $ny]) um"
    }

    # Find each side of the ring: the first P+ strip outside the matched rows that runs along them
    lassign $inner left bottom right top
    puts "check: matched rows span ([um $left], [um $bottom]) to ([um $right], [um $top]) um"
    set reach [expr {int(12 / $unit)}]
    set step 10
    set sides {}
    foreach {side axis direction} {left x -1 right x 1 bottom y -1 top y 1} {
        set start [expr {$axis eq "x" ? ($direction < 0 ? $left : $right) : ($direction < 0 ? $bottom : $top)}]
        set low [expr {$axis eq "x" ? $bottom : $left}]
        set high [expr {$axis eq "x" ? $top : $right}]
        set found ""
        for {set offset $step} {$offset <= $reach && $found eq ""} {incr offset $step} {
            set at [expr {$start + $direction * $offset}]
            # Most of five points along the side will do, so that a gap is found by the walk below
            set hits 0
            foreach fraction {0.1 0.3 0.5 0.7 0.9} {
                set along [expr {int($low + $fraction * ($high - $low))}]
                set probe [expr {$axis eq "x" ? [list $at $along [expr {$at + 1}] [expr {$along + 1}]] : [list $along $at [expr {$along + 1}] [expr {$at + 1}]]}]
                incr hits [touched psd {*}$probe]
            }
            if {$hits >= 3} {
                set found $at
            }
        }
        if {$found eq ""} {
            fail "the ring has no $side side within 12 um of the matched rows"
        } else {
            dict set sides $side $found
        }
    }
    if {[dict size $sides] < 4} {
        finish
    }
    set x1 [dict get $sides left]
    set x2 [dict get $sides right]
    set y1 [dict get $sides bottom]
    set y2 [dict get $sides top]
    puts "check: ring through ([um $x1], [um $y1]) to ([um $x2], [um $y2]) um"

    # Walk each side from corner to corner, and look for a contact on it
    foreach {side fixed from to axis} [list left $x1 $y1 $y2 x right $x2 $y1 $y2 x bottom $y1 $x1 $x2 y top $y2 $x1 $x2 y] {
        set gap ""
        for {set at $from} {$at < $to && $gap eq ""} {incr at 20} {
            set next [expr {min($at + 20, $to)}]
            set probe [expr {$axis eq "x" ? [list $fixed $at [expr {$fixed + 1}] $next] : [list $at $fixed $next [expr {$fixed + 1}]]}]
            if {![covered psd {*}$probe]} {
                set gap $at
            }
        }
        if {$gap ne ""} {
            set where [expr {$axis eq "x" ? "([um $fixed], [um $gap])" : "([um $gap], [um $fixed])"}]
            fail "the ring is open on its $side side at $where um"
        }
        set band [expr {$axis eq "x" ? [list [expr {$fixed - 40}] $from [expr {$fixed + 40}] $to] : [list $from [expr {$fixed - 40}] $to [expr {$fixed + 40}]]}]
        if {![touched psc {*}$band]} {
            fail "the ring has no contact on its $side side"
        }
    }
}

if {[catch {check $gds $cell $folder} message]} {
    fail "the check stopped: $message"
}
finish
