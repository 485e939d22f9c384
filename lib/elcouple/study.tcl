# Net studies

namespace eval ::elcouple::study {
    variable keys {cell arc input_slew clip wires nets development validation ci points}
    variable netKeys {set layer spacing length rv cv cx}
    variable layers {met2 met3}
    variable spacings {min double}
}

# Read a number that must be positive
proc ::elcouple::study::Positive {path what value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "study: $path gives $what as '$value', not a positive number"
    }
    return $value
}

# Read a study file of key and value lines
proc ::elcouple::study::load {path} {
    variable keys
    variable netKeys
    variable layers
    variable spacings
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
    if {[llength $body] != 2 * [dict size $body]} {
        error "study: $path gives a key more than once"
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
    Positive $path input_slew [dict get $body input_slew]
    if {[catch {dict get $body clip limit} limit]} {
        error "study: $path gives no clip limit"
    }
    Positive $path "the clip limit" $limit
    foreach set {development validation} {
        if {[catch {dict get $body $set slews} slews] || [llength $slews] == 0} {
            error "study: $path gives no $set slews"
        }
        # Keep the slews apart in whole ps, which name their sweeps
        set names {}
        foreach slew $slews {
            Positive $path "a $set slew" $slew
            set name [format %.0f [expr {$slew * 1e12}]]
            if {$name in $names} {
                error "study: $path gives two $set slews that round to $name ps, which would share a sweep"
            }
            lappend names $name
        }
    }

    # Check every net and keep it within the sizing clip
    if {[catch {dict size [dict get $body nets]}] || [dict size [dict get $body nets]] == 0} {
        error "study: $path has no nets"
    }
    if {[llength [dict get $body nets]] != 2 * [dict size [dict get $body nets]]} {
        error "study: $path names a net more than once"
    }
    dict for {name net} [dict get $body nets] {
        if {[catch {dict size $net}]} {
            error "study: $path net $name is not a list of key and value pairs"
        }
        foreach key $netKeys {
            if {![dict exists $net $key]} {
                error "study: $path net $name has no '$key'"
            }
        }
        if {[dict get $net set] ni {development validation}} {
            error "study: $path net $name is in set '[dict get $net set]'"
        }
        if {[dict get $net layer] ni $layers || [dict get $net spacing] ni $spacings} {
            error "study: $path net $name lies on '[dict get $net layer]' at '[dict get $net spacing]' spacing"
        }
        foreach key {length rv cv cx} {
            Positive $path "net $name $key" [dict get $net $key]
        }
        set total [expr {[dict get $net cv] + 3 * [dict get $net cx]}]
        if {$total > $limit * (1 + 1e-9)} {
            error "study: $path net $name has Cv + 3 Cx = $total F, past the clip $limit F"
        }
    }

    # Keep every validation net apart from the development nets
    dict for {name net} [dict get $body nets] {
        if {[dict get $net set] ne "validation"} continue
        dict for {other grid} [dict get $body nets] {
            if {[dict get $grid set] ne "development"} continue
            if {[dict get $net layer] eq [dict get $grid layer] && [dict get $net spacing] eq [dict get $grid spacing]
                    && [dict get $net length] == [dict get $grid length]} {
                error "study: $path validation net $name equals development net $other"
            }
        }
    }
    foreach set {development validation} {
        if {[llength [nets $body $set]] == 0} {
            error "study: $path has no $set net"
        }
    }

    # Name the net and the arrivals that CI runs
    set ci [dict get $body ci]
    if {[catch {dict get $ci net} net] || [catch {dict get $body nets $net set} set] || $set ne "validation"} {
        error "study: $path names no validation net for CI"
    }
    dict set body points [file join [file dirname $path] [dict get $body points]]
    dict set body arrivals [points [dict get $body points]]
    set count [llength [dict get $body arrivals validation]]
    if {[catch {dict get $ci arrivals} first] || ![string is integer -strict $first] || $first < 1 || $first > $count} {
        error "study: $path asks CI for arrivals '[dict get $ci arrivals]' of $count"
    }
    dict set body file $path
    return $body
}

# Names of the nets of one set, in file order
proc ::elcouple::study::nets {body set} {
    set names {}
    dict for {name net} [dict get $body nets] {
        if {[dict get $net set] eq $set} {
            lappend names $name
        }
    }
    return $names
}

# Plan of one scope: the nets to run and the arrivals and slews of each set
#
# The ci scope runs the CI net with its first arrivals, and the studies scope runs every net.
proc ::elcouple::study::plan {body scope} {
    switch -- $scope {
        ci {
            set net [dict get $body ci net]
            set first [dict get $body ci arrivals]
            return [list $net [dict create set validation \
                arrivals [lrange [dict get $body arrivals validation] 0 [expr {$first - 1}]] \
                slews [dict get $body validation slews]]]
        }
        studies {
            set plan {}
            dict for {name net} [dict get $body nets] {
                set set [dict get $net set]
                dict set plan $name [dict create set $set arrivals [dict get $body arrivals $set] \
                    slews [dict get $body $set slews]]
            }
            return $plan
        }
        development {
            set plan {}
            foreach name [nets $body development] {
                dict set plan $name [dict create set development arrivals [dict get $body arrivals development] \
                    slews [dict get $body development slews]]
            }
            return $plan
        }
        default {
            error "study: scope '$scope' is not ci, development or studies"
        }
    }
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
