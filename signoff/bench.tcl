# Sign-off bench helpers

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require elcouple

set kit sky130A

proc fail {message} {
    puts stderr "$::bench: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this bench from signoff"
    }
    return $::env($name)
}

# Take the one cell that a bench of a single cell is given
proc cell_argument {} {
    set cell [lindex $::argv 0]
    if {$cell eq "" || [llength $::argv] != 1} {
        fail "usage: tclsh signoff/$::bench.tcl CELL"
    }
    return $cell
}

# Read the header, netlist, corner and folder that signoff gives, then name the corner's build folder
proc signoff_inputs {} {
    set inputs [lmap name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_DIR} {environment $name}]
    check_corner [lindex $inputs 2]
    return [linsert $inputs end [file join $::home build [lindex $inputs 2]]]
}

# Hold the conditions that signoff simulates to the corner table, which sets the deck's rails
#
# A corner without a LOWLVPWR parameter holds that rail at VDD.
proc check_corner {corner} {
    if {[catch {::elcouple::corners::get $corner} row]} {
        fail $row
    }
    set lowlv [expr {[info exists ::env(SIGNOFF_LOWLVPWR)] ? $::env(SIGNOFF_LOWLVPWR) : [environment SIGNOFF_VDD]}]
    foreach {name value column} [list process [environment SIGNOFF_PROCESS] process \
            VDD [environment SIGNOFF_VDD] vdd temperature [environment SIGNOFF_TEMP] temp LOWLVPWR $lowlv lowlvpwr] {
        set wanted [dict get $row $column]
        if {$column eq "process" ? $value ne $wanted : [number "signoff's $name" $value] != $wanted} {
            fail "signoff simulates corner $corner at $name $value, but the corner table gives $wanted"
        }
    }
}

# Text of a netlist with the files it includes, as signoff may name the cell's own netlist by an include
proc netlist_text {path {depth 0}} {
    if {$depth > 4} {
        fail "$path includes files more than four levels deep"
    }
    if {![file isfile $path]} {
        fail "netlist $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach {line name} [regexp -all -inline -nocase -line {^\s*\.include\s+"?([^"\s]+)"?\s*$} $text] {
        set included [file join [file dirname $path] $name]
        append text \n [netlist_text $included [expr {$depth + 1}]]
    }
    return $text
}

# Read a number of a written row, failing on anything else
proc number {what value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        fail "$what is '$value', not a number"
    }
    return $value
}

# Refuse a netlist whose port order of a cell is not that of the netlist the product simulates
proc check_ports {path kit cell} {
    set text [netlist_text $path]
    if {![regexp -nocase -line "^\\.subckt\\s+sky130_fd_sc_hd__$cell\\s+(\[^\\n\]*)$" $text -> ports]} {
        fail "$path has no .subckt of $cell"
    }
    if {[regexp -all -inline {\S+} $ports] ne [::elcouple::cells::ports $cell $kit]} {
        fail "the ports of $cell in $path differ from those of [::elcouple::cells::netlist $cell $kit], so its instance line would be wrong"
    }
}

# Index the validation rows of a file by the bench's case_key
proc validation_rows {rows what item} {
    set indexed {}
    foreach row $rows {
        if {[dict get $row set] ne "validation"} continue
        set key [case_key $row]
        if {[dict exists $indexed $key]} {
            fail "$what holds $item $key twice"
        }
        dict set indexed $key $row
    }
    return $indexed
}

# Play back the written CSV and the couple stage's record of a cell with its study
#
# The validation rows of both are indexed by case, and a written CSV without one is refused.
# READER is the command that reads the study of the cell, and CHECK and SLEWCHECK the check
# names of its left-out rows and left-out slews in signoff/pending.
proc play_back {cell corner file kind reader check slewCheck} {
    global build
    if {[catch {
        set written [::elcouple::csv::read_view [file join $build csv $file] $kind]
        set stage [::elcouple::csv::read_stage [file join $build couple $file] $kind]
        set study [{*}$reader $cell]
    } message]} {
        fail "$message; run make datasheet first"
    }
    set writtenByCase [validation_rows $written "the written CSV of $cell" case]
    set stageByCase [validation_rows $stage "the couple stage's record of $cell" case]
    set writtenByCase [with_left_out $writtenByCase $stageByCase $kind "$cell at $corner" $check]
    set writtenByCase [with_slews_left_out $writtenByCase $kind "$cell at $corner" $slewCheck]
    if {[dict size $writtenByCase] == 0} {
        fail "the written CSV of $cell holds no validation rows, so nothing can be judged"
    }
    puts "$::bench: $cell at $corner, [llength $written] written rows, [dict size $writtenByCase] validation cases"
    return [list $stage $study $writtenByCase $stageByCase]
}

# Add the recorded cases of the items that signoff/pending lists as left out, with no written value
#
# A cell, corner and edge that missed in a fuller run is left out of the written CSV and listed
# by name, and its CI cases are judged apart on the values that the couple stage recorded. A
# case that the written CSV lacks for any other reason is refused.
proc with_left_out {writtenByCase stageByCase kind what check} {
    if {[catch {::elcouple::csv::leftout [file join $::home signoff pending] $check} listed]} {
        fail $listed
    }
    dict for {key row} $writtenByCase {
        set item [::elcouple::csv::ItemOf $row $kind]
        if {$item in $listed} {
            fail "the written CSV of $what holds case $key of $item, which signoff/pending lists as left out"
        }
        dict set writtenByCase $key left_out 0
    }
    set added 0
    dict for {key row} $stageByCase {
        if {[dict exists $writtenByCase $key]} continue
        set item [::elcouple::csv::ItemOf $row $kind]
        if {$item ni $listed} {
            fail "the written CSV of $what lacks case $key of $item, which signoff/pending does not list as left out"
        }
        set schema [::elcouple::csv::Schema $kind]
        foreach column [concat [dict get $schema decoupled] [dict get $schema slew_decoupled]] {
            dict set row $column {}
        }
        dict set row unwritten_error_pct {}
        dict set row unwritten "left out"
        dict set row slew_unwritten_error_pct {}
        dict set row slew_unwritten "left out"
        dict set row left_out 1
        dict set writtenByCase $key $row
        incr added
    }
    if {$added} {
        puts "$::bench: $added validation cases of $what belong to items listed as left out and are judged apart on their recorded values"
    }
    return $writtenByCase
}

# Mark the cases whose slews signoff/pending lists as left out, which are judged apart
#
# Such a case keeps its written row with its slew values blank and the reason "left out". A
# case whose whole row is left out has no written slew either, so its slews are left out too.
proc with_slews_left_out {writtenByCase kind what check} {
    if {[catch {::elcouple::csv::leftout [file join $::home signoff pending] $check} listed]} {
        fail $listed
    }
    set count 0
    dict for {key row} $writtenByCase {
        set item [::elcouple::csv::ItemOf $row $kind]
        set blank [expr {[dict get $row decoupled_slew_ps] eq ""}]
        if {[dict get $row left_out]} {
            set leftOut 1
        } elseif {$item in $listed} {
            if {!$blank || [dict get $row slew_unwritten] ne "left out"} {
                fail "the written CSV of $what holds the slew of case $key of $item, which signoff/pending lists as left out"
            }
            set leftOut 1
            incr count
        } elseif {[dict get $row slew_unwritten] eq "left out"} {
            fail "the written CSV of $what leaves out the slew of case $key of $item, which signoff/pending does not list as left out"
        } else {
            set leftOut 0
        }
        dict set writtenByCase $key slew_left_out $leftOut
    }
    if {$count} {
        puts "$::bench: the slews of $count validation cases of $what belong to items listed as left out and are judged apart on their recorded values"
    }
    return $writtenByCase
}

# Hold the written cases and the stage's record to the study's CI plan
proc check_plan {what writtenByCase stageByCase planned} {
    if {[catch {
        ::elcouple::playback::planned "the written CSV of $what" $writtenByCase $planned
        ::elcouple::playback::planned "the couple stage's record of $what" $stageByCase $planned
    } message]} {
        fail $message
    }
    puts "$::bench: the [dict size $planned] validation cases of $what are those of the study's CI plan"
}

# Count the cases whose class, from the bench's own model or as written, differs from the class list
#
# CASES maps each case key to a pair of the bench's class and the written one. COLUMN names the
# class of the list, the delay's or a slew threshold's (slew_lower_class, slew_upper_class),
# and its figure takes the same prefix.
proc check_classes {what corner body cases {column class}} {
    if {[catch {
        set listed [::elcouple::study::classes $body $column]
        set own [::elcouple::playback::listed_classes $what $corner [dict map {key pair} $cases {lindex $pair 0}] $listed]
        set written [::elcouple::playback::listed_classes $what $corner [dict map {key pair} $cases {lindex $pair 1}] $listed]
    } message]} {
        fail $message
    }
    foreach {source differ} [list "the bench's own model" $own "the written CSV" $written] {
        foreach entry $differ {
            lassign $entry key class wanted
            puts "$::bench: case $key is $class by $source but $wanted in the $column list of the study"
        }
    }
    puts "[string range $column 0 end-5]listed_class_mismatches = [expr {[llength $own] + [llength $written]}]"
}

# Hold the written Rv and capacitances of a row to its wire in the study, to the digits the CSV keeps
#
# COLUMNS pairs each capacitance column of the row with its key in the wire.
proc check_wire {what owner row wire columns} {
    set rv [number "Rv of $what" [dict get $row rv_ohm]]
    if {abs($rv - [dict get $wire rv]) > 1e-9 * [dict get $wire rv]} {
        fail "$what has Rv $rv ohm, but $owner of the study has [dict get $wire rv] ohm"
    }
    foreach {column name} $columns {
        set value [number "$column of $what" [dict get $row $column]]
        set expected [format %.4f [expr {[dict get $wire $name] * 1e15}]]
        if {$value != $expected} {
            fail "$what has $column $value, but $owner of the study has $expected fF"
        }
    }
}

# Size and sweep the contexts, then run the reference decks that NAMESPACE plans on them
proc run_references {contexts namespace} {
    puts "$::bench: sizing, holding and F sweeps of [join [lsort [dict keys $contexts]] {, }]"
    if {[catch {
        set contexts [::elcouple::couple::sweep [::elcouple::couple::size $contexts]]
        set planned [::elcouple::${namespace}::decks $contexts]
    } message]} {
        fail $message
    }
    puts "$::bench: [llength [dict get $planned decks]] fresh reference decks"
    if {[catch {::elcouple::run::sessions [dict get $planned decks]} results]} {
        fail $results
    }
    return [list $contexts $planned $results]
}

# Class of a slew from its classes at the two thresholds, taken in the order the victim crosses them
proc slew_class_of {levels models} {
    set order [expr {[dict get $levels first] == [dict get $levels lower] ? {lower upper} : {upper lower}}]
    return [::elcouple::couple::slew_class {*}[lmap threshold $order {dict get $models $threshold class}]]
}

# Point of a case's slew to judge, from its fresh class and coupled slew, its written row and its record
#
# A net driven by a cell has no plain approximation, so its record has no plain slew.
proc slew_point {key edge net class measuredClass coupled row recorded} {
    set plain [expr {[dict exists $recorded plain_slew_ps] ? [dict get $recorded plain_slew_ps] : ""}]
    if {[dict get $row slew_class] ne $class} {
        puts "$::bench: the slew of case $key is $class by the bench's own model but [dict get $row slew_class] in the CSV"
    }
    return [dict create key $key edge $edge net $net class $class written_class [dict get $row slew_class] \
        measured_class $measuredClass coupled $coupled written_ps [dict get $row decoupled_slew_ps] \
        recorded_ps [dict get $recorded decoupled_slew_ps] plain_ps $plain left_out [dict get $row slew_left_out]]
}

# Count factors and solvers of a record at each slew threshold, as at the delay threshold
proc threshold_solvers {rows kind} {
    set result {}
    if {[catch {
        foreach threshold {lower upper} {
            dict set result $threshold [::elcouple::playback::solvers \
                [lmap row $rows {::elcouple::csv::at_threshold $row $kind $threshold}] $kind]
        }
    } message]} {
        fail $message
    }
    return $result
}

# Print the count of the written cases' solves at which the fixed point misses Newton-Raphson's
# Ceff, naming each miss
#
# A case counts where its decoupled delay or slew is written; its solves are those of the couple
# stage's record in STAGEBYCASE.
proc print_fixed_point {writtenByCase stageByCase kind} {
    set rows {}
    dict for {key row} $writtenByCase {
        if {[dict get $row decoupled_ps] eq "" && [dict get $row decoupled_slew_ps] eq ""} continue
        if {![dict exists $stageByCase $key]} {
            fail "the couple stage has no record of written case $key"
        }
        lappend rows [dict get $stageByCase $key]
    }
    if {[catch {::elcouple::playback::fixed_point_misses $rows $kind} counted]} {
        fail $counted
    }
    foreach miss [dict get $counted misses] {
        puts "$::bench: $miss"
    }
    puts "fixed_point_solves = [dict get $counted solves]"
    puts "fixed_point_misses = [llength [dict get $counted misses]]"
}

# Name a figure of the slews after that of the delays, or keep it for QUANTITY delay
proc figure {name quantity} {
    if {$quantity eq "delay"} {
        return $name
    }
    switch -- $name {
        quiet_delay_error_over_bound {
            return quiet_slew_error_over_bound
        }
        quiet_withheld_points {
            return slew_withheld
        }
    }
    if {[regsub {(^|_)quiet(_|$)} $name {\1quiet_slew\2} renamed]} {
        return $renamed
    }
    return slew_$name
}

# Print the counts of factors and solvers, each name after PREFIX
proc print_solvers {solvers {prefix ""}} {
    puts "${prefix}factors_out_of_bounds = [dict get $solvers beyond]"
    puts "${prefix}overswing_factors = [dict get $solvers overswing]"
    puts "${prefix}cases_outside_bracket = [dict get $solvers outside]"
    if {$prefix ne ""} {
        puts "${prefix}crossed_by_coupling = [dict get $solvers crossed]"
    }
    puts "${prefix}solver_disagreement_pct = [format %.6f [dict get $solvers disagreement]]"
    puts "${prefix}factors_judged = [dict get $solvers judged]"
}

# Print the counts of the validation points, then the figures of each class and edge
proc print_verdict {verdict {quantity delay}} {
    foreach {name field} {validation_points total class_mismatches mismatches
            measured_class_disagreements disagreements quiet_withheld_points withheld
            quiet_unjudged_points unjudged written_not_quiet_points written_other} {
        puts "[figure $name $quantity] = [dict get $verdict $field]"
    }
    print_left_out $verdict $quantity
    print_classes $verdict $quantity
    print_edges $verdict $quantity
}

# Print the figures of the quiet points of items listed as left out, which gate nothing here
proc print_left_out {verdict {quantity delay}} {
    puts "[figure left_out_quiet_points $quantity] = [dict get $verdict left_out]"
    if {[dict get $verdict left_out] > 0} {
        puts "[figure left_out_quiet_worst_error_pct $quantity] = [format %.3f [dict get $verdict left_out_worst]]"
        puts "[figure left_out_quiet_error_over_bound $quantity] = [format %.4f [dict get $verdict left_out_over_bound]]"
    }
}

# Print the share and worst error of each class
proc print_classes {verdict {quantity delay}} {
    foreach class $::elcouple::playback::classes {
        set share [expr {100.0 * [dict get $verdict counts $class] / [dict get $verdict total]}]
        puts "[figure ${class}_share_pct $quantity] = [format %.2f $share]"
        if {[dict get $verdict worst $class] ne {}} {
            puts "[figure ${class}_worst_error_pct $quantity] = [format %.3f [dict get $verdict worst $class]]"
        } elseif {[dict get $verdict counts $class] > 0} {
            puts "$::bench: no $class point has a recorded decoupled $quantity, so $class has no worst $quantity error"
        }
    }
}

# Print the quiet points, share and worst error of each edge
proc print_edges {verdict {quantity delay}} {
    foreach edge {rise fall} {
        set figures [dict get $verdict edges $edge]
        if {[dict get $figures points] == 0} {
            puts "$::bench: no $edge validation row is written, so that edge has no $quantity figures"
            puts "[figure ${edge}_quiet_points $quantity] = 0"
            continue
        }
        puts "[figure ${edge}_quiet_points $quantity] = [dict get $figures quiet]"
        puts "[figure ${edge}_quiet_share_pct $quantity] = [format %.2f [expr {100.0 * [dict get $figures quiet] / [dict get $figures points]}]]"
        if {[dict get $figures worst] ne {}} {
            puts "[figure ${edge}_quiet_worst_error_pct $quantity] = [format %.3f [dict get $figures worst]]"
        }
    }
}

# Print the quiet points and worst error of each net, which NOUN names in a message
proc print_nets {verdict noun {quantity delay}} {
    foreach net [lsort -dictionary [dict keys [dict get $verdict nets]]] {
        set figures [dict get $verdict nets $net]
        puts "[figure ${net}_quiet_points $quantity] = [dict get $figures quiet]"
        if {[dict get $figures quiet] == 0} {
            puts "$::bench: $noun $net has no quiet $quantity point, so it has no quiet $quantity figure"
            continue
        }
        puts "[figure ${net}_quiet_worst_error_pct $quantity] = [format %.3f [dict get $figures worst]]"
    }
}

# Print the worst error of the plain approximation over the quiet points
proc print_plain {verdict {quantity delay}} {
    if {[dict get $verdict plain_worst] ne {}} {
        puts "[figure quiet_plain_worst_error_pct $quantity] = [format %.3f [dict get $verdict plain_worst]]"
    } else {
        puts "$::bench: no quiet point has a plain decoupled $quantity, so the plain approximation has no $quantity figure"
    }
}

# Judge the fresh points of a bench of one or several aggressors and its stage record, then
# print the gated figures of the delays and of the slews, each followed by the reported ones
#
# POINTS and SLEWPOINTS are the fresh points of ::elcouple::playback::judge, CLASSES the
# fresh and written class of each case and THRESHOLDCLASSES those of each slew threshold.
# Each net's figures are named after NOUN (net or victim).
proc judge_bench {cell corner study noun kind stage points slewPoints classes thresholdClasses} {
    if {[catch {
        set verdict [::elcouple::playback::judge $points]
        set slewVerdict [::elcouple::playback::judge $slewPoints slew]
        set solvers [::elcouple::playback::solvers $stage $kind]
    } message]} {
        fail $message
    }
    set slewSolvers [threshold_solvers $stage $kind]

    # Print the delays' figures
    puts "quiet_delay_error_over_bound = [format %.4f [dict get $verdict over_bound]]"
    check_classes $cell $corner $study $classes
    print_solvers $solvers
    print_verdict $verdict
    print_nets $verdict $noun
    print_plain $verdict

    # Print the slews' figures, those of each threshold first
    puts "quiet_slew_error_over_bound = [format %.4f [dict get $slewVerdict over_bound]]"
    foreach threshold {lower upper} {
        check_classes $cell $corner $study [dict get $thresholdClasses $threshold] slew_${threshold}_class
        print_solvers [dict get $slewSolvers $threshold] slew_${threshold}_
    }
    print_verdict $slewVerdict slew
    print_nets $slewVerdict $noun slew
    print_plain $slewVerdict slew
}
