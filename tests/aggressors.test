# Several aggressors on one victim

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set cases [file join [file dirname [file normalize [info script]]] cases aggressors]
set header [::elcouple::kit::check sky130A tt_025C_1v80]
set rise [::elcouple::couple::levels $header 1.8 rise]
set fall [::elcouple::couple::levels $header 1.8 fall]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc aggressor {cx ramp} {
    ::elcouple::couple::aggressor $cx $ramp
}

# F table with a start at 100 ps, a 50% crossing at 300 ps and an 80% crossing at 460 ps for every load
proc flat_table {} {
    set grid {1e-15 100e-15 200e-15 300e-15}
    dict create grid $grid tlow {1.4e-10 1.4e-10 1.4e-10 1.4e-10} \
        tmid {3e-10 3e-10 3e-10 3e-10} thigh {4.6e-10 4.6e-10 4.6e-10 4.6e-10} \
        tstart {1e-10 1e-10 1e-10 1e-10} resistance 1000.0 final 1000.0
}

puts "aggressors: factors against hand calculations"

test aggressors-1.1 {g sums one term per aggressor, same and opposite, each against its own bound} -body {
    # Same-direction ramp of 40 fF inside the window (beta 2), opposite ramp of 30 fF half inside (beta -1)
    set list [list [aggressor 40e-15 {start 1.5e-10 end 2.5e-10 from 0 to 1.8}] \
        [aggressor 30e-15 {start 2e-10 end 4e-10 from 1.8 to 0}]]
    set terms [::elcouple::couple::terms [flat_table] $rise 20e-15 $list 50.0 120e-15]
    set value [::elcouple::couple::g [flat_table] $rise 20e-15 $list 50.0 120e-15]
    list [near [lindex [dict get $terms betas] 0] 2.0] [near [lindex [dict get $terms betas] 1] -1.0] \
        [near $value [expr {20e-15 - 40e-15 + 2 * 30e-15}]]
} -result {1 1 1}

test aggressors-1.2 {equal aggressors switching against each other at once cancel to Cv + sum of Cx} -body {
    set list [list [aggressor 40e-15 {start 1.5e-10 end 2.5e-10 from 0 to 1.8}] \
        [aggressor 40e-15 {start 1.5e-10 end 2.5e-10 from 1.8 to 0}]]
    set terms [::elcouple::couple::terms [flat_table] $rise 20e-15 $list 50.0 120e-15]
    list [near [dict get $terms load] 100e-15] [near [dict get $terms offset] 0.0]
} -result {1 1}

test aggressors-1.3 {early charges add with the sign of each aggressor's direction} -body {
    # Each 40 fF ramp before the start moves 0.72 V (1 - exp(-100/tau)) onto the victim, tau = 1k * 100 fF
    set up {start 0 end 1e-10 from 0 to 1.8}
    set down {start 0 end 1e-10 from 1.8 to 0}
    set one [expr {0.72 * (1.0 - exp(-1.0))}]
    set adding [::elcouple::couple::terms [flat_table] $rise 20e-15 [list [aggressor 40e-15 $up] [aggressor 40e-15 $up]] 50.0 120e-15]
    set mixed [::elcouple::couple::terms [flat_table] $rise 20e-15 [list [aggressor 40e-15 $up] [aggressor 40e-15 $down]] 50.0 120e-15]
    list [near [dict get $adding offset] [expr {2 * $one}]] [near [dict get $mixed offset] 0.0 1e-6] \
        [near [dict get $adding start_term] [expr {100e-15 * 2 * $one / 0.9}]]
} -result {1 1 1}

test aggressors-1.4 {a neighbour's glitch that moves it more than its swing keeps its whole factor and gives its move} -body {
    set wave [dict create start 1e-10 end 3e-10 from 1.8 to 0.0 points {1e-10 2.2 3e-10 -0.4}]
    set terms [::elcouple::couple::terms [flat_table] $rise 20e-15 [list [aggressor 40e-15 $wave]] 50.0 120e-15]
    list [near [lindex [dict get $terms betas] 0] [expr {-2.6 / 0.9}]] [near [dict get $terms swing] [expr {2.6 / 1.8}]]
} -result {1 1}

puts "aggressors: classes"

test aggressors-1.5 {a cell without an aggressor study runs no victim and says why} -body {
    set contexts [::elcouple::aggressors::contexts sky130A tt_025C_1v80 {lpflow_inputiso1p_1 lpflow_isobufsrc_8} ci]
    lsort -unique [lmap key [dict keys $contexts] {lindex [split $key ,] 0}]
} -output {elcouple: lpflow_inputiso1p_1 has no aggressor study (no aggressor study is drawn for this cell yet), so no victim with several aggressors is run
} -result lpflow_isobufsrc_8

test aggressors-2.1 {each aggressor's end is placed in the window, and any inside the overlap part names the class} -body {
    set list [list [aggressor 40e-15 {start 0 end 4e-11 from 0 to 1.8}] [aggressor 30e-15 {start 0 end 3e-10 from 0 to 1.8}]]
    set places [::elcouple::couple::place_end [flat_table] $rise $list 50.0 120e-15]
    list [llength $places] [::elcouple::couple::classify 0.0 1 0.5 {2.5 0.5}] \
        [::elcouple::couple::classify 0.0 1 0.5 {0.5 2.5}] [::elcouple::couple::classify 0.0 1 0.5 {2.5 -1.5}]
} -result {2 overlap overlap quiet}

test aggressors-2.2 {an empty or garbled list of places fails} -body {
    list [catch {::elcouple::couple::classify 0.0 1 0.5 {}} empty] $empty \
        [catch {::elcouple::couple::classify 0.0 1 0.5 {2.5 x}} garbled] $garbled
} -result {1 {couple: cannot classify with place ''} 1 {couple: cannot classify with place 'x'}}

test aggressors-2.3 {an aggressor moving with the victim after tth lessens the pull of one moving against it} -body {
    set against [aggressor 30e-15 {start 3.2e-10 end 4e-10 from 1.8 to 0}]
    set with [aggressor 30e-15 {start 3.2e-10 end 4e-10 from 0 to 1.8}]
    set alone [::elcouple::couple::recrossing [flat_table] $rise 20e-15 [list $against [aggressor 30e-15 {start 0 end 1e-11 from 0 to 0.0001}]] 50.0 120e-15]
    set both [::elcouple::couple::recrossing [flat_table] $rise 20e-15 [list $against $with] 50.0 120e-15]
    set only [::elcouple::couple::recrossing [flat_table] $rise 20e-15 [list $with $with] 50.0 120e-15]
    list [expr {$both > $alone}] [near $only 0.5]
} -result {1 1}

puts "aggressors: drawn cases"

test aggressors-3.1 {a drawn case places each ramp in victim transition times and switches it by direction} -body {
    global fall
    set context [dict create levels $fall quiet_delay 300e-12 transition 200e-12 net probe \
        aggressors {left {cx 40e-15} right {cx 30e-15}}]
    set case {left {arrival -0.5 slew 60e-12 direction same} right {arrival 1.0 slew 120e-12 direction opposite}}
    set ramps [::elcouple::aggressors::ramps $context $case]
    set left [dict get $ramps left]
    set right [dict get $ramps right]
    list [near [dict get $left start] 150e-12] [near [dict get $left end] 250e-12] [dict get $left from] [dict get $left to] \
        [near [dict get $right arrival] 500e-12] [dict get $right from] [dict get $right to]
} -result {1 1 1.8 0 1 0 1.8}

test aggressors-3.2 {a case without one of the victim's aggressors fails} -body {
    set context [dict create levels $rise quiet_delay 300e-12 transition 200e-12 net probe \
        aggressors {left {cx 40e-15} right {cx 30e-15}}]
    ::elcouple::aggressors::ramps $context {left {arrival 0 slew 60e-12 direction same}}
} -returnCodes error -result {aggressors: a case of probe has no aggressor right}

puts "aggressors: reference deck against a hand-written testbench"

proc hand_deck {file} {
    global cases
    set channel [open [file join $cases $file]]
    set lines [split [read $channel] \n]
    close $channel
    set inserted [list [::elcouple::couple::prelude sky130A tt_025C_1v80] \
        ".include \"[::elcouple::kit::netlist sky130A]\""]
    return [join [concat [lrange $lines 0 0] $inserted [lrange $lines 1 end]] \n]
}

test aggressors-4.1 {the product's deck of two aggressors gives the hand testbench's delay} -setup {
    set build [file join [::tcltest::temporaryDirectory] aggressors-deck]
    ::elcouple::run::configure -build $build -jobs 2 -progress none
} -body {
    set context [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_clkbufkapwr_4 \
        [::elcouple::study::of lpflow_clkbufkapwr_4] rise]
    foreach {key value} {rv 300 cv 20e-15 cx 70e-15 rdrive 1000.0 aggressors {left {cx 40e-15} right {cx 30e-15}}} {
        dict set context $key $value
    }

    # Ramps relative to the input's 50% crossing at 183.333 ps, as in the testbench
    set case [dict create \
        left [dict create start 200e-12 end 366.667e-12 from 0 to 1.8 slew 100e-12] \
        right [dict create start 250e-12 end 333.333e-12 from 1.8 to 0 slew 50e-12]]
    set deck [::elcouple::aggressors::deck $context product [list $case]]
    set results [::elcouple::run::sessions [list $deck [dict create name hand text [hand_deck two.sp] expect delay]]]
    set product [dict get $results product]
    set delay [expr {[dict get $product lastmid_0] - [dict get $product tin_0]}]
    set hand [dict get $results hand delay]
    puts "aggressors: product deck [format %.2f [expr {$delay * 1e12}]] ps, testbench [format %.2f [expr {$hand * 1e12}]] ps"
    expr {abs($delay - $hand) < 0.5e-12}
} -cleanup {
    file delete -force $build
} -result 1

cleanupTests
