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
# READER is the command that reads the study of the cell, and CHECK the check name of its
# left-out rows in signoff/pending.
proc play_back {cell corner file kind reader check} {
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
        foreach column [dict get [::elcouple::csv::Schema $kind] decoupled] {
            dict set row $column {}
        }
        dict set row unwritten_error_pct {}
        dict set row unwritten "left out"
        dict set row left_out 1
        dict set writtenByCase $key $row
        incr added
    }
    if {$added} {
        puts "$::bench: $added validation cases of $what belong to items listed as left out and are judged apart on their recorded values"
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
# CASES maps each case key to a pair of the bench's class and the written one.
proc check_classes {what corner body cases} {
    if {[catch {
        set listed [::elcouple::study::classes $body]
        set own [::elcouple::playback::listed_classes $what $corner [dict map {key pair} $cases {lindex $pair 0}] $listed]
        set written [::elcouple::playback::listed_classes $what $corner [dict map {key pair} $cases {lindex $pair 1}] $listed]
    } message]} {
        fail $message
    }
    foreach {source differ} [list "the bench's own model" $own "the written CSV" $written] {
        foreach entry $differ {
            lassign $entry key class wanted
            puts "$::bench: case $key is $class by $source but $wanted in the class list of the study"
        }
    }
    puts "listed_class_mismatches = [expr {[llength $own] + [llength $written]}]"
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

# Print the counts of the validation points, then the figures of each class and edge
proc print_verdict {verdict} {
    puts "validation_points = [dict get $verdict total]"
    puts "class_mismatches = [dict get $verdict mismatches]"
    puts "measured_class_disagreements = [dict get $verdict disagreements]"
    puts "quiet_withheld_points = [dict get $verdict withheld]"
    puts "quiet_unjudged_points = [dict get $verdict unjudged]"
    puts "written_not_quiet_points = [dict get $verdict written_other]"
    print_left_out $verdict
    print_classes $verdict
    print_edges $verdict
}

# Print the figures of the quiet points of items listed as left out, which gate nothing here
proc print_left_out {verdict} {
    puts "left_out_quiet_points = [dict get $verdict left_out]"
    if {[dict get $verdict left_out] > 0} {
        puts "left_out_quiet_worst_error_pct = [format %.3f [dict get $verdict left_out_worst]]"
        puts "left_out_quiet_error_over_bound = [format %.4f [dict get $verdict left_out_over_bound]]"
    }
}

# Print the share and worst error of each class
proc print_classes {verdict} {
    foreach class $::elcouple::playback::classes {
        set share [expr {100.0 * [dict get $verdict counts $class] / [dict get $verdict total]}]
        puts "${class}_share_pct = [format %.2f $share]"
        if {[dict get $verdict worst $class] ne {}} {
            puts "${class}_worst_error_pct = [format %.3f [dict get $verdict worst $class]]"
        } elseif {[dict get $verdict counts $class] > 0} {
            puts "$::bench: no $class point has a recorded decoupled delay, so $class has no worst error"
        }
    }
}

# Print the quiet points, share and worst error of each edge
proc print_edges {verdict} {
    foreach edge {rise fall} {
        set figures [dict get $verdict edges $edge]
        if {[dict get $figures points] == 0} {
            puts "$::bench: no $edge validation row is written, so that edge has no figures"
            puts "${edge}_quiet_points = 0"
            continue
        }
        puts "${edge}_quiet_points = [dict get $figures quiet]"
        puts "${edge}_quiet_share_pct = [format %.2f [expr {100.0 * [dict get $figures quiet] / [dict get $figures points]}]]"
        if {[dict get $figures worst] ne {}} {
            puts "${edge}_quiet_worst_error_pct = [format %.3f [dict get $figures worst]]"
        }
    }
}

# Print the quiet points and worst error of each net, which NOUN names in a message
proc print_nets {verdict noun} {
    foreach net [lsort -dictionary [dict keys [dict get $verdict nets]]] {
        set figures [dict get $verdict nets $net]
        puts "${net}_quiet_points = [dict get $figures quiet]"
        if {[dict get $figures quiet] == 0} {
            puts "$::bench: $noun $net has no quiet point, so it has no quiet figure"
            continue
        }
        puts "${net}_quiet_worst_error_pct = [format %.3f [dict get $figures worst]]"
    }
}

# Print the worst error of the plain approximation over the quiet points
proc print_plain {verdict} {
    if {[dict get $verdict plain_worst] ne {}} {
        puts "quiet_plain_worst_error_pct = [format %.3f [dict get $verdict plain_worst]]"
    } else {
        puts "$::bench: no quiet point has a plain decoupled delay, so the plain approximation has no figure"
    }
}
