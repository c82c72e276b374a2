# Fujis make targets

lappend auto_path [file dirname [file normalize [info script]]]
package require fujis

# Build the project's table set
proc build_tables {} {
    set bare [fujis::spice::bare_load]
    puts "tables: one bare model load took [format %.1f $bare] s"
    set result [fujis::tables]
    set seconds [dict get $result seconds]
    set runs [dict size [dict get $result corners]]
    puts "tables: project set in [format %.1f $seconds] s with $runs ngspice runs, [format %.1f [expr {$seconds / $bare}]] times one bare model load"
}

# Run the command named in a committed sizing again and compare its output
proc check_sizing {block} {
    set path designs/$block/sizing.tcl
    lassign [fujis::size::written_by $path] kind command
    set committed [fujis::read_text $path]
    # Same options, written under build/ instead of designs/
    set options {}
    foreach {option value} $command {
        if {$option ne "-name"} {
            lappend options $option $value
        }
    }
    set result [fujis::size $kind {*}$options]
    set fresh build/size/$block/sizing.tcl
    fujis::size::write $fresh [dict get $result sizing] "fujis::size $kind $command" \
        [expr {$kind eq "ptat" ? [fujis::ptat::data_line] : ""}]
    set written [fujis::read_text $fresh]
    if {$written ne $committed} {
        error "$path is not what its command writes now (see $fresh)"
    }
    puts "size: $path is what its command writes"
}

# Emit a block's views under build/ and compare them with the committed ones
proc check_emitted {block args} {
    set fresh build/emit/$block
    file delete -force $fresh
    set written [fujis::emit -xschem $block {*}$args -to $fresh]
    foreach path $written {
        set committed designs/$block/[string range $path [string length $fresh/] end]
        foreach file [list $path $committed] {
            if {![file readable $file]} {
                error "$file is missing: run fujis::emit -xschem $block $args"
            }
        }
        if {[fujis::read_text $path] ne [fujis::read_text $committed]} {
            error "$committed is not what fujis::emit writes now (see $path)"
        }
    }
    puts "emit: the committed views of $block are what fujis::emit writes"
}

set target [lindex $argv 0]
if {$target ni {tables mismatch size family verify emit cace vamodel datasheet} || ($target in {tables mismatch} && [llength $argv] != 1) \
        || ($target eq "size" && [llength $argv] != 2) || ($target in {verify emit cace vamodel datasheet} && [llength $argv] < 2)} {
    puts stderr "usage: tclsh tcl/make.tcl tables|mismatch, tclsh tcl/make.tcl size BLOCK, tclsh tcl/make.tcl family ?OPTIONS?, or tclsh tcl/make.tcl verify|emit|cace|vamodel|datasheet BLOCK ?OPTIONS?"
    exit 2
}
if {[catch {
    switch -- $target {
        tables {build_tables}
        mismatch {fujis::mismatch}
        size {check_sizing [lindex $argv 1]}
        family {fujis::family {*}[lrange $argv 1 end]}
        verify {fujis::verify {*}[lrange $argv 1 end]}
        emit {check_emitted {*}[lrange $argv 1 end]}
        cace {fujis::cace {*}[lrange $argv 1 end]}
        vamodel {fujis::vamodel {*}[lrange $argv 1 end]}
        datasheet {fujis::datasheet {*}[lrange $argv 1 end]}
    }
} message]} {
    puts stderr "fujis: $message"
    exit 1
}
