# Coupled-study tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set header [::elcouple::kit::check sky130A tt_025C_1v80]
set rise [::elcouple::couple::levels $header 1.8 rise]
set fall [::elcouple::couple::levels $header 1.8 fall]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# Classification
puts "couple: classify"

test couple-1.1 {a start just inside 5% of VDD is quiet} -body {
    ::elcouple::couple::classify 0.0499 1 1
} -result quiet

test couple-1.2 {a start just outside 5% of VDD is non-zero} -body {
    ::elcouple::couple::classify 0.0501 1 1
} -result nonzero_start

test couple-1.3 {two roots are several} -body {
    ::elcouple::couple::classify 0.01 2 1
} -result several

test couple-1.4 {two crossings are several} -body {
    ::elcouple::couple::classify 0.01 1 2
} -result several

test couple-1.5 {a non-zero start takes precedence over several crossings} -body {
    ::elcouple::couple::classify 0.2 3 2
} -result nonzero_start

test couple-1.6 {a garbled deviation fails} -body {
    ::elcouple::couple::classify nan 1 1
} -returnCodes error -match glob -result {couple: cannot classify*}

test couple-1.7 {a missing crossing count fails} -body {
    ::elcouple::couple::classify 0.01 1 {}
} -returnCodes error -match glob -result {couple: cannot classify*}

# Levels and the extrapolated start
puts "couple: levels"

test couple-2.1 {a rising victim crosses 20% first} -body {
    list [dict get $rise first] [dict get $rise second] [dict get $rise sfirst] [dict get $rise ssecond] [dict get $rise rail]
} -result {20.0 80.0 0.2 0.8 0.0}

test couple-2.2 {a falling victim crosses 80% first, 20% of its swing} -body {
    list [dict get $fall first] [dict get $fall second] [dict get $fall sfirst] [dict get $fall ssecond] [dict get $fall rail]
} -result {80.0 20.0 0.2 0.8 1.8}

test couple-2.3 {the start of a straight ramp is where it leaves the rail} -body {
    # A ramp from 1 ns that takes 1 ns crosses 20% at 1.2 ns and 80% at 1.8 ns
    near [::elcouple::couple::start $rise 1.2e-9 1.8e-9] 1e-9
} -result 1

test couple-2.4 {an unmeasured threshold has no F column} -body {
    ::elcouple::couple::Column $rise 35
} -returnCodes error -match glob -result {couple: no F column*}

# Miller factor and Ceff against hand calculations
puts "couple: factor against hand calculations"

# F table with a start at 100 ps and a 50% crossing at 300 ps for every load
proc flat_table {} {
    set grid {1e-15 100e-15 200e-15 300e-15}
    dict create grid $grid tlow {1.4e-10 1.4e-10 1.4e-10 1.4e-10} \
        tmid {3e-10 3e-10 3e-10 3e-10} thigh {2.6e-10 2.6e-10 2.6e-10 2.6e-10} \
        tstart {1e-10 1e-10 1e-10 1e-10} resistance 1000.0
}

test couple-3.1 {a same-direction ramp inside the window gives a factor of -1} -body {
    set ramp {start 1.5e-10 end 2.5e-10 from 0 to 1.8}
    set value [::elcouple::couple::g [flat_table] $rise 100e-15 40e-15 $ramp 50.0 120e-15]
    near $value [expr {100e-15 - 40e-15}]
} -result 1

test couple-3.2 {an opposite ramp inside the window gives a factor of 3} -body {
    set ramp {start 1.5e-10 end 2.5e-10 from 1.8 to 0}
    set value [::elcouple::couple::g [flat_table] $rise 100e-15 40e-15 $ramp 50.0 120e-15]
    near $value [expr {100e-15 + 3 * 40e-15}]
} -result 1

test couple-3.3 {half a same-direction ramp inside the window gives a factor of 0} -body {
    # Half the swing (0.9 V) falls between 100 ps and 300 ps, and none before the start
    set ramp {start 2e-10 end 4e-10 from 0 to 1.8}
    set value [::elcouple::couple::g [flat_table] $rise 100e-15 40e-15 $ramp 50.0 120e-15]
    near $value 100e-15
} -result 1

test couple-3.4 {a falling victim with a same-direction ramp also gives -1} -body {
    set ramp {start 1.5e-10 end 2.5e-10 from 1.8 to 0}
    set value [::elcouple::couple::g [flat_table] $fall 100e-15 40e-15 $ramp 50.0 120e-15]
    near $value [expr {100e-15 - 40e-15}]
} -result 1

test couple-3.5 {a ramp that ends before the start leaves only its decayed charge} -body {
    # Hand calculation of the glitch: peak Cx dV/dt R = 40f * 1.8/100p * 1k = 0.72 V, tau = 1k * 140f = 140 ps
    set ramp {start 0 end 1e-10 from 0 to 1.8}
    set offset [expr {0.72 * (1 - exp(-100.0 / 140.0)) * exp(0.0)}]
    set value [::elcouple::couple::g [flat_table] $rise 100e-15 40e-15 $ramp 50.0 120e-15]
    near $value [expr {100e-15 + 40e-15 - 140e-15 * $offset / 0.9}]
} -result 1

test couple-3.6 {the glitch decays after the ramp ends} -body {
    set ramp {start 0 end 1e-10 from 0 to 1.8}
    set peak [expr {0.72 * (1 - exp(-100.0 / 140.0))}]
    near [::elcouple::couple::glitch $ramp 1000.0 100e-15 40e-15 2.4e-10] [expr {$peak * exp(-1.0)}]
} -result 1

test couple-3.7 {a falling aggressor pulls the victim below its rail} -body {
    set ramp {start 0 end 1e-10 from 1.8 to 0}
    expr {[::elcouple::couple::glitch $ramp 1000.0 100e-15 40e-15 1e-10] < 0}
} -result 1

test couple-3.8 {no glitch before the aggressor starts} -body {
    ::elcouple::couple::glitch {start 1e-10 end 2e-10 from 0 to 1.8} 1000.0 100e-15 40e-15 5e-11
} -result 0.0

# The glitch model against a second simulation of the same linear circuit
puts "couple: glitch against ngspice"

test couple-4.1 {the glitch model matches ngspice on a held RC victim} -setup {
    set build [file join [::tcltest::temporaryDirectory] couple-glitch]
    file delete -force $build
    ::elcouple::run::configure -build $build -jobs 1
} -body {
    set text [join {
        "* glitch of a resistor-held victim"
        "rhold far 0 1300"
        "cv far 0 150f"
        "cx far agg 40f"
        "vagg agg 0 pwl(0 0 200p 0 450p 1.8)"
        ".control"
        "tran 1p 2n"
        "meas tran during find v(far) at=400p"
        "meas tran after find v(far) at=700p"
        "echo during = \$&during"
        "echo after = \$&after"
        ".endc"
        ".end"
    } \n]
    set values [dict get [::elcouple::run::sessions [list [dict create name glitch text $text expect {during after}]]] glitch]
    set ramp {start 2e-10 end 4.5e-10 from 0 to 1.8}
    list [near [::elcouple::couple::glitch $ramp 1300.0 150e-15 40e-15 4e-10] [dict get $values during] 5e-3] \
        [near [::elcouple::couple::glitch $ramp 1300.0 150e-15 40e-15 7e-10] [dict get $values after] 5e-3]
} -cleanup {
    file delete -force $build
} -result {1 1}

# The coupled deck's start measurement on waveforms near the 5% limit
puts "couple: start deviation on waveforms"

proc start_case {offset} {
    global rise
    set build [file join [::tcltest::temporaryDirectory] couple-start]
    file delete -force $build
    ::elcouple::run::configure -build $build -jobs 1
    set study [::elcouple::study::of lpflow_isobufsrc_8]
    set context [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_isobufsrc_8 $study rise]
    dict set context rdrive 1000.0

    # Drive the output with a ramp that sits at the offset before it rises
    set level [expr {1.8 * $offset}]
    set deck [::elcouple::couple::coupled $context probe 100e-12 same {2e-9}]
    set tin [dict get $deck tin]
    set begin [expr {$tin + 200e-12}]
    dict set context driver "vdrive x 0 pwl(0 0 [expr {$tin - 100e-12}] $level $begin $level [expr {$begin + 1e-9}] 1.8)"
    set deck [::elcouple::couple::coupled $context probe 100e-12 same {2e-9}]
    set results [dict get [::elcouple::run::sessions [list $deck]] probe]
    file delete -force $build
    return [::elcouple::couple::point $results 0 $rise]
}

test couple-5.1 {a victim 4.9% off its rail at the start is measured inside the limit} -body {
    set measured [start_case 0.049]
    list [near [dict get $measured deviation] 0.049 1e-2] \
        [::elcouple::couple::classify [dict get $measured deviation] 1 [dict get $measured crossings]]
} -result {1 quiet}

test couple-5.2 {a victim 5.1% off its rail at the start is measured outside the limit} -body {
    set measured [start_case 0.051]
    list [near [dict get $measured deviation] 0.051 1e-2] \
        [::elcouple::couple::classify [dict get $measured deviation] 1 [dict get $measured crossings]]
} -result {1 nonzero_start}

# Study files
puts "couple: studies"

test couple-6.1 {both studies load and keep their point sets disjoint} -body {
    set counts {}
    foreach cell {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} {
        set study [::elcouple::study::of $cell]
        lappend counts [llength [dict get $study arrivals development]] [llength [dict get $study arrivals validation]]
    }
    set counts
} -result {17 12 17 12}

test couple-6.2 {a validation arrival on the development grid fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] overlap.points.csv]
    set channel [open $path w]
    puts $channel "set,point,arrival\ndevelopment,0,0.1875\nvalidation,0,0.1875"
    close $channel
} -body {
    ::elcouple::study::points $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*on the development grid}

test couple-6.3 {a garbled points line fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] garbled.points.csv]
    set channel [open $path w]
    puts $channel "set,point,arrival\ndevelopment,0,abc"
    close $channel
} -body {
    ::elcouple::study::points $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2 is garbled*}

test couple-6.4 {an arrival just past 1.5 transition times fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] far.points.csv]
    set channel [open $path w]
    puts $channel "set,point,arrival\ndevelopment,0,0.0\nvalidation,0,1.5001"
    close $channel
} -body {
    ::elcouple::study::points $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*outside*}

test couple-6.5 {a missing study file fails} -body {
    ::elcouple::study::load /nonexistent/cell.study
} -returnCodes error -match glob -result {study: no study file*}

# Cross-checks of two simulations and of the holding resistance
puts "couple: cross-checks"

test couple-8.1 {two delays 0.19% apart above 100 ps agree} -body {
    ::elcouple::couple::agree probe 300.57e-12 300e-12
} -result {}

test couple-8.2 {two delays 0.21% apart above 100 ps do not} -body {
    ::elcouple::couple::agree probe 300.63e-12 300e-12
} -returnCodes error -match glob -result {couple: probe is *}

test couple-8.3 {below 100 ps the limit is 0.2 ps, in both orders} -body {
    list [catch {::elcouple::couple::agree probe 50.25e-12 50e-12}] \
        [catch {::elcouple::couple::agree probe 50e-12 50.25e-12}] \
        [catch {::elcouple::couple::agree probe 50.15e-12 50e-12}]
} -result {1 1 0}

test couple-8.4 {holding resistance against a hand calculation: 58 mV over 100 uA is 580 ohm} -body {
    near [::elcouple::couple::holding {vlow -0.029 vhigh 0.029}] 580.0
} -result 1

test couple-8.5 {an output that does not hold its rail fails} -body {
    ::elcouple::couple::holding {vlow 0.03 vhigh -0.03}
} -returnCodes error -match glob -result {couple: the output does not hold its rail*}

# Sizing limit and bound
puts "couple: sizing and bound"

test couple-7.1 {the bound is 5% of the coupled delay above 40 ps} -body {
    near [::elcouple::couple::bound 100e-12] 5e-12
} -result 1

test couple-7.2 {the bound is 2 ps below 40 ps} -body {
    near [::elcouple::couple::bound 30e-12] 2e-12
} -result 1

test couple-7.3 {the grid reaches the 20% bound and holds the fixed-factor loads} -body {
    set points [::elcouple::couple::grid 150e-15 40e-15 $rise]
    list [near [lindex $points end] 390e-15 1e-6] [expr {[lsearch -real $points 1.5e-13] >= 0}] \
        [expr {[lsearch -real $points 1.9e-13] >= 0}] [expr {[lsearch -real $points 2.3e-13] >= 0}] \
        [near [lindex $points 0] 1e-15 1e-6]
} -result {1 1 1 1 1}

cleanupTests
