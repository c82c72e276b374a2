# Family of specifications: cases, judgement and table

lappend auto_path tcl
package require fujis

proc case_file {name text} {
    set path [file join [tcltest::makeDirectory family] $name]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Case files
tcltest::test family-read {a case is read with its options, what it expects and its purpose} -body {
    set case [fujis::family::read_case [case_file good.spec "# A light load\noptions -cl 1p -gbw 2Meg\nexpect sizing\n"]]
    list [dict get $case name] [dict get $case about] [dict get $case options] [dict get $case expect] \
        [format %.3g [dict get $case spec cl]]
} -result {good {A light load} {-cl 1p -gbw 2Meg} sizing 1e-12}

tcltest::test family-missing {a missing case fails} -body {
    fujis::family::read_case [file join [tcltest::makeDirectory family] none.spec]
} -returnCodes error -match glob -result {no family case *none.spec}

tcltest::test family-no-options {a case without options fails} -body {
    fujis::family::read_case [case_file bare.spec "expect sizing\n"]
} -returnCodes error -match glob -result {garbled family case *bare.spec: no options line}

tcltest::test family-bad-expect {a case that expects something else fails} -body {
    fujis::family::read_case [case_file maybe.spec "options -cl 1p\nexpect maybe\n"]
} -returnCodes error -match glob -result {garbled family case *maybe.spec, line 2: expect is "maybe", not sizing or refusal}

tcltest::test family-refusal-bound {a refusal without its hand bound fails} -body {
    fujis::family::read_case [case_file unbound.spec "options -cl 1p\nexpect refusal\n"]
} -returnCodes error -match glob -result {garbled family case *unbound.spec: a refusal names no hand bound}

tcltest::test family-stranger {a case with an unknown line fails} -body {
    fujis::family::read_case [case_file stranger.spec "options -cl 1p\nexpect sizing\nload 5p\n"]
} -returnCodes error -match glob -result {garbled family case *stranger.spec, line 3: "load 5p"}

tcltest::test family-bad-options {a case whose options make no specification fails} -body {
    fujis::family::read_case [case_file zero.spec "options -cl 0\nexpect sizing\n"]
} -returnCodes error -result {fujis::size: -cl must be positive, got "0"}

tcltest::test family-committed {the committed family holds at least eight cases, two of them refusals with a hand bound} -body {
    set cases [lmap path [glob -directory tests/cases/fujis/family *.spec] {fujis::family::read_case $path}]
    set refusals [lmap case $cases {expr {[dict get $case expect] eq "refusal" ? [dict get $case name] : [continue]}}]
    list [expr {[llength $cases] >= 8}] [lsort $refusals]
} -result {1 {far_miller far_precise}}

# The family's refusals come from the bounds, in seconds, and its sizings pass the bounds
foreach path [lsort [glob -directory tests/cases/fujis/family *.spec]] {
    set case [fujis::family::read_case $path]
    set name [dict get $case name]
    if {[dict get $case expect] eq "refusal"} {
        tcltest::test family-bound-$name "the case $name is refused by its bounds" -body {
            fujis::size opamp {*}[dict get $case options] -bounds_only 1 -jobs 3
        } -returnCodes error -match glob -result {fujis::size: the specification is out of reach by its bounds: idd *}
    } else {
        tcltest::test family-bound-$name "the case $name passes its bounds" -body {
            dict get [fujis::size opamp {*}[dict get $case options] -bounds_only 1 -jobs 3] bounds refusal
        } -result {}
    }
}

# Judgement of bench figures: a passing set, then each row just past its limit
set spec [fujis::size::specification -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m]
set passing {ac {gain_db 65.01 ugf_mhz 10.01 pm_min_deg 55.01 gm_db 6.01 crossings 1} dc {idd_ua 199.9}
    offset {vos_mv -0.499} cc {cc_pf 0.999} sigma {sigma_vos_mv 1.999}}

proc met {judged} {
    lmap row {gain ugf pm gm idd offset cc sigma} {dict get $judged $row met}
}

tcltest::test family-judge-inside {figures just inside every limit meet it} -body {
    met [fujis::family::judge $spec [list {tt vcm=0.4} $passing]]
} -result {1 1 1 1 1 1 1 1}

foreach {row path value} {gain {ac gain_db} 64.99 ugf {ac ugf_mhz} 9.99 pm {ac pm_min_deg} 54.99 gm {ac gm_db} 5.99
        idd {dc idd_ua} 200.1 offset {offset vos_mv} 0.501 cc {cc cc_pf} 1.001 sigma {sigma sigma_vos_mv} 2.001} {
    tcltest::test family-judge-past-$row "$row just past its limit misses it" -body {
        set past $passing
        dict set past {*}$path $value
        set judged [fujis::family::judge $spec [list {tt vcm=0.4} $passing {ss_cold vcm=0.7} $past]]
        list [dict get $judged $row met] [dict get $judged $row where]
    } -result {0 {ss_cold vcm=0.7}}
}

tcltest::test family-judge-offset-sign {a negative offset past the limit misses it} -body {
    set past $passing
    dict set past offset vos_mv -0.501
    dict get [fujis::family::judge $spec [list {tt vcm=0.4} $past]] offset met
} -result 0

# Worst cases in both orders
set other {ac {gain_db 70 ugf_mhz 12 pm_min_deg 50 gm_db 9 crossings 1} dc {idd_ua 150}
    offset {vos_mv 0.2} cc {cc_pf 0.9} sigma {sigma_vos_mv 1.5}}

tcltest::test family-worst-first {the worst of each row is picked when it comes first} -body {
    set judged [fujis::family::judge $spec [list a $passing b $other]]
    lmap row {gain ugf pm gm idd offset cc sigma} {dict get $judged $row where}
} -result {a a b a a a a a}

tcltest::test family-worst-second {the worst of each row is picked when it comes second} -body {
    set judged [fujis::family::judge $spec [list b $other a $passing]]
    lmap row {gain ugf pm gm idd offset cc sigma} {dict get $judged $row where}
} -result {a a b a a a a a}

tcltest::test family-no-flip {a follower without a -180 degree crossing has no gain margin to miss} -body {
    set open $passing
    dict unset open ac gm_db
    set judged [fujis::family::judge $spec [list a $open]]
    list [dict get $judged gm value] [dict get $judged gm met]
} -result {inf 1}

tcltest::test family-missing-figure {a bench without its figure fails} -body {
    set broken $passing
    dict unset broken dc idd_ua
    fujis::family::judge $spec [list a $broken]
} -returnCodes error -result {the dc bench printed no idd_ua at a}

tcltest::test family-garbled-figure {a figure that is not a number fails} -body {
    set broken $passing
    dict set broken ac ugf_mhz ten
    fujis::family::judge $spec [list a $broken]
} -returnCodes error -result {the ac bench's ugf_mhz at a is "ten", which is not a number}

tcltest::test family-no-bench {cases without one bench fail} -body {
    fujis::family::judge $spec [list a [dict remove $passing sigma]]
} -returnCodes error -result {no case holds the sigma bench's sigma_vos_mv}

# Table
set cases [list [dict create name one options {-cl 1p}] [dict create name two options {-cl 20p}]]

tcltest::test family-table {a sizing and a refusal each give a row} -body {
    set judged [fujis::family::judge $spec [list a $passing]]
    set outcomes [dict create one [dict create kind sizing ok 1 seconds 61.2 judged $judged] \
        two [dict create kind bound ok 1 seconds 0.4 refusal {fujis::size: out of reach | here}]]
    lrange [split [fujis::family::table $cases $outcomes] \n] 2 end
} -result {{| one | `-cl 1p` | sized, meets every limit | 65.01 | 10.01 | 55.01 | 6.01 | 199.9 | 0.499 | 0.999 | 1.999 | 61 s |} {| two | `-cl 20p` | refused by its bounds: fujis::size: out of reach / here |  |  |  |  |  |  |  |  | 0 s |}}

tcltest::test family-table-missing {a case without an outcome fails} -body {
    fujis::family::table $cases [dict create one [dict create kind bound ok 1 seconds 1 refusal x]]
} -returnCodes error -result {the family run holds no outcome of two}

tcltest::test family-table-garbled {an outcome without its time fails} -body {
    fujis::family::table $cases [dict create one [dict create kind bound ok 1 refusal x] two [dict create kind bound ok 1 seconds 1 refusal x]]
} -returnCodes error -result {the outcome of one holds no seconds}

tcltest::test family-place {the table goes between its marks, and a guide without them fails} -body {
    set guide [case_file guide.md "# Guide\n$fujis::family::begin\nold\n$fujis::family::end\nrest\n"]
    fujis::family::place $guide "| new |"
    set bare [case_file bare.md "# Guide\n"]
    list [fujis::read_text $guide] [catch {fujis::family::place $bare x} message] $message
} -match glob -result [list "# Guide\n$fujis::family::begin\n| new |\n$fujis::family::end\nrest\n" 1 "*bare.md holds no family table block"]

# One small case end to end: the committed sizing judged by the sizer without a search, then on the benches
tcltest::test family-small {the committed opamp_ifc sizing, judged without a search, meets every limit on the benches} -body {
    set options {-cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m -start designs/opamp_ifc/sizing.tcl -passes 0}
    set case [dict create name small options $options expect sizing spec [fujis::size::specification -cl 5p -gbw 10Meg -pm 55 -itotal 200u -sigma_vos 2m]]
    set outcome [fujis::family::run $case -jobs 4]
    list [dict get $outcome kind] [dict get $outcome ok] [lmap row {gain ugf pm gm idd offset cc sigma} {dict get $outcome judged $row met}]
} -result {sizing 1 {1 1 1 1 1 1 1 1}}

tcltest::test family-small-refusal {a case out of reach ends as a refusal from its bounds, before any bench} -body {
    set outcome [fujis::family::run [fujis::family::read_case tests/cases/fujis/family/far_miller.spec] -jobs 4]
    list [dict get $outcome kind] [dict get $outcome ok] [dict exists $outcome judged]
} -result {bound 1 0}

tcltest::cleanupTests
