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
} message]} {
    fail "$message; run make datasheet first"
}
set study [::elcouple::study::of $cell]
puts "coupled_bench: $cell at $corner, [llength $written] written rows"

# Size the nets and sweep F again on signoff's models and netlist
set prelude ".include \"$header\""
::elcouple::run::configure -build [file join $folder build]
set contexts {}
foreach edge {rise fall} {
    set context [::elcouple::couple::context $kit $corner $cell $study $edge $prelude $netlist]
    dict set context study $study
    dict set contexts $cell,$edge $context
}
puts "coupled_bench: sizing, holding and F sweeps of both edges"
if {[catch {
    set contexts [::elcouple::couple::sweep [::elcouple::couple::size $contexts]]
} message]} {
    fail $message
}

# Build the validation sweeps from the written arrivals
set decks {}
set sweeps {}
foreach row $written {
    if {[dict get $row set] ne "validation"} continue
    set edge [dict get $row edge]
    set slew [expr {[dict get $row aggressor_slew_ps] * 1e-12}]
    set direction [dict get $row direction]
    set name $cell.$edge.bench.[dict get $row aggressor_slew_ps]ps.$direction
    dict set sweeps $name edge $edge
    dict set sweeps $name slew $slew
    dict set sweeps $name direction $direction
    dict set sweeps $name slew_ps [dict get $row aggressor_slew_ps]
    dict set sweeps $name points [dict get $row point] [expr {[dict get $row arrival_ps] * 1e-12}]
}
if {[dict size $sweeps] == 0} {
    fail "the written CSV of $cell holds no validation rows, so nothing can be judged"
}
dict for {name sweep} $sweeps {
    set context [dict get $contexts $cell,[dict get $sweep edge]]
    set points [lsort -integer [dict keys [dict get $sweep points]]]
    set arrivals [lmap point $points {dict get $sweep points $point}]
    set deck [::elcouple::couple::coupled $context $name [dict get $sweep slew] \
        [dict get $sweep direction] $arrivals]
    dict set sweeps $name order $points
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

# Index the rows by case
proc case_key {row} {
    return [join [list [dict get $row edge] [dict get $row aggressor_slew_ps] [dict get $row direction] [dict get $row point]] ,]
}
set writtenByCase {}
foreach row $written {
    if {[dict get $row set] eq "validation"} {
        dict set writtenByCase [case_key $row] $row
    }
}
set stageByCase {}
foreach row $stage {
    if {[dict get $row set] eq "validation"} {
        dict set stageByCase [case_key $row] $row
    }
}

# Classify each fresh point from its own run and its own root scan
set points {}
dict for {name sweep} $sweeps {
    set context [dict get $contexts $cell,[dict get $sweep edge]]
    set levels [dict get $context levels]
    set half [expr {[dict get $sweep full] / 2.0}]
    set index 0
    foreach point [dict get $sweep order] arrival [dict get $sweep arrivals] {
        set measured [::elcouple::couple::point [dict get $results $name] $index $levels]
        incr index
        set key [join [list [dict get $sweep edge] [dict get $sweep slew_ps] [dict get $sweep direction] $point] ,]
        set row [dict get $writtenByCase $key]
        if {![dict exists $stageByCase $key]} {
            fail "the couple stage has no record of case $key"
        }
        set ramp [dict create start [expr {$arrival - $half}] end [expr {$arrival + $half}] \
            from [dict get $sweep ramp_from] to [dict get $sweep ramp_to]]
        if {[catch {
            set roots [::elcouple::couple::roots [dict get $context table] $levels [dict get $context cv] \
                [dict get $context cx] $ramp [dict get $levels mid]]
            set class [::elcouple::couple::classify [dict get $measured deviation] $roots \
                [dict get $measured crossings]]
        } message]} {
            fail "case $key: $message"
        }
        if {$class ne [dict get $row class]} {
            puts "coupled_bench: case $key is $class in the fresh run but [dict get $row class] in the CSV"
        }
        lappend points [dict create key $key edge [dict get $sweep edge] class $class \
            written_class [dict get $row class] coupled [dict get $measured delay] \
            written_ps [dict get $row decoupled_ps] recorded_ps [dict get $stageByCase $key decoupled_ps] \
            plain_ps [dict get $stageByCase $key plain_decoupled_ps]]
    }
}
if {[catch {::elcouple::playback::judge $points} verdict]} {
    fail $verdict
}
if {[catch {::elcouple::playback::solvers $stage} solvers]} {
    fail $solvers
}

puts "quiet_delay_error_over_bound = [format %.4f [dict get $verdict over_bound]]"
puts "factors_out_of_bounds = [dict get $solvers beyond]"
puts "cases_outside_bracket = [dict get $solvers outside]"
puts "solver_disagreement_pct = [format %.6f [dict get $solvers disagreement]]"
puts "validation_points = [dict get $verdict total]"
puts "class_mismatches = [dict get $verdict mismatches]"
foreach class {quiet nonzero_start several} {
    set share [expr {100.0 * [dict get $verdict counts $class] / [dict get $verdict total]}]
    puts "${class}_share_pct = [format %.2f $share]"
    if {[dict get $verdict worst $class] ne {}} {
        puts "${class}_worst_error_pct = [format %.3f [dict get $verdict worst $class]]"
    }
}
foreach edge {rise fall} {
    set figures [dict get $verdict edges $edge]
    if {[dict get $figures points] == 0} {
        puts "coupled_bench: no $edge validation row is written, so that edge has no figures"
        continue
    }
    puts "${edge}_quiet_share_pct = [format %.2f [expr {100.0 * [dict get $figures quiet] / [dict get $figures points]}]]"
    puts "${edge}_quiet_worst_error_pct = [format %.3f [dict get $figures worst]]"
}
if {[dict get $verdict plain_worst] ne {}} {
    puts "quiet_plain_worst_error_pct = [format %.3f [dict get $verdict plain_worst]]"
}
