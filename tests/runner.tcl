# Known-miss list

namespace eval ::testrunner {
    variable gates {
        elcouple*:spec:*delay*
        elcouple*:spec:*bounds*
        elcouple*:spec:*solvers*
        elcouple*:reference*
        elcouple*:arcs*
    }
}

# Read the tests rows of a pending list
proc ::testrunner::read_pending {path} {
    if {![file isfile $path]} {
        error "pending list $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set listed [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)(?:\s+(.*))?$} $line -> key reason]} {
            error "$path:$number: unreadable row \"$line\""
        }
        if {![string match tests:* $key]} {
            continue
        }

        set name [string range $key 6 end]
        if {$name eq ""} {
            error "$path:$number: row \"$key\" names no test"
        }
        if {[string first * $name] >= 0} {
            error "$path:$number: row \"$key\" has a wildcard, list each test by name"
        }
        if {[string trim $reason] eq ""} {
            error "$path:$number: row \"$key\" gives no reason"
        }
        if {[dict exists $listed $name]} {
            error "$path:$number: test $name is listed twice"
        }
        dict set listed $name [string trim $reason]
    }
    return $listed
}

# Keep the worst outcome of a test name seen more than once
proc ::testrunner::merge_outcome {outcomes name outcome} {
    set rank {filtered 0 pass 1 skip 2 fail 3}
    if {![dict exists $rank $outcome]} {
        error "unknown test outcome \"$outcome\" for $name"
    }
    if {[dict exists $outcomes $name]} {
        set previous [dict get $outcomes $name]
        if {[dict get $rank $previous] >= [dict get $rank $outcome]} {
            return $outcomes
        }
    }
    dict set outcomes $name $outcome
    return $outcomes
}

# Judge test outcomes against the listed misses
#
# A skipped test counts as failed, because a test that cannot run proves
# nothing. With complete false some test files were not run, so a listed
# name that was never seen is left unjudged instead of unknown.
proc ::testrunner::judge {listed outcomes complete} {
    set passed 0
    set misses {}
    set unlisted {}
    set stale {}
    set unknown {}
    set unjudged {}

    # Sort every test that ran
    foreach name [lsort [dict keys $outcomes]] {
        set outcome [dict get $outcomes $name]
        switch -- $outcome {
            pass {
                incr passed
                if {[dict exists $listed $name]} {
                    lappend stale $name
                }
            }
            fail - skip {
                if {[dict exists $listed $name]} {
                    lappend misses [list $name $outcome [dict get $listed $name]]
                } else {
                    lappend unlisted [list $name $outcome]
                }
            }
            filtered {
                if {[dict exists $listed $name]} {
                    lappend unjudged $name
                }
            }
            default {
                error "unknown test outcome \"$outcome\" for $name"
            }
        }
    }

    # Check rows for tests that never ran
    foreach name [lsort [dict keys $listed]] {
        if {[dict exists $outcomes $name]} {
            continue
        }
        if {$complete} {
            lappend unknown $name
        } else {
            lappend unjudged $name
        }
    }

    set failed [expr {[llength $unlisted] + [llength $stale] + [llength $unknown]}]
    return [dict create passed $passed failed $failed misses $misses \
        unlisted $unlisted stale $stale unknown $unknown unjudged $unjudged]
}

# Tell whether two keys with * wildcards can name the same item
proc ::testrunner::overlap {first second} {
    set firstLength [string length $first]
    set secondLength [string length $second]

    # Fill the table from the ends of both keys
    set table([list $firstLength $secondLength]) 1
    for {set i $firstLength} {$i >= 0} {incr i -1} {
        for {set j $secondLength} {$j >= 0} {incr j -1} {
            if {$i == $firstLength && $j == $secondLength} {
                continue
            }
            set a [string index $first $i]
            set b [string index $second $j]
            if {$a eq "*"} {
                set value [expr {$table([list [expr {$i + 1}] $j])
                    || ($j < $secondLength && $table([list $i [expr {$j + 1}]]))}]
            } elseif {$b eq "*"} {
                set value [expr {$table([list $i [expr {$j + 1}]])
                    || ($i < $firstLength && $table([list [expr {$i + 1}] $j]))}]
            } elseif {$i < $firstLength && $j < $secondLength} {
                set value [expr {$a eq $b && $table([list [expr {$i + 1}] [expr {$j + 1}]])}]
            } else {
                set value 0
            }
            set table([list $i $j]) $value
        }
    }
    return $table([list 0 0])
}

# Find pending rows that could cover an accuracy gate
#
# A wildcard row is caught as well as a plain one, because a row such as
# elcouple:spec:* would hide every delay gate from signoff.
proc ::testrunner::gate_rows {path} {
    variable gates
    if {![file isfile $path]} {
        error "pending list $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex [regexp -inline {^\S+} $line] 0]
        foreach gate $gates {
            if {[overlap $key $gate]} {
                lappend rows [list $line $gate]
                break
            }
        }
    }
    return $rows
}
