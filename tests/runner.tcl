# Known-miss list

namespace eval ::testrunner {
    # Accuracy gates of a configuration, which no row may cover, with a tool: reason or without
    variable gates {
        *:spec:*delay*
        *:spec:*bounds*
        *:spec:*solvers*
        *:reference*
        *:arcs*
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

# List the names of the sign-off configurations in a folder
proc ::testrunner::configurations {folder} {
    set names [lsort [lmap path [glob -nocomplain -types f -directory $folder *.toml] {
        file rootname [file tail $path]
    }]]
    if {[llength $names] == 0} {
        error "no sign-off configuration (*.toml) in $folder"
    }
    return $names
}

# Tell whether a pending key can name one of the configurations
#
# signoff allows * in the NAME part, so elc*:spec or *:spec:x counts as well.
proc ::testrunner::names_configuration {key configs} {
    set name [lindex [split $key :] 0]
    foreach config $configs {
        if {[overlap $name $config]} {
            return 1
        }
    }
    return 0
}

# Find pending rows that CI must refuse
#
# Every row must be the project's own (plan: or tests:), or a row of a
# configuration in one of the forms that may stand: a cell or corner left out
# of the Liberty in signoff's own form, or a row whose reason starts with
# tool:. Any other row of a configuration would turn a failed check into
# SIGNOFF OPEN, which exits 0.
proc ::testrunner::pending_refusals {path configs} {
    variable gates
    if {![file isfile $path]} {
        error "pending list $path not found"
    }
    if {[llength $configs] == 0} {
        error "no sign-off configuration to judge $path against"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set refusals {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)(?:\s+(.*))?$} $line -> key reason]} {
            lappend refusals [list $number $line "the row cannot be read"]
            continue
        }
        set reason [string trim $reason]

        # Keep the project's own rows
        if {[string match plan:* $key] || [string match tests:* $key]} {
            continue
        }

        # Refuse a row that is neither the project's own nor a configuration's
        set names [join $configs {, }]
        if {![names_configuration $key $configs]} {
            lappend refusals [list $number $line \
                "its key is neither the project's own (plan: or tests:) nor one of the configurations $names"]
            continue
        }

        # Refuse a row that could cover an accuracy gate, whatever its reason
        set covered {}
        foreach gate $gates {
            if {[overlap $key $gate]} {
                set covered $gate
                break
            }
        }
        if {$covered ne ""} {
            lappend refusals [list $number $line "it could cover the accuracy gate $covered, which never stands on the pending list"]
            continue
        }

        # Keep a configuration's row only in a form that may stand
        if {[regexp {^tool:\s*\S} $reason]} {
            continue
        }
        set part {[^\s/:*]+}
        set leftOut [regexp "^(\[^:\]+):liberty:(?:$part/)?$part/present\$" $key -> name]
        if {$leftOut && $name in $configs && $reason ne ""} {
            continue
        }
        lappend refusals [list $number $line \
            "a row of a configuration must be NAME:liberty:CELL/CORNER/present or NAME:liberty:CORNER/present with a reason, or have a reason that starts with tool:"]
    }
    return $refusals
}

# Read the verdict of a signoff run from the last line of its log
proc ::testrunner::signoff_verdict {log config} {
    if {![file isfile $log]} {
        error "signoff log $log not found"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set last [string trim [lindex [split [string trimright $text] \n] end]]
    if {$last eq ""} {
        error "signoff log $log is empty"
    }
    if {![regexp {^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)(?:$|[ :])} $last -> verdict]} {
        error "the last line of $log is not a signoff verdict: \"$last\""
    }
    set named [string range $last [string length "SIGNOFF $verdict "] end]
    if {$verdict in {PASS OPEN} && ([string first $config $named] != 0
            || [string index $named [string length $config]] ni {"" " " :})} {
        error "the last line of $log gives no verdict of $config: \"$last\""
    }
    return $verdict
}

# Judge the signoff runs of a project and its pending list
#
# Each configuration's run must end with SIGNOFF PASS, or with SIGNOFF OPEN
# while every row of a configuration is one that may stand.
proc ::testrunner::signoff_problems {root logFolder} {
    set problems {}
    if {[catch {configurations [file join $root signoff]} configs]} {
        return [list $configs]
    }

    # Read the pending list
    set pending [file join $root signoff pending]
    if {[catch {pending_refusals $pending $configs} refusals]} {
        lappend problems $refusals
    } else {
        foreach refusal $refusals {
            lassign $refusal number line why
            lappend problems "$pending:$number: row \"$line\" cannot stand: $why"
        }
    }

    # Read each configuration's verdict
    foreach config $configs {
        set log [file join $logFolder signoff-$config.log]
        if {[catch {signoff_verdict $log $config} verdict]} {
            lappend problems $verdict
        } elseif {$verdict ni {PASS OPEN}} {
            lappend problems "signoff run of $config ended with SIGNOFF $verdict"
        }
    }
    return $problems
}
