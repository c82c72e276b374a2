# Pelgrom fit and mismatch checks

lappend auto_path tcl
package require fujis

tcltest::test pelgrom-halves {sigma halving when the area quadruples gives one coefficient} -body {
    format %.6f [dict get [fujis::pelgrom {1 0.010 4 0.005}] a]
} -result 0.010000

tcltest::test pelgrom-order {the fit does not depend on the order of the areas} -body {
    format %.6f [dict get [fujis::pelgrom {16 0.0025 1 0.010 4 0.005}] a]
} -result 0.010000

tcltest::test pelgrom-one-area {one area can't give a fit} -body {
    fujis::pelgrom {4 0.005 4 0.0051}
} -returnCodes error -result {fujis::pelgrom needs two or more areas, got 1}

tcltest::test pelgrom-inside-spread {a set 19% off the fit passes} -body {
    # sigma times sqrt(area) of 1 and r = 1.3326 departs by 19% from the relative fit
    set fit [fujis::pelgrom [list 1 0.010 4 [expr {1.3326 * 0.010 / 2}]]]
    format %.2f [dict get $fit spread]
} -result 0.19

tcltest::test pelgrom-past-spread {a set 21% off the fit fails} -body {
    fujis::pelgrom [list 1 0.010 4 [expr {1.3640 * 0.010 / 2}]]
} -returnCodes error -result {sigma does not scale as 1/sqrt(area): one area departs from the fit by 21%, more than 20%}

tcltest::test pelgrom-garbled {a negative sigma and an odd list fail} -body {
    list [catch {fujis::pelgrom {1 -0.01 4 0.005}}] [catch {fujis::pelgrom {1 0.01 4}}] [catch {fujis::pelgrom {1 x 4 0.005}}]
} -result {1 1 1}

tcltest::test sigma-by-hand {the sample deviation of a known set} -body {
    format %.6f [fujis::mismatch::sigma {1 2 3 4}]
} -result 1.290994

tcltest::test sigma-one-sample {one sample has no deviation} -body {
    fujis::mismatch::sigma {1}
} -returnCodes error -result {a standard deviation needs two or more samples, got 1}

# Limits of the kit comparison
foreach {name fitted largest sensitivity code} {
    ratio-inside-high 4.19 3.356 1.0 0
    ratio-past-high   4.20 3.356 1.0 1
    ratio-inside-low  2.52 3.356 1.0 0
    ratio-past-low    2.51 3.356 1.0 1
    explained-inside  3.356 3.75 1.0 0
    explained-past    3.356 3.77 1.0 1
    explained-low     3.356 2.96 1.0 0
    explained-low-past 3.356 2.94 1.0 1
} {
    tcltest::test judge-$name "the kit comparison at $name" -body {
        catch {fujis::mismatch::judge nfet_01v8 [expr {$fitted * 1e-3}] [expr {$largest * 1e-3}] 3.356e-3 $sensitivity}
    } -result $code
}

tcltest::test judge-sensitivity {a sensitivity of 0.77 explains a coefficient 23% below the kit} -body {
    set verdict [fujis::mismatch::judge pfet_01v8_lvt 8.4e-3 8.4e-3 10.89e-3 0.77]
    format %.3f [dict get $verdict remaining]
} -result 1.002

tcltest::test constant-from-kit {the kit's matching constants are read} -body {
    set kit [fujis::kit]
    lmap device {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {fujis::mismatch::constant $kit $device}
} -result {3.356e-03 5.856e-03 1.089e-02}

tcltest::test constant-missing {a device without a constant fails} -body {
    fujis::mismatch::constant [fujis::kit] nfet_09v9
} -returnCodes error -match glob -result {kit sky130A has no matching constant sw_mm_vth0_sky130_fd_pr__nfet_09v9 in *}

tcltest::test mismatch-refusals {bad sizes, counts, seeds and kits are refused} -body {
    list \
        [catch {fujis::mismatch -sizes {4/4 4/4}} first] $first \
        [catch {fujis::mismatch -samples 10} second] $second \
        [catch {fujis::mismatch -seed x} third] $third \
        [catch {fujis::mismatch -kit nokit} fourth] $fourth \
        [catch {fujis::mismatch -sizes {4x4 8/8}} fifth] $fifth
} -result {1 {fujis::mismatch: -sizes needs two or more areas, got "4/4 4/4"} 1 {fujis::mismatch: -samples is a count of 20 or more, got "10"} 1 {fujis::mismatch: -seed is a positive integer, got "x"} 1 {unknown kit nokit: fujis supports sky130A} 1 {a size is W/L in um, such as 4/4, got "4x4"}}

tcltest::test mismatch-deck {the deck places one diode per sample with a fixed seed} -body {
    set deck [fujis::mismatch::deck [fujis::kit] tt {nfet_01v8 pfet_01v8} {2/2 8/8} 25 3 2u]
    list [regexp -all -line {^xg\d+ } $deck] [regexp -line {^\.option seed=3$} $deck] [regexp -line {tt_mm$} $deck] \
        [regexp -line {^ig50 g50 0 2u$} $deck]
} -result {100 1 1 1}

tcltest::test mismatch-current {a bias that is not a positive current is refused} -body {
    list [catch {fujis::mismatch -current 2q} first] $first [catch {fujis::mismatch -current -2u} second] $second
} -result {1 {parameter -current is "2q", which is not a number} 1 {fujis::mismatch: -current must be positive, got "-2u"}}

# Coefficient files of the mismatch step, constructed in tests/cases/fujis
tcltest::test mismatch-read-pass {the coefficients of a passing step are read in V um} -body {
    set found [fujis::mismatch::coefficients tests/cases/fujis/pelgrom_pass.tsv]
    lmap device {nfet_01v8 pfet_01v8_lvt} {format %.4e [dict get $found $device]}
} -result {3.5610e-03 8.3330e-03}

tcltest::test mismatch-read-failed {a device whose step failed is refused, not read} -body {
    fujis::mismatch::coefficients tests/cases/fujis/pelgrom_failed.tsv
} -returnCodes error -match glob -result {*the mismatch step failed for pfet_01v8_lvt: *31% from the kit*}

tcltest::test mismatch-read-garbled {a coefficient that is not a number fails} -body {
    fujis::mismatch::coefficients tests/cases/fujis/pelgrom_garbled.tsv
} -returnCodes error -match glob -result {*the coefficient row "nfet_01v8	3.56l*" can't be read}

tcltest::test mismatch-read-no-section {a file without the coefficient section fails} -body {
    fujis::mismatch::coefficients tests/cases/fujis/pelgrom_no_section.tsv
} -returnCodes error -match glob -result {*pelgrom_no_section.tsv holds no coefficient section}

tcltest::test mismatch-read-missing {a missing file fails} -body {
    fujis::mismatch::coefficients tests/cases/fujis/pelgrom_none.tsv
} -returnCodes error -match glob -result {couldn't open*}
