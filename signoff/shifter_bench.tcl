# Level-shifter bench

set bench shifter_bench
source [file join [file dirname [file normalize [info script]]] bench.tcl]

set cell [cell_argument]
lassign [signoff_inputs] header netlist corner folder build

# Instantiate by the ports of the netlist that signoff supplies
check_ports $netlist $kit $cell

# Build one deck of each output edge on signoff's models and netlist
set prelude ".include \"$header\""
::elcouple::run::configure -build [file join $folder build] -progress none
set decks {}
if {[catch {
    set rails [::elcouple::cells::rails_of $cell $corner]
    foreach edge {rise fall} {
        set context [::elcouple::checks::shifter_context $kit $corner $cell $edge $prelude $netlist]
        lappend decks [::elcouple::checks::shifter $context $cell.$edge]
    }
} message]} {
    fail $message
}
puts "shifter_bench: $cell at $corner, LOWLVPWR [dict get $rails LOWLVPWR] V and VPWR [dict get $rails VPWR] V,\
    [llength $decks] decks"
if {[catch {::elcouple::run::sessions $decks} results]} {
    fail $results
}

# Print X's levels and the 50% delay of each edge
foreach edge {rise fall} {
    if {[catch {::elcouple::checks::shifted [dict get $results $cell.$edge] $edge} figures]} {
        fail $figures
    }
    set high [format %.4f [dict get $figures high]]
    set low [format %.4f [dict get $figures low]]
    set delay [format %.2f [expr {[dict get $figures delay] * 1e12}]]
    puts "shifter_bench: X $edge, high $high V, low $low V, delay $delay ps"
    puts "x_high_v = $high"
    puts "x_low_v = $low"
    puts "${edge}_delay_ps = $delay"
}
