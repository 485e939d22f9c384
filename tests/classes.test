# Model classes and net studies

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

# F table of a victim that crosses 20%, 50% and 80% of its swing at 140, 300 and 460 ps at every load
proc tail_table {edge} {
    set grid {1e-15 100e-15 200e-15 300e-15}
    set early {1.4e-10 1.4e-10 1.4e-10 1.4e-10}
    set late {4.6e-10 4.6e-10 4.6e-10 4.6e-10}
    if {$edge eq "rise"} {
        set table [dict create tlow $early thigh $late]
    } else {
        set table [dict create tlow $late thigh $early]
    }
    dict set table grid $grid
    dict set table tmid {3e-10 3e-10 3e-10 3e-10}
    dict set table tstart {4e-11 4e-11 4e-11 4e-11}
    dict set table final 1000.0
    return $table
}

# Hand calculation of the closest return of the victim after an opposite ramp from 400 to 500 ps
#
# Victim: 1.8 - 0.9 exp(-(t - 300 ps) / tau), tau = 160 ps / ln(0.5 / 0.2) = 174.6 ps
# Glitch: -Cx dV/dt R (1 - exp(-(t - 400 ps) / 140 ps)) with Cx 40 fF, R 1 kohm, so 0.72 V at most
# The sum falls until the ramp ends, so the closest return is at 500 ps
proc hand_margin {} {
    set tau [expr {160.0 / log(2.5)}]
    set victim [expr {1.8 - 0.9 * exp(-200.0 / $tau)}]
    set glitch [expr {0.72 * (1.0 - exp(-100.0 / 140.0))}]
    return [expr {($victim - $glitch - 0.9) / 1.8}]
}

# Recrossing model against a hand calculation
puts "classes: recrossing model"

test classes-1.1 {a late opposite ramp leaves the rising victim the hand-calculated margin} -body {
    set ramp {start 4e-10 end 5e-10 from 1.8 to 0}
    set margin [::elcouple::couple::recrossing [tail_table rise] $rise 100e-15 [one 40e-15 $ramp] 50.0 150e-15]
    list [near $margin [hand_margin] 1e-9] [expr {$margin > 0.13 && $margin < 0.14}]
} -result {1 1}

test classes-1.2 {the falling victim with a rising ramp is the mirror image} -body {
    set ramp {start 4e-10 end 5e-10 from 0 to 1.8}
    set margin [::elcouple::couple::recrossing [tail_table fall] $fall 100e-15 [one 40e-15 $ramp] 50.0 150e-15]
    near $margin [hand_margin] 1e-9
} -result 1

test classes-1.3 {a larger coupling capacitance brings the victim back across the threshold} -body {
    # At 500 ps the glitch is 100 fF * 18 V/ns * 1 kohm * (1 - exp(-100 / 200)) = 0.708 V against 0.614 V of lead
    set ramp {start 4e-10 end 5e-10 from 1.8 to 0}
    expr {[::elcouple::couple::recrossing [tail_table rise] $rise 100e-15 [one 100e-15 $ramp] 50.0 150e-15] < 0}
} -result 1

test classes-1.4 {a ramp with the victim cannot bring it back} -body {
    set ramp {start 4e-10 end 5e-10 from 0 to 1.8}
    ::elcouple::couple::recrossing [tail_table rise] $rise 100e-15 [one 100e-15 $ramp] 50.0 150e-15
} -result 0.5

test classes-1.5 {an opposite ramp that ends before tth leaves the whole margin} -body {
    set ramp {start 1e-10 end 2.9e-10 from 1.8 to 0}
    ::elcouple::couple::recrossing [tail_table rise] $rise 100e-15 [one 100e-15 $ramp] 50.0 150e-15
} -result 0.5

test classes-1.6 {a table without the far rail's holding resistance fails} -body {
    set ramp {start 4e-10 end 5e-10 from 1.8 to 0}
    ::elcouple::couple::recrossing [dict remove [tail_table rise] final] $rise 100e-15 [one 40e-15 $ramp] 50.0 150e-15
} -returnCodes error -match glob -result {couple: the F table has no holding resistance*}

test classes-1.7 {a second slew crossing before the threshold crossing fails} -body {
    set table [tail_table rise]
    dict set table thigh {2e-10 2e-10 2e-10 2e-10}
    ::elcouple::couple::recrossing $table $rise 100e-15 [one 40e-15 {start 4e-10 end 5e-10 from 1.8 to 0}] 50.0 150e-15
} -returnCodes error -match glob -result {couple: the second slew crossing*}

# F table whose crossings differ at every load: 50% at 300, 400 and 520 ps, 80% at 460, 600 and 790 ps
proc sloped_table {} {
    dict create grid {100e-15 200e-15 300e-15} tlow {1.4e-10 1.9e-10 2.5e-10} \
        tmid {3e-10 4e-10 5.2e-10} thigh {4.6e-10 6e-10 7.9e-10} tstart {4e-11 6e-11 9e-11} final 1000.0
}

test classes-1.8 {off the grid in the last interval the margin follows the interpolated crossings} -body {
    # At 250 fF: tth 460 ps and t80 695 ps, so tau = 235 ps / ln 2.5; an opposite ramp from 560 to 660 ps
    set tau [expr {235.0 / log(2.5)}]
    set hand [expr {(1.8 - 0.9 * exp(-200.0 / $tau) - 0.72 * (1.0 - exp(-100.0 / 140.0)) - 0.9) / 1.8}]
    set ramp {start 5.6e-10 end 6.6e-10 from 1.8 to 0}
    near [::elcouple::couple::recrossing [sloped_table] $rise 100e-15 [one 40e-15 $ramp] 50.0 250e-15] $hand 1e-9
} -result 1

test classes-1.9 {between grid points the margin follows the interpolated crossings} -body {
    # At 150 fF: tth 350 ps and t80 530 ps, so tau = 180 ps / ln 2.5; an opposite ramp from 450 to 550 ps
    set tau [expr {180.0 / log(2.5)}]
    set hand [expr {(1.8 - 0.9 * exp(-200.0 / $tau) - 0.72 * (1.0 - exp(-100.0 / 140.0)) - 0.9) / 1.8}]
    set ramp {start 4.5e-10 end 5.5e-10 from 1.8 to 0}
    near [::elcouple::couple::recrossing [sloped_table] $rise 100e-15 [one 40e-15 $ramp] 50.0 150e-15] $hand 1e-9
} -result 1

# End of the aggressor in the victim's window
puts "classes: aggressor end in the window"

test classes-2.1 {an aggressor ending at ts is at 0 and one ending at tth at 1} -body {
    set table [tail_table rise]
    list [near [::elcouple::couple::place_end $table $rise [one 0 {start 0 end 4e-11 from 0 to 1.8}] 50.0 150e-15] 0.0] \
        [near [::elcouple::couple::place_end $table $rise [one 0 {start 0 end 3e-10 from 0 to 1.8}] 50.0 150e-15] 1.0] \
        [near [::elcouple::couple::place_end $table $rise [one 0 {start 0 end 1.3e-10 from 0 to 1.8}] 50.0 150e-15] [expr {90.0 / 260.0}]]
} -result {1 1 1}

test classes-2.1.1 {the window follows the interpolated start and crossing off the grid and in the last interval} -body {
    # At 150 fF the window is [50, 350] ps, at 250 fF it is [75, 460] ps
    set table [sloped_table]
    list [near [::elcouple::couple::place_end $table $rise [one 0 {start 0 end 2e-10 from 0 to 1.8}] 50.0 150e-15] 0.5] \
        [near [::elcouple::couple::place_end $table $rise [one 0 {start 0 end 2.675e-10 from 0 to 1.8}] 50.0 250e-15] 0.5] \
        [near [::elcouple::couple::place_end $table $rise [one 0 {start 0 end 4.6e-10 from 0 to 1.8}] 50.0 250e-15] 1.0]
} -result {1 1 1}

test classes-2.2 {an empty window fails} -body {
    set table [tail_table rise]
    dict set table tstart {3e-10 3e-10 3e-10 3e-10}
    ::elcouple::couple::place_end $table $rise [one 0 {start 0 end 1e-10 from 0 to 1.8}] 50.0 150e-15
} -returnCodes error -match glob -result {couple: the decoupled window*}

# Bracket against the top of the F grid
puts "classes: bracket and grid"

test classes-2.3 {a bracket top 1.4e-6 over the grid's last point is kept, one 9e-6 over fails} -body {
    # Cv 100 fF and Cx 40 fF give Cmax = 100 + 3 * 40 = 220 fF at 50%
    set table [dict create grid {1e-15 100e-15 219.9997e-15}]
    set kept [catch {::elcouple::couple::Bracket $table $rise 100e-15 {40e-15} 50.0}]
    set table [dict create grid {1e-15 100e-15 219.998e-15}]
    set refused [catch {::elcouple::couple::Bracket $table $rise 100e-15 {40e-15} 50.0} message]
    list $kept $refused [string match {couple: the bracket top*} $message]
} -result {0 1 1}

test classes-2.4 {every F grid reaches the bracket top of each threshold once written to six digits} -body {
    set missing {}
    foreach cv {28.2307e-15 95.9845e-15 99.4115e-15} cx {26.1218e-15 88.814e-15 88.1162e-15} {
        foreach levels [list $rise $fall] {
            set table [dict create grid [::elcouple::couple::grid $cv $cx $levels]]
            foreach pct {20.0 50.0 80.0} {
                if {[catch {::elcouple::couple::Bracket $table $levels $cv $cx $pct}]} {
                    lappend missing $cv/$pct
                }
            }
        }
    }
    set missing
} -result {}

# Study files and scopes
puts "classes: studies"

# Write a study of one development and one validation net beside the committed development and validation points
proc write_study {name nets {ci {net v1 arrivals 8}} {limit 1e-12} {slews 80e-12} {aggressors {none {no aggressor study}}}} {
    set folder [::tcltest::temporaryDirectory]
    set channel [open [file join $::elcouple::home studies lpflow_isobufsrc_8.points.csv]]
    set points [lsearch -all -inline -regexp [split [read $channel] \n] {^(set|development|validation),}]
    close $channel
    set channel [open [file join $folder probe.points.csv] w]
    puts $channel [join $points \n]
    close $channel
    set path [file join $folder $name.study]
    set channel [open $path w]
    puts $channel "cell lpflow_isobufsrc_8\narc A\ninput_slew 100e-12\nclip {corner ss_100C_1v60 limit $limit edge rise}"
    puts $channel "wires {}\nnets {$nets}\ndevelopment {slews {40e-12}}\nvalidation {slews {$slews} seed 1 judged {}}"
    puts $channel "ci {$ci}\npoints probe.points.csv\nclasses probe.classes.csv\naggressors [list $aggressors]"
    close $channel
    return $path
}

set development {d1 {set development layer met2 spacing min length 500 rv 446 cv 56e-15 cx 52e-15}}
set validation {v1 {set validation layer met2 spacing min length 501 rv 447 cv 56.1e-15 cx 52.1e-15}}

test classes-3.1 {both committed studies load with seven development and four validation nets} -body {
    set counts {}
    foreach cell {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} {
        set study [::elcouple::study::of $cell]
        lappend counts [llength [::elcouple::study::nets $study development]] \
            [llength [::elcouple::study::nets $study validation]] \
            [dict get $study nets [dict get $study ci net] set]
    }
    set counts
} -result {7 4 validation 7 4 validation}

test classes-3.2 {the ci scope runs one validation net with its first 8 arrivals, studies every net} -body {
    set study [::elcouple::study::of lpflow_isobufsrc_8]
    set ci [::elcouple::study::plan $study ci]
    set all [::elcouple::study::plan $study studies]
    list [dict size $ci] [llength [dict get [lindex $ci 1] arrivals]] \
        [expr {[dict get [lindex $ci 1] arrivals] eq [lrange [dict get $study arrivals validation] 0 7]}] \
        [dict size $all] [dict size [::elcouple::study::plan $study development]]
} -result {1 8 1 15 7}

test classes-3.3 {a validation net equal to a development net fails} -body {
    set path [write_study same "$development v1 {set validation layer met2 spacing min length 500 rv 446 cv 56e-15 cx 52e-15}"]
    ::elcouple::study::load $path
} -returnCodes error -match glob -result {*validation net v1 equals development net d1}

test classes-3.4 {a net just past the sizing clip fails, one at it loads} -body {
    # Cv + 3 Cx of v1 is 56.1 + 156.3 = 212.4 fF
    list [catch {::elcouple::study::load [write_study tight "$development $validation" {net v1 arrivals 8} 212.3e-15]}] \
        [catch {::elcouple::study::load [write_study loose "$development $validation" {net v1 arrivals 8} 212.4e-15]}]
} -result {1 0}

test classes-3.5 {a development net for CI fails} -body {
    ::elcouple::study::load [write_study devci "$development $validation" {net d1 arrivals 8}]
} -returnCodes error -match glob -result {*names no validation net for CI}

test classes-3.6 {CI asking for 13 of 12 arrivals fails} -body {
    ::elcouple::study::load [write_study many "$development $validation" {net v1 arrivals 13}]
} -returnCodes error -match glob -result {*asks CI for arrivals '13' of 12}

test classes-3.7 {a net on an unknown layer or without a Cx fails} -body {
    list [catch {::elcouple::study::load [write_study layer "$development v1 {set validation layer met9 spacing min length 1 rv 1 cv 1e-15 cx 1e-15}"]}] \
        [catch {::elcouple::study::load [write_study nocx "$development v1 {set validation layer met2 spacing min length 1 rv 1 cv 1e-15}"]}]
} -result {1 1}

test classes-3.9 {a net named twice fails} -body {
    ::elcouple::study::load [write_study twice "$development $validation v1 {set validation layer met3 spacing min length 300 rv 47 cv 36e-15 cx 33e-15}"]
} -returnCodes error -match glob -result {*names a net more than once}

test classes-3.10 {two slews of a set that round to the same ps fail, two a ps apart load} -body {
    set nets "$development $validation"
    list [catch {::elcouple::study::load [write_study slews $nets {net v1 arrivals 8} 1e-12 {108.0e-12 108.4e-12}]} message] \
        [string match {*two validation slews that round to 108 ps*} $message] \
        [catch {::elcouple::study::load [write_study slews $nets {net v1 arrivals 8} 1e-12 {108e-12 109e-12}]}]
} -result {1 1 0}

test classes-3.11 {a key given twice fails} -body {
    set path [write_study keys "$development $validation"]
    set channel [open $path a]
    puts $channel "arc SLEEP"
    close $channel
    ::elcouple::study::load $path
} -returnCodes error -match glob -result {*gives a key more than once}

test classes-3.12 {the aggressor study is a file or a reason, and anything else fails} -body {
    set nets "$development $validation"
    set result {}
    foreach aggressors {{file other.aggressors} {none {not drawn}} {} {none {}} {file} {file a.aggressors none b} {link a.aggressors}} {
        lappend result [catch {::elcouple::study::load [write_study several $nets {net v1 arrivals 8} 1e-12 80e-12 $aggressors]} message]
    }
    lappend result [string match "study: * gives aggressors 'link a.aggressors', neither 'file NAME' nor 'none REASON'" $message]
} -result {0 0 1 1 1 1 1 1}

test classes-3.13 {the committed cells with an aggressor study are the two that have one} -body {
    lmap cell [::elcouple::cells::names] {
        list [::elcouple::study::has_aggressors $cell reason] $reason
    }
} -result {{0 {no aggressor study is drawn for this cell yet}} {1 {}} {1 {}} {0 {no aggressor study is drawn for this cell yet}} {0 {no aggressor study is drawn for this cell yet}}}

test classes-3.14 {asking for the aggressor study of a cell without one fails with its reason} -body {
    ::elcouple::study::aggressors_of lpflow_inputiso1p_1
} -returnCodes error -result {study: lpflow_inputiso1p_1 has no aggressor study: no aggressor study is drawn for this cell yet}

test classes-3.8 {an unknown scope fails} -body {
    ::elcouple::study::plan [::elcouple::study::of lpflow_isobufsrc_8] nightly
} -returnCodes error -match glob -result {study: scope 'nightly'*}

foreach name {same tight loose devci many layer nocx twice slews keys several} {
    file delete [file join [::tcltest::temporaryDirectory] $name.study]
}
file delete [file join [::tcltest::temporaryDirectory] probe.points.csv]

# A late opposite aggressor after the victim has switched, against its coupled run
puts "classes: late opposite aggressor on the 0.8 mm met2 net"

# Size, hold and sweep F for the net of Rv 700 ohm, Cv 110 fF and Cx 90 fF, then run its coupled point
proc late_case {} {
    global late
    if {[info exists late]} {
        return $late
    }
    set build [file join [::tcltest::temporaryDirectory] classes-late]
    ::elcouple::run::configure -build $build -jobs 2 -progress none
    set body [dict create arc A input_slew 100e-12 \
        nets {n1 {set development layer met2 spacing min length 800 rv 700 cv 110e-15 cx 90e-15}}]
    set contexts {}
    foreach edge {rise fall} {
        set base [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_clkbufkapwr_4 $body $edge]
        dict set contexts lpflow_clkbufkapwr_4,$edge,n1 [::elcouple::couple::net_context $base $body n1]
    }
    set contexts [::elcouple::couple::sweep [::elcouple::couple::size $contexts]]
    set context [dict get $contexts lpflow_clkbufkapwr_4,rise,n1]
    set levels [dict get $context levels]

    # Falling 80 ps aggressor at 0.7 victim transition times after the quiet 50% crossing
    set arrival [expr {[dict get $context quiet_delay] + 0.7 * [dict get $context transition]}]
    set deck [::elcouple::couple::coupled $context late 80e-12 opposite [list $arrival]]
    set half [expr {[dict get $deck full] / 2.0}]
    set ramp [dict create start [expr {$arrival - $half}] end [expr {$arrival + $half}] \
        from [dict get $deck ramp_from] to [dict get $deck ramp_to]]
    set model [::elcouple::couple::decide [dict get $context table] $levels 110e-15 [one 90e-15 $ramp] 50.0]
    set measured [::elcouple::couple::point [dict get [::elcouple::run::sessions [list $deck]] late] 0 $levels]
    file delete -force $build
    set late [dict create model $model measured $measured quiet [dict get $context quiet_delay] \
        tth [::elcouple::miller::interp [dict get $context table grid] [dict get $context table tmid] \
            [dict get $model solution ceff]]]
    return $late
}

test classes-4.1 {the aggressor starts after tth, so g is flat at Cv + Cx with one root and no start offset} -body {
    set case [late_case]
    set model [dict get $case model]
    list [dict get $model changes] [near [dict get $model solution ceff] 200e-15 1e-3] \
        [expr {abs([dict get $model start_share]) < 1e-6}] [expr {[dict get $model place] > 1.0}]
} -result {1 1 1 1}

test classes-4.2 {the recrossing model brings the victim back across 50% and names the class} -body {
    set model [dict get [late_case] model]
    list [expr {[dict get $model margin] < 0}] [dict get $model class]
} -result {1 recrossing}

test classes-4.3 {the coupled run dips below 50% and crosses again about 50% later, recorded beside the model} -body {
    set case [late_case]
    set measured [dict get $case measured]
    set error [expr {([dict get $case tth] - [dict get $measured delay]) / [dict get $measured delay]}]
    puts "classes: decoupled [format %.1f [expr {[dict get $case tth] * 1e12}]] ps, coupled last crossing [format %.1f [expr {[dict get $measured delay] * 1e12}]] ps, error [format %.1f [expr {100 * $error}]]%"
    list [dict get $measured crossings] [::elcouple::couple::measured_class [dict get $measured deviation] [dict get $measured crossings]] \
        [expr {$error < -0.4}]
} -result {2 recrossing 1}

cleanupTests
