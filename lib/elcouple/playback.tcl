# Playback of written delays against fresh coupled runs

namespace eval ::elcouple::playback {
    variable classes {quiet nonzero_start several recrossing overlap overswing}
    variable measured {quiet nonzero_start recrossing}
    variable edges {rise fall}
    variable kinds {single aggressors drivers}

    # Fields that every point to judge must carry
    variable fields {edge net class written_class measured_class coupled written_ps recorded_ps plain_ps}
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

# Judge fresh points against the written and recorded decoupled delays, or with QUANTITY slew
# against the decoupled slews
#
# Both are held to the same bound, so only the words of a message differ.
proc ::elcouple::playback::judge {points {quantity delay}} {
    variable classes
    variable measured
    variable edges
    variable fields
    if {$quantity ni {delay slew}} {
        error "playback: no quantity '$quantity' to judge, only delay and slew"
    }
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
    set perNet {}
    set overBound 0.0
    set plainWorst {}
    set leftOut 0
    set leftOutWorst {}
    set leftOutBound 0.0
    set mismatches 0
    set disagreements 0
    set withheld 0
    set unjudged 0
    set writtenOther 0

    foreach point $points {
        if {[catch {dict size $point}] || ![dict exists $point key]} {
            error "playback: a point '$point' names no case"
        }
        set key [dict get $point key]
        foreach field $fields {
            if {![dict exists $point $field]} {
                error "playback: case $key has no $field"
            }
        }
        set class [dict get $point class]
        set edge [dict get $point edge]
        set net [dict get $point net]
        if {$class ni $classes} {
            error "playback: case $key has an unknown class '$class'"
        }
        if {$edge ni $edges} {
            error "playback: case $key has an unknown edge '$edge'"
        }
        if {![string is wordchar -strict $net]} {
            error "playback: case $key names its net '$net', which cannot name a figure"
        }
        if {[dict get $point measured_class] ni $measured} {
            error "playback: case $key has an unknown measured class '[dict get $point measured_class]'"
        }

        # Count the written class and the coupled run's own class against the model's
        if {$class ne [dict get $point written_class]} {
            incr mismatches
        }
        if {$class ne [dict get $point measured_class]} {
            incr disagreements
        }
        dict incr counts $class
        dict set perEdge $edge points [expr {[dict get $perEdge $edge points] + 1}]
        if {![dict exists $perNet $net]} {
            dict set perNet $net [dict create points 0 quiet 0 worst {}]
        }
        dict set perNet $net points [expr {[dict get $perNet $net points] + 1}]
        set coupled [Number "the coupled $quantity of case $key" [dict get $point coupled]]
        if {$coupled <= 0} {
            error "playback: case $key has a coupled $quantity of $coupled s"
        }

        # Hold every written value to its bound, whatever class this model gives the point
        set written [dict get $point written_ps]
        if {$written ne ""} {
            set value [expr {[Number "the written $quantity of case $key" $written] * 1e-12}]
            set overBound [expr {max($overBound, abs($value - $coupled) / [::elcouple::couple::bound $coupled])}]
            if {$class ne "quiet"} {
                incr writtenOther
            }
        }

        # Judge a quiet point on its written value, or on its recorded one where the views
        # withheld it (a missed item, or a class that the writer decided otherwise), so that a
        # miss shows as a value here; one with no decoupled value at all is counted as unjudged.
        # A point of an item listed as left out is judged apart, on its recorded value.
        set listed [expr {[dict exists $point left_out] && [dict get $point left_out]}]
        if {$listed && $written ne ""} {
            error "playback: case $key belongs to an item listed as left out, but has a written $quantity"
        }
        if {$class eq "quiet" && $listed} {
            dict set perEdge $edge quiet [expr {[dict get $perEdge $edge quiet] + 1}]
            if {[dict get $point recorded_ps] eq ""} {
                incr unjudged
                continue
            }
            set decoupled [expr {[Number "the recorded $quantity of case $key" [dict get $point recorded_ps]] * 1e-12}]
            incr leftOut
            set leftOutBound [expr {max($leftOutBound, abs($decoupled - $coupled) / [::elcouple::couple::bound $coupled])}]
            set leftOutWorst [Larger $leftOutWorst [expr {100.0 * ($decoupled - $coupled) / $coupled}]]
            continue
        }
        if {$class eq "quiet"} {
            if {$written ne ""} {
                set decoupled $value
            } elseif {[dict get $point recorded_ps] ne ""} {
                set decoupled [expr {[Number "the recorded $quantity of case $key" [dict get $point recorded_ps]] * 1e-12}]
                set overBound [expr {max($overBound, abs($decoupled - $coupled) / [::elcouple::couple::bound $coupled])}]
                incr withheld
            } else {
                incr unjudged
                continue
            }
            dict set perEdge $edge quiet [expr {[dict get $perEdge $edge quiet] + 1}]
            dict set perNet $net quiet [expr {[dict get $perNet $net quiet] + 1}]
        } elseif {[dict get $point recorded_ps] eq ""} {
            continue
        } else {
            set decoupled [expr {[Number "the recorded $quantity of case $key" [dict get $point recorded_ps]] * 1e-12}]
        }
        set error [expr {100.0 * ($decoupled - $coupled) / $coupled}]
        dict set worst $class [Larger [dict get $worst $class] $error]
        if {$class eq "quiet"} {
            dict set perEdge $edge worst [Larger [dict get $perEdge $edge worst] $error]
            dict set perNet $net worst [Larger [dict get $perNet $net worst] $error]

            # Keep the plain decoupling approximation beside the corrected one
            if {[dict get $point plain_ps] ne ""} {
                set plain [expr {[Number "the plain $quantity of case $key" [dict get $point plain_ps]] * 1e-12}]
                set plainWorst [Larger $plainWorst [expr {100.0 * ($plain - $coupled) / $coupled}]]
            }
        }
    }

    return [dict create over_bound $overBound worst $worst counts $counts total [llength $points] \
        mismatches $mismatches disagreements $disagreements edges $perEdge nets $perNet \
        plain_worst $plainWorst withheld $withheld unjudged $unjudged written_other $writtenOther \
        left_out $leftOut left_out_worst $leftOutWorst left_out_over_bound $leftOutBound]
}

# Read a flag of a record that must be 0 or 1
proc ::elcouple::playback::Flag {what value} {
    if {$value ni {0 1}} {
        error "playback: $what is '$value', not 0 or 1"
    }
    return $value
}

# List the factors 1 - beta of a record, one for each aggressor of the kind, empty where it has none
#
# A record of several aggressors keeps them in columns a1 to a3 after its aggressor count, and
# a net of a driver study keeps them as a list in one column, one for each neighbour.
proc ::elcouple::playback::Factors {row kind where} {
    switch -- $kind {
        single {
            return [list [dict get $row one_minus_beta]]
        }
        aggressors {
            set count [dict get $row aggressor_count]
            if {$count ni {1 2 3}} {
                error "playback: $where gives aggressor_count '$count', not 1, 2 or 3"
            }
            set factors {}
            foreach index {1 2 3} {
                set value [dict get $row a${index}_one_minus_beta]
                if {$index <= $count} {
                    lappend factors $value
                } elseif {$value ne ""} {
                    error "playback: $where has 1 - beta of aggressor $index, past its $count aggressors"
                }
            }
            return $factors
        }
        drivers {
            set count [llength [dict get $row neighbours]]
            set values [dict get $row one_minus_beta]
            if {[catch {llength $values} length]} {
                error "playback: $where gives 1 - beta '$values', not a list"
            }
            if {$length == 0} {
                return [lrepeat $count ""]
            }
            if {$length != $count} {
                error "playback: $where gives $length values of 1 - beta for $count neighbours"
            }
            return $values
        }
    }
}

# Count multipliers outside their bounds, cases outside the bracket and the largest solver disagreement
#
# Every aggressor's 1 - beta is judged, so a record of two aggressors adds two factors. A net of
# a driver study carries fp_converged and nr_converged, and its disagreement counts only where
# both solvers converged. A net where Newton-Raphson did not converge has no root to judge.
proc ::elcouple::playback::solvers {rows {kind single}} {
    variable kinds
    if {$kind ni $kinds} {
        error "playback: no record kind '$kind', only [join $kinds {, }]"
    }
    set beyond 0
    set outside 0
    set judged 0
    set overswing 0
    set crossed 0
    set disagreement 0.0
    foreach row $rows {
        set where "case [dict get $row edge] [dict get $row set]"
        if {[dict exists $row net]} {
            append where " [dict get $row net]"
        }
        append where " [dict get $row point]"

        # Skip the root of a net whose joint solve did not converge
        if {$kind eq "drivers"} {
            set fixed [Flag "the fixed-point flag of $where" [dict get $row fp_converged]]
            set newton [Flag "the Newton-Raphson flag of $where" [dict get $row nr_converged]]
            if {!$newton} {
                continue
            }
        }
        # Count apart a case that its start offset and coupled charge carry to a slew threshold
        # with no charge from the driver, since no grounded load of the decoupled circuit can
        set crossedFlag [expr {[dict exists $row crossed_by_coupling]
            ? [Flag "the crossed flag of $where" [dict get $row crossed_by_coupling]] : 0}]
        if {[Flag "the outside flag of $where" [dict get $row outside]]} {
            if {$crossedFlag} {
                incr crossed
            } else {
                incr outside
            }
        }

        # Judge 1 - beta as the map gives it at the root, which no bracket has clipped, apart
        # from a net whose model gives a driven neighbour more than its swing
        set swung [expr {[dict exists $row class] && [dict get $row class] eq "overswing"}]
        set index 0
        foreach multiplier [Factors $row $kind $where] {
            incr index
            set which ""
            if {$kind ne "single"} {
                set which " $index"
            }
            if {$multiplier ne "" && $swung} {
                Number "1 - beta$which of $where" $multiplier
                incr overswing
            } elseif {$multiplier ne ""} {
                set multiplier [Number "1 - beta$which of $where" $multiplier]
                set low [Number "the lower bound of $where" [dict get $row one_minus_beta_lo]]
                set high [Number "the upper bound of $where" [dict get $row one_minus_beta_hi]]
                incr judged
                if {$multiplier < $low || $multiplier > $high} {
                    incr beyond
                }
            } elseif {![dict get $row outside]} {
                error "playback: $where has a root but no 1 - beta$which"
            }
        }

        # Take the disagreement of a driver study only where both solvers converged
        if {$kind eq "drivers"} {
            if {!$fixed} {
                continue
            }
            set column solver_agreement_pct
        } else {
            set column agreement_pct
        }
        if {[dict get $row $column] ne ""} {
            set agreement [Number "the solver agreement of $where" [dict get $row $column]]
            set disagreement [expr {max($disagreement, $agreement)}]
        }
    }
    return [dict create beyond $beyond outside $outside disagreement $disagreement judged $judged \
        overswing $overswing crossed $crossed]
}

# Solves of written cases at which the fixed point does not reach Newton-Raphson's Ceff
#
# ROWS are the record's rows of the cases whose decoupled delay or slew is written. Each is
# judged at the delay threshold and at both slew thresholds, wherever the solve there has a
# root. A solve misses where the fixed point did not converge, or where it converged more than
# ::elcouple::miller::agreement of Newton-Raphson's Ceff away. Returns the count of solves
# judged and one line for each miss.
proc ::elcouple::playback::fixed_point_misses {rows kind} {
    variable kinds
    if {$kind ni $kinds} {
        error "playback: no record kind '$kind', only [join $kinds {, }]"
    }
    set limit [expr {100.0 * $::elcouple::miller::agreement}]
    set column [expr {$kind eq "drivers" ? "solver_agreement_pct" : "agreement_pct"}]
    set solves 0
    set misses {}
    foreach row $rows {
        set where "case [dict get $row edge] [dict get $row set] [dict get $row net] [dict get $row point]"
        foreach field {aggressor_slew_ps direction} {
            if {[dict exists $row $field]} {
                append where " [dict get $row $field]"
            }
        }
        foreach {threshold prefix agreementColumn} [list delay "" $column lower slew_lower_ agreement_pct \
                upper slew_upper_ agreement_pct] {
            if {[Flag "the ${prefix}outside flag of $where" [dict get $row ${prefix}outside]]} {
                continue
            }
            incr solves
            set at "$where at the $threshold threshold"
            if {![Flag "the ${prefix}fp_converged flag of $where" [dict get $row ${prefix}fp_converged]]} {
                lappend misses "$at: the fixed point did not converge in [dict get $row ${prefix}fp_iterations] iterations"
                continue
            }
            set agreement [Number "${prefix}$agreementColumn of $where" [dict get $row $prefix$agreementColumn]]
            if {$agreement > $limit} {
                lappend misses "$at: the fixed point ended $agreement% from Newton-Raphson's Ceff"
            }
        }
    }
    return [dict create solves $solves misses $misses]
}

# Take the middle value of a list of numbers, the mean of the two middle ones for an even count
proc ::elcouple::playback::Median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Count the cases that each joint solver left unconverged, with the median and largest iteration counts
#
# The iteration counts take in every case, so an unconverged one adds its iteration limit.
proc ::elcouple::playback::convergence {cases} {
    if {[llength $cases] == 0} {
        error "playback: no solved case to count"
    }
    set figures {}
    foreach solver {fp nr} {
        set unconverged 0
        set counts {}
        foreach case $cases {
            set where "case [dict get $case id]"
            if {![Flag "the $solver convergence flag of $where" [dict get $case ${solver}_converged]]} {
                incr unconverged
            }
            set count [dict get $case ${solver}_iterations]
            if {![string is integer -strict $count] || $count < 0} {
                error "playback: the $solver iteration count of $where is '$count', not a count"
            }
            lappend counts $count
        }
        dict set figures ${solver}_unconverged $unconverged
        dict set figures ${solver}_median [Median $counts]
        dict set figures ${solver}_largest [tcl::mathfunc::max {*}$counts]
    }
    dict set figures cases [llength $cases]
    return $figures
}

# Hold the validation cases of a table to the plan of its study at the CI scope
#
# PLANNED maps each case key to the fields that the study fixes for it. Every planned case must
# be present with those fields, and no other case may be.
proc ::elcouple::playback::planned {what byCase planned} {
    dict for {key fields} $planned {
        if {![dict exists $byCase $key]} {
            error "playback: $what lacks case $key of the study's CI plan"
        }
        set row [dict get $byCase $key]
        dict for {column wanted} $fields {
            if {![dict exists $row $column]} {
                error "playback: case $key of $what has no $column"
            }
            set value [dict get $row $column]
            if {[string is double -strict $wanted]} {
                if {![string is double -strict $value] || [format %.4f $value] ne [format %.4f $wanted]} {
                    error "playback: case $key of $what has $column '$value', but the study plans $wanted"
                }
            } elseif {$value ne $wanted} {
                error "playback: case $key of $what has $column '$value', but the study plans '$wanted'"
            }
        }
    }
    foreach key [dict keys $byCase] {
        if {![dict exists $planned $key]} {
            error "playback: $what holds case $key, which the study's CI plan does not have"
        }
    }
    return [dict size $planned]
}

# Count the cases whose class differs from the committed class list of their study
#
# LISTED maps each case key to a dict of corner and class. Every case must be listed at the
# corner, and so must no case that was not run.
proc ::elcouple::playback::listed_classes {what corner cases listed} {
    variable classes
    set differ {}
    dict for {key class} $cases {
        if {![dict exists $listed $key $corner]} {
            error "playback: the class list of $what has no case $key at $corner"
        }
        set wanted [dict get $listed $key $corner]
        if {$wanted ni $classes} {
            error "playback: the class list of $what gives case $key the unknown class '$wanted'"
        }
        if {$class ne $wanted} {
            lappend differ [list $key $class $wanted]
        }
    }
    dict for {key corners} $listed {
        if {[dict exists $corners $corner] && ![dict exists $cases $key]} {
            error "playback: the class list of $what holds case $key at $corner, which was not run"
        }
    }
    return $differ
}
