#!/usr/bin/env tclsh
# Model load benchmark

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set kit sky130A
set section tt
set repeats 3
set work [file join [file normalize /tmp] elcouple-model-load-[pid]]

# Time one ngspice batch run in its own folder
proc run_deck {folder models} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set channel [open [file join $folder deck.spice] w]
    puts $channel "* model load benchmark"
    puts $channel [join $models \n]
    puts $channel [join {
        "xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "vd d 0 1.8"
        "vg g 0 1.8"
        ".control"
        "op"
        "print -i(vd)"
        ".endc"
        ".end"
    } \n]
    close $channel

    set here [pwd]
    cd $folder
    set start [clock microseconds]
    set failed [catch {exec ngspice -b deck.spice >& ngspice.log} message]
    set seconds [expr {([clock microseconds] - $start) / 1e6}]
    cd $here

    # Refuse a run that did not print the drain current
    set channel [open [file join $folder ngspice.log] r]
    set log [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed in $folder: $message"
    }
    if {![regexp -line {^-i\(vd\) = (\S+)$} $log -> current]} {
        error "ngspice printed no drain current in $folder (see ngspice.log)"
    }
    return [list $seconds $current]
}

set library [file join [::elcouple::kit::root $kit] libs.tech combined sky130.lib.spice]
set variants [list \
    library [list ".lib \"$library\" $section"] \
    resolved [::elcouple::kit::models $kit $section]]

set times {library {} resolved {}}
set currents {}
for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
    foreach {variant models} $variants {
        lassign [run_deck [file join $work $variant-$repeat] $models] seconds current
        dict lappend times $variant $seconds
        dict set currents $variant $current
        puts [format "%-8s run %d  %6.2f s  -i(vd) = %s" $variant $repeat $seconds $current]
    }
}
file delete -force $work

# Compare the loaded models
if {[dict get $currents library] ne [dict get $currents resolved]} {
    error "the two decks give different drain currents: $currents"
}

set library_median [::elcouple::playback::Median [dict get $times library]]
set resolved_median [::elcouple::playback::Median [dict get $times resolved]]
puts [format "median %-14s %6.2f s" ".lib $section" $library_median]
puts [format "median %-14s %6.2f s" "resolved $section" $resolved_median]
puts [format "ratio = %.1f" [expr {$library_median / $resolved_median}]]
