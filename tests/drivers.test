# Nets driven by cells and solved together

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set cases [file join [file dirname [file normalize [info script]]] cases drivers]
set header [::elcouple::kit::check sky130A tt_025C_1v80]
set rise [::elcouple::couple::levels $header 1.8 rise]
set fall [::elcouple::couple::levels $header 1.8 fall]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# Read a hand-written testbench and place the models and the cell netlist after its title
proc hand_deck {file} {
    global cases
    set channel [open [file join $cases $file]]
    set lines [split [read $channel] \n]
    close $channel
    set inserted [list [::elcouple::couple::prelude sky130A tt_025C_1v80] \
        ".include \"[::elcouple::kit::netlist sky130A]\""]
    return [join [concat [lrange $lines 0 0] $inserted [lrange $lines 1 end]] \n]
}

# Context of one net of a hand-built case, with a table that only places the start measurement
proc hand_context {cell edge study member rv cv neighbours} {
    set context [::elcouple::couple::context sky130A tt_025C_1v80 $cell [::elcouple::study::of $cell] $edge]
    set coupling 0.0
    dict for {other cx} $neighbours {
        set coupling [expr {$coupling + $cx}]
    }
    dict set context rv $rv
    dict set context cv $cv
    dict set context cx $coupling
    dict set context neighbours $neighbours
    dict set context study $study
    dict set context member $member
    dict set context net $study.$member
    dict set context rdrive 1000.0
    dict set context table [dict create grid {1e-15 1e-12} tstart {50e-12 50e-12}]
    return $context
}

# Crossing table of a rising net at 100 fF and 300 fF, every crossing at both loads different
proc wave_context {} {
    global rise
    set table [dict create grid {100e-15 300e-15} \
        p5 {40e-12 60e-12} p10 {50e-12 80e-12} p20 {70e-12 110e-12} p50 {120e-12 200e-12} \
        p80 {200e-12 330e-12} p90 {260e-12 430e-12} p95 {320e-12 520e-12} \
        tstart {30e-12 45e-12} resistance 1000.0]
    return [dict create levels $rise table $table net probe]
}

# Ramp through the start and the 50% crossing, which a driver model without the tail would give
proc start_ramp {context capacitance} {
    set table [dict get $context table]
    set grid [dict get $table grid]
    set start [::elcouple::miller::interp $grid [dict get $table tstart] $capacitance]
    set mid [::elcouple::miller::interp $grid [dict get $table p50] $capacitance]
    dict create start $start end [expr {$start + 2.0 * ($mid - $start)}] from 0.0 to 1.8
}

puts "drivers: waveform from the crossing table"

test drivers-1.1 {crossings interpolate off the grid in the last interval and keep their levels} -body {
    # At 250 fF, three quarters of the way from 100 fF to 300 fF
    set wave [::elcouple::drivers::wave [wave_context] 250e-15 0]
    set points [dict get $wave points]
    list [near [lindex $points 2] 55e-12] [near [lindex $points 3] 0.09] \
        [near [lindex $points 8] 180e-12] [near [lindex $points 9] 0.9] \
        [near [lindex $points 14] 470e-12] [near [lindex $points 15] 1.71] [near [dict get $wave end] 470e-12]
} -result {1 1 1 1 1 1 1}

test drivers-1.2 {the waveform starts at the rail on the line through its 5% and 10% crossings} -body {
    # 5% at 55 ps and 10% at 72.5 ps, so the rail lies 17.5 ps before 55 ps
    set wave [::elcouple::drivers::wave [wave_context] 250e-15 0]
    list [near [dict get $wave start] 37.5e-12] [near [lindex [dict get $wave points] 1] 0.0] \
        [near [::elcouple::couple::level $wave 46.25e-12] 0.045]
} -result {1 1 1}

test drivers-1.3 {past 95% the waveform follows the RC tail through its 90% and 95% crossings} -body {
    # 90% at 387.5 ps and 95% at 470 ps: tau = 82.5 ps / ln 2
    set wave [::elcouple::drivers::wave [wave_context] 250e-15 0]
    set tau [expr {82.5e-12 / log(2.0)}]
    set time [expr {470e-12 + $tau}]
    list [near [::elcouple::couple::level $wave $time] [expr {1.8 - 0.09 * exp(-1.0)}]] \
        [expr {[::elcouple::couple::level $wave 1e-6] < 1.8}]
} -result {1 1}

test drivers-1.4 {a falling net crosses 95% first and a shift moves every point} -body {
    global fall
    set context [wave_context]
    dict set context levels $fall
    foreach {pct times} {95 {40e-12 60e-12} 90 {50e-12 80e-12} 80 {70e-12 110e-12} 50 {120e-12 200e-12}
            20 {200e-12 330e-12} 10 {260e-12 430e-12} 5 {320e-12 520e-12}} {
        dict set context table p$pct $times
    }
    set wave [::elcouple::drivers::wave $context 250e-15 1e-9]
    set points [dict get $wave points]
    list [near [lindex $points 2] 1.055e-9] [near [lindex $points 3] 1.71] [near [lindex $points 15] 0.09] \
        [dict get $wave from] [dict get $wave to]
} -result {1 1 1 1.8 0.0}

test drivers-1.5 {a table without a crossing column fails, naming the net} -body {
    set context [wave_context]
    dict unset context table p90
    ::elcouple::drivers::wave $context 250e-15 0
} -returnCodes error -result {drivers: the F table of probe has no 90% crossing}

test drivers-1.6 {crossings out of time order fail} -body {
    set context [wave_context]
    dict set context table p20 {70e-12 500e-12}
    ::elcouple::drivers::wave $context 250e-15 0
} -returnCodes error -match glob -result {drivers: the crossings of probe at 2.5e-13 F are not in time order}

puts "drivers: glitch on a driven neighbour"

test drivers-2.1 {a quiet neighbour carries the glitch of a ramp through its holding resistance} -body {
    # 1 kohm and 100 fF give tau 100 ps; 40 fF of a 1.8 V, 200 ps ramp gives a 0.36 V peak
    set base [dict create start 0 end 1e-9 from 0.0 to 0.0 points {0 0.0 1e-9 0.0}]
    set source [::elcouple::couple::aggressor 40e-15 [dict create start 1e-10 end 3e-10 from 0.0 to 1.8 \
        points {1e-10 0.0 3e-10 1.8}]]
    set wave [::elcouple::drivers::Loaded $base [list $source] 1000.0 100e-15]
    set checked {}
    foreach {time level} [dict get $wave points] {
        if {$time > 1e-10 && $time < 3e-10} {
            lappend checked [near $level [expr {0.36 * (1.0 - exp(-($time - 1e-10) / 1e-10))}] 1e-6]
        } elseif {$time > 3e-10} {
            set reached [expr {0.36 * (1.0 - exp(-2.0))}]
            lappend checked [near $level [expr {$reached * exp(-($time - 3e-10) / 1e-10)}] 1e-6]
        }
    }
    list [llength [lsort -unique $checked]] [lindex $checked 0]
} -result {1 1}

test drivers-2.2 {the glitch leaves the neighbour's own end, where the overlap class reads it} -body {
    set base [dict create start 2e-10 end 5e-10 from 0.0 to 1.8 points {2e-10 0.0 5e-10 1.8}]
    set source [::elcouple::couple::aggressor 40e-15 [dict create start 1e-10 end 3e-10 from 1.8 to 0.0 \
        points {1e-10 1.8 3e-10 0.0}]]
    set wave [::elcouple::drivers::Loaded $base [list $source] 1000.0 100e-15]
    list [dict get $wave end] [expr {[::elcouple::couple::level $wave 2e-10] < 0}]
} -result {5e-10 1}

test drivers-2.3 {a source wave cut at a neighbour's start keeps its change before and holds its level after} -body {
    set wave [dict create start 1e-10 end 3e-10 from 0.0 to 1.8 points {1e-10 0.0 2e-10 0.9 3e-10 1.8}]
    set cut [::elcouple::drivers::Until $wave 1.5e-10]
    set early [::elcouple::drivers::Until $wave 0.5e-10]
    lassign [dict get $cut points] first firstLevel last lastLevel
    list [llength [dict get $cut points]] [near $last 1.5e-10] [near $lastLevel 0.45] \
        [near [::elcouple::couple::level $cut 2.5e-10] 0.45] [near [dict get $cut end] 1.5e-10] \
        [llength [dict get $early points]] [::elcouple::couple::Pieces $early]
} -result {4 1 1 1 1 2 {}}

puts "drivers: solvers of several nets"

# Linear map of two nets: g1 = 50 fF + C2 / 2, g2 = 40 fF + C1 / 4, root at 80 fF and 60 fF
proc two_nets {capacitances} {
    lassign $capacitances first second
    list [expr {50e-15 + 0.5 * $second}] [expr {40e-15 + 0.25 * $first}]
}

# Map whose plain iteration overshoots: g1 = 200 fF - 1.5 C1, g2 = 30 fF, root at 80 fF and 30 fF
proc steep {capacitances} {
    lassign $capacitances first second
    list [expr {200e-15 - 1.5 * $first}] 30e-15
}

# Map whose first net lies above its bracket: g1 = 250 fF, g2 = 40 fF + C1 / 4
proc beyond {capacitances} {
    lassign $capacitances first second
    list 250e-15 [expr {40e-15 + 0.25 * $first}]
}

# Map of a net of slope -2 around 80 fF and one of slope +0.5 around 60 fF, each coupled to
# the other by 0.1
proc mixed {capacitances} {
    lassign $capacitances first second
    list [expr {80e-15 - 2.0 * ($first - 80e-15) + 0.1 * ($second - 60e-15)}] \
        [expr {60e-15 + 0.5 * ($second - 60e-15) + 0.1 * ($first - 80e-15)}]
}

# The same map with its nets swapped
proc mixed_swapped {capacitances} {
    lreverse [mixed [lreverse $capacitances]]
}

# Map of a net of slope +0.95 around 80 fF beside one of slope -3 around 60 fF
proc slow {capacitances} {
    lassign $capacitances first second
    list [expr {80e-15 + 0.95 * ($first - 80e-15)}] [expr {60e-15 - 3.0 * ($second - 60e-15)}]
}

proc wrong_count {capacitances} {
    list 1e-15
}

proc not_a_number {capacitances} {
    list 1e-15 nan
}

test drivers-3.1 {both solvers reach the hand root of two linear nets, Newton-Raphson in one step} -body {
    set fp [::elcouple::miller::fixed_point_all two_nets {1e-15 1e-15} {200e-15 200e-15} {100e-15 100e-15}]
    set nr [::elcouple::miller::newton_all two_nets {1e-15 1e-15} {200e-15 200e-15} {100e-15 100e-15}]
    list [dict get $fp converged] [near [lindex [dict get $fp root] 0] 80e-15 1e-4] \
        [near [lindex [dict get $fp root] 1] 60e-15 1e-4] \
        [dict get $nr converged] [dict get $nr iterations] [near [lindex [dict get $nr root] 0] 80e-15 1e-6] \
        [near [lindex [dict get $nr root] 1] 60e-15 1e-6]
} -result {1 1 1 1 1 1 1}

test drivers-3.2 {a net of slope past -1 converges in both solvers to the same roots, its factor halved to 0.25 and ending there} -body {
    # The first net's factor cycles through 0.25, 0.25 and 0.5, because the doubled step of 0.5
    # changes its sign again. The second net starts on its root and its residual stays 0, so its
    # factor stays 1.
    set fp [::elcouple::miller::fixed_point_all steep {1e-15 1e-15} {200e-15 200e-15} {100e-15 30e-15}]
    set nr [::elcouple::miller::newton_all steep {1e-15 1e-15} {200e-15 200e-15} {100e-15 30e-15}]
    list [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation] [dict get $nr converged] \
        [near [lindex [dict get $nr root] 0] 80e-15 1e-6] \
        [near [lindex [dict get $fp root] 0] [lindex [dict get $nr root] 0] 1e-3] \
        [near [lindex [dict get $fp root] 1] [lindex [dict get $nr root] 1] 1e-3]
} -result {1 12 {0.25 1.0} 1 1 1 1}

test drivers-3.7 {each net's factor is halved on its own sign changes alone, with the nets in both orders} -body {
    # From 100 fF the net of slope -2 changes sign six times, and its factor swings between 0.125
    # and 0.5 before it ends at 0.25. The net of slope +0.5 falls toward its root from 100 fF
    # without a sign change, though the other net's swings reach it, so its factor stays 1.
    set answer {}
    foreach {map first second} {mixed 80e-15 60e-15 mixed_swapped 60e-15 80e-15} {
        set fp [::elcouple::miller::fixed_point_all $map {1e-15 1e-15} {200e-15 200e-15} {100e-15 100e-15}]
        set nr [::elcouple::miller::newton_all $map {1e-15 1e-15} {200e-15 200e-15} {100e-15 100e-15}]
        lappend answer [list [dict get $fp converged] [dict get $fp relaxation] [dict get $nr converged] \
            [near [lindex [dict get $nr root] 0] $first 1e-6] [near [lindex [dict get $nr root] 1] $second 1e-6] \
            [near [lindex [dict get $fp root] 0] $first 1e-3] [near [lindex [dict get $fp root] 1] $second 1e-3]]
    }
    set answer
} -result {{1 {0.25 1.0} 1 1 1 1 1} {1 {1.0 0.25} 1 1 1 1 1}}

test drivers-3.8 {a net of slope +0.95 leaves the joint fixed point unconverged at its limit, the other net halved and on its root} -body {
    # The first net is left 70 fF * 0.95^60 = 3.2 fF above its root, its factor 1 being the
    # most the doubling gives. The second net reaches its root after two halvings and its
    # residual drops to 0, which neither halves nor doubles its factor.
    set fp [::elcouple::miller::fixed_point_all slow {1e-15 1e-15} {200e-15 200e-15} {150e-15 70e-15}]
    set nr [::elcouple::miller::newton_all slow {1e-15 1e-15} {200e-15 200e-15} {150e-15 70e-15}]
    list [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation] \
        [format %.1f [expr {[lindex [dict get $fp root] 0] / 1e-15}]] [near [lindex [dict get $fp root] 1] 60e-15 1e-6] \
        [dict get $nr converged] [near [lindex [dict get $nr root] 0] 80e-15 1e-6]
} -result {0 60 {1.0 0.25} 83.2 1 1 1}

test drivers-3.9 {the joint fixed point with a garbled start or a reversed bracket fails} -body {
    list [catch {::elcouple::miller::fixed_point_all two_nets {1e-15 1e-15} {2e-13 2e-13} {1e-13 top}} one] $one \
        [catch {::elcouple::miller::fixed_point_all two_nets {1e-15 2e-13} {2e-13 1e-15} {1e-13 1e-13}} two] $two
} -result {1 {miller::fixed_point_all: START 'top' is not a finite number} 1 {miller::fixed_point_all: bracket [2e-13, 1e-15] must satisfy 0 < CMIN < CMAX}}

test drivers-3.6 {a net whose g lies past Cmax rests there while the other converges, in both solvers} -body {
    # With C1 held at 200 fF, C2 = 40 fF + 50 fF
    set fp [::elcouple::miller::fixed_point_all beyond {1e-15 1e-15} {200e-15 200e-15} {100e-15 100e-15}]
    set nr [::elcouple::miller::newton_all beyond {1e-15 1e-15} {200e-15 200e-15} {100e-15 100e-15}]
    list [dict get $fp converged] [near [lindex [dict get $fp root] 0] 200e-15] [near [lindex [dict get $fp root] 1] 90e-15 1e-4] \
        [dict get $nr converged] [near [lindex [dict get $nr root] 0] 200e-15] [near [lindex [dict get $nr root] 1] 90e-15 1e-6]
} -result {1 1 1 1 1 1}

# Map of a net of slope -0.5 around 80 fF beside one of slope +0.5 around 60 fF
proc shallow {capacitances} {
    lassign $capacitances first second
    list [expr {80e-15 - 0.5 * ($first - 80e-15)}] [expr {60e-15 + 0.5 * ($second - 60e-15)}]
}

test drivers-3.10 {each net's relaxation is the factor of its last step, also where that step changes its residual's sign} -body {
    # The first net starts 1e-5 above its root and stops after one step of factor 1, which lands
    # on the other side. The second net starts on its root.
    set fp [::elcouple::miller::fixed_point_all shallow {1e-15 1e-15} {200e-15 200e-15} [list [expr {80e-15 * (1 + 1e-5)}] 60e-15]]
    list [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation]
} -result {1 1 {1.0 1.0}}

# Map of a net of slope +0.5 around 80 fF pushed by the whole swing of a net of slope -3
# around 60 fF, which the first net does not push back
proc pushed {capacitances} {
    lassign $capacitances first second
    list [expr {80e-15 + 0.5 * ($first - 80e-15) + ($second - 60e-15)}] \
        [expr {60e-15 - 3.0 * ($second - 60e-15)}]
}

# Record each set of capacitances at which MAP is evaluated
proc recorded {map capacitances} {
    lappend ::evaluations $capacitances
    return [{*}$map $capacitances]
}

# Factor of each step of one net, taken from the evaluations, so only right where g is not clipped
proc netFactors {map net} {
    set factors {}
    foreach before [lrange $::evaluations 0 end-1] after [lrange $::evaluations 1 end] {
        set residual [expr {[lindex [{*}$map $before] $net] - [lindex $before $net]}]
        lappend factors [format %.6g [expr {([lindex $after $net] - [lindex $before $net]) / $residual}]]
    }
    return $factors
}

test drivers-3.11 {a net halved to 1/8 by its neighbour's swings doubles its factor back to 1 and converges, which it does not do within the limit without the doubling} -setup {
    set saved $::elcouple::miller::recovery
} -body {
    # The first net starts on its root, so each sign change of its residual comes from the
    # second net, which swings from 65 fF to 45 fF and 75 fF and lands on 60 fF. A recovery count
    # past the iteration limit stands for the rule without the doubling, which leaves the first
    # net's error shrinking by 1 - 0.5 / 8 a step.
    set answer {}
    foreach count [list $saved [expr {[dict get $::elcouple::miller::limit fixed_point] + 1}]] {
        set ::elcouple::miller::recovery $count
        set ::evaluations {}
        set fp [::elcouple::miller::fixed_point_all [list recorded pushed] {1e-15 1e-15} {200e-15 200e-15} {80e-15 65e-15}]
        lappend answer [list [dict get $fp converged] [dict get $fp iterations] [dict get $fp relaxation] \
            [lrange [netFactors pushed 0] 0 9] [format %.3f [expr {[lindex [dict get $fp root] 0] / 1e-15}]] \
            [near [lindex [dict get $fp root] 1] 60e-15 1e-6]]
    }
    set answer
} -cleanup {
    set ::elcouple::miller::recovery $saved
} -result {{1 16 {1.0 0.25} {1 0.5 0.25 0.125 0.125 0.25 0.25 0.5 0.5 1} 80.001 1} {0 60 {0.125 0.25} {1 0.5 0.25 0.125 0.125 0.125 0.125 0.125 0.125 0.125} 80.012 1}}

test drivers-3.3 {the largest relative residual is picked in both orders} -body {
    list [::elcouple::miller::Norm {1e-15 3e-15} {1e-13 1e-13}] [::elcouple::miller::Norm {3e-15 1e-15} {1e-13 1e-13}] \
        [::elcouple::miller::Norm {-3e-15 1e-15} {1e-13 1e-13}]
} -result {0.03 0.03 0.03}

test drivers-3.4 {a linear system that needs a row swap is solved by hand, a singular one fails} -body {
    set solution [::elcouple::miller::linear {{0 2} {3 1}} {4 5}]
    list [near [lindex $solution 0] 1.0] [near [lindex $solution 1] 2.0] \
        [catch {::elcouple::miller::linear {{1 2} {2 4}} {1 2}} message] $message
} -result {1 1 1 {miller::linear: the Jacobian is singular}}

test drivers-3.5 {a map that gives the wrong count or a non-number fails, as do brackets of unequal length} -body {
    list [catch {::elcouple::miller::newton_all wrong_count {1e-15 1e-15} {2e-13 2e-13} {1e-13 1e-13}} one] $one \
        [catch {::elcouple::miller::fixed_point_all not_a_number {1e-15 1e-15} {2e-13 2e-13} {1e-13 1e-13}}] \
        [catch {::elcouple::miller::newton_all two_nets {1e-15} {2e-13 2e-13} {1e-13 1e-13}} two] $two
} -result {1 {miller::newton_all: g gave 1 values for 2 nets} 1 1 {miller::newton_all: brackets and start must give one value per net}}

puts "drivers: reference deck against a hand-written testbench"

test drivers-4.1 {the product's deck of two driven nets gives the hand testbench's delays} -setup {
    set build [file join [::tcltest::temporaryDirectory] drivers-deck]
    ::elcouple::run::configure -build $build -jobs 2 -progress none
} -body {
    set one [hand_context lpflow_isobufsrc_8 fall pair n1 750 94.8553e-15 {n2 87.7691e-15}]
    set two [hand_context lpflow_clkbufkapwr_4 rise pair n2 750 94.8553e-15 {n1 87.7691e-15}]
    set contexts [dict create lpflow_isobufsrc_8,fall,pair.n1 $one lpflow_clkbufkapwr_4,rise,pair.n2 $two]
    set case [dict create set validation case 0 nets [dict create n1 {edge fall skew 0.0} n2 {edge rise skew 250e-12}]]
    set deck [::elcouple::drivers::deck $contexts pair product [list $case]]
    set results [::elcouple::run::sessions [list $deck \
        [dict create name hand text [hand_deck pair.sp] expect {delay1 delay2}]]]
    set product [dict get $results product]
    set hand [dict get $results hand]
    set first [expr {[dict get $product lastmid_0_n1] - [dict get $product tin_0_n1]}]
    set second [expr {[dict get $product lastmid_0_n2] - [dict get $product tin_0_n2]}]
    puts "drivers: net 1 [format %.2f [expr {$first * 1e12}]] ps against [format %.2f [expr {[dict get $hand delay1] * 1e12}]] ps, net 2 [format %.2f [expr {$second * 1e12}]] ps against [format %.2f [expr {[dict get $hand delay2] * 1e12}]] ps"
    list [expr {abs($first - [dict get $hand delay1]) < 0.5e-12}] [expr {abs($second - [dict get $hand delay2]) < 0.5e-12}]
} -cleanup {
    file delete -force $build
} -result {1 1}

test drivers-4.2 {drivers simulated from different netlists fail, since their deck includes one} -body {
    set one [hand_context lpflow_isobufsrc_8 fall pair n1 750 94.8553e-15 {n2 87.7691e-15}]
    set two [hand_context lpflow_clkbufkapwr_4 rise pair n2 750 94.8553e-15 {n1 87.7691e-15}]
    dict set two netlist extracted.spice
    set contexts [dict create lpflow_isobufsrc_8,fall,pair.n1 $one lpflow_clkbufkapwr_4,rise,pair.n2 $two]
    set case [dict create set validation case 0 nets [dict create n1 {edge fall skew 0.0} n2 {edge rise skew 250e-12}]]
    ::elcouple::drivers::deck $contexts pair product [list $case]
} -returnCodes error -match glob -result {drivers: study pair mixes the netlists *, but its deck includes only one}

puts "drivers: decoupled waveform against a simulated one"

# F sweep with the waveform's crossings of the 0.8 mm net of 700 ohm, 110 fF and 90 fF
proc swept {} {
    global swept
    if {[info exists swept]} {
        return $swept
    }
    set build [file join [::tcltest::temporaryDirectory] drivers-wave]
    ::elcouple::run::configure -build $build -jobs 2 -progress none
    set body [dict create arc A input_slew 100e-12 \
        nets {n1 {set development layer met2 spacing min length 800 rv 700 cv 110e-15 cx 90e-15}}]
    set base [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_clkbufkapwr_4 $body rise]
    set context [::elcouple::couple::net_context $base $body n1]
    dict set context extra $::elcouple::drivers::crossings
    set contexts [::elcouple::couple::sweep [::elcouple::couple::size [dict create lpflow_clkbufkapwr_4,rise,n1 $context]]]
    set hand [dict get [::elcouple::run::sessions [list [dict create name hand text [hand_deck wave.sp] \
        expect {tin at05 at10 at15}]]] hand]
    file delete -force $build
    set swept [dict create context [dict get $contexts lpflow_clkbufkapwr_4,rise,n1] hand $hand]
    return $swept
}

test drivers-5.1 {the waveform at 200 fF follows the simulated one within 20 mV through its tail} -body {
    set run [swept]
    set wave [::elcouple::drivers::wave [dict get $run context] 200e-15 0]
    set result {}
    foreach {time name} {0.5e-9 at05 1.0e-9 at10 1.5e-9 at15} {
        set model [::elcouple::couple::level $wave $time]
        set sampled [dict get $run hand $name]
        puts "drivers: at [expr {$time * 1e9}] ns the crossing table gives [format %.3f $model] V, the simulation [format %.3f $sampled] V"
        lappend result [expr {abs($model - $sampled) < 0.02}]
    }
    set result
} -result {1 1 1}

test drivers-5.2 {a ramp through the start and the 50% crossing is at the rail by 1 ns, well above the simulation} -body {
    set run [swept]
    set ramp [start_ramp [dict get $run context] 200e-15]
    set model [::elcouple::couple::level $ramp 1.0e-9]
    set sampled [dict get $run hand at10]
    puts "drivers: the ramp reaches the rail at [format %.1f [expr {[dict get $ramp end] * 1e12}]] ps and gives [format %.3f $model] V at 1 ns against [format %.3f $sampled] V"
    list [expr {[dict get $ramp end] < 1.0e-9}] [expr {$model - $sampled > 0.15}]
} -result {1 1}

cleanupTests
