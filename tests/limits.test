# Limits of the driven nets, solvers, sizing stop and pending list

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

namespace eval ::limits {
    variable cases [file join [file dirname [file normalize [info script]]] cases limits]
    variable header [::elcouple::kit::check sky130A tt_025C_1v80]
    variable rise [::elcouple::couple::levels $header 1.8 rise]

    # Figures that the stand-in class decision gives each net, and the arguments it was called with
    variable figures {}
    variable calls {}

    # Capacitances at which the stand-in map of a case was evaluated
    variable evaluated {}
}

proc ::limits::near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# Crossing table of a rising net whose crossings do not move with the load
proc ::limits::flat {probe} {
    variable rise
    set grid {1e-15 100e-15 200e-15 300e-15 400e-15}
    set table [dict create probe $probe grid $grid resistance 1000.0 final 1000.0]
    foreach {column time} {p5 40e-12 p10 50e-12 p20 70e-12 p50 120e-12 p80 200e-12 p90 260e-12 p95 320e-12
            tlow 70e-12 tmid 120e-12 thigh 200e-12} {
        dict set table $column [lrepeat [llength $grid] $time]
    }
    dict set table tstart [lrepeat [llength $grid] [::elcouple::couple::start $rise 70e-12 200e-12]]
    return $table
}

# Crossing table of a rising net at 100 fF and 300 fF, every crossing later at the larger load
proc ::limits::sloped {probe} {
    dict create probe $probe grid {100e-15 300e-15} resistance 1000.0 final 1000.0 \
        p5 {40e-12 60e-12} p10 {50e-12 80e-12} p20 {70e-12 110e-12} p50 {120e-12 200e-12} \
        p80 {200e-12 330e-12} p90 {260e-12 430e-12} p95 {320e-12 520e-12} \
        tlow {70e-12 110e-12} tmid {120e-12 200e-12} thigh {200e-12 330e-12}
}

# Context of one rising net of a study of driven nets
proc ::limits::member {study net cv neighbours table} {
    variable rise
    set coupling 0.0
    dict for {other cx} $neighbours {
        set coupling [expr {$coupling + $cx}]
    }
    dict create cell lpflow_isobufsrc_8 study $study member $net net $study.$net levels $rise \
        cv $cv cx $coupling neighbours $neighbours table $table
}

# Contexts of a pair of nets, 100 fF each and 50 fF apart
proc ::limits::pair {} {
    dict create lpflow_isobufsrc_8,rise,two.n1 [member two n1 100e-15 {n2 50e-15} [flat n1]] \
        lpflow_isobufsrc_8,rise,two.n2 [member two n2 100e-15 {n1 50e-15} [flat n2]]
}

# Contexts of a row of three nets, the middle one coupled to both others
proc ::limits::row {} {
    dict create lpflow_isobufsrc_8,rise,three.n1 [member three n1 100e-15 {n2 50e-15} [flat n1]] \
        lpflow_isobufsrc_8,rise,three.n2 [member three n2 100e-15 {n1 50e-15 n3 50e-15} [flat n2]] \
        lpflow_isobufsrc_8,rise,three.n3 [member three n3 100e-15 {n2 50e-15} [flat n3]]
}

# Every net rising at once
proc ::limits::together {nets} {
    set case {}
    foreach net $nets {
        dict set case $net {edge rise skew 0.0}
    }
    return $case
}

# Class decision of one net from the figures a test gives it, through the project's own classify
proc ::limits::decide {table levels cv aggressors pct {above error} {guard {}}} {
    variable figures
    variable calls
    lappend calls [list above $above guard $guard]
    set given [dict merge {share 0.0 margin 1.0 outside 0 betas 0.0} [dict get $figures [dict get $table probe]]]
    set class [::elcouple::couple::classify [dict get $given share] 1 [dict get $given margin] 2.0 $guard]
    dict create changes 1 solution [dict create outside [dict get $given outside] betas [dict get $given betas] \
        ceff 150e-15] \
        plain {outside 1} start_share [dict get $given share] margin [dict get $given margin] place 2.0 \
        class $class
}

# Put the stand-in class decision in place of the project's
set limitsDecide {
    rename ::elcouple::couple::decide ::elcouple::couple::LimitsParkedDecide
    proc ::elcouple::couple::decide {args} {
        ::limits::decide {*}$args
    }
    set ::limits::calls {}
}
set limitsRestore {
    rename ::elcouple::couple::decide {}
    rename ::elcouple::couple::LimitsParkedDecide ::elcouple::couple::decide
}

# Solve a case and give each net's class and the neighbour it leans on
proc ::limits::lean {contexts study given {tmid {}}} {
    set ::limits::figures $given
    if {$tmid ne {}} {
        dict set contexts lpflow_isobufsrc_8,rise,$study.n1 table tmid [lrepeat 5 $tmid]
    }
    set nets [lsort -unique [dict keys $given]]
    set answer [::elcouple::drivers::solve $contexts $study [together $nets]]
    set result {}
    dict for {net model} [dict get $answer nets] {
        lappend result $net [dict get $model class] \
            [expr {[dict exists $model leaning] ? [dict get $model leaning] : "-"}]
    }
    return $result
}

# Start of n2's own waveform, where n1's window must end for n1 to lean on it
proc ::limits::start {} {
    set context [dict get [pair] lpflow_isobufsrc_8,rise,two.n2]
    dict get [::elcouple::drivers::wave $context 150e-15 0.0] start
}

puts "limits: a driven net leaning on a neighbour"

test limits-1.1 {a factor of exactly 0.1 on a neighbour that starts 3.51% off its rail before tth leans, 0.0999 does not} -setup $limitsDecide -body {
    list [::limits::lean [::limits::pair] two {n1 {betas 0.1} n2 {share 0.0351}}] \
        [::limits::lean [::limits::pair] two {n1 {betas 0.0999} n2 {share 0.0351}}]
} -cleanup $limitsRestore -result {{n1 nonzero_start n2 n2 nonzero_start -} {n1 quiet - n2 nonzero_start -}}

test limits-1.2 {a factor of -0.1 leans as 0.1 does, and -0.0999 does not} -setup $limitsDecide -body {
    list [::limits::lean [::limits::pair] two {n1 {betas -0.1} n2 {share 0.0351}}] \
        [::limits::lean [::limits::pair] two {n1 {betas -0.0999} n2 {share 0.0351}}]
} -cleanup $limitsRestore -result {{n1 nonzero_start n2 n2 nonzero_start -} {n1 quiet - n2 nonzero_start -}}

test limits-1.3 {a neighbour exactly 3.5% off its rail is not leant on, 3.51% of either sign is} -setup $limitsDecide -body {
    list [::limits::lean [::limits::pair] two {n1 {betas 0.1} n2 {share 0.035}}] \
        [::limits::lean [::limits::pair] two {n1 {betas 0.1} n2 {share -0.035}}] \
        [::limits::lean [::limits::pair] two {n1 {betas 0.1} n2 {share -0.0351}}]
} -cleanup $limitsRestore -result {{n1 quiet - n2 quiet -} {n1 quiet - n2 quiet -} {n1 nonzero_start n2 n2 nonzero_start -}}

test limits-1.4 {a neighbour that starts exactly at tth is not leant on, one that starts 1 fs before it is} -setup $limitsDecide -body {
    set limitsStart [::limits::start]
    list [::limits::lean [::limits::pair] two {n1 {betas 0.1} n2 {share 0.0351}} $limitsStart] \
        [::limits::lean [::limits::pair] two {n1 {betas 0.1} n2 {share 0.0351}} [expr {$limitsStart + 1e-15}]]
} -cleanup $limitsRestore -result {{n1 quiet - n2 nonzero_start -} {n1 nonzero_start n2 n2 nonzero_start -}}

test limits-1.5 {the middle net of a row leans on whichever neighbour qualifies, in both orders} -setup $limitsDecide -body {
    list [::limits::lean [::limits::row] three {n1 {share 0.0351} n2 {betas {0.1 0.1}} n3 {}}] \
        [::limits::lean [::limits::row] three {n1 {} n2 {betas {0.1 0.1}} n3 {share 0.0351}}] \
        [::limits::lean [::limits::row] three {n1 {share 0.0351} n2 {betas {0.0999 0.1}} n3 {}}] \
        [::limits::lean [::limits::row] three {n1 {} n2 {betas {0.1 0.0999}} n3 {share 0.0351}}]
} -cleanup $limitsRestore -result {{n1 nonzero_start - n2 nonzero_start n1 n3 quiet -} {n1 quiet - n2 nonzero_start n3 n3 nonzero_start -} {n1 nonzero_start - n2 quiet - n3 quiet -} {n1 quiet - n2 quiet - n3 nonzero_start -}}

test limits-1.6 {a net outside the model keeps its class and leans on no neighbour} -setup $limitsDecide -body {
    ::limits::lean [::limits::pair] two {n1 {betas 0.5 outside 1} n2 {share 0.2}}
} -cleanup $limitsRestore -result {n1 quiet - n2 nonzero_start -}

puts "limits: recrossing guard of driven nets"

test limits-2.1 {a driven net's margin just under 15% of VDD is recrossing, at and just over it is quiet} -setup $limitsDecide -body {
    list [::limits::lean [::limits::pair] two {n1 {margin 0.1499} n2 {margin 0.15}}] \
        [::limits::lean [::limits::pair] two {n1 {margin 0.1501} n2 {margin 0.1499}}]
} -cleanup $limitsRestore -result {{n1 recrossing - n2 quiet -} {n1 quiet - n2 recrossing -}}

test limits-2.2 {a margin of 12% that the single-net guard of 10% passes is recrossing on a driven net} -setup $limitsDecide -body {
    set limitsClasses [::limits::lean [::limits::pair] two {n1 {margin 0.12} n2 {}}]
    list $limitsClasses [lsort -unique $::limits::calls] [::elcouple::couple::classify 0.0 1 0.12 2.0]
} -cleanup $limitsRestore -result {{n1 recrossing - n2 quiet -} {{above outside guard 0.15}} quiet}

puts "limits: Newton-Raphson's restart from Cmax"

# Map of a pair whose n1 climbs 2% and 0.15 fF a step below REACH, and n2 rests at its grounded load
#
# Below REACH the Newton-Raphson step points away from the root, so every step is the plain update.
# At and above REACH, g of n1 is ROOT, or with JUMP it falls back below REACH, so that no start converges.
proc ::limits::climb {reach root jump members capacitances} {
    variable evaluated
    lappend evaluated $capacitances
    lassign $capacitances first second
    if {$first < $reach} {
        set next [expr {$first + 0.15e-15 + 0.02 * $first}]
    } elseif {$jump} {
        set next [expr {$first - 0.15e-15 - 0.02 * $first}]
    } else {
        set next $root
    }
    list $next 150e-15
}

# Plain iterates of n1 from its grounded load of 150 fF
proc ::limits::climbed {count} {
    set value 150e-15
    set values [list $value]
    for {set step 1} {$step <= $count} {incr step} {
        set value [expr {$value + 0.15e-15 + 0.02 * $value}]
        lappend values $value
    }
    return $values
}

# Solve the pair on the climbing map, and tell whether n1 was ever evaluated at its Cmax
proc ::limits::restart {reach jump} {
    variable evaluated
    variable rise
    set evaluated {}
    set ::limits::figures {n1 {} n2 {}}
    proc ::elcouple::drivers::g {members capacitances} \
        "::limits::climb $reach 240e-15 $jump \$members \$capacitances"
    set answer [::elcouple::drivers::solve [pair] two [together {n1 n2}]]
    set cmax [lindex [::elcouple::couple::Bracket [flat n1] $rise 100e-15 {50e-15} 50.0] 1]
    set restarted [expr {[lsearch -exact [lmap point $evaluated {lindex $point 0}] $cmax] >= 0}]
    set nr [dict get $answer nr]
    list [dict get $nr converged] [dict get $nr iterations] $restarted [lindex [dict get $nr root] 0]
}

set limitsMap {
    rename ::elcouple::drivers::g ::elcouple::drivers::LimitsParkedG
}
set limitsMapRestore {
    rename ::elcouple::drivers::g {}
    rename ::elcouple::drivers::LimitsParkedG ::elcouple::drivers::g
}

test limits-3.1 {Newton-Raphson converging on its 20th iteration from Cv + Cx is not started again} -setup "$limitsDecide\n$limitsMap" -body {
    # The 19th plain iterate passes REACH, and one step from there reaches the root
    set limitsClimb [::limits::climbed 20]
    lassign [::limits::restart [expr {sqrt([lindex $limitsClimb 18] * [lindex $limitsClimb 19])}] 0] \
        limitsConverged limitsIterations limitsRestarted limitsRoot
    list $limitsConverged $limitsIterations $limitsRestarted [::limits::near $limitsRoot 240e-15]
} -cleanup "$limitsMapRestore\n$limitsRestore" -result {1 20 0 1}

test limits-3.2 {Newton-Raphson needing a 21st iteration is started again from Cmax, counting both starts} -setup "$limitsDecide\n$limitsMap" -body {
    # The 20th plain iterate passes REACH, too late, so one step from Cmax reaches the root
    set limitsClimb [::limits::climbed 20]
    lassign [::limits::restart [expr {sqrt([lindex $limitsClimb 19] * [lindex $limitsClimb 20])}] 0] \
        limitsConverged limitsIterations limitsRestarted limitsRoot
    list $limitsConverged $limitsIterations $limitsRestarted [::limits::near $limitsRoot 240e-15]
} -cleanup "$limitsMapRestore\n$limitsRestore" -result {1 21 1 1}

test limits-3.3 {a case where neither start converges stops at the combined limit of 40} -setup "$limitsDecide\n$limitsMap" -body {
    # n1 passes REACH on its 11th plain update, and g there sends it back below REACH
    set limitsClimb [::limits::climbed 20]
    list [lrange [::limits::restart [expr {sqrt([lindex $limitsClimb 10] * [lindex $limitsClimb 11])}] 1] 0 2] \
        $::elcouple::drivers::newtonLimit
} -cleanup "$limitsMapRestore\n$limitsRestore" -result {{0 40 1} 40}

# Stage row of a driven net with a Newton-Raphson count, with or without a Ceff
proc ::limits::newtonRow {iterations ceff} {
    dict create cell lpflow_isobufsrc_8 corner tt_025C_1v80 edge rise set validation net two.n1 point 0 \
        nr_iterations $iterations ceff_ff $ceff
}

test limits-3.4 {the driver report takes 40 iterations without a Ceff and refuses 41, or 39 without a Ceff} -body {
    list [::elcouple::report::Newton 1 [::limits::newtonRow 40 {}]] \
        [::elcouple::report::Newton 1 [::limits::newtonRow 40 150.0000]] \
        [catch {::elcouple::report::Newton 1 [::limits::newtonRow 41 150.0000]}] \
        [catch {::elcouple::report::Newton 1 [::limits::newtonRow 39 {}]}]
} -result {{40 0} {40 1} 1 1}

puts "limits: plain update after ten halvings"

# Map of one net whose f falls 10 fF over 800 fF from 100 fF, but only up to REACH past 100 fF,
# and beyond that is -0.2 C, larger in share than at the start
proc ::limits::stretch {reach capacitances} {
    set x [expr {[lindex $capacitances 0] / 1e-15}]
    if {$x - 100.0 <= $reach} {
        set residual [expr {10.0 - 10.0 / 800.0 * ($x - 100.0)}]
    } else {
        set residual [expr {-0.2 * $x}]
    }
    list [expr {($x + $residual) * 1e-15}]
}

# One Newton-Raphson iteration from 100 fF
proc ::limits::halved {reach} {
    set saved $::elcouple::miller::limit
    dict set ::elcouple::miller::limit newton 1
    try {
        set result [::elcouple::miller::newton_all [list ::limits::stretch $reach] {1e-15} {1000e-15} {100e-15}]
    } finally {
        set ::elcouple::miller::limit $saved
    }
    list [dict get $result converged] [dict get $result iterations] [lindex [dict get $result root] 0]
}

test limits-4.1 {a step that reduces the residual only at the tenth halving is taken} -body {
    # The full step is 800 fF, and 800 fF / 1024 = 0.78125 fF lies inside a 1 fF reach
    lassign [::limits::halved 1.0] limitsConverged limitsIterations limitsRoot
    list $limitsConverged $limitsIterations [::limits::near $limitsRoot 100.78125e-15]
} -result {0 1 1}

test limits-4.2 {a step that would need an eleventh halving gives way to the plain update} -body {
    # 0.78125 fF lies past a 0.6 fF reach, so the plain update C + f = 110 fF is taken
    lassign [::limits::halved 0.6] limitsConverged limitsIterations limitsRoot
    list $limitsConverged $limitsIterations [::limits::near $limitsRoot 110e-15]
} -result {0 1 1}

puts "limits: glitch on each neighbour of a middle net"

# Members of a row of three nets, n2 switching first, with the neighbours that n2 sees
proc ::limits::members {neighbours} {
    dict create \
        n1 [dict create context [member three n1 80e-15 {n2 60e-15} [sloped n1]] skew 200e-12 edge rise] \
        n2 [dict create context [member three n2 90e-15 $neighbours [sloped n2]] skew 0.0 edge rise] \
        n3 [dict create context [member three n3 70e-15 {n2 40e-15} [sloped n3]] skew 150e-12 edge rise]
}

test limits-5.1 {each neighbour of a middle net carries only its own neighbours' glitch, as when built alone} -body {
    set limitsLoads {n1 150e-15 n2 180e-15 n3 120e-15}
    set limitsBoth [::elcouple::drivers::aggressors [::limits::members {n1 60e-15 n3 40e-15}] n2 $limitsLoads]
    set limitsFirst [::elcouple::drivers::aggressors [::limits::members {n1 60e-15}] n2 $limitsLoads]
    set limitsSecond [::elcouple::drivers::aggressors [::limits::members {n3 40e-15}] n2 $limitsLoads]
    set limitsGlitch [lmap limitsAggressor $limitsBoth {
        set limitsWave [dict get $limitsAggressor wave]
        format %.3f [::elcouple::couple::level $limitsWave [dict get $limitsWave start]]
    }]
    puts "limits: n1 and n3 stand at $limitsGlitch V at their own starts"
    list [llength $limitsBoth] [expr {[lindex $limitsBoth 0] eq [lindex $limitsFirst 0]}] \
        [expr {[lindex $limitsBoth 1] eq [lindex $limitsSecond 0]}] \
        [expr {min([lindex $limitsGlitch 0], [lindex $limitsGlitch 1]) > 0.1}]
} -result {2 1 1 1}

puts "limits: the stage's stop on Cv + 3 Cx"

# Results of a sizing sweep of an RC output of DRIVE ohm, and of the holding deck
proc ::limits::sessions {drive decks} {
    set ln4 [expr {log(4.0)}]
    set results {}
    foreach deck $decks {
        set name [dict get $deck name]
        if {[string match *.hold $name]} {
            dict set results $name {vlow -0.029 vhigh 0.029}
            continue
        }
        set values {}
        set index 0
        foreach load $::elcouple::couple::sizingLoads {
            set slew [expr {$drive * $load * $ln4}]
            dict set values tin_$index 1.0e-9
            dict set values tlow_$index 1.03e-9
            dict set values tmid_$index [expr {1.03e-9 + $slew / 2.0}]
            dict set values thigh_$index [expr {1.03e-9 + $slew}]
            incr index
        }
        dict set results $name $values
    }
    return $results
}

# Size one rising net on the sizing results of an RC output
proc ::limits::size {drive cv cx} {
    proc ::elcouple::run::sessions {decks} "::limits::sessions $drive \$decks"
    set context [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_isobufsrc_8 {arc A input_slew 100e-12} rise]
    foreach {key value} [list rv 100.0 cv $cv cx $cx net probe] {
        dict set context $key $value
    }
    dict get [::elcouple::couple::size [dict create lpflow_isobufsrc_8,rise,probe $context]] \
        lpflow_isobufsrc_8,rise,probe sizing limit
}

set limitsSessions {
    rename ::elcouple::run::sessions ::elcouple::run::LimitsParkedSessions
}
set limitsSessionsRestore {
    rename ::elcouple::run::sessions {}
    rename ::elcouple::run::LimitsParkedSessions ::elcouple::run::sessions
}

test limits-6.1 {Cv + 3 Cx exactly at the load where the slew reaches 1.5 ns passes, 1 ppb past it stops} -setup $limitsSessions -body {
    # 1000 ohm reaches 1.5 ns at 1.5 ns / (1000 ln 4) = 1.08202 pF, between the 0.8 pF and 1.2 pF loads
    set limitsLimit [::limits::size 1000.0 100e-15 100e-15]
    set limitsCv [expr {$limitsLimit - 3 * 100e-15}]
    list [::limits::near $limitsLimit 1.08202e-12 1e-5] [expr {$limitsCv + 3 * 100e-15 == $limitsLimit}] \
        [::limits::near [::limits::size 1000.0 $limitsCv 100e-15] $limitsLimit] \
        [catch {::limits::size 1000.0 [expr {$limitsCv * (1 + 1e-9)}] 100e-15} limitsMessage] $limitsMessage
} -cleanup $limitsSessionsRestore -match glob -result {1 1 1 1 {couple: net probe of lpflow_isobufsrc_8 asks for Cv + 3 Cx = * F, beyond the rise limit 1.08202*e-12 F where the output slew reaches 1.5 ns}}

test limits-6.2 {an edge below 1.5 ns at every load stops just past the largest load, 1.2 pF} -setup $limitsSessions -body {
    set limitsCv [expr {1.2e-12 - 3 * 100e-15}]
    list [expr {$limitsCv + 3 * 100e-15 == 1.2e-12}] [::limits::size 500.0 $limitsCv 100e-15] \
        [catch {::limits::size 500.0 [expr {$limitsCv * (1 + 1e-9)}] 100e-15}]
} -cleanup $limitsSessionsRestore -result {1 1.2e-12 1}

puts "limits: pending list"

test limits-7.1 {a pending list with a blank first line gives the items of each check} -body {
    set limitsPending [file join $::limits::cases pending_blank_first]
    lmap limitsCheck {views aggressor_views driver_views} {::elcouple::csv::leftout $limitsPending $limitsCheck}
} -result {{lpflow_isobufsrc_8/tt_025C_1v80/rise lpflow_lsbuf_lh_isowell_4/tt_025C_1v80_lowlv_1v20/fall} lpflow_isobufsrc_8/ss_100C_1v60/fall row4/tt_025C_1v80/rise}

test limits-7.2 {a comment with no space after its mark leaves nothing out} -body {
    set limitsPending [file join $::limits::cases pending_hash_comment]
    list [::elcouple::csv::leftout $limitsPending] [::elcouple::csv::leftout $limitsPending driver_views]
} -result {lpflow_isobufsrc_8/tt_025C_1v80/rise {}}

test limits-7.3 {every cell and corner, and every driver study, is taken} -setup {
    set limitsPending [file join [::tcltest::temporaryDirectory] limits_every_pending]
    set limitsLines {}
    foreach limitsCorner [::elcouple::corners::names] {
        foreach limitsCell [::elcouple::cells::names] {
            lappend limitsLines "views:$limitsCell/$limitsCorner/rise  listed to read it back"
        }
        foreach limitsStudy [dict keys [dict get [::elcouple::study::drivers_of] studies]] {
            lappend limitsLines "driver_views:$limitsStudy/$limitsCorner/fall  listed to read it back"
        }
    }
    set limitsChannel [open $limitsPending w]
    puts $limitsChannel [join $limitsLines \n]
    close $limitsChannel
} -body {
    list [llength [::elcouple::csv::leftout $limitsPending]] [llength [::elcouple::csv::leftout $limitsPending driver_views]] \
        [lindex [::elcouple::csv::leftout $limitsPending driver_views] end]
} -cleanup {
    file delete $limitsPending
} -result {20 8 row4/tt_025C_1v80_lowlv_1v20/fall}

test limits-7.4 {a cell name without its last underscore fails, naming its line} -body {
    ::elcouple::csv::leftout [file join $::limits::cases pending_unknown_cell]
} -returnCodes error -match glob -result {csv: */pending_unknown_cell line 2 item 'lpflow_isobufsrc8/tt_025C_1v80/rise' names the cell 'lpflow_isobufsrc8', not one of lpflow_*}

test limits-7.5 {a corner name cut short fails, naming its line} -body {
    ::elcouple::csv::leftout [file join $::limits::cases pending_unknown_corner]
} -returnCodes error -match glob -result {csv: */pending_unknown_corner line 3 item 'lpflow_isobufsrc_8/tt_025C_1v8/fall' names the corner 'tt_025C_1v8', not one of tt_025C_1v80, *}

test limits-7.6 {a driver study that drivers.study does not have fails, and another check does not read it} -body {
    set limitsPending [file join $::limits::cases pending_unknown_study]
    list [::elcouple::csv::leftout $limitsPending] [catch {::elcouple::csv::leftout $limitsPending driver_views} limitsMessage] \
        $limitsMessage
} -match glob -result {{} 1 {csv: */pending_unknown_study line 2 item 'row5/tt_025C_1v80/rise' names the study 'row5', not one of pair, row4}}

test limits-7.7 {a cell where the driver views name a study fails, and a study where the aggressor views name a cell} -body {
    list [catch {::elcouple::csv::leftout [file join $::limits::cases pending_cell_as_study] driver_views} limitsOne] \
        $limitsOne [catch {::elcouple::csv::leftout [file join $::limits::cases pending_study_as_cell] aggressor_views} limitsTwo] \
        $limitsTwo
} -match glob -result {1 {* line 2 item 'lpflow_isobufsrc_8/tt_025C_1v80/rise' names the study 'lpflow_isobufsrc_8', not one of pair, row4} 1 {* line 2 item 'pair/tt_025C_1v80/rise' names the cell 'pair', not one of lpflow_*}}

cleanupTests
