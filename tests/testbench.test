# Hand-written coupled testbench

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set testbench [file join [file dirname [file normalize [info script]]] cases coupled lpflow_clkbufkapwr_4.sp]
set header [::elcouple::kit::check sky130A tt_025C_1v80]
set rise [::elcouple::couple::levels $header 1.8 rise]

# Aggressor arrival of the hand deck, after the input's 50% crossing
set arrival 625e-12
set tolerance 0.5e-12
set cases {rs {rise same} ro {rise opposite} fs {fall same} fo {fall opposite}}

# Compare two delays at the tolerance
proc compare {first second} {
    global tolerance
    if {abs($first - $second) <= $tolerance} {
        return agree
    }
    return differ
}

proc ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

# Read the hand deck and place the models after its title line
proc hand_deck {} {
    global testbench
    set channel [open $testbench]
    set lines [split [read $channel] \n]
    close $channel
    set inserted [list [::elcouple::couple::prelude sky130A tt_025C_1v80] \
        ".include \"[::elcouple::kit::netlist sky130A]\""]
    return [join [concat [lrange $lines 0 0] $inserted [lrange $lines 1 end]] \n]
}

# Product context of the hand deck's net
proc net_context {edge} {
    set study [::elcouple::study::of lpflow_clkbufkapwr_4]
    set context [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_clkbufkapwr_4 $study $edge]
    dict set context rv 700
    dict set context cv 110e-15
    dict set context cx 90e-15

    # The drive only sizes the simulation window
    dict set context rdrive 1000.0
    return $context
}

# Run the hand deck and the product decks once, keeping the delays of each case
proc simulate {} {
    global simulated cases arrival
    if {[info exists simulated]} {
        return $simulated
    }
    set expect {}
    foreach case [dict keys $cases] {
        lappend expect tin_$case first_$case last_$case first_delay_$case delay_$case
    }
    set decks [list [dict create name hand text [hand_deck] expect $expect]]
    foreach {case what} $cases {
        lassign $what edge direction
        lappend decks [::elcouple::couple::coupled [net_context $edge] product.$case 80e-12 \
            $direction [list $arrival]]
    }
    set results [::elcouple::run::sessions $decks]

    # Measure each case on both sides
    set measured {}
    set hand [dict get $results hand]
    foreach {case what} $cases {
        lassign $what edge direction
        set point [::elcouple::couple::point [dict get $results product.$case] 0 \
            [dict get [net_context $edge] levels]]
        dict set measured $case [dict create \
            hand_first [dict get $hand first_delay_$case] hand_last [dict get $hand delay_$case] \
            product_first [dict get $point first_delay] product_last [dict get $point delay] \
            crossings [dict get $point crossings]]
        puts "testbench: $edge $direction hand [ps [dict get $hand first_delay_$case]] / [ps [dict get $hand delay_$case]] ps,\
            product [ps [dict get $point first_delay]] / [ps [dict get $point delay]] ps (first / last crossing)"
    }
    set simulated $measured
    return $simulated
}

proc delay {case side} {
    dict get [simulate] $case $side
}

set build [file join [::tcltest::temporaryDirectory] testbench]
set simulation {
    file delete -force $build
    ::elcouple::run::configure -build $build -jobs 2 -progress none
}

# The hand deck itself
puts "testbench: hand deck"

test testbench-1.1 {the hand deck has a title line and names no template key or machine path} -body {
    set channel [open $testbench]
    set text [read $channel]
    close $channel
    list [regexp {^\* \S} $text] [regexp {@\w+@} $text] [regexp -nocase {\.(include|lib)\M} $text] \
        [regexp {/} $text]
} -result {1 0 0 0}

# Hand deck against the product's coupled deck
puts "testbench: hand deck against couple::coupled and couple::point, aggressor at [ps $arrival] ps"

test testbench-2.1 {rising victim, same-direction aggressor: both crossings agree with the hand deck} -setup \
    $simulation -body {
    list [compare [delay rs hand_last] [delay rs product_last]] [compare [delay rs hand_first] [delay rs product_first]]
} -cleanup {
    file delete -force $build
} -result {agree agree}

test testbench-2.2 {rising victim, opposite aggressor: both crossings agree with the hand deck} -setup \
    $simulation -body {
    list [compare [delay ro hand_last] [delay ro product_last]] [compare [delay ro hand_first] [delay ro product_first]]
} -cleanup {
    file delete -force $build
} -result {agree agree}

test testbench-2.3 {falling victim, same-direction aggressor: both crossings agree with the hand deck} -setup \
    $simulation -body {
    list [compare [delay fs hand_last] [delay fs product_last]] [compare [delay fs hand_first] [delay fs product_first]]
} -cleanup {
    file delete -force $build
} -result {agree agree}

test testbench-2.4 {falling victim, opposite aggressor: both crossings agree with the hand deck} -setup \
    $simulation -body {
    list [compare [delay fo hand_last] [delay fo product_last]] [compare [delay fo hand_first] [delay fo product_first]]
} -cleanup {
    file delete -force $build
} -result {agree agree}

# A swapped aggressor direction would be caught
puts "testbench: swapped direction"

test testbench-3.1 {rising victim: each hand direction differs from the product's other direction} -setup \
    $simulation -body {
    list [compare [delay rs hand_last] [delay ro product_last]] [compare [delay ro hand_last] [delay rs product_last]]
} -cleanup {
    file delete -force $build
} -result {differ differ}

test testbench-3.2 {falling victim: each hand direction differs from the product's other direction} -setup \
    $simulation -body {
    list [compare [delay fs hand_last] [delay fo product_last]] [compare [delay fo hand_last] [delay fs product_last]]
} -cleanup {
    file delete -force $build
} -result {differ differ}

# A delay taken at the first crossing would be caught
puts "testbench: first crossing"

test testbench-4.1 {rising victim, opposite aggressor: the far node recrosses, and only the last crossing agrees} -setup \
    $simulation -body {
    list [expr {[delay ro hand_last] - [delay ro hand_first] > 5e-12}] \
        [compare [delay ro hand_last] [delay ro product_first]] \
        [compare [delay ro hand_last] [delay ro product_last]] [delay ro crossings]
} -cleanup {
    file delete -force $build
} -result {1 differ agree 2}

test testbench-4.2 {falling victim, opposite aggressor: the far node recrosses, and only the last crossing agrees} -setup \
    $simulation -body {
    list [expr {[delay fo hand_last] - [delay fo hand_first] > 5e-12}] \
        [compare [delay fo hand_last] [delay fo product_first]] \
        [compare [delay fo hand_last] [delay fo product_last]] [delay fo crossings]
} -cleanup {
    file delete -force $build
} -result {1 differ agree 2}

# Aggressor levels of the product's deck
puts "testbench: aggressor levels"

# Ramp levels, the vagg start level and the quiet and swept afinal of one deck
proc levels_of {edge direction} {
    global arrival
    set deck [::elcouple::couple::coupled [net_context $edge] levels 80e-12 $direction [list $arrival]]
    set text [dict get $deck text]
    if {![regexp -line {^vagg agg 0 pwl\(0 (\S+) } $text -> start]} {
        error "no vagg line in the $edge $direction deck"
    }
    set finals [regexp -all -inline -line {^\s*alterparam afinal = (\S+)$} $text]
    if {[llength $finals] != 4} {
        error "the $edge $direction deck has [expr {[llength $finals] / 2}] afinal lines, not 2"
    }
    lmap value [list [dict get $deck ramp_from] [dict get $deck ramp_to] $start \
        [lindex $finals 1] [lindex $finals 3]] {
        format %.2f $value
    }
}

test testbench-5.1 {rising victim, same direction: the aggressor rises from 0 to VDD} -body {
    levels_of rise same
} -result {0.00 1.80 0.00 0.00 1.80}

test testbench-5.2 {rising victim, opposite direction: the aggressor falls from VDD to 0} -body {
    levels_of rise opposite
} -result {1.80 0.00 1.80 1.80 0.00}

test testbench-5.3 {falling victim, same direction: the aggressor falls from VDD to 0} -body {
    levels_of fall same
} -result {1.80 0.00 1.80 1.80 0.00}

test testbench-5.4 {falling victim, opposite direction: the aggressor rises from 0 to VDD} -body {
    levels_of fall opposite
} -result {0.00 1.80 0.00 0.00 1.80}

# couple::point on synthetic results
puts "testbench: couple::point on synthetic results"

# One quiet point: input at 100 ps, crossings at 200, 300 and 400 ps
proc synthetic {args} {
    dict merge {quiet_tin 1e-10 quiet_start 1.5e-10 tin_0 1e-10 vstart_0 0.0
        firstlow_0 2e-10 lastlow_0 2e-10 firstmid_0 3e-10 lastmid_0 3e-10
        firsthigh_0 4e-10 lasthigh_0 4e-10} $args
}

proc summary {point} {
    list [ps [dict get $point delay]] [ps [dict get $point first_delay]] [dict get $point crossings]
}

test testbench-6.1 {one crossing of every level gives one crossing} -body {
    summary [::elcouple::couple::point [synthetic] 0 $rise]
} -result {200.000 200.000 1}

test testbench-6.2 {two 50% crossings give the last as the delay and the first as first_delay} -body {
    summary [::elcouple::couple::point [synthetic lastmid_0 6e-10] 0 $rise]
} -result {500.000 200.000 2}

test testbench-6.3 {only the 20% level crossed twice, before 50%, gives two crossings and the delay of the one 50% crossing} -body {
    summary [::elcouple::couple::point [synthetic lastlow_0 2.5e-10] 0 $rise]
} -result {200.000 200.000 2}

test testbench-6.4 {only the 80% level crossed twice gives two crossings and the delay of the one 50% crossing} -body {
    summary [::elcouple::couple::point [synthetic lasthigh_0 7e-10] 0 $rise]
} -result {200.000 200.000 2}

test testbench-6.5 {a result without its last 50% crossing fails} -body {
    ::elcouple::couple::point [dict remove [synthetic] lastmid_0] 0 $rise
} -returnCodes error -match glob -result {couple: the coupled results have no lastmid_0}

test testbench-6.6 {a garbled 50% crossing fails} -body {
    ::elcouple::couple::point [synthetic lastmid_0 abc] 0 $rise
} -returnCodes error -match glob -result {*lastmid_0 'abc' is not a finite number}

test testbench-6.7 {a garbled 20% crossing fails} -body {
    ::elcouple::couple::point [synthetic firstlow_0 abc] 0 $rise
} -returnCodes error -match glob -result {*firstlow_0 'abc' is not a finite number}

# The comparison at the tolerance
puts "testbench: comparison at 0.5 ps"

test testbench-7.1 {delays 0.49 ps apart agree, in both orders} -body {
    list [compare 500e-12 500.49e-12] [compare 500.49e-12 500e-12]
} -result {agree agree}

test testbench-7.2 {delays 0.51 ps apart differ, in both orders} -body {
    list [compare 500e-12 500.51e-12] [compare 500.51e-12 500e-12]
} -result {differ differ}

test testbench-7.3 {a garbled delay fails} -body {
    compare 500e-12 abc
} -returnCodes error -match glob -result {can't use non-numeric string*}

cleanupTests
