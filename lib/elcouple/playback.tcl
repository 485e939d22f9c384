# Playback of written delays against fresh coupled runs

namespace eval ::elcouple::playback {
    variable classes {quiet nonzero_start several}
    variable edges {rise fall}
}

# Read a number of a row, failing on anything else
proc ::elcouple::playback::Number {what value} {
    if {![string is double -strict $value] || $value != $value} {
        error "playback: $what is '$value', not a number"
    }
    return $value
}

# Keep the value of larger magnitude, with its sign
proc ::elcouple::playback::Larger {current value} {
    if {$current eq {} || abs($value) > abs($current)} {
        return $value
    }
    return $current
}

# Judge fresh points against the written and recorded decoupled delays
proc ::elcouple::playback::judge {points} {
    variable classes
    variable edges
    if {[llength $points] == 0} {
        error "playback: no validation point to judge"
    }
    set counts {}
    set worst {}
    foreach class $classes {
        dict set counts $class 0
        dict set worst $class {}
    }
    set perEdge {}
    foreach edge $edges {
        dict set perEdge $edge [dict create points 0 quiet 0 worst {}]
    }
    set overBound 0.0
    set plainWorst {}
    set mismatches 0

    foreach point $points {
        set key [dict get $point key]
        set class [dict get $point class]
        set edge [dict get $point edge]
        if {$class ni $classes} {
            error "playback: case $key has an unknown class '$class'"
        }
        if {$edge ni $edges} {
            error "playback: case $key has an unknown edge '$edge'"
        }
        if {$class ne [dict get $point written_class]} {
            incr mismatches
        }
        dict incr counts $class
        dict set perEdge $edge points [expr {[dict get $perEdge $edge points] + 1}]
        set coupled [Number "the coupled delay of case $key" [dict get $point coupled]]
        if {$coupled <= 0} {
            error "playback: case $key has a coupled delay of $coupled s"
        }

        # Judge the written value of a quiet point and the recorded one of any other
        if {$class eq "quiet"} {
            if {[dict get $point written_ps] eq ""} {
                error "playback: case $key is quiet-start but the CSV writes no decoupled delay for it"
            }
            set decoupled [expr {[Number "the written delay of case $key" [dict get $point written_ps]] * 1e-12}]
            set over [expr {abs($decoupled - $coupled) / [::elcouple::couple::bound $coupled]}]
            set overBound [expr {max($overBound, $over)}]
            dict set perEdge $edge quiet [expr {[dict get $perEdge $edge quiet] + 1}]
        } elseif {[dict get $point recorded_ps] eq ""} {
            continue
        } else {
            set decoupled [expr {[Number "the recorded delay of case $key" [dict get $point recorded_ps]] * 1e-12}]
        }
        set error [expr {100.0 * ($decoupled - $coupled) / $coupled}]
        dict set worst $class [Larger [dict get $worst $class] $error]
        if {$class eq "quiet"} {
            dict set perEdge $edge worst [Larger [dict get $perEdge $edge worst] $error]

            # Keep the plain decoupling approximation beside the corrected one
            if {[dict get $point plain_ps] ne ""} {
                set plain [expr {[Number "the plain delay of case $key" [dict get $point plain_ps]] * 1e-12}]
                set plainWorst [Larger $plainWorst [expr {100.0 * ($plain - $coupled) / $coupled}]]
            }
        }
    }

    # An edge with points but none in the quiet class leaves its gate nothing to judge
    foreach edge $edges {
        if {[dict get $perEdge $edge points] > 0 && [dict get $perEdge $edge quiet] == 0} {
            error "playback: no $edge validation point is quiet-start, so the $edge delay gate has nothing to judge"
        }
    }
    if {[dict get $counts quiet] == 0} {
        error "playback: no validation point is quiet-start, so the delay gate has nothing to judge"
    }
    return [dict create over_bound $overBound worst $worst counts $counts total [llength $points] \
        mismatches $mismatches edges $perEdge plain_worst $plainWorst]
}

# Count multipliers outside their bounds, cases outside the bracket and the largest solver disagreement
proc ::elcouple::playback::solvers {rows} {
    set beyond 0
    set outside 0
    set disagreement 0.0
    foreach row $rows {
        set where "case [dict get $row edge] [dict get $row set] [dict get $row point]"
        if {[dict get $row outside] ni {0 1}} {
            error "playback: the outside flag of $where is '[dict get $row outside]', not 0 or 1"
        }
        if {[dict get $row outside]} {
            incr outside
        }

        # Judge 1 - beta as the map gives it at the root, which no bracket has clipped
        if {[dict get $row one_minus_beta] ne ""} {
            set multiplier [Number "1 - beta of $where" [dict get $row one_minus_beta]]
            set low [Number "the lower bound of $where" [dict get $row one_minus_beta_lo]]
            set high [Number "the upper bound of $where" [dict get $row one_minus_beta_hi]]
            if {$multiplier < $low || $multiplier > $high} {
                incr beyond
            }
        } elseif {![dict get $row outside]} {
            error "playback: $where has a root but no 1 - beta"
        }
        if {[dict get $row agreement_pct] ne ""} {
            set agreement [Number "the solver agreement of $where" [dict get $row agreement_pct]]
            set disagreement [expr {max($disagreement, $agreement)}]
        }
    }
    return [dict create beyond $beyond outside $outside disagreement $disagreement]
}
