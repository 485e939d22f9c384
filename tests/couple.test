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

# One aggressor of a coupling capacitance and a wave
proc one {cx wave} {
    list [::elcouple::couple::aggressor $cx $wave]
}

# Input threshold on the input pin's own swing
puts "couple: levels"

test couple-0.1 {the input threshold is half the input's swing, and the output's levels are shares of VDD} -body {
    set lowlv [::elcouple::couple::levels $header 1.8 rise {0 1.2}]
    list [dict get $lowlv vin] [dict get $lowlv vmid] [dict get $lowlv vlow] [dict get $lowlv vhigh] \
        [dict get $rise vin] [dict get [::elcouple::couple::levels $header 1.8 fall {0.2 1.2}] vin]
} -result {0.6 0.9 0.36 1.44 0.9 0.7}

test couple-0.2 {a cell's context takes the input threshold from the rail of its arc's pin} -body {
    set study {arc A input_slew 100e-12}
    lmap {cell corner} {lpflow_lsbuf_lh_isowell_4 tt_025C_1v80_lowlv_1v20 lpflow_isobufsrckapwr_16 tt_025C_1v80
            lpflow_inputiso1p_1 ss_100C_1v60} {
        set context [::elcouple::couple::context sky130A $corner $cell $study fall {* models} netlist.spice]
        list [dict get $context levels vin] [dict get $context levels vmid]
    }
} -result {{0.6 0.9} {0.9 0.9} {0.8 0.8}}

# Supplies and side pins of each cell's A arc
puts "couple: sources"

test couple-0.3 {each rail has its own named source, and the side pin holds the level that passes A} -body {
    set result {}
    foreach {cell corner} {lpflow_inputiso1p_1 tt_025C_1v80 lpflow_isobufsrckapwr_16 tt_025C_1v80
            lpflow_lsbuf_lh_isowell_4 tt_025C_1v80_lowlv_1v20} {
        set stimulus [::elcouple::couple::sources $cell $corner A rise 1.5e-10 5e-10]
        lappend result $cell [dict get $stimulus supplies] [lrange [dict get $stimulus drive] 1 end] \
            [dict get $stimulus from] [dict get $stimulus to]
    }
    set result
} -result {lpflow_inputiso1p_1 {{vvgnd vgnd 0 0} {vvnb vnb 0 0} {vvpb vpb 0 1.80} {vvpwr vpwr 0 1.80}} {{vsleep sleep 0 0}} 0 1.80 lpflow_isobufsrckapwr_16 {{vkapwr kapwr 0 1.80} {vvgnd vgnd 0 0} {vvnb vnb 0 0} {vvpb vpb 0 1.80} {vvpwr vpwr 0 1.80}} {{vsleep sleep 0 0}} 0 1.80 lpflow_lsbuf_lh_isowell_4 {{vlowlvpwr lowlvpwr 0 1.20} {vvgnd vgnd 0 0} {vvnb vnb 0 0} {vvpb vpb 0 1.80} {vvpwr vpwr 0 1.80}} {} 0 1.20}

test couple-0.4 {the side state of every A arc lets X follow A} -body {
    lmap cell [::elcouple::cells::names] {
        set arc [lsearch -inline -index 1 [dict get [::elcouple::cells::get $cell] arcs] A]
        set side [dict get $arc side]
        list $cell [::elcouple::cells::value $cell [dict merge $side {A 0}]] \
            [::elcouple::cells::value $cell [dict merge $side {A 1}]]
    }
} -result {{lpflow_inputiso1p_1 0 1} {lpflow_isobufsrc_8 0 1} {lpflow_clkbufkapwr_4 0 1} {lpflow_lsbuf_lh_isowell_4 0 1} {lpflow_isobufsrckapwr_16 0 1}}

# Classification from the model
puts "couple: classify"

test couple-1.1 {a model start just inside the 3.5% guard is quiet} -body {
    ::elcouple::couple::classify 0.0349 1 0.5 2.0
} -result quiet

test couple-1.2 {a model start just past the guard is non-zero, with either sign} -body {
    list [::elcouple::couple::classify 0.0351 1 0.5 2.0] [::elcouple::couple::classify -0.0351 1 0.5 2.0]
} -result {nonzero_start nonzero_start}

test couple-1.3 {two roots are several} -body {
    ::elcouple::couple::classify 0.01 2 0.5 2.0
} -result several

test couple-1.4 {a recrossing margin just under the 10% guard is recrossing, just over is quiet} -body {
    list [::elcouple::couple::classify 0.01 1 0.0999 2.0] [::elcouple::couple::classify 0.01 1 0.1001 2.0] \
        [::elcouple::couple::classify 0.01 1 -0.02 2.0]
} -result {recrossing quiet recrossing}

test couple-1.5 {a non-zero start takes precedence over several roots, recrossing and overlap} -body {
    ::elcouple::couple::classify 0.2 3 -0.1 0.5
} -result nonzero_start

test couple-1.6 {a garbled offset, margin or place fails} -body {
    list [catch {::elcouple::couple::classify nan 1 0.5 2.0}] [catch {::elcouple::couple::classify 0.01 1 x 2.0}] \
        [catch {::elcouple::couple::classify 0.01 1 0.5 inf}]
} -result {1 1 1}

test couple-1.7 {a missing or negative root count fails} -body {
    list [catch {::elcouple::couple::classify 0.01 {} 0.5 2.0}] [catch {::elcouple::couple::classify 0.01 -1 0.5 2.0}]
} -result {1 1}

test couple-1.8 {an aggressor ending just inside the overlap window is overlap, at its ends just outside is quiet} -body {
    list [::elcouple::couple::classify 0.01 1 0.5 -1.0] [::elcouple::couple::classify 0.01 1 0.5 -1.0001] \
        [::elcouple::couple::classify 0.01 1 0.5 0.8999] [::elcouple::couple::classify 0.01 1 0.5 0.9]
} -result {overlap quiet overlap quiet}

test couple-1.9 {recrossing takes precedence over overlap, several over recrossing} -body {
    list [::elcouple::couple::classify 0.01 1 0.0 0.5] [::elcouple::couple::classify 0.01 2 0.0 0.5]
} -result {recrossing several}

# Class of the coupled run, recorded beside the model's
puts "couple: measured class"

test couple-1.10 {a measured start just inside and just past 5% of VDD} -body {
    list [::elcouple::couple::measured_class 0.0499 1] [::elcouple::couple::measured_class 0.0501 1]
} -result {quiet nonzero_start}

test couple-1.11 {two crossings are a measured recrossing, and a start past 5% comes first} -body {
    list [::elcouple::couple::measured_class 0.01 2] [::elcouple::couple::measured_class 0.2 2]
} -result {recrossing nonzero_start}

test couple-1.12 {a garbled deviation or crossing count fails} -body {
    list [catch {::elcouple::couple::measured_class nan 1}] [catch {::elcouple::couple::measured_class 0.01 0}] \
        [catch {::elcouple::couple::measured_class 0.01 {}}]
} -result {1 1 1}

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
    set value [::elcouple::couple::g [flat_table] $rise 100e-15 [one 40e-15 $ramp] 50.0 120e-15]
    near $value [expr {100e-15 - 40e-15}]
} -result 1

test couple-3.2 {an opposite ramp inside the window gives a factor of 3} -body {
    set ramp {start 1.5e-10 end 2.5e-10 from 1.8 to 0}
    set value [::elcouple::couple::g [flat_table] $rise 100e-15 [one 40e-15 $ramp] 50.0 120e-15]
    near $value [expr {100e-15 + 3 * 40e-15}]
} -result 1

test couple-3.3 {half a same-direction ramp inside the window gives a factor of 0} -body {
    # Half the swing (0.9 V) falls between 100 ps and 300 ps, and none before the start
    set ramp {start 2e-10 end 4e-10 from 0 to 1.8}
    set value [::elcouple::couple::g [flat_table] $rise 100e-15 [one 40e-15 $ramp] 50.0 120e-15]
    near $value 100e-15
} -result 1

test couple-3.4 {a falling victim with a same-direction ramp also gives -1} -body {
    set ramp {start 1.5e-10 end 2.5e-10 from 1.8 to 0}
    set value [::elcouple::couple::g [flat_table] $fall 100e-15 [one 40e-15 $ramp] 50.0 120e-15]
    near $value [expr {100e-15 - 40e-15}]
} -result 1

test couple-3.5 {a ramp that ends before the start leaves only its decayed charge} -body {
    # Hand calculation of the glitch: peak Cx dV/dt R = 40f * 1.8/100p * 1k = 0.72 V, tau = 1k * 140f = 140 ps
    set ramp {start 0 end 1e-10 from 0 to 1.8}
    set offset [expr {0.72 * (1 - exp(-100.0 / 140.0)) * exp(0.0)}]
    set value [::elcouple::couple::g [flat_table] $rise 100e-15 [one 40e-15 $ramp] 50.0 120e-15]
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
    ::elcouple::run::configure -build $build -jobs 1 -progress none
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
    ::elcouple::run::configure -build $build -jobs 1 -progress none
    set study [::elcouple::study::of lpflow_isobufsrc_8]
    set context [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_isobufsrc_8 $study rise]
    foreach {key value} {rv 300.0 cv 150e-15 cx 40e-15 rdrive 1000.0} {
        dict set context $key $value
    }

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
        [::elcouple::couple::measured_class [dict get $measured deviation] [dict get $measured crossings]]
} -result {1 quiet}

test couple-5.2 {a victim 5.1% off its rail at the start is measured outside the limit} -body {
    set measured [start_case 0.051]
    list [near [dict get $measured deviation] 0.051 1e-2] \
        [::elcouple::couple::measured_class [dict get $measured deviation] [dict get $measured crossings]]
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

# Hand calculations of the point, drive and window arithmetic
puts "couple: point, sizing and windows by hand"

# Step and stop of the first tran line of a deck
proc transient {text} {
    if {![regexp -line {^\s*tran\s+(\S+)\s+(\S+)\s*$} $text -> step stop]} {
        error "no tran line in the deck"
    }
    list $step $stop
}

test couple-9.1 {a falling victim 0.09 V below its rail at the start deviates by 5% of VDD} -body {
    # deviation = |1.71 - 1.8| / 1.8 = 0.09 / 1.8 = 0.05, offset = 1.71 - 1.8 = -0.09 V
    # delay = lastmid - tin = 1.2 ns - 1.0 ns = 200 ps
    set results {tin_0 1.0e-9 vstart_0 1.71 firstlow_0 1.3e-9 lastlow_0 1.3e-9
        firstmid_0 1.2e-9 lastmid_0 1.2e-9 firsthigh_0 1.1e-9 lasthigh_0 1.1e-9
        quiet_tin 1.0e-9 quiet_start 1.05e-9}
    set measured [::elcouple::couple::point $results 0 $fall]
    list [near [dict get $measured deviation] 0.05] [near [dict get $measured offset] -0.09] \
        [near [dict get $measured delay] 200e-12] [dict get $measured crossings]
} -result {1 1 1 1}

test couple-9.2 {sizing takes the largest RC drive over the loads and the 20-80% slews} -body {
    # An RC output crosses 20% and 80% R C ln((100 - 20) / (100 - 80)) = R C ln 4 apart
    # Drives: 1000 ohm at every load but 0.2 pF, where it is 1100 ohm, so the drive is 1100 ohm
    # Slews (derate 1.0): 1000 * 0.05p * ln 4 = 69.315 ps ... 1100 * 0.2p * ln 4 = 304.98 ps ... 1000 * 1.2p * ln 4 = 1663.55 ps
    # Limit: 1.5 ns lies between 0.8 pF (1109.04 ps) and 1.2 pF, both at 1000 ohm, so 1.5n / (1000 ln 4) = 1.08202 pF
    set ln4 [expr {log(4.0)}]
    set results {}
    set expected {}
    set index 0
    foreach load $::elcouple::couple::sizingLoads {
        set drive [expr {$load == 0.2e-12 ? 1100.0 : 1000.0}]
        set slew [expr {$drive * $load * $ln4}]
        lappend expected $slew
        set tlow [expr {1.0e-9 + 30e-12}]
        dict set results tin_$index 1.0e-9
        dict set results tlow_$index $tlow
        dict set results tmid_$index [expr {$tlow + $slew / 2.0}]
        dict set results thigh_$index [expr {$tlow + $slew}]
        incr index
    }
    set sized [::elcouple::couple::sizing $results $rise]
    list [near [dict get $sized rdrive] 1100.0] \
        [lmap slew [dict get $sized slews] hand $expected {near $slew $hand}] \
        [near [lindex $expected 2] 304.98e-12 1e-4] \
        [near [dict get $sized limit] [expr {1.5e-9 / (1000.0 * $ln4)}]] \
        [near [dict get $sized limit] 1.08202e-12 1e-5]
} -result {1 {1 1 1 1 1 1 1} 1 1 1}

test couple-9.3 {a load sweep's window follows Rdrive + Rv times the largest load} -body {
    # tin = 100 ps + (100 ps / 0.6) / 2 = 183.333 ps, tau = (2000 + 500) * 200 fF = 500 ps
    # stop = 183.333 + 100 / 1.2 + 8 * 500 = 4266.667 ps, step = min(100, 500) / 10 = 10 ps
    # With Rdrive - Rv, tau would be 300 ps and the stop 2666.667 ps
    set context [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_isobufsrc_8 \
        [::elcouple::study::of lpflow_isobufsrc_8] rise]
    dict set context input_slew 100e-12
    set deck [::elcouple::couple::loadsweep $context probe {10e-15 200e-15 50e-15} 2000.0 rv 500.0]
    lassign [transient [dict get $deck text]] step stop
    list [near $stop 4266.6666666667e-12 1e-9] [near $step 10e-12] [near $stop 2666.6666666667e-12 1e-3]
} -result {1 1 0}

test couple-9.4 {a coupled window's stop includes the latest aggressor's ramp} -body {
    # Aggressor full ramp 300 ps / 0.6 = 500 ps, so the earliest starts 300 - 250 = 50 ps after tin and needs no lead
    # tin = 100 ps + (100 ps / 0.6) / 2 = 183.333 ps, tau = (1000 + 300) * (150 + 3 * 40) fF = 351 ps
    # tail = latest + half ramp = 1000 + 250 = 1250 ps
    # stop = 183.333 + 300 / 1.2 + 8 * 351 + 1250 = 4491.333 ps, step = min(100, 351) / 10 = 10 ps
    set context [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_isobufsrc_8 \
        [::elcouple::study::of lpflow_isobufsrc_8] rise]
    dict set context input_slew 100e-12
    dict set context rv 300.0
    dict set context cv 150e-15
    dict set context cx 40e-15
    dict set context rdrive 1000.0
    set deck [::elcouple::couple::coupled $context probe 300e-12 same {0.3e-9 1.0e-9}]
    lassign [transient [dict get $deck text]] step stop
    list [near $stop 4491.3333333333e-12 1e-9] [near $step 10e-12] [near [dict get $deck tin] 183.3333333333e-12 1e-9]
} -result {1 1 1}

# Agreement limits exact in binary, because 0.2% of a delay is not
puts "couple: agreement at its limits"

set agreeSetup {
    set savedShare $::elcouple::couple::agreeShare
    set savedTime $::elcouple::couple::agreeTime
    set ::elcouple::couple::agreeShare 0.25
    set ::elcouple::couple::agreeTime 0.5
}
set agreeCleanup {
    set ::elcouple::couple::agreeShare $savedShare
    set ::elcouple::couple::agreeTime $savedTime
}

test couple-9.5 {agreement exactly at the share limit passes in both orders} -setup $agreeSetup -body {
    # Against 4.0 the limit is max(0.25 * 4.0, 0.5) = 1.0: 5.0 and 3.0 are exactly 1.0 away
    # Against 5.0 the limit is 1.25, so 4.0 passes inside it
    list [catch {::elcouple::couple::agree probe 5.0 4.0}] [catch {::elcouple::couple::agree probe 3.0 4.0}] \
        [catch {::elcouple::couple::agree probe 4.0 5.0}]
} -cleanup $agreeCleanup -result {0 0 0}

test couple-9.6 {agreement just past the share limit fails in both orders} -setup $agreeSetup -body {
    # 1.0 + 2^-10 away from 4.0
    list [catch {::elcouple::couple::agree probe 5.0009765625 4.0}] \
        [catch {::elcouple::couple::agree probe 2.9990234375 4.0}]
} -cleanup $agreeCleanup -result {1 1}

test couple-9.7 {agreement exactly at the time limit passes, just past it fails, in both orders} -setup $agreeSetup -body {
    # Against 1.0 the limit is max(0.25 * 1.0, 0.5) = 0.5
    list [catch {::elcouple::couple::agree probe 1.5 1.0}] [catch {::elcouple::couple::agree probe 0.5 1.0}] \
        [catch {::elcouple::couple::agree probe 1.5009765625 1.0}] \
        [catch {::elcouple::couple::agree probe 0.4990234375 1.0}]
} -cleanup $agreeCleanup -result {0 0 1 1}

# A case that its coupling alone carries to the threshold
puts "couple: crossing by coupling alone"

test couple-10.1 {g at Cmin of zero or below marks a case below its bracket, just above zero does not} -body {
    set below {outside 1 side low}
    list [::elcouple::couple::crossed $below 0.0] [::elcouple::couple::crossed $below -1e-18] \
        [::elcouple::couple::crossed $below 1e-18] [::elcouple::couple::crossed {outside 0 side {}} -1e-15] \
        [::elcouple::couple::crossed {outside 1 side high} -1e-15]
} -result {1 1 0 0 0}

test couple-10.2 {a garbled or missing g at Cmin fails for a case below its bracket} -body {
    list [catch {::elcouple::couple::crossed {outside 1 side low} 0.3x} message] $message \
        [catch {::elcouple::couple::crossed {outside 1 side low} {}}]
} -result {1 {miller::crossed: g at Cmin '0.3x' is not a finite number} 1}

cleanupTests
