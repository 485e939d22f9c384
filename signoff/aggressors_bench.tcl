# Several-aggressor bench

set bench aggressors_bench
source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Name a validation case by edge, victim and point
proc case_key {row} {
    return [join [list [dict get $row edge] [dict get $row net] [dict get $row point]] ,]
}

set cell [cell_argument]
lassign [signoff_inputs] header netlist corner folder build

# Instantiate by the ports of the netlist that signoff supplies
check_ports $netlist $kit $cell

# Play back the written CSV and the couple stage's record
lassign [play_back $cell $corner $cell.aggressors.csv aggressors ::elcouple::study::aggressors_of aggressor_views \
    aggressor_slew_views] stage study writtenByCase stageByCase

# Check each written victim and case against the study
#
# A CSV written from another version of the study would be judged on the wrong wires or the
# wrong ramps, so the written Rv, Cv, each aggressor's Cx and each case's ramps must be the
# study's own, to the digits the CSV keeps.
set points {}
dict for {key row} $writtenByCase {
    lassign [split $key ,] edge victim point
    if {[dict get $row cell] ne $cell || [dict get $row corner] ne $corner} {
        fail "written case $key belongs to [dict get $row cell] at [dict get $row corner]"
    }
    if {![dict exists $study victims $victim]} {
        fail "written case $key lies on victim '$victim', which the aggressor study of $cell does not have"
    }
    set wire [dict get $study victims $victim]
    if {[dict get $wire set] ne "validation"} {
        fail "written case $key is a validation case on $victim, a [dict get $wire set] victim"
    }
    set cases [dict get $study cases $victim]
    if {![string is integer -strict $point] || $point < 0 || $point >= [llength $cases]} {
        fail "written case $key has point '$point', not one of the [llength $cases] cases of $victim"
    }
    check_wire "written case $key" "victim $victim" $row $wire {cv_ff cv}

    # Hold each aggressor to the study's, in the victim's order
    set aggressors [dict get $wire aggressors]
    if {[dict get $row aggressor_count] ne [dict size $aggressors]} {
        fail "written case $key has [dict get $row aggressor_count] aggressors, but victim $victim of the study has [dict size $aggressors]"
    }
    set drawn [lindex $cases $point]
    set index 0
    set coupling 0.0
    dict for {name entry} $aggressors {
        incr index
        if {[dict get $row a${index}_name] ne $name} {
            fail "written case $key names aggressor $index '[dict get $row a${index}_name]', but victim $victim of the study has $name"
        }
        set value [number "a${index}_cx_ff of written case $key" [dict get $row a${index}_cx_ff]]
        set expected [format %.4f [expr {[dict get $entry cx] * 1e15}]]
        if {$value != $expected} {
            fail "written case $key has a${index}_cx_ff $value, but aggressor $name of $victim has $expected fF"
        }
        set coupling [expr {$coupling + [dict get $entry cx]}]
        set ramp [dict get $drawn $name]
        set arrival [number "a${index}_arrival_tv of written case $key" [dict get $row a${index}_arrival_tv]]
        set slew [number "a${index}_slew_ps of written case $key" [dict get $row a${index}_slew_ps]]
        if {$arrival != [format %.4f [dict get $ramp arrival]] || $slew != [::elcouple::couple::Ps [dict get $ramp slew]]
                || [dict get $row a${index}_direction] ne [dict get $ramp direction]} {
            fail "written case $key gives aggressor $name an arrival of $arrival, a slew of $slew ps and the direction [dict get $row a${index}_direction], which are not case $point of $victim in the study"
        }
    }
    set value [number "cx_ff of written case $key" [dict get $row cx_ff]]
    set expected [format %.4f [expr {$coupling * 1e15}]]
    if {$value != $expected} {
        fail "written case $key has cx_ff $value, but the aggressors of $victim sum to $expected fF"
    }
    dict lappend points $cell,$edge,$victim $point
}

# Hold the cases to the study's CI plan: both edges of the CI victim, its first cases
set planned {}
dict for {victim plan} [::elcouple::study::aggressor_plan $study ci] {
    foreach edge $::elcouple::couple::edges {
        set point 0
        foreach case [dict get $plan cases] {
            dict set planned $edge,$victim,$point [dict create edge $edge net $victim \
                aggressor_count [dict size $case]]
            incr point
        }
    }
}
check_plan $cell $writtenByCase $stageByCase $planned

# Rebuild the written victims on signoff's models and netlist, each with its written cases
set prelude ".include \"$header\""
::elcouple::run::configure -build [file join $folder build] -jobs 2
if {[catch {
    set all [::elcouple::aggressors::contexts $kit $corner [list $cell] studies $prelude $netlist]
} message]} {
    fail $message
}
set contexts {}
set orders {}
dict for {key order} $points {
    if {![dict exists $all $key]} {
        fail "no context of $key can be built from the aggressor study of $cell"
    }
    set order [lsort -integer $order]
    set context [dict get $all $key]
    set victim [dict get $context net]
    dict set context plan [dict create set validation \
        cases [lmap point $order {lindex [dict get $study cases $victim] $point}]]
    dict set contexts $key $context
    dict set orders $key $order
}
lassign [run_references $contexts aggressors] contexts planned results

# Decide each fresh case's class from the bench's own model, then read its reference run
if {[catch {::elcouple::aggressors::cases $contexts $planned $results} cases]} {
    fail $cases
}
set judged {}
set slewPoints {}
set classes {}
set thresholdClasses {lower {} upper {}}
dict for {id case} $cases {
    lassign [split [dict get $case key] ,] caseCell edge victim
    set point [lindex [dict get $orders [dict get $case key]] [dict get $case point]]
    if {$point eq ""} {
        fail "fresh case $id has no written point"
    }
    set key $edge,$victim,$point
    set row [dict get $writtenByCase $key]
    if {![dict exists $stageByCase $key]} {
        fail "the couple stage has no record of case $key"
    }
    set class [dict get $case class]
    if {$class ne [dict get $row class]} {
        puts "aggressors_bench: case $key is $class by the bench's own model but [dict get $row class] in the CSV"
    }
    lappend judged [dict create key $key edge $edge net $victim class $class \
        written_class [dict get $row class] measured_class [dict get $case measured_class] \
        coupled [dict get $case delay] written_ps [dict get $row decoupled_ps] \
        recorded_ps [dict get $stageByCase $key decoupled_ps] \
        plain_ps [dict get $stageByCase $key plain_decoupled_ps] left_out [dict get $row left_out]]
    dict set classes $key [list $class [dict get $row class]]

    # Take the slew's class at both thresholds from the same model, decided before the run was read
    set levels [dict get $contexts [dict get $case key] levels]
    set slewModel [dict get $case slews]
    lappend slewPoints [slew_point $key $edge $victim [slew_class_of $levels $slewModel] \
        [dict get $case measured_class] [dict get $case coupled_slew] $row [dict get $stageByCase $key]]
    foreach threshold {lower upper} {
        dict set thresholdClasses $threshold $key [list [dict get $slewModel $threshold class] \
            [dict get $row slew_${threshold}_class]]
    }
}
if {[llength $judged] != [dict size $writtenByCase]} {
    fail "[dict size $writtenByCase] validation cases are written but [llength $judged] were run fresh"
}

# Judge the points, then print the gated figures and the reported ones
judge_bench $cell $corner $study victim aggressors $stage $judged $slewPoints $classes $thresholdClasses
print_fixed_point $writtenByCase $stageByCase aggressors
