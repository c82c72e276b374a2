# Damaged copy of a GDS for the layout check's tests

# EDIT_GDS, EDIT_OUT and EDIT_KIND come from the environment, with EDIT_X and EDIT_Y in microns
snap internal
gds read $env(EDIT_GDS)
load opamp_ifc
set x [expr {int(round($env(EDIT_X) / 0.005))}]
set y [expr {int(round($env(EDIT_Y) / 0.005))}]
switch -- $env(EDIT_KIND) {
    instance {
        # Delete the transistor cell at the point
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select clear
        select area
        set found [lindex [what -list] 2 0 0]
        if {$found eq ""} {
            puts stderr "no cell at ($env(EDIT_X), $env(EDIT_Y)) um"
            exit 1
        }
        select clear
        select cell $found
        delete
    }
    inp {
        # Label the gate at the point inp, which puts its transistor on the input by name
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select clear
        select area
        if {[lindex [what -list] 2 0 0] eq ""} {
            puts stderr "no cell at ($env(EDIT_X), $env(EDIT_Y)) um"
            exit 1
        }
        select clear
        label inp center poly
    }
    gap {
        # Cut every layer of the top cell for 0.6 um across the point
        box values [expr {$x - 120}] [expr {$y - 60}] [expr {$x + 120}] [expr {$y + 60}]
        erase
    }
    default {
        puts stderr "no edit named $env(EDIT_KIND)"
        exit 1
    }
}
gds write $env(EDIT_OUT)
quit -noprompt
