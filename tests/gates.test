# Gate tests

package require tcltest 2
namespace import ::tcltest::*
set gatesRoot [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $gatesRoot lib]
package require elcouple

set gatesRise [::elcouple::couple::levels [::elcouple::kit::check sky130A tt_025C_1v80] 1.8 rise]

proc gatesNear {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# F table with a start at 100 ps and a 50% crossing at 300 ps for every load
proc gatesTable {} {
    dict create grid {1e-15 100e-15 200e-15 300e-15} tlow {1.4e-10 1.4e-10 1.4e-10 1.4e-10} \
        tmid {3e-10 3e-10 3e-10 3e-10} thigh {4.2e-10 4.2e-10 4.2e-10 4.2e-10} \
        tstart {1e-10 1e-10 1e-10 1e-10} resistance 1000.0 final 1000.0
}

# Record row of one aggressor for the solvers, from a solve
proc gatesRow {answer {class quiet}} {
    set factor {}
    if {![dict get $answer outside]} {
        set factor [expr {1.0 - [lindex [dict get $answer betas] 0]}]
    }
    dict create edge rise set validation point 0 class $class outside [dict get $answer outside] \
        one_minus_beta $factor one_minus_beta_lo [dict get $answer low] one_minus_beta_hi [dict get $answer high] \
        agreement_pct {}
}

# Factors before any clip
puts "gates: factors of an aggressor with twice the swing"

test gates-1.1 {a ramp that moves twice VDD inside the window gives beta 4, past the charge bound} -body {
    set ramp {start 1.5e-10 end 2.5e-10 from 0 to 3.6}
    set at [::elcouple::couple::terms [gatesTable] $gatesRise 100e-15 \
        [list [::elcouple::couple::aggressor 40e-15 $ramp]] 50.0 120e-15]
    list [gatesNear [lindex [dict get $at betas] 0] 4.0] [gatesNear [dict get $at load] [expr {100e-15 - 3 * 40e-15}]] \
        [dict get $at swing]
} -result {1 1 0.0}

test gates-1.2 {the counts of the solvers rise when the aggressor's swing doubles} -body {
    set counts {}
    foreach top {1.8 3.6} {
        set ramp [dict create start 1.5e-10 end 2.5e-10 from 0 to $top]
        set answer [::elcouple::couple::solve [gatesTable] $gatesRise 100e-15 \
            [list [::elcouple::couple::aggressor 40e-15 $ramp]] 50.0 0 outside]
        set figures [::elcouple::playback::solvers [list [gatesRow $answer]]]
        lappend counts [expr {[dict get $figures beyond] + [dict get $figures outside]}]
    }
    set counts
} -result {0 1}

test gates-1.3 {a factor past its bound at a root inside the bracket is counted, at the bound it is not} -body {
    set answer [dict create outside 0 betas {2.0} low -1.0 high 3.0]
    set at [::elcouple::playback::solvers [list [gatesRow $answer]]]
    dict set answer betas {2.0001}
    set past [::elcouple::playback::solvers [list [gatesRow $answer]]]
    list [dict get $at beyond] [dict get $past beyond]
} -result {0 1}

# The class of a driven neighbour that moves past its swing
puts "gates: overswing class"

test gates-2.1 {a swing just past VDD is its own class, at VDD it is not} -body {
    list [::elcouple::couple::classify 0.0 1 0.5 {1.5} {} 1.0001] [::elcouple::couple::classify 0.0 1 0.5 {1.5} {} 1.0] \
        [::elcouple::couple::classify 0.05 1 0.5 {1.5} {} 1.0001]
} -result {overswing quiet overswing}

test gates-2.2 {a driven wave that moves 3.6 V in the window is overswing, the same ramp is not} -body {
    set points {1.9e-10 0 2.9e-10 3.6}
    set driven [dict create start 1.9e-10 end 2.9e-10 from 0 to 3.6 points $points]
    set ramp [dict create start 1.9e-10 end 2.9e-10 from 0 to 3.6]
    lmap wave [list $driven $ramp] {
        dict get [::elcouple::couple::decide [gatesTable] $gatesRise 100e-15 \
            [list [::elcouple::couple::aggressor 40e-15 $wave]] 50.0 outside] class
    }
} -result {overswing quiet}

test gates-2.3 {a driven wave within its swing keeps its class and its largest move} -body {
    set driven [dict create start 1.9e-10 end 2.9e-10 from 0 to 1.8 points {1.9e-10 0 2.9e-10 1.8}]
    set model [::elcouple::couple::decide [gatesTable] $gatesRise 100e-15 \
        [list [::elcouple::couple::aggressor 40e-15 $driven]] 50.0 outside]
    list [dict get $model class] [gatesNear [dict get $model swing] 1.0]
} -result {quiet 1}

test gates-2.4 {a garbled swing fails} -body {
    ::elcouple::couple::classify 0.0 1 0.5 {1.5} {} 1.x
} -returnCodes error -result {couple: cannot classify with swing '1.x'}

test gates-2.5 {factors of an overswing net are counted apart from the bound count} -body {
    set answer [dict create outside 0 betas {4.0} low -1.0 high 3.0]
    set figures [::elcouple::playback::solvers [list [gatesRow $answer overswing] [gatesRow $answer]]]
    list [dict get $figures beyond] [dict get $figures overswing] [dict get $figures judged]
} -result {1 1 1}

# Points of items listed as left out, and values withheld without a listing
puts "gates: left-out and withheld points"

proc gatesPoint {key class coupled written recorded {leftOut 0} {edge rise}} {
    dict create key $key edge $edge net v1 class $class written_class $class measured_class quiet \
        coupled $coupled written_ps $written recorded_ps $recorded plain_ps {} left_out $leftOut
}

test gates-3.1 {a left-out quiet point is judged apart and counted on its edge} -body {
    set verdict [::elcouple::playback::judge [list [gatesPoint a quiet 200e-12 201 201] \
        [gatesPoint b quiet 200e-12 {} 230 1]]]
    list [gatesNear [dict get $verdict over_bound] 0.1 1e-6] [dict get $verdict left_out] \
        [gatesNear [dict get $verdict left_out_worst] 15.0 1e-6] [gatesNear [dict get $verdict left_out_over_bound] 3.0 1e-6] \
        [dict get $verdict withheld] [dict get $verdict edges rise quiet]
} -result {1 1 1 1 0 2}

test gates-3.2 {the worst left-out error is picked in both orders} -body {
    set small [gatesPoint a quiet 200e-12 {} 205 1]
    set large [gatesPoint b quiet 200e-12 {} 188 1]
    list [gatesNear [dict get [::elcouple::playback::judge [list $small $large]] left_out_worst] -6.0] \
        [gatesNear [dict get [::elcouple::playback::judge [list $large $small]] left_out_worst] -6.0]
} -result {1 1}

test gates-3.3 {blanked written values of an edge that is not listed are counted as withheld} -body {
    set verdict [::elcouple::playback::judge [list [gatesPoint a quiet 200e-12 {} 201] \
        [gatesPoint b quiet 200e-12 {} 202] [gatesPoint c quiet 200e-12 201 201 0 fall]]]
    list [dict get $verdict withheld] [dict get $verdict left_out]
} -result {2 0}

test gates-3.4 {a left-out point that carries a written value fails} -body {
    ::elcouple::playback::judge [list [gatesPoint a quiet 200e-12 201 201 1]]
} -returnCodes error -result {playback: case a belongs to an item listed as left out, but has a written delay}

test gates-3.5 {a left-out quiet point without a recorded value is unjudged} -body {
    set verdict [::elcouple::playback::judge [list [gatesPoint a quiet 200e-12 201 201] [gatesPoint b quiet 200e-12 {} {} 1]]]
    list [dict get $verdict unjudged] [dict get $verdict left_out]
} -result {1 0}

# Cases against the study's plan
puts "gates: cases against the plan"

proc gatesPlanned {} {
    dict create rise,v2,141.000,same,0 {aggressor_slew_ps 141.000 direction same arrival_tv -0.6196} \
        rise,v2,141.000,same,1 {aggressor_slew_ps 141.000 direction same arrival_tv -0.2809}
}

proc gatesCases {} {
    dict create rise,v2,141.000,same,0 {aggressor_slew_ps 141.000 direction same arrival_tv -0.6196} \
        rise,v2,141.000,same,1 {aggressor_slew_ps 141.000 direction same arrival_tv -0.2809}
}

test gates-4.1 {the planned cases pass} -body {
    ::elcouple::playback::planned written [gatesCases] [gatesPlanned]
} -result 2

test gates-4.2 {a dropped case fails} -body {
    ::elcouple::playback::planned written [dict remove [gatesCases] rise,v2,141.000,same,1] [gatesPlanned]
} -returnCodes error -result {playback: written lacks case rise,v2,141.000,same,1 of the study's CI plan}

test gates-4.3 {a changed slew fails} -body {
    set cases [gatesCases]
    dict set cases rise,v2,141.000,same,0 aggressor_slew_ps 142.000
    ::elcouple::playback::planned written $cases [gatesPlanned]
} -returnCodes error -result {playback: case rise,v2,141.000,same,0 of written has aggressor_slew_ps '142.000', but the study plans 141.000}

test gates-4.4 {an extra case fails} -body {
    set cases [gatesCases]
    dict set cases rise,v2,141.000,same,2 {aggressor_slew_ps 141.000 direction same arrival_tv 0.0344}
    ::elcouple::playback::planned written $cases [gatesPlanned]
} -returnCodes error -result {playback: written holds case rise,v2,141.000,same,2, which the study's CI plan does not have}

test gates-4.5 {a changed arrival unit or direction fails, the last digit kept} -body {
    set cases [gatesCases]
    dict set cases rise,v2,141.000,same,1 arrival_tv -0.2810
    set first [catch {::elcouple::playback::planned written $cases [gatesPlanned]}]
    set cases [gatesCases]
    dict set cases rise,v2,141.000,same,1 direction opposite
    list $first [catch {::elcouple::playback::planned written $cases [gatesPlanned]}]
} -result {1 1}

test gates-4.6 {a garbled planned field fails} -body {
    set cases [gatesCases]
    dict set cases rise,v2,141.000,same,1 arrival_tv -0.28o9
    ::elcouple::playback::planned written $cases [gatesPlanned]
} -returnCodes error -result {playback: case rise,v2,141.000,same,1 of written has arrival_tv '-0.28o9', but the study plans -0.2809}

# Classes against the committed class list
puts "gates: classes against the class list"

proc gatesListed {} {
    dict create a {tt_025C_1v80 quiet} b {tt_025C_1v80 overlap} c {tt_025C_1v80 quiet}
}

test gates-5.1 {classes that match the list give no mismatch} -body {
    ::elcouple::playback::listed_classes study tt_025C_1v80 {a quiet b overlap c quiet} [gatesListed]
} -result {}

test gates-5.2 {one case moved to another class is counted} -body {
    ::elcouple::playback::listed_classes study tt_025C_1v80 {a quiet b overlap c recrossing} [gatesListed]
} -result {{c recrossing quiet}}

test gates-5.3 {a case the list lacks fails} -body {
    ::elcouple::playback::listed_classes study tt_025C_1v80 {a quiet b overlap c quiet d quiet} [gatesListed]
} -returnCodes error -result {playback: the class list of study has no case d at tt_025C_1v80}

test gates-5.4 {a listed case that was not run fails} -body {
    ::elcouple::playback::listed_classes study tt_025C_1v80 {a quiet b overlap} [gatesListed]
} -returnCodes error -result {playback: the class list of study holds case c at tt_025C_1v80, which was not run}

test gates-5.5 {an unknown listed class fails} -body {
    ::elcouple::playback::listed_classes study tt_025C_1v80 {a quiet} {a {tt_025C_1v80 quit}}
} -returnCodes error -result {playback: the class list of study gives case a the unknown class 'quit'}

test gates-5.6 {a list of another corner does not judge this one} -body {
    ::elcouple::playback::listed_classes study tt_025C_1v80 {a quiet} {a {tt_025C_1v80 quiet ss_100C_1v60 overlap} b {ss_100C_1v60 quiet}}
} -result {}


# Left-out items against the rows that hold their CI figure
puts "gates: left-out items and their spec rows"

# Read the corners, benches and spec rows of a signoff configuration
proc gatesConfig {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set config [dict create corners {} benches {} specs {}]
    set section {}
    set entry {}
    foreach line [concat [split $text \n] {{[[end]]}}] {
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next] || [regexp {^\[(\w+)\]$} $line -> next]} {
            switch -- $section {
                corner { dict lappend config corners [dict get $entry name] }
                bench { dict set config benches [dict get $entry name] [dict get $entry command] }
                spec { dict set config specs [dict get $entry name] $entry }
            }
            set section $next
            set entry {}
        } elseif {[regexp {^(\w+) = (.*)$} $line -> key value]} {
            dict set entry $key [string trim $value \"]
        }
    }
    return $config
}

# Owner and check name of the left-out rows of the item that a bench judges
proc gatesBenchItems {command} {
    if {![regexp {^tclsh signoff/(\w+)_bench\.tcl ?(\S*)$} $command -> script cell]} {
        return {}
    }
    switch -- $script {
        coupled { return [list $cell views] }
        aggressors { return [list $cell aggressor_views] }
        drivers { return [list [dict get [::elcouple::study::drivers_of] ci study] driver_views] }
    }
    return {}
}

# Value that a pending row quotes for the left-out figure, or empty
proc gatesQuoted {pending check item} {
    set channel [open $pending]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp "^plan:$check:[string map {/ \\/} $item]\\s.*left_out_quiet_worst_error_pct (-?\[0-9.\]+)%" $line -> value]} {
            return $value
        }
    }
    return {}
}

test gates-6.1 {every left-out item with CI cases has a spec row that holds its figure to the error its pending row quotes} -body {
    set pending [file join $gatesRoot signoff pending]
    set problems {}
    set held 0
    foreach path [glob [file join $gatesRoot signoff *.toml]] {
        set config [gatesConfig $path]
        dict for {bench command} [dict get $config benches] {
            set owned [gatesBenchItems $command]
            if {$owned eq {}} continue
            lassign $owned owner check
            set figure $bench.left_out_quiet_worst_error_pct
            set rows [dict filter [dict get $config specs] script {name spec} {
                expr {[dict get $spec figure] eq $figure}
            }]
            set listed {}
            foreach corner [dict get $config corners] {
                foreach edge {rise fall} {
                    if {"$owner/$corner/$edge" in [::elcouple::csv::leftout $pending $check]} {
                        lappend listed $owner/$corner/$edge
                    }
                }
            }
            if {[llength $listed] == 0} {
                if {[dict size $rows] > 0} {
                    lappend problems "$figure is held, but no item of $bench is listed as left out"
                }
                continue
            }
            if {[dict size $rows] != 1} {
                lappend problems "[join $listed {, }] listed as left out, but $figure has [dict size $rows] spec rows"
                continue
            }
            set spec [lindex [dict values $rows] 0]
            foreach item $listed {
                set quoted [gatesQuoted $pending $check $item]
                if {$quoted eq "" || ![dict exists $spec min] || ![dict exists $spec max]
                        || $quoted < [dict get $spec min] || $quoted > [dict get $spec max]
                        || [dict get $spec max] - [dict get $spec min] > 0.0021} {
                    lappend problems "$item quotes '$quoted', which the row of $figure does not hold tightly"
                } else {
                    incr held
                }
            }
        }
    }
    list $held $problems
} -result {1 {}}


# Planted faults
puts "gates: planted faults"

test gates-7.1 {every planted fault says it is a deliberate test bug, applies to the tree and has a fault entry} -body {
    set entries {}
    foreach path [glob [file join $gatesRoot signoff *.toml]] {
        set channel [open $path]
        foreach {line patch} [regexp -all -inline -line {^patch = "([^"]+)"$} [read $channel]] {
            lappend entries $patch
        }
        close $channel
    }
    set problems {}
    set patches [lsort [glob -directory [file join $gatesRoot tests faults] *.patch]]
    foreach patch $patches {
        set channel [open $patch]
        set first [gets $channel]
        close $channel
        if {![string match "Deliberate test bug: *" $first]} {
            lappend problems "[file tail $patch] begins '$first'"
        }
        if {"tests/faults/[file tail $patch]" ni $entries} {
            lappend problems "[file tail $patch] has no fault entry"
        }
        if {[catch {exec patch -p1 --dry-run -s -d $gatesRoot -i $patch} message]} {
            lappend problems "[file tail $patch] does not apply: $message"
        }
    }
    list [expr {[llength $patches] >= 8}] $problems
} -result {1 {}}

# Decoupled slew of a synthetic rising case whose thresholds' Ceff differ, from the package in LIB
#
# The lower threshold settles at 100 fF and the upper at 200 fF, whose final runs cross 20% at
# 100 ps and 150 ps and 80% at 300 ps and 450 ps, so the slew is 450 - 100 = 350 ps, and 300 - 150
# = 150 ps with the thresholds' Ceff swapped.
proc gatesSlewFrom {lib} {
    set child [interp create]
    $child eval [list set auto_path [concat [list $lib] [lsearch -all -inline -not -exact $::auto_path \
        [file join $::gatesRoot lib]]]]
    set slew [$child eval {
        package require elcouple
        set levels [::elcouple::couple::levels [::elcouple::kit::check sky130A tt_025C_1v80] 1.8 rise]
        set models {}
        foreach threshold {lower upper} ceff {1e-13 2e-13} {
            dict set models $threshold [dict create class quiet crossed 0 start_share 0.0 margin 0.5 place {1.5} changes 1 \
                solution [dict create outside 0 low -4.0 high 6.0 cmin 1e-15 cmax 3e-13 betas {0.5} offset 0.0 \
                    start_term 0.0 ceff $ceff fp {iterations 3 converged 1 relaxation 1.0} \
                    nr {iterations 2 converged 1} agreement 0.0] \
                plain [dict create outside 0 ceff $ceff]]
        }
        set table {grid {1e-13 1.5e-13 2e-13 3e-13} tlow {1.0e-10 1.25e-10 1.5e-10 2.0e-10}
            tmid {2e-10 2.5e-10 3e-10 4e-10} thigh {3.0e-10 3.75e-10 4.5e-10 6e-10}
            tstart {0.5e-10 0.6e-10 0.7e-10 0.9e-10}}
        set finals {1e-13 {tlow 1.0e-10 tmid 2e-10 thigh 3.0e-10} 2e-13 {tlow 1.5e-10 tmid 3e-10 thigh 4.5e-10}}
        set row {}
        ::elcouple::couple::slew_columns row $table $levels 100e-15 50e-15 \
            [dict create coupled_slew 3.5e-10 slews $models] $finals [::elcouple::csv::columns single]
        list [dict get $row decoupled_slew_ps] [dict get $row interpolated_slew_ps] [package ifneeded elcouple 0.1]
    }]
    interp delete $child
    return $slew
}

test gates-7.2 {the planted swap of the slew thresholds' Ceff applies to a copy and moves a synthetic slew} -setup {
    set copy [file join [::tcltest::temporaryDirectory] gates-slew-fault]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $gatesRoot lib] [file join $copy lib]
} -body {
    set applied [catch {exec patch -p1 -s -d $copy -i [file join $gatesRoot tests faults slew_ceff_swapped.patch]} message]
    set plain [gatesSlewFrom [file join $gatesRoot lib]]
    set swapped [gatesSlewFrom [file join $copy lib]]
    list $applied [lrange $plain 0 1] [lrange $swapped 0 1] \
        [string match "*$copy*" [lindex $swapped 2]] [string match "*$copy*" [lindex $plain 2]]
} -cleanup {
    file delete -force $copy
} -result {0 {350.000 350.000} {150.000 350.000} 1 0}

cleanupTests
