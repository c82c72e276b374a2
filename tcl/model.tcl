# Small-signal amplifier model

namespace eval fujis::model {
    variable pi [expr {acos(-1)}]

    # Parameters of each compensation
    variable parameters {
        indirect_series {gm1 cgg cgd c_tail r1 c1 gm_top gmb_top cgd_top g_triode c_inj c_mirror_inj gm_mirror c_mirror gm2 cgd2 r2 cl cc}
        miller_rz {gm1 cgg cgd c_tail r1 c1 gm_mirror cgd_top c_mirror gm2 cgd2 r2 cl cc rz c_z}
        paper {gm1 r1 c1 gmc c_inj gm2 r2 cl cc}
    }
    variable capacitances {c1 c_inj c_mirror_inj c_mirror cl cc cgg cgd c_tail cgd_top cgd2 c_z}
    variable may_be_zero {gmb_top c_mirror_inj cgd cgd_top cgd2 c_z}
    variable grid {-1 11 100}
}

# Read a number with a SPICE suffix
proc fujis::model::number {name value} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $value]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?(f|hz|s|ohm|v|a)?$} $text -> mantissa suffix]} {
        error "parameter $name is \"$value\", which is not a number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales $suffix]}]
    set result [expr {$mantissa * $scale}]
    if {![fujis::finite $result]} {
        error "parameter $name is \"$value\", which is not a finite number"
    }
    return $result
}

# Check and convert the parameters
proc fujis::model::read {comp params} {
    variable parameters
    variable capacitances
    variable may_be_zero
    if {![dict exists $parameters $comp]} {
        error "unknown compensation $comp, expected one of [join [dict keys $parameters] {, }]"
    }
    if {[catch {dict size $params}]} {
        error "the model's parameters must be a dict of names and values"
    }
    set values [dict create]
    foreach name [dict get $parameters $comp] {
        if {![dict exists $params $name]} {
            error "parameter $name is missing for -comp $comp"
        }
        set value [number $name [dict get $params $name]]
        set floor [expr {$name in $may_be_zero ? $value < 0 : $value <= 0}]
        if {$name in $capacitances && $floor} {
            error "parameter $name is $value F, but a capacitance must be [expr {$name in $may_be_zero ? "zero or more" : "positive"}]"
        }
        if {$name ni $capacitances && $floor} {
            error "parameter $name is $value, but it must be [expr {$name in $may_be_zero ? "zero or more" : "positive"}]"
        }
        dict set values $name $value
    }
    foreach name [dict keys $params] {
        if {$name ni [dict get $parameters $comp]} {
            error "parameter $name is not used by -comp $comp"
        }
    }
    return $values
}

# Complex arithmetic
proc fujis::model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc fujis::model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc fujis::model::cabs {a} {
    lassign $a ar ai
    return [expr {hypot($ar, $ai)}]
}

# Polynomial arithmetic, lowest power first
proc fujis::model::padd {a b} {
    set result {}
    for {set index 0} {$index < max([llength $a], [llength $b])} {incr index} {
        set x [expr {$index < [llength $a] ? [lindex $a $index] : 0.0}]
        set y [expr {$index < [llength $b] ? [lindex $b $index] : 0.0}]
        lappend result [expr {$x + $y}]
    }
    return $result
}

proc fujis::model::pmul {a b} {
    set result [lrepeat [expr {[llength $a] + [llength $b] - 1}] 0.0]
    foreach x $a i [lsearch -all $a *] {
        foreach y $b j [lsearch -all $b *] {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $x * $y}]
        }
    }
    return $result
}

proc fujis::model::pscale {a factor} {
    return [lmap x $a {expr {$x * $factor}}]
}

# Evaluate a polynomial at a complex point
proc fujis::model::peval {poly s} {
    set value {0.0 0.0}
    foreach coefficient [lreverse $poly] {
        set value [cmul $value $s]
        lset value 0 [expr {[lindex $value 0] + $coefficient}]
    }
    return $value
}

# Determinant of a matrix of polynomials
proc fujis::model::determinant {matrix} {
    set size [llength $matrix]
    if {$size == 1} {
        return [lindex $matrix 0 0]
    }
    set result {0.0}
    for {set column 0} {$column < $size} {incr column} {
        set entry [lindex $matrix 0 $column]
        if {[lsearch -not -exact -real $entry 0.0] < 0} {
            continue
        }
        set minor {}
        foreach row [lrange $matrix 1 end] {
            lappend minor [lreplace $row $column $column]
        }
        set term [pmul $entry [determinant $minor]]
        set result [padd $result [expr {$column % 2 ? [pscale $term -1.0] : $term}]]
    }
    return $result
}

# Build the nodal matrix of a circuit
proc fujis::model::nodal {nodes elements} {
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    foreach element $elements {
        lassign $element kind value a b plus minus
        set ia [lsearch -exact $nodes $a]
        set ib [lsearch -exact $nodes $b]
        switch -- $kind {
            g - c {
                set slot [expr {$kind eq "g" ? 0 : 1}]
                foreach {i j sign} [list $ia $ia 1 $ib $ib 1 $ia $ib -1 $ib $ia -1] {
                    if {$i >= 0 && $j >= 0} {
                        set entry [lindex $matrix $i $j]
                        lset entry $slot [expr {[lindex $entry $slot] + $sign * $value}]
                        lset matrix $i $j $entry
                    }
                }
            }
            gm - tc {
                # Current gm (v(plus) - v(minus)), or s tc (v(plus) - v(minus)), leaves a and enters b
                set slot [expr {$kind eq "gm" ? 0 : 1}]
                set ip [lsearch -exact $nodes $plus]
                set im [lsearch -exact $nodes $minus]
                foreach {i sign} [list $ia 1 $ib -1] {
                    foreach {j control} [list $ip 1 $im -1] {
                        if {$i >= 0 && $j >= 0} {
                            set entry [lindex $matrix $i $j]
                            lset entry $slot [expr {[lindex $entry $slot] + $sign * $control * $value}]
                            lset matrix $i $j $entry
                        }
                    }
                }
            }
            default {
                error "unknown model element $kind"
            }
        }
    }
    return $matrix
}

# Transfer function from injected currents to one node
proc fujis::model::transfer {nodes elements sources output} {
    set matrix [nodal $nodes $elements]
    set column [lsearch -exact $nodes $output]
    set replaced $matrix
    foreach node $nodes index [lsearch -all $nodes *] {
        set value [expr {[dict exists $sources $node] ? [dict get $sources $node] : {0.0}}]
        lset replaced $index $column $value
    }
    return [list [trim [determinant $replaced]] [trim [determinant $matrix]]]
}

# Drop negligible top coefficients
proc fujis::model::trim {poly} {
    set omega [expr {2 * $fujis::model::pi * 1e11}]
    set sizes {}
    foreach coefficient $poly index [lsearch -all $poly *] {
        lappend sizes [expr {abs($coefficient) * $omega ** $index}]
    }
    set largest [tcl::mathfunc::max {*}$sizes]
    if {$largest == 0} {
        error "the model's determinant is zero, so a node has no path to ground"
    }
    while {[llength $poly] > 1 && [lindex $sizes end] < 1e-12 * $largest} {
        set poly [lrange $poly 0 end-1]
        set sizes [lrange $sizes 0 end-1]
    }
    return $poly
}

# Roots of a real polynomial
proc fujis::model::roots {poly} {
    set degree [expr {[llength $poly] - 1}]
    if {$degree < 1} {
        return {}
    }

    # Scale to roots near one
    set scale [expr {abs(double([lindex $poly 0]) / [lindex $poly end]) ** (1.0 / $degree)}]
    if {$scale == 0} {
        set scale 1.0
    }
    set monic {}
    foreach coefficient $poly index [lsearch -all $poly *] {
        lappend monic [expr {$coefficient * $scale ** $index / ([lindex $poly end] * $scale ** $degree)}]
    }

    # Iterate Durand-Kerner
    set estimates {}
    for {set index 0} {$index < $degree} {incr index} {
        set angle [expr {2 * $fujis::model::pi * $index / $degree + 0.4}]
        lappend estimates [list [expr {0.9 * cos($angle)}] [expr {0.9 * sin($angle)}]]
    }
    for {set pass 0} {$pass < 500} {incr pass} {
        set moved 0.0
        set next {}
        foreach estimate $estimates index [lsearch -all $estimates *] {
            set denominator {1.0 0.0}
            foreach other $estimates other_index [lsearch -all $estimates *] {
                if {$other_index != $index} {
                    set denominator [cmul $denominator [list [expr {[lindex $estimate 0] - [lindex $other 0]}] \
                        [expr {[lindex $estimate 1] - [lindex $other 1]}]]]
                }
            }
            set step [cdiv [peval $monic $estimate] $denominator]
            set updated [list [expr {[lindex $estimate 0] - [lindex $step 0]}] [expr {[lindex $estimate 1] - [lindex $step 1]}]]
            set moved [expr {max($moved, [cabs $step] / max(1e-300, [cabs $updated]))}]
            lappend next $updated
        }
        set estimates $next
        if {$moved < 1e-14} {
            break
        }
    }
    if {$moved > 1e-9} {
        error "the model's roots did not converge"
    }

    # Clean up conjugates
    set result {}
    foreach estimate $estimates {
        lassign $estimate real imag
        if {abs($imag) < 1e-9 * hypot($real, $imag)} {
            set imag 0.0
        }
        lappend result [list [expr {$real * $scale}] [expr {$imag * $scale}]]
    }
    return [lsort -command [list apply {{a b} {
        set x [expr {hypot([lindex $a 0], [lindex $a 1])}]
        set y [expr {hypot([lindex $b 0], [lindex $b 1])}]
        expr {$x < $y ? -1 : ($x > $y ? 1 : ([lindex $a 1] < [lindex $b 1] ? -1 : 1))}
    }}] $result]
}

# Describe poles in hertz
proc fujis::model::describe {poles} {
    variable pi
    set result {}
    foreach pole $poles {
        lassign $pole real imag
        lappend result [dict create real_hz [expr {$real / (2 * $pi)}] imag_hz [expr {$imag / (2 * $pi)}] \
            f_hz [expr {hypot($real, $imag) / (2 * $pi)}]]
    }
    return $result
}

# Split the poles into dominant and pair
proc fujis::model::pair {poles} {
    variable pi
    set dominant [lindex $poles 0]
    set rest [lrange $poles 1 end]
    set result [dict create dominant_hz [expr {hypot(-[lindex $dominant 0], [lindex $dominant 1]) / (2 * $pi)}]]
    foreach pole $rest {
        lassign $pole real imag
        if {$imag > 0} {
            set natural [expr {hypot($real, $imag)}]
            dict set result kind complex
            dict set result fn_hz [expr {$natural / (2 * $pi)}]
            dict set result q [expr {$natural / (-2.0 * $real)}]
            return $result
        }
    }
    dict set result kind real
    dict set result real_hz [lmap pole [lrange $rest 0 1] {expr {hypot([lindex $pole 0], [lindex $pole 1]) / (2 * $pi)}}]
    return $result
}

# Evaluate a response on the grid
proc fujis::model::response {numerator denominator} {
    variable pi
    variable grid
    lassign $grid low high density
    set points {}
    for {set index 0} {$index <= ($high - $low) * $density} {incr index} {
        set frequency [expr {10.0 ** ($low + double($index) / $density)}]
        set s [list 0.0 [expr {2 * $pi * $frequency}]]
        lappend points [list $frequency {*}[cdiv [peval $numerator $s] [peval $denominator $s]]]
    }
    return [bode $points "the model's response"]
}

# Points of frequency, gain in dB and unwrapped phase from points of frequency, real and imaginary part
proc fujis::model::bode {points {what "the response"}} {
    variable pi
    set result {}
    set previous ""
    foreach point $points {
        lassign $point frequency real imag
        set magnitude [expr {hypot($real, $imag)}]
        if {$magnitude == 0} {
            error "$what is zero at [format %.3g $frequency] Hz"
        }
        set angle [expr {atan2($imag, $real) * 180 / $pi}]
        if {$previous eq ""} {
            set unwrapped $angle
        } else {
            set change [expr {$angle - $previous}]
            set unwrapped [expr {$unwrapped + $change - 360.0 * round($change / 360.0)}]
        }
        set previous $angle
        lappend result [list $frequency [expr {20 * log10($magnitude)}] $unwrapped]
    }
    return $result
}

# Find where a column crosses a level
proc fujis::model::crossings {points column level} {
    set result {}
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        set a [expr {[lindex $first $column] - $level}]
        set b [expr {[lindex $second $column] - $level}]
        if {($a > 0 && $b <= 0) || ($a <= 0 && $b > 0)} {
            set fraction [expr {$a / ($a - $b)}]
            set point {}
            foreach x $first y $second column_index {0 1 2} {
                if {$column_index == 0} {
                    lappend point [expr {10 ** (log10($x) + $fraction * (log10($y) - log10($x)))}]
                } else {
                    lappend point [expr {$x + $fraction * ($y - $x)}]
                }
            }
            lappend point [expr {$b < $a ? "fall" : "rise"}]
            lappend result $point
        }
    }
    return $result
}

# Smallest of a list of margins
proc fujis::model::smallest {margins} {
    if {[llength $margins] == 0} {
        error "no margin to judge"
    }
    set result [lindex $margins 0]
    foreach margin $margins {
        if {$margin < $result} {
            set result $margin
        }
    }
    return $result
}

# First crossing of -180 degrees above a frequency
proc fujis::model::first_flip {flips frequency} {
    set result ""
    foreach flip $flips {
        if {[lindex $flip 0] >= $frequency && ($result eq "" || [lindex $flip 0] < [lindex $result 0])} {
            set result $flip
        }
    }
    return $result
}

# Judge a loop response
proc fujis::model::figures {numerator denominator follower_numerator follower_denominator} {
    set result [margins [response $numerator $denominator] "the model's gain"]

    # Follower peaking
    set closed [response $follower_numerator $follower_denominator]
    set peak [lindex $closed 0]
    foreach point $closed {
        if {[lindex $point 1] > [lindex $peak 1]} {
            set peak $point
        }
    }
    dict set result peak_db [lindex $peak 1]
    dict set result peak_hz [lindex $peak 0]
    return $result
}

# Gain, crossings and margins of points of frequency, gain in dB and unwrapped phase
proc fujis::model::margins {points what} {
    set result [dict create gain_db [lindex $points 0 1]]
    if {abs([lindex $points 0 2]) > 90} {
        error "$what is inverting at low frequency, so the loop is not negative"
    }

    # Dominant pole at the -3 dB point
    set corner [crossings $points 1 [expr {[lindex $points 0 1] - 3.0}]]
    dict set result f3db_hz [expr {[llength $corner] ? [lindex $corner 0 0] : "inf"}]

    # Unity-gain crossings
    set unity [crossings $points 1 0.0]
    if {[llength $unity] == 0} {
        error "$what never crosses 0 dB"
    }
    set margins [lmap crossing $unity {expr {180.0 + [lindex $crossing 2]}}]
    dict set result ugf_hz [lindex $unity end 0]
    dict set result pm_deg [lindex $margins end]
    dict set result pm_min_deg [smallest $margins]
    dict set result crossings [llength $unity]

    # Gain margin above the last unity-gain crossing
    set flip [first_flip [crossings $points 2 -180.0] [lindex $unity end 0]]
    if {$flip eq ""} {
        dict set result gm_db inf
        dict set result f180_hz inf
    } else {
        dict set result gm_db [expr {-[lindex $flip 1]}]
        dict set result f180_hz [lindex $flip 0]
    }
    return $result
}

# Elements and input currents of the pair
proc fujis::model::pair_block {gm1 cgg cgd c_tail inverting} {
    # m2 has its gate on the input and its drain on n1, m1 its gate on the
    # inverting input and its drain on d1. Each drain takes a transcapacitance
    # cgd from its own gate-source voltage, and the tail holds both gates'
    # capacitance and its own.
    set elements [list \
        [list gm $gm1 tail n1 tail 0] [list tc $cgd n1 0 tail 0] [list c $cgg tail 0] \
        [list gm $gm1 tail d1 tail $inverting] [list tc $cgd 0 d1 $inverting tail] [list c $cgg $inverting tail] \
        [list c $c_tail tail 0]]
    set sources [dict create n1 [list [expr {-$gm1}] $cgd] tail [list $gm1 $cgg]]
    return [list $elements $sources]
}

# Elements of each compensation
proc fujis::model::circuit {comp values {sign 1} {inverting 0}} {
    dict with values {}
    switch -- $comp {
        indirect_series {
            # Give the output device the composite gain of the diode side
            set source_gain [expr {$gm_top + $gmb_top}]
            set gm_bottom [expr {($gm_mirror * ($source_gain + $g_triode) - $g_triode * $gm_top) / $source_gain}]
            set nodes {n1 inj d1 out tail}
            set elements [list \
                [list g [expr {1.0 / $r1}] n1 0] [list c $c1 n1 0] \
                [list gm $gm_top n1 inj d1 0] [list gm $source_gain inj n1 inj 0] [list tc $cgd_top 0 n1 d1 inj] \
                [list gm $gm_bottom inj 0 d1 0] [list g $g_triode inj 0] [list c $c_inj inj 0] \
                [list c $c_mirror_inj d1 inj] [list c $cc out inj] \
                [list g $gm_mirror d1 0] [list c $c_mirror d1 0] \
                [list gm $gm2 out 0 n1 0] [list c $cgd2 n1 out] [list g [expr {1.0 / $r2}] out 0] [list c $cl out 0]]
            lassign [pair_block $gm1 $cgg $cgd $c_tail $inverting] pair sources
            lappend elements {*}$pair
        }
        miller_rz {
            set nodes {n1 z d1 out tail}
            set elements [list \
                [list g [expr {1.0 / $r1}] n1 0] [list c $c1 n1 0] \
                [list gm $gm_mirror n1 0 d1 0] [list tc $cgd_top 0 n1 d1 0] \
                [list g $gm_mirror d1 0] [list c $c_mirror d1 0] \
                [list g [expr {1.0 / $rz}] n1 z] [list c $cc z out] [list c $c_z z 0] \
                [list gm $gm2 out 0 n1 0] [list c $cgd2 n1 out] [list g [expr {1.0 / $r2}] out 0] [list c $cl out 0]]
            lassign [pair_block $gm1 $cgg $cgd $c_tail $inverting] pair sources
            lappend elements {*}$pair
        }
        paper {
            # Fig. 4: the Cc current through Rc is conveyed into node 1
            set nodes {n1 x out}
            set elements [list \
                [list g [expr {1.0 / $r1}] n1 0] [list c $c1 n1 0] \
                [list c $cc out x] [list g $gmc x 0] [list c $c_inj x 0] \
                [list gm [expr {$sign * $gmc}] 0 n1 x 0] \
                [list gm $gm2 out 0 n1 0] [list g [expr {1.0 / $r2}] out 0] [list c $cl out 0]]
            set sources [dict create n1 [expr {-$gm1}]]
        }
    }
    return [list $nodes $elements $sources]
}

# Closed forms of Section III
proc fujis::model::closed_forms {comp values} {
    variable pi
    dict with values {}
    switch -- $comp {
        indirect_series - paper {
            if {$comp eq "indirect_series"} {
                set gmc [expr {$gm_top + $gmb_top + $g_triode}]
            }
            set rc [expr {1.0 / $gmc}]
            set result [dict create \
                gmc $gmc \
                fz_hz [expr {$gmc / (2 * $pi * $cc)}] \
                f1_hz [expr {1.0 / (2 * $pi * $gm2 * $r1 * $r2 * $cc)}] \
                f2_hz [expr {$gm2 * $r1 * $cc / (2 * $pi * $cl * ($rc * $cc + $r1 * $c1))}] \
                f2_approx_hz [expr {$gm2 * $cc / (2 * $pi * $cl * $c1)}] \
                f3_hz [expr {($rc * $cc + $r1 * $c1) / (2 * $pi * $r1 * $c1 * $rc * $cc)}] \
                fun_hz [expr {$gm1 / (2 * $pi * $cc)}]]
            if {$comp eq "indirect_series"} {
                set share [expr {($gm_top + $gmb_top) / $gmc}]
                dict set result share $share
                dict set result fun_share_hz [expr {$gm1 / (2 * $pi * $share * $cc)}]
            }
            return $result
        }
        miller_rz {
            set c2 $cl
            return [dict create \
                f1_hz [expr {1.0 / (2 * $pi * $gm2 * $r1 * $r2 * $cc)}] \
                f2_hz [expr {$gm2 * $cc / (2 * $pi * ($c1 * $c2 + $cc * ($c1 + $c2)))}] \
                fz_hz [expr {1.0 / (2 * $pi * $cc * (1.0 / $gm2 - $rz))}] \
                f3_hz [expr {1.0 / (2 * $pi * $rz * $c1)}] \
                fun_hz [expr {$gm1 / (2 * $pi * $cc)}]]
        }
    }
}

# Predict one amplifier
proc fujis::model {kind args} {
    if {$kind ne "opamp"} {
        error "fujis::model models an opamp, got \"$kind\""
    }
    if {[llength $args] != 3 || [lindex $args 0] ne "-comp"} {
        error "usage: fujis::model opamp -comp indirect_series|miller_rz PARAMS"
    }
    lassign $args -> comp params
    set values [model::read $comp $params]

    # Exact roots of the nodal model
    lassign [model::circuit $comp $values] nodes elements sources
    lassign [model::transfer $nodes $elements $sources out] numerator denominator
    set poles [model::roots $denominator]
    set zeros [model::roots $numerator]

    # Close a unity follower through the inverting input
    if {$comp eq "paper"} {
        set follower_numerator $numerator
        set follower_denominator [model::padd $denominator $numerator]
    } else {
        lassign [model::circuit $comp $values 1 out] nodes elements sources
        lassign [model::transfer $nodes $elements $sources out] follower_numerator follower_denominator
    }

    set result [model::closed_forms $comp $values]
    dict set result poles [model::describe $poles]
    dict set result zeros [model::describe $zeros]
    set unstable 0
    foreach pole $poles {
        if {[lindex $pole 0] >= 0} {
            set unstable 1
        }
    }
    dict set result unstable $unstable
    dict set result roots [model::pair $poles]
    dict set result numerator $numerator
    dict set result denominator $denominator
    if {!$unstable} {
        dict set result figures [model::figures $numerator $denominator $follower_numerator $follower_denominator]
    }
    return $result
}

# Node admittances of the smallsignal figures in siemens and farads, every drive onto every sensed node
proc fujis::model::admittances {figures nodes} {
    set result {}
    foreach drive [concat $nodes inp] {
        foreach sense $nodes {
            foreach name [list g_${drive}_$sense c_${drive}_$sense] {
                if {![dict exists $figures $name]} {
                    error "the smallsignal figures hold no $name"
                }
                set value [dict get $figures $name]
                if {![fujis::finite $value]} {
                    error "the smallsignal figure $name is \"$value\", which is not a number"
                }
                dict set result $name [expr {[string index $name 0] eq "c" ? $value * 1e-15 : $value * 1e-6}]
            }
        }
    }
    return $result
}

# Map the smallsignal bench onto the model
proc fujis::model::fill {figures {floor 1e-15}} {
    set values [admittances $figures {n1 inj d1 out tail}]
    dict with values {}

    # Split the conductances at node 1
    set gds_top [expr {-$g_n1_inj}]
    set source_gain [expr {-$g_inj_n1 - $gds_top}]
    set g_triode [expr {$g_inj_inj - $source_gain - $gds_top}]
    set gds_pair [expr {$g_n1_n1 - $gds_top}]
    set r1 [expr {1.0 / ($gds_pair + $gds_top * $g_triode / ($source_gain + $g_triode + $gds_top))}]

    # Split the capacitances at the injection and mirror nodes
    set cc [expr {-$c_out_inj}]
    set c_mirror_inj [expr {-$c_inj_d1}]
    set c_inj [expr {$c_inj_inj - $cc - $c_mirror_inj}]
    set clamped [expr {$c_inj < $floor}]
    if {$clamped} {
        set c_inj $floor
    }
    # Split the pair's capacitances at the tail
    set cgg [expr {-$c_inp_tail}]
    set params [dict create gm1 $g_inp_n1 cgg $cgg cgd [expr {-$c_inp_n1}] c_tail [expr {$c_tail_tail - 2 * $cgg}] r1 $r1 \
        c1 [expr {$c_n1_n1 + $c_out_n1}] gm_top $g_d1_n1 gmb_top [expr {$source_gain - $g_d1_n1}] cgd_top [expr {-$c_d1_n1}] \
        g_triode $g_triode c_inj $c_inj c_mirror_inj $c_mirror_inj gm_mirror $g_d1_d1 \
        c_mirror [expr {$c_d1_d1 - $c_mirror_inj}] gm2 $g_n1_out cgd2 [expr {-$c_out_n1}] r2 [expr {1.0 / $g_out_out}] \
        cl [expr {$c_out_out - $cc}] cc $cc]
    foreach {name value} $params {
        if {$value < 0 && $name ne "gmb_top"} {
            error "the smallsignal figures give $name = $value, which can't be"
        }
    }
    return [dict create params $params clamped $clamped]
}

# Map the smallsignal figures of the Miller block onto the model
proc fujis::model::fill_miller {figures {floor 1e-15}} {
    set values [admittances $figures {n1 z d1 out tail}]
    dict with values {}

    # Rz from the coupling of node 1 to z, and node 1 without it
    set g_rz [expr {-$g_n1_z}]
    if {$g_rz <= 0} {
        error "the smallsignal figures give no conductance from n1 to z, so Rz is absent"
    }
    set cc [expr {-$c_out_z}]
    set c_z [expr {$c_z_z - $cc}]
    set clamped [expr {$c_z < $floor}]
    if {$clamped} {
        set c_z $floor
    }
    set cgg [expr {-$c_inp_tail}]
    set params [dict create gm1 $g_inp_n1 cgg $cgg cgd [expr {-$c_inp_n1}] c_tail [expr {$c_tail_tail - 2 * $cgg}] \
        r1 [expr {1.0 / ($g_n1_n1 - $g_rz)}] c1 [expr {$c_n1_n1 + $c_out_n1}] gm_mirror $g_d1_d1 \
        cgd_top [expr {-$c_d1_n1}] c_mirror $c_d1_d1 gm2 $g_n1_out cgd2 [expr {-$c_out_n1}] \
        r2 [expr {1.0 / $g_out_out}] cl [expr {$c_out_out - $cc}] cc $cc rz [expr {1.0 / $g_rz}] c_z $c_z]
    dict for {name value} $params {
        if {$value < 0} {
            error "the smallsignal figures give $name = $value, which can't be"
        }
    }
    return [dict create params $params clamped $clamped]
}
