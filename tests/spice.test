# ngspice runner

lappend auto_path tcl
package require fujis

set root [tcltest::makeDirectory runs]
set library [dict get [fujis::kit] library]

tcltest::test run-values {a run returns the printed values} -body {
    set deck "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho half = \$&v(b)\n.endc\n.end"
    set run [fujis::spice::run $deck -name divider -root $root -corner none -expect half]
    format %.3f [dict get $run values half]
} -result 0.900

tcltest::test run-failed-model {a run with a length the kit has no model for fails, naming deck, corner and cause} -body {
    set deck "* bad length\n.lib $library tt\nvg g 0 0.9\nx1 g g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.05\n.control\nop\necho vg = 1\n.endc\n.end"
    fujis::spice::run $deck -name bad_length -root $root -corner tt -expect vg
} -returnCodes error -match glob -result "ngspice failed on $root/bad_length/deck.sp at corner tt: Error on line *nshort_model l=*5.000000000000000e-02*"

tcltest::test run-failed-subcircuit {a deck with an unknown subcircuit fails, though ngspice still echoes the value} -body {
    set deck "* bad card\nv1 a 0 1\nx1 a 0 nosuch\n.control\nop\necho x = 1\n.endc\n.end"
    fujis::spice::run $deck -name bad_card -root $root -corner tt -expect x
} -returnCodes error -result "ngspice failed on $root/bad_card/deck.sp at corner tt: Error: unknown subckt: x1 a 0 nosuch"

tcltest::test run-missing-value {a value that the run does not print fails} -body {
    set deck "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho other = 1\n.endc\n.end"
    fujis::spice::run $deck -name quiet -root $root -corner tt -expect wanted
} -returnCodes error -result "ngspice printed no wanted for $root/quiet/deck.sp at corner tt"

tcltest::test run-not-finite {a printed nan fails} -body {
    set deck "* not finite\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho bad = nan\n.endc\n.end"
    fujis::spice::run $deck -name not_finite -root $root -corner tt -expect bad
} -returnCodes error -result "ngspice printed bad = nan for $root/not_finite/deck.sp at corner tt, which is not a finite number"

tcltest::test run-one-thread {every run folder holds an init file with one thread and the kit's settings} -body {
    set channel [open [file join $root divider .spiceinit]]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    list [string match *num_threads=1* $text] [string match *ngbehavior=hsa* $text]
} -result {1 1}

tcltest::test run-needs-name {a run without a folder name fails} -body {
    fujis::spice::run "* x\n.end" -root $root
} -returnCodes error -match glob -result {fujis::spice::run needs -name*}

tcltest::test run-nokit {the made-up kit nokit is refused} -body {
    fujis::spice::run "* x\n.end" -name nokit -root $root -kit nokit
} -returnCodes error -result {unknown kit nokit: fujis supports sky130A}

tcltest::test first-error-joins {an error header is joined to its cause} -body {
    fujis::spice::first_error "Circuit: x\nError on line 3 :\n  r1 a 0\n\nmore"
} -result {Error on line 3 : r1 a 0}

tcltest::test wave-columns {a waveform reads as rows of numbers} -body {
    llength [fujis::spice::wave tests/cases/fujis/wave_edges.data 2]
} -result 7

tcltest::test wave-missing {a waveform that is not there fails} -body {
    fujis::spice::wave tests/cases/fujis/no_such.data
} -returnCodes error -result {there is no waveform at tests/cases/fujis/no_such.data}

tcltest::test wave-three-columns {a row of three numbers fails where two are asked for} -body {
    fujis::spice::wave tests/cases/fujis/wave_three.data 2
} -returnCodes error -match glob -result {*has a line that is not 2 numbers: *}

tcltest::test wave-nan {a row with nan fails} -body {
    fujis::spice::wave tests/cases/fujis/wave_nan.data
} -returnCodes error -match glob -result {*has a line that is not numbers: *nan}

tcltest::test wave-short {a waveform of one point fails} -body {
    fujis::spice::wave tests/cases/fujis/wave_short.data
} -returnCodes error -match glob -result {*holds fewer than two points}
