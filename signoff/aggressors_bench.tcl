# Several-aggressor bench

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require elcouple

proc fail {message} {
    puts stderr "aggressors_bench: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this bench from signoff"
    }
    return $::env($name)
}

# Read a number of a written row, failing on anything else
proc number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$what is '$value', not a number"
    }
    return $value
}

# Read the port order of a cell from a netlist
proc ports_in {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+sky130_fd_sc_hd__$cell\\s+(\[^\\n\]*)$" $text -> ports]} {
        fail "$path has no .subckt of $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Name a validation case by edge, victim and point
proc case_key {row} {
    return [join [list [dict get $row edge] [dict get $row net] [dict get $row point]] ,]
}

# Index the validation rows of a file by case
proc validation_cases {rows what} {
    set cases {}
    foreach row $rows {
        if {[dict get $row set] ne "validation"} continue
        set key [case_key $row]
        if {[dict exists $cases $key]} {
            fail "$what holds case $key twice"
        }
        dict set cases $key $row
    }
    return $cases
}

set cell [lindex $argv 0]
if {$cell eq "" || [llength $argv] != 1} {
    fail "usage: tclsh signoff/aggressors_bench.tcl CELL"
}
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
set folder [environment SIGNOFF_DIR]
set kit sky130A
set build [file join $home build $corner]

# Instantiate by the ports of the netlist that signoff supplies
if {[ports_in $netlist $cell] ne [::elcouple::kit::ports $kit $cell]} {
    fail "the ports of $cell in $netlist differ from the kit's, so its instance line would be wrong"
}

# Play back the written CSV and the couple stage's record
if {[catch {
    set written [::elcouple::csv::read_view [file join $build csv $cell.aggressors.csv] aggressors]
    set stage [::elcouple::csv::read_stage [file join $build couple $cell.aggressors.csv] aggressors]
    set study [::elcouple::study::aggressors_of $cell]
} message]} {
    fail "$message; run make datasheet first"
}
set writtenByCase [validation_cases $written "the written CSV of $cell"]
set stageByCase [validation_cases $stage "the couple stage's record of $cell"]
if {[dict size $writtenByCase] == 0} {
    fail "the written CSV of $cell holds no validation rows, so nothing can be judged"
}
puts "aggressors_bench: $cell at $corner, [llength $written] written rows, [dict size $writtenByCase] validation cases"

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
    set rv [number "Rv of written case $key" [dict get $row rv_ohm]]
    if {abs($rv - [dict get $wire rv]) > 1e-9 * [dict get $wire rv]} {
        fail "written case $key has Rv $rv ohm, but victim $victim of the study has [dict get $wire rv] ohm"
    }
    set value [number "cv_ff of written case $key" [dict get $row cv_ff]]
    set expected [format %.4f [expr {[dict get $wire cv] * 1e15}]]
    if {$value != $expected} {
        fail "written case $key has cv_ff $value, but victim $victim of the study has $expected fF"
    }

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
puts "aggressors_bench: sizing, holding and F sweeps of [join [lsort [dict keys $contexts]] {, }]"
if {[catch {
    set contexts [::elcouple::couple::sweep [::elcouple::couple::size $contexts]]
    set planned [::elcouple::aggressors::decks $contexts]
} message]} {
    fail $message
}
puts "aggressors_bench: [llength [dict get $planned decks]] fresh reference decks"
if {[catch {::elcouple::run::sessions [dict get $planned decks]} results]} {
    fail $results
}

# Decide each fresh case's class from the bench's own model, then read its reference run
if {[catch {::elcouple::aggressors::cases $contexts $planned $results} cases]} {
    fail $cases
}
set judged {}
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
        plain_ps [dict get $stageByCase $key plain_decoupled_ps]]
}
if {[llength $judged] != [dict size $writtenByCase]} {
    fail "[dict size $writtenByCase] validation cases are written but [llength $judged] were run fresh"
}
if {[catch {::elcouple::playback::judge $judged} verdict]} {
    fail $verdict
}
if {[catch {::elcouple::playback::solvers $stage aggressors} solvers]} {
    fail $solvers
}

# Print the gated figures, then the reported ones
puts "quiet_delay_error_over_bound = [format %.4f [dict get $verdict over_bound]]"
puts "factors_out_of_bounds = [dict get $solvers beyond]"
puts "cases_outside_bracket = [dict get $solvers outside]"
puts "solver_disagreement_pct = [format %.6f [dict get $solvers disagreement]]"
puts "factors_judged = [dict get $solvers judged]"
puts "validation_points = [dict get $verdict total]"
puts "class_mismatches = [dict get $verdict mismatches]"
puts "measured_class_disagreements = [dict get $verdict disagreements]"
puts "quiet_withheld_points = [dict get $verdict withheld]"
puts "quiet_unjudged_points = [dict get $verdict unjudged]"
puts "written_not_quiet_points = [dict get $verdict written_other]"
foreach class $::elcouple::playback::classes {
    set share [expr {100.0 * [dict get $verdict counts $class] / [dict get $verdict total]}]
    puts "${class}_share_pct = [format %.2f $share]"
    if {[dict get $verdict worst $class] ne {}} {
        puts "${class}_worst_error_pct = [format %.3f [dict get $verdict worst $class]]"
    } elseif {[dict get $verdict counts $class] > 0} {
        puts "aggressors_bench: no $class point has a recorded decoupled delay, so $class has no worst error"
    }
}
foreach edge {rise fall} {
    set figures [dict get $verdict edges $edge]
    if {[dict get $figures points] == 0} {
        puts "aggressors_bench: no $edge validation row is written, so that edge has no figures"
        puts "${edge}_quiet_points = 0"
        continue
    }
    puts "${edge}_quiet_points = [dict get $figures quiet]"
    puts "${edge}_quiet_share_pct = [format %.2f [expr {100.0 * [dict get $figures quiet] / [dict get $figures points]}]]"
    if {[dict get $figures worst] ne {}} {
        puts "${edge}_quiet_worst_error_pct = [format %.3f [dict get $figures worst]]"
    }
}
foreach victim [lsort -dictionary [dict keys [dict get $verdict nets]]] {
    set figures [dict get $verdict nets $victim]
    puts "${victim}_quiet_points = [dict get $figures quiet]"
    if {[dict get $figures quiet] == 0} {
        puts "aggressors_bench: victim $victim has no quiet point, so it has no quiet figure"
        continue
    }
    puts "${victim}_quiet_worst_error_pct = [format %.3f [dict get $figures worst]]"
}
if {[dict get $verdict plain_worst] ne {}} {
    puts "quiet_plain_worst_error_pct = [format %.3f [dict get $verdict plain_worst]]"
} else {
    puts "aggressors_bench: no quiet point has a plain decoupled delay, so the plain approximation has no figure"
}
