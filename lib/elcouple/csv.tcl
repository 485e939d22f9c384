# Result tables

package require csv

namespace eval ::elcouple::csv {
    namespace export columns write_stage read_stage read_view write_view leftout

    variable columns {
        corner cell arc edge set point arrival_tv arrival_ps aggressor_slew_ps direction
        class start_deviation_pct crossings roots outside rv_ohm cv_ff cx_ff input_slew_ps
        coupled_ps coupled_first_ps fixed_0x_ps error_0x_pct fixed_1x_ps error_1x_pct
        fixed_2x_ps error_2x_pct beta one_minus_beta one_minus_beta_lo one_minus_beta_hi
        start_offset_mv start_term_ff ceff_ff cmin_ff cmax_ff
        fp_iterations fp_converged nr_iterations relaxed_iterations relaxed_converged
        slope agreement_pct decoupled_ps interpolated_ps error_pct interpolated_error_pct
        bound_ps error_over_bound plain_outside plain_ceff_ff plain_decoupled_ps plain_error_pct
    }

    # Values that only the quiet class gets in the user's CSV
    variable decoupled {
        decoupled_ps interpolated_ps ceff_ff beta one_minus_beta start_term_ff error_pct
        interpolated_error_pct error_over_bound plain_ceff_ff plain_decoupled_ps plain_error_pct
    }

    variable choices {
        class {quiet nonzero_start several}
        set {development validation}
        direction {same opposite}
        edge {rise fall}
        outside {0 1}
        plain_outside {0 1}
    }
}

proc ::elcouple::csv::columns {} {
    variable columns
    return $columns
}

# Check rows and items

proc ::elcouple::csv::Check {where row} {
    variable columns
    variable choices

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
proc ::elcouple::csv::write_stage {path rows} {
    variable columns

    set lines [list [::csv::join $columns]]
    set index 0
    foreach row $rows {
        incr index
        Check "row $index for $path" $row
        set values {}
        foreach column $columns {
            lappend values [dict get $row $column]
        }
        lappend lines [::csv::join $values]
    }
    Save $path $lines
    return [llength $rows]
}

proc ::elcouple::csv::read_stage {path} {
    variable columns
    return [Read $path $columns stage]
}

# Read the user's CSV back into dicts
proc ::elcouple::csv::read_view {path} {
    variable columns
    return [Read $path [concat $columns unwritten_error_pct] view]
}

# Read a file of the given columns into dicts
proc ::elcouple::csv::Read {path expected kind} {
    if {![file isfile $path] || ![file readable $path]} {
        error "csv: no $kind file $path"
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
        error "csv: $path line 1 is not the $kind header"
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
        Check "$path line $number" [dict remove $row unwritten_error_pct]
        lappend rows $row
    }
    return $rows
}

# Write the user's CSV
proc ::elcouple::csv::write_view {path rows leftout} {
    variable columns
    variable decoupled

    foreach item $leftout {
        Item "left-out item" $item
    }
    set header [linsert $columns end unwritten_error_pct]
    set lines [list [::csv::join $header]]
    set index 0
    set written 0
    foreach row $rows {
        incr index
        Check "row $index for $path" $row
        if {"[dict get $row cell]/[dict get $row corner]/[dict get $row edge]" in $leftout} {
            continue
        }

        # Keep the error of an unwritten value apart from the written ones
        dict set row unwritten_error_pct {}
        if {[dict get $row class] ne "quiet"} {
            dict set row unwritten_error_pct [dict get $row error_pct]
            foreach column $decoupled {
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

# Read the left-out items from the pending list
proc ::elcouple::csv::leftout {pending} {
    if {![file isfile $pending] || ![file readable $pending]} {
        error "csv: no pending list $pending"
    }
    set channel [open $pending r]
    set text [read $channel]
    close $channel

    set items {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        set parts [split $key :]
        if {[llength $parts] ni {2 3} || [lindex $parts end-1] ne "views"} {
            continue
        }
        if {$reason eq ""} {
            error "csv: $pending line $number gives $key without a reason"
        }
        set item [Item "$pending line $number item" [lindex $parts end]]
        if {$item ni $items} {
            lappend items $item
        }
    }
    return $items
}
