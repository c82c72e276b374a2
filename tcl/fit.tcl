# Pole and zero fit of an AC response

namespace eval fujis::fit {
    variable pi [expr {acos(-1)}]
    variable unknowns 5
    variable passes 60
    variable steps 200
    variable tolerance 1e-7
    variable settled 1e-9

    # A fit whose rms relative error exceeds 5% is refused, because its poles then
    # describe some other response than the one that was fitted.
    variable limit 0.05
}

# Solve a linear system by Gaussian elimination with partial pivoting
proc fujis::fit::solve {matrix vector} {
    set size [llength $vector]
    set largest 0.0
    foreach row $matrix {
        foreach value $row {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    if {!($largest > 0) || ![fujis::finite $largest]} {
        error "the fit's equations hold no finite values"
    }

    # Eliminate below each pivot
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $best $column])} {
                set best $row
            }
        }
        set pivot [lindex $matrix $best $column]
        if {abs($pivot) <= 1e-14 * $largest} {
            error "the fit's equations are singular, so the response does not fix every coefficient"
        }
        if {$best != $column} {
            set swap [lindex $matrix $best]
            lset matrix $best [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $best]
            lset vector $best [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $pivot}]
            if {$factor == 0} {
                continue
            }
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    # Substitute back
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Solve normal equations scaled to a unit diagonal
proc fujis::fit::normal {matrix vector} {
    set scales {}
    foreach row $matrix index [lsearch -all $matrix *] {
        set diagonal [lindex $row $index]
        if {!($diagonal > 0) || ![fujis::finite $diagonal]} {
            error "the fit's equations are singular, so the response does not fix every coefficient"
        }
        lappend scales [expr {1.0 / sqrt($diagonal)}]
    }
    set scaled {}
    foreach row $matrix first $scales {
        lappend scaled [lmap value $row second $scales {expr {$value * $first * $second}}]
    }
    set solution [solve $scaled [lmap value $vector scale $scales {expr {$value * $scale}}]]
    return [lmap value $solution scale $scales {expr {$value * $scale}}]
}

# Add one row to the normal equations
proc fujis::fit::accumulate {matrixName vectorName row value} {
    upvar 1 $matrixName matrix $vectorName vector
    set indices [lsearch -all $row *]
    foreach first $row i $indices {
        lset vector $i [expr {[lindex $vector $i] + $first * $value}]
        foreach second $row j $indices {
            lset matrix $i $j [expr {[lindex $matrix $i $j] + $first * $second}]
        }
    }
}

# Read the file of one complex vector that wrdata writes
proc fujis::fit::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "fujis::fit::read: there is no readable file $path"
    }
    set lines [split [fujis::read_text $path] \n]

    set points {}
    set previous ""
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # Skip the names that wr_vecnames adds
        if {$number == 1 && [lindex $fields 0] eq "frequency"} {
            continue
        }

        # Check each line
        if {[llength $fields] != 3} {
            error "fujis::fit::read: $path line $number holds [llength $fields] columns where frequency, real and imaginary parts were expected: \"[string trim $line]\""
        }
        foreach value $fields {
            if {![fujis::finite $value]} {
                error "fujis::fit::read: $path line $number holds \"$value\", which is not a finite number"
            }
        }
        set frequency [lindex $fields 0]
        if {$frequency <= 0} {
            error "fujis::fit::read: $path line $number has the frequency $frequency, which is not positive"
        }
        if {$previous ne "" && $frequency <= $previous} {
            error "fujis::fit::read: $path line $number has the frequency $frequency, which does not rise above $previous"
        }
        set previous $frequency
        lappend points [lmap value $fields {expr {double($value)}}]
    }
    if {[llength $points] == 0} {
        error "fujis::fit::read: $path holds no points"
    }
    return $points
}

# Value of A0 (1 + s/wz) / ((1 + s/w1) (1 + s/(wn Q) + s^2/wn^2)) with zeta = 1/wz
proc fujis::fit::evaluate {parameters s} {
    lassign $parameters gain w1 zeta wn q
    set numerator [fujis::model::peval [list $gain [expr {$gain * $zeta}]] $s]
    set first [fujis::model::peval [list 1.0 [expr {1.0 / $w1}]] $s]
    set second [fujis::model::peval [list 1.0 [expr {1.0 / ($wn * $q)}] [expr {1.0 / ($wn * $wn)}]] $s]
    return [fujis::model::cdiv $numerator [fujis::model::cmul $first $second]]
}

# Rms relative error of a fit
proc fujis::fit::residual {parameters data} {
    set sum 0.0
    foreach {s value} $data {
        lassign [fujis::model::cdiv [evaluate $parameters $s] $value] real imag
        set sum [expr {$sum + ($real - 1.0) ** 2 + $imag ** 2}]
    }
    return [expr {sqrt($sum / ([llength $data] / 2))}]
}

# Sum of squared log magnitude and phase errors
proc fujis::fit::cost {parameters data} {
    set sum 0.0
    foreach {s value} $data {
        set ratio [fujis::model::cdiv [evaluate $parameters $s] $value]
        set sum [expr {$sum + log([fujis::model::cabs $ratio]) ** 2 + atan2([lindex $ratio 1], [lindex $ratio 0]) ** 2}]
    }
    return $sum
}

# One pass of Sanathanan-Koerner
proc fujis::fit::linear {data denominator} {
    variable unknowns
    set matrix [lrepeat $unknowns [lrepeat $unknowns 0.0]]
    set vector [lrepeat $unknowns 0.0]

    # Start from equal weights. Weighting the first pass by 1/|H| alone lets the
    # s^3 column of the highest points swamp the rest, so the equations go singular.
    if {$denominator eq ""} {
        set first [expr {1.0 / [tcl::mathfunc::max {*}[lmap {s value} $data {fujis::model::cabs $value}]]}]
    }

    foreach {s value} $data {
        # Weight by the previous numerator to fit the relative error
        if {$denominator eq ""} {
            set weight $first
        } else {
            set weight [expr {1.0 / ([fujis::model::cabs $value] * [fujis::model::cabs [fujis::model::peval $denominator $s]])}]
        }

        # Solve N(s) - H s (a1 + a2 s + a3 s^2) = H for b0, b1, a1, a2 and a3
        set columns [list {1.0 0.0} $s]
        set term [fujis::model::cmul $value $s]
        for {set order 1} {$order <= 3} {incr order} {
            lappend columns [list [expr {-[lindex $term 0]}] [expr {-[lindex $term 1]}]]
            set term [fujis::model::cmul $term $s]
        }
        foreach part {0 1} {
            accumulate matrix vector [lmap column $columns {expr {[lindex $column $part] * $weight}}] \
                [expr {[lindex $value $part] * $weight}]
        }
    }
    return [normal $matrix $vector]
}

# Split a cubic denominator into a real pole and a pair
proc fujis::fit::poles {denominator hertz} {
    if {[catch {fujis::model::roots $denominator} roots]} {
        error "the roots of the fitted denominator did not converge"
    }
    foreach root $roots {
        lassign $root real imag
        if {$real >= 0} {
            error "the fitted denominator has a root in the right half plane at [format {%.4g%+.4gj} [expr {$real * $hertz}] [expr {$imag * $hertz}]] Hz, so the response is not that of a stable amplifier"
        }
    }
    set real_poles {}
    set complex_poles {}
    foreach root $roots {
        if {[lindex $root 1] == 0} {
            lappend real_poles [expr {-[lindex $root 0]}]
        } else {
            lappend complex_poles $root
        }
    }

    # Take the real pole and the complex pair
    if {[llength $real_poles] ni {1 3}} {
        error "the fitted denominator has [llength $real_poles] real roots of three, which no real cubic has"
    }
    if {[llength $real_poles] == 1} {
        lassign [lindex $complex_poles 0] real imag
        set natural [expr {hypot($real, $imag)}]
        return [list [lindex $real_poles 0] $natural [expr {$natural / (-2.0 * $real)}]]
    }

    # Or the lowest real pole and the other two as a pair
    lassign [lsort -real $real_poles] w1 w2 w3
    set natural [expr {sqrt($w2 * $w3)}]
    return [list $w1 $natural [expr {$natural / ($w2 + $w3)}]]
}

# Parameters from their logarithms
proc fujis::fit::unpack {sign vector} {
    lassign $vector gain w1 zeta wn q
    return [list [expr {$sign * exp($gain)}] [expr {exp($w1)}] $zeta [expr {exp($wn)}] [expr {exp($q)}]]
}

# Refine by Levenberg-Marquardt on log magnitude and phase
proc fujis::fit::refine {parameters data} {
    variable unknowns
    variable steps
    variable settled

    # Step the logarithms of w1, wn and Q, which keeps every pole in the left half plane
    lassign $parameters gain w1 zeta wn q
    set sign [expr {$gain < 0 ? -1.0 : 1.0}]
    set vector [list [expr {log(abs($gain))}] [expr {log($w1)}] $zeta [expr {log($wn)}] [expr {log($q)}]]
    set cost [cost $parameters $data]
    set damping 1e-3

    for {set step 1} {$step <= $steps} {incr step} {
        lassign [unpack $sign $vector] gain w1 zeta wn q

        # Build the normal equations of the log error
        set matrix [lrepeat $unknowns [lrepeat $unknowns 0.0]]
        set gradient [lrepeat $unknowns 0.0]
        foreach {s value} $data {
            set ratio [fujis::model::cdiv [evaluate [list $gain $w1 $zeta $wn $q] $s] $value]
            set error [list [expr {log([fujis::model::cabs $ratio])}] [expr {atan2([lindex $ratio 1], [lindex $ratio 0])}]]
            lassign $s sr si
            set pole [fujis::model::cdiv [list [expr {$sr / $w1}] [expr {$si / $w1}]] [list [expr {1.0 + $sr / $w1}] [expr {$si / $w1}]]]
            set zero [fujis::model::cdiv $s [list [expr {1.0 + $zeta * $sr}] [expr {$zeta * $si}]]]
            set linear [list [expr {$sr / ($wn * $q)}] [expr {$si / ($wn * $q)}]]
            set square [fujis::model::cmul $s $s]
            set square [list [expr {[lindex $square 0] / ($wn * $wn)}] [expr {[lindex $square 1] / ($wn * $wn)}]]
            set quadratic [list [expr {1.0 + [lindex $linear 0] + [lindex $square 0]}] [expr {[lindex $linear 1] + [lindex $square 1]}]]
            set natural [fujis::model::cdiv [list [expr {[lindex $linear 0] + 2 * [lindex $square 0]}] \
                [expr {[lindex $linear 1] + 2 * [lindex $square 1]}]] $quadratic]
            set damped [fujis::model::cdiv $linear $quadratic]
            set derivatives [list {1.0 0.0} $pole $zero $natural $damped]
            foreach part {0 1} {
                accumulate matrix gradient [lmap derivative $derivatives {lindex $derivative $part}] [expr {-[lindex $error $part]}]
            }
        }

        # Raise the damping until the cost falls
        while 1 {
            set trial_matrix $matrix
            for {set index 0} {$index < $unknowns} {incr index} {
                lset trial_matrix $index $index [expr {[lindex $matrix $index $index] * (1.0 + $damping)}]
            }
            set change [normal $trial_matrix $gradient]
            set trial [lmap value $vector delta $change {expr {$value + $delta}}]
            if {![catch {cost [unpack $sign $trial] $data} trial_cost] && $trial_cost <= $cost} {
                break
            }
            set damping [expr {$damping * 10.0}]
            if {$damping > 1e12} {
                # No step lowers the cost, so the fit already sits at its minimum
                return [unpack $sign $vector]
            }
        }
        set falling [expr {$cost - $trial_cost}]
        set vector $trial
        set cost $trial_cost
        set damping [expr {max($damping / 10.0, 1e-12)}]
        set moved [tcl::mathfunc::max {*}[lmap delta $change {expr {abs($delta)}}]]
        if {$moved < $settled || $falling <= $settled * $cost} {
            return [unpack $sign $vector]
        }
    }
    error "the refinement did not settle within $steps steps"
}

# Fit one real pole, one real zero and a pair to an AC response
proc fujis::fit::response {points args} {
    variable pi
    variable unknowns
    variable passes
    variable tolerance
    variable limit
    set options [fujis::options $args [list -low 0 -high inf -limit $limit] fujis::fit::response]
    foreach name {-low -limit} {
        set value [dict get $options $name]
        if {![fujis::finite $value] || $value < 0} {
            error "fujis::fit::response: $name must be a number of 0 or more, got \"$value\""
        }
    }
    set low [dict get $options -low]
    set high [dict get $options -high]
    if {$high ne "inf" && (![fujis::finite $high] || $high <= $low)} {
        error "fujis::fit::response: -high must be a number above -low, got \"$high\""
    }

    # Check the points and keep those in the band
    set used {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "fujis::fit::response: the point \"$point\" is not a frequency with real and imaginary parts"
        }
        foreach value $point {
            if {![fujis::finite $value]} {
                error "fujis::fit::response: the point \"$point\" holds \"$value\", which is not a finite number"
            }
        }
        lassign $point frequency real imag
        if {$frequency <= 0} {
            error "fujis::fit::response: the point \"$point\" has a frequency that is not positive"
        }
        if {hypot($real, $imag) == 0} {
            error "fujis::fit::response: the response is zero at $frequency Hz, so its relative error is undefined"
        }
        if {$frequency >= $low && ($high eq "inf" || $frequency <= $high)} {
            lappend used [list [expr {double($frequency)}] [expr {double($real)}] [expr {double($imag)}]]
        }
    }
    if {[llength $used] < $unknowns} {
        error "fujis::fit::response: [llength $used] points lie in the band, fewer than the $unknowns unknowns of the fit"
    }

    # Scale frequencies by the band's geometric mean
    set frequencies [lsort -real [lmap point $used {lindex $point 0}]]
    set scale [expr {2 * $pi * sqrt([lindex $frequencies 0] * [lindex $frequencies end])}]
    set hertz [expr {$scale / (2 * $pi)}]
    set data {}
    foreach point $used {
        lassign $point frequency real imag
        lappend data [list 0.0 [expr {2 * $pi * $frequency / $scale}]] [list $real $imag]
    }

    # Iterate Sanathanan-Koerner until the fitted response stops moving
    set denominator {}
    set previous {}
    set converged 0
    for {set pass 1} {$pass <= $passes && !$converged} {incr pass} {
        if {[catch {linear $data $denominator} found]} {
            error "fujis::fit::response: $found"
        }
        lassign $found b0 b1 a1 a2 a3
        set denominator [list 1.0 $a1 $a2 $a3]
        set fitted {}
        set moved 0.0
        foreach {s value} $data {
            set estimate [fujis::model::cdiv [fujis::model::peval [list $b0 $b1] $s] [fujis::model::peval $denominator $s]]
            if {[llength $previous]} {
                lassign [lindex $previous [llength $fitted]] real imag
                set difference [list [expr {[lindex $estimate 0] - $real}] [expr {[lindex $estimate 1] - $imag}]]
                set moved [expr {max($moved, [fujis::model::cabs $difference] / [fujis::model::cabs $value])}]
            }
            lappend fitted $estimate
        }
        set converged [expr {[llength $previous] && $moved < $tolerance}]
        set previous $fitted
    }
    if {!$converged} {
        error "fujis::fit::response: the pole and zero iteration did not converge within $passes passes"
    }
    if {$a3 == 0 || $b0 == 0} {
        error "fujis::fit::response: the fitted response has no gain or no third pole"
    }
    if {[catch {poles $denominator $hertz} found]} {
        error "fujis::fit::response: $found"
    }
    lassign $found w1 wn q

    # Refine on log magnitude and phase
    if {[catch {refine [list $b0 $w1 [expr {$b1 / $b0}] $wn $q] $data} parameters]} {
        error "fujis::fit::response: $parameters"
    }
    lassign $parameters gain w1 zeta wn q
    set residual [residual $parameters $data]
    if {$residual > [dict get $options -limit]} {
        error "fujis::fit::response: the fit's rms relative error is [format %.3g $residual], above the limit of [dict get $options -limit], so the response is not one real pole, one zero and a pair"
    }

    # Report in hertz. A positive fz_hz is a left half-plane zero at s = -2 pi fz_hz,
    # the sign of the indirect closed form gmc/(2 pi Cc), and a negative one is a
    # right half-plane zero. Note that the miller_rz closed form takes the opposite sign.
    set result [dict create a0 $gain a0_db [expr {20 * log10(abs($gain))}] f1_hz [expr {$w1 * $hertz}] \
        fz_hz [expr {$zeta == 0 ? "inf" : $hertz / $zeta}] fn_hz [expr {$wn * $hertz}] q $q]

    # Give the pair's two real poles below a Q of one half
    if {$q < 0.5} {
        set root [expr {sqrt(1.0 - 4 * $q * $q)}]
        dict set result kind real
        dict set result real_hz [list [expr {$wn * $hertz * (1.0 - $root) / (2 * $q)}] [expr {$wn * $hertz * (1.0 + $root) / (2 * $q)}]]
    } else {
        dict set result kind complex
        dict set result real_hz {}
    }
    dict set result residual $residual
    dict set result points [llength $used]
    dict set result passes [expr {$pass - 1}]
    return $result
}
