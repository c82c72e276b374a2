# Planted fault patches

source -encoding utf-8 tcl/netlist.tcl

set patchfile [file normalize tests/faults/mra_gate_inn.patch]

# Copy the designs and apply a patch to the copy
proc patched_copy {patch} {
    set copy [tcltest::makeDirectory tree[incr ::run]]
    file delete -force $copy/designs
    file copy designs $copy/designs
    exec patch -p1 --dry-run -d $copy -i $patch
    puts "patch applies to a copy in $copy"
    exec patch -p1 -d $copy -i $patch
    return $copy
}

# Read a file
proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

tcltest::test faults-mra-header {the mra patch says first that it is a deliberate test bug} -body {
    string match "Deliberate test bug:*" [lindex [split [slurp $patchfile] \n] 0]
} -result 1

tcltest::test faults-mra-netlist {the patched netlist has mra's gate on inn and nowhere else} -body {
    set copy [patched_copy $patchfile]
    set text [slurp $copy/designs/opamp_ifc/opamp_ifc.spice]
    list [regexp -all -line {^xmra_1 vbp inn ta ta } $text] [regexp -all -line {^xmra_\S+ \S+ na } $text] \
        [dict get [netlist::topology opamp_ifc $copy/designs] mosfets mra]
} -result {1 0 {vbp  inn  ta   ta}}

tcltest::test faults-mra-written {the patched netlist is the one the writer makes from the patched table} -body {
    set copy [patched_copy $patchfile]
    set written [netlist::write [netlist::topology opamp_ifc $copy/designs] \
        [netlist::read_sizing $copy/designs/opamp_ifc/sizing.tcl] designs/opamp_ifc/sizing.tcl]
    expr {$written eq [slurp $copy/designs/opamp_ifc/opamp_ifc.spice]}
} -result 1

tcltest::test faults-mra-listed {the configuration plants the mra patch against the ref_input row} -body {
    set text [slurp signoff/opamp_ifc.toml]
    set entries [lrange [split [string map {{[[fault]]} \x01} $text] \x01] 1 end]
    set found 0
    foreach entry $entries {
        set entry [lindex [split $entry {[}] 0]
        if {[regexp -line {^patch = "tests/faults/mra_gate_inn.patch"$} $entry]
                && [regexp -line {^fails = "spec:ref_input"$} $entry]} {
            incr found
        }
    }
    list $found [regexp -line {^figure = "bias.ref_shift_pct"$} $text]
} -result {1 1}
