# Miller-factor solver tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

# Helpers

proc fF {value} {
    return [expr {$value * 1e-15}]
}

proc near {actual expected {tolerance 1e-12}} {
    if {$expected == 0} {
        return [expr {abs($actual) <= $tolerance}]
    }
    return [expr {abs($actual - $expected) <= $tolerance * abs($expected)}]
}

proc pairNear {actual expected} {
    foreach a $actual e $expected {
        if {![near $a $e]} { return 0 }
    }
    return [expr {[llength $actual] == [llength $expected]}]
}

proc relative {actual expected} {
    return [expr {abs($actual - $expected) / abs($expected)}]
}

# Linear map g(C) = r + k (C - r)
proc linear {root gain capacitance} {
    return [expr {$root + $gain * ($capacitance - $root)}]
}

# Fail any call of g outside the bracket
proc guarded {cmin cmax inner capacitance} {
    if {$capacitance < $cmin || $capacitance > $cmax} {
        error "g called at $capacitance outside \[$cmin, $cmax\]"
    }
    return [{*}$inner $capacitance]
}

# Same-direction case: Cv 30f, Cx 40f, factor 1 - beta flat at -1 above 100f
proc sameDirection {capacitance} {
    set factor [::elcouple::miller::interp \
        [list [fF 1] [fF 80] [fF 100] [fF 150]] {0.7375 -0.25 -1 -1} $capacitance]
    return [expr {[fF 30] + $factor * [fF 40]}]
}

# Three roots at 20f, 50f and 100f
proc threeRoots {capacitance} {
    set x [expr {$capacitance / 1e-15}]
    return [expr {$capacitance - [fF [expr {1e-4 * ($x - 20) * ($x - 50) * ($x - 100)}]]}]
}

# Zero-slope root at r, f = -s e |e| in fF
proc flatRoot {scale root capacitance} {
    set offset [expr {($capacitance - $root) / 1e-15}]
    return [expr {$capacitance - [fF [expr {$scale * $offset * abs($offset)}]]}]
}

# Narrow bracket where both difference points clip, so f' is the chord
# slope -50/9 against a local slope of -1 and Newton contracts by 0.82.
proc chord {capacitance} {
    set xs [list [fF 1000] [fF 1001] [fF 1003] [fF 1004]]
    set ys [list [expr {100.0 / 9}] 1 -1 [expr {-100.0 / 9}]]
    return [expr {$capacitance + [fF [::elcouple::miller::interp $xs $ys $capacitance]]}]
}

# Tabulated f on a grid, for the scan tests
proc tabulated {xs fs capacitance} {
    set index [lsearch -exact -real $xs $capacitance]
    if {$index < 0} { error "no f at $capacitance" }
    return [expr {$capacitance + [lindex $fs $index]}]
}

# Map with a kink at its root, slope BELOW under it and ABOVE over it
proc kinked {root below above capacitance} {
    if {$capacitance < $root} {
        return [linear $root $below $capacitance]
    }
    return [linear $root $above $capacitance]
}

# Record each C at which g is evaluated
proc counted {inner capacitance} {
    lappend ::evaluations $capacitance
    return [{*}$inner $capacitance]
}

# Run the fixed point on INNER and keep its evaluations
proc traced {inner cmin cmax start} {
    set ::evaluations {}
    return [::elcouple::miller::fixed_point [list counted $inner] $cmin $cmax $start]
}

# Sign of the residual at each evaluation, as a string of -, + and 0
proc residualSigns {inner} {
    set signs ""
    foreach capacitance $::evaluations {
        set residual [expr {[{*}$inner $capacitance] - $capacitance}]
        append signs [expr {$residual > 0 ? "+" : ($residual < 0 ? "-" : "0")}]
    }
    return $signs
}

# Factor of each step, taken from the evaluations, so only right for a step that is not clipped
proc stepFactors {inner} {
    set factors {}
    foreach before [lrange $::evaluations 0 end-1] after [lrange $::evaluations 1 end] {
        set residual [expr {[{*}$inner $before] - $before}]
        lappend factors [format %.6g [expr {($after - $before) / $residual}]]
    }
    return $factors
}

# Start whose residual passes the stop exactly on iteration N, for an update
# that shrinks the error by RATIO on a linear map of slope GAIN
proc capStart {root gain ratio count margin} {
    set threshold [expr {1e-5 * $root / ((1.0 - $gain) - 1e-5)}]
    return [expr {$root + $margin * $threshold / pow($ratio, $count)}]
}

set cmin [fF 1]
set cmax [fF 150]
set root [fF 60]
set grid {}
foreach value {1 2 5 10 20 30 40 50 60 70 80 90 100 120 150} {
    lappend grid [fF $value]
}

puts "miller: swing and bounds"

test miller-1.1 {swing share for both edges} -body {
    list [::elcouple::miller::swing rise 20] [::elcouple::miller::swing fall 20] \
        [::elcouple::miller::swing rise 50] [::elcouple::miller::swing fall 50] \
        [::elcouple::miller::swing rise 80] [::elcouple::miller::swing fall 80]
} -result {0.2 0.8 0.5 0.5 0.8 0.2}

test miller-1.2 {bounds at 20, 50 and 80 percent for both edges} -body {
    set answer {}
    foreach edge {rise fall} {
        foreach pct {20 50 80} {
            lappend answer [::elcouple::miller::bounds [::elcouple::miller::swing $edge $pct]]
        }
    }
    set expected {{-4 6} {-1 3} {-0.25 2.25} {-0.25 2.25} {-1 3} {-4 6}}
    set matches {}
    foreach got $answer want $expected {
        lappend matches [pairNear $got $want]
    }
    set matches
} -result {1 1 1 1 1 1}

test miller-1.3 {bounds at a full swing, the upper limit} -body {
    ::elcouple::miller::bounds 1
} -result {0.0 2.0}

test miller-1.4 {bounds just past the upper limit fails} -body {
    ::elcouple::miller::bounds 1.0000001
} -returnCodes error -match glob -result {*must lie in (0, 1]*}

test miller-1.5 {bounds at zero share fails} -body {
    ::elcouple::miller::bounds 0
} -returnCodes error -match glob -result {*must lie in (0, 1]*}

test miller-1.6 {bounds with a garbled share fails} -body {
    ::elcouple::miller::bounds 0.5x
} -returnCodes error -match glob -result {*not a finite number*}

test miller-1.7 {swing with an unknown edge fails} -body {
    ::elcouple::miller::swing up 50
} -returnCodes error -match glob -result {*edge 'up' must be rise or fall*}

test miller-1.8 {swing just inside both threshold limits} -body {
    list [near [::elcouple::miller::swing rise 0.001] 1e-5] \
        [near [::elcouple::miller::swing fall 99.999] 1e-5 1e-9]
} -result {1 1}

test miller-1.9 {swing at 0 and 100 percent fails} -body {
    list [catch {::elcouple::miller::swing rise 0}] [catch {::elcouple::miller::swing fall 100}]
} -result {1 1}

test miller-1.10 {swing with a missing threshold fails} -body {
    ::elcouple::miller::swing rise {}
} -returnCodes error -match glob -result {*not a finite number*}

puts "miller: bracket"

test miller-2.1 {bracket of the same-direction case takes the floor} -body {
    pairNear [::elcouple::miller::bracket [fF 30] [list [fF 40]] -1 3 [fF 1]] [list [fF 1] [fF 150]]
} -result 1

test miller-2.2 {bracket takes the charge bound when it is above the floor} -body {
    pairNear [::elcouple::miller::bracket [fF 100] [list [fF 40]] -1 3 [fF 1]] [list [fF 60] [fF 220]]
} -result 1

test miller-2.3 {bracket lower end, charge bound 10f against floors 9f and 11f} -body {
    list [pairNear [::elcouple::miller::bracket [fF 30] [list [fF 20]] -1 3 [fF 9]] [list [fF 10] [fF 90]]] \
        [pairNear [::elcouple::miller::bracket [fF 30] [list [fF 20]] -1 3 [fF 11]] [list [fF 11] [fF 90]]]
} -result {1 1}

test miller-2.4 {bracket sums several aggressors} -body {
    pairNear [::elcouple::miller::bracket [fF 30] [list [fF 10] [fF 30]] -4 6 [fF 1]] [list [fF 1] [fF 270]]
} -result 1

test miller-2.5 {bracket with a garbled coupling capacitance fails} -body {
    ::elcouple::miller::bracket [fF 30] {40f} -1 3 [fF 1]
} -returnCodes error -match glob -result {*coupling capacitance '40f' is not a finite number*}

test miller-2.6 {bracket with a negative coupling capacitance fails} -body {
    ::elcouple::miller::bracket [fF 30] [list [fF -40]] -1 3 [fF 1]
} -returnCodes error -match glob -result {*is negative*}

test miller-2.7 {bracket with a floor at Cmax fails} -body {
    ::elcouple::miller::bracket [fF 30] [list [fF 40]] -1 3 [fF 150]
} -returnCodes error -match glob -result {*is empty*}

test miller-2.8 {bracket with reversed factor bounds fails} -body {
    ::elcouple::miller::bracket [fF 30] [list [fF 40]] 3 -1 [fF 1]
} -returnCodes error -match glob -result {*not increasing*}

puts "miller: ramps"

set rising {start 100 end 200 from 0 to 1.8}
set falling {start 100 end 200 from 1.8 to 0}

test miller-3.1 {ramp_value of a rising ramp before, inside and after} -body {
    lmap time {50 100 125 150 200 250} {::elcouple::miller::ramp_value $rising $time}
} -result {0.0 0.0 0.45 0.9 1.8 1.8}

test miller-3.2 {ramp_value of a falling ramp before, inside and after} -body {
    lmap time {50 100 125 150 200 250} {::elcouple::miller::ramp_value $falling $time}
} -result {1.8 1.8 1.35 0.9 0.0 0.0}

test miller-3.3 {delta of a rising ramp for windows before, across and after it} -body {
    set pairs {{20 80} {50 150} {120 180} {150 250} {50 250} {220 280}}
    lmap pair $pairs {format %.6f [::elcouple::miller::delta $rising {*}$pair]}
} -result {0.000000 0.900000 1.080000 0.900000 1.800000 0.000000}

test miller-3.4 {delta of a falling ramp for windows before, across and after it} -body {
    set pairs {{20 80} {50 150} {120 180} {150 250} {50 250} {220 280}}
    lmap pair $pairs {format %.6f [::elcouple::miller::delta $falling {*}$pair]}
} -result {0.000000 -0.900000 -1.080000 -0.900000 -1.800000 0.000000}

test miller-3.5 {ramp without an end fails} -body {
    ::elcouple::miller::ramp_value {start 100 from 0 to 1.8} 150
} -returnCodes error -match glob -result {*has no end*}

test miller-3.6 {ramp with a garbled level fails} -body {
    ::elcouple::miller::ramp_value {start 100 end 200 from 0 to 1.8V} 150
} -returnCodes error -match glob -result {*ramp to '1.8V' is not a finite number*}

test miller-3.7 {ramp that ends at its start fails} -body {
    ::elcouple::miller::ramp_value {start 100 end 100 from 0 to 1.8} 150
} -returnCodes error -match glob -result {*not after its start*}

test miller-3.8 {delta at a garbled time fails} -body {
    ::elcouple::miller::delta $rising 50 late
} -returnCodes error -match glob -result {*T 'late' is not a finite number*}

puts "miller: interpolation"

set xs {1 2 4}
set ys {10 30 20}

test miller-4.1 {interp off the grid, in the last interval and on points} -body {
    lmap x {1.5 3 2 4 1} {::elcouple::miller::interp $xs $ys $x}
} -result {20.0 25.0 30.0 20.0 10.0}

test miller-4.2 {interp beyond both ends follows the end intervals} -body {
    lmap x {0 6} {::elcouple::miller::interp $xs $ys $x}
} -result {-10.0 10.0}

test miller-4.3 {interp with unsorted XS fails} -body {
    ::elcouple::miller::interp {1 4 2} $ys 3
} -returnCodes error -match glob -result {*not strictly increasing*}

test miller-4.4 {interp with a repeated point fails} -body {
    ::elcouple::miller::interp {1 2 2} $ys 3
} -returnCodes error -match glob -result {*not strictly increasing*}

test miller-4.5 {interp with a length mismatch fails} -body {
    ::elcouple::miller::interp $xs {10 30} 3
} -returnCodes error -match glob -result {*XS has 3 points but YS has 2*}

test miller-4.6 {interp with one point fails} -body {
    ::elcouple::miller::interp {1} {10} 1
} -returnCodes error -match glob -result {*at least 2 points*}

test miller-4.7 {interp at a non-numeric X fails} -body {
    ::elcouple::miller::interp $xs $ys abc
} -returnCodes error -match glob -result {*X 'abc' is not a finite number*}

test miller-4.8 {interp with a garbled table value fails} -body {
    ::elcouple::miller::interp $xs {10 thirty 20} 3
} -returnCodes error -match glob -result {*table value 'thirty'*}

puts "miller: slope"

proc square {capacitance} {
    return [expr {$capacitance * $capacitance / 1e-15}]
}

test miller-5.1 {slope by central difference is exact on a quadratic} -body {
    near [::elcouple::miller::slope square [fF 60]] 120 1e-9
} -result 1

test miller-5.2 {slope at Cmax is one-sided and stays inside the bracket} -body {
    set g [list guarded $cmin $cmax square]
    set value [::elcouple::miller::slope $g $cmax $cmin $cmax]
    near $value [expr {2 * 150 - 0.005 * 150}] 1e-9
} -result 1

test miller-5.3 {slope at Cmin is one-sided and stays inside the bracket} -body {
    set g [list guarded $cmin $cmax square]
    set value [::elcouple::miller::slope $g $cmin $cmin $cmax]
    near $value [expr {2 * 1 + 0.005 * 1}] 1e-9
} -result 1

test miller-5.4 {slope with g returning text fails} -body {
    ::elcouple::miller::slope {apply {{c} {return nan?}}} [fF 60]
} -returnCodes error -match glob -result {*is not a finite number*}

test miller-5.5 {slope with g raising an error fails} -body {
    ::elcouple::miller::slope {apply {{c} {error "table missing"}}} [fF 60]
} -returnCodes error -match glob -result {*g failed at C = *table missing*}

test miller-5.6 {slope at zero capacitance fails} -body {
    ::elcouple::miller::slope square 0
} -returnCodes error -match glob -result {*must be positive*}

test miller-5.7 {slope outside its bracket fails} -body {
    ::elcouple::miller::slope square [fF 200] $cmin $cmax
} -returnCodes error -match glob -result {*outside*}

puts "miller: linear maps"

test miller-6.1 {slope -0.5: Newton, fixed point and their agreement} -body {
    set g [list guarded $cmin $cmax [list linear $root -0.5]]
    set nr [::elcouple::miller::newton $g $cmin $cmax $cmax]
    set fp [::elcouple::miller::fixed_point $g $cmin $cmax $cmax]
    set answer [::elcouple::miller::solve $g $cmin $cmax $grid]
    list [dict get $nr converged] [expr {[relative [dict get $nr root] $root] < 1e-5}] \
        [dict get $fp converged] \
        [expr {[relative [dict get $fp root] [dict get $nr root]] < 1e-3}] \
        [expr {[dict get $answer agreement] < 1e-3}] [dict get $fp relaxation]
} -result {1 1 1 1 1 0.5}

test miller-6.2 {slope -3: the fixed point from Cmax converges in 3 iterations to Newton's root} -body {
    # The first step from Cmax is clipped to Cmin, then two sign changes leave a factor of 0.25,
    # whose step from 119f lands on 60f
    set g [list guarded $cmin $cmax [list linear $root -3]]
    set answer [::elcouple::miller::solve $g $cmin $cmax $grid]
    set fp [dict get $answer fp]
    list [expr {[relative [dict get $answer ceff] $root] < 1e-5}] \
        [dict get $fp converged] [dict get $fp iterations] \
        [near [dict get $answer slope] -3 1e-9] \
        [expr {[relative [dict get $fp root] $root] < 1e-5}] [expr {[dict get $answer agreement] < 1e-5}]
} -result {1 1 3 1 1 1}

test miller-6.3 {slope -0.95: the fixed point from Cmax converges in 6 iterations, its factor halved, doubled back and halved again} -body {
    # The first step is clipped to Cmin. Two steps of factor 0.5 keep the sign, so the factor is
    # doubled to 1, whose step of gain -0.95 changes the sign and halves it back to 0.5.
    set g [list guarded $cmin $cmax [list linear $root -0.95]]
    set answer [::elcouple::miller::solve $g $cmin $cmax $grid]
    set fp [dict get $answer fp]
    list [expr {[relative [dict get $answer ceff] $root] < 1e-5}] \
        [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation] \
        [expr {[relative [dict get $fp root] $root] < 1e-5}] [expr {[dict get $answer agreement] < 1e-3}]
} -result {1 1 6 0.5 1 1}

test miller-6.4 {slope +0.95: the residual stop leaves the root within 0.1%} -body {
    set g [list guarded $cmin $cmax [list linear $root 0.95]]
    set fp [::elcouple::miller::fixed_point $g $cmin $cmax [expr {$root * 1.004}]]
    list [dict get $fp converged] [expr {[relative [dict get $fp root] $root] < 1e-3}]
} -result {1 1}

test miller-6.5 {slope +0.95: a step stop of 1e-4 would end more than 0.1% off} -body {
    set g [list linear $root 0.95]
    set capacitance [expr {$root * 1.004}]
    for {set count 0} {$count < 60} {incr count} {
        set next [{*}$g $capacitance]
        set step [expr {abs($next - $capacitance)}]
        set capacitance $next
        if {$step < 1e-4 * $capacitance} { break }
    }
    expr {[relative $capacitance $root] > 1e-3}
} -result 1

test miller-6.6 {slope +0.95 from Cmax: the residual never changes sign and the factor is never doubled past 1, so the fixed point stops unconverged at its limit} -body {
    # A limit of the solver that the doubling leaves in place: without a sign change the factor
    # stays 1 and the error shrinks by only 0.95 a step, 90f * 0.95^60 = 4.1f after 60 steps
    set g [list guarded $cmin $cmax [list linear $root 0.95]]
    set answer [::elcouple::miller::solve $g $cmin $cmax $grid]
    list [expr {[relative [dict get $answer ceff] $root] < 1e-5}] \
        [dict get $answer fp converged] [dict get $answer fp iterations] \
        [dict get $answer fp relaxation] \
        [format %.1f [expr {100 * [relative [dict get $answer fp root] $root]}]] \
        [dict get $answer agreement]
} -result {1 0 60 1.0 6.9 {}}

puts "miller: first step out of the bracket"

test miller-7.1 {same-direction case: g at Cmax lies below Cmin} -body {
    expr {[sameDirection $cmax] < $cmin && [near [sameDirection $cmax] [fF -10] 1e-9]}
} -result 1

test miller-7.2 {same-direction case: Newton bisects back into the bracket and ends at the root} -body {
    set g [list guarded $cmin $cmax sameDirection]
    set nr [::elcouple::miller::newton $g $cmin $cmax $cmax]
    list [dict get $nr converged] [dict get $nr iterations] \
        [expr {[relative [dict get $nr root] [fF 40]] < 1e-5}]
} -result {1 2 1}

test miller-7.3 {same-direction case: fixed point is clipped to Cmin and ends at the root} -body {
    set g [list guarded $cmin $cmax sameDirection]
    set fp [::elcouple::miller::fixed_point $g $cmin $cmax $cmax]
    list [dict get $fp converged] [expr {[relative [dict get $fp root] [fF 40]] < 1e-5}]
} -result {1 1}

test miller-7.4 {same-direction case: solve reports one root and agreement} -body {
    set answer [::elcouple::miller::solve [list guarded $cmin $cmax sameDirection] $cmin $cmax $grid]
    list [dict get $answer outside] [dict get $answer changes] \
        [expr {[dict get $answer agreement] < 1e-3}] \
        [expr {[relative [dict get $answer ceff] [fF 40]] < 1e-5}]
} -result {0 1 1 1}

puts "miller: several roots"

test miller-8.1 {scan finds the three roots of a cubic f on grid points} -body {
    set result [::elcouple::miller::scan threeRoots $grid]
    list [dict get $result changes] \
        [lmap pair [dict get $result intervals] {lmap c $pair {format %.0f [expr {$c / 1e-15}]}}]
} -result {3 {{20 20} {50 50} {100 100}}}

test miller-8.2 {solve from Cmax reaches the upper root} -body {
    set answer [::elcouple::miller::solve [list guarded $cmin $cmax threeRoots] $cmin $cmax $grid]
    list [dict get $answer changes] [expr {[relative [dict get $answer ceff] [fF 100]] < 1e-5}] \
        [expr {[relative [dict get $answer fp root] [fF 100]] < 1e-3}]
} -result {3 1 1}

test miller-8.3 {scan counts a zero between opposite signs once} -body {
    set points {1 2 3 4}
    dict get [::elcouple::miller::scan [list tabulated $points {1 0 -1 -2}] $points] changes
} -result 1

test miller-8.4 {scan counts a run of zeros once} -body {
    set points {1 2 3 4}
    ::elcouple::miller::scan [list tabulated $points {1 0 0 -1}] $points
} -result {changes 1 intervals {{2 3}}}

test miller-8.5 {scan counts a zero that f only touches once} -body {
    set points {1 2 3}
    dict get [::elcouple::miller::scan [list tabulated $points {1 0 1}] $points] changes
} -result 1

test miller-8.6 {scan counts changes in both directions} -body {
    set points {1 2 3}
    list [dict get [::elcouple::miller::scan [list tabulated $points {-1 1 -1}] $points] changes] \
        [dict get [::elcouple::miller::scan [list tabulated $points {1 -1 1}] $points] changes]
} -result {2 2}

test miller-8.7 {scan with an unsorted grid fails} -body {
    ::elcouple::miller::scan threeRoots [list [fF 10] [fF 5]]
} -returnCodes error -match glob -result {*not strictly increasing*}

test miller-8.8 {scan with one point fails} -body {
    ::elcouple::miller::scan threeRoots [list [fF 10]]
} -returnCodes error -match glob -result {*at least 2 points*}

test miller-8.9 {scan with a garbled grid point fails} -body {
    ::elcouple::miller::scan threeRoots {1e-15 5fF}
} -returnCodes error -match glob -result {*grid point '5fF'*}

test miller-8.10 {scan finds the three sign changes of a cubic f between grid points} -body {
    set shifted [lmap value {1 5 15 25 45 55 95 105 150} {fF $value}]
    set result [::elcouple::miller::scan threeRoots $shifted]
    list [dict get $result changes] \
        [lmap pair [dict get $result intervals] {lmap c $pair {format %.0f [expr {$c / 1e-15}]}}]
} -result {3 {{15 25} {45 55} {95 105}}}

puts "miller: bracket ends"

test miller-9.1 {solve reports a case with f(Cmin) < 0 as outside} -body {
    ::elcouple::miller::solve [list linear [fF 0.5] -0.5] $cmin $cmax $grid
} -result {outside 1 side low changes {} fp {} nr {} slope {} agreement {} ceff {}}

test miller-9.2 {solve just past the lower limit: root just below Cmin is outside} -body {
    dict get [::elcouple::miller::solve [list linear [expr {$cmin * (1 - 1e-9)}] -0.5] $cmin $cmax $grid] outside
} -result 1

test miller-9.3 {solve at the lower limit: root at Cmin is solved} -body {
    set answer [::elcouple::miller::solve [list linear $cmin -0.5] $cmin $cmax $grid]
    list [dict get $answer outside] [near [dict get $answer ceff] $cmin 1e-5]
} -result {0 1}

test miller-9.4 {solve with f(Cmax) > 0 fails and names the bound} -body {
    ::elcouple::miller::solve [list linear [fF 151] -0.5] $cmin $cmax $grid
} -returnCodes error -match glob -result {*f(Cmax) = * is positive*charge bounds rule out*}

test miller-9.11 {a caller that allows it gets f(Cmax) just past the stop as outside above Cmax} -body {
    set answer [::elcouple::miller::solve [list linear [expr {$cmax * (1 + 0.7e-5)}] -0.5] $cmin $cmax $grid outside]
    list [dict get $answer outside] [dict get $answer side] [dict get $answer ceff]
} -result {1 high {}}

test miller-9.12 {a case above Cmax that is neither an error nor outside is refused} -body {
    ::elcouple::miller::solve [list linear [fF 151] -0.5] $cmin $cmax $grid above
} -returnCodes error -result {miller::solve: a case above Cmax is either an error or outside, not 'above'}

test miller-9.8 {solve takes f(Cmax) a rounding error above zero as a root at Cmax} -body {
    set answer [::elcouple::miller::solve [list linear [expr {$cmax * (1 + 1e-15)}] -0.5] $cmin $cmax $grid]
    list [dict get $answer outside] [near [dict get $answer ceff] $cmax 1e-5] [dict get $answer changes]
} -result {0 1 1}

test miller-9.9 {solve with f(Cmax) just past the residual stop fails} -body {
    # f(Cmax) = 1.5 * 0.7e-5 Cmax, just above the stop of 1e-5 Cmax
    ::elcouple::miller::solve [list linear [expr {$cmax * (1 + 0.7e-5)}] -0.5] $cmin $cmax $grid
} -returnCodes error -match glob -result {*f(Cmax) = * is positive*}

test miller-9.10 {solve with f(Cmax) just inside the residual stop is a root at Cmax} -body {
    # f(Cmax) = 1.5 * 0.6e-5 Cmax, just below the stop of 1e-5 Cmax
    set answer [::elcouple::miller::solve [list linear [expr {$cmax * (1 + 0.6e-5)}] -0.5] $cmin $cmax $grid]
    list [dict get $answer outside] [near [dict get $answer ceff] $cmax 1e-5]
} -result {0 1}

test miller-9.5 {solve at the upper limit: root at Cmax is solved} -body {
    set answer [::elcouple::miller::solve [list linear $cmax -0.5] $cmin $cmax $grid]
    list [dict get $answer outside] [near [dict get $answer ceff] $cmax 1e-5] \
        [dict get $answer nr iterations]
} -result {0 1 0}

test miller-9.6 {solve fails when Newton does not converge in a valid bracket} -body {
    ::elcouple::miller::solve [list flatRoot 2e5 $root] $cmin $cmax $grid
} -returnCodes error -match glob -result {*did not converge in \[1e-15, 1.5*e-13\], last iterate *}

test miller-9.7 {newton on a bracket without a root fails} -body {
    ::elcouple::miller::newton [list linear [fF 0.5] -0.5] $cmin $cmax $cmax
} -returnCodes error -match glob -result {*brackets no root*}

puts "miller: stop and iteration limits"

test miller-10.1 {stop: a start with |f| just below 1e-5 C needs no iteration} -body {
    set start [expr {$root * (1 + 1.9e-5)}]
    set g [list linear $root 0.5]
    lmap result [list [::elcouple::miller::fixed_point $g $cmin $cmax $start] \
            [::elcouple::miller::newton $g $cmin $cmax $start]] {
        list [dict get $result converged] [dict get $result iterations]
    }
} -result {{1 0} {1 0}}

test miller-10.2 {stop: a start with |f| just above 1e-5 C iterates} -body {
    set start [expr {$root * (1 + 2.1e-5)}]
    set g [list linear $root 0.5]
    lmap result [list [::elcouple::miller::fixed_point $g $cmin $cmax $start] \
            [::elcouple::miller::newton $g $cmin $cmax $start]] {
        list [dict get $result converged] [dict get $result iterations]
    }
} -result {{1 1} {1 1}}

test miller-10.3 {fixed point converging on its 60th iteration} -body {
    set start [capStart $root 0.9 0.9 60 0.97]
    set fp [::elcouple::miller::fixed_point [list linear $root 0.9] $cmin $cmax $start]
    list [dict get $fp converged] [dict get $fp iterations]
} -result {1 60}

test miller-10.4 {fixed point needing 61 iterations reports no convergence} -body {
    set start [capStart $root 0.9 0.9 61 0.97]
    set fp [::elcouple::miller::fixed_point [list linear $root 0.9] $cmin $cmax $start]
    list [dict get $fp converged] [dict get $fp iterations]
} -result {0 60}

# Start below the root of a kink of slopes -3 and 0.9: the first step lands 3 times as far
# above, and the sign change halves the factor for two steps that shrink the error by 0.95.
# The factor is then doubled back to 1, and each later step shrinks the error by 0.9.
proc kinkStart {count} {
    global root
    set above [expr {([capStart $root 0.9 0.9 [expr {$count - 3}] 0.97] - $root) / (0.95 * 0.95)}]
    return [expr {$root - $above / 3.0}]
}

test miller-10.5 {fixed point converging on its 60th iteration after one halving and one doubling} -body {
    set fp [::elcouple::miller::fixed_point [list kinked $root -3 0.9] $cmin $cmax [kinkStart 60]]
    list [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation]
} -result {1 60 1.0}

test miller-10.6 {fixed point needing 61 iterations after one halving and one doubling reports no convergence} -body {
    set fp [::elcouple::miller::fixed_point [list kinked $root -3 0.9] $cmin $cmax [kinkStart 61]]
    list [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation]
} -result {0 60 1.0}

test miller-10.7 {Newton converging on its 20th iteration} -body {
    set start [fF [expr {1002 + 0.97 * (1e-5 * 1002 / (1 - 1e-5)) / pow(0.82, 20)}]]
    set nr [::elcouple::miller::newton chord [fF 1000] [fF 1004] $start]
    list [dict get $nr converged] [dict get $nr iterations]
} -result {1 20}

test miller-10.8 {Newton needing 21 iterations reports no convergence} -body {
    set start [fF [expr {1002 + 0.97 * (1e-5 * 1002 / (1 - 1e-5)) / pow(0.82, 21)}]]
    set nr [::elcouple::miller::newton chord [fF 1000] [fF 1004] $start]
    list [dict get $nr converged] [dict get $nr iterations]
} -result {0 20}

puts "miller: garbled inputs"

test miller-11.1 {fixed point with g returning text fails} -body {
    ::elcouple::miller::fixed_point {apply {{c} {return none}}} $cmin $cmax $cmax
} -returnCodes error -match glob -result {*g(*) 'none' is not a finite number*}

test miller-11.2 {newton with g returning infinity fails} -body {
    ::elcouple::miller::newton {apply {{c} {return Inf}}} $cmin $cmax $cmax
} -returnCodes error -match glob -result {*not a finite number*}

test miller-11.4 {solver with a reversed bracket fails} -body {
    ::elcouple::miller::fixed_point [list linear $root 0.5] $cmax $cmin $cmax
} -returnCodes error -match glob -result {*0 < CMIN < CMAX*}

test miller-11.5 {solver with a zero Cmin fails} -body {
    ::elcouple::miller::newton [list linear $root 0.5] 0 $cmax $cmax
} -returnCodes error -match glob -result {*0 < CMIN < CMAX*}

test miller-11.6 {fixed point with a garbled start fails} -body {
    ::elcouple::miller::fixed_point [list linear $root 0.5] $cmin $cmax top
} -returnCodes error -match glob -result {miller::fixed_point: START 'top'*}

test miller-11.10 {fixed point with a garbled or missing Cmax fails} -body {
    list [catch {::elcouple::miller::fixed_point [list linear $root 0.5] $cmin 150f $cmax} one] $one \
        [catch {::elcouple::miller::fixed_point [list linear $root 0.5] $cmin {} $cmax} two] $two
} -result {1 {miller::fixed_point: CMAX '150f' is not a finite number} 1 {miller::fixed_point: CMAX '' is not a finite number}}

test miller-11.7 {solve with a garbled grid point fails} -body {
    ::elcouple::miller::solve [list linear $root 0.5] $cmin $cmax {1e-15 abc}
} -returnCodes error -match glob -result {*grid point 'abc'*}

test miller-11.8 {fixed point clips a start above Cmax into the bracket} -body {
    set g [list guarded $cmin $cmax [list linear $root -0.5]]
    set fp [::elcouple::miller::fixed_point $g $cmin $cmax [fF 400]]
    list [dict get $fp converged] [expr {[relative [dict get $fp root] $root] < 1e-3}]
} -result {1 1}

test miller-11.9 {g named like a helper of the solver still runs at global level} -body {
    proc ::g {capacitance} { return [linear [fF 60] -0.5 $capacitance] }
    set result [::elcouple::miller::newton g $cmin $cmax $cmax]
    rename ::g {}
    relative [dict get $result root] $root
} -result 0.0

puts "miller: zero coupling and grid spacing"

test miller-12.1 {bracket with a 0 F aggressor beside a 40 fF one} -body {
    # Coupling 0 + 40f = 40f: Cmin = max(100f - 40f, 1f) = 60f, Cmax = 100f + 3 * 40f = 220f
    pairNear [::elcouple::miller::bracket [fF 100] [list 0 [fF 40]] -1 3 [fF 1]] [list [fF 60] [fF 220]]
} -result 1

test miller-12.2 {bracket with a coupling of -1e-18 F fails} -body {
    ::elcouple::miller::bracket [fF 100] [list -1e-18 [fF 40]] -1 3 [fF 1]
} -returnCodes error -match glob -result {*coupling capacitance -1e-18 is negative*}

test miller-12.3 {scan with two equal grid points fails} -body {
    ::elcouple::miller::scan [list linear $root -0.5] {1e-14 1e-14 2e-14}
} -returnCodes error -match glob -result {*not strictly increasing at 1e-14, 1e-14*}

test miller-12.4 {scan accepts a grid that increases by a step of one part in 10^7} -body {
    # f = (60f - C) * 1.5 is positive at both points, so no sign changes
    ::elcouple::miller::scan [list linear $root -0.5] {1e-15 1.0000001e-15}
} -result {changes 0 intervals {}}

# Map flat at one level, as g is where the factor sits on a bound at every load
proc pinned {level capacitance} {
    return $level
}

puts "miller: root on a bracket end"

test miller-13.1 {Newton takes a root on Cmin, where g is flat at its lower bound, in one step} -body {
    # First-release net (Cv 150f, Cx 40f) with the aggressor ramp inside [ts, t50] at every load, so the factor is -1
    lassign [::elcouple::miller::bracket [fF 150] [list [fF 40]] -1 3 [fF 1]] low high
    set nr [::elcouple::miller::newton [list pinned $low] $low $high $high]
    list [dict get $nr converged] [dict get $nr iterations] [near [dict get $nr root] $low]
} -result {1 1 1}

puts "miller: under-relaxed fixed point"

test miller-14.1 {the factor is halved on each sign change of the residual and doubled after two steps of one sign, never past 1} -body {
    # Start at 70f, so no step is clipped. On slope -2 the factor 0.25 gives a gain 1 - 3w of
    # +0.25, so two steps later it is doubled to 0.5, whose gain of -0.5 changes the sign and
    # halves it again. Slope 0.5 never changes sign, so its factor stays 1.
    set start [fF 70]
    lmap gain {-2 -3 0.5} {
        set inner [list linear $root $gain]
        set fp [traced $inner $cmin $cmax $start]
        list $gain [residualSigns $inner] [stepFactors $inner] [dict get $fp relaxation]
    }
} -result {{-2 -+---+++---++ {1 0.5 0.25 0.25 0.5 0.25 0.25 0.5 0.25 0.25 0.5 0.25} 0.25} {-3 -+-0 {1 0.5 0.25} 0.25} {0.5 --------------- {1 1 1 1 1 1 1 1 1 1 1 1 1 1} 1.0}}

test miller-14.2 {the fixed point evaluates g once at its start and once per iteration, so it takes no slope} -body {
    set maps [list [list linear $root -0.5] [list linear $root -3] [list linear $root -10] \
        [list kinked $root 0.5 -1.27] [list linear $root 0.95]]
    lmap inner $maps {
        set fp [traced $inner $cmin $cmax $cmax]
        list [dict get $fp converged] [dict get $fp iterations] [llength $::evaluations]
    }
} -result {{1 11 12} {1 3 4} {1 16 17} {1 18 19} {0 60 61}}

test miller-14.3 {a kink of slopes -1.27 and +0.5 at the root converges from Cmax and from Cmin} -body {
    # Every run ends on the +0.5 side, where the stop |f| < 1e-5 C puts C within
    # 1e-5 / (1 - 0.5) = 2e-5 of the root. The two runs that cross the kink halve the factor
    # there and double it back to 1 after two steps on the +0.5 side.
    set answer {}
    foreach slopes {{0.5 -1.27} {-1.27 0.5}} {
        set inner [list guarded $cmin $cmax [list kinked $root {*}$slopes]]
        set nr [::elcouple::miller::newton $inner $cmin $cmax $cmax]
        foreach start [list $cmax $cmin] {
            set fp [::elcouple::miller::fixed_point $inner $cmin $cmax $start]
            lappend answer [list [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation] \
                [expr {[relative [dict get $fp root] $root] < 2e-5}] \
                [expr {[relative [dict get $fp root] [dict get $nr root]] < 1e-3}]]
        }
    }
    set answer
} -result {{1 18 1.0 1 1} {1 16 1.0 1 1} {1 17 1.0 1 1} {1 19 1.0 1 1}}

test miller-14.4 {a kink of slopes -1.27 and -0.5 at the root converges within 1e-5 from Cmax and from Cmin} -body {
    set answer {}
    foreach slopes {{-0.5 -1.27} {-1.27 -0.5}} {
        set inner [list guarded $cmin $cmax [list kinked $root {*}$slopes]]
        foreach start [list $cmax $cmin] {
            set fp [::elcouple::miller::fixed_point $inner $cmin $cmax $start]
            lappend answer [list [dict get $fp converged] [expr {[relative [dict get $fp root] $root] < 1e-5}]]
        }
    }
    set answer
} -result {{1 1} {1 1} {1 1} {1 1}}

test miller-14.5 {slope -10: the fixed point from Cmax halves its factor four times, then swings between 1/16 and 1/8 and converges} -body {
    # The last step, of 1/8, follows two steps of 1/16 that kept the sign
    set g [list guarded $cmin $cmax [list linear $root -10]]
    set answer [::elcouple::miller::solve $g $cmin $cmax $grid]
    set fp [dict get $answer fp]
    list [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation] \
        [expr {[relative [dict get $fp root] $root] < 1e-5}] [expr {[dict get $answer agreement] < 1e-3}]
} -result {1 16 0.125 1 1}

test miller-14.6 {the relaxation is the factor of the last step, also where that step changes the residual's sign} -body {
    # Slope -0.5 from 1e-5 above the root stops after one step of factor 1, whose residual
    # has the other sign. Slope -3 from Cmax ends with a step of 0.25 onto the root, where
    # rounding leaves a residual of +5e-29 F after -236 fF.
    set answer {}
    foreach {gain start} [list -0.5 [expr {$root * (1 + 1e-5)}] -3 $cmax] {
        set inner [list linear $root $gain]
        set fp [traced $inner $cmin $cmax $start]
        lappend answer [list [dict get $fp converged] [format %.6g [dict get $fp relaxation]] \
            [lindex [stepFactors $inner] end]]
    }
    set answer
} -result {{1 1 1} {1 0.25 0.25}}

test miller-14.7 {a kink of slopes +0.5 and -3 halves the factor on its one swing and doubles it back to 1 two steps later} -body {
    # Start at 70f on the -3 side, so the first step of 1 lands at 30f on the +0.5 side and no
    # step is clipped
    set inner [list kinked $root 0.5 -3]
    set fp [traced $inner $cmin $cmax [fF 70]]
    list [residualSigns $inner] [stepFactors $inner] [dict get $fp converged] [dict get $fp iterations] \
        [dict get $fp relaxation] [expr {[relative [dict get $fp root] $root] < 2e-5}]
} -result {-+++++++++++++++++ {1 0.5 0.5 1 1 1 1 1 1 1 1 1 1 1 1 1 1} 1 17 1.0 1}

puts "miller: factor of the next step"

test miller-15.1 {one step of the same sign after a change keeps the factor and the second doubles it, for both signs} -body {
    list $::elcouple::miller::recovery \
        [::elcouple::miller::Relax 0.25 0 -2e-15 -1e-15] [::elcouple::miller::Relax 0.25 1 -2e-15 -1e-15] \
        [::elcouple::miller::Relax 0.25 0 3e-15 1e-15] [::elcouple::miller::Relax 0.25 1 3e-15 1e-15]
} -result {2 {0.25 1} {0.5 0} {0.25 1} {0.5 0}}

test miller-15.2 {a factor is doubled up to 1 and never past it, while its count keeps rising} -body {
    list [::elcouple::miller::Relax 0.5 1 -2e-15 -1e-15] [::elcouple::miller::Relax 1.0 1 -2e-15 -1e-15] \
        [::elcouple::miller::Relax 1.0 5 2e-15 1e-15]
} -result {{1.0 0} {1.0 2} {1.0 6}}

test miller-15.3 {a sign change halves the factor whatever the count and resets the count, in both directions} -body {
    list [::elcouple::miller::Relax 1.0 0 -1e-15 2e-15] [::elcouple::miller::Relax 0.5 1 1e-15 -2e-15] \
        [::elcouple::miller::Relax 0.25 7 -3e-15 1e-15] [::elcouple::miller::Relax 0.125 2 3e-15 -1e-15]
} -result {{0.5 0} {0.25 0} {0.125 0} {0.0625 0}}

test miller-15.4 {a zero residual, now or before, neither halves nor doubles the factor nor counts the step} -body {
    # A count of 1 that the step added to would reach 2 and double the factor
    list [::elcouple::miller::Relax 0.25 1 0.0 -1e-15] [::elcouple::miller::Relax 0.25 1 2e-15 0.0] \
        [::elcouple::miller::Relax 0.25 1 0 0] [::elcouple::miller::Relax 0.25 1 -0.0 1e-15]
} -result {{0.25 1} {0.25 1} {0.25 1} {0.25 1}}

cleanupTests
