# Study reports

namespace eval ::elcouple::report {
    namespace export cell worst

    variable classes {quiet nonzero_start several recrossing overlap}
    variable measured {quiet nonzero_start recrossing}
    variable choices {
        class {quiet nonzero_start several recrossing overlap}
        measured_class {quiet nonzero_start recrossing}
        set {development validation}
        edge {rise fall}
        direction {same opposite}
        outside {0 1}
        plain_outside {0 1}
    }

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

proc ::elcouple::report::Name {index row} {
    set parts {}
    foreach column {cell edge set point} {
        lappend parts [expr {[dict exists $row $column] ? [dict get $row $column] : "?"}]
    }
    return "row $index ([join $parts { }])"
}

proc ::elcouple::report::Field {index row column} {
    variable choices
    if {![dict exists $row $column] || [dict get $row $column] eq ""} {
        error "report: [Name $index $row] has no $column"
    }
    set value [dict get $row $column]
    if {[dict exists $choices $column] && $value ni [dict get $choices $column]} {
        error "report: [Name $index $row] gives $column '$value', not one of [join [dict get $choices $column] {, }]"
    }
    return $value
}

# An empty value is returned as it is, unless the column is required
proc ::elcouple::report::Number {index row column {required 0}} {
    if {![dict exists $row $column]} {
        error "report: [Name $index $row] has no $column"
    }
    set value [dict get $row $column]
    if {$value eq "" && !$required} {
        return ""
    }
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "report: [Name $index $row] gives $column '$value', not a number"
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

proc ::elcouple::report::Select {rows class set} {
    variable classes
    if {$class ni $classes} {
        error "report: class '$class' is not one of [join $classes {, }]"
    }
    if {$set ni {"" development validation}} {
        error "report: set '$set' is not development or validation"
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

    foreach key {command date revision} {
        if {![dict exists $run $key] || [dict get $run $key] eq ""} {
            error "report: the run for $path gives no $key"
        }
    }
    if {[llength $rows] == 0} {
        error "report: no rows for $path"
    }

    # Hold every row to the first one's cell, corner, arc and input slew, and to its net's first row
    set shared {cell corner arc input_slew_ps}
    set wire {set layer spacing length_um rv_ohm cv_ff cx_ff coupling_ratio}
    set first [lindex $rows 0]
    set index 0
    set groups [dict create]
    set sets [dict create]
    set nets [dict create]
    foreach row $rows {
        incr index
        set net [Field $index $row net]
        if {![dict exists $nets $net]} {
            dict set nets $net $row
        }
        foreach column [concat $shared $wire] {
            set reference [expr {$column in $shared ? $first : [dict get $nets $net]}]
            if {$column in {cell corner arc set layer spacing}} {
                set differs [expr {[Field $index $row $column] ne [dict get $reference $column]}]
            } else {
                set differs [expr {[Number $index $row $column 1] != [dict get $reference $column]}]
            }
            if {$differs} {
                set owner [expr {$column in $shared ? "row 1" : "the first row of net $net"}]
                error "report: [Name $index $row] gives $column '[dict get $row $column]',\
                    but $owner gives '[dict get $reference $column]'"
            }
        }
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
        foreach set {development validation} {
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
    foreach set {development validation} {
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

    # List the nets
    set wireRows {}
    foreach set {development validation} {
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
    set lines [list "Coupled delays of [dict get $first cell] at [dict get $first corner]" ""]
    lappend lines "Run" [Table {item value} [list \
        [list command [dict get $run command]] \
        [list date [dict get $run date]] \
        [list revision [dict get $run revision]]]] ""
    lappend lines "Nets" \
        "Every net is driven through arc [dict get $first arc] with an input slew of\
            [dict get $first input_slew_ps] ps." \
        [Table {net set layer spacing "length (um)" "Rv (ohm)" "Cv (fF)" "Cx (fF)" "Cx/(Cv+Cx)"} $wireRows] ""
    lappend lines "Classes" [Table {edge set points quiet "nonzero start" several recrossing overlap} $classRows] ""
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
            "nonzero start worst" "several worst" "recrossing worst" "overlap worst" \
            "quiet worst error/bound"] $accuracyRows] "" \
        "A net's values are written when every quiet validation point of its cell, corner and edge" \
        "has an error/bound of at most 1. A net without a quiet validation point is not validated."
    if {[llength $netRows] == 0} {
        lappend lines "  no validation nets" ""
    } else {
        lappend lines [Table {edge net "quiet points" "quiet worst (%)" "quiet worst error/bound" written} \
            $netRows] ""
    }
    foreach set {development validation} {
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
    lappend lines "Fixed factors" [Table {edge set "worst 0X (%)" "worst 1X (%)" "worst 2X (%)"} $fixedRows]

    file mkdir [file dirname $path]
    set channel [open $path w]
    try {
        puts $channel [join $lines \n]
    } finally {
        close $channel
    }
    return $path
}
