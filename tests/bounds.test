# Sizer bounds before the search, and the search's moves

lappend auto_path tcl
package require fujis

# A specification with pm 45 degrees, so that fun tan(pm) = fun
proc spec {args} {
    return [fujis::size::specification -gbw 10Meg -pm 45 -cl 5p -cc_max 1p {*}$args]
}

# Bound data of three corners: gm/ID of 20 for the pair and 25 for the stage, fT 10 GHz,
# the pair's cdg 1 fF/um at 8 um, Cc up to 0.9 pF, unit currents 3, 2 and 4 uA, and 20 uA of
# the reference at ff_hot
proc data {args} {
    set entry {gmid_pair 20 gmid_stage 25 ft_stage 1e10 cdg_pair 1e-15 cc_max 0.9e-12 unit_a 3e-6 supply_a 15e-6}
    set corners [dict create tt $entry ss_cold [dict replace $entry unit_a 2e-6] \
        ff_hot [dict replace $entry unit_a 4e-6 supply_a 20e-6]]
    foreach {path value} $args {
        dict set corners {*}$path $value
    }
    return [dict create cc_side 20 avt 5e-3 longest 8 corners $corners]
}

proc idd {result} {
    foreach row [dict get $result rows] {
        if {[dict get $row bound] eq "idd"} {
            return [list [dict get $row corner] [format %.4g [expr {1e6 * [dict get $row value]}]]]
        }
    }
    error "no idd row"
}

# Miller: Cc at least fun CL/fT = 5 fF; side 2 pi 10 MHz 5 fF/20 = 15.71 nA; gm2 = 2 pi 10 MHz 5 pF
# = 314.2 uS at gm/ID 25, 12.566 uA; 12.598 uA at each corner, moved by 4/2 from ss_cold, so
# 20 + 2 x 12.598 = 45.20 uA at ff_hot
tcltest::test bounds-miller-hand {the Miller bound is the hand figure at its worst corner} -body {
    idd [fujis::size::bounds [spec -comp miller_rz -itotal 1m] [data]]
} -result {ss_cold 45.2}

tcltest::test bounds-idd-inside {a budget just over the bound passes} -body {
    dict get [fujis::size::refuse [spec -comp miller_rz -itotal 45.25u] [data]] refusal
} -result {}

tcltest::test bounds-idd-past {a budget just under the bound is refused, with the bound and how it was found} -body {
    fujis::size::refuse [spec -comp miller_rz -itotal 45.15u] [data]
} -returnCodes error -match glob \
    -result {fujis::size: the specification is out of reach by its bounds: idd needs at least 4.52e-05 A at ss_cold against its limit 4.515e-05 A; at ss_cold the tail needs*spread of 2.000 to ff_hot*}

# The worst corner is the one of least unit current, in either order
tcltest::test bounds-spread-tt {with tt's unit current the least, tt sets the bound} -body {
    idd [fujis::size::bounds [spec -comp miller_rz -itotal 1m] [data {tt unit_a} 1e-6]]
    # 20 + 4 x 12.598 = 70.39 uA
} -result {tt 70.39}

tcltest::test bounds-spread-order {the corners in another order give the same worst} -body {
    set data [data]
    set corners [dict get $data corners]
    dict set data corners [dict create ff_hot [dict get $corners ff_hot] ss_cold [dict get $corners ss_cold] tt [dict get $corners tt]]
    idd [fujis::size::bounds [spec -comp miller_rz -itotal 1m] $data]
} -result {ss_cold 45.2}

tcltest::test bounds-stage-gmid {the stage's gm/ID at one corner moves the bound} -body {
    # ff_hot at gm/ID 10 needs 31.42 uA of stage and 31.45 uA in all, 51.45 uA with the reference
    idd [fujis::size::bounds [spec -comp miller_rz -itotal 1m] [data {ff_hot gmid_stage} 10]]
} -result {ff_hot 51.45}

# Indirect: I(Cc) = a Cc + b/(Cc - c0) with c0 = 5 fF, a = 4 pi max(fun/20, fun tan(pm)/25) = 6.283e6 A/F
# and b = 2 pi fun CL Cf/25, Cf = 1 fF/um x 2 (5 mV um / 2 mV)^2 / 8 um = 1.5625 fF, b = 1.963e-20 A F;
# the least is a c0 + 2 sqrt(a b) = 0.0314 + 0.7024 = 0.7338 uA at Cc = c0 + sqrt(b/a) = 60.9 fF,
# so 20 + 2 x 0.7338 = 21.468 uA at ff_hot
tcltest::test bounds-indirect-hand {the indirect bound is the hand minimum over Cc} -body {
    set result [fujis::size::bounds [spec -itotal 1m] [data]]
    lassign [idd $result] corner value
    list $corner [expr {abs($value - 21.468) < 0.02}]
} -result {ss_cold 1}

# Cc: fun CL/fT = 10 MHz 5 pF/fT against the largest Cc at each corner
tcltest::test bounds-cc-inside {fT just over the edge passes the Cc bound} -body {
    # 5e-5/5.6e7 = 0.893 pF under 0.9 pF
    dict get [fujis::size::refuse [spec -itotal 1m] [data {ff_hot ft_stage} 5.6e7]] refusal
} -result {}

tcltest::test bounds-cc-past {fT just under the edge is refused by the Cc bound} -body {
    # 5e-5/5.5e7 = 0.909 pF over 0.9 pF
    fujis::size::refuse [spec -itotal 1m] [data {ff_hot ft_stage} 5.5e7]
} -returnCodes error -match glob \
    -result {fujis::size: the specification is out of reach by its bounds: cc needs at least 9.091e-13 F at ff_hot against its limit 9e-13 F;*}

tcltest::test bounds-cc-first {the Cc bound at the first corner that breaks it is named, in either order} -body {
    set one [dict get [fujis::size::bounds [spec -itotal 1m] [data {tt ft_stage} 5.5e7 {ff_hot ft_stage} 5.0e7]] refusal]
    set two [dict get [fujis::size::bounds [spec -itotal 1m] [data {tt ft_stage} 5.0e7 {ff_hot ft_stage} 5.5e7]] refusal]
    list [dict get $one bound] [dict get $one corner] [dict get $two bound] [dict get $two corner]
} -result {cc tt cc tt}

tcltest::test bounds-missing-corner {bound data without ff_hot fails} -body {
    set data [data]
    dict unset data corners ff_hot
    fujis::size::bounds [spec] $data
} -returnCodes error -result {fujis::size: the bounds hold no figures at ff_hot}

tcltest::test bounds-garbled-figure {bound data with a figure that is not a number fails} -body {
    fujis::size::bounds [spec] [data {tt gmid_pair} twenty]
} -returnCodes error -match glob -result {*can't use non-numeric string*}

# Reference tables
proc reference_file {name text} {
    set path [file join [tcltest::makeDirectory reference] $name]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    return $path
}

tcltest::test bounds-reference-read {a reference table is read} -body {
    fujis::size::reference_read [reference_file good.tsv "# t\nkit sky130A\ncorner tt\nunit pfet_01v8 8/2\nunit_a 3.07e-06\nsupply_a 1.4e-05\n"]
} -result {unit_a 3.07e-06 supply_a 1.4e-05}

tcltest::test bounds-reference-missing {a missing reference table fails} -body {
    fujis::size::reference_read [file join [tcltest::makeDirectory reference] none.tsv]
} -returnCodes error -match glob -result {no reference table *none.tsv}

tcltest::test bounds-reference-no-supply {a reference table without its supply current fails} -body {
    fujis::size::reference_read [reference_file short.tsv "unit_a 3.07e-06\n"]
} -returnCodes error -match glob -result {garbled reference table *short.tsv: no supply_a}

tcltest::test bounds-reference-garbled {a reference table with a word for a current fails} -body {
    fujis::size::reference_read [reference_file word.tsv "unit_a three\nsupply_a 1e-5\n"]
} -returnCodes error -match glob -result {garbled reference table *word.tsv, line 1: "unit_a three"}

tcltest::test bounds-reference-negative {a reference table with a negative current fails} -body {
    fujis::size::reference_read [reference_file negative.tsv "unit_a -3e-6\nsupply_a 1e-5\n"]
} -returnCodes error -match glob -result {garbled reference table *negative.tsv, line 1: "unit_a -3e-6"}

tcltest::test bounds-reference-stranger {a reference table with an unknown line fails} -body {
    fujis::size::reference_read [reference_file stranger.tsv "unit_a 3e-6\nsupply_a 1e-5\nspread 2\n"]
} -returnCodes error -match glob -result {garbled reference table *stranger.tsv, line 3: "spread 2"}

# Moves of the search
tcltest::test bounds-step-off-list {a width off a knob's list is taken into it before the step} -body {
    list [fujis::size::step_value {4 6 8} 7.5 1] [fujis::size::step_value {4 6 8} 7.5 -1] \
        [fujis::size::step_value {4 6 8} 9.5 1] [fujis::size::step_value {4 6 8} 9.5 -1] [fujis::size::step_value {4 6 8} 4 -1]
} -result {8 6 {} 8 {}}

tcltest::test bounds-step-off-count {a count off a knob's list steps to the list's next value or by an eighth of itself, the nearer} -body {
    list [fujis::size::step_value {4 6 8} 7 1] [fujis::size::step_value {4 6 8} 7 -1] \
        [fujis::size::step_value {2 4 6 8 10 12 14 16} 138 -1] [fujis::size::step_value {2 4 6 8 10 12 14 16} 138 1] \
        [fujis::size::step_value {4 6 8} 1 -1] [fujis::size::step_value {4 6 8} 36 -1] [fujis::size::step_value {4 6 8} 2 1] \
        [fujis::size::step_value {4 5 6 7 8 9 10 12 14 16 18 20 22 24} 19 1]
    # 7: one unit either way; 138: round(17.25) = 17 under the gap of 122 to 16, and 17 up with nothing
    # above; 1 - 1 leaves no unit; 36: round(4.5) = 5 under the gap of 28; 2: one unit under the gap of 2 to 4;
    # 19: the list's 20, one unit away
} -result {8 6 121 155 {} 31 3 20}

tcltest::test bounds-apply-together {a move of two knobs sets both, and one at its end gives nothing} -body {
    set knobs [fujis::size::knobs indirect_series {0.5 1 2 4 8}]
    set sizing [fujis::size::skeleton]
    set sizing [fujis::size::knob_set $sizing [dict get $knobs load_units] 36]
    set sizing [fujis::size::knob_set $sizing [dict get $knobs pair_l] 8]
    set moved [fujis::size::apply_move $sizing $knobs {{load_units -1} {stage_units 1}}]
    list [dict get $moved devices m7 units] [dict get $moved devices m6 units] \
        [fujis::size::apply_move $sizing $knobs {{pair_l 1}}] [fujis::size::apply_move $sizing $knobs {{nothing 1}}]
} -result {31 6 {} {}}

# Two rules short of their targets, with unequal costs in both orders
proc short {pm ugf} {
    set entry {limit 55 target 60 sense min figure pm_min_deg where {ff_hot vcm=0.4} limit_met 1 target_met 0}
    return [dict create pm [dict replace $entry value $pm] \
        ugf [dict create limit 10e6 target 12e6 sense min figure ugf_hz value $ugf where {tt vcm=0.4} limit_met 1 target_met 0]]
}

tcltest::test bounds-moves-pm-first {the rule furthest from its target gives the first moves} -body {
    lassign [fujis::size::candidates [spec] [short 50 11.9e6] [fujis::size::knobs indirect_series {0.5 1 2 4 8}]] directed
    lindex $directed 0
} -result {{load_units 1} {stage_units 1}}

tcltest::test bounds-moves-ugf-first {with the unity-gain frequency further off, its moves come first} -body {
    lassign [fujis::size::candidates [spec] [short 59.9 9e6] [fujis::size::knobs indirect_series {0.5 1 2 4 8}]] directed
    lindex $directed 0
} -result {{tail_units 1} {top_units 1}}

tcltest::test bounds-moves-single {every single step not among the directed moves follows} -body {
    lassign [fujis::size::candidates [spec] [short 50 11.9e6] [fujis::size::knobs indirect_series {0.5 1 2 4 8}]] directed every
    # 15 knobs give 30 single steps; pm and ugf already move cc_side both ways, pair_w, pair_units and top_units up
    list [llength $every] [expr {{{pair_w 1}} in $every}] [expr {{{pair_w -1}} in $every}]
} -result {25 0 1}

# The kit's own tables: the default specification passes, and hundreds of MHz with tens of uA is refused
tcltest::test bounds-kit-default {the default specification passes its bounds on the kit's tables} -body {
    set result [fujis::size opamp -bounds_only 1 -jobs 3]
    dict get $result bounds refusal
} -result {}

tcltest::test bounds-kit-far {300 MHz with 50 uA is refused by the supply bound} -body {
    fujis::size opamp -gbw 300Meg -itotal 50u -bounds_only 1 -jobs 3
} -returnCodes error -match glob -result {fujis::size: the specification is out of reach by its bounds: idd needs at least * A at ff_hot against its limit 5e-05 A;*}

tcltest::cleanupTests
