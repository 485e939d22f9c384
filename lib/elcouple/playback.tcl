# Playback of written delays against fresh coupled runs

namespace eval ::elcouple::playback {
    variable classes {quiet nonzero_start several}
}

# Read a number of a row, failing on anything else
proc ::elcouple::playback::Number {what value} {
    if {![string is double -strict $value] || $value != $value} {
        error "playback: $what is '$value', not a number"
    }
    return $value
}

# Judge fresh points against the written and recorded decoupled delays
proc ::elcouple::playback::judge {points} {
    variable classes
    if {[llength $points] == 0} {
        error "playback: no validation point to judge"
    }
    set counts {}
    set worst {}
    foreach class $classes {
        dict set counts $class 0
        dict set worst $class 0.0
    }
    set overBound 0.0
    set mismatches 0

    foreach point $points {
        set key [dict get $point key]
        set class [dict get $point class]
        if {$class ni $classes} {
            error "playback: case $key has an unknown class '$class'"
        }
        if {$class ne [dict get $point written_class]} {
            incr mismatches
        }
        dict incr counts $class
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
        } elseif {[dict get $point recorded_ps] eq ""} {
            continue
        } else {
            set decoupled [expr {[Number "the recorded delay of case $key" [dict get $point recorded_ps]] * 1e-12}]
        }
        set error [expr {100.0 * abs($decoupled - $coupled) / $coupled}]
        dict set worst $class [expr {max([dict get $worst $class], $error)}]
    }
    if {[dict get $counts quiet] == 0} {
        error "playback: no validation point is quiet-start, so the delay gate has nothing to judge"
    }
    return [dict create over_bound $overBound worst $worst counts $counts total [llength $points] \
        mismatches $mismatches]
}

# Count factors outside their bounds and find the largest solver disagreement
proc ::elcouple::playback::solvers {rows} {
    set outside 0
    set disagreement 0.0
    foreach row $rows {
        set where "case [dict get $row edge] [dict get $row set] [dict get $row point]"
        if {[dict get $row factor] ne ""} {
            set factor [Number "the factor of $where" [dict get $row factor]]
            set low [Number "the lower bound of $where" [dict get $row factor_lo]]
            set high [Number "the upper bound of $where" [dict get $row factor_hi]]
            if {$factor < $low || $factor > $high} {
                incr outside
            }
        }
        if {[dict get $row agreement_pct] ne ""} {
            set agreement [Number "the solver agreement of $where" [dict get $row agreement_pct]]
            set disagreement [expr {max($disagreement, $agreement)}]
        }
    }
    return [dict create outside $outside disagreement $disagreement]
}
