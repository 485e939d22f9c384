# Driver-study bench

set bench drivers_bench
source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Name a validation net of a case by study, point and net
proc case_key {row} {
    lassign [split [dict get $row net] .] study net
    return [join [list $study [dict get $row point] $net] ,]
}

# Index the validation rows of a file by case and net, refusing a net not named STUDY.NET
proc validation_nets {rows what} {
    foreach row $rows {
        if {[dict get $row set] eq "validation" && [llength [split [dict get $row net] .]] != 2} {
            fail "$what names the net '[dict get $row net]', not STUDY.NET"
        }
    }
    return [validation_rows $rows $what net]
}

# Make the root of a net at a threshold from its model, for the bounds and the solvers
#
# FIXED and NEWTON are the flags of the solves whose disagreement counts.
proc root {edge net point class neighbours solution fixed newton agreement} {
    set factors {}
    if {![dict get $solution outside]} {
        set factors [lmap beta [dict get $solution betas] {expr {1.0 - $beta}}]
    }
    set pct [expr {$agreement eq "" ? "" : 100.0 * $agreement}]
    return [dict create edge $edge set validation net $net point $point class $class \
        outside [dict get $solution outside] neighbours $neighbours one_minus_beta $factors \
        one_minus_beta_lo [dict get $solution low] one_minus_beta_hi [dict get $solution high] \
        fp_converged $fixed nr_converged $newton solver_agreement_pct $pct]
}

# Print the figures of the delays or, with QUANTITY slew, of the slews
#
# STUDYEDGES counts the quiet nets of each study and edge.
proc print_figures {verdict studyEdges studies quantity} {
    puts "[figure quiet_delay_error_over_bound $quantity] = [format %.4f [dict get $verdict over_bound]]"
    puts "[figure quiet_points $quantity] = [expr {[dict get $verdict edges rise quiet] + [dict get $verdict edges fall quiet]}]"
    foreach study $studies {
        foreach edge $::elcouple::playback::edges {
            set count [expr {[dict exists $studyEdges $study,$edge] ? [dict get $studyEdges $study,$edge] : 0}]
            puts "[figure ${study}_${edge}_quiet_points $quantity] = $count"
        }
    }
    foreach {name field} {quiet_unjudged_points unjudged quiet_withheld_points withheld validation_points total
            class_mismatches mismatches measured_class_disagreements disagreements
            written_not_quiet_points written_other} {
        puts "[figure $name $quantity] = [dict get $verdict $field]"
    }
    print_left_out $verdict $quantity
    print_classes $verdict $quantity
    foreach edge {rise fall} {
        set figures [dict get $verdict edges $edge]
        puts "[figure ${edge}_quiet_points $quantity] = [dict get $figures quiet]"
        if {[dict get $figures worst] ne {}} {
            puts "[figure ${edge}_quiet_worst_error_pct $quantity] = [format %.3f [dict get $figures worst]]"
        }
    }
    print_nets $verdict net $quantity
}

if {[llength $argv] != 0} {
    fail "usage: tclsh signoff/drivers_bench.tcl"
}
lassign [signoff_inputs] header netlist corner folder build

# Play back the written CSV and the couple stage's record
if {[catch {
    set written [::elcouple::csv::read_view [file join $build csv drivers.csv] drivers]
    set stage [::elcouple::csv::read_stage [file join $build couple drivers.csv] drivers]
    set body [::elcouple::study::drivers_of]
} message]} {
    fail "$message; run make datasheet first"
}
set writtenByNet [validation_nets $written "the written CSV of the driver studies"]
set stageByNet [validation_nets $stage "the couple stage's record of the driver studies"]
set writtenByNet [with_left_out $writtenByNet $stageByNet drivers "the driver studies at $corner" driver_views]
set writtenByNet [with_slews_left_out $writtenByNet drivers "the driver studies at $corner" driver_slew_views]
if {[dict size $writtenByNet] == 0} {
    fail "the written CSV of the driver studies holds no validation rows, so nothing can be judged"
}
puts "drivers_bench: driver studies at $corner, [llength $written] written rows, [dict size $writtenByNet] validation nets"

# Check each written net and case against the studies
#
# A CSV written from another version of the studies would be judged on the wrong wires or
# inputs, so the written Rv, Cv, the sum of Cx, the driver and each net's edge and skew must be
# the study's own, to the digits the CSV keeps.
set chosen {}
dict for {key row} $writtenByNet {
    lassign [split $key ,] study point net
    if {[dict get $row corner] ne $corner} {
        fail "written net $key belongs to [dict get $row corner]"
    }
    if {![dict exists $body studies $study nets $net]} {
        fail "written net $key lies on '$study.$net', which the driver studies do not have"
    }
    set layout [dict get $body studies $study]
    set wire [dict get $layout nets $net]
    set cases [dict get $body cases $study validation]
    if {![string is integer -strict $point] || $point < 0 || $point >= [llength $cases]} {
        fail "written net $key has point '$point', not one of the [llength $cases] validation cases of $study"
    }
    if {[dict get $row cell] ne [dict get $wire cell]} {
        fail "written net $key is driven by [dict get $row cell], but $study.$net of the study by [dict get $wire cell]"
    }
    check_wire "written net $key" $study.$net $row $wire {cv_ff cv}

    # Sum the couplings of the net, and name its neighbours in the study's order
    set coupling 0.0
    set neighbours {}
    foreach entry [dict get $layout couplings] {
        lassign $entry first second cx
        if {$first eq $net || $second eq $net} {
            set coupling [expr {$coupling + $cx}]
            lappend neighbours [expr {$first eq $net ? $second : $first}]
        }
    }
    set value [number "cx_ff of written net $key" [dict get $row cx_ff]]
    set expected [format %.4f [expr {$coupling * 1e15}]]
    if {$value != $expected} {
        fail "written net $key has cx_ff $value, but the couplings of $study.$net sum to $expected fF"
    }
    if {[dict get $row neighbours] ne $neighbours} {
        fail "written net $key names the neighbours '[dict get $row neighbours]', but $study.$net of the study has '$neighbours'"
    }
    set drawn [dict get [lindex $cases $point] $net]
    set skew [number "skew_ps of written net $key" [dict get $row skew_ps]]
    if {[dict get $row edge] ne [dict get $drawn edge] || $skew != [::elcouple::couple::Ps [dict get $drawn skew]]} {
        fail "written net $key gives a [dict get $row edge] edge at a skew of $skew ps, which is not validation case $point of $study in the study"
    }
    dict set chosen $study $point 1
}

# Refuse a written case that lacks one of its nets, since the nets are solved together
dict for {study points} $chosen {
    foreach point [dict keys $points] {
        foreach net [dict keys [dict get $body studies $study nets]] {
            if {![dict exists $writtenByNet $study,$point,$net]} {
                fail "the written CSV holds validation case $point of $study without net $net"
            }
        }
    }
}

# Hold the nets to the CI plan: every net of the CI study's first validation cases, with each one's edge and skew
set planned {}
dict for {study cases} [::elcouple::study::driver_plan $body ci] {
    foreach case $cases {
        dict for {net drawn} [dict get $case nets] {
            dict set planned $study,[dict get $case case],$net [dict create study $study net $study.$net \
                edge [dict get $drawn edge] skew_ps [::elcouple::couple::Ps [dict get $drawn skew]]]
        }
    }
}
check_plan "the driver studies" $writtenByNet $stageByNet $planned

# Instantiate every driver by the ports of the netlist that signoff supplies
set cells {}
dict for {study points} $chosen {
    dict for {net wire} [dict get $body studies $study nets] {
        if {[dict get $wire cell] ni $cells} {
            lappend cells [dict get $wire cell]
        }
    }
}
foreach cell $cells {
    check_ports $netlist $kit $cell
}

# Rebuild the nets of the written studies on signoff's models and netlist, each with its written cases
set prelude ".include \"$header\""
::elcouple::run::configure -build [file join $folder build] -jobs 2
if {[catch {
    set all [::elcouple::drivers::contexts $kit $corner $cells studies $prelude $netlist]
} message]} {
    fail $message
}
set contexts {}
dict for {key context} $all {
    set study [dict get $context study]
    if {![dict exists $chosen $study]} continue
    set cases {}
    foreach point [lsort -integer [dict keys [dict get $chosen $study]]] {
        lappend cases [dict create set validation case $point \
            nets [lindex [dict get $body cases $study validation] $point]]
    }
    dict set context cases $cases
    dict set contexts $key $context
}
foreach study [dict keys $chosen] {
    if {[llength [dict keys [dict filter $contexts script {key context} {
            expr {[dict get $context study] eq $study}}]]] == 0} {
        fail "no context of study $study can be built, so its written nets cannot be run"
    }
}
lassign [run_references $contexts drivers] contexts planned results

# Solve each case afresh and decide each net's class from the bench's own model, then read the runs
#
# The bench's own joint solve also classes each net's slew at both thresholds, with the
# neighbours held at their delay solution, before any run is read.
if {[catch {::elcouple::drivers::cases $contexts $planned $results} solved]} {
    fail $solved
}
set judged {}
set slewPoints {}
set roots {}
set slewRoots {lower {} upper {}}
set solves {}
set classes {}
set thresholdClasses {lower {} upper {}}
set studyEdges {}
set studySlewEdges {}
dict for {id answer} $solved {
    set study [dict get $answer study]
    set point [dict get $answer point]
    set fixed [dict get $answer fp converged]
    set newton [dict get $answer nr converged]
    lappend solves [dict create id $id fp_converged $fixed fp_iterations [dict get $answer fp iterations] \
        nr_converged $newton nr_iterations [dict get $answer nr iterations]]
    dict for {net model} [dict get $answer nets] {
        set key $study,$point,$net
        if {![dict exists $writtenByNet $key]} {
            fail "fresh net $key has no written row"
        }
        if {![dict exists $stageByNet $key]} {
            fail "the couple stage has no record of net $key"
        }
        set row [dict get $writtenByNet $key]
        set edge [lindex [split [dict get $model key] ,] 1]
        set class [dict get $model class]
        if {$class ne [dict get $row class]} {
            puts "drivers_bench: net $key is $class by the bench's own model but [dict get $row class] in the CSV"
        }
        lappend judged [dict create key $key edge $edge net ${study}_$net class $class \
            written_class [dict get $row class] measured_class [dict get $model measured_class] \
            coupled [dict get $model delay] written_ps [dict get $row decoupled_ps] \
            recorded_ps [dict get $stageByNet $key decoupled_ps] plain_ps {} left_out [dict get $row left_out]]
        dict set classes $key [list $class [dict get $row class]]
        dict incr studyEdges $study,$edge [expr {$class eq "quiet"}]

        # Keep the bench's own root of the net for the bounds and the solvers
        set context [dict get $contexts [dict get $model key]]
        set neighbours [dict keys [dict get $context neighbours]]
        lappend roots [root $edge $study.$net $point $class $neighbours [dict get $model solution] \
            $fixed $newton [dict get $model agreement]]

        # Judge the slew on its classes at both thresholds, and keep the root of each, where the
        # agreement is the fixed point's where it converged, as the record keeps it
        set slewModel [dict get $model slews]
        set slewClass [slew_class_of [dict get $context levels] $slewModel]
        lappend slewPoints [slew_point $key $edge ${study}_$net $slewClass [dict get $model measured_class] \
            [dict get $model coupled_slew] $row [dict get $stageByNet $key]]
        dict incr studySlewEdges $study,$edge [expr {$slewClass eq "quiet"}]
        foreach threshold {lower upper} {
            set each [dict get $slewModel $threshold]
            set solution [dict get $each solution]
            set agreement [dict get $solution agreement]
            set slewRoot [root $edge $study.$net $point [dict get $each class] $neighbours \
                $solution [expr {$agreement ne ""}] 1 $agreement]
            dict set slewRoot crossed_by_coupling [dict get $each crossed]
            dict lappend slewRoots $threshold $slewRoot
            dict set thresholdClasses $threshold $key [list [dict get $each class] [dict get $row slew_${threshold}_class]]
        }
    }
}
if {[llength $judged] != [dict size $writtenByNet]} {
    fail "[dict size $writtenByNet] validation nets are written but [llength $judged] were run fresh"
}
if {[catch {
    set verdict [::elcouple::playback::judge $judged]
    set slewVerdict [::elcouple::playback::judge $slewPoints slew]
    set solvers [::elcouple::playback::solvers $roots drivers]
    set slewSolvers [dict map {threshold rows} $slewRoots {::elcouple::playback::solvers $rows drivers}]
    set convergence [::elcouple::playback::convergence $solves]
} message]} {
    fail $message
}

# Print the gated figures, then the reported ones
set studies [lsort [dict keys $chosen]]
check_classes "the driver studies" $corner $body $classes
puts "newton_unconverged_cases = [dict get $convergence nr_unconverged]"
print_solvers $solvers
puts "fixed_point_unconverged_cases = [dict get $convergence fp_unconverged]"
puts "solved_cases = [dict get $convergence cases]"
puts "fp_iterations_median = [dict get $convergence fp_median]"
puts "fp_iterations_largest = [dict get $convergence fp_largest]"
puts "nr_iterations_median = [dict get $convergence nr_median]"
puts "nr_iterations_largest = [dict get $convergence nr_largest]"
print_figures $verdict $studyEdges $studies delay

# Print the slews' figures, those of each threshold first
foreach threshold {lower upper} {
    check_classes "the driver studies" $corner $body [dict get $thresholdClasses $threshold] slew_${threshold}_class
    print_solvers [dict get $slewSolvers $threshold] slew_${threshold}_
}
print_figures $slewVerdict $studySlewEdges $studies slew
print_fixed_point $writtenByNet $stageByNet drivers
