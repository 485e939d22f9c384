# Playback tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elcouple

# Make a fresh point: coupled delay in s, written and recorded in ps
proc point {key class coupled written {recorded {}} {writtenClass {}}} {
    if {$writtenClass eq {}} {
        set writtenClass $class
    }
    dict create key $key class $class written_class $writtenClass coupled $coupled \
        written_ps $written recorded_ps $recorded
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# Worst error over the bound
puts "playback: judge"

test playback-1.1 {a quiet error just inside its 5% bound stays below 1} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 209.98]]]
    expr {[dict get $verdict over_bound] < 1}
} -result 1

test playback-1.2 {a quiet error just past its 5% bound is above 1} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 210.02]]]
    expr {[dict get $verdict over_bound] > 1}
} -result 1

test playback-1.3 {below 40 ps the bound is 2 ps} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 30e-12 32.1]]]
    near [dict get $verdict over_bound] 1.05 1e-6
} -result 1

test playback-1.4 {the worst point is picked in both orders, a negative error included} -body {
    set small [point a quiet 200e-12 205]
    set large [point b quiet 200e-12 188]
    list [near [dict get [::elcouple::playback::judge [list $small $large]] over_bound] 1.2 1e-6] \
        [near [dict get [::elcouple::playback::judge [list $large $small]] over_bound] 1.2 1e-6]
} -result {1 1}

test playback-1.5 {the other classes report the recorded error and gate nothing} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 201] \
        [point b nonzero_start 200e-12 {} 230] [point c several 200e-12 {} 190]]]
    list [near [dict get $verdict over_bound] 0.1 1e-6] [near [dict get $verdict worst nonzero_start] 15.0 1e-6] \
        [near [dict get $verdict worst several] 5.0 1e-6] [dict get $verdict counts]
} -result {1 1 1 {quiet 1 nonzero_start 1 several 1}}

test playback-1.6 {a class that differs from the CSV is counted} -body {
    dict get [::elcouple::playback::judge [list [point a quiet 200e-12 201] \
        [point b several 200e-12 {} 201 quiet]]] mismatches
} -result 1

test playback-1.7 {a quiet point without a written delay fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 {}]]
} -returnCodes error -match glob -result {*quiet-start but the CSV writes no decoupled delay*}

test playback-1.8 {a garbled written delay fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 2x1]]
} -returnCodes error -match glob -result {*not a number}

test playback-1.9 {no quiet point fails} -body {
    ::elcouple::playback::judge [list [point a nonzero_start 200e-12 {} 201]]
} -returnCodes error -match glob -result {*nothing to judge}

test playback-1.10 {no point at all fails} -body {
    ::elcouple::playback::judge {}
} -returnCodes error -match glob -result {playback: no validation point*}

test playback-1.11 {a coupled delay that is not positive fails} -body {
    ::elcouple::playback::judge [list [point a quiet -1e-12 201]]
} -returnCodes error -match glob -result {*coupled delay of*}

# Bounds and solvers
puts "playback: solvers"

proc row {factor low high agreement} {
    dict create edge rise set validation point 0 factor $factor factor_lo $low factor_hi $high \
        agreement_pct $agreement
}

test playback-2.1 {factors at their bounds are inside, just past them outside} -body {
    dict get [::elcouple::playback::solvers [list [row -1 -1 3 {}] [row 3 -1 3 {}] \
        [row -1.0001 -1 3 {}] [row 3.0001 -1 3 {}]]] outside
} -result 2

test playback-2.2 {the largest disagreement is picked in both orders} -body {
    list [dict get [::elcouple::playback::solvers [list [row 1 -1 3 0.002] [row 1 -1 3 0.09]]] disagreement] \
        [dict get [::elcouple::playback::solvers [list [row 1 -1 3 0.09] [row 1 -1 3 0.002]]] disagreement]
} -result {0.09 0.09}

test playback-2.3 {a garbled bound fails} -body {
    ::elcouple::playback::solvers [list [row 1 -1 three {}]]
} -returnCodes error -match glob -result {*upper bound*not a number}

# The bench command itself
puts "playback: bench inputs"

test playback-3.1 {the bench without signoff's environment fails} -body {
    set code [catch {exec env -u SIGNOFF_HEADER tclsh [file join $root signoff coupled_bench.tcl] lpflow_isobufsrc_8 2>@1} message]
    list $code [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

test playback-3.2 {the bench without a cell fails} -body {
    set code [catch {exec tclsh [file join $root signoff coupled_bench.tcl] 2>@1} message]
    list $code [string match "*usage*" $message]
} -result {1 1}

cleanupTests
