# Playback tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elcouple

# Make a fresh point: coupled delay in s, written delay in ps, then options for the rest
#
# The recorded and plain delays are in ps. The written and measured classes default to the
# point's own class and to quiet, the edge to rise and the net to v1.
proc point {key class coupled written args} {
    set options [dict merge [dict create -recorded {} -written_class $class -edge rise -plain {} \
        -net v1 -measured quiet] $args]
    dict create key $key edge [dict get $options -edge] net [dict get $options -net] class $class \
        written_class [dict get $options -written_class] measured_class [dict get $options -measured] \
        coupled $coupled written_ps $written recorded_ps [dict get $options -recorded] \
        plain_ps [dict get $options -plain]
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

test playback-1.5 {the other four classes report the recorded error and gate nothing} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 201] \
        [point b nonzero_start 200e-12 {} -recorded 230] [point c several 200e-12 {} -recorded 190] \
        [point d recrossing 200e-12 {} -recorded 212] [point e overlap 200e-12 {} -recorded 184]]]
    list [near [dict get $verdict over_bound] 0.1 1e-6] [near [dict get $verdict worst nonzero_start] 15.0 1e-6] \
        [near [dict get $verdict worst several] -5.0 1e-6] [near [dict get $verdict worst recrossing] 6.0 1e-6] \
        [near [dict get $verdict worst overlap] -8.0 1e-6] [dict get $verdict counts] [dict get $verdict total]
} -result {1 1 1 1 1 {quiet 1 nonzero_start 1 several 1 recrossing 1 overlap 1 overswing 0} 5}

test playback-1.6 {a class that differs from the CSV is counted} -body {
    dict get [::elcouple::playback::judge [list [point a quiet 200e-12 201] \
        [point b several 200e-12 {} -recorded 201 -written_class quiet]]] mismatches
} -result 1

test playback-1.7 {a quiet point without a written delay is judged on its recorded one and counted} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 201] \
        [point b quiet 200e-12 {} -recorded 230 -written_class overlap]]]
    list [near [dict get $verdict over_bound] 3.0 1e-6] [dict get $verdict withheld] [dict get $verdict unjudged]
} -result {1 1 0}

test playback-1.7.1 {a quiet point with no written or recorded delay is counted unjudged and moves no figure} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 201] [point b quiet 200e-12 {}]]]
    list [near [dict get $verdict over_bound] 0.1 1e-6] [dict get $verdict withheld] [dict get $verdict unjudged]
} -result {1 0 1}

test playback-1.8 {a garbled written delay fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 2x1]]
} -returnCodes error -match glob -result {*written delay*not a number}

test playback-1.9 {no quiet point gives zero quiet points on both edges, which the spec rows hold to at least 1} -body {
    set verdict [::elcouple::playback::judge [list [point a nonzero_start 200e-12 {} -recorded 201]]]
    list [dict get $verdict counts quiet] [dict get $verdict edges rise quiet] [dict get $verdict edges fall quiet] \
        [dict get $verdict over_bound]
} -result {0 0 0 0.0}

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

test playback-1.13 {the worst error of each ungated class is picked in both orders} -body {
    # 230 ps is +15% and 176 ps is -12% of 200 ps
    set quiet [point q quiet 200e-12 201]
    set picked {}
    foreach class {nonzero_start several recrossing overlap} {
        set first [point a $class 200e-12 {} -recorded 230]
        set second [point b $class 200e-12 {} -recorded 176]
        lappend picked [near [dict get [::elcouple::playback::judge [list $quiet $first $second]] worst $class] 15.0 1e-6] \
            [near [dict get [::elcouple::playback::judge [list $quiet $second $first]] worst $class] 15.0 1e-6]
    }
    set picked
} -result {1 1 1 1 1 1 1 1}

test playback-1.14 {each edge reports its quiet share and worst error, in both orders} -body {
    # Rise: +1% and -4%; fall: +3% with one nonzero start, so a half share
    set points [list [point a quiet 200e-12 202 -edge rise] [point b quiet 200e-12 192 -edge rise] \
        [point c quiet 100e-12 103 -edge fall] [point d nonzero_start 100e-12 {} -recorded 90 -edge fall]]
    set forward [dict get [::elcouple::playback::judge $points] edges]
    set backward [dict get [::elcouple::playback::judge [lreverse $points]] edges]
    list [dict get $forward rise points] [dict get $forward rise quiet] \
        [near [dict get $forward rise worst] -4.0] [near [dict get $backward rise worst] -4.0] \
        [dict get $forward fall points] [dict get $forward fall quiet] [near [dict get $forward fall worst] 3.0]
} -result {2 2 1 1 2 1 1}

test playback-1.15 {a fall edge with points but none quiet counts zero judged quiet points there} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 201 -edge rise] \
        [point b nonzero_start 200e-12 {} -recorded 201 -edge fall]]]
    list [dict get $verdict edges rise quiet] [dict get $verdict edges fall points] [dict get $verdict edges fall quiet]
} -result {1 1 0}

test playback-1.16 {the plain worst error of the quiet class is picked in both orders} -body {
    # Plain delays 214 ps (+7%) and 180 ps (-10%) of 200 ps
    set first [point a quiet 200e-12 201 -plain 214]
    set second [point b quiet 200e-12 201 -plain 180]
    list [near [dict get [::elcouple::playback::judge [list $first $second]] plain_worst] -10.0] \
        [near [dict get [::elcouple::playback::judge [list $second $first]] plain_worst] -10.0]
} -result {1 1}

test playback-1.17 {an unknown edge fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 201 -edge sideways]]
} -returnCodes error -match glob -result {*unknown edge 'sideways'}

test playback-1.18 {a garbled plain delay fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 201 -plain 2o1]]
} -returnCodes error -match glob -result {*plain delay*not a number}

test playback-1.19 {each net's worst quiet error is picked in both orders} -body {
    # v1: +1% and -4% of 200 ps; v3: -2% and +3% of 100 ps
    set points [list [point a quiet 200e-12 202 -net v1] [point b quiet 200e-12 192 -net v1] \
        [point c quiet 100e-12 98 -net v3] [point d quiet 100e-12 103 -net v3]]
    set forward [dict get [::elcouple::playback::judge $points] nets]
    set backward [dict get [::elcouple::playback::judge [lreverse $points]] nets]
    list [lsort [dict keys $forward]] [dict get $forward v1 points] [dict get $forward v1 quiet] \
        [near [dict get $forward v1 worst] -4.0] [near [dict get $backward v1 worst] -4.0] \
        [near [dict get $forward v3 worst] 3.0] [near [dict get $backward v3 worst] 3.0]
} -result {{v1 v3} 2 2 1 1 1 1}

test playback-1.20 {a net with points but none quiet is reported with no worst error} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 202 -net v1] \
        [point b nonzero_start 200e-12 {} -recorded 230 -net v2]]]
    dict get $verdict nets v2
} -result {points 1 quiet 0 worst {}}

test playback-1.21 {an unknown class fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 201] [point b glitch 200e-12 {} -recorded 201]]
} -returnCodes error -match glob -result {*case b has an unknown class 'glitch'}

test playback-1.22 {a recrossing point is reported and never gated} -body {
    # The recrossing point is 30% off, the quiet one 0.5%
    set quiet [point a quiet 200e-12 201]
    set recrossing [point b recrossing 200e-12 {} -recorded 260]
    set alone [dict get [::elcouple::playback::judge [list $quiet]] over_bound]
    set verdict [::elcouple::playback::judge [list $quiet $recrossing]]
    list [expr {[dict get $verdict over_bound] == $alone}] [near [dict get $verdict worst recrossing] 30.0 1e-6] \
        [dict get $verdict counts recrossing] [near [dict get $verdict worst quiet] 0.5 1e-6]
} -result {1 1 1 1}

test playback-1.23 {an overlap point is reported and never gated} -body {
    # The overlap point is -30% off, the quiet one 0.5%
    set quiet [point a quiet 200e-12 201]
    set overlap [point b overlap 200e-12 {} -recorded 140]
    set alone [dict get [::elcouple::playback::judge [list $quiet]] over_bound]
    set verdict [::elcouple::playback::judge [list $overlap $quiet]]
    list [expr {[dict get $verdict over_bound] == $alone}] [near [dict get $verdict worst overlap] -30.0 1e-6] \
        [dict get $verdict counts overlap] [near [dict get $verdict worst quiet] 0.5 1e-6]
} -result {1 1 1 1}

test playback-1.24 {an error just past its bound gives 1.0001, just inside 0.9999} -body {
    # The bound of 200 ps is 10 ps, so 10.001 ps late is 1.0001 and 9.999 ps early is 0.9999
    set past [dict get [::elcouple::playback::judge [list [point a quiet 200e-12 210.001]]] over_bound]
    set inside [dict get [::elcouple::playback::judge [list [point a quiet 200e-12 190.001]]] over_bound]
    list [near $past 1.0001 1e-9] [expr {$past > 1}] [near $inside 0.9999 1e-9] [expr {$inside < 1}]
} -result {1 1 1 1}

test playback-1.25 {a garbled recorded delay of an ungated point fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 201] [point b recrossing 200e-12 {} -recorded 2.0.1]]
} -returnCodes error -match glob -result {*recorded delay of case b is '2.0.1', not a number}

test playback-1.26 {a garbled coupled delay fails} -body {
    ::elcouple::playback::judge [list [point a quiet 2e-l0 201]]
} -returnCodes error -match glob -result {*coupled delay of case a is '2e-l0', not a number}

test playback-1.27 {the coupled run's own class is counted where it differs from the model's} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 201 -measured quiet] \
        [point b quiet 200e-12 201 -measured recrossing] [point c overlap 200e-12 {} -measured quiet] \
        [point d nonzero_start 200e-12 {} -measured nonzero_start -written_class quiet]]]
    list [dict get $verdict disagreements] [dict get $verdict mismatches]
} -result {2 1}

test playback-1.28 {an unknown measured class fails} -body {
    ::elcouple::playback::judge [list [point a quiet 200e-12 201 -measured overlap]]
} -returnCodes error -match glob -result {*unknown measured class 'overlap'}

test playback-1.29 {a net name that cannot name a figure fails} -body {
    list [catch {::elcouple::playback::judge [list [point a quiet 200e-12 201 -net {v 3}]]} message] $message \
        [catch {::elcouple::playback::judge [list [point a quiet 200e-12 201 -net {}]]}]
} -result {1 {playback: case a names its net 'v 3', which cannot name a figure} 1}

test playback-1.30 {a rise edge whose only quiet point has no value counts it unjudged and no judged point} -body {
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 {} -edge rise] [point b quiet 200e-12 201 -edge fall]]]
    list [dict get $verdict edges rise points] [dict get $verdict edges rise quiet] [dict get $verdict unjudged] \
        [dict get $verdict edges fall quiet]
} -result {1 0 1 1}

test playback-1.31 {a value written for a point this model calls overlap is still held to its bound} -body {
    # 230 ps written against 200 ps coupled is 3 times the 10 ps bound, while the quiet point is at 0.1
    set verdict [::elcouple::playback::judge [list [point a quiet 200e-12 201] \
        [point b overlap 200e-12 230 -written_class quiet]]]
    list [near [dict get $verdict over_bound] 3.0 1e-6] [dict get $verdict written_other] [dict get $verdict mismatches]
} -result {1 1 1}

test playback-1.32 {a withheld quiet value past its bound moves the figure, just inside it does not} -body {
    set past [::elcouple::playback::judge [list [point a quiet 200e-12 201] [point b quiet 200e-12 {} -recorded 210.02]]]
    set inside [::elcouple::playback::judge [list [point a quiet 200e-12 201] [point b quiet 200e-12 {} -recorded 209.98]]]
    list [expr {[dict get $past over_bound] > 1}] [expr {[dict get $inside over_bound] < 1}] [dict get $past withheld]
} -result {1 1 1}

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

# Bounds and solvers of several aggressors and of driver studies
puts "playback: solvers of several aggressors and driver studies"

# Make a record of a victim with several aggressors: 1 - beta of each in order, bounds -1 and 3
proc victimRow {factors agreement {outside 0}} {
    set row [dict create edge rise set validation net w1 point 0 aggressor_count [llength $factors] \
        outside $outside one_minus_beta_lo -1 one_minus_beta_hi 3 agreement_pct $agreement]
    foreach index {1 2 3} {
        dict set row a${index}_one_minus_beta [lindex $factors $index-1]
    }
    return $row
}

# Make the root of one net of a driver study: 1 - beta of each neighbour, bounds -1 and 3
proc netRoot {factors agreement {fixed 1} {newton 1} {outside 0}} {
    dict create edge fall set validation net pair.n1 point 0 outside $outside \
        neighbours [lrange {n2 n3 n4} 0 [expr {max([llength $factors], 1) - 1}]] one_minus_beta $factors \
        one_minus_beta_lo -1 one_minus_beta_hi 3 fp_converged $fixed nr_converged $newton \
        solver_agreement_pct $agreement
}

test playback-2.8 {each aggressor's 1 - beta just past a bound is counted, just inside is not} -body {
    set verdict [::elcouple::playback::solvers [list [victimRow {1 3.0001} {}] [victimRow {-1.0001 1 2} {}] \
        [victimRow {2.9999 -0.9999} {}]] aggressors]
    list [dict get $verdict beyond] [dict get $verdict judged]
} -result {2 7}

test playback-2.9 {the largest disagreement of several aggressors is picked in both orders} -body {
    list [dict get [::elcouple::playback::solvers [list [victimRow {1 1} 0.002] [victimRow {1 1} 0.09]] aggressors] disagreement] \
        [dict get [::elcouple::playback::solvers [list [victimRow {1 1} 0.09] [victimRow {1 1} 0.002]] aggressors] disagreement]
} -result {0.09 0.09}

test playback-2.10 {a second aggressor with a root but no 1 - beta fails} -body {
    ::elcouple::playback::solvers [list [victimRow {1 {}} {}]] aggressors
} -returnCodes error -match glob -result {*case rise validation w1 0 has a root but no 1 - beta 2}

test playback-2.11 {1 - beta past the aggressor count fails} -body {
    set row [victimRow {1 1} {}]
    dict set row a3_one_minus_beta 1.2
    ::elcouple::playback::solvers [list $row] aggressors
} -returnCodes error -match glob -result {*1 - beta of aggressor 3, past its 2 aggressors}

test playback-2.12 {a garbled 1 - beta of a second aggressor fails} -body {
    ::elcouple::playback::solvers [list [victimRow {1 O.5} {}]] aggressors
} -returnCodes error -match glob -result {*1 - beta 2 of case * is 'O.5', not a number}

test playback-2.13 {a victim outside the bracket is counted and needs no factor} -body {
    set verdict [::elcouple::playback::solvers [list [victimRow {{} {}} {} 1] [victimRow {1 1} {}]] aggressors]
    list [dict get $verdict outside] [dict get $verdict beyond] [dict get $verdict judged]
} -result {1 0 2}

test playback-2.14 {a garbled aggressor count fails} -body {
    set row [victimRow {1 1} {}]
    dict set row aggressor_count 4
    ::elcouple::playback::solvers [list $row] aggressors
} -returnCodes error -match glob -result {*aggressor_count '4', not 1, 2 or 3}

test playback-2.15 {each neighbour's 1 - beta of a driven net is judged, just past a bound counted} -body {
    set verdict [::elcouple::playback::solvers [list [netRoot {1 3.0001} 0.001] [netRoot {-0.9999} 0.001]] drivers]
    list [dict get $verdict beyond] [dict get $verdict judged]
} -result {1 3}

test playback-2.16 {a driven net's disagreement counts only where both solvers converged, picked in both orders} -body {
    set both [netRoot {1} 0.004]
    set larger [netRoot {1} 0.03]
    set fixed [netRoot {1} 75.0 0 1]
    list [dict get [::elcouple::playback::solvers [list $both $fixed $larger] drivers] disagreement] \
        [dict get [::elcouple::playback::solvers [list $larger $fixed $both] drivers] disagreement]
} -result {0.03 0.03}

test playback-2.17 {a net whose Newton-Raphson did not converge has no root to judge} -body {
    set verdict [::elcouple::playback::solvers [list [netRoot {} 90.0 1 0] [netRoot {1} 0.001]] drivers]
    list [dict get $verdict beyond] [dict get $verdict judged] [dict get $verdict disagreement]
} -result {0 1 0.001}

test playback-2.18 {a count of 1 - beta other than the neighbour count fails} -body {
    set row [netRoot {1 1} 0.001]
    dict set row neighbours {n2}
    ::elcouple::playback::solvers [list $row] drivers
} -returnCodes error -match glob -result {*gives 2 values of 1 - beta for 1 neighbours}

test playback-2.19 {a garbled convergence flag of a driven net fails} -body {
    ::elcouple::playback::solvers [list [netRoot {1} 0.001 yes]] drivers
} -returnCodes error -match glob -result {*fixed-point flag of case fall validation pair.n1 0 is 'yes', not 0 or 1}

test playback-2.20 {an unknown record kind fails} -body {
    ::elcouple::playback::solvers [list [netRoot {1} 0.001]] nokind
} -returnCodes error -match glob -result {playback: no record kind 'nokind'*}

# Convergence of the joint solvers
puts "playback: convergence"

proc solve {id fixed fixedCount newton newtonCount} {
    dict create id $id fp_converged $fixed fp_iterations $fixedCount nr_converged $newton nr_iterations $newtonCount
}

test playback-2.21 {unconverged cases of each solver are counted apart} -body {
    set figures [::elcouple::playback::convergence [list [solve a 0 60 1 3] [solve b 1 5 0 20] [solve c 0 60 1 4]]]
    list [dict get $figures fp_unconverged] [dict get $figures nr_unconverged] [dict get $figures cases]
} -result {2 1 3}

test playback-2.22 {the median of an odd count is the middle one, of an even count the mean of the middle two} -body {
    set odd [::elcouple::playback::convergence [list [solve a 1 9 1 4] [solve b 1 5 1 2] [solve c 1 60 1 3]]]
    set even [::elcouple::playback::convergence [list [solve a 1 9 1 4] [solve b 1 5 1 2] [solve c 1 60 1 3] [solve d 1 12 1 3]]]
    list [dict get $odd fp_median] [dict get $odd nr_median] [dict get $even fp_median] [dict get $even nr_median]
} -result {9 3 10.5 3.0}

test playback-2.23 {the largest iteration count is picked in both orders} -body {
    set cases [list [solve a 1 7 1 2] [solve b 0 60 1 5]]
    list [dict get [::elcouple::playback::convergence $cases] fp_largest] \
        [dict get [::elcouple::playback::convergence [lreverse $cases]] fp_largest] \
        [dict get [::elcouple::playback::convergence $cases] nr_largest] \
        [dict get [::elcouple::playback::convergence [lreverse $cases]] nr_largest]
} -result {60 60 5 5}

test playback-2.24 {a garbled iteration count fails} -body {
    ::elcouple::playback::convergence [list [solve a 1 9 1 3.5]]
} -returnCodes error -match glob -result {*nr iteration count of case a is '3.5', not a count}

test playback-2.25 {a garbled convergence flag fails} -body {
    ::elcouple::playback::convergence [list [solve a 2 9 1 3]]
} -returnCodes error -match glob -result {*fp convergence flag of case a is '2', not 0 or 1}

test playback-2.26 {no solved case fails} -body {
    ::elcouple::playback::convergence {}
} -returnCodes error -match glob -result {playback: no solved case to count}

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

# Validation row on the CI net of lpflow_isobufsrc_8, with some values changed
proc benchRow {changes} {
    set study [::elcouple::study::of lpflow_isobufsrc_8]
    set net [dict get $study ci net]
    set wire [dict get $study nets $net]
    set row {}
    foreach column [::elcouple::csv::columns] {
        dict set row $column {}
    }
    set row [dict merge $row [dict create corner tt_025C_1v80 cell lpflow_isobufsrc_8 arc A:X edge rise \
        set validation net $net layer [dict get $wire layer] spacing [dict get $wire spacing] point 0 \
        arrival_ps 300.000 aggressor_slew_ps 77.000 direction same class quiet measured_class quiet \
        outside 0 plain_outside 0 decoupled_ps 250.500 error_pct 0.200 error_over_bound 0.0400 \
        coupled_ps 250.000 rv_ohm [dict get $wire rv] \
        cv_ff [format %.4f [expr {[dict get $wire cv] * 1e15}]] \
        cx_ff [format %.4f [expr {[dict get $wire cx] * 1e15}]]]]
    return [dict merge $row $changes]
}

# Write the pending list of a scratch project with the given rows
proc writePending {tree rows} {
    set channel [open [file join $tree signoff pending] w]
    puts $channel "# Open items of a scratch project"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
}

# Run the bench in a scratch project that holds the given written rows
#
# The header does not exist, so that a bench that wrongly passes its input checks fails at
# its first ngspice run instead of simulating.
proc benchOn {name rows {environment {}}} {
    global root
    set tree [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        elcouple-playback-[pid] $name]
    file delete -force $tree
    file mkdir [file join $tree signoff] [file join $tree run]
    file copy [file join $root signoff coupled_bench.tcl] [file join $root signoff bench.tcl] [file join $tree signoff]
    file link -symbolic [file join $tree lib] [file join $root lib]
    writePending $tree {}
    ::elcouple::csv::write_view [file join $tree build tt_025C_1v80 csv lpflow_isobufsrc_8.csv] $rows {}
    ::elcouple::csv::write_stage [file join $tree build tt_025C_1v80 couple lpflow_isobufsrc_8.csv] $rows
    set settings [dict merge [dict create SIGNOFF_HEADER [file join $tree absent.spice] \
        SIGNOFF_NETLIST [::elcouple::kit::netlist sky130A] SIGNOFF_CORNER tt_025C_1v80 \
        SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25 SIGNOFF_DIR [file join $tree run]] $environment]
    set words [lmap {key value} $settings {string cat $key = $value}]
    set code [catch {exec env {*}$words tclsh [file join $tree signoff coupled_bench.tcl] \
        lpflow_isobufsrc_8 2>@1} message]
    return [list $code [lindex [lsearch -all -inline [split $message \n] coupled_bench:*] end]]
}

test playback-3.3 {a written case on a net that the study lacks fails} -body {
    benchOn net [list [benchRow {net v9}]]
} -match glob -result {1 {*lies on net 'v9', which the study of lpflow_isobufsrc_8 does not have}}

test playback-3.4 {a written Cx that is not the study's fails} -body {
    set row [benchRow {}]
    dict set row cx_ff [format %.4f [expr {[dict get $row cx_ff] + 0.0001}]]
    benchOn cx [list $row]
} -match glob -result {1 {*has cx_ff *, but net * of the study has * fF}}

test playback-3.5 {a case written twice fails} -body {
    benchOn twice [list [benchRow {}] [benchRow {}]]
} -match glob -result {1 {*the written CSV of lpflow_isobufsrc_8 holds case rise,*,77.000,same,0 twice}}

# Conditions that signoff simulates against the corner table
test playback-3.5.1 {a VDD, temperature or process other than the corner table's fails} -body {
    list [benchOn vdd [list [benchRow {}]] {SIGNOFF_VDD 1.79}] \
        [benchOn temperature [list [benchRow {}]] {SIGNOFF_TEMP 26}] \
        [benchOn process [list [benchRow {}]] {SIGNOFF_PROCESS ss}]
} -result {{1 {coupled_bench: signoff simulates corner tt_025C_1v80 at VDD 1.79, but the corner table gives 1.80}} {1 {coupled_bench: signoff simulates corner tt_025C_1v80 at temperature 26, but the corner table gives 25}} {1 {coupled_bench: signoff simulates corner tt_025C_1v80 at process ss, but the corner table gives tt}}}

test playback-3.5.2 {a LOWLVPWR parameter other than the corner table's fails, and its absence means VDD} -body {
    list [benchOn lowlv [list [benchRow {}]] {SIGNOFF_LOWLVPWR 1.2}] \
        [benchOn lowlvcorner [list [benchRow {}]] {SIGNOFF_CORNER tt_025C_1v80_lowlv_1v20}]
} -result {{1 {coupled_bench: signoff simulates corner tt_025C_1v80 at LOWLVPWR 1.2, but the corner table gives 1.80}} {1 {coupled_bench: signoff simulates corner tt_025C_1v80_lowlv_1v20 at LOWLVPWR 1.8, but the corner table gives 1.20}}}

test playback-3.5.3 {a garbled VDD or an unknown corner fails} -body {
    list [benchOn garbled [list [benchRow {}]] {SIGNOFF_VDD 1.8V}] \
        [lindex [benchOn unknown [list [benchRow {}]] {SIGNOFF_CORNER tt_025C_1v70}] 0]
} -result {{1 {coupled_bench: signoff's VDD is '1.8V', not a number}} 1}

test playback-3.5.4 {matching conditions pass the corner check and reach the written rows} -body {
    benchOn matching [list [benchRow {net v9}]] {SIGNOFF_CORNER tt_025C_1v80}
} -match glob -result {1 {*lies on net 'v9', which the study of lpflow_isobufsrc_8 does not have}}

# Ports of a cell that signoff names through an include
test playback-3.5.5 {a netlist that includes the cell's own file passes the port check} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-playback-[pid] include]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder cell.spice] w]
    puts $channel "* one cell\n.subckt sky130_fd_sc_hd__lpflow_isobufsrc_8 [::elcouple::cells::ports lpflow_isobufsrc_8 sky130A]\n.ends"
    close $channel
    set channel [open [file join $folder cells.spice] w]
    puts -nonewline $channel "* The cells of bench x\n.include \"[file join $folder cell.spice]\""
    close $channel
} -body {
    benchOn included [list [benchRow {net v9}]] [list SIGNOFF_NETLIST [file join $folder cells.spice]]
} -match glob -result {1 {*lies on net 'v9', which the study of lpflow_isobufsrc_8 does not have}}

test playback-3.5.6 {an include of a missing file, or ports in another order, fail the port check} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-playback-[pid] badinclude]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder missing.spice] w]
    puts $channel ".include \"[file join $folder absent.spice]\""
    close $channel
    set channel [open [file join $folder swapped.spice] w]
    puts $channel ".subckt sky130_fd_sc_hd__lpflow_isobufsrc_8 [lreverse [::elcouple::cells::ports lpflow_isobufsrc_8 sky130A]]\n.ends"
    close $channel
} -body {
    list [benchOn missing [list [benchRow {}]] [list SIGNOFF_NETLIST [file join $folder missing.spice]]] \
        [benchOn swapped [list [benchRow {}]] [list SIGNOFF_NETLIST [file join $folder swapped.spice]]]
} -match glob -result {{1 {coupled_bench: netlist */absent.spice is missing}} {1 {coupled_bench: the ports of lpflow_isobufsrc_8 in */swapped.spice differ from those of */sky130_fd_sc_hd.spice, so its instance line would be wrong}}}

test playback-3.6 {a garbled written arrival fails} -body {
    benchOn arrival [list [benchRow {arrival_ps 3o0}]]
} -match glob -result {1 {*the arrival of written case * is '3o0', not a number}}

test playback-3.7 {a validation case on a development net fails} -body {
    benchOn development [list [benchRow {net d1}]]
} -match glob -result {1 {*is a validation case on d1, a development net}}

test playback-3.8 {a written CSV without validation rows fails} -body {
    benchOn none [list [benchRow {set development net d1}]]
} -match glob -result {1 {*holds no validation rows, so nothing can be judged}}

# The bench of several aggressors
puts "playback: several-aggressor bench inputs"

test playback-4.1 {the bench of several aggressors without signoff's environment fails} -body {
    set code [catch {exec env -u SIGNOFF_HEADER tclsh [file join $root signoff aggressors_bench.tcl] lpflow_isobufsrc_8 2>@1} message]
    list $code [string match "*SIGNOFF_HEADER is not set*" $message]
} -result {1 1}

test playback-4.2 {the bench of several aggressors without a cell fails} -body {
    set code [catch {exec tclsh [file join $root signoff aggressors_bench.tcl] 2>@1} message]
    list $code [string match "*usage*" $message]
} -result {1 1}

# Make the validation row of case 0 on the CI victim of lpflow_isobufsrc_8, with some values changed
proc victimBenchRow {changes} {
    set study [::elcouple::study::aggressors_of lpflow_isobufsrc_8]
    set victim [dict get $study ci victim]
    set wire [dict get $study victims $victim]
    set drawn [lindex [dict get $study cases $victim] 0]
    set row {}
    foreach column [::elcouple::csv::columns aggressors] {
        dict set row $column {}
    }
    set coupling 0.0
    set index 0
    dict for {name entry} [dict get $wire aggressors] {
        incr index
        set ramp [dict get $drawn $name]
        dict set row a${index}_name $name
        dict set row a${index}_cx_ff [format %.4f [expr {[dict get $entry cx] * 1e15}]]
        dict set row a${index}_arrival_tv [format %.4f [dict get $ramp arrival]]
        dict set row a${index}_slew_ps [format %.3f [expr {[dict get $ramp slew] * 1e12}]]
        dict set row a${index}_direction [dict get $ramp direction]
        dict set row a${index}_one_minus_beta 1.00000
        set coupling [expr {$coupling + [dict get $entry cx]}]
    }
    set row [dict merge $row [dict create corner tt_025C_1v80 cell lpflow_isobufsrc_8 arc A:X edge rise \
        set validation net $victim layer [dict get $wire layer] spacing [dict get $wire spacing] \
        length_um [dict get $wire length] point 0 aggressor_count $index class quiet measured_class quiet \
        outside 0 plain_outside 0 decoupled_ps 250.500 error_pct 0.200 error_over_bound 0.0400 \
        coupled_ps 250.000 one_minus_beta_lo -1.0 one_minus_beta_hi 3.0 rv_ohm [dict get $wire rv] \
        cv_ff [format %.4f [expr {[dict get $wire cv] * 1e15}]] cx_ff [format %.4f [expr {$coupling * 1e15}]]]]
    return [dict merge $row $changes]
}

# Run a bench in a scratch project that holds the given written rows
#
# The header does not exist, so that a bench that wrongly passes its input checks fails at
# its first ngspice run instead of simulating.
proc scratchBench {bench name files arguments {pending {}}} {
    global root
    set tree [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        elcouple-playback-[pid] $name]
    file delete -force $tree
    file mkdir [file join $tree signoff] [file join $tree run]
    file copy [file join $root signoff $bench.tcl] [file join $root signoff bench.tcl] [file join $tree signoff]
    file link -symbolic [file join $tree lib] [file join $root lib]
    writePending $tree $pending
    foreach {file rows kind} $files {
        ::elcouple::csv::write_view [file join $tree build tt_025C_1v80 csv $file] $rows {} $kind
        ::elcouple::csv::write_stage [file join $tree build tt_025C_1v80 couple $file] $rows $kind
    }
    set code [catch {exec env SIGNOFF_HEADER=[file join $tree absent.spice] \
        SIGNOFF_NETLIST=[::elcouple::kit::netlist sky130A] SIGNOFF_CORNER=tt_025C_1v80 \
        SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        SIGNOFF_DIR=[file join $tree run] tclsh [file join $tree signoff $bench.tcl] {*}$arguments 2>@1} message]
    return [list $code [lindex [lsearch -all -inline [split $message \n] $bench:*] end]]
}

proc victimBenchOn {name rows} {
    scratchBench aggressors_bench $name [list lpflow_isobufsrc_8.aggressors.csv $rows aggressors] lpflow_isobufsrc_8
}

test playback-4.13 {cases of an edge listed as left out are judged apart on their recorded values} -body {
    global root
    set tree [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-playback-[pid] leftout]
    file delete -force $tree
    file mkdir [file join $tree signoff] [file join $tree run]
    file copy [file join $root signoff aggressors_bench.tcl] [file join $root signoff bench.tcl] [file join $tree signoff]
    file link -symbolic [file join $tree lib] [file join $root lib]
    writePending $tree {{plan:aggressor_views:lpflow_isobufsrc_8/tt_025C_1v80/rise  left out in this scratch project}}
    set rows [list [victimBenchRow {}] [victimBenchRow {edge fall}]]
    set file lpflow_isobufsrc_8.aggressors.csv
    ::elcouple::csv::write_view [file join $tree build tt_025C_1v80 csv $file] $rows \
        {lpflow_isobufsrc_8/tt_025C_1v80/rise} aggressors
    ::elcouple::csv::write_stage [file join $tree build tt_025C_1v80 couple $file] $rows aggressors
    catch {exec env SIGNOFF_HEADER=[file join $tree absent.spice] \
        SIGNOFF_NETLIST=[::elcouple::kit::netlist sky130A] SIGNOFF_CORNER=tt_025C_1v80 \
        SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        SIGNOFF_DIR=[file join $tree run] tclsh [file join $tree signoff aggressors_bench.tcl] lpflow_isobufsrc_8 2>@1} message
    set lines [split $message \n]
    list [llength [lsearch -all -exact $lines "aggressors_bench: 1 validation cases of lpflow_isobufsrc_8 at tt_025C_1v80 belong to items listed as left out and are judged apart on their recorded values"]] \
        [llength [lsearch -all -exact $lines "aggressors_bench: lpflow_isobufsrc_8 at tt_025C_1v80, 1 written rows, 2 validation cases"]]
} -result {1 1}

# Run the several-aggressor bench on a written CSV that leaves out the items given, with a pending list
proc leftOutBench {name leftOut pendingRows} {
    global root
    set tree [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-playback-[pid] $name]
    file delete -force $tree
    file mkdir [file join $tree signoff] [file join $tree run]
    file copy [file join $root signoff aggressors_bench.tcl] [file join $root signoff bench.tcl] [file join $tree signoff]
    file link -symbolic [file join $tree lib] [file join $root lib]
    writePending $tree $pendingRows
    set rows [list [victimBenchRow {}] [victimBenchRow {edge fall}]]
    set file lpflow_isobufsrc_8.aggressors.csv
    ::elcouple::csv::write_view [file join $tree build tt_025C_1v80 csv $file] $rows $leftOut aggressors
    ::elcouple::csv::write_stage [file join $tree build tt_025C_1v80 couple $file] $rows aggressors
    set code [catch {exec env SIGNOFF_HEADER=[file join $tree absent.spice] \
        SIGNOFF_NETLIST=[::elcouple::kit::netlist sky130A] SIGNOFF_CORNER=tt_025C_1v80 \
        SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        SIGNOFF_DIR=[file join $tree run] tclsh [file join $tree signoff aggressors_bench.tcl] lpflow_isobufsrc_8 2>@1} message]
    return [list $code [lindex [lsearch -all -inline [split $message \n] aggressors_bench:*] end]]
}

test playback-4.14 {a written CSV that lacks an edge that signoff/pending does not list fails} -body {
    leftOutBench unlisted {lpflow_isobufsrc_8/tt_025C_1v80/rise} {}
} -result {1 {aggressors_bench: the written CSV of lpflow_isobufsrc_8 at tt_025C_1v80 lacks case rise,w1,0 of lpflow_isobufsrc_8/tt_025C_1v80/rise, which signoff/pending does not list as left out}}

test playback-4.15 {a written CSV that holds an edge listed as left out fails} -body {
    leftOutBench written {} {{plan:aggressor_views:lpflow_isobufsrc_8/tt_025C_1v80/fall  left out in this scratch project}}
} -result {1 {aggressors_bench: the written CSV of lpflow_isobufsrc_8 at tt_025C_1v80 holds case fall,w1,0 of lpflow_isobufsrc_8/tt_025C_1v80/fall, which signoff/pending lists as left out}}

test playback-4.16 {a left-out row of another check does not leave the edge out of this bench} -body {
    leftOutBench otherCheck {lpflow_isobufsrc_8/tt_025C_1v80/rise} {{plan:views:lpflow_isobufsrc_8/tt_025C_1v80/rise  left out in this scratch project}}
} -match glob -result {1 {*lacks case rise,w1,0 of lpflow_isobufsrc_8/tt_025C_1v80/rise, which signoff/pending does not list as left out}}

test playback-4.17 {a bench without a pending list fails} -body {
    global root
    set tree [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-playback-[pid] nopending]
    lassign [leftOutBench nopending {} {}] code
    file delete [file join $tree signoff pending]
    set code [catch {exec env SIGNOFF_HEADER=[file join $tree absent.spice] \
        SIGNOFF_NETLIST=[::elcouple::kit::netlist sky130A] SIGNOFF_CORNER=tt_025C_1v80 \
        SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
        SIGNOFF_DIR=[file join $tree run] tclsh [file join $tree signoff aggressors_bench.tcl] lpflow_isobufsrc_8 2>@1} message]
    list $code [string match "*no pending list*" $message]
} -result {1 1}

test playback-4.18 {a written CSV without a case of the CI plan fails} -body {
    list [victimBenchOn extraCase [list [victimBenchRow {}] [victimBenchRow {edge fall}]]]
} -result {{1 {aggressors_bench: playback: the written CSV of lpflow_isobufsrc_8 lacks case rise,w1,1 of the study's CI plan}}}

test playback-4.3 {a written case on a victim that the study lacks fails} -body {
    victimBenchOn victim [list [victimBenchRow {net w9}]]
} -match glob -result {1 {*lies on victim 'w9', which the aggressor study of lpflow_isobufsrc_8 does not have}}

test playback-4.4 {a written Cx of the second aggressor that is not the study's fails} -body {
    set row [victimBenchRow {}]
    dict set row a2_cx_ff [format %.4f [expr {[dict get $row a2_cx_ff] + 0.0001}]]
    victimBenchOn cx [list $row]
} -match glob -result {1 {*has a2_cx_ff *, but aggressor right of w1 has * fF}}

test playback-4.5 {a written sum of Cx that is not the study's fails} -body {
    set row [victimBenchRow {}]
    dict set row cx_ff [format %.4f [expr {[dict get $row cx_ff] - 0.0001}]]
    victimBenchOn sum [list $row]
} -match glob -result {1 {*has cx_ff *, but the aggressors of w1 sum to * fF}}

test playback-4.6 {aggressors written in another order than the study's fail} -body {
    set row [victimBenchRow {}]
    set row [dict merge $row [dict create a1_name [dict get $row a2_name] a2_name [dict get $row a1_name]]]
    victimBenchOn order [list $row]
} -match glob -result {1 {*names aggressor 1 'right', but victim w1 of the study has left}}

test playback-4.7 {a written arrival that is not the study's case fails} -body {
    set row [victimBenchRow {}]
    dict set row a1_arrival_tv [format %.4f [expr {[dict get $row a1_arrival_tv] + 0.0001}]]
    victimBenchOn arrival [list $row]
} -match glob -result {1 {*which are not case 0 of w1 in the study}}

test playback-4.8 {a point past the victim's cases fails} -body {
    victimBenchOn point [list [victimBenchRow {point 24}]]
} -match glob -result {1 {*has point '24', not one of the 24 cases of w1}}

test playback-4.9 {a case written twice fails} -body {
    victimBenchOn twice [list [victimBenchRow {}] [victimBenchRow {}]]
} -match glob -result {1 {*the written CSV of lpflow_isobufsrc_8 holds case rise,w1,0 twice}}

test playback-4.10 {a validation case on a development victim fails} -body {
    victimBenchOn development [list [victimBenchRow {net e1}]]
} -match glob -result {1 {*is a validation case on e1, a development victim}}

test playback-4.11 {a written CSV without validation rows fails} -body {
    victimBenchOn none [list [victimBenchRow {set development}]]
} -match glob -result {1 {*holds no validation rows, so nothing can be judged}}

test playback-4.12 {a garbled written Rv fails} -body {
    victimBenchOn rv [list [victimBenchRow {rv_ohm 6o5}]]
} -match glob -result {1 {*Rv of written case rise,w1,0 is '6o5', not a number}}

# The bench of the driver studies
puts "playback: driver bench inputs"

test playback-5.1 {the driver bench without signoff's environment fails} -body {
    set code [catch {exec env -u SIGNOFF_NETLIST SIGNOFF_HEADER=absent.spice SIGNOFF_CORNER=tt_025C_1v80 \
        SIGNOFF_DIR=[file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-playback-[pid]] \
        tclsh [file join $root signoff drivers_bench.tcl] 2>@1} message]
    list $code [string match "*SIGNOFF_NETLIST is not set*" $message]
} -result {1 1}

test playback-5.2 {the driver bench given an argument fails} -body {
    set code [catch {exec tclsh [file join $root signoff drivers_bench.tcl] lpflow_isobufsrc_8 2>@1} message]
    list $code [string match "*usage*" $message]
} -result {1 1}

# Make the validation rows of both nets of case 0 of the CI study, with some values of one net changed
proc netBenchRows {net changes} {
    set body [::elcouple::study::drivers_of]
    set study [dict get $body ci study]
    set layout [dict get $body studies $study]
    set drawn [lindex [dict get $body cases $study validation] 0]
    set rows {}
    dict for {name wire} [dict get $layout nets] {
        set coupling 0.0
        set neighbours {}
        foreach entry [dict get $layout couplings] {
            lassign $entry first second cx
            if {$first eq $name || $second eq $name} {
                set coupling [expr {$coupling + $cx}]
                lappend neighbours [expr {$first eq $name ? $second : $first}]
            }
        }
        set row {}
        foreach column [::elcouple::csv::columns drivers] {
            dict set row $column {}
        }
        set row [dict merge $row [dict create corner tt_025C_1v80 study $study set validation point 0 \
            net $study.$name cell [dict get $wire cell] arc A:X edge [dict get $drawn $name edge] \
            skew_ps [format %.3f [expr {[dict get $drawn $name skew] * 1e12}]] neighbours $neighbours \
            layer [dict get $layout layer] spacing [dict get $layout spacing] length_um [dict get $layout length] \
            class quiet measured_class quiet outside 0 rv_ohm [dict get $wire rv] \
            cv_ff [format %.4f [expr {[dict get $wire cv] * 1e15}]] cx_ff [format %.4f [expr {$coupling * 1e15}]] \
            coupled_ps 250.000 decoupled_ps 250.500 error_pct 0.200 error_over_bound 0.0400]]
        if {$name eq $net} {
            set row [dict merge $row $changes]
        }
        lappend rows $row
    }
    return $rows
}

proc netBenchOn {name rows} {
    scratchBench drivers_bench $name [list drivers.csv $rows drivers] {}
}

test playback-5.3 {a written net that the studies lack fails} -body {
    netBenchOn net [netBenchRows n2 {net pair.n9}]
} -match glob -result {1 {*lies on 'pair.n9', which the driver studies do not have}}

test playback-5.4 {a written sum of Cx that is not the study's fails} -body {
    set rows [netBenchRows n2 {}]
    lset rows 1 [dict replace [lindex $rows 1] cx_ff [format %.4f [expr {[dict get [lindex $rows 1] cx_ff] + 0.0001}]]]
    netBenchOn cx $rows
} -match glob -result {1 {*has cx_ff *, but the couplings of pair.n2 sum to * fF}}

test playback-5.5 {a written skew that is not the study's case fails} -body {
    set rows [netBenchRows n2 {}]
    lset rows 1 [dict replace [lindex $rows 1] skew_ps [format %.3f [expr {[dict get [lindex $rows 1] skew_ps] + 0.001}]]]
    netBenchOn skew $rows
} -match glob -result {1 {*which is not validation case 0 of pair in the study}}

test playback-5.6 {a written case without one of its nets fails} -body {
    netBenchOn missing [lrange [netBenchRows n2 {}] 0 0]
} -match glob -result {1 {*holds validation case 0 of pair without net n2}}

test playback-5.7 {a net written twice fails} -body {
    set rows [netBenchRows n2 {}]
    netBenchOn twice [concat $rows [lrange $rows 0 0]]
} -match glob -result {1 {*holds net pair,0,n1 twice}}

test playback-5.8 {a net driven by another cell than the study's fails} -body {
    netBenchOn cell [netBenchRows n2 {cell lpflow_isobufsrc_8}]
} -match glob -result {1 {*is driven by lpflow_isobufsrc_8, but pair.n2 of the study by lpflow_clkbufkapwr_4}}

test playback-5.9 {a net not named as STUDY.NET fails} -body {
    netBenchOn name [netBenchRows n2 {net n2}]
} -match glob -result {1 {*names the net 'n2', not STUDY.NET}}

test playback-5.10 {a written CSV without validation rows fails} -body {
    set rows [lmap row [netBenchRows n2 {}] {dict replace $row set development}]
    netBenchOn none $rows
} -match glob -result {1 {*holds no validation rows, so nothing can be judged}}

test playback-5.11 {a garbled written Cv fails} -body {
    netBenchOn cv [netBenchRows n1 {cv_ff 94.8S53}]
} -match glob -result {1 {*cv_ff of written net pair,0,n1 is '94.8S53', not a number}}

file delete -force [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-playback-[pid]]
cleanupTests
