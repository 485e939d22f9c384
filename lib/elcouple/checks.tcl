# Level-shifter check

namespace eval ::elcouple::checks {
    # Load at the output pin and the input slew of every level-shifter deck
    variable shifterLoad 10e-15
    variable shifterSlew 100e-12

    # Time the input rests before its ramp begins
    variable shifterLead 100e-12

    # Room past the input edge for the shifter's own stages, which the window's RC term
    # does not cover
    variable shifterTail 1e-9
}

# Context of one output edge of a level shifter, on the product's prelude and netlist unless given
proc ::elcouple::checks::shifter_context {kit corner cell edge {prelude {}} {netlist {}}} {
    variable shifterSlew
    set description [::elcouple::cells::get $cell]
    if {![dict exists $description level_shifter data_pin]} {
        error "checks: $cell is not a level shifter"
    }
    set study [dict create arc [dict get $description level_shifter data_pin] input_slew $shifterSlew]
    return [::elcouple::couple::context $kit $corner $cell $study $edge $prelude $netlist]
}

# Deck of one edge of the output into a small load at the pin
#
# X is read at the output threshold only, because a shifter whose output rail is wrong
# never reaches the upper slew threshold, and that must show as a level, not a failed measure.
proc ::elcouple::checks::shifter {context name} {
    variable shifterLoad
    variable shifterLead
    variable shifterTail
    dict with context {}

    # Place the input ramp after the lead
    set edge [dict get $levels edge]
    set full [expr {$input_slew / [dict get $levels span]}]
    set tin [expr {$shifterLead + $full / 2.0}]
    set stimulus [::elcouple::couple::sources $cell $corner $arc $edge $full $tin]
    set output [dict get $stimulus output]

    # Size the window for the load behind the sizing resistance
    set tau [expr {$::elcouple::couple::sizingResistance * $shifterLoad}]
    set window [::elcouple::deck::window [dict create start $tin slew_max $input_slew \
        slew_min $input_slew tau $tau tail $shifterTail]]
    set stop [dict get $window stop]

    # Read the end level one step before the stop, because a find at the stop itself is out of the interval
    set end [expr {$stop - [dict get $window step]}]

    set values [dict create \
        TITLE "$cell $arc to [string toupper $output] $edge, $name" \
        PRELUDE $prelude NETLIST $netlist SOURCES [dict get $stimulus lines] \
        INSTANCE [::elcouple::cells::instance $cell $kit [dict get $stimulus nodes]] \
        OUT $output LOAD $shifterLoad STEP [dict get $window step] STOP $stop \
        IN [dict get $stimulus input] VIN [dict get $levels vin] VMID [dict get $levels vmid] \
        DIR $edge BEFORE $shifterLead AFTER $end]
    set text [::elcouple::deck::fill [::elcouple::deck::template levels] $values]
    return [dict create name $name text $text expect {tin tmid before after} edge $edge]
}

# Output levels and 50% delay of one edge from its results
proc ::elcouple::checks::shifted {results edge} {
    if {$edge ni {rise fall}} {
        error "checks: edge '$edge' is neither rise nor fall"
    }
    foreach key {tin tmid before after} {
        if {![dict exists $results $key]} {
            error "checks: the $edge deck gave no $key"
        }
        set value [dict get $results $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "checks: $key of the $edge deck is '$value', not a finite number"
        }
        set $key $value
    }

    # Take the level before the edge and the level it settles at
    if {$edge eq "rise"} {
        set low $before
        set high $after
    } else {
        set high $before
        set low $after
    }
    return [dict create high $high low $low delay [expr {$tmid - $tin}]]
}
