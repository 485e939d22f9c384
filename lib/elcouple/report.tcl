# Study reports

namespace eval ::elcouple::report {
    namespace export cell worst aggressors drivers

    variable classes {quiet nonzero_start several recrossing overlap overswing}
    variable measured {quiet nonzero_start recrossing}
    variable choices {
        class {quiet nonzero_start several recrossing overlap overswing}
        measured_class {quiet nonzero_start recrossing}
        set {development validation}
        edge {rise fall}
        direction {same opposite}
        outside {0 1}
        plain_outside {0 1}
    }
    dict set choices set [dict get $::elcouple::csv::choices set]

    # Net regions of the validity tables: column, label, then each band's label and lower edge
    variable regions {
        coupling_ratio "Cx/(Cv+Cx)" {
            "below 0.40" -Inf "0.40 to 0.45" 0.40 "0.45 to 0.50" 0.45 "0.50 and above" 0.50
        }
        rvcx_over_slew "Rv Cx / slew" {
            "below 0.1" -Inf "0.1 to 0.3" 0.1 "0.3 to 1" 0.3 "1 and above" 1
        }
    }
}

# Read row values
#
# The plots read their counts and solver columns through these readers too, so each takes the
# MODULE that its errors name.

# A row read as its slew or at a slew threshold says so, since its columns then hold those values
proc ::elcouple::report::Name {index row} {
    set parts {}
    foreach column {cell edge set point} {
        lappend parts [expr {[dict exists $row $column] ? [dict get $row $column] : "?"}]
    }
    set name "row $index ([join $parts { }])"
    if {[dict exists $row _read_as]} {
        append name " [dict get $row _read_as]"
    }
    return $name
}

proc ::elcouple::report::Field {index row column {module report}} {
    variable choices
    if {![dict exists $row $column] || [dict get $row $column] eq ""} {
        error "$module: [Name $index $row] has no $column"
    }
    set value [dict get $row $column]
    if {[dict exists $choices $column] && $value ni [dict get $choices $column]} {
        error "$module: [Name $index $row] gives $column '$value', not one of [join [dict get $choices $column] {, }]"
    }
    return $value
}

# An empty value is returned as it is, unless the column is required
proc ::elcouple::report::Number {index row column {required 0} {module report}} {
    if {![dict exists $row $column]} {
        error "$module: [Name $index $row] has no $column"
    }
    set value [dict get $row $column]
    if {$value eq "" && !$required} {
        return ""
    }
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$module: [Name $index $row] gives $column '$value', not a number"
    }
    return $value
}

# Tell a view row whose values were left unwritten
proc ::elcouple::report::Unwritten {row} {
    expr {[dict exists $row unwritten_error_pct] && [dict get $row unwritten_error_pct] ne ""}
}

# Take error_pct, or the unwritten error of a view row
#
# Only a point outside the model may lack its error.
proc ::elcouple::report::Error {index row} {
    set column [expr {[Unwritten $row] ? "unwritten_error_pct" : "error_pct"}]
    set value [Number $index $row $column]
    if {$value eq "" && [Field $index $row outside] ne "1"} {
        error "report: [Name $index $row] lies inside the model, but has no $column"
    }
    return $value
}

# Take the plain error, which a view row drops with its other unwritten values
proc ::elcouple::report::Plain {index row} {
    set value [Number $index $row plain_error_pct]
    if {$value eq "" && [Field $index $row plain_outside] ne "1" && ![Unwritten $row]} {
        error "report: [Name $index $row] lies inside the plain model, but has no plain_error_pct"
    }
    return $value
}

# Find the largest magnitude of COLUMN, the first row on a tie
proc ::elcouple::report::Largest {items column} {
    set best {}
    foreach item $items {
        lassign $item index row
        switch -- $column {
            error {set value [Error $index $row]}
            plain {set value [Plain $index $row]}
            default {set value [Number $index $row $column]}
        }
        if {$value eq ""} {
            continue
        }
        if {$best eq "" || abs($value) > abs([lindex $best 0])} {
            set best [list $value $index $row]
        }
    }
    return $best
}

# Sets to report: development and validation, then each replaced draw that the rows hold
proc ::elcouple::report::Sets {rows} {
    variable choices
    set present [dict create]
    set index 0
    foreach row $rows {
        incr index
        dict set present [Field $index $row set] 1
    }
    return [lmap set [dict get $choices set] {
        expr {$set in {development validation} || [dict exists $present $set] ? $set : [continue]}
    }]
}

# Rows of the table of replaced draws: each draw, edge and net with its classes and quiet points
#
# A draw judges nothing, so its verdict only says whether a net misses its bound. PLACE is a
# command that gives the place of a row's point in words.
proc ::elcouple::report::DrawRows {rows kind sets place} {
    variable classes
    set lines {}
    foreach set $sets {
        if {$set in {development validation}} {
            continue
        }
        set figures [::elcouple::csv::figures $rows $set $kind]
        foreach edge {rise fall} {
            foreach item [lsort -dictionary [dict keys $figures]] {
                if {[lindex [split $item /] end] ne $edge} {
                    continue
                }
                foreach net [lsort -dictionary [dict keys [dict get $figures $item]]] {
                    set figure [dict get $figures $item $net]
                    set line [list $set $edge $net [dict get $figure points] [dict get $figure quiet]]
                    foreach class [lrange $classes 1 end] {
                        lappend line [dict get $figure classes $class]
                    }
                    if {[dict get $figure error] eq ""} {
                        lappend line - -
                    } else {
                        lappend line [dict get $figure error] \
                            [{*}$place [lindex $rows [dict get $figure error_row]-1]]
                    }
                    set ratio [Show [dict get $figure worst]]
                    set outside [dict get $figure unjudged]
                    if {$outside > 0} {
                        append ratio ", $outside outside the model"
                    }
                    lappend line $ratio [expr {[dict get $figure miss] ? "miss"
                        : [dict get $figure quiet] == 0 ? "no quiet point" : "within"}]
                    lappend lines $line
                }
            }
        }
    }
    return $lines
}

proc ::elcouple::report::Select {rows class set} {
    variable classes
    variable choices
    if {$class ni $classes} {
        error "report: class '$class' is not one of [join $classes {, }]"
    }
    if {$set ne "" && $set ni [dict get $choices set]} {
        error "report: set '$set' is not one of [join [dict get $choices set] {, }]"
    }
    set items {}
    set index 0
    foreach row $rows {
        incr index
        if {[Field $index $row class] eq $class && ($set eq "" || [Field $index $row set] eq $set)} {
            lappend items [list $index $row]
        }
    }
    return $items
}

# Find the worst error of one class
proc ::elcouple::report::worst {rows class {set ""}} {
    set best [Largest [Select $rows $class $set] error]
    if {$best eq ""} {
        return [dict create]
    }
    lassign $best value index row
    return [dict create error_pct $value point [Field $index $row point] edge [Field $index $row edge]]
}

# Format tables with aligned columns

proc ::elcouple::report::Table {header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set column 0
        foreach value $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $value])}]
            incr column
        }
    }
    set lines {}
    foreach row [linsert $rows 0 $header [lmap width $widths {string repeat - $width}]] {
        set cells {}
        foreach value $row width $widths {
            lappend cells [format %-*s $width $value]
        }
        lappend lines [string trimright "  [join $cells {  }]"]
    }
    return [join $lines \n]
}

proc ::elcouple::report::Share {count total} {
    if {$total == 0} {
        return $count
    }
    return [format "%d (%.1f%%)" $count [expr {100.0 * $count / $total}]]
}

proc ::elcouple::report::Show {value} {
    if {$value eq ""} {
        return -
    }
    return $value
}

proc ::elcouple::report::Where {row} {
    return "[dict get $row net] point [dict get $row point], [format %g [dict get $row aggressor_slew_ps]] ps\
        [dict get $row direction]"
}

# Band of a value among the lower edges of a region
proc ::elcouple::report::Band {value bands} {
    set found ""
    foreach {label lower} $bands {
        if {$value >= $lower} {
            set found $label
        }
    }
    return $found
}

# Gather the figures of one edge and set
proc ::elcouple::report::Figures {items} {
    variable classes
    set figures [dict create points [llength $items] outside 0 beyond 0 agreement "" stalled 0 slope "" differ 0 \
        coupling 0]
    foreach class $classes {
        dict set figures $class 0
        dict set figures worst_$class {}
        dict set figures members_$class {}
    }

    foreach item $items {
        lassign $item index row
        set class [Field $index $row class]
        dict incr figures $class
        dict lappend figures members_$class $item
        if {$class ne [Field $index $row measured_class]} {
            dict incr figures differ
        }

        # Check every value the report reads, so a garbled one errors
        foreach column {point aggressor_slew_ps coupling_ratio rvcx_over_slew} {
            Number $index $row $column 1
        }
        Field $index $row net
        Field $index $row direction
        foreach column {coupled_ps error_0x_pct error_1x_pct error_2x_pct} {
            Number $index $row $column 1
        }
        Error $index $row
        Plain $index $row
        Number $index $row error_over_bound

        # Count the quiet points where the quiet-aggressor load Cv + Cx already misses the bound
        if {$class eq "quiet"} {
            set coupled [Number $index $row coupled_ps 1]
            set fixed [Number $index $row fixed_1x_ps 1]
            if {abs($fixed - $coupled) > [Number $index $row bound_ps 1]} {
                dict incr figures coupling
            }
        }

        if {[Field $index $row outside]} {
            dict incr figures outside
        }
        set multiplier [Number $index $row one_minus_beta]
        if {$multiplier ne ""} {
            set low [Number $index $row one_minus_beta_lo 1]
            set high [Number $index $row one_minus_beta_hi 1]
            if {$multiplier < $low || $multiplier > $high} {
                dict incr figures beyond
            }
        }
        set agreement [Number $index $row agreement_pct]
        if {$agreement ne "" && ([dict get $figures agreement] eq "" || $agreement > [dict get $figures agreement])} {
            dict set figures agreement $agreement
        }
        set converged [dict get $row fp_converged]
        if {$converged ni {"" 0 1}} {
            error "report: [Name $index $row] gives fp_converged '$converged', not 0 or 1"
        }
        if {$converged eq "0"} {
            dict incr figures stalled
            set slope [Number $index $row slope 1]
            if {[dict get $figures slope] eq "" || abs($slope) > abs([dict get $figures slope])} {
                dict set figures slope $slope
            }
        }
    }

    foreach class $classes {
        dict set figures worst_$class [Largest [dict get $figures members_$class] error]
    }
    dict set figures plain [Largest [dict get $figures members_quiet] plain]
    dict set figures bound [Largest [dict get $figures members_quiet] error_over_bound]
    foreach factor {0 1 2} {
        dict set figures fixed_$factor [Largest $items error_${factor}x_pct]
    }
    return $figures
}

# Lines of the validity table of one set
proc ::elcouple::report::Validity {items} {
    variable regions
    variable classes
    set lines {}
    foreach {column name bands} $regions {
        foreach {band lower} $bands {
            foreach class $classes {
                set members {}
                foreach item $items {
                    lassign $item index row
                    if {[Field $index $row class] eq $class
                            && [Band [Number $index $row $column 1] $bands] eq $band} {
                        lappend members $item
                    }
                }
                if {[llength $members] == 0} {
                    continue
                }
                set line [list "$name $band" $class [llength $members] \
                    [Show [lindex [Largest $members plain] 0]] [Show [lindex [Largest $members error] 0]]]
                foreach factor {0 1 2} {
                    lappend line [Show [lindex [Largest $members error_${factor}x_pct] 0]]
                }
                lappend lines $line
            }
        }
    }
    return $lines
}

# Write the report of one cell at one corner
proc ::elcouple::report::cell {path rows run} {
    variable classes
    variable measured

    Check $path $rows $run

    # Hold every row to the first one's cell, corner, arc and input slew, and to its net's first row
    set nets [Hold $rows net {cell corner arc input_slew_ps} \
        {set layer spacing length_um rv_ohm cv_ff cx_ff coupling_ratio}]
    set first [lindex $rows 0]
    set order [Sets $rows]

    # Group the rows by edge and set
    set index 0
    set groups [dict create]
    set sets [dict create]
    foreach row $rows {
        incr index
        set edge [Field $index $row edge]
        set set [Field $index $row set]
        dict lappend groups "$edge $set" [list $index $row]
        dict lappend sets $set [list $index $row]
    }

    # Gather the figures of each edge and set
    set classRows {}
    set differRows {}
    set accuracyRows {}
    set couplingRows {}
    set solverRows {}
    set fixedRows {}
    foreach edge {rise fall} {
        foreach set $order {
            set items [expr {[dict exists $groups "$edge $set"] ? [dict get $groups "$edge $set"] : {}}]
            set figures [Figures $items]
            set total [dict get $figures points]

            set line [list $edge $set $total]
            foreach class $classes {
                lappend line [Share [dict get $figures $class] $total]
            }
            lappend classRows $line
            lappend differRows [list $edge $set $total [Share [dict get $figures differ] $total]]
            lappend couplingRows [list $edge $set [dict get $figures quiet] \
                [Share [dict get $figures coupling] [dict get $figures quiet]]]

            set worst [dict get $figures worst_quiet]
            set line [list $edge $set [Show [lindex $worst 0]] \
                [expr {$worst eq "" ? "-" : [Where [lindex $worst 2]]}] \
                [Show [lindex [dict get $figures plain] 0]]]
            foreach class [lrange $classes 1 end] {
                lappend line [Show [lindex [dict get $figures worst_$class] 0]]
            }
            lappend line [Show [lindex [dict get $figures bound] 0]]
            lappend accuracyRows $line

            lappend solverRows [list $edge $set [dict get $figures outside] [dict get $figures beyond] \
                [Show [dict get $figures agreement]] [dict get $figures stalled] \
                [Show [string trimleft [dict get $figures slope] -]]]

            set line [list $edge $set]
            foreach factor {0 1 2} {
                lappend line [Show [lindex [dict get $figures fixed_$factor] 0]]
            }
            lappend fixedRows $line
        }
    }

    # Count model class against measured class in each set
    set matrixRows {}
    foreach set $order {
        set counts [dict create]
        set items [expr {[dict exists $sets $set] ? [dict get $sets $set] : {}}]
        foreach item $items {
            lassign $item index row
            dict incr counts "[Field $index $row class] [Field $index $row measured_class]"
        }
        foreach class $classes {
            set line [list $set $class]
            foreach other $measured {
                lappend line [expr {[dict exists $counts "$class $other"] ? [dict get $counts "$class $other"] : 0}]
            }
            lappend matrixRows $line
        }
    }

    # Judge each validation net on its quiet points
    set gate [::elcouple::csv::gate $rows]
    set netRows {}
    foreach edge {rise fall} {
        set items [expr {[dict exists $groups "$edge validation"] ? [dict get $groups "$edge validation"] : {}}]
        set item [join [list [dict get $first cell] [dict get $first corner] $edge] /]
        foreach net [lsort -dictionary [dict keys $nets]] {
            if {[dict get $nets $net set] ne "validation"} {
                continue
            }
            set quiet [lmap member $items {
                expr {[dict get [lindex $member 1] net] eq $net
                    && [dict get [lindex $member 1] class] eq "quiet" ? $member : [continue]}
            }]
            if {[dict exists $gate $item nets $net] && [dict get $gate $item nets $net passed]} {
                set verdict pass
            } elseif {[llength $quiet] == 0} {
                set verdict "not validated"
            } else {
                set verdict miss
            }
            lappend netRows [list $edge $net [llength $quiet] [Show [lindex [Largest $quiet error] 0]] \
                [Show [lindex [Largest $quiet error_over_bound] 0]] $verdict]
        }
    }

    # Sum up each net of the replaced draws
    set drawRows [DrawRows $rows single $order {apply {{row} {
        return "point [dict get $row point], [format %g [dict get $row aggressor_slew_ps]] ps [dict get $row direction]"
    }}}]

    # List the nets
    set wireRows {}
    foreach set $order {
        foreach net [lsort -dictionary [dict keys $nets]] {
            set row [dict get $nets $net]
            if {[dict get $row set] ne $set} {
                continue
            }
            lappend wireRows [list $net $set [dict get $row layer] [dict get $row spacing] \
                [dict get $row length_um] [dict get $row rv_ohm] [dict get $row cv_ff] \
                [dict get $row cx_ff] [dict get $row coupling_ratio]]
        }
    }

    # Write the report
    set lines [list "Coupled delays of [dict get $first cell] at [dict get $first corner]" "" {*}[Run $run]]
    lappend lines "Nets" \
        "Every net is driven through arc [dict get $first arc] with an input slew of\
            [dict get $first input_slew_ps] ps." \
        [Table {net set layer spacing "length (um)" "Rv (ohm)" "Cv (fF)" "Cx (fF)" "Cx/(Cv+Cx)"} $wireRows] ""
    lappend lines "Classes" [Table {edge set points quiet "nonzero start" several recrossing overlap overswing} $classRows] ""
    lappend lines "Class agreement" \
        "The class of each point comes from the model. The measured class is what the coupled run's own" \
        "start offset and crossing count give, and it chooses nothing. Several and overlap have no" \
        "measured counterpart, so each of their points counts as differing." \
        [Table {edge set points "model differs from measured"} $differRows] "" \
        [Table {set "model class" "measured quiet" "measured nonzero start" "measured recrossing"} $matrixRows] ""
    lappend lines "Decoupled delay error" \
        "Errors are (decoupled - coupled) / coupled in percent. Decoupled delays carry the start term" \
        "of the paper's Section 4, and the plain column gives the quiet class solved without it." \
        "Only the quiet points of a validation net that passed are written, so the columns of the" \
        "other classes give the error of values that were not written." \
        [Table [list edge set "quiet worst" "at net, point, slew, direction" "quiet worst, plain" \
            "nonzero start worst" "several worst" "recrossing worst" "overlap worst" "overswing worst" \
            "quiet worst error/bound"] $accuracyRows] "" \
        "A net's values are written when every quiet validation point of its cell, corner and edge" \
        "has an error/bound of at most 1. A net without a quiet validation point is not validated."
    if {[llength $netRows] == 0} {
        lappend lines "  no validation nets" ""
    } else {
        lappend lines [Table {edge net "quiet points" "quiet worst (%)" "quiet worst error/bound" written} \
            $netRows] ""
    }
    if {[llength $drawRows]} {
        lappend lines {*}[DrawText] \
            [Table {set edge net points quiet "nonzero start" several recrossing overlap overswing "quiet worst (%)" \
                "at point, slew, direction" "quiet worst error/bound" bound} $drawRows] ""
    }
    foreach set $order {
        set items [expr {[dict exists $sets $set] ? [dict get $sets $set] : {}}]
        set validity [Validity $items]
        lappend lines "Validity by net region, $set points"
        if {[llength $validity] == 0} {
            lappend lines "  no $set points" ""
            continue
        }
        lappend lines [Table {region class points "worst plain (%)" "worst with start term (%)" \
            "worst 0X (%)" "worst 1X (%)" "worst 2X (%)"} $validity] ""
    }
    lappend lines "Quiet points that test the coupling" \
        "A quiet point tests the method where the quiet-aggressor load Cv + Cx (the 1X factor) misses" \
        "the coupled delay by more than the bound; elsewhere any factor near 1 would pass." \
        [Table {edge set "quiet points" "1X misses the bound"} $couplingRows] ""
    lappend lines "Solvers" [Table {edge set "outside model" "1 - beta out of bounds" \
        "largest agreement (%)" "fixed point not converged" "largest |slope| there"} $solverRows] ""
    lappend lines "Fixed factors" [Table {edge set "worst 0X (%)" "worst 1X (%)" "worst 2X (%)"} $fixedRows] ""
    lappend lines {*}[SlewSections $rows single $order ::elcouple::report::Where "at net, point, slew, direction"]
    return [Write $path $lines]
}

# Lines that open the table of replaced draws
proc ::elcouple::report::DrawText {} {
    return [list "Replaced validation draws" \
        "Each replaced validation draw is run as a set of its own beside the current one. It is no longer" \
        "unseen, so it judges nothing and writes no value. The bound is the larger of 5% of the coupled" \
        "delay and 2 ps, and a net misses where a quiet point has an error/bound above 1 or lies outside" \
        "the model."]
}

# Read solver counts

proc ::elcouple::report::Count {index row column {module report}} {
    set value [Field $index $row $column $module]
    if {![string is integer -strict $value] || $value < 0} {
        error "$module: [Name $index $row] gives $column '$value', not a count"
    }
    return $value
}

# Take the fixed point's iterations and convergence
#
# The fixed point stops short of its limit only when it converges, so a run that did not
# converge must stand exactly at the limit.
proc ::elcouple::report::FixedPoint {index row {module report}} {
    set iterations [Count $index $row fp_iterations $module]
    set converged [Field $index $row fp_converged $module]
    if {$converged ni {0 1}} {
        error "$module: [Name $index $row] gives fp_converged '$converged', not 0 or 1"
    }
    set limit [dict get $::elcouple::miller::limit fixed_point]
    if {$iterations > $limit || (!$converged && $iterations != $limit)} {
        error "$module: [Name $index $row] gives fp_iterations $iterations with fp_converged $converged,\
            but the fixed point stops at $limit"
    }
    return [list $iterations $converged]
}

# Take the iterations and convergence of Newton-Raphson on the nets of a case solved together
#
# The drivers table has no column for the convergence of Newton-Raphson. A case where it did
# not converge writes no Ceff, so a row without ceff_ff is taken as not converged and must
# stand at the limit. View rows blank ceff_ff too, so only stage rows can be read here.
proc ::elcouple::report::Newton {index row {module report}} {
    if {[dict exists $row unwritten]} {
        error "$module: [Name $index $row] is a view row, which drops the Ceff that tells whether Newton-Raphson converged"
    }
    set iterations [Count $index $row nr_iterations $module]
    set converged [expr {[Number $index $row ceff_ff 0 $module] ne ""}]
    set limit $::elcouple::drivers::newtonLimit
    if {$iterations > $limit || (!$converged && $iterations != $limit)} {
        set ceff [expr {$converged ? "with" : "without"}]
        error "$module: [Name $index $row] gives nr_iterations $iterations $ceff a ceff_ff,\
            but Newton-Raphson stops at $limit"
    }
    return [list $iterations $converged]
}

# Take the iterations and convergence of both solvers on the case of a row of nets solved together
proc ::elcouple::report::Solvers {index row {module report}} {
    return [concat [FixedPoint $index $row $module] [Newton $index $row $module]]
}

# Median and largest of some counts
proc ::elcouple::report::Spread {counts} {
    if {[llength $counts] == 0} {
        return {- -}
    }
    set sorted [lsort -integer $counts]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [format %g [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]]
    }
    return [list $median [lindex $sorted end]]
}

# Largest magnitude of a column with its row, or the reason there is none
proc ::elcouple::report::Worst {items column} {
    if {[llength $items] == 0} {
        return [list "no point" -]
    }
    set best [Largest $items $column]
    if {$best eq ""} {
        return [list "outside model" -]
    }
    return [list [lindex $best 0] [lindex $best 2]]
}

# Worst error of each class over some items, in the order of the classes
#
# A net solved together with others has no error where Newton-Raphson did not converge, so
# with JOINT set such a net is left out, and a class of only such nets says so.
proc ::elcouple::report::ClassWorst {items {joint 0}} {
    variable classes
    set line {}
    foreach class $classes {
        set members [lmap item $items {expr {[dict get [lindex $item 1] class] eq $class ? $item : [continue]}}]
        set solved $members
        if {$joint} {
            set solved [lmap item $members {
                lassign $item index row
                expr {[lindex [Newton $index $row] 1] || [Field $index $row outside] ? $item : [continue]}
            }]
        }
        if {[llength $members] > 0 && [llength $solved] == 0} {
            lappend line "Newton-Raphson did not converge"
        } else {
            lappend line [lindex [Worst $solved error] 0]
        }
    }
    return $line
}

# Hold every row to the first row in SHARED and to the first row of its KEY in OWN
proc ::elcouple::report::Hold {rows key shared own} {
    set words {cell corner arc set layer spacing study neighbours}
    set first [lindex $rows 0]
    set groups [dict create]
    set index 0
    foreach row $rows {
        incr index
        set name [Field $index $row $key]
        if {![dict exists $groups $name]} {
            dict set groups $name $row
        }
        foreach column [concat $shared $own] {
            set reference [expr {$column in $shared ? $first : [dict get $groups $name]}]
            if {$column in $words} {
                set differs [expr {[Field $index $row $column] ne [dict get $reference $column]}]
            } else {
                set differs [expr {[Number $index $row $column 1] != [dict get $reference $column]}]
            }
            if {$differs} {
                set owner [expr {$column in $shared ? "row 1" : "the first row of $key $name"}]
                error "report: [Name $index $row] gives $column '[dict get $row $column]',\
                    but $owner gives '[dict get $reference $column]'"
            }
        }
    }
    return $groups
}

proc ::elcouple::report::Check {path rows run} {
    foreach key {command date revision} {
        if {![dict exists $run $key] || [dict get $run $key] eq ""} {
            error "report: the run for $path gives no $key"
        }
    }
    if {[llength $rows] == 0} {
        error "report: no rows for $path"
    }
}

proc ::elcouple::report::Run {run} {
    return [list "Run" [Table {item value} [list \
        [list command [dict get $run command]] \
        [list date [dict get $run date]] \
        [list revision [dict get $run revision]]]] ""]
}

# Class shares of some items, or a plain word when there are none
proc ::elcouple::report::Shares {items none} {
    variable classes
    if {[llength $items] == 0} {
        return [list 0 $none]
    }
    set counts [dict create]
    foreach item $items {
        lassign $item index row
        dict incr counts [Field $index $row class]
    }
    set line [list [llength $items]]
    foreach class $classes {
        lappend line [Share [expr {[dict exists $counts $class] ? [dict get $counts $class] : 0}] [llength $items]]
    }
    return $line
}

proc ::elcouple::report::Write {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    try {
        puts $channel [join $lines \n]
    } finally {
        close $channel
    }
    return $path
}

# Write the report of the victims of one cell that see several aggressors
proc ::elcouple::report::aggressors {path rows run} {
    Check $path $rows $run
    set victims [Hold $rows net {cell corner arc input_slew_ps} \
        {set layer spacing length_um aggressor_count rv_ohm cv_ff cx_ff}]
    set first [lindex $rows 0]
    set order [Sets $rows]

    # Check every value the report reads, so a garbled one errors
    set sets [dict create]
    set edges [dict create]
    set index 0
    foreach row $rows {
        incr index
        foreach column {measured_class outside plain_outside} {
            Field $index $row $column
        }
        Count $index $row point
        Number $index $row coupled_ps 1
        Error $index $row
        Plain $index $row
        Number $index $row error_over_bound
        if {![Field $index $row outside]} {
            FixedPoint $index $row
            Count $index $row nr_iterations
        }
        dict lappend sets "[Field $index $row edge] [Field $index $row set]" [list $index $row]
        dict lappend edges "[Field $index $row net] [Field $index $row edge]" [list $index $row]
    }
    set gate [::elcouple::csv::gate $rows aggressors]

    # List the victims
    set victimRows {}
    dict for {net row} $victims {
        lappend victimRows [list $net [dict get $row set] [dict get $row layer] [dict get $row spacing] \
            [dict get $row length_um] [dict get $row aggressor_count] [dict get $row rv_ohm] \
            [dict get $row cv_ff] [dict get $row cx_ff]]
    }

    # Share the classes and judge the quiet validation points of each edge
    set classRows {}
    set worstRows {}
    set quietRows {}
    foreach edge {rise fall} {
        foreach set $order {
            set items [expr {[dict exists $sets "$edge $set"] ? [dict get $sets "$edge $set"] : {}}]
            lappend classRows [concat [list $edge $set] [Shares $items "no point"]]
            lappend worstRows [concat [list $edge $set] [ClassWorst $items]]
        }
        set quiet [lmap item [expr {[dict exists $sets "$edge validation"] ? [dict get $sets "$edge validation"] : {}}] {
            expr {[dict get [lindex $item 1] class] eq "quiet" ? $item : [continue]}
        }]
        lassign [Worst $quiet error] worst at
        set item [join [list [dict get $first cell] [dict get $first corner] $edge] /]
        if {[llength $quiet] == 0} {
            set verdict "no quiet validation point"
        } elseif {![dict exists $gate $item]} {
            error "report: the gate of several aggressors judges no item $item"
        } elseif {[dict get $gate $item passed]} {
            set verdict pass
        } else {
            set verdict miss
        }
        lappend quietRows [list $edge [llength $quiet] $worst \
            [expr {$at eq "-" ? "-" : "[dict get $at net] point [dict get $at point]"}] \
            [lindex [Worst $quiet error_over_bound] 0] $verdict]
    }

    # Sum up each victim and edge, with the iterations of its solved points
    set victimErrors {}
    set solverRows {}
    dict for {net row} $victims {
        foreach edge {rise fall} {
            set items [expr {[dict exists $edges "$net $edge"] ? [dict get $edges "$net $edge"] : {}}]
            if {[llength $items] == 0} {
                lappend victimErrors [list $net $edge 0 "no point"]
                lappend solverRows [list $net $edge "no point"]
                continue
            }
            set quiet {}
            set fixed {}
            set newton {}
            set stalled 0
            foreach item $items {
                lassign $item index row
                if {[dict get $row class] eq "quiet"} {
                    lappend quiet $item
                }
                if {[dict get $row outside]} {
                    continue
                }
                lassign [FixedPoint $index $row] iterations converged
                lappend fixed $iterations
                incr stalled [expr {!$converged}]
                lappend newton [dict get $row nr_iterations]
            }
            lassign [Worst $quiet error] worst at
            lappend victimErrors [list $net $edge [llength $items] [expr {[llength $items] - [llength $fixed]}] \
                [llength $quiet] $worst [expr {$at eq "-" ? "-" : "point [dict get $at point]"}] \
                [lindex [Worst $quiet plain] 0]]
            lappend solverRows [concat [list $net $edge "fixed point" [llength $fixed]] [Spread $fixed] $stalled] \
                [concat [list $net $edge Newton-Raphson [llength $newton]] [Spread $newton] -]
        }
    }

    # Write the report
    set lines [list "Several aggressors on the victims of [dict get $first cell] at [dict get $first corner]" ""]
    lappend lines {*}[Run $run]
    lappend lines "Victims" \
        "Every victim is driven through arc [dict get $first arc] with an input slew of\
            [dict get $first input_slew_ps] ps, and each" \
        "of its aggressors is an ideal ramp." \
        [Table {victim set layer spacing "length (um)" aggressors "Rv (ohm)" "Cv (fF)" "sum of Cx (fF)"} \
            $victimRows] ""
    lappend lines "Classes" [Table {edge set points quiet "nonzero start" several recrossing overlap overswing} $classRows] ""
    lappend lines "Worst error of each class" \
        "Errors are (decoupled - coupled) / coupled in percent, taken on the recorded decoupled value of" \
        "every point inside the model, written or not." \
        [Table {edge set quiet "nonzero start" several recrossing overlap overswing} $worstRows] ""
    lappend lines "Quiet validation points" \
        "Errors are (decoupled - coupled) / coupled in percent. The values of an edge are written" \
        "when every quiet validation point of its cell, corner and edge has an error/bound of at most 1." \
        [Table {edge "quiet points" "worst (%)" "at victim, point" "worst error/bound" gate} $quietRows] ""
    lappend lines "Victims by edge" \
        "The worst errors are taken over the quiet points of each victim, which lie in its own set." \
        "The plain approximation is solved without the start term." \
        [Table {victim edge points "outside model" "quiet points" "quiet worst (%)" at "quiet worst, plain (%)"} \
            $victimErrors] ""
    lappend lines "Single-net solvers" \
        "Each solver is counted on every point inside the model. A fixed point that did not converge" \
        "counts at its limit of [dict get $::elcouple::miller::limit fixed_point]. A single-net Newton-Raphson\
            that does not converge stops the couple" \
        "stage, so every solved row holds a converged one." \
        [Table {victim edge solver "points solved" "median iterations" "largest iterations" "not converged"} \
            $solverRows] ""
    lappend lines {*}[SlewSections $rows aggressors $order \
        {apply {{row} {return "[dict get $row net] point [dict get $row point]"}}} "at victim, point"]
    return [Write $path $lines]
}

# Write the report of the nets driven by cells and solved together, one section a study
proc ::elcouple::report::drivers {path rows run studies} {
    Check $path $rows $run
    set nets [Hold $rows net {corner} {study cell arc layer spacing length_um rv_ohm cv_ff cx_ff input_slew_ps neighbours}]
    set first [lindex $rows 0]
    set order [Sets $rows]

    # Gather the rows of each study, net and case, and check every value the report reads
    set groups [dict create]
    set cases [dict create]
    set index 0
    foreach row $rows {
        incr index
        set study [Field $index $row study]
        if {$study ni $studies} {
            error "report: [Name $index $row] gives study '$study', not one of [join $studies {, }]"
        }
        set net [Field $index $row net]
        set set [Field $index $row set]
        set case [list $study $set [Count $index $row point]]
        foreach column {edge class measured_class outside} {
            Field $index $row $column
        }
        Number $index $row coupled_ps 1
        Number $index $row error_over_bound
        set solvers [Solvers $index $row]
        if {[lindex $solvers 3]} {
            Error $index $row
            Number $index $row solver_agreement_pct 1
        }

        # Hold every net of a case to the solvers of its first net
        if {[dict exists $cases $case]} {
            lassign [dict get $cases $case] reference solved members
            if {$solvers ne $solved} {
                error "report: [Name $index $row] gives the solvers [join $solvers /] (fixed point\
                    iterations/converged, Newton-Raphson iterations/converged), but row $reference of its case gives\
                    [join $solved /]"
            }
            if {$net in $members} {
                error "report: [Name $index $row] gives net $net a second time in its case"
            }
            dict set cases $case [list $reference $solved [linsert $members end $net]]
        } else {
            dict set cases $case [list $index $solvers [list $net]]
        }
        dict lappend groups "$study $net $set" [list $index $row]
    }

    set lines [list "Nets driven by cells at [dict get $first corner]" ""]
    lappend lines {*}[Run $run]
    lappend lines "Each study drives its nets from their own cells, couples them to each other and solves" \
        "every net of a case together. Errors are (decoupled - coupled) / coupled in percent, and each" \
        "net is judged on its own rows." ""
    foreach study $studies {
        lappend lines "Study $study"
        set members [lsort -dictionary [lmap {net row} $nets {
            expr {[dict get $row study] eq $study ? $net : [continue]}
        }]]
        if {[llength $members] == 0} {
            lappend lines "  no case of study $study in this run" ""
            continue
        }

        # Sum up each net
        set netRows {}
        set classRows {}
        set worstRows {}
        foreach net $members {
            set cell [dict get $nets $net cell]
            foreach set $order {
                set items [expr {[dict exists $groups "$study $net $set"] ? [dict get $groups "$study $net $set"] : {}}]
                lappend classRows [concat [list $net $set] [Shares $items "no case"]]
                lappend worstRows [concat [list $net $set] [ClassWorst $items 1]]
                if {[llength $items] == 0} {
                    lappend netRows [list $net $cell $set 0 "no case"]
                    continue
                }
                set rise 0
                set quiet {}
                set solved {}
                foreach item $items {
                    lassign $item index row
                    incr rise [expr {[dict get $row edge] eq "rise"}]
                    if {[dict get $row class] eq "quiet"} {
                        lappend quiet $item
                        if {[lindex [Newton $index $row] 1]} {
                            lappend solved $item
                        }
                    }
                }
                if {[llength $quiet] == 0} {
                    set worst [list "no quiet point" -]
                    set bound "no quiet point"
                } elseif {[llength $solved] == 0} {
                    set worst [list "Newton-Raphson did not converge" -]
                    set bound -
                } else {
                    set worst [Worst $solved error]
                    set bound [lindex [Worst $solved error_over_bound] 0]
                }
                set at [lindex $worst 1]
                lappend netRows [list $net $cell $set [llength $items] $rise [expr {[llength $items] - $rise}] \
                    [llength $quiet] [lindex $worst 0] \
                    [expr {$at eq "-" ? "-" : "case [dict get $at point]"}] $bound]
            }
        }

        # Count the iterations of each case once
        set solverRows {}
        set agreementRows {}
        set unsolved {}
        foreach set $order {
            set fixed {}
            set newton {}
            set stalled 0
            set failed 0
            set both 0
            set agreeing {}
            dict for {case record} $cases {
                lassign $case caseStudy caseSet point
                if {$caseStudy ne $study || $caseSet ne $set} {
                    continue
                }
                lassign [lindex $record 1] fpIterations fpConverged nrIterations nrConverged
                lappend fixed $fpIterations
                lappend newton $nrIterations
                incr stalled [expr {!$fpConverged}]
                if {!$nrConverged} {
                    incr failed
                    lappend unsolved "$set case $point"
                }
                if {!$fpConverged || !$nrConverged} {
                    continue
                }
                incr both
                foreach net [lindex $record 2] {
                    foreach item [dict get $groups "$study $net $set"] {
                        if {[dict get [lindex $item 1] point] == $point} {
                            lappend agreeing $item
                        }
                    }
                }
            }
            if {[llength $fixed] == 0} {
                lappend solverRows [list $set "no case"]
                lappend agreementRows [list $set 0 "no case"]
                continue
            }
            lappend solverRows [concat [list $set "fixed point" [llength $fixed]] [Spread $fixed] $stalled] \
                [concat [list $set Newton-Raphson [llength $newton]] [Spread $newton] $failed]
            set largest [Largest $agreeing solver_agreement_pct]
            if {$largest eq ""} {
                lappend agreementRows [list $set $both "no case where both converged"]
            } else {
                set row [lindex $largest 2]
                lappend agreementRows [list $set $both [lindex $largest 0] \
                    "case [dict get $row point], net [dict get $row net]"]
            }
        }

        lappend lines [Table {net cell set cases rise fall "quiet points" "quiet worst (%)" at \
            "quiet worst error/bound"} $netRows] "" \
            [Table {net set points quiet "nonzero start" several recrossing overlap overswing} $classRows] "" \
            "The worst error of each class is taken on the recorded decoupled value of every net inside" \
            "the model, written or not, where Newton-Raphson converged." \
            [Table {net set quiet "nonzero start" several recrossing overlap overswing} $worstRows] "" \
            "Each case is counted once. A fixed point that did not converge counts at its limit of\
                [dict get $::elcouple::miller::limit fixed_point]," \
            "and Newton-Raphson at its limit of $::elcouple::drivers::newtonLimit over its two starts. The drivers table has no column for the\
                convergence" \
            "of Newton-Raphson, so a case whose rows give no Ceff is counted as not converged." \
            [Table {set solver cases "median iterations" "largest iterations" "not converged"} $solverRows] "" \
            "The disagreement is |fixed point - Newton-Raphson| / Newton-Raphson of each net's Ceff" \
            "in percent, taken over the cases where both converged." \
            [Table {set "cases where both converged" "largest disagreement (%)" at} $agreementRows] ""

        # Sum up each net of the replaced draws by edge
        set studyRows [lmap row $rows {expr {[dict get $row study] eq $study ? $row : [continue]}}]
        set drawRows [DrawRows $studyRows drivers $order {apply {{row} {return "case [dict get $row point]"}}}]
        if {[llength $drawRows]} {
            lappend lines {*}[DrawText] \
                [Table {set edge net cases quiet "nonzero start" several recrossing overlap overswing "quiet worst (%)" at \
                    "quiet worst error/bound" bound} $drawRows] ""
        }

        # Name every net whose solvers both converged but disagree, with both results
        set apart {}
        foreach row $rows {
            if {[dict get $row study] ne $study || [dict get $row fp_converged] ne "1"} continue
            set agreement [dict get $row solver_agreement_pct]
            if {$agreement ne "" && $agreement > 100 * $::elcouple::miller::agreement} {
                lappend apart "[dict get $row set] case [dict get $row point], net [dict get $row net]:\
                    fixed point [dict get $row fp_ceff_ff] fF, Newton-Raphson [dict get $row ceff_ff] fF"
            }
        }
        if {[llength $apart]} {
            lappend lines "Both solvers converged but reached different roots on:" {*}[lmap item $apart {string cat "  " $item}] ""
        }
        if {[llength $unsolved] == 0} {
            lappend lines "Newton-Raphson converged on every case of study $study." ""
        } else {
            lappend lines "Newton-Raphson did not converge on [join $unsolved {, }] of study $study." ""
        }
        lappend lines {*}[SlewSections $rows drivers $order \
            {apply {{row} {return "case [dict get $row point], net [dict get $row net]"}}} "at case, net" $study] ""
    }
    return [Write $path [lrange $lines 0 end-1]]
}

# Read rows as slews

proc ::elcouple::report::Unprefixed {message as} {
    if {[regsub {^csv: the record } $message {} rest]} {
        return $rest
    }
    return "cannot be read $as: [regsub {^csv: } $message {}]"
}

# Rows seen as their slews, each numbered by its place among ROWS
#
# A slew's plain approximation lies outside where either threshold's does, and a view row gives
# the slew's unwritten error and reason in place of the delay's.
proc ::elcouple::report::Slews {rows kind} {
    set plain [expr {"plain_outside" in [::elcouple::csv::columns $kind]}]
    set items {}
    set index 0
    foreach row $rows {
        incr index
        if {[catch {::elcouple::csv::as_slew $row $kind} slew]} {
            error "report: [Name $index $row] [Unprefixed $slew "as its slew"]"
        }
        if {$plain} {
            set flags {}
            foreach threshold {lower upper} {
                set column slew_${threshold}_plain_outside
                if {![dict exists $row $column]} {
                    error "report: [Name $index $row] has no $column"
                }
                if {[dict get $row $column] ni {0 1}} {
                    error "report: [Name $index $row] gives $column '[dict get $row $column]', not 0 or 1"
                }
                lappend flags [dict get $row $column]
            }
            dict set slew plain_outside [expr {1 in $flags}]
        }
        dict set slew _read_as "read as its slew"
        if {[dict exists $row unwritten_error_pct]} {
            foreach column {unwritten_error_pct unwritten} {
                if {![dict exists $row slew_$column]} {
                    error "report: [Name $index $row] has no slew_$column"
                }
                dict set slew $column [dict get $row slew_$column]
            }
        }
        lappend items [list $index $slew]
    }
    return $items
}

# Items seen at one slew threshold, LOWER or UPPER
proc ::elcouple::report::AtThreshold {items kind threshold} {
    lmap item $items {
        lassign $item index row
        if {[catch {::elcouple::csv::at_threshold $row $kind $threshold} seen]} {
            error "report: [Name $index $row] [Unprefixed $seen "at its $threshold slew threshold"]"
        }
        dict set seen _read_as "at its $threshold slew threshold"
        list $index $seen
    }
}

# Check the values that the slew tables read, and group the items by class
proc ::elcouple::report::Members {items plain} {
    variable classes
    set members [dict create]
    foreach class $classes {
        dict set members $class {}
    }
    foreach item $items {
        lassign $item index row
        Number $index $row coupled_ps 1
        foreach factor {0 1 2} {
            Number $index $row error_${factor}x_pct 1
        }
        Error $index $row
        if {$plain} {
            Plain $index $row
        }
        Number $index $row error_over_bound
        dict lappend members [Field $index $row class] $item
    }
    return $members
}

# Lines of the slew error table of one edge: the quiet class, then each other class with a point
#
# MEMBERS holds the items of each class. PLACE gives the place of a row's point in words.
proc ::elcouple::report::SlewLines {edge members place plain} {
    variable classes
    set lines {}
    foreach class $classes {
        set items [dict get $members $class]
        if {$class ne "quiet" && [llength $items] == 0} {
            continue
        }
        set worst [Largest $items error]
        set line [list $edge $class [llength $items] [Show [lindex $worst 0]] \
            [expr {$worst eq "" ? "-" : [{*}$place [lindex $worst 2]]}]]
        if {$plain} {
            lappend line [Show [lindex [Largest $items plain] 0]]
        }
        lappend line [Show [lindex [Largest $items error_over_bound] 0]]
        foreach factor {0 1 2} {
            lappend line [Show [lindex [Largest $items error_${factor}x_pct] 0]]
        }
        lappend lines $line
    }
    return $lines
}

# Iterations of both solvers at each slew threshold, over the items inside the model there
#
# Each net is solved on its own at a threshold, nets driven by cells too, with their
# neighbours held at the delay's solution.
proc ::elcouple::report::ThresholdSolvers {items kind} {
    set lines {}
    foreach threshold {lower upper} {
        set fixed {}
        set newton {}
        set stalled 0
        foreach item [AtThreshold $items $kind $threshold] {
            lassign $item index row
            if {[Field $index $row outside]} {
                continue
            }
            lassign [FixedPoint $index $row] iterations converged
            lappend fixed $iterations
            incr stalled [expr {!$converged}]
            lappend newton [Count $index $row nr_iterations]
        }
        lappend lines [concat [list $threshold "fixed point" [llength $fixed]] [Spread $fixed] $stalled] \
            [concat [list $threshold Newton-Raphson [llength $newton]] [Spread $newton] -]
    }
    return $lines
}

# Sections on the slews of some rows, which follow the delays in each report
#
# Every table reads the rows through their slew or through one slew threshold, so the delay's
# readers apply unchanged. PLACE gives the place of a row's point in words, under the heading
# AT. With STUDY given, only the rows of that study are taken. Nets driven by cells have no
# plain approximation, and only single nets get the tables by net region.
proc ::elcouple::report::SlewSections {rows kind order place at {study ""}} {
    variable classes
    set plain [expr {$kind ne "drivers"}]

    # Group the rows by edge and set, as slews and as they are
    set slews [dict create]
    set plainRows [dict create]
    set bySet [dict create]
    set edges [dict create]
    foreach item [Slews $rows $kind] {
        lassign $item index slew
        set row [lindex $rows $index-1]
        if {$study ne "" && [Field $index $row study] ne $study} {
            continue
        }
        set key "[Field $index $row edge] [Field $index $row set]"
        dict lappend slews $key $item
        dict lappend plainRows $key [list $index $row]
        dict lappend bySet [Field $index $row set] $item
        dict lappend edges [Field $index $row edge] [list $index $row]
    }

    # Share the classes, and take the errors of the validation points of each edge
    set classRows {}
    set thresholdRows {}
    set errorRows {}
    set couplingRows {}
    set solverRows {}
    foreach edge {rise fall} {
        foreach set $order {
            set items [expr {[dict exists $slews "$edge $set"] ? [dict get $slews "$edge $set"] : {}}]
            lappend classRows [concat [list $edge $set] [Shares $items "no point"]]
            if {$kind eq "single"} {
                set figures [Figures $items]
                set members [dict create]
                foreach class $classes {
                    dict set members $class [dict get $figures members_$class]
                }
                lappend couplingRows [list $edge $set [dict get $figures quiet] \
                    [Share [dict get $figures coupling] [dict get $figures quiet]]]
            } else {
                set members [Members $items $plain]
            }
            if {$set eq "validation"} {
                lappend errorRows {*}[SlewLines $edge $members $place $plain]
            }

            set items [expr {[dict exists $plainRows "$edge $set"] ? [dict get $plainRows "$edge $set"] : {}}]
            foreach threshold {lower upper} {
                lappend thresholdRows [concat [list $edge $set $threshold] \
                    [Shares [AtThreshold $items $kind $threshold] "no point"]]
            }
        }
        set items [expr {[dict exists $edges $edge] ? [dict get $edges $edge] : {}}]
        foreach line [ThresholdSolvers $items $kind] {
            lappend solverRows [linsert $line 0 $edge]
        }
    }

    set classHeader {points quiet "nonzero start" several recrossing overlap overswing}
    set errorHeader [list edge "slew class" "validation points" "worst (%)" $at]
    if {$plain} {
        lappend errorHeader "worst plain (%)"
    }
    lappend errorHeader "worst error/bound" "worst 0X (%)" "worst 1X (%)" "worst 2X (%)"

    set lines [list "Slew classes" \
        "The slew of a point is quiet where both slew thresholds are quiet. Otherwise it takes the first" \
        "class of the two in the order overswing, nonzero start, several, recrossing, overlap." \
        [Table [concat edge set $classHeader] $classRows] "" \
        "Slew classes at each threshold" \
        "The lower threshold is the header's slew_lower_threshold_pct of the edge and the upper one its" \
        "slew_upper_threshold_pct. Each threshold gets its own Miller factor and class." \
        [Table [concat edge set threshold $classHeader] $thresholdRows] "" \
        "Decoupled slew error" \
        "Slew errors are (decoupled - coupled) / coupled in percent over the validation points. The" \
        "decoupled slew is the time between the two thresholds' crossings, each simulated at its own Ceff." \
        "Only the quiet slews are gated, so the other classes give the error of values that are not" \
        "written. The bound is the larger of 5% of the coupled slew and 2 ps."]
    if {$plain} {
        lappend lines "The plain column gives the slew solved without the start term."
    }
    lappend lines [Table $errorHeader $errorRows] ""
    if {$kind eq "single"} {
        lappend lines "Quiet slew points that test the coupling" \
            "A quiet point tests the method where the 1X slew misses the coupled slew by more than the bound." \
            [Table {edge set "quiet points" "1X misses the bound"} $couplingRows] ""
        foreach set $order {
            set validity [Validity [expr {[dict exists $bySet $set] ? [dict get $bySet $set] : {}}]]
            lappend lines "Slew validity by net region, $set points"
            if {[llength $validity] == 0} {
                lappend lines "  no $set points" ""
                continue
            }
            lappend lines [Table {region "slew class" points "worst plain (%)" "worst with start term (%)" \
                "worst 0X (%)" "worst 1X (%)" "worst 2X (%)"} $validity] ""
        }
    }
    lappend lines "Slew solvers" \
        "Each threshold is solved on its own, and each solver is counted on every point inside the model" \
        "at that threshold. A fixed point that did not converge counts at its limit of\
            [dict get $::elcouple::miller::limit fixed_point]. Newton-Raphson" \
        "solves one net at a threshold, and one that does not converge stops the stage, so every solved" \
        "threshold holds a converged one." \
        [Table {edge threshold solver "points solved" "median iterations" "largest iterations" "not converged"} \
            $solverRows]
    return $lines
}
