# Test runner tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set runnerHere [file dirname [file normalize [info script]]]
source [file join $runnerHere runner.tcl]
set runnerScratch [file join [file normalize /tmp] elcouple-runner-scratch-[pid]]

# Helpers

proc writeText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc pendingFile {text} {
    return [writeText [file join $::runnerScratch pending] $text]
}

# Build a small project tree with this runner and the given test files
proc makeTree {files {pending ""}} {
    set root [file join $::runnerScratch tree]
    file delete -force $root
    file mkdir [file join $root lib] [file join $root tests]
    foreach name {all.tcl runner.tcl} {
        file copy [file join $::runnerHere $name] [file join $root tests $name]
    }
    foreach {name text} $files {
        writeText [file join $root tests $name] $text
    }
    if {$pending ne ""} {
        writeText [file join $root signoff pending] $pending
    }
    return $root
}

# Run the tree's runner and return its exit status, last line and output
proc runTree {root args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root tests all.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "runner did not start: $output"
        }
        set status [lindex $code 2]

        # Drop the note exec appends for a non-zero exit
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines [split [string trimright $output \n] \n]
    return [list $status [lindex $lines end] $output]
}

proc testFile {body} {
    return "package require tcltest 2\nnamespace import ::tcltest::*\n$body\ncleanupTests\n"
}

set passingFile [testFile {
test a-1.1 {passes} -body {expr {1 + 1}} -result 2
test a-1.2 {passes} -body {expr {2 + 2}} -result 4
}]
set failingFile [testFile {
test b-1.1 {fails} -body {expr {1 + 1}} -result 3
test b-1.2 {passes} -body {expr {1 + 2}} -result 3
}]

file mkdir $runnerScratch

# Pending list

puts "runner: pending list"

test runner-1.1 {tests rows are read, comments, blanks and other keys are left out} -body {
    set path [pendingFile "# header\n\ntests:kit-1.1  the fixture is missing\nelcouple:spec:clamp_tt  tool: no bench yet\n  tests:deck-2.3 \treason with  spaces  \n"]
    ::testrunner::read_pending $path
} -result {kit-1.1 {the fixture is missing} deck-2.3 {reason with  spaces}}

test runner-1.2 {an empty list gives no rows} -body {
    ::testrunner::read_pending [pendingFile "# nothing pending\n"]
} -result {}

test runner-1.3 {a missing pending list is an error} -body {
    ::testrunner::read_pending [file join $runnerScratch absent pending]
} -returnCodes error -match glob -result {pending list */absent/pending not found}

test runner-1.4 {a tests row with no reason is an error naming the line} -body {
    ::testrunner::read_pending [pendingFile "tests:kit-1.1  fine\ntests:kit-1.2\n"]
} -returnCodes error -match glob -result {*pending:2: row "tests:kit-1.2" gives no reason}

test runner-1.5 {a tests row whose reason is only blanks is an error} -body {
    ::testrunner::read_pending [pendingFile "tests:kit-1.2 \t \n"]
} -returnCodes error -match glob -result {*pending:1: row "tests:kit-1.2" gives no reason}

test runner-1.6 {a tests row with no test name is an error} -body {
    ::testrunner::read_pending [pendingFile "tests:  no name\n"]
} -returnCodes error -match glob -result {*pending:1: row "tests:" names no test}

test runner-1.7 {a test listed twice is an error} -body {
    ::testrunner::read_pending [pendingFile "tests:kit-1.1  one\ntests:kit-1.1  two\n"]
} -returnCodes error -match glob -result {*pending:2: test kit-1.1 is listed twice}

test runner-1.8 {a wildcard tests row is an error} -body {
    ::testrunner::read_pending [pendingFile "tests:kit-*  all of them\n"]
} -returnCodes error -match glob -result {*pending:1: row "tests:kit-*" has a wildcard*}

# Judging outcomes

puts "runner: judging"

test runner-2.1 {a listed failure is a listed miss and fails nothing} -body {
    set verdict [::testrunner::judge {kit-1.1 {slow fixture}} {kit-1.1 fail kit-1.2 pass} 1]
    list [dict get $verdict passed] [dict get $verdict failed] [dict get $verdict misses]
} -result {1 0 {{kit-1.1 fail {slow fixture}}}}

test runner-2.2 {an unlisted failure fails the run} -body {
    set verdict [::testrunner::judge {} {kit-1.1 fail kit-1.2 pass} 1]
    list [dict get $verdict passed] [dict get $verdict failed] [dict get $verdict unlisted]
} -result {1 1 {{kit-1.1 fail}}}

test runner-2.3 {a listed test that passes is a stale row and fails the run} -body {
    set verdict [::testrunner::judge {kit-1.2 {was slow}} {kit-1.1 pass kit-1.2 pass} 1]
    list [dict get $verdict passed] [dict get $verdict failed] [dict get $verdict stale]
} -result {2 1 kit-1.2}

test runner-2.4 {a listed name that no test has fails a complete run} -body {
    set verdict [::testrunner::judge {kit-9.9 {typo}} {kit-1.1 pass} 1]
    list [dict get $verdict failed] [dict get $verdict unknown] [dict get $verdict unjudged]
} -result {1 kit-9.9 {}}

test runner-2.5 {a listed name that did not run is left unjudged in a partial run} -body {
    set verdict [::testrunner::judge {kit-9.9 {elsewhere}} {kit-1.1 pass} 0]
    list [dict get $verdict failed] [dict get $verdict unknown] [dict get $verdict unjudged]
} -result {0 {} kit-9.9}

test runner-2.6 {an unlisted skip fails the run} -body {
    set verdict [::testrunner::judge {} {kit-1.1 skip} 1]
    list [dict get $verdict passed] [dict get $verdict failed] [dict get $verdict unlisted]
} -result {0 1 {{kit-1.1 skip}}}

test runner-2.7 {a listed skip is a listed miss} -body {
    set verdict [::testrunner::judge {kit-1.1 {no ngspice here}} {kit-1.1 skip} 1]
    list [dict get $verdict failed] [dict get $verdict misses]
} -result {0 {{kit-1.1 skip {no ngspice here}}}}

test runner-2.8 {a listed test left out by -match is unjudged} -body {
    set verdict [::testrunner::judge {kit-1.1 {slow}} {kit-1.1 filtered kit-1.2 pass} 1]
    list [dict get $verdict passed] [dict get $verdict failed] [dict get $verdict unjudged]
} -result {1 0 kit-1.1}

test runner-2.9 {every kind at once adds up} -body {
    set listed {a-1 {miss} b-1 {stale} c-1 {unknown}}
    set outcomes {a-1 fail b-1 pass d-1 fail e-1 pass f-1 skip}
    set verdict [::testrunner::judge $listed $outcomes 1]
    list [dict get $verdict passed] [dict get $verdict failed] \
        [llength [dict get $verdict misses]]
} -result {2 4 1}

test runner-2.10 {an unknown outcome is an error} -body {
    ::testrunner::judge {} {kit-1.1 maybe} 1
} -returnCodes error -result {unknown test outcome "maybe" for kit-1.1}

# Repeated names

puts "runner: repeated names"

test runner-3.1 {a failure after a pass is kept} -body {
    set outcomes [::testrunner::merge_outcome {} kit-1.1 pass]
    ::testrunner::merge_outcome $outcomes kit-1.1 fail
} -result {kit-1.1 fail}

test runner-3.2 {a pass after a failure does not hide it} -body {
    set outcomes [::testrunner::merge_outcome {} kit-1.1 fail]
    ::testrunner::merge_outcome $outcomes kit-1.1 pass
} -result {kit-1.1 fail}

test runner-3.3 {a skip outranks a pass in both orders} -body {
    set first [::testrunner::merge_outcome [::testrunner::merge_outcome {} x skip] x pass]
    set second [::testrunner::merge_outcome [::testrunner::merge_outcome {} x pass] x skip]
    list $first $second
} -result {{x skip} {x skip}}

test runner-3.4 {a garbled outcome is an error} -body {
    ::testrunner::merge_outcome {} kit-1.1 passed
} -returnCodes error -result {unknown test outcome "passed" for kit-1.1}

# Accuracy gates on the pending list

puts "runner: accuracy gates"

test runner-4.1 {a row on each gate is found} -body {
    set path [pendingFile [join {
        "elcouple:spec:coupled_delay_tt  misses"
        "elcouple:spec:factor_bounds  misses"
        "elcouple:spec:solvers_agree  misses"
        "elcouple:reference  misses"
        "elcouple_lowlv:arcs:median  misses"
        "elcouple_lowlv:spec:lsbuf_lh_isowell_4_delay  misses"
        "elcouple_lowlv:spec:lsbuf_lh_isowell_4_bounds  misses"
    } \n]\n]
    lmap row [::testrunner::gate_rows $path] {lindex $row 1}
} -result {elcouple*:spec:*delay* elcouple*:spec:*bounds* elcouple*:spec:*solvers* elcouple*:reference* elcouple*:arcs* elcouple*:spec:*delay* elcouple*:spec:*bounds*}

test runner-4.2 {rows one step from a gate are left alone} -body {
    set path [pendingFile [join {
        "# elcouple:spec:coupled_delay_tt  a comment"
        "elcouple:spec:clamp_tt  not a gate"
        "elcouple:spe:delay  not a spec row"
        "elcouple:referenc  short of the gate"
        "elcouplearcs  no colon"
        "other:spec:delay  another configuration"
        "tests:kit-1.1  a unit test"
    } \n]\n]
    ::testrunner::gate_rows $path
} -result {}

test runner-4.3 {wildcard rows that cover a gate are found} -body {
    set path [pendingFile "elcouple:spec:*  everything\nelcouple:*  everything\n*  everything\nelcouple:spec:clamp_*  clamp rows\n"]
    lmap row [::testrunner::gate_rows $path] {lindex [lindex $row 0] 0}
} -result {elcouple:spec:* elcouple:* * elcouple:spec:clamp_*}

test runner-4.4 {overlap gives the same answer in both orders} -body {
    set pairs {
        {elcouple:spec:* elcouple:spec:*delay*}
        {a*c ab*}
        {a*c b*}
        {abc abc}
        {abc abd}
        {* {}}
        {a {}}
    }
    lmap pair $pairs {
        lassign $pair first second
        list [::testrunner::overlap $first $second] [::testrunner::overlap $second $first]
    }
} -result {{1 1} {1 1} {0 0} {1 1} {0 0} {1 1} {0 0}}

test runner-4.5 {a missing pending list is an error for the gates too} -body {
    ::testrunner::gate_rows [file join $runnerScratch absent pending]
} -returnCodes error -match glob -result {pending list */absent/pending not found}

# Whole runs

puts "runner: whole runs"

test runner-5.1 {a clean run exits 0 and ends with the totals} -body {
    set root [makeTree [list a.test $passingFile] "# nothing pending\n"]
    lrange [runTree $root] 0 1
} -result {0 {2 passed, 0 failed}}

test runner-5.2 {a listed failure is printed with its reason and exits 0} -body {
    set root [makeTree [list b.test $failingFile] "tests:b-1.1  known wrong result\n"]
    lassign [runTree $root] status last output
    list $status $last [regexp {listed miss: b-1.1 \(fail\) known wrong result} $output] \
        [regexp {tests: 1 passed, 0 failed, 1 listed misses} $output]
} -result {0 {1 passed, 0 failed} 1 1}

test runner-5.3 {an unlisted failure exits non-zero} -body {
    set root [makeTree [list a.test $passingFile b.test $failingFile] "\n"]
    lrange [runTree $root] 0 1
} -result {1 {3 passed, 1 failed}}

test runner-5.4 {a test file with a syntax error counts as a failure} -body {
    set root [makeTree [list a.test $passingFile c.test "package require tcltest 2\ntest c-1.1 \{open"] "\n"]
    lassign [runTree $root] status last output
    list $status $last [regexp {failed: c.test} $output]
} -result {1 {2 passed, 1 failed} 1}

test runner-5.5 {a missing pending list fails the run} -body {
    set root [makeTree [list a.test $passingFile]]
    lassign [runTree $root] status last output
    list $status $last [regexp {failed: pending list .* not found} $output]
} -result {1 {2 passed, 1 failed} 1}

test runner-5.6 {-file runs the named files and leaves other rows unjudged} -body {
    set root [makeTree [list a.test $passingFile b.test $failingFile] "tests:b-1.1  known\n"]
    lassign [runTree $root -file a.test] status last output
    list $status $last [regexp {not judged: tests:b-1.1} $output] [regexp {== b.test} $output]
} -result {0 {2 passed, 0 failed} 1 0}

test runner-5.7 {a test skipped by a constraint fails the run} -body {
    set root [makeTree [list d.test [testFile {
test d-1.1 {never runs} -constraints notThere -body {expr 1} -result 1
}]] "\n"]
    lassign [runTree $root] status last output
    list $status $last [regexp {failed: d-1.1 was skipped} $output]
} -result {1 {0 passed, 1 failed} 1}

test runner-5.8 {a stale row and an unknown row each fail the run} -body {
    set root [makeTree [list a.test $passingFile] "tests:a-1.1  fixed now\ntests:a-9.9  gone\n"]
    lassign [runTree $root] status last output
    list $status $last [regexp {remove the row tests:a-1.1} $output] \
        [regexp {row tests:a-9.9 names no test} $output]
} -result {1 {2 passed, 2 failed} 1 1}

test runner-5.9 {a garbled pending list fails the run} -body {
    set root [makeTree [list a.test $passingFile] "tests:a-1.1\n"]
    lassign [runTree $root] status last output
    list $status $last [regexp {failed: .*pending:1: row "tests:a-1.1" gives no reason} $output]
} -result {1 {2 passed, 1 failed} 1}

file delete -force $runnerScratch
cleanupTests
