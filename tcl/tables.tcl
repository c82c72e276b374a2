# gm/ID tables

namespace eval fujis::table {
    variable root build/tables
    variable columns {vds vgs id_w gm_id gm_gds ft vdsat cgg_w cdg_w}
    variable keys {kit device corner temp w l}
    variable quantities {id gm gds cgg vdsat cdg}
    variable loaded
    array set loaded {}
}

# Name a corner's table folder
proc fujis::table::folder {dir corner temp} {
    return [file join $dir ${corner}_[string map {- m} [format %g $temp]]]
}

# Name one table file
proc fujis::table::path {dir corner temp device length} {
    return [file join [folder $dir $corner $temp] ${device}_l[format %g $length].tsv]
}

# Write the sweep deck of one corner
proc fujis::table::deck {kit corner temp devices lengths width vds vgs} {
    variable quantities
    lassign $vgs start stop step
    set lines [list \
        "* fujis tables at $corner, $temp C" \
        ".lib [dict get $kit library] $corner" \
        ".temp $temp" \
        "vgate g 0 0" \
        "vdrain d 0 [lindex $vds 0]" \
        "egate gp 0 g 0 -1" \
        "edrain dp 0 d 0 -1"]

    # Place one instance per device and length
    set probes {}
    set index 0
    foreach device $devices {
        foreach length $lengths {
            set instance x$index
            if {[fujis::device $device [dict get $kit name]] eq "n"} {
                lappend lines "$instance d g 0 0 sky130_fd_pr__$device w=$width l=$length"
            } else {
                lappend lines "$instance dp gp 0 0 sky130_fd_pr__$device w=$width l=$length"
            }
            foreach quantity $quantities {
                lappend probes "@m.$instance.msky130_fd_pr__$device\[$quantity\]"
            }
            incr index
        }
    }

    # Sweep VGS at each VDS
    lappend lines .control set\ wr_singlescale set\ wr_vecnames "save [join $probes]"
    set index 0
    foreach value $vds {
        lappend lines "alter vdrain dc = $value" "dc vgate $start $stop $step" "wrdata sweep_$index.txt [join $probes]"
        incr index
    }
    lappend lines "echo fujis_sweeps = $index" .endc .end
    return [join $lines \n]
}

# Read one sweep file of ngspice
proc fujis::table::sweep {file count points} {
    if {![file readable $file]} {
        error "ngspice wrote no sweep file $file"
    }
    set lines [split [string trim [fujis::read_text $file]] \n]
    if {[llength $lines] != $points + 1} {
        error "$file holds [expr {[llength $lines] - 1}] rows, expected $points"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $count + 1} {
            error "$file has a row of [llength $row] values, expected [expr {$count + 1}]"
        }
        foreach value $row {
            if {![fujis::finite $value]} {
                error "$file holds $value, which is not a finite number"
            }
        }
        lappend rows $row
    }
    return $rows
}

# Turn device quantities into a table row
proc fujis::table::row {vds vgs width id gm gds cgg vdsat cdg where} {
    foreach name {id gm gds cgg} {
        set $name [expr {abs([set $name])}]
        if {[set $name] <= 0} {
            error "$where at VGS $vgs V, VDS $vds V has no $name"
        }
    }
    set pi [expr {acos(-1)}]
    return [list $vds [format %.6g $vgs] [format %.6e [expr {$id / $width}]] \
        [format %.6g [expr {$gm / $id}]] [format %.6g [expr {$gm / $gds}]] \
        [format %.6e [expr {$gm / (2 * $pi * $cgg)}]] [format %.6g [expr {abs($vdsat)}]] \
        [format %.6e [expr {$cgg / $width}]] [format %.6e [expr {abs($cdg) / $width}]]]
}

# Write one table file
proc fujis::table::write {file header rows} {
    variable columns
    file mkdir [file dirname $file]
    set channel [open $file.part w]
    fconfigure $channel -encoding utf-8
    puts $channel "# gm/ID table written by fujis::tables"
    foreach {key value} $header {
        puts $channel "$key $value"
    }
    puts $channel "columns $columns"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    file rename -force $file.part $file
}

# Sweep the devices at every corner
proc fujis::tables {args} {
    set options [options $args [list \
        -devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} -L {0.5 1 2 4 8} -corners {tt ss ff} \
        -temp "" -vds {0.05 0.15 0.3 0.6 0.9 1.2} -vgs {0 1.8 0.01} -w 5 -kit "" \
        -dir $table::root] fujis::tables]
    set kit [kit [dict get $options -kit]]
    set devices [dict get $options -devices]
    if {[llength $devices] == 0} {
        error "fujis::tables: -devices is empty"
    }
    foreach device $devices {
        device $device [dict get $kit name]
    }
    set lengths [positive -L [dict get $options -L]]
    set width [lindex [positive -w [dict get $options -w]] 0]
    set vds [positive -vds [dict get $options -vds]]
    if {[llength [lsort -unique -real $vds]] != [llength $vds] || [lsort -real $vds] ne $vds} {
        error "-vds must rise without repeats, got \"$vds\""
    }
    set vgs [dict get $options -vgs]
    if {[llength $vgs] != 3 || ![finite [lindex $vgs 0]] || [lindex $vgs 0] < 0} {
        error "-vgs takes {start stop step} in volts, got \"$vgs\""
    }
    lassign $vgs start stop step
    positive -vgs [list $stop $step]
    if {$stop <= $start} {
        error "-vgs takes {start stop step} with stop above start, got \"$vgs\""
    }
    set points [expr {int(round(($stop - $start) / $step)) + 1}]
    set corners [dict get $options -corners]
    if {[llength $corners] == 0} {
        error "fujis::tables: -corners is empty"
    }
    set temps {}
    foreach corner $corners {
        lappend temps [temperature $corner [dict get $options -temp]]
    }

    # Run one ngspice process per corner
    set result [dict create]
    set total [clock milliseconds]
    foreach corner $corners temp $temps {
        puts "tables: $corner at $temp C, [llength $devices] devices, [llength $lengths] lengths, [llength $vds] VDS values of $points VGS points"
        set name tables_[file tail [table::folder . $corner $temp]]
        set run [spice::run [table::deck $kit $corner $temp $devices $lengths $width $vds $vgs] \
            -name $name -corner $corner -kit [dict get $kit name] -expect fujis_sweeps]
        set count [expr {[llength $devices] * [llength $lengths] * [llength $table::quantities]}]
        set sweeps {}
        foreach index [lsearch -all $vds *] {
            lappend sweeps [table::sweep [file join [dict get $run folder] sweep_$index.txt] $count $points]
        }

        # Write one table per device and length
        set files {}
        set column 1
        foreach device $devices {
            foreach length $lengths {
                set rows {}
                foreach value $vds sweep $sweeps {
                    foreach line $sweep {
                        lappend rows [table::row $value [lindex $line 0] $width \
                            {*}[lrange $line $column [expr {$column + 5}]] "$device, L $length um, $corner"]
                    }
                }
                set file [table::path [dict get $options -dir] $corner $temp $device $length]
                table::write $file [list kit [dict get $kit name] device $device corner $corner \
                    temp $temp w $width l $length] $rows
                lappend files $file
                incr column [llength $table::quantities]
            }
        }
        puts "tables: $corner done in [format %.1f [dict get $run seconds]] s, [llength $files] tables in [file dirname [lindex $files 0]]"
        dict set result corners $corner [dict create temp $temp seconds [dict get $run seconds] files $files]
    }
    dict set result seconds [expr {([clock milliseconds] - $total) / 1000.0}]
    return $result
}

# Read and check one table file
proc fujis::table::read {file} {
    variable columns
    variable keys
    variable loaded
    if {![file readable $file]} {
        error "no table $file"
    }
    set stamp [file mtime $file]
    if {[info exists loaded($file)] && [lindex $loaded($file) 0] == $stamp} {
        return [lindex $loaded($file) 1]
    }

    set lines [split [fujis::read_text $file] \n]
    set header [dict create]
    set groups [dict create]
    set number 0
    set body 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "garbled table $file, line $number"

        # Read the header
        if {!$body} {
            set key [lindex $line 0]
            if {$key eq "columns"} {
                if {[lrange $line 1 end] ne $columns} {
                    error "$where: columns are \"[lrange $line 1 end]\", expected \"$columns\""
                }
                foreach wanted $keys {
                    if {![dict exists $header $wanted]} {
                        error "$where: the header has no $wanted"
                    }
                }
                set body 1
            } elseif {$key in $keys && [llength $line] == 2} {
                dict set header $key [lindex $line 1]
            } else {
                error "$where: unexpected header line \"$line\""
            }
            continue
        }

        # Read one row
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $columns]} {
            error "$where: [llength $row] values, expected [llength $columns]"
        }
        foreach value $row {
            if {![fujis::finite $value]} {
                error "$where: \"$value\" is not a finite number"
            }
        }
        set vds [lindex $row 0]
        if {[dict exists $groups $vds]} {
            set previous [lindex [dict get $groups $vds] end 1]
            if {[lindex $row 1] <= $previous} {
                error "$where: VGS does not rise"
            }
        }
        dict lappend groups $vds $row
    }
    if {!$body || [dict size $groups] == 0} {
        error "garbled table $file: no rows"
    }

    # Demand one VGS grid at every VDS
    set grid {}
    dict for {vds rows} $groups {
        set vgs [lmap row $rows {lindex $row 1}]
        if {[llength $vgs] < 2} {
            error "garbled table $file: VDS $vds has fewer than two rows"
        }
        if {$grid eq ""} {
            set grid $vgs
        } elseif {$vgs ne $grid} {
            error "garbled table $file: VDS $vds has another VGS grid"
        }
    }
    foreach key {temp w l} {
        if {![fujis::finite [dict get $header $key]]} {
            error "garbled table $file: $key is \"[dict get $header $key]\""
        }
    }
    set table [dict create header $header vds [lsort -real [dict keys $groups]] groups $groups]
    set loaded($file) [list $stamp $table]
    return $table
}

# Interpolate every column at one key value
proc fujis::table::find {rows column target name unit} {
    variable columns
    set values [lmap row $rows {lindex $row $column}]

    # Keep the monotonic branch; gm/ID may hold a flat run at its peak in deep weak inversion
    if {$name eq "gm/ID"} {
        set first [lsearch -exact -real $values [tcl::mathfunc::max {*}$values]]
        set last $first
        while {$last + 1 < [llength $values] && [lindex $values $last+1] <= [lindex $values $last]} {
            incr last
        }
    } else {
        set last [expr {[llength $values] - 1}]
        set first $last
        while {$first > 0 && [lindex $values $first-1] < [lindex $values $first]} {
            incr first -1
        }
    }
    set rows [lrange $rows $first $last]
    set values [lrange $values $first $last]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$target < $low || $target > $high} {
        error "$name $target$unit is beyond the table's range [format %.4g $low]$unit to [format %.4g $high]$unit"
    }

    # Bracket and interpolate
    for {set index 0} {$index < [llength $values] - 1} {incr index} {
        set a [lindex $values $index]
        set b [lindex $values $index+1]
        if {($target - $a) * ($target - $b) <= 0} {
            set fraction [expr {$a == $b ? 0.0 : ($target - $a) / double($b - $a)}]
            set first [lindex $rows $index]
            set second [lindex $rows $index+1]
            return [lmap x $first y $second {expr {$x + $fraction * ($y - $x)}}]
        }
    }
    return [lindex $rows 0]
}

# Look one device up at a corner
proc fujis::lookup {device args} {
    set options [options $args [list -L "" -corner tt -temp "" -vds 0.9 -gmid "" -idw "" -vgs "" \
        -kit "" -dir $table::root] fujis::lookup]
    device $device [dict get $options -kit]
    set corner [dict get $options -corner]
    set temp [temperature $corner [dict get $options -temp]]
    set length [dict get $options -L]
    if {![finite $length] || $length <= 0} {
        error "fujis::lookup needs -L, a length in um, got \"$length\""
    }
    set given {}
    foreach key {-gmid -idw -vgs} {
        if {[dict get $options $key] ne ""} {
            lappend given $key
        }
    }
    if {[llength $given] != 1} {
        error "fujis::lookup takes exactly one of -gmid, -idw and -vgs"
    }
    set key [lindex $given 0]
    set target [dict get $options $key]
    if {![finite $target]} {
        error "$key must be a number, got \"$target\""
    }
    set vds [dict get $options -vds]
    if {![finite $vds]} {
        error "-vds must be a number, got \"$vds\""
    }

    # Find the table file
    set dir [dict get $options -dir]
    set file [table::path $dir $corner $temp $device $length]
    if {![file exists $file]} {
        set folder [table::folder $dir $corner $temp]
        if {![file isdirectory $folder]} {
            error "no tables for corner $corner at $temp C in $dir: run fujis::tables"
        }
        set have [lmap name [glob -nocomplain -tails -directory $folder ${device}_l*.tsv] {
            string range [file rootname $name] [string length ${device}_l] end
        }]
        if {[llength $have] == 0} {
            error "no table of $device at corner $corner, $temp C in $folder"
        }
        error "L $length um is outside the tables of $device at $corner, which hold L = [join [lsort -real $have] {, }] um"
    }
    set table [table::read $file]

    # Bracket VDS
    set levels [dict get $table vds]
    if {$vds < [lindex $levels 0] - 1e-9 || $vds > [lindex $levels end] + 1e-9} {
        error "VDS $vds V is beyond the table's range [lindex $levels 0] V to [lindex $levels end] V"
    }
    set column [dict get {-gmid 3 -idw 2 -vgs 1} $key]
    set name [dict get {-gmid gm/ID -idw ID/W -vgs VGS} $key]
    set unit [dict get {-gmid " 1/V" -idw " A/um" -vgs " V"} $key]
    set below [lindex $levels 0]
    set above [lindex $levels end]
    foreach level $levels {
        if {$level <= $vds + 1e-9} {
            set below $level
        }
        if {$level >= $vds - 1e-9 && $above >= $level} {
            set above $level
            break
        }
    }
    set first [table::find [dict get $table groups $below] $column $target $name $unit]
    set second [table::find [dict get $table groups $above] $column $target $name $unit]
    set fraction [expr {$above == $below ? 0.0 : ($vds - $below) / double($above - $below)}]
    set row [lmap x $first y $second {expr {$x + $fraction * ($y - $x)}}]

    # Return every quantity
    set header [dict get $table header]
    set result [dict create device $device corner $corner temp $temp l $length w [dict get $header w] vds $vds]
    foreach name [lrange $table::columns 1 end] value [lrange $row 1 end] {
        dict set result $name $value
    }
    return $result
}
