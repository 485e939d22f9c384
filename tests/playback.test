# Playback tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elcouple

# Make a fresh point: coupled delay in s, written, recorded and plain delays in ps
proc point {key class coupled written {recorded {}} {writtenClass {}} {edge rise} {plain {}}} {
    if {$writtenClass eq {}} {
        set writtenClass $class
    }
    dict create key $key edge $edge class $class written_class $writtenClass coupled $coupled \
        written_ps $written recorded_ps $recorded plain_ps $plain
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
        [near [dict get $verdict worst several] -5.0 1e-6] [dict get $verdict counts]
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

test playback-1.12 {the worst quiet error keeps its sign and is picked in both orders} -body {
    # 205 ps is +2.5% and 188 ps is -6% of 200 ps
    set small [point a quiet 200e-12 205]
    set large [point b quiet 200e-12 188]
    list [near [dict get [::elcouple::playback::judge [list $small $large]] worst quiet] -6.0 1e-9] \
        [near [dict get [::elcouple::playback::judge [list $large $small]] worst quiet] -6.0 1e-9]
} -result {1 1}

test playback-1.13 {the worst error of an ungated class is picked in both orders} -body {
    # 230 ps is +15% and 176 ps is -12% of 200 ps
    set quiet [point q quiet 200e-12 201]
    set first [point a nonzero_start 200e-12 {} 230]
    set second [point b nonzero_start 200e-12 {} 176]
    list [near [dict get [::elcouple::playback::judge [list $quiet $first $second]] worst nonzero_start] 15.0 1e-6] \
        [near [dict get [::elcouple::playback::judge [list $quiet $second $first]] worst nonzero_start] 15.0 1e-6]
} -result {1 1}

test playback-1.14 {each edge reports its quiet share and worst error, in both orders} -body {
    # Rise: +1% and -4%; fall: +3% with one nonzero start, so a half share
    set points [list [point a quiet 200e-12 202 {} {} rise] [point b quiet 200e-12 192 {} {} rise] \
        [point c quiet 100e-12 103 {} {} fall] [point d nonzero_start 100e-12 {} 90 {} fall]]
    set forward [dict get [::elcouple::playback::judge $points] edges]
    set backward [dict get [::elcouple::playback::judge [lreverse $points]] edges]
    list [dict get $forward rise points] [dict get $forward rise quiet] \
        [near [dict get $forward rise worst] -4.0] [near [dict get $backward rise worst] -4.0] \
        [dict get $forward fall points] [dict get $forward fall quiet] [near [dict get $forward fall worst] 3.0]
} -result {2 2 1 1 2 1 1}

test playback-1.15 {an edge with points but none quiet fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 201 {} {} rise] \
        [point b nonzero_start 200e-12 {} 201 {} fall]]
} -returnCodes error -match glob -result {*no fall validation point is quiet-start*}

test playback-1.16 {the plain worst error of the quiet class is picked in both orders} -body {
    # Plain delays 214 ps (+7%) and 180 ps (-10%) of 200 ps
    set first [point a quiet 200e-12 201 {} {} rise 214]
    set second [point b quiet 200e-12 201 {} {} rise 180]
    list [near [dict get [::elcouple::playback::judge [list $first $second]] plain_worst] -10.0] \
        [near [dict get [::elcouple::playback::judge [list $second $first]] plain_worst] -10.0]
} -result {1 1}

test playback-1.17 {an unknown edge fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 201 {} {} sideways]]
} -returnCodes error -match glob -result {*unknown edge 'sideways'}

test playback-1.18 {a garbled plain delay fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 201 {} {} rise 2o1]]
} -returnCodes error -match glob -result {*plain delay*not a number}

# Bounds and solvers
puts "playback: solvers"

proc row {multiplier low high agreement {outside 0}} {
    dict create edge rise set validation point 0 outside $outside one_minus_beta $multiplier \
        one_minus_beta_lo $low one_minus_beta_hi $high agreement_pct $agreement
}

test playback-2.1 {1 - beta at its bounds is inside, just past them outside} -body {
    dict get [::elcouple::playback::solvers [list [row -1 -1 3 {}] [row 3 -1 3 {}] \
        [row -1.0001 -1 3 {}] [row 3.0001 -1 3 {}]]] beyond
} -result 2

test playback-2.2 {the largest disagreement is picked in both orders} -body {
    list [dict get [::elcouple::playback::solvers [list [row 1 -1 3 0.002] [row 1 -1 3 0.09]]] disagreement] \
        [dict get [::elcouple::playback::solvers [list [row 1 -1 3 0.09] [row 1 -1 3 0.002]]] disagreement]
} -result {0.09 0.09}

test playback-2.3 {a garbled bound fails} -body {
    ::elcouple::playback::solvers [list [row 1 -1 three {}]]
} -returnCodes error -match glob -result {*upper bound*not a number}

test playback-2.4 {1 - beta just inside each bound is not counted} -body {
    dict get [::elcouple::playback::solvers [list [row -0.9999 -1 3 {}] [row 2.9999 -1 3 {}]]] beyond
} -result 0

test playback-2.5 {a case with no root in the bracket is counted apart} -body {
    set verdict [::elcouple::playback::solvers [list [row {} {} {} {} 1] [row 1 -1 3 {}]]]
    list [dict get $verdict outside] [dict get $verdict beyond]
} -result {1 0}

test playback-2.6 {a root without 1 - beta fails} -body {
    ::elcouple::playback::solvers [list [row {} -1 3 {}]]
} -returnCodes error -match glob -result {*has a root but no 1 - beta}

test playback-2.7 {a garbled outside flag fails} -body {
    ::elcouple::playback::solvers [list [row 1 -1 3 {} yes]]
} -returnCodes error -match glob -result {*outside flag*not 0 or 1}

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
