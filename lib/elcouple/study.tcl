# Net studies

namespace eval ::elcouple::study {
    variable keys {cell arc input_slew rv cv cx development validation points}
}

# Read a study file of key and value lines
proc ::elcouple::study::load {path} {
    variable keys
    if {![file readable $path]} {
        error "study: no study file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {[string match #* [string trim $line]]} {
            continue
        }
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "study: $path is not a list of key and value lines"
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            error "study: $path has no '$key'"
        }
    }
    foreach key [dict keys $body] {
        if {$key ni $keys} {
            error "study: $path has an unknown key '$key'"
        }
    }
    foreach key {input_slew rv cv cx} {
        set value [dict get $body $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "study: $path gives '$key' as '$value', not a positive number"
        }
    }
    foreach set {development validation} {
        foreach slew [dict get $body $set slews] {
            if {![string is double -strict $slew] || $slew <= 0} {
                error "study: $path gives a $set slew '$slew', not a positive number"
            }
        }
    }
    dict set body points [file join [file dirname $path] [dict get $body points]]
    dict set body arrivals [points [dict get $body points]]
    dict set body file $path
    return $body
}

# Read the development and validation arrivals
proc ::elcouple::study::points {path} {
    package require csv
    if {![file readable $path]} {
        error "study: no points file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "set,point,arrival"} {
        error "study: $path does not begin with the header set,point,arrival"
    }
    set arrivals [dict create development {} validation {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [::csv::split $line] set point arrival
        if {$set ni {development validation} || ![string is integer -strict $point]
                || ![string is double -strict $arrival] || [llength [::csv::split $line]] != 3} {
            error "study: $path line $number is garbled: $line"
        }
        if {abs($arrival) > 1.5} {
            error "study: $path line $number puts an arrival at $arrival transition times, outside \[-1.5, 1.5\]"
        }
        dict lappend arrivals $set $arrival
    }

    # Keep the two sets disjoint
    foreach arrival [dict get $arrivals validation] {
        foreach grid [dict get $arrivals development] {
            if {abs($arrival - $grid) < 1e-9} {
                error "study: $path has validation arrival $arrival on the development grid"
            }
        }
    }
    foreach set {development validation} {
        if {[llength [dict get $arrivals $set]] == 0} {
            error "study: $path has no $set points"
        }
    }
    return $arrivals
}

# Find the study of a cell
proc ::elcouple::study::of {cell} {
    return [load [file join $::elcouple::home studies $cell.study]]
}
