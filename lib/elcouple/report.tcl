# Study reports

namespace eval ::elcouple::report {
    namespace export cell worst

    variable classes {quiet nonzero_start several}
    variable choices {
        class {quiet nonzero_start several}
        set {development validation}
        edge {rise fall}
        outside {0 1}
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

# Take error_pct for the quiet class and the unwritten error for the others
proc ::elcouple::report::Error {index row} {
    set column error_pct
    if {[Field $index $row class] ne "quiet" && [dict exists $row unwritten_error_pct]
            && [dict get $row unwritten_error_pct] ne ""} {
        set column unwritten_error_pct
    }
    return [Number $index $row $column]
}

# Find the largest magnitude of COLUMN, the first row on a tie
proc ::elcouple::report::Largest {items column} {
    set best {}
    foreach item $items {
        lassign $item index row
        if {$column eq "error"} {
            set value [Error $index $row]
        } else {
            set value [Number $index $row $column]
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
    return "[dict get $row point], [format %g [dict get $row aggressor_slew_ps]] ps [dict get $row direction]"
}

# Gather the figures of one edge and set
proc ::elcouple::report::Figures {items} {
    variable classes
    set figures [dict create points [llength $items] outside 0 beyond 0 agreement "" stalled 0 slope ""]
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

        # Check every value the report reads, so a garbled one errors
        foreach column {point aggressor_slew_ps} {
            Number $index $row $column 1
        }
        Field $index $row direction
        foreach column {coupled_ps error_0x_pct error_1x_pct error_2x_pct} {
            Number $index $row $column 1
        }
        Error $index $row
        Number $index $row error_over_bound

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
        Number $index $row plain_error_pct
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
    dict set figures plain [Largest [dict get $figures members_quiet] plain_error_pct]
    dict set figures bound [Largest [dict get $figures members_quiet] error_over_bound]
    foreach factor {0 1 2} {
        dict set figures fixed_$factor [Largest $items error_${factor}x_pct]
    }
    return $figures
}

# Write the report of one cell at one corner
proc ::elcouple::report::cell {path rows run} {
    variable classes

    foreach key {command date revision} {
        if {![dict exists $run $key] || [dict get $run $key] eq ""} {
            error "report: the run for $path gives no $key"
        }
    }
    if {[llength $rows] == 0} {
        error "report: no rows for $path"
    }

    # Hold every row to the first one's cell, corner and net
    set net {cell corner arc rv_ohm cv_ff cx_ff input_slew_ps}
    set first [lindex $rows 0]
    set index 0
    set groups [dict create]
    foreach row $rows {
        incr index
        foreach column $net {
            if {$column in {cell corner arc}} {
                set differs [expr {[Field $index $row $column] ne [dict get $first $column]}]
            } else {
                set differs [expr {[Number $index $row $column 1] != [dict get $first $column]}]
            }
            set value [dict get $row $column]
            if {$differs} {
                error "report: [Name $index $row] gives $column '$value', but row 1 gives '[dict get $first $column]'"
            }
        }
        dict lappend groups "[Field $index $row edge] [Field $index $row set]" [list $index $row]
    }

    # Gather the figures of each edge and set
    set classRows {}
    set accuracyRows {}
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

            set worst [dict get $figures worst_quiet]
            set bound [dict get $figures bound]
            lappend accuracyRows [list $edge $set \
                [Show [lindex $worst 0]] [expr {$worst eq "" ? "-" : [Where [lindex $worst 2]]}] \
                [Show [lindex [dict get $figures plain] 0]] \
                [Show [lindex [dict get $figures worst_nonzero_start] 0]] \
                [Show [lindex [dict get $figures worst_several] 0]] \
                [Show [lindex $bound 0]]]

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

    # Write the report
    set lines [list "Coupled delays of [dict get $first cell] at [dict get $first corner]" ""]
    lappend lines "Run" [Table {item value} [list \
        [list command [dict get $run command]] \
        [list date [dict get $run date]] \
        [list revision [dict get $run revision]]]] ""
    lappend lines "Net" [Table {arc "Rv (ohm)" "Cv (fF)" "Cx (fF)" "input slew (ps)"} [list \
        [list [dict get $first arc] [dict get $first rv_ohm] [dict get $first cv_ff] \
            [dict get $first cx_ff] [dict get $first input_slew_ps]]]] ""
    lappend lines "Classes" [Table {edge set points quiet "nonzero start" "several"} $classRows] ""
    lappend lines "Decoupled delay error" \
        "Errors are (decoupled - coupled) / coupled in percent. Decoupled delays carry the start term" \
        "of the paper's Section 4, and the plain column gives the quiet class solved without it." \
        "Only the quiet class is written, so the nonzero start and several columns give the error" \
        "of values that were not written." \
        [Table {edge set "quiet worst" "at point, slew, direction" "quiet worst, plain" \
            "nonzero start worst" "several worst" "quiet worst error/bound"} $accuracyRows] ""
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
