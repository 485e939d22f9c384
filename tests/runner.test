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

# Rows of the sign-off configurations on the pending list

puts "runner: pending rows of the configurations"

set runnerConfigs {elcouple elcouple_lowlv}
set runnerCell sky130_fd_sc_hd__lpflow_isobufsrc_8

# Return the keys of the refused rows of a pending text
proc refusedKeys {text} {
    set refusals [::testrunner::pending_refusals [pendingFile $text] $::runnerConfigs]
    return [lmap refusal $refusals {lindex [lindex $refusal 1] 0}]
}

test runner-4.1 {a row on a whole check of a configuration is refused} -body {
    refusedKeys "elcouple:spec  not met yet\n"
} -result {elcouple:spec}

test runner-4.2 {a row on the driver study's Newton item is refused} -body {
    refusedKeys "elcouple:spec:drivers_newton  Newton-Raphson stops at its limit\n"
} -result {elcouple:spec:drivers_newton}

test runner-4.3 {a row on the driver study's quiet points is refused} -body {
    refusedKeys "elcouple:spec:drivers_quiet_points  no quiet point in the row of four\n"
} -result {elcouple:spec:drivers_quiet_points}

test runner-4.4 {a tool: row of either configuration may stand} -body {
    refusedKeys [join {
        "elcouple:spec:drivers_newton  tool: signoff reads the figure before the bench writes it"
        "elcouple_lowlv:logic  tool: the level shifter's input swing is not read"
    } \n]\n
} -result {}

test runner-4.17 {a tool: row that could cover an accuracy gate is refused, one beside it is not} -body {
    refusedKeys [join {
        "elcouple:spec:isobufsrc_8_delay  tool: the figure is read too early"
        "elcouple:spec:drivers_bounds_bracket  tool: the figure is read too early"
        "elcouple:spec:aggressors_clkbufkapwr_4_solvers  tool: the figure is read too early"
        "elcouple_lowlv:reference  tool: the kit has no tables at this corner"
        "elcouple:arcs:lpflow_isobufsrc_8  tool: the arcs are read wrongly"
        "elc*:spec:*  tool: every row"
        "elcouple:spec:drivers_newton  tool: signoff reads the figure before the bench writes it"
    } \n]\n
} -result {elcouple:spec:isobufsrc_8_delay elcouple:spec:drivers_bounds_bracket elcouple:spec:aggressors_clkbufkapwr_4_solvers elcouple_lowlv:reference elcouple:arcs:lpflow_isobufsrc_8 elc*:spec:*}

test runner-4.5 {a cell or corner left out of the Liberty in signoff's form may stand} -body {
    refusedKeys [join [list \
        "elcouple:liberty:$runnerCell/tt_025C_1v80/present  misses the 5% bound and is left out" \
        "elcouple_lowlv:liberty:tt_025C_1v80_lowlv_1v20/present  the corner is left out"] \n]\n
} -result {}

test runner-4.6 {garbled left-out rows are refused} -body {
    refusedKeys [join [list \
        "elcouple:liberty:$runnerCell/tt_025C_1v80/presnt  misspelt" \
        "elcouple:liberty:$runnerCell/tt_025C_1v80/present" \
        "elcouple:liberty:$runnerCell/tt_025C_1v80/present/x  one part too many" \
        "elcouple:liberty:$runnerCell//present  an empty part" \
        "elcouple:liberty:*/present  every cell" \
        "elc*:liberty:tt_025C_1v80/present  a wildcard name" \
        "elcouple:liberty  the whole check" \
        "elcouple:arcs:$runnerCell/tt_025C_1v80/present  not the liberty check"] \n]\n
} -result [list elcouple:liberty:$runnerCell/tt_025C_1v80/presnt \
    elcouple:liberty:$runnerCell/tt_025C_1v80/present \
    elcouple:liberty:$runnerCell/tt_025C_1v80/present/x \
    elcouple:liberty:$runnerCell//present \
    elcouple:liberty:*/present \
    elc*:liberty:tt_025C_1v80/present \
    elcouple:liberty \
    elcouple:arcs:$runnerCell/tt_025C_1v80/present]

test runner-4.7 {a tool: row with nothing after tool: is refused} -body {
    refusedKeys "elcouple:spec  tool:\nelcouple:arcs  tools: not the marker\n"
} -result {elcouple:spec elcouple:arcs}

test runner-4.8 {keys with a wildcard in NAME name a configuration and are refused} -body {
    refusedKeys "elc*:spec  wildcard name\n*:spec:x  any name\n*  everything\nelcouple_*:arcs  the level shifter\n"
} -result {elc*:spec *:spec:x * elcouple_*:arcs}

test runner-4.9 {rows of the project's own are kept, keys of no configuration are refused} -body {
    refusedKeys [join {
        "# elcouple:spec  a comment"
        "plan:cost:ngspice  not met"
        "tests:kit-1.1  a unit test"
        "other:spec:delay  no such configuration"
        "elcouplearcs  no colon"
        "plans:x  one letter off"
    } \n]\n
} -result {other:spec:delay elcouplearcs plans:x}

test runner-4.10 {a left-out row of a name that is no configuration is refused} -body {
    refusedKeys "nokit:liberty:tt_025C_1v80/present  no such configuration\nelcouple_lowlv:liberty:tt_025C_1v80_lowlv_1v20/present  left out\n"
} -result {nokit:liberty:tt_025C_1v80/present}

test runner-4.11 {a refusal names the line and the row} -body {
    ::testrunner::pending_refusals [pendingFile "# header\n\nelcouple:spec   not met\n"] $runnerConfigs
} -match glob -result {{3 {elcouple:spec   not met} {a row of a configuration must be*}}}

test runner-4.12 {overlap gives the same answer in both orders} -body {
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

test runner-4.13 {a missing pending list is an error for the configuration rows too} -body {
    ::testrunner::pending_refusals [file join $runnerScratch absent pending] $runnerConfigs
} -returnCodes error -match glob -result {pending list */absent/pending not found}

test runner-4.14 {no configuration to judge against is an error} -body {
    ::testrunner::pending_refusals [pendingFile "plan:x  fine\n"] {}
} -returnCodes error -result {no sign-off configuration to judge */pending against} -match glob

test runner-4.15 {the configurations are the names of the toml files} -body {
    set folder [file join $runnerScratch configs]
    file delete -force $folder
    writeText [file join $folder elcouple_lowlv.toml] ""
    writeText [file join $folder elcouple.toml] ""
    writeText [file join $folder pending] ""
    ::testrunner::configurations $folder
} -result {elcouple elcouple_lowlv}

test runner-4.16 {a folder without a configuration is an error} -body {
    set folder [file join $runnerScratch noconfigs]
    file delete -force $folder
    writeText [file join $folder pending] ""
    ::testrunner::configurations $folder
} -returnCodes error -match glob -result {no sign-off configuration (*.toml) in */noconfigs}

# Verdicts of the signoff runs

puts "runner: signoff verdicts"

proc verdictOf {text {config elcouple}} {
    set log [writeText [file join $::runnerScratch logs signoff-$config.log] $text]
    return [::testrunner::signoff_verdict $log $config]
}

test runner-6.1 {the verdict is read from the last line} -body {
    list [verdictOf "PASS  spec  3 of 3 items passed\nSIGNOFF PASS elcouple: 1 passed\n"] \
        [verdictOf "SIGNOFF OPEN elcouple_lowlv (not signed off): 0 passed; open: liberty\n\n" elcouple_lowlv] \
        [verdictOf "SIGNOFF PASS elcouple: 1 passed\nSIGNOFF FAIL elcouple (not signed off): 0 passed; failed: spec"] \
        [verdictOf "SIGNOFF PARTIAL elcouple (not signed off): 1 passed; not run: arcs\n"] \
        [verdictOf "SIGNOFF ERROR: signoff/elcouple.toml: unknown key\n"]
} -result {PASS OPEN FAIL PARTIAL ERROR}

test runner-6.2 {a missing log is an error} -body {
    ::testrunner::signoff_verdict [file join $runnerScratch absent signoff-elcouple.log] elcouple
} -returnCodes error -match glob -result {signoff log */absent/signoff-elcouple.log not found}

test runner-6.3 {an empty log is an error} -body {
    verdictOf "\n\n"
} -returnCodes error -match glob -result {signoff log */signoff-elcouple.log is empty}

test runner-6.4 {a last line that is no verdict is an error} -body {
    verdictOf "SIGNOFF PASS elcouple: 1 passed\nTraceback (most recent call last):\n"
} -returnCodes error -match glob -result {the last line of */signoff-elcouple.log is not a signoff verdict: "Traceback (most recent call last):"}

test runner-6.5 {a garbled verdict word is an error} -body {
    verdictOf "SIGNOFF PASSED elcouple: 1 passed\n"
} -returnCodes error -match glob -result {*is not a signoff verdict: "SIGNOFF PASSED elcouple: 1 passed"}

test runner-6.6 {a verdict of the other configuration is an error in both orders} -body {
    set first [catch {verdictOf "SIGNOFF PASS elcouple_lowlv: 1 passed\n" elcouple} one]
    set second [catch {verdictOf "SIGNOFF OPEN elcouple (not signed off): 1 passed\n" elcouple_lowlv} two]
    list $first $second [string match {*gives no verdict of elcouple:*} $one] \
        [string match {*gives no verdict of elcouple_lowlv:*} $two]
} -result {1 1 1 1}

test runner-6.7 {a verdict that names no configuration is an error} -body {
    verdictOf "SIGNOFF PASS\n"
} -returnCodes error -match glob -result {*gives no verdict of elcouple: "SIGNOFF PASS"}

# Build a small signoff folder with its pending list and logs
proc signoffTree {pending logs} {
    set root [file join $::runnerScratch signoff_tree]
    file delete -force $root
    foreach config $::runnerConfigs {
        writeText [file join $root signoff $config.toml] ""
    }
    if {$pending ne ""} {
        writeText [file join $root signoff pending] $pending
    }
    foreach {config line} $logs {
        writeText [file join $root build signoff-$config.log] "checks\n$line\n"
    }
    return $root
}

proc signoffProblems {pending logs} {
    set root [signoffTree $pending $logs]
    return [::testrunner::signoff_problems $root [file join $root build]]
}

test runner-6.8 {PASS and OPEN on rows that may stand pass CI} -body {
    signoffProblems "plan:x  not built yet\nelcouple_lowlv:liberty:tt_025C_1v80_lowlv_1v20/present  left out\n" {
        elcouple {SIGNOFF PASS elcouple: 1 passed}
        elcouple_lowlv {SIGNOFF OPEN elcouple_lowlv (not signed off): 1 passed; open: liberty}
    }
} -result {}

test runner-6.9 {OPEN with a refused row fails CI} -body {
    signoffProblems "elcouple:spec:drivers_quiet_points  not met\n" {
        elcouple {SIGNOFF OPEN elcouple (not signed off): 0 passed; open: spec}
        elcouple_lowlv {SIGNOFF PASS elcouple_lowlv: 1 passed}
    }
} -match glob -result {{*pending:1: row "elcouple:spec:drivers_quiet_points  not met" cannot stand: *}}

test runner-6.10 {FAIL, PARTIAL and a missing log each fail CI} -body {
    set first [signoffProblems "plan:x  fine\n" {
        elcouple {SIGNOFF FAIL elcouple (not signed off): 0 passed; failed: spec}
        elcouple_lowlv {SIGNOFF PARTIAL elcouple_lowlv (not signed off): 1 passed; not run: arcs}
    }]
    set second [signoffProblems "plan:x  fine\n" {elcouple {SIGNOFF PASS elcouple: 1 passed}}]
    list [lrange $first 0 1] [string match {signoff log */signoff-elcouple_lowlv.log not found} [lindex $second 0]] \
        [llength $second]
} -result {{{signoff run of elcouple ended with SIGNOFF FAIL} {signoff run of elcouple_lowlv ended with SIGNOFF PARTIAL}} 1 1}

test runner-6.11 {a missing pending list fails CI} -body {
    signoffProblems "" {
        elcouple {SIGNOFF PASS elcouple: 1 passed}
        elcouple_lowlv {SIGNOFF PASS elcouple_lowlv: 1 passed}
    }
} -match glob -result {{pending list */pending not found}}

test runner-6.12 {a project without configurations fails CI} -body {
    set root [file join $runnerScratch bare_tree]
    file delete -force $root
    writeText [file join $root signoff pending] "plan:x  fine\n"
    ::testrunner::signoff_problems $root [file join $root build]
} -match glob -result {{no sign-off configuration (*.toml) in */bare_tree/signoff}}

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

# CI runs

puts "runner: CI runs against stand-in make check"

# Run a copy of .ci/run whose make check leaves the given signoff logs
#
# logs holds config and last-line pairs, and the stand-in make exits with status.
proc ciRun {pending logs {status 0}} {
    set root [file join $::runnerScratch ci_tree]
    file delete -force $root
    file mkdir [file join $root .ci] [file join $root tests]
    file copy [file join [file dirname $::runnerHere] .ci run] [file join $root .ci run]
    file copy [file join $::runnerHere runner.tcl] [file join $root tests runner.tcl]
    foreach config $::runnerConfigs {
        writeText [file join $root signoff $config.toml] ""
    }
    writeText [file join $root signoff pending] $pending

    # Stand in for make check
    set lines [list "#!/bin/sh" "mkdir -p build" "echo '1 passed, 0 failed' > build/tests.log"]
    foreach {config line} $logs {
        lappend lines "printf 'checks\\n%s\\n' '$line' > build/signoff-$config.log"
    }
    lappend lines "exit $status"
    set bin [file join $root stand-in]
    writeText [file join $bin make] [join $lines \n]\n

    # Report every package as installed, so that the copy never installs one
    writeText [file join $bin dpkg-query] "#!/bin/sh\nprintf 'install ok installed'\n"
    foreach tool {make dpkg-query} {
        file attributes [file join $bin $tool] -permissions 0755
    }

    set code 0
    if {[catch {exec env PATH=$bin:$::env(PATH) [file join $root .ci run] 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set last [lindex [split [string trim $output] \n] end]
    return [list $code $last $output]
}

set ciPass {
    elcouple {SIGNOFF PASS elcouple: 1 passed}
    elcouple_lowlv {SIGNOFF PASS elcouple_lowlv: 1 passed}
}

test runner-7.1 {CI passes on PASS and on OPEN with a left-out corner} -body {
    lrange [ciRun "plan:x  not built yet\nelcouple_lowlv:liberty:tt_025C_1v80_lowlv_1v20/present  the corner is left out\n" {
        elcouple {SIGNOFF PASS elcouple: 1 passed}
        elcouple_lowlv {SIGNOFF OPEN elcouple_lowlv (not signed off): 1 passed; open: liberty}
    }] 0 1
} -result {0 {2 passed, 0 failed}}

test runner-7.2 {CI fails on OPEN under a row of a whole check} -body {
    lassign [ciRun "elcouple:spec  not met\n" {
        elcouple {SIGNOFF OPEN elcouple (not signed off): 0 passed; open: spec}
        elcouple_lowlv {SIGNOFF PASS elcouple_lowlv: 1 passed}
    }] code last output
    list $code $last [regexp {ci: .*row "elcouple:spec  not met" cannot stand} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-7.3 {CI fails on a refused row even when both runs pass} -body {
    lrange [ciRun "*:spec:drivers_newton  not met\n" $ciPass] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-7.4 {CI fails when a configuration's log is missing} -body {
    lassign [ciRun "plan:x  fine\n" {elcouple {SIGNOFF PASS elcouple: 1 passed}}] code last output
    list $code $last [regexp {ci: signoff log build/signoff-elcouple_lowlv.log not found} $output]
} -result {1 {1 passed, 1 failed} 1}

test runner-7.5 {CI fails when a log ends with no verdict} -body {
    lrange [ciRun "plan:x  fine\n" {
        elcouple {SIGNOFF PASS elcouple: 1 passed}
        elcouple_lowlv {Traceback (most recent call last):}
    }] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-7.6 {CI fails on a failed make check although both logs pass} -body {
    lrange [ciRun "plan:x  fine\n" $ciPass 1] 0 1
} -result {1 {1 passed, 1 failed}}

file delete -force $runnerScratch
cleanupTests
