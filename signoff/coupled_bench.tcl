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
set netFile [file join $build couple $cell.net]
if {![file readable $netFile]} {
    fail "no file $netFile; run make datasheet first"
}
set channel [open $netFile]
set net [read $channel]
close $channel
set study [::elcouple::study::of $cell]
puts "coupled_bench: $cell at $corner, [llength $written] written rows"

# Build the validation sweeps from the written arrivals
set prelude ".include \"$header\""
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
    set edge [dict get $sweep edge]
    set context [::elcouple::couple::context $kit $corner $cell $study $edge $prelude $netlist]
    dict set context rdrive [dict get $net $edge rdrive]
    set points [lsort -integer [dict keys [dict get $sweep points]]]
    set arrivals [lmap point $points {dict get $sweep points $point}]
    dict set sweeps $name order $points
    dict set sweeps $name levels [dict get $context levels]
    lappend decks [::elcouple::couple::coupled $context $name [dict get $sweep slew] \
        [dict get $sweep direction] $arrivals]
}
::elcouple::run::configure -build [file join $folder build]
puts "coupled_bench: [llength $decks] fresh coupled sweeps"
set results [::elcouple::run::sessions $decks]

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

# Classify each fresh point from its own run and the CSV's root count
set points {}
dict for {name sweep} $sweeps {
    set levels [dict get $sweep levels]
    set index 0
    foreach point [dict get $sweep order] {
        set measured [::elcouple::couple::point [dict get $results $name] $index $levels]
        incr index
        set key [join [list [dict get $sweep edge] [dict get $sweep slew_ps] [dict get $sweep direction] $point] ,]
        set row [dict get $writtenByCase $key]
        if {![dict exists $stageByCase $key]} {
            fail "the couple stage has no record of case $key"
        }
        set class [::elcouple::couple::classify [dict get $measured deviation] [dict get $row roots] \
            [dict get $measured crossings]]
        if {$class ne [dict get $row class]} {
            puts "coupled_bench: case $key is $class in the fresh run but [dict get $row class] in the CSV"
        }
        lappend points [dict create key $key class $class written_class [dict get $row class] \
            coupled [dict get $measured delay] written_ps [dict get $row decoupled_ps] \
            recorded_ps [dict get $stageByCase $key decoupled_ps]]
    }
}
if {[catch {::elcouple::playback::judge $points} verdict]} {
    fail $verdict
}
if {[catch {::elcouple::playback::solvers $stage} solvers]} {
    fail $solvers
}

puts "quiet_delay_error_over_bound = [format %.4f [dict get $verdict over_bound]]"
puts "factors_out_of_bounds = [dict get $solvers outside]"
puts "solver_disagreement_pct = [format %.6f [dict get $solvers disagreement]]"
puts "validation_points = [dict get $verdict total]"
puts "class_mismatches = [dict get $verdict mismatches]"
foreach class {quiet nonzero_start several} {
    set share [expr {100.0 * [dict get $verdict counts $class] / [dict get $verdict total]}]
    puts "${class}_share_pct = [format %.2f $share]"
    puts "${class}_worst_error_pct = [format %.3f [dict get $verdict worst $class]]"
}
