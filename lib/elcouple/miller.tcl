# Miller-factor solvers

namespace eval ::elcouple::miller {
    namespace export swing bounds bracket ramp_value delta interp slope spanning \
        fixed_point newton scan solve

    variable tolerance 1e-5
    variable spacing 0.005
    variable limit [dict create fixed_point 60 newton 20]

    # Steps of one sign after which the fixed point doubles its factor back toward 1
    variable recovery 2

    # Largest share by which the fixed point's Ceff may differ from Newton-Raphson's
    variable agreement 0.001
}

# Input checks

proc ::elcouple::miller::finite {where name value} {
    if {![string is double -strict $value]} {
        error "miller::$where: $name '$value' is not a finite number"
    }
    if {[catch {expr {abs($value) < Inf}} inside] || !$inside} {
        error "miller::$where: $name '$value' is not a finite number"
    }
    return $value
}

proc ::elcouple::miller::capacitances {where cmin cmax} {
    finite $where CMIN $cmin
    finite $where CMAX $cmax
    if {$cmin <= 0 || $cmin >= $cmax} {
        error "miller::$where: bracket \[$cmin, $cmax\] must satisfy 0 < CMIN < CMAX"
    }
}

# Evaluate g and f

# Run g at global level, because the names here (scan, interp, f, g) would
# otherwise shadow commands of the same name that a caller's g relies on.
proc ::elcouple::miller::g {where command capacitance} {
    if {[catch {uplevel #0 [linsert $command end $capacitance]} value]} {
        error "miller::$where: g failed at C = $capacitance: $value"
    }
    finite $where "g($capacitance)" $value
    return [expr {double($value)}]
}

proc ::elcouple::miller::f {where command capacitance} {
    return [expr {[g $where $command $capacitance] - $capacitance}]
}

proc ::elcouple::miller::clip {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

proc ::elcouple::miller::converged {residual capacitance} {
    variable tolerance
    return [expr {abs($residual) < $tolerance * abs($capacitance)}]
}

# Thresholds and bounds

proc ::elcouple::miller::swing {edge pct} {
    finite swing PCT $pct
    if {$pct <= 0 || $pct >= 100} {
        error "miller::swing: threshold $pct% must lie strictly between 0 and 100"
    }
    switch -exact -- $edge {
        rise { return [expr {$pct / 100.0}] }
        fall { return [expr {(100.0 - $pct) / 100.0}] }
        default { error "miller::swing: edge '$edge' must be rise or fall" }
    }
}

proc ::elcouple::miller::bounds {share} {
    finite bounds SHARE $share
    if {$share <= 0 || $share > 1} {
        error "miller::bounds: swing share $share must lie in (0, 1]"
    }
    set reach [expr {1.0 / $share}]
    return [list [expr {1.0 - $reach}] [expr {1.0 + $reach}]]
}

proc ::elcouple::miller::bracket {cv cxlist lo hi floor} {
    finite bracket CV $cv
    finite bracket LO $lo
    finite bracket HI $hi
    finite bracket FLOOR $floor
    if {$lo >= $hi} {
        error "miller::bracket: factor bounds \[$lo, $hi\] are not increasing"
    }

    # Sum the coupling capacitors
    set total 0.0
    foreach cx $cxlist {
        finite bracket "coupling capacitance" $cx
        if {$cx < 0} {
            error "miller::bracket: coupling capacitance $cx is negative"
        }
        set total [expr {$total + $cx}]
    }

    set cmax [expr {$cv + $hi * $total}]
    set cmin [expr {max($cv + $lo * $total, $floor)}]
    if {$cmin >= $cmax} {
        error "miller::bracket: bracket \[$cmin, $cmax\] is empty (Cv $cv, coupling $total, floor $floor)"
    }
    return [list $cmin $cmax]
}

# Aggressor ramps

proc ::elcouple::miller::ramp_value {ramp time} {
    foreach key {start end from to} {
        if {[catch {dict get $ramp $key} value]} {
            error "miller::ramp_value: ramp '$ramp' has no $key"
        }
        finite ramp_value "ramp $key" $value
        set $key $value
    }
    finite ramp_value T $time
    if {$end <= $start} {
        error "miller::ramp_value: ramp ends at $end, not after its start $start"
    }

    if {$time <= $start} {
        return [expr {double($from)}]
    }
    if {$time >= $end} {
        return [expr {double($to)}]
    }
    return [expr {$from + ($to - $from) * ($time - $start) / ($end - $start)}]
}

proc ::elcouple::miller::delta {ramp start threshold} {
    return [expr {[ramp_value $ramp $threshold] - [ramp_value $ramp $start]}]
}

# Tables

proc ::elcouple::miller::interp {xs ys x} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "miller::interp: XS has $count points but YS has [llength $ys]"
    }
    if {$count < 2} {
        error "miller::interp: a table needs at least 2 points, got $count"
    }
    foreach value $xs { finite interp "grid point" $value }
    foreach value $ys { finite interp "table value" $value }
    finite interp X $x
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $xs $index] <= [lindex $xs $index-1]} {
            error "miller::interp: XS is not strictly increasing at point $index ([lindex $xs $index-1], [lindex $xs $index])"
        }
    }

    # Pick the interval, extending the first and last ones
    set index 1
    while {$index < $count - 1 && $x > [lindex $xs $index]} {
        incr index
    }
    set x0 [lindex $xs $index-1]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys $index-1]
    set y1 [lindex $ys $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# Slope of g

proc ::elcouple::miller::slope {command capacitance {cmin {}} {cmax {}}} {
    variable spacing
    finite slope C $capacitance
    if {$capacitance <= 0} {
        error "miller::slope: C $capacitance must be positive"
    }

    # Clip the difference points to the bracket, if one is given
    set offset [expr {$spacing * $capacitance}]
    set below [expr {$capacitance - $offset}]
    set above [expr {$capacitance + $offset}]
    if {$cmin ne {} || $cmax ne {}} {
        capacitances slope $cmin $cmax
        if {$capacitance < $cmin || $capacitance > $cmax} {
            error "miller::slope: C $capacitance lies outside \[$cmin, $cmax\]"
        }
        set below [expr {max($below, $cmin)}]
        set above [expr {min($above, $cmax)}]
    }

    set rise [expr {[g slope $command $above] - [g slope $command $below]}]
    return [expr {$rise / ($above - $below)}]
}

# Solvers

proc ::elcouple::miller::result {root converged iterations residual} {
    return [dict create root $root converged $converged \
        iterations $iterations residual $residual]
}

# Factor of the next step of the fixed point, from its last two residuals
#
# The factor is halved where the residual changed sign, and doubled back toward 1 once the
# residual has kept its sign for the recovery count of steps. KEPT counts those steps, and the
# factor and the new count are returned.
proc ::elcouple::miller::Relax {weight kept residual previous} {
    variable recovery
    if {$residual * $previous < 0} {
        return [list [expr {$weight / 2.0}] 0]
    }
    if {$residual * $previous > 0 && [incr kept] >= $recovery && $weight < 1.0} {
        return [list [expr {$weight * 2.0}] 0]
    }
    return [list $weight $kept]
}

# Fixed point of the map, under-relaxed: C + w (g(C) - C), with w from Relax
#
# Where g' at the root lies below -1 the plain update C = g(C) swings ever further round the
# root. Each halving moves the step's gain 1 + w (g' - 1) halfway to 1, so after a few the gain
# lies between 0 and 1 and the iterates close on the root from one side. The factor is doubled
# back once the residual keeps its sign, because nets solved together halve it on swings that a
# neighbour causes and then crawl. It is taken from the signs of the residuals alone, never
# from a slope. The result's relaxation is the factor of the last step.
proc ::elcouple::miller::fixed_point {command cmin cmax start} {
    variable limit
    capacitances fixed_point $cmin $cmax
    finite fixed_point START $start

    set capacitance [clip $start $cmin $cmax]
    set residual [f fixed_point $command $capacitance]
    set previous $residual
    set weight 1.0
    set kept 0
    set iterations 0
    while {![converged $residual $capacitance]} {
        if {$iterations == [dict get $limit fixed_point]} {
            return [dict merge [result $capacitance 0 $iterations $residual] [dict create relaxation $weight]]
        }
        lassign [Relax $weight $kept $residual $previous] weight kept
        set capacitance [clip [expr {$capacitance + $weight * $residual}] $cmin $cmax]
        set previous $residual
        set residual [f fixed_point $command $capacitance]
        incr iterations
    }
    return [dict merge [result $capacitance 1 $iterations $residual] [dict create relaxation $weight]]
}

proc ::elcouple::miller::newton {command cmin cmax start} {
    variable limit
    capacitances newton $cmin $cmax
    finite newton START $start

    # Check that the bracket holds a root
    set low $cmin
    set high $cmax
    set lowValue [f newton $command $low]
    set highValue [f newton $command $high]
    if {$lowValue < 0 || ($highValue > 0 && ![converged $highValue $high])} {
        error "miller::newton: f is $lowValue at $low and $highValue at $high, so \[$low, $high\] brackets no root"
    }

    set capacitance [clip $start $cmin $cmax]
    set residual [f newton $command $capacitance]
    set iterations 0
    while {![converged $residual $capacitance]} {
        if {$iterations == [dict get $limit newton]} {
            return [result $capacitance 0 $iterations $residual]
        }

        # Shrink the bracket around the root
        if {$residual >= 0} {
            set low $capacitance
            set lowValue $residual
        } else {
            set high $capacitance
            set highValue $residual
        }

        # Take a bracket end that the step reaches when f there is within the stop, because g
        # flat at a factor bound puts the root exactly on that end; otherwise bisect when the
        # step leaves the bracket
        set derivative [expr {[slope $command $capacitance $cmin $cmax] - 1.0}]
        set update {}
        if {$derivative != 0} {
            set update [expr {$capacitance - $residual / $derivative}]
        }
        if {$update ne {} && $update <= $low && [converged $lowValue $low]} {
            set update $low
        } elseif {$update ne {} && $update >= $high && [converged $highValue $high]} {
            set update $high
        } elseif {$update eq {} || $update <= $low || $update >= $high} {
            set update [expr {0.5 * ($low + $high)}]
        }

        set capacitance $update
        set residual [f newton $command $capacitance]
        incr iterations
    }
    return [result $capacitance 1 $iterations $residual]
}

# Root scan

proc ::elcouple::miller::scan {command grid} {
    if {[llength $grid] < 2} {
        error "miller::scan: grid '$grid' needs at least 2 points"
    }
    set previous {}
    foreach point $grid {
        finite scan "grid point" $point
        if {$previous ne {} && $point <= $previous} {
            error "miller::scan: grid is not strictly increasing at $previous, $point"
        }
        set previous $point
    }

    # Count crossings between points and each run of zeros once, a zero being a residual within the stop
    set changes 0
    set intervals {}
    set lastPoint {}
    set lastSign 0
    set zeroStart {}
    foreach point $grid {
        set value [f scan $command $point]
        set sign [expr {[converged $value $point] ? 0 : ($value > 0 ? 1 : -1)}]
        if {$sign == 0} {
            if {$zeroStart eq {}} {
                set zeroStart $point
                incr changes
                lappend intervals [list $point $point]
            } else {
                lset intervals end 1 $point
            }
        } else {
            if {$zeroStart eq {} && $lastSign != 0 && $sign != $lastSign} {
                incr changes
                lappend intervals [list $lastPoint $point]
            }
            set zeroStart {}
            set lastSign $sign
        }
        set lastPoint $point
    }
    return [dict create changes $changes intervals $intervals]
}

# Grid points inside a bracket, with both of its ends
proc ::elcouple::miller::spanning {where grid cmin cmax} {
    set points [list $cmin]
    foreach point $grid {
        finite $where "grid point" $point
        if {$point > $cmin && $point < $cmax} {
            lappend points $point
        }
    }
    lappend points $cmax
    return [lsort -real -unique $points]
}

# Full solve

proc ::elcouple::miller::solve {command cmin cmax grid {above error}} {
    capacitances solve $cmin $cmax
    if {$above ni {error outside}} {
        error "miller::solve: a case above Cmax is either an error or outside, not '$above'"
    }
    set answer [dict create outside 0 side {} changes {} fp {} nr {} slope {} agreement {} ceff {}]

    # Report a case below the bracket without solving it
    set lowValue [f solve $command $cmin]
    if {$lowValue < 0} {
        dict set answer outside 1
        dict set answer side low
        return $answer
    }
    set highValue [f solve $command $cmax]
    # Take a residual within the stop at Cmax as a root there, because a factor exactly at its
    # upper bound leaves f(Cmax) a rounding error above zero
    # A caller whose start term can lift g past Cmax takes such a case as outside the model
    if {$highValue > 0 && ![converged $highValue $cmax]} {
        if {$above eq "outside"} {
            dict set answer outside 1
            dict set answer side high
            return $answer
        }
        error "miller::solve: f(Cmax) = $highValue is positive at Cmax $cmax, which the charge bounds rule out, so g gave a factor above its upper bound"
    }

    dict set answer changes [dict get [scan $command [spanning solve $grid $cmin $cmax]] changes]

    set fixed [fixed_point $command $cmin $cmax $cmax]
    set nr [newton $command $cmin $cmax $cmax]
    if {![dict get $nr converged]} {
        error "miller::solve: Newton-Raphson did not converge in \[$cmin, $cmax\], last iterate [dict get $nr root] with f = [dict get $nr residual]"
    }
    set root [dict get $nr root]
    set gradient [slope $command $root $cmin $cmax]
    dict set answer fp $fixed
    dict set answer nr $nr
    dict set answer slope $gradient
    dict set answer ceff $root
    if {[dict get $fixed converged]} {
        dict set answer agreement [expr {abs([dict get $fixed root] - $root) / $root}]
    }
    return $answer
}

# Solvers of several nets solved together
#
# COMMAND takes a list of capacitances, one per net, and returns g of every net at once. Both
# solvers look for C = g(C) with g held to each net's bracket, so a net whose start term lifts g
# past Cmax, or whose factor takes it below Cmin, rests at that end while the others converge.

proc ::elcouple::miller::G {where command capacitances} {
    if {[catch {uplevel #0 [linsert $command end $capacitances]} values]} {
        error "miller::$where: g failed at C = $capacitances: $values"
    }
    if {[llength $values] != [llength $capacitances]} {
        error "miller::$where: g gave [llength $values] values for [llength $capacitances] nets"
    }
    foreach value $values {
        finite $where "g" $value
    }
    return $values
}

# Residuals of the map held to the brackets, so that a net whose g lies beyond an end rests there
proc ::elcouple::miller::Residuals {where command capacitances cmins cmaxs} {
    return [lmap value [G $where $command $capacitances] capacitance $capacitances cmin $cmins cmax $cmaxs {
        expr {[clip $value $cmin $cmax] - $capacitance}
    }]
}

proc ::elcouple::miller::AllConverged {residuals capacitances} {
    foreach residual $residuals capacitance $capacitances {
        if {![converged $residual $capacitance]} {
            return 0
        }
    }
    return 1
}

proc ::elcouple::miller::Box {where cmins cmaxs start} {
    if {[llength $cmins] != [llength $cmaxs] || [llength $start] != [llength $cmins] || [llength $cmins] == 0} {
        error "miller::$where: brackets and start must give one value per net"
    }
    foreach cmin $cmins cmax $cmaxs value $start {
        capacitances $where $cmin $cmax
        finite $where START $value
    }
    return [lmap value $start cmin $cmins cmax $cmaxs {clip $value $cmin $cmax}]
}

proc ::elcouple::miller::Norm {residuals capacitances} {
    set largest 0.0
    foreach residual $residuals capacitance $capacitances {
        set largest [expr {max($largest, abs($residual) / $capacitance)}]
    }
    return $largest
}

# Fixed point that updates every net at once from the last iterate, each net under-relaxed as
# fixed_point does with a factor of its own, taken from that net's own residuals. The result's
# relaxation lists the factors of the last step.
proc ::elcouple::miller::fixed_point_all {command cmins cmaxs start} {
    variable limit
    set capacitances [Box fixed_point_all $cmins $cmaxs $start]
    set residuals [Residuals fixed_point_all $command $capacitances $cmins $cmaxs]
    set previous $residuals
    set weights [lrepeat [llength $capacitances] 1.0]
    set kept [lrepeat [llength $capacitances] 0]
    set iterations 0
    while {![AllConverged $residuals $capacitances]} {
        if {$iterations == [dict get $limit fixed_point]} {
            return [dict merge [result $capacitances 0 $iterations $residuals] [dict create relaxation $weights]]
        }
        set steps [lmap weight $weights count $kept residual $residuals before $previous {
            Relax $weight $count $residual $before
        }]
        set weights [lmap step $steps {lindex $step 0}]
        set kept [lmap step $steps {lindex $step 1}]
        set capacitances [lmap capacitance $capacitances residual $residuals weight $weights \
                cmin $cmins cmax $cmaxs {
            clip [expr {$capacitance + $weight * $residual}] $cmin $cmax
        }]
        set previous $residuals
        set residuals [Residuals fixed_point_all $command $capacitances $cmins $cmaxs]
        incr iterations
    }
    return [dict merge [result $capacitances 1 $iterations $residuals] [dict create relaxation $weights]]
}

# Solve A x = b by Gaussian elimination with partial pivoting
proc ::elcouple::miller::linear {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "miller::linear: the Jacobian is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / double([lindex $matrix $column $column])}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $solution $index]}]
        }
        lset solution $row [expr {$sum / double([lindex $matrix $row $row])}]
    }
    return $solution
}

# Newton-Raphson over every net, with a forward-difference Jacobian
#
# A step that does not shrink the largest relative residual is halved, up to ten times, because
# g is piecewise linear in each net's capacitance and a full step can overshoot a kink.
proc ::elcouple::miller::newton_all {command cmins cmaxs start} {
    variable limit
    variable spacing
    set capacitances [Box newton_all $cmins $cmaxs $start]
    set residuals [Residuals newton_all $command $capacitances $cmins $cmaxs]
    set size [llength $capacitances]
    set iterations 0
    while {![AllConverged $residuals $capacitances]} {
        if {$iterations == [dict get $limit newton]} {
            return [result $capacitances 0 $iterations $residuals]
        }

        # Difference each net's capacitance toward the inside of its bracket
        set jacobian {}
        for {set row 0} {$row < $size} {incr row} {
            lappend jacobian [lrepeat $size 0.0]
        }
        for {set column 0} {$column < $size} {incr column} {
            set value [lindex $capacitances $column]
            set step [expr {$spacing * $value}]
            if {$value + $step > [lindex $cmaxs $column]} {
                set step [expr {-$step}]
            }
            set moved [lreplace $capacitances $column $column [expr {$value + $step}]]
            set shifted [Residuals newton_all $command $moved $cmins $cmaxs]
            for {set row 0} {$row < $size} {incr row} {
                lset jacobian $row $column [expr {([lindex $shifted $row] - [lindex $residuals $row]) / $step}]
            }
        }
        set delta [linear $jacobian [lmap residual $residuals {expr {-$residual}}]]

        # Halve a step that does not reduce the residual, and take the plain update where
        # ten halvings do not, because a kink of g can leave the step no descent
        set before [Norm $residuals $capacitances]
        set scale 1.0
        set reduced 0
        for {set halving 0} {$halving <= 10} {incr halving} {
            set trial [lmap capacitance $capacitances change $delta cmin $cmins cmax $cmaxs {
                clip [expr {$capacitance + $scale * $change}] $cmin $cmax
            }]
            set trialResiduals [Residuals newton_all $command $trial $cmins $cmaxs]
            if {[Norm $trialResiduals $trial] < $before} {
                set reduced 1
                break
            }
            set scale [expr {$scale / 2.0}]
        }
        if {!$reduced} {
            set trial [lmap capacitance $capacitances residual $residuals {expr {$capacitance + $residual}}]
            set trialResiduals [Residuals newton_all $command $trial $cmins $cmaxs]
        }
        set capacitances $trial
        set residuals $trialResiduals
        incr iterations
    }
    return [result $capacitances 1 $iterations $residuals]
}
