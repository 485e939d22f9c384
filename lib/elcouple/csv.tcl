# Result tables

package require csv

namespace eval ::elcouple::csv {
    namespace export columns write_stage read_stage read_view write_view leftout gate describe

    variable columns {
        corner cell arc edge set net layer spacing length_um point arrival_tv arrival_ps
        aggressor_slew_ps direction class model_offset_pct recross_margin_pct aggressor_end_window roots outside
        measured_class start_deviation_pct crossings rv_ohm cv_ff cx_ff coupling_ratio
        rvcx_over_slew input_slew_ps
        coupled_ps coupled_first_ps fixed_0x_ps error_0x_pct fixed_1x_ps error_1x_pct
        fixed_2x_ps error_2x_pct beta one_minus_beta one_minus_beta_lo one_minus_beta_hi
        start_offset_mv start_term_ff ceff_ff cmin_ff cmax_ff
        fp_iterations fp_converged fp_relaxation nr_iterations
        slope agreement_pct decoupled_ps interpolated_ps error_pct interpolated_error_pct
        bound_ps error_over_bound plain_outside plain_ceff_ff plain_decoupled_ps plain_error_pct
    }

    # Values that only the quiet class gets in the user's CSV
    variable decoupled {
        decoupled_ps interpolated_ps ceff_ff beta one_minus_beta start_term_ff error_pct
        interpolated_error_pct error_over_bound plain_ceff_ff plain_decoupled_ps plain_error_pct
    }

    # Values of the coded columns, where each replaced validation draw is a set of its own
    variable choices {
        class {quiet nonzero_start several recrossing overlap overswing}
        measured_class {quiet nonzero_start recrossing}
        set {development validation draw6211 draw6223 draw7341 draw7343}
        layer {met2 met3}
        spacing {min double}
        direction {same opposite}
        edge {rise fall}
        outside {0 1}
        plain_outside {0 1}
    }

    # Reasons a view row gives for values left unwritten
    variable reasons {"" nonzero_start several recrossing overlap overswing "not validated" missed}

    # Columns of a victim with several aggressors, up to three
    variable aggressors {
        corner cell arc edge set net layer spacing length_um point aggressor_count
    }
    foreach index {1 2 3} {
        lappend aggressors a${index}_name a${index}_cx_ff a${index}_arrival_tv a${index}_arrival_ps \
            a${index}_slew_ps a${index}_direction a${index}_one_minus_beta a${index}_end_window
    }
    lappend aggressors class model_offset_pct recross_margin_pct roots outside measured_class \
        start_deviation_pct crossings rv_ohm cv_ff cx_ff input_slew_ps coupled_ps coupled_first_ps \
        fixed_0x_ps error_0x_pct fixed_1x_ps error_1x_pct fixed_2x_ps error_2x_pct \
        one_minus_beta_lo one_minus_beta_hi start_offset_mv start_term_ff ceff_ff cmin_ff cmax_ff \
        fp_iterations fp_converged fp_relaxation nr_iterations slope agreement_pct \
        decoupled_ps interpolated_ps error_pct interpolated_error_pct bound_ps error_over_bound \
        plain_outside plain_ceff_ff plain_decoupled_ps plain_error_pct

    # Columns of one net of a study of nets driven by cells and solved together
    variable drivers {
        corner study set point net cell arc edge skew_ps neighbours layer spacing length_um
        class model_offset_pct recross_margin_pct aggressor_end_window roots outside
        measured_class start_deviation_pct crossings rv_ohm cv_ff cx_ff input_slew_ps
        coupled_ps coupled_first_ps fixed_0x_ps error_0x_pct fixed_1x_ps error_1x_pct
        fixed_2x_ps error_2x_pct one_minus_beta one_minus_beta_lo one_minus_beta_hi
        start_offset_mv start_term_ff ceff_ff fp_ceff_ff cmin_ff cmax_ff
        fp_iterations fp_converged fp_relaxation nr_iterations solver_agreement_pct
        decoupled_ps interpolated_ps error_pct interpolated_error_pct bound_ps error_over_bound
    }

    # Columns of the solve at each slew threshold, after the threshold's prefix: slew_lower_ at
    # the header's slew_lower_threshold_pct of the edge and slew_upper_ at its upper one. A
    # record of several aggressors or of a driven net keeps one 1 - beta and one end place for
    # each aggressor as a list, in the order of its delay columns.
    variable thresholds {lower upper}
    variable thresholdColumns {
        class model_offset_pct recross_margin_pct aggressor_end_window roots outside
        crossed_by_coupling one_minus_beta one_minus_beta_lo one_minus_beta_hi start_offset_mv start_term_ff
        ceff_ff cmin_ff cmax_ff fp_iterations fp_converged fp_relaxation nr_iterations agreement_pct
        plain_outside plain_ceff_ff
    }

    # Columns of the slew as a whole: its class from the classes at both thresholds, the
    # coupled reference, the fixed factors, the decoupled slew at the two Ceff and its error
    variable slewColumns {
        slew_class slew_outside coupled_slew_ps fixed_0x_slew_ps error_0x_slew_pct
        fixed_1x_slew_ps error_1x_slew_pct fixed_2x_slew_ps error_2x_slew_pct
        decoupled_slew_ps interpolated_slew_ps slew_error_pct interpolated_slew_error_pct
        slew_bound_ps slew_error_over_bound plain_slew_ps plain_slew_error_pct
    }

    # Slew values that only the quiet slew class gets in the user's CSV
    variable slewDecoupled {
        decoupled_slew_ps interpolated_slew_ps slew_error_pct interpolated_slew_error_pct
        slew_error_over_bound plain_slew_ps plain_slew_error_pct
    }
    foreach threshold $thresholds {
        lappend slewDecoupled slew_${threshold}_ceff_ff slew_${threshold}_one_minus_beta \
            slew_${threshold}_start_term_ff slew_${threshold}_plain_ceff_ff
    }

    # Add the slew columns to each kind; nets driven by cells have no plain approximation
    set plainColumns {plain_outside plain_ceff_ff plain_slew_ps plain_slew_error_pct}
    foreach kind {columns aggressors drivers} {
        foreach threshold $thresholds {
            foreach column $thresholdColumns {
                if {$kind ne "drivers" || $column ni $plainColumns} {
                    lappend $kind slew_${threshold}_$column
                }
            }
        }
        foreach column $slewColumns {
            if {$kind ne "drivers" || $column ni $plainColumns} {
                lappend $kind $column
            }
        }
    }
    set slewChoices [dict create slew_class [dict get $choices class] slew_outside {0 1}]
    foreach threshold $thresholds {
        dict set slewChoices slew_${threshold}_class [dict get $choices class]
        dict set slewChoices slew_${threshold}_outside {0 1}
        dict set slewChoices slew_${threshold}_crossed_by_coupling {0 1}
        dict set slewChoices slew_${threshold}_plain_outside {0 1}
    }
    set driverSlewChoices [dict remove $slewChoices slew_lower_plain_outside slew_upper_plain_outside]
    set driverSlewDecoupled [lmap column $slewDecoupled {
        expr {[regexp {plain} $column] ? [continue] : $column}
    }]

    # Column list, withheld columns, choices and the column that names a gated item, of each kind
    # of table; nets driven by cells are gated per study, since a study holds two cells
    variable schemas [dict create \
        single [dict create columns $columns decoupled $decoupled choices [dict merge $choices $slewChoices] \
            owner cell slew_decoupled $slewDecoupled] \
        aggressors [dict create columns $aggressors owner cell \
            decoupled {
                decoupled_ps interpolated_ps ceff_ff a1_one_minus_beta a2_one_minus_beta
                a3_one_minus_beta start_term_ff error_pct interpolated_error_pct error_over_bound
                plain_ceff_ff plain_decoupled_ps plain_error_pct
            } \
            choices [dict merge [dict remove $choices direction] {
                aggressor_count {1 2 3}
                a1_direction {same opposite}
                a2_direction {"" same opposite}
                a3_direction {"" same opposite}
            } $slewChoices] slew_decoupled $slewDecoupled] \
        drivers [dict create columns $drivers owner study \
            decoupled {
                decoupled_ps interpolated_ps ceff_ff one_minus_beta start_term_ff error_pct
                interpolated_error_pct error_over_bound
            } \
            choices [dict merge [dict remove $choices direction plain_outside] $driverSlewChoices] \
            slew_decoupled $driverSlewDecoupled]]
    unset kind threshold column plainColumns slewChoices driverSlewChoices driverSlewDecoupled
}

# A record seen at one slew threshold, LOWER or UPPER: the delay's solve columns replaced by
# those of the threshold, so that checks of the delay's factors and solvers read it unchanged,
# and crossed_by_coupling added
#
# A record of several aggressors takes its factors into columns a1 to a3 again.
proc ::elcouple::csv::at_threshold {row kind threshold} {
    variable thresholds
    variable thresholdColumns
    if {$threshold ni $thresholds} {
        error "csv: no slew threshold '$threshold', only [join $thresholds { and }]"
    }
    set columns [columns $kind]
    foreach column $thresholdColumns {
        set name slew_${threshold}_$column
        if {![dict exists $row $name]} {
            if {$name in $columns} {
                error "csv: the record has no $name"
            }
            continue
        }
        set value [dict get $row $name]
        if {$kind eq "aggressors" && $column in {one_minus_beta aggressor_end_window}} {
            if {[catch {llength $value} count] || $count > 3} {
                error "csv: $name '$value' is not a list of up to three values"
            }
            set suffix [expr {$column eq "one_minus_beta" ? "one_minus_beta" : "end_window"}]
            foreach index {1 2 3} {
                dict set row a${index}_$suffix [lindex $value $index-1]
            }
            continue
        }
        if {$column in $columns || $column eq "crossed_by_coupling"} {
            dict set row $column $value
        }
    }
    return $row
}

# A record seen as its slew: the delay's class, outside flag, decoupled values and errors
# replaced by those of the slew, so that the gate, the figures and the view read it unchanged
proc ::elcouple::csv::as_slew {row kind} {
    set columns [columns $kind]
    foreach {column slew} {
        class slew_class outside slew_outside coupled_ps coupled_slew_ps
        fixed_0x_ps fixed_0x_slew_ps error_0x_pct error_0x_slew_pct
        fixed_1x_ps fixed_1x_slew_ps error_1x_pct error_1x_slew_pct
        fixed_2x_ps fixed_2x_slew_ps error_2x_pct error_2x_slew_pct
        decoupled_ps decoupled_slew_ps interpolated_ps interpolated_slew_ps
        error_pct slew_error_pct interpolated_error_pct interpolated_slew_error_pct
        bound_ps slew_bound_ps error_over_bound slew_error_over_bound
        plain_decoupled_ps plain_slew_ps plain_error_pct plain_slew_error_pct
    } {
        if {$column ni $columns} {
            continue
        }
        if {![dict exists $row $slew]} {
            error "csv: the record has no $slew"
        }
        dict set row $column [dict get $row $slew]
    }

    # Take the plain slew as outside the model where either threshold's plain solve is
    if {"plain_outside" in $columns} {
        set outside 0
        foreach threshold {lower upper} {
            set flag [dict get $row slew_${threshold}_plain_outside]
            if {$flag ni {0 1}} {
                error "csv: the record gives slew_${threshold}_plain_outside '$flag', not 0 or 1"
            }
            set outside [expr {$outside || $flag}]
        }
        dict set row plain_outside $outside
    }
    return $row
}

# Columns of one kind of table
proc ::elcouple::csv::columns {{kind single}} {
    return [dict get [Schema $kind] columns]
}

proc ::elcouple::csv::Schema {kind} {
    variable schemas
    if {![dict exists $schemas $kind]} {
        error "csv: no table kind '$kind', only [join [dict keys $schemas] {, }]"
    }
    return [dict get $schemas $kind]
}

# Check rows and items

proc ::elcouple::csv::Check {where row {kind single}} {
    set schema [Schema $kind]
    set columns [dict get $schema columns]
    set choices [dict get $schema choices]

    if {[catch {dict size $row}]} {
        error "csv: $where is not a dict"
    }
    foreach column $columns {
        if {![dict exists $row $column]} {
            error "csv: $where has no $column"
        }
    }
    foreach key [dict keys $row] {
        if {$key ni $columns} {
            error "csv: $where has an unknown column $key"
        }
    }
    dict for {column allowed} $choices {
        if {[dict get $row $column] ni $allowed} {
            error "csv: $where gives $column '[dict get $row $column]', not one of [join $allowed {, }]"
        }
    }
    dict for {column value} $row {
        if {[string first \n $value] >= 0 || [string first \r $value] >= 0} {
            error "csv: $where has a line break in $column"
        }
    }
}

# Gated item of a row: its cell or study, corner and edge
proc ::elcouple::csv::ItemOf {row kind} {
    return [join [list [dict get $row [dict get [Schema $kind] owner]] [dict get $row corner] [dict get $row edge]] /]
}

proc ::elcouple::csv::Item {where item} {
    set parts [split $item /]
    if {[llength $parts] != 3 || "" in $parts || [lindex $parts 2] ni {rise fall}} {
        error "csv: $where '$item' is not CELL/CORNER/EDGE with EDGE rise or fall"
    }
    return $item
}

# Write lines through a partial file
proc ::elcouple::csv::Save {path lines} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    fconfigure $channel -translation lf -encoding utf-8
    try {
        foreach line $lines {
            puts $channel $line
        }
        close $channel
    } on error {message options} {
        catch {close $channel}
        file delete $partial
        return -options $options $message
    }
    file rename -force $partial $path
}

# Write and read the couple stage record
proc ::elcouple::csv::write_stage {path rows {kind single}} {
    set columns [columns $kind]

    set lines [list [::csv::join $columns]]
    set index 0
    foreach row $rows {
        incr index
        Check "row $index for $path" $row $kind
        set values {}
        foreach column $columns {
            lappend values [dict get $row $column]
        }
        lappend lines [::csv::join $values]
    }
    Save $path $lines
    return [llength $rows]
}

proc ::elcouple::csv::read_stage {path {kind single}} {
    return [Read $path [columns $kind] stage $kind]
}

# Read the user's CSV back into dicts
proc ::elcouple::csv::read_view {path {kind single}} {
    return [Read $path [concat [columns $kind] [ViewColumns]] view $kind]
}

# Columns that a view adds after those of its stage record
proc ::elcouple::csv::ViewColumns {} {
    return {unwritten_error_pct unwritten slew_unwritten_error_pct slew_unwritten}
}

# Read a file of the given columns into dicts
proc ::elcouple::csv::Read {path expected form kind} {
    if {![file isfile $path] || ![file readable $path]} {
        error "csv: no $form file $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # Drop the final line end, so that every later empty line counts as garbled
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {$text eq ""} {
        error "csv: $path line 1 is empty, expected the header"
    }
    set lines [split $text \n]

    set header [::csv::split [string trimright [lindex $lines 0] \r]]
    if {$header ne [lrange $expected 0 end]} {
        error "csv: $path line 1 is not the $form header"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [::csv::split [string trimright $line \r]]
        if {[llength $values] != [llength $expected]} {
            error "csv: $path line $number has [llength $values] fields, expected [llength $expected]"
        }
        set row [dict create]
        foreach column $expected value $values {
            dict set row $column $value
        }
        set record $row
        if {$form eq "view"} {
            Reason "$path line $number" [dict get $row unwritten]
            Reason "$path line $number" [dict get $row slew_unwritten] slew_unwritten
            set record [dict remove $row {*}[ViewColumns]]
        }
        Check "$path line $number" $record $kind
        lappend rows $row
    }
    return $rows
}

# Name a row by its place and its item
proc ::elcouple::csv::Name {index row} {
    set parts {}
    foreach column {cell corner edge set net point} {
        lappend parts [expr {[dict exists $row $column] ? [dict get $row $column] : "?"}]
    }
    return "row $index ([join $parts { }])"
}

# Check the reason of a view row's unwritten delays, or with COLUMN slew_unwritten of its slews
#
# Only slews name "left out", since a left-out delay drops its whole row.
proc ::elcouple::csv::Reason {where reason {column unwritten}} {
    variable reasons
    set allowed $reasons
    if {$column eq "slew_unwritten"} {
        lappend allowed "left out"
    }
    if {$reason ni $allowed} {
        error "csv: $where gives $column '$reason', not one of [join [lmap value $allowed {
            expr {$value eq "" ? "empty" : $value}}] {, }]"
    }
    return $reason
}

# Error over bound of a quiet row: empty where the row lies outside the model, and otherwise
# a finite number of at least 0
proc ::elcouple::csv::QuietRatio {where row} {
    set ratio [dict get $row error_over_bound]
    if {$ratio eq ""} {
        if {[dict get $row outside] ne "1"} {
            error "csv: $where is quiet and inside the model, but has no error_over_bound"
        }
    } elseif {![string is double -strict $ratio] || [catch {expr {$ratio >= 0 && $ratio < Inf}} valid]
            || !$valid} {
        error "csv: $where gives error_over_bound '$ratio', not a number of at least 0"
    }
    return $ratio
}

# Judge every cell, corner and edge on its quiet validation points
#
# A quiet validation point that lies outside the model has no error over bound, so it
# cannot be judged and its item does not pass.
proc ::elcouple::csv::gate {rows {kind single}} {
    set items [dict create]
    set index 0
    foreach row $rows {
        incr index
        set where [Name $index $row]
        Check $where $row $kind
        foreach column {cell corner net} {
            if {[dict get $row $column] eq ""} {
                error "csv: $where has no $column"
            }
        }
        set item [Item "$where item" [ItemOf $row $kind]]
        set net [dict get $row net]
        if {![dict exists $items $item]} {
            dict set items $item [dict create passed 0 worst {} net {} unjudged 0 nets {}]
        }
        if {![dict exists $items $item nets $net]} {
            dict set items $item nets $net [dict create validation 0 quiet 0 worst {} unjudged 0 passed 0]
        }
        if {[dict get $row set] ne "validation"} {
            continue
        }
        set figures [dict get $items $item nets $net]
        dict incr figures validation
        if {[dict get $row class] ne "quiet"} {
            dict set items $item nets $net $figures
            continue
        }

        # Read the error over bound of a quiet validation point
        set ratio [QuietRatio $where $row]
        dict incr figures quiet
        if {$ratio eq ""} {
            dict incr figures unjudged
        } elseif {[dict get $figures worst] eq "" || $ratio > [dict get $figures worst]} {
            dict set figures worst $ratio
        }
        dict set items $item nets $net $figures
    }

    # Pass an item whose quiet validation points are all within their bound
    dict for {item result} $items {
        set quiet 0
        dict for {net figures} [dict get $result nets] {
            incr quiet [dict get $figures quiet]
            dict incr result unjudged [dict get $figures unjudged]
            set ratio [dict get $figures worst]
            if {$ratio ne "" && ([dict get $result worst] eq "" || $ratio > [dict get $result worst])} {
                dict set result worst $ratio
                dict set result net $net
            }
        }
        set passed [expr {$quiet > 0 && [dict get $result unjudged] == 0
            && ([dict get $result worst] eq "" || [dict get $result worst] <= 1)}]
        dict set result passed $passed
        dict for {net figures} [dict get $result nets] {
            dict set result nets $net passed [expr {$passed && [dict get $figures quiet] > 0}]
        }
        dict set items $item $result
    }
    return $items
}

# Say in words why an item of the gate did not pass
proc ::elcouple::csv::describe {result} {
    if {[dict get $result passed]} {
        return "passes"
    }
    set quiet 0
    dict for {net figures} [dict get $result nets] {
        incr quiet [dict get $figures quiet]
    }
    if {$quiet == 0} {
        return "has no quiet validation point"
    }
    set parts {}
    if {[dict get $result worst] ne ""} {
        lappend parts "worst quiet validation error over bound [dict get $result worst] (net [dict get $result net])"
    }
    set unjudged [dict get $result unjudged]
    if {$unjudged == 1} {
        lappend parts "1 quiet validation point outside the model"
    } elseif {$unjudged > 1} {
        lappend parts "$unjudged quiet validation points outside the model"
    }
    return "misses with [join $parts {, and }]"
}

# Sum up each net of a set that the gate does not judge, such as a replaced draw
#
# A net misses where a quiet point has an error over bound above 1, or lies outside the model
# and has none. Each net gives its point and quiet counts, its count of each class, its largest
# error over bound and largest quiet error with the index of their rows, the index of its first
# quiet row outside the model, and whether it misses.
proc ::elcouple::csv::figures {rows set {kind single}} {
    variable choices
    set items [dict create]
    set index 0
    foreach row $rows {
        incr index
        set where [Name $index $row]
        Check $where $row $kind
        if {[dict get $row set] ne $set} {
            continue
        }
        set item [Item "$where item" [ItemOf $row $kind]]
        set net [dict get $row net]
        if {$net eq ""} {
            error "csv: $where has no net"
        }
        if {![dict exists $items $item $net]} {
            set counts [dict create]
            foreach class [dict get $choices class] {
                dict set counts $class 0
            }
            dict set items $item $net [dict create points 0 quiet 0 classes $counts unjudged 0 \
                unjudged_row {} worst {} worst_row {} error {} error_row {} miss 0]
        }
        set figures [dict get $items $item $net]
        dict incr figures points
        set class [dict get $row class]
        dict set figures classes $class [expr {[dict get $figures classes $class] + 1}]
        if {$class ne "quiet"} {
            dict set items $item $net $figures
            continue
        }

        # Take the error over bound and the error of a quiet point
        dict incr figures quiet
        set ratio [QuietRatio $where $row]
        set error [dict get $row error_pct]
        if {$ratio eq ""} {
            dict incr figures unjudged
            if {[dict get $figures unjudged_row] eq ""} {
                dict set figures unjudged_row $index
            }
        } else {
            if {![string is double -strict $error] || [catch {expr {abs($error) < Inf}} finite] || !$finite} {
                error "csv: $where gives error_pct '$error', not a number"
            }
            if {[dict get $figures worst] eq "" || $ratio > [dict get $figures worst]} {
                dict set figures worst $ratio
                dict set figures worst_row $index
            }
            if {[dict get $figures error] eq "" || abs($error) > abs([dict get $figures error])} {
                dict set figures error $error
                dict set figures error_row $index
            }
        }
        dict set figures miss [expr {[dict get $figures unjudged] > 0
            || ([dict get $figures worst] ne "" && [dict get $figures worst] > 1)}]
        dict set items $item $net $figures
    }
    return $items
}

# Rows seen as their slews, each checked first so that a missing column names its row
proc ::elcouple::csv::slews {rows {kind single}} {
    set index 0
    return [lmap row $rows {
        incr index
        Check [Name $index $row] $row $kind
        as_slew $row $kind
    }]
}

# Run the gate or the figures on the slews of rows
#
# Both read the delay's columns, so an error is given again with the slew's column names.
proc ::elcouple::csv::slew {command rows args} {
    if {$command ni {gate figures}} {
        error "csv: no slew command '$command', only gate and figures"
    }
    set kind [lindex [expr {$command eq "figures" ? [lrange $args 1 end] : $args}] 0]
    if {$kind eq ""} {
        set kind single
    }
    set projected [slews $rows $kind]
    try {
        return [$command $projected {*}$args]
    } on error {message} {
        error [string map {
            "gives error_over_bound '" "gives slew_error_over_bound '"
            "has no error_over_bound" "has no slew_error_over_bound"
            "gives error_pct '" "gives slew_error_pct '"
        } $message]
    }
}

# First reason that keeps the values of a row out: its class, a net without a quiet
# validation point, or an item that missed; nothing when they are written
proc ::elcouple::csv::Withheld {class result net} {
    if {$class ne "quiet"} {
        return $class
    }
    if {[dict get $result nets $net quiet] == 0} {
        return "not validated"
    }
    if {![dict get $result passed]} {
        return missed
    }
    return ""
}

# Write the user's CSV
#
# Decoupled values are written for the quiet points of a net that passed the gate in
# these rows, and slews likewise by the slew's class and gate. Every other row keeps its
# record with those values empty, its error in unwritten_error_pct or
# slew_unwritten_error_pct and the reason in unwritten or slew_unwritten. An item in
# LEFTOUT drops its rows, and one in SLEWLEFTOUT keeps them with the slews left out.
proc ::elcouple::csv::write_view {path rows leftout {kind single} {slewLeftout {}}} {
    set columns [columns $kind]
    set schema [Schema $kind]
    set decoupled [dict get $schema decoupled]
    set slewDecoupled [dict get $schema slew_decoupled]

    foreach item [concat $leftout $slewLeftout] {
        Item "left-out item" $item
    }
    set index 0
    foreach row $rows {
        incr index
        Check "row $index for $path" $row $kind
    }
    set gate [gate $rows $kind]
    set slewGate [slew gate $rows $kind]

    set header [concat $columns [ViewColumns]]
    set lines [list [::csv::join $header]]
    set written 0
    foreach row $rows {
        set item [ItemOf $row $kind]
        if {$item in $leftout} {
            continue
        }

        # Give the first reason that keeps the delays out, and then the slews
        set net [dict get $row net]
        set reason [Withheld [dict get $row class] [dict get $gate $item] $net]
        if {$item in $slewLeftout} {
            set slewReason "left out"
        } else {
            set slewReason [Withheld [dict get $row slew_class] [dict get $slewGate $item] $net]
        }

        # Keep the error of an unwritten value apart from the written ones
        foreach {prefix given error withheld} [list "" $reason error_pct $decoupled \
                slew_ $slewReason slew_error_pct $slewDecoupled] {
            dict set row ${prefix}unwritten_error_pct {}
            dict set row ${prefix}unwritten $given
            if {$given eq ""} {
                continue
            }
            dict set row ${prefix}unwritten_error_pct [dict get $row $error]
            foreach column $withheld {
                dict set row $column {}
            }
        }
        set values {}
        foreach column $header {
            lappend values [dict get $row $column]
        }
        lappend lines [::csv::join $values]
        incr written
    }
    Save $path $lines
    return $written
}

# Names that can own a gated item: the cells, or the driver studies for KIND study
proc ::elcouple::csv::owners {kind} {
    if {$kind eq "study"} {
        return [dict keys [dict get [::elcouple::study::drivers_of] studies]]
    }
    return [::elcouple::cells::names]
}

# Read the rows of the pending list, each as its line number, key and reason
#
# Blank lines and comment lines are skipped.
proc ::elcouple::csv::pending_rows {pending} {
    if {![file isfile $pending] || ![file readable $pending]} {
        error "csv: no pending list $pending"
    }
    set channel [open $pending r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        lappend rows [list $number $key $reason]
    }
    return $rows
}

# Read the left-out items from the pending list, of delays or with CHECK *slew_views of slews
#
# The items of driver studies are named by study, and all others by cell.
proc ::elcouple::csv::leftout {pending {check views}} {
    set checks {views aggressor_views driver_views slew_views aggressor_slew_views driver_slew_views}
    if {$check ni $checks} {
        error "csv: no left-out check '$check', only [join $checks {, }]"
    }
    set kind [expr {$check in {driver_views driver_slew_views} ? "study" : "cell"}]
    set items {}
    set owners {}
    foreach row [pending_rows $pending] {
        lassign $row number key reason
        set parts [split $key :]
        if {[llength $parts] ni {2 3} || [lindex $parts end-1] ne $check} {
            continue
        }
        if {$reason eq ""} {
            error "csv: $pending line $number gives $key without a reason"
        }
        set item [Item "$pending line $number item" [lindex $parts end]]

        # Refuse an owner or corner that no run can give, since its item would never match a row
        if {$owners eq {}} {
            set owners [owners $kind]
        }
        lassign [split $item /] owner corner
        if {$owner ni $owners} {
            error "csv: $pending line $number item '$item' names the $kind '$owner', not one of [join $owners {, }]"
        }
        if {$corner ni [::elcouple::corners::names]} {
            error "csv: $pending line $number item '$item' names the corner '$corner', not one of [join [::elcouple::corners::names] {, }]"
        }
        if {$item ni $items} {
            lappend items $item
        }
    }
    return $items
}
