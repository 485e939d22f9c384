# Deck filling

namespace eval ::elcouple::deck {
    namespace export template fill window

    variable stepFloor 0.5e-12
    variable stepCeiling 20e-12
}

# Read one template from templates/
proc ::elcouple::deck::template {name} {
    if {![regexp {^[A-Za-z0-9_.-]+$} $name] || [string match *..* $name]} {
        error "deck: bad template name \"$name\""
    }
    set path [file join $::elcouple::home templates $name.sp]
    if {![file isfile $path]} {
        error "deck: template $path not found"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Fill the @KEY@ placeholders of a template
proc ::elcouple::deck::fill {text values} {
    if {[catch {dict size $values}]} {
        error "deck: values are not a dict: $values"
    }

    # Check every key against the template
    set map {}
    dict for {key value} $values {
        if {![regexp {^\w+$} $key]} {
            error "deck: bad placeholder key \"$key\""
        }
        if {[string first @$key@ $text] < 0} {
            error "deck: key $key is not used by the template"
        }
        lappend map @$key@ $value
    }
    set filled [string map $map $text]

    # Reject placeholders left unfilled
    set left [lsort -unique [regexp -all -inline {@\w+@} $filled]]
    if {[llength $left] > 0} {
        error "deck: placeholder [join $left {, }] not filled"
    }

    # Require a SPICE title line
    set title [string trim [lindex [split $filled \n] 0]]
    if {$title eq "" || [string index $title 0] eq "."} {
        error "deck: first line \"$title\" is not a title line"
    }
    return $filled
}

# Derive the transient stop and maximum step of one session
proc ::elcouple::deck::window {arguments} {
    variable stepFloor
    variable stepCeiling

    if {[catch {dict size $arguments}]} {
        error "deck: window arguments are not a dict: $arguments"
    }
    set keys {start slew_max slew_min tau tail}
    dict for {key value} $arguments {
        if {$key ni $keys} {
            error "deck: window key $key is not known"
        }
    }

    # Check every input
    foreach key $keys {
        if {![dict exists $arguments $key]} {
            error "deck: window key $key is missing"
        }
        set value [dict get $arguments $key]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                || $number != $number || abs($number) == Inf} {
            error "deck: window key $key is not a number: \"$value\""
        }
        if {$key eq "tail"} {
            if {$number < 0} {
                error "deck: window key tail must be non-negative, got $value"
            }
        } elseif {$number <= 0} {
            error "deck: window key $key must be positive, got $value"
        }
        set $key $number
    }
    if {$slew_min > $slew_max} {
        error "deck: window slew_min $slew_min exceeds slew_max $slew_max"
    }

    # Stop 8 tau after the slowest ramp ends
    set stop [expr {$start + $slew_max / 1.2 + 8.0 * $tau + $tail}]

    # Give the fastest ramp or output edge ten steps
    set step [expr {min($slew_min, $tau) / 10.0}]
    set step [expr {min(max($step, $stepFloor), $stepCeiling)}]
    return [dict create stop $stop step $step]
}
