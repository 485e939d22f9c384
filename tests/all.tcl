# Test runner

package require tcltest 2

namespace eval ::testrunner {
    variable here [file dirname [file normalize [info script]]]
    variable outcomes [dict create]
}
lappend auto_path [file join [file dirname $::testrunner::here] lib]
source [file join $::testrunner::here runner.tcl]

# Record the outcome of every top-level test
#
# tcltest reports no per-test result to its caller, so test is wrapped and
# the outcome is read from tcltest's own counters around the call. This has
# to happen before any test file imports the command.
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    variable numTests
    set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    set code [catch {uplevel 1 [list ::tcltest::PlainTest $name {*}$args]} result options]
    lassign $before passed failed skipped

    if {$numTests(Failed) > $failed} {
        ::testrunner::note $name fail
    } elseif {$numTests(Skipped) > $skipped} {
        ::testrunner::note $name [::testrunner::skip_kind $name]
    } elseif {$numTests(Passed) > $passed} {
        ::testrunner::note $name pass
    }
    return -options $options $result
}

proc ::testrunner::note {name outcome} {
    variable outcomes
    set outcomes [merge_outcome $outcomes $name $outcome]
}

# Tell a test left out by -match or -skip from one skipped by a constraint
proc ::testrunner::skip_kind {name} {
    foreach pattern [::tcltest::skip] {
        if {[string match $pattern $name]} {
            return filtered
        }
    }
    foreach pattern [::tcltest::match] {
        if {[string match $pattern $name]} {
            return skip
        }
    }
    return filtered
}

# List the test files the options select
proc ::testrunner::test_files {} {
    variable here
    set files {}
    foreach file [lsort [glob -nocomplain -directory $here -types f *.test]] {
        set tail [file tail $file]
        set wanted 0
        foreach pattern [::tcltest::matchFiles] {
            if {[string match $pattern $tail]} {
                set wanted 1
            }
        }
        foreach pattern [::tcltest::skipFiles] {
            if {[string match $pattern $tail]} {
                set wanted 0
            }
        }
        if {$wanted} {
            lappend files $file
        }
    }
    return $files
}

proc ::testrunner::main {arguments} {
    variable here
    variable outcomes
    fconfigure stdout -buffering line

    # Configure tcltest
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        elcouple-tests-[pid]]
    file mkdir $scratch
    ::tcltest::configure -testdir $here -singleproc 1 -tmpdir $scratch -verbose {body skip error}
    ::tcltest::configure {*}$arguments
    set complete [expr {[lsearch -exact $arguments -file] < 0
        && [lsearch -exact $arguments -notfile] < 0}]

    # Read the listed misses
    set root [file dirname $here]
    set pendingFile [file join $root signoff pending]
    set listError ""
    if {[catch {read_pending $pendingFile} listed]} {
        set listError $listed
        set listed [dict create]
    }

    # Source each test file at global level
    set files [test_files]
    puts "running [llength $files] test files from $here"
    set fileErrors {}
    foreach file $files {
        set tail [file tail $file]
        puts "== $tail"
        flush stdout
        if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
            puts "$tail: error while sourcing: $message"
            lappend fileErrors $tail

            # Let tcltest clean up the file it could not finish
            set script [info script]
            info script $file
            ::tcltest::cleanupTests
            info script $script
        }
    }
    if {[llength $files] == 0} {
        puts "no test files match"
        lappend fileErrors "no test files"
    }
    file delete -force $scratch

    # Judge the results against the list
    set verdict [judge $listed $outcomes $complete]
    puts ""
    foreach miss [dict get $verdict misses] {
        lassign $miss name outcome reason
        puts "listed miss: $name ($outcome) $reason"
    }
    foreach entry [dict get $verdict unlisted] {
        lassign $entry name outcome
        if {$outcome eq "skip"} {
            puts "failed: $name was skipped"
        } else {
            puts "failed: $name"
        }
    }
    foreach name [dict get $verdict stale] {
        puts "failed: $name passes but is listed, remove the row tests:$name"
    }
    foreach name [dict get $verdict unknown] {
        puts "failed: the row tests:$name names no test"
    }
    foreach name [dict get $verdict unjudged] {
        puts "not judged: tests:$name did not run"
    }
    foreach tail $fileErrors {
        puts "failed: $tail"
    }
    if {$listError ne ""} {
        puts "failed: $listError"
    }

    # Print the totals
    set passed [dict get $verdict passed]
    set failed [expr {[dict get $verdict failed] + [llength $fileErrors]
        + ($listError ne "")}]
    puts "tests: $passed passed, $failed failed, [llength [dict get $verdict misses]] listed misses"
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}

exit [::testrunner::main $argv]
