# Coupled-delay bench

set home [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $home lib]
package require elcouple

proc fail {message} {
    puts stderr "coupled_bench: $message"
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

# Name a validation case by edge, net, slew, direction and point
proc case_key {row} {
    return [join [list [dict get $row edge] [dict get $row net] [dict get $row aggressor_slew_ps] \
        [dict get $row direction] [dict get $row point]] ,]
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
    fail "usage: tclsh signoff/coupled_bench.tcl CELL"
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
    set written [::elcouple::csv::read_view [file join $build csv $cell.csv]]
    set stage [::elcouple::csv::read_stage [file join $build couple $cell.csv]]
    set study [::elcouple::study::of $cell]
} message]} {
    fail "$message; run make datasheet first"
}
set writtenByCase [validation_cases $written "the written CSV of $cell"]
set stageByCase [validation_cases $stage "the couple stage's record of $cell"]
if {[dict size $writtenByCase] == 0} {
    fail "the written CSV of $cell holds no validation rows, so nothing can be judged"
}
puts "coupled_bench: $cell at $corner, [llength $written] written rows, [dict size $writtenByCase] validation cases"

# Check each written net against the study
#
# A CSV written from another version of the study would be judged on the wrong wires, so the
# written Rv, Cv and Cx must be the study's own, to the digits the CSV keeps.
set nets {}
dict for {key row} $writtenByCase {
    set net [dict get $row net]
    if {![dict exists $study nets $net]} {
        fail "written case $key lies on net '$net', which the study of $cell does not have"
    }
    set wire [dict get $study nets $net]
    if {[dict get $wire set] ne "validation"} {
        fail "written case $key is a validation case on $net, a [dict get $wire set] net"
    }
    set rv [number "Rv of written case $key" [dict get $row rv_ohm]]
    if {abs($rv - [dict get $wire rv]) > 1e-9 * [dict get $wire rv]} {
        fail "written case $key has Rv $rv ohm, but net $net of the study has [dict get $wire rv] ohm"
    }
    foreach {column name} {cv_ff cv cx_ff cx} {
        set value [number "$column of written case $key" [dict get $row $column]]
        set expected [format %.4f [expr {[dict get $wire $name] * 1e15}]]
        if {$value != $expected} {
            fail "written case $key has $column $value, but net $net of the study has $expected fF"
        }
    }
    if {$net ni $nets} {
        lappend nets $net
    }
}

# Group the written arrivals by edge, net, slew and direction
set sweeps {}
dict for {key row} $writtenByCase {
    lassign [split $key ,] edge net slewPs direction point
    if {![string is integer -strict $point] || $point < 0} {
        fail "written case $key has point '$point', not a point index"
    }
    set slew [expr {[number "the aggressor slew of written case $key" $slewPs] * 1e-12}]
    set arrival [expr {[number "the arrival of written case $key" [dict get $row arrival_ps]] * 1e-12}]
    set name $cell.$edge.$net.bench.${slewPs}ps.$direction
    if {![dict exists $sweeps $name]} {
        dict set sweeps $name [dict create edge $edge net $net slew $slew slew_ps $slewPs \
            direction $direction points {}]
    }
    dict set sweeps $name points $point $arrival
}

# Size the nets and sweep F again on signoff's models and netlist, on both edges of every net
set prelude ".include \"$header\""
::elcouple::run::configure -build [file join $folder build]
set contexts {}
if {[catch {
    foreach edge {rise fall} {
        set base [::elcouple::couple::context $kit $corner $cell $study $edge $prelude $netlist]
        foreach net $nets {
            dict set contexts $cell,$edge,$net [::elcouple::couple::net_context $base $study $net]
        }
    }
} message]} {
    fail $message
}
puts "coupled_bench: sizing, holding and F sweeps of both edges of [join $nets {, }]"
if {[catch {
    set contexts [::elcouple::couple::sweep [::elcouple::couple::size $contexts]]
} message]} {
    fail $message
}

# Build the fresh coupled decks at the written arrivals
set decks {}
dict for {name sweep} $sweeps {
    set context [dict get $contexts $cell,[dict get $sweep edge],[dict get $sweep net]]
    set order [lsort -integer [dict keys [dict get $sweep points]]]
    set arrivals [lmap point $order {dict get $sweep points $point}]
    if {[catch {
        set deck [::elcouple::couple::coupled $context $name [dict get $sweep slew] \
            [dict get $sweep direction] $arrivals]
    } message]} {
        fail "sweep $name: $message"
    }
    dict set sweeps $name order $order
    dict set sweeps $name arrivals $arrivals
    foreach field {ramp_from ramp_to full} {
        dict set sweeps $name $field [dict get $deck $field]
    }
    lappend decks $deck
}
puts "coupled_bench: [llength $decks] fresh coupled sweeps"
if {[catch {::elcouple::run::sessions $decks} results]} {
    fail $results
}

# Decide each fresh point's class from the bench's own F table, then read its coupled run
set points {}
dict for {name sweep} $sweeps {
    set context [dict get $contexts $cell,[dict get $sweep edge],[dict get $sweep net]]
    set levels [dict get $context levels]
    set values [dict get $results $name]
    set half [expr {[dict get $sweep full] / 2.0}]
    set index 0
    foreach point [dict get $sweep order] arrival [dict get $sweep arrivals] {
        set key [join [list [dict get $sweep edge] [dict get $sweep net] [dict get $sweep slew_ps] \
            [dict get $sweep direction] $point] ,]
        set row [dict get $writtenByCase $key]
        if {![dict exists $stageByCase $key]} {
            fail "the couple stage has no record of case $key"
        }
        set ramp [dict create start [expr {$arrival - $half}] end [expr {$arrival + $half}] \
            from [dict get $sweep ramp_from] to [dict get $sweep ramp_to]]
        if {[catch {
            set model [::elcouple::couple::decide [dict get $context table] $levels [dict get $context cv] \
                [list [::elcouple::couple::aggressor [dict get $context cx] $ramp]] [dict get $levels mid]]
            set measured [::elcouple::couple::point $values $index $levels]
            set measuredClass [::elcouple::couple::measured_class [dict get $measured deviation] \
                [dict get $measured crossings]]
        } message]} {
            fail "case $key: $message"
        }
        incr index
        set class [dict get $model class]
        if {$class ne [dict get $row class]} {
            puts "coupled_bench: case $key is $class by the bench's own model but [dict get $row class] in the CSV"
        }
        lappend points [dict create key $key edge [dict get $sweep edge] net [dict get $sweep net] \
            class $class written_class [dict get $row class] measured_class $measuredClass \
            coupled [dict get $measured delay] written_ps [dict get $row decoupled_ps] \
            recorded_ps [dict get $stageByCase $key decoupled_ps] \
            plain_ps [dict get $stageByCase $key plain_decoupled_ps]]
    }

    # Hold the quiet run of each deck to the F sweep at Cv + Cx
    if {[catch {
        ::elcouple::couple::agree "$name quiet delay" \
            [expr {[dict get $values quiet_mid] - [dict get $values quiet_tin]}] [dict get $context quiet_delay]
    } message]} {
        fail $message
    }
}
if {[catch {::elcouple::playback::judge $points} verdict]} {
    fail $verdict
}
if {[catch {::elcouple::playback::solvers $stage} solvers]} {
    fail $solvers
}

# Print the gated figures, then the reported ones
puts "quiet_delay_error_over_bound = [format %.4f [dict get $verdict over_bound]]"
puts "factors_out_of_bounds = [dict get $solvers beyond]"
puts "cases_outside_bracket = [dict get $solvers outside]"
puts "solver_disagreement_pct = [format %.6f [dict get $solvers disagreement]]"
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
        puts "coupled_bench: no $class point has a recorded decoupled delay, so $class has no worst error"
    }
}
foreach edge {rise fall} {
    set figures [dict get $verdict edges $edge]
    if {[dict get $figures points] == 0} {
        puts "coupled_bench: no $edge validation row is written, so that edge has no figures"
        puts "${edge}_quiet_points = 0"
        continue
    }
    puts "${edge}_quiet_points = [dict get $figures quiet]"
    puts "${edge}_quiet_share_pct = [format %.2f [expr {100.0 * [dict get $figures quiet] / [dict get $figures points]}]]"
    if {[dict get $figures worst] ne {}} {
        puts "${edge}_quiet_worst_error_pct = [format %.3f [dict get $figures worst]]"
    }
}
foreach net [lsort -dictionary [dict keys [dict get $verdict nets]]] {
    set figures [dict get $verdict nets $net]
    if {[dict get $figures quiet] == 0} {
        puts "coupled_bench: net $net has no quiet point, so it has no quiet figure"
        continue
    }
    puts "${net}_quiet_worst_error_pct = [format %.3f [dict get $figures worst]]"
}
if {[dict get $verdict plain_worst] ne {}} {
    puts "quiet_plain_worst_error_pct = [format %.3f [dict get $verdict plain_worst]]"
} else {
    puts "coupled_bench: no quiet point has a plain decoupled delay, so the plain approximation has no figure"
}
