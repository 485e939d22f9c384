# Makefile tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-make-[pid]]

proc makeWrite {path text {mode 0644}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    file attributes $path -permissions $mode
    return $path
}

proc makeRead {path} {
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a stand-in signoff that logs each configuration it is given and fails on the named ones
proc stubSignoff {folder failing} {
    set log [file join $folder runs.log]
    set lines [list "#!/bin/sh" "echo \"\$2\" >> $log" "name=\$(basename \"\$2\" .toml)"]
    foreach config $failing {
        lappend lines "if \[ \"\$2\" = \"$config\" \]; then echo \"SIGNOFF FAIL \$name (not signed off): 0 passed; failed: spec\"; exit 1; fi"
    }
    lappend lines "echo \"checks of \$name\"" "echo \"SIGNOFF PASS \$name: 1 passed\""
    makeWrite [file join $folder bin signoff] [join $lines \n]\n 0755
    return $log
}

proc makeLines {path} {
    return [split [string trim [makeRead $path]] \n]
}

# Run make signoff with a stand-in signoff that fails on the named configurations
#
# The stand-in logs each configuration it is given, so the test sees every run.
proc signoffRun {name failing} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    set log [stubSignoff $folder $failing]

    set path "[file join $folder bin]:$::env(PATH)"
    set build [file join $folder build]
    set code [catch {exec env PATH=$path make -s -C $root signoff BUILD=$build 2>@1} output]
    return [list $code [makeLines $log]]
}

puts "make: both signoff configurations"

test make-1.1 {make signoff runs both configurations and passes when both pass} -body {
    signoffRun pass {}
} -result {0 {signoff/elcouple.toml signoff/elcouple_lowlv.toml}}

test make-1.2 {a failing first configuration still runs the second and fails make} -body {
    signoffRun first signoff/elcouple.toml
} -result {1 {signoff/elcouple.toml signoff/elcouple_lowlv.toml}}

test make-1.3 {a failing second configuration fails make} -body {
    signoffRun second signoff/elcouple_lowlv.toml
} -result {1 {signoff/elcouple.toml signoff/elcouple_lowlv.toml}}

test make-1.4 {each configuration's whole output is kept in its own log, failed runs too} -body {
    signoffRun logs signoff/elcouple.toml
    set build [file join $scratch logs build]
    list [makeLines [file join $build signoff-elcouple.log]] \
        [makeLines [file join $build signoff-elcouple_lowlv.log]]
} -result {{{SIGNOFF FAIL elcouple (not signed off): 0 passed; failed: spec}} {{checks of elcouple_lowlv} {SIGNOFF PASS elcouple_lowlv: 1 passed}}}

test make-1.5 {a log of an earlier run is removed before signoff runs again} -body {
    set build [file join $scratch stale build]
    makeWrite [file join $build signoff-elcouple.log] "SIGNOFF PASS elcouple: stale\n"
    set folder [file join $scratch stale]
    stubSignoff $folder {}

    # Let signoff die before it prints anything
    makeWrite [file join $folder bin signoff] "#!/bin/sh\nexit 3\n" 0755
    set path "[file join $folder bin]:$::env(PATH)"
    set code [catch {exec env PATH=$path make -s -C $root signoff BUILD=$build 2>@1} output]
    list $code [makeRead [file join $build signoff-elcouple.log]]
} -result {1 {}}

# Build a copy of the project's make setup with stand-ins for every tool a stage calls
#
# The stand-in tests print totals, bin/elcouple fails on the calls listed in
# failCalls (counted from 1), and edits are {old new} pairs applied to the
# Makefile's text, each of which must match exactly once.
proc checkTree {name args} {
    global root scratch
    set options [dict merge {edits {} failCalls {} testsStatus 0} $args]
    set tree [file join $scratch $name]
    file delete -force $tree

    # Copy the Makefile with its edits
    set text [makeRead [file join $root Makefile]]
    foreach {old new} [dict get $options edits] {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
            error "the Makefile does not hold exactly one \"$old\""
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    makeWrite [file join $tree Makefile] $text

    # Stand in for the tests, the datasheet and signoff
    makeWrite [file join $tree tests all.tcl] [join [list \
        "puts {stub tests}" \
        "puts {1 passed, 0 failed}" \
        "exit [dict get $options testsStatus]"] \n]\n
    set calls [file join $tree elcouple.calls]
    set lines [list "#!/bin/sh" "echo \"\$*\" >> $calls" "call=\$(wc -l < $calls)"]
    foreach call [dict get $options failCalls] {
        lappend lines "if \[ \$call -eq $call \]; then echo \"elcouple stub: call $call fails\"; exit 1; fi"
    }
    lappend lines "echo \"elcouple stub: call \$call\""
    makeWrite [file join $tree bin elcouple] [join $lines \n]\n 0755
    foreach config {elcouple elcouple_lowlv} {
        makeWrite [file join $tree signoff $config.toml] ""
    }
    makeWrite [file join $tree signoff pending] "plan:stub  pending row of the copy\n"
    stubSignoff $tree {}
    return $tree
}

# Run make check in a tree and return its exit status, the stages that failed and the output
#
# The deps stage is replaced on the command line, because it would install packages.
proc checkRun {tree {target check}} {
    set path "[file join $tree bin]:$::env(PATH)"
    set code [catch {exec env PATH=$path make -s -C $tree $target {DEPS_SCRIPT=echo "deps: stand-in"} 2>@1} output]
    set failed ""
    regexp -line {^check: failed stages:(.*)$} $output -> failed
    return [list $code [string trim $failed] $output]
}

# Tell whether the output shows the signoff runs and the pending list after the other stages
proc checkEnd {tree output} {
    set runs [makeLines [file join $tree runs.log]]
    set order [list [string first "== stage datasheet" $output] [string first "== stage signoff" $output] \
        [string first "== signoff/pending" $output] [string first "plan:stub  pending row of the copy" $output]]
    return [list $runs [expr {[lsort -integer $order] eq $order && [lindex $order 0] >= 0}]]
}

puts "make: stages of make check"

test make-2.1 {make check on the copy passes and ends with both signoff runs and the pending list} -body {
    set tree [checkTree clean]
    lassign [checkRun $tree] code failed output
    list $code $failed [regexp {check: every stage passed} $output] {*}[checkEnd $tree $output]
} -result {0 {} 1 {signoff/elcouple.toml signoff/elcouple_lowlv.toml} 1}

test make-2.2 {a false first command of the datasheet stage fails make check, which still runs signoff} -body {
    set tree [checkTree first_false edits [list "DATASHEET_SCRIPT = \\\n\tstatus=0;" \
        "DATASHEET_SCRIPT = \\\n\tfalse; \\\n\tstatus=0;"]]
    lassign [checkRun $tree] code failed output
    list $code $failed [makeLines [file join $tree elcouple.calls]] {*}[checkEnd $tree $output]
} -result {1 datasheet {} {signoff/elcouple.toml signoff/elcouple_lowlv.toml} 1}

test make-2.3 {a failed first datasheet run fails make check when the second passes} -body {
    set tree [checkTree first_run failCalls 1]
    lassign [checkRun $tree] code failed output
    list $code $failed [llength [makeLines [file join $tree elcouple.calls]]] {*}[checkEnd $tree $output]
} -result {1 datasheet 2 {signoff/elcouple.toml signoff/elcouple_lowlv.toml} 1}

test make-2.4 {a failed second datasheet run fails make check} -body {
    set tree [checkTree second_run failCalls 2]
    lrange [checkRun $tree] 0 1
} -result {1 datasheet}

test make-2.5 {failing tests fail make check although tee passes} -body {
    set tree [checkTree tests_fail testsStatus 1]
    lassign [checkRun $tree] code failed output
    list $code $failed [makeRead [file join $tree build tests.log]]
} -result {1 test {stub tests
1 passed, 0 failed
}}

test make-2.6 {a failing signoff configuration fails make check} -body {
    set tree [checkTree signoff_fail]
    stubSignoff $tree signoff/elcouple_lowlv.toml
    lassign [checkRun $tree] code failed output
    list $code $failed [lindex [makeLines [file join $tree build signoff-elcouple_lowlv.log]] end]
} -result {1 signoff {SIGNOFF FAIL elcouple_lowlv (not signed off): 0 passed; failed: spec}}

test make-2.7 {a failed deps stage stops make check before any other stage} -body {
    set tree [checkTree deps_fail]
    set path "[file join $tree bin]:$::env(PATH)"
    set code [catch {exec env PATH=$path make -s -C $tree check {DEPS_SCRIPT=echo "deps: stand-in"; false; echo "deps: ready"} 2>@1} output]
    list $code [regexp {check: failed at deps} $output] [regexp {deps: ready} $output] [file exists [file join $tree runs.log]]
} -result {1 1 0 0}

test make-2.8 {make check runs no benchmark} -body {
    set tree [checkTree no_bench]
    lassign [checkRun $tree] code failed output
    list $code [regexp {bench} $output]
} -result {0 0}

test make-2.9 {check-stage refuses a name that is no stage script} -body {
    set tree [checkTree stage_name]
    set code [catch {exec make -s -C $tree check-stage STAGE_SCRIPT=BUILD 2>@1} output]
    list $code [regexp {STAGE_SCRIPT must name a stage script} $output]
} -result {1 1}

# Build a copy with stand-in benchmarks that log their arguments and fail where told
proc benchTree {name failing} {
    set tree [checkTree $name]
    set log [file join $tree bench.calls]
    foreach bench {model_load ngspice_cost} {
        set body "set channel \[open $log a\]\nputs \$channel \"$bench \$argv\"\nclose \$channel\n"
        if {$bench in $failing} {
            append body "exit 1\n"
        }
        makeWrite [file join $tree benchmarks $bench.tcl] $body
    }
    return $tree
}

puts "make: benchmarks"

test make-3.1 {make bench runs both benchmarks and writes their reports} -body {
    set tree [benchTree bench_pass {}]
    set code [catch {exec make -s -C $tree bench 2>@1} output]
    list $code [makeLines [file join $tree bench.calls]]
} -result {0 {{model_load --report benchmarks/model_load.txt} {ngspice_cost --report benchmarks/ngspice_cost.txt}}}

test make-3.2 {a failed model-load benchmark fails make bench} -body {
    set tree [benchTree bench_fail model_load]
    set code [catch {exec make -s -C $tree bench 2>@1} output]
    list $code [makeLines [file join $tree bench.calls]]
} -result {1 {{model_load --report benchmarks/model_load.txt}}}

file delete -force $scratch
cleanupTests
