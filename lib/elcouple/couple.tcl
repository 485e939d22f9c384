# Coupled-net studies

namespace eval ::elcouple::couple {
    # Smallest grounded capacitance of any F grid
    variable floor 1e-15

    # Uniform steps of the F grid between the floor and its top
    variable steps 40

    # Pin loads of the sizing sweep, and the output resistance it allows for
    variable sizingLoads {0.05e-12 0.1e-12 0.2e-12 0.4e-12 0.6e-12 0.8e-12 1.2e-12}
    variable sizingResistance 3.3e3

    # Output slew that bounds a study's largest load
    variable slewLimit 1.5e-9

    # Test current of the holding-resistance deck
    variable holdCurrent 50e-6

    # Classification limit on the victim's start, share of VDD
    variable startLimit 0.05

    # Time steps of the recrossing model past the threshold crossing
    variable recrossSteps 400

    # Class rules chosen on the development nets: the guard on the recrossing margin, as a
    # share of VDD, and the part of the victim's window [ts, tth] where an aggressor that
    # ends there puts the point in the overlap class, counted in windows from ts
    variable recrossGuard 0.10
    variable overlapFrom -1.0
    variable overlapTo 0.9

    # Guard on the model's start offset, chosen on the development nets, below the 5% limit
    # because the holding resistance is measured with the input at rest while the glitch
    # lands as the input stage begins to switch
    variable startGuard 0.035

    # Gate on a decoupled delay: the larger of a share of the coupled delay and a time
    variable errorShare 0.05
    variable errorTime 2e-12

    # Agreement of two simulations of the same delay
    variable agreeShare 0.002
    variable agreeTime 0.2e-12

    variable edges {rise fall}
    variable directions {same opposite}
}

# Levels and shares of one output edge
#
# The input threshold is a share of the input pin's own swing, given as its low and high
# levels, which differs from the output's on a level shifter.
proc ::elcouple::couple::levels {header vdd edge {swing {}}} {
    if {$swing eq {}} {
        set swing [list 0.0 $vdd]
    }
    lassign $swing bottom top
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set mid [dict get $header output_threshold_pct_$edge]
    set input [dict get $header input_threshold_pct_$edge]
    set levels [dict create edge $edge vdd $vdd \
        lower $lower upper $upper mid $mid \
        vlow [expr {$vdd * $lower / 100.0}] vmid [expr {$vdd * $mid / 100.0}] \
        vhigh [expr {$vdd * $upper / 100.0}] vin [expr {$bottom + ($top - $bottom) * $input / 100.0}] \
        span [expr {($upper - $lower) / 100.0}] \
        derate [dict get $header slew_derate_from_library]]

    # Order the slew thresholds as the victim crosses them
    if {$edge eq "rise"} {
        dict set levels first $lower
        dict set levels second $upper
        dict set levels rail 0.0
    } else {
        dict set levels first $upper
        dict set levels second $lower
        dict set levels rail $vdd
    }
    dict set levels sfirst [::elcouple::miller::swing $edge [dict get $levels first]]
    dict set levels ssecond [::elcouple::miller::swing $edge [dict get $levels second]]
    return $levels
}

# Crossing time of a threshold level in a row of F
proc ::elcouple::couple::Column {levels pct} {
    foreach {key column} {lower tlow mid tmid upper thigh} {
        if {$pct == [dict get $levels $key]} {
            return $column
        }
    }
    error "couple: no F column is measured at $pct%; F holds [dict get $levels lower], [dict get $levels mid] and [dict get $levels upper]%"
}

# Extrapolate the start of a transition from its slew thresholds
proc ::elcouple::couple::start {levels tfirst tsecond} {
    set sfirst [dict get $levels sfirst]
    set ssecond [dict get $levels ssecond]
    return [expr {$tfirst - $sfirst * ($tsecond - $tfirst) / ($ssecond - $sfirst)}]
}

# Lines that load the models for the product's own decks
proc ::elcouple::couple::prelude {kit corner} {
    set table [::elcouple::corners::get $corner]
    set lines [::elcouple::kit::models $kit [dict get $table process]]
    lappend lines ".temp [dict get $table temp]" ".param vdd=[dict get $table vdd]"
    return [join $lines \n]
}

# Supplies, input ramp and side pins of one arc
#
# A prefix names the signal nodes and their sources apart, so that several cells can share one
# deck and its supplies.
proc ::elcouple::couple::sources {cell corner arc edge full tin {prefix ""}} {
    set description [::elcouple::cells::get $cell]
    set rails [::elcouple::cells::rails_of $cell $corner]
    set supplies {}
    set nodes {}
    foreach rail [lsort [dict keys $rails]] {
        set node [string tolower $rail]
        lappend supplies "v$node $node 0 [dict get $rails $rail]"
        dict set nodes $rail $node
    }
    set lines {}

    # Find the arc and the input edge that gives this output edge
    set found {}
    foreach candidate [dict get $description arcs] {
        if {[dict get $candidate from] eq $arc} {
            set found $candidate
        }
    }
    if {$found eq {}} {
        error "couple: $cell has no arc from $arc"
    }
    set output [dict get $found to]
    switch -- [dict get $found sense] {
        positive_unate {set inputEdge $edge}
        negative_unate {set inputEdge [expr {$edge eq "rise" ? "fall" : "rise"}]}
        default {error "couple: $cell arc $arc has sense [dict get $found sense], which needs a chosen input edge"}
    }

    # Drive the related pin with a ramp between its own rails
    lassign [dict get $description rails $arc] power ground
    set high [dict get $rails $power]
    set low [dict get $rails $ground]
    if {$inputEdge eq "rise"} {
        set from $low
        set to $high
    } else {
        set from $high
        set to $low
    }
    set begin [expr {$tin - $full / 2.0}]
    if {$begin <= 0} {
        error "couple: the input ramp of $cell would begin at $begin s"
    }
    set pin $prefix[string tolower $arc]
    lappend lines "v${prefix}in $pin 0 pwl(0 $from $begin $from [expr {$begin + $full}] $to)"
    dict set nodes $arc $pin

    # Hold the side pins at the states the function needs
    foreach {side state} [dict get $found side] {
        lassign [dict get $description rails $side] power ground
        set level [expr {$state ? [dict get $rails $power] : [dict get $rails $ground]}]
        set node $prefix[string tolower $side]
        lappend lines "v$node $node 0 $level"
        dict set nodes $side $node
    }
    dict set nodes $output $prefix[string tolower $output]
    return [dict create lines [join [concat $supplies $lines] \n] supplies $supplies drive $lines \
        nodes $nodes input $pin output $prefix[string tolower $output] input_edge $inputEdge from $from to $to]
}

# Levels an aggressor ramps between, switching with the victim's edge or against it
proc ::elcouple::couple::swing {edge direction vdd} {
    if {$direction ni {same opposite}} {
        error "couple: direction '$direction' is neither same nor opposite"
    }
    if {($direction eq "same") == ($edge eq "rise")} {
        return [list 0 $vdd]
    }
    return [list $vdd 0]
}

# Deck of a load sweep, at the pin or at the far end of Rv
proc ::elcouple::couple::loadsweep {context name loads drive args} {
    set options [dict merge {rv {} stop {} extra {}} $args]
    dict with context {}
    set tin [Settle [expr {$input_slew / [dict get $levels span]}] 0]
    set stimulus [sources $cell $corner $arc [dict get $levels edge] \
        [expr {$input_slew / [dict get $levels span]}] $tin]
    set output [dict get $stimulus output]
    set rv [dict get $options rv]
    if {$rv eq {}} {
        set net "* load at the pin"
        set probe $output
        set resistance $drive
    } else {
        set net "rnet $output far $rv"
        set probe far
        set resistance [expr {$drive + $rv}]
    }
    set largest [tcl::mathfunc::max {*}$loads]
    set window [::elcouple::deck::window [dict create start $tin slew_max $input_slew \
        slew_min $input_slew tau [expr {$resistance * $largest}] tail 0]]

    # Measure further crossings where the waveform itself is wanted
    set more {}
    foreach pct [dict get $options extra] {
        set level [expr {[dict get $levels vdd] * $pct / 100.0}]
        lappend more "  meas tran p$pct when v($probe)=$level [dict get $levels edge]=1" \
            "  echo p${pct}_\$&index = \$&p$pct"
    }

    set values [dict create \
        TITLE "$cell $arc to [string toupper $output] [dict get $levels edge], $name" \
        PRELUDE $prelude NETLIST $netlist FIRST [lindex $loads 0] \
        SOURCES [dict get $stimulus lines] \
        INSTANCE [::elcouple::cells::instance $cell $kit [dict get $stimulus nodes]] \
        NET $net PROBE $probe LOADS [join $loads] MORE [join $more \n] \
        STEP [dict get $window step] STOP [dict get $window stop] \
        IN [dict get $stimulus input] VIN [dict get $levels vin] \
        VLOW [dict get $levels vlow] VMID [dict get $levels vmid] VHIGH [dict get $levels vhigh] \
        DIR [dict get $levels edge]]
    set text [::elcouple::deck::fill [::elcouple::deck::template loadsweep] $values]
    set expect {}
    for {set index 0} {$index < [llength $loads]} {incr index} {
        lappend expect tin_$index tlow_$index tmid_$index thigh_$index
        foreach pct [dict get $options extra] {
            lappend expect p${pct}_$index
        }
    }
    return [dict create name $name text $text expect $expect]
}

# Deck of the output's holding resistance before the edge
proc ::elcouple::couple::hold {context name} {
    variable holdCurrent
    dict with context {}

    # Keep the edge far past the operating point, which sees only the level before it
    set stimulus [sources $cell $corner $arc [dict get $levels edge] \
        [expr {$input_slew / [dict get $levels span]}] 1.0]
    set values [dict create \
        TITLE "$cell $arc to [string toupper [dict get $stimulus output]] before a [dict get $levels edge], $name" \
        PRELUDE $prelude NETLIST $netlist SOURCES [dict get $stimulus lines] \
        INSTANCE [::elcouple::cells::instance $cell $kit [dict get $stimulus nodes]] \
        OUT [dict get $stimulus output] ILOW [expr {-$holdCurrent}] IHIGH $holdCurrent \
        SWEEPLOW [expr {-1.2 * $holdCurrent}] SWEEPHIGH [expr {1.2 * $holdCurrent}] \
        ISTEP [expr {$holdCurrent / 5.0}]]
    set text [::elcouple::deck::fill [::elcouple::deck::template hold] $values]
    return [dict create name $name text $text expect {vlow vhigh}]
}

# Holding resistance from the two probe points
proc ::elcouple::couple::holding {results} {
    variable holdCurrent
    set resistance [expr {([dict get $results vhigh] - [dict get $results vlow]) / (2.0 * $holdCurrent)}]
    if {$resistance <= 0} {
        error "couple: the output does not hold its rail (resistance $resistance ohm)"
    }
    return $resistance
}

# Victim's offset from its rail, coupled from one aggressor through the holding driver
#
# CV is every other capacitance at the victim, so that the time constant sees the whole node.
# A piecewise-linear wave adds the response of each of its pieces.
proc ::elcouple::couple::glitch {wave resistance cv cx time} {
    set tau [expr {$resistance * ($cv + $cx)}]
    set total 0.0
    foreach ramp [Pieces $wave] {
        set start [dict get $ramp start]
        set end [dict get $ramp end]
        if {$time <= $start} {
            continue
        }
        set rate [expr {([dict get $ramp to] - [dict get $ramp from]) / ($end - $start)}]
        set peak [expr {$cx * $rate * $resistance}]
        if {$time <= $end} {
            set total [expr {$total + $peak * (1.0 - exp(-($time - $start) / $tau))}]
            continue
        }
        set reached [expr {$peak * (1.0 - exp(-($end - $start) / $tau))}]
        set total [expr {$total + $reached * exp(-($time - $end) / $tau)}]
    }
    return $total
}

# Aggressor waves
#
# A wave is an ideal ramp (start, end, from, to) or a piecewise-linear waveform, which adds its
# points as a flat list of time and level beside the same four keys. Its end is where the
# aggressor is taken to have arrived, and the points may run on past it into the RC tail.
proc ::elcouple::couple::Pieces {wave} {
    if {![dict exists $wave points]} {
        return [list $wave]
    }
    set pieces {}
    foreach {time level} [lrange [dict get $wave points] 0 end-2] {nextTime nextLevel} [lrange [dict get $wave points] 2 end] {
        if {$nextTime > $time && $nextLevel != $level} {
            lappend pieces [dict create start $time end $nextTime from $level to $nextLevel]
        }
    }
    return $pieces
}

# Level of a wave at one time, held flat before its first point and after its last
proc ::elcouple::couple::level {wave time} {
    if {![dict exists $wave points]} {
        return [::elcouple::miller::ramp_value $wave $time]
    }
    set points [dict get $wave points]
    if {$time <= [lindex $points 0]} {
        return [expr {double([lindex $points 1])}]
    }
    foreach {before low} [lrange $points 0 end-2] {after high} [lrange $points 2 end] {
        if {$time <= $after} {
            return [expr {$low + ($high - $low) * ($time - $before) / ($after - $before)}]
        }
    }
    return [expr {double([lindex $points end])}]
}

# Last time at which a wave still moves
proc ::elcouple::couple::Settled {wave} {
    if {[dict exists $wave points]} {
        return [lindex [dict get $wave points] end-1]
    }
    return [dict get $wave end]
}

# Part of a wave that moves after a time, as a wave of its own
proc ::elcouple::couple::After {wave time} {
    if {![dict exists $wave points]} {
        set begin [expr {max([dict get $wave start], $time)}]
        return [dict create start $begin end [dict get $wave end] \
            from [::elcouple::miller::ramp_value $wave $begin] to [dict get $wave to]]
    }
    set points [list $time [level $wave $time]]
    foreach {at value} [dict get $wave points] {
        if {$at > $time} {
            lappend points $at $value
        }
    }
    return [dict merge $wave [dict create start [expr {max([dict get $wave start], $time)}] points $points]]
}

# Aggressor of one coupling capacitance and its wave
proc ::elcouple::couple::aggressor {cx wave} {
    return [dict create cx $cx wave $wave]
}

# Sum of the coupling capacitances of some aggressors
proc ::elcouple::couple::Coupling {aggressors} {
    set total 0.0
    foreach aggressor $aggressors {
        set total [expr {$total + [dict get $aggressor cx]}]
    }
    return $total
}

# Time of the input's threshold crossing, late enough for the earliest ramp
proc ::elcouple::couple::Settle {full lead} {
    return [expr {100e-12 + $full / 2.0 + $lead}]
}

# Crossing times of a load sweep, relative to the input
proc ::elcouple::couple::crossings {results count {extra {}}} {
    set columns [concat {tlow tmid thigh} [lmap pct $extra {string cat p $pct}]]
    set table {}
    foreach column $columns {
        dict set table $column {}
    }
    for {set index 0} {$index < $count} {incr index} {
        set tin [dict get $results tin_$index]
        foreach column $columns {
            dict lappend table $column [expr {[dict get $results ${column}_$index] - $tin}]
        }
    }
    return $table
}

# Grid of F: uniform from the floor to the top, with the fixed-factor loads added
proc ::elcouple::couple::grid {cv cx levels} {
    variable floor
    variable steps
    set top $cv
    foreach pct [list [dict get $levels lower] [dict get $levels mid] [dict get $levels upper]] {
        lassign [::elcouple::miller::bounds [::elcouple::miller::swing [dict get $levels edge] $pct]] low high
        set top [expr {max($top, $cv + $high * $cx)}]
    }
    set points {}
    for {set step 0} {$step <= $steps} {incr step} {
        lappend points [expr {$floor + ($top - $floor) * $step / double($steps)}]
    }
    foreach factor {0 1 2 3} {
        lappend points [expr {$cv + $factor * $cx}]
    }
    return [lsort -real -unique [lmap point $points {format %.6g $point}]]
}

# Deck of a coupled arrival sweep
proc ::elcouple::couple::coupled {context name slew direction arrivals} {
    dict with context {}
    set edge [dict get $levels edge]
    set vdd [dict get $levels vdd]
    set full [expr {$slew / [dict get $levels span]}]

    # Place the input late enough that the earliest aggressor starts after zero
    set earliest [tcl::mathfunc::min {*}$arrivals]
    set tin [Settle [expr {$input_slew / [dict get $levels span]}] [expr {max(0.0, $full / 2.0 - $earliest)}]]
    set stimulus [sources $cell $corner $arc $edge [expr {$input_slew / [dict get $levels span]}] $tin]

    lassign [swing $edge $direction $vdd] from to
    set starts [lmap arrival $arrivals {format %.6g [expr {$tin + $arrival - $full / 2.0}]}]
    set latest [expr {[tcl::mathfunc::max {*}$arrivals] + $full / 2.0}]
    set window [::elcouple::deck::window [dict create start $tin \
        slew_max [expr {max($input_slew, $slew)}] slew_min [expr {min($input_slew, $slew)}] \
        tau [expr {($rdrive + $rv) * ($cv + 3 * $cx)}] tail [expr {max(0.0, $latest)}]]]

    # Let a given source drive the output in place of the cell
    if {[dict exists $context driver]} {
        set instance [dict get $context driver]
    } else {
        set instance [::elcouple::cells::instance $cell $kit [dict get $stimulus nodes]]
    }

    set values [dict create \
        TITLE "$cell $arc to [string toupper [dict get $stimulus output]] $edge, $name" \
        PRELUDE $prelude NETLIST $netlist FIRST [lindex $starts 0] AFULL [format %.6g $full] \
        AFROM $from ATO $to SOURCES [dict get $stimulus lines] \
        INSTANCE $instance \
        OUT [dict get $stimulus output] RV $rv CV $cv CX $cx \
        STEP [dict get $window step] STOP [dict get $window stop] \
        IN [dict get $stimulus input] VIN [dict get $levels vin] \
        VFIRST [expr {$vdd * [dict get $levels first] / 100.0}] \
        VSECOND [expr {$vdd * [dict get $levels second] / 100.0}] \
        SFIRST [dict get $levels sfirst] SSECOND [dict get $levels ssecond] \
        VLOW [dict get $levels vlow] VMID [dict get $levels vmid] VHIGH [dict get $levels vhigh] \
        DIR $edge STARTS [join $starts]]
    set text [::elcouple::deck::fill [::elcouple::deck::template coupled] $values]
    set expect {quiet_tin quiet_start quiet_mid}
    for {set index 0} {$index < [llength $arrivals]} {incr index} {
        foreach column {tin vstart firstlow lastlow firstmid lastmid firsthigh lasthigh} {
            lappend expect ${column}_$index
        }
    }
    return [dict create name $name text $text expect $expect ramp_from $from ramp_to $to full $full tin $tin]
}

# Measured quantities of one coupled point
proc ::elcouple::couple::point {results index levels} {
    foreach name [list tin_$index vstart_$index firstlow_$index lastlow_$index firstmid_$index \
            lastmid_$index firsthigh_$index lasthigh_$index] {
        if {![dict exists $results $name]} {
            error "couple: the coupled results have no $name"
        }
        ::elcouple::miller::finite point $name [dict get $results $name]
    }
    set tin [dict get $results tin_$index]
    set rail [dict get $levels rail]
    set vdd [dict get $levels vdd]
    set crossings 1
    foreach level {low mid high} {
        set first [dict get $results first${level}_$index]
        set last [dict get $results last${level}_$index]
        if {$first != $last} {
            set crossings 2
        }
    }

    # Take the slew between the last crossings of the two slew thresholds
    set early [expr {[dict get $levels first] == [dict get $levels lower] ? "low" : "high"}]
    set late [expr {$early eq "low" ? "high" : "low"}]
    set slew [expr {([dict get $results last${late}_$index] - [dict get $results last${early}_$index]) \
        * [dict get $levels derate]}]
    if {$slew <= 0} {
        error "couple: point $index crosses its [dict get $levels second]% threshold last at or before its [dict get $levels first]% threshold"
    }
    return [dict create \
        delay [expr {[dict get $results lastmid_$index] - $tin}] \
        first_delay [expr {[dict get $results firstmid_$index] - $tin}] \
        coupled_slew $slew \
        deviation [expr {abs([dict get $results vstart_$index] - $rail) / $vdd}] \
        offset [expr {[dict get $results vstart_$index] - $rail}] \
        crossings $crossings]
}

# Class of a point from the decoupled model alone: the start offset, the root count, the
# recrossing margin and where each aggressor ends in the victim's window
proc ::elcouple::couple::classify {offset changes margin place {guard {}} {swing 0.0}} {
    variable startGuard
    variable recrossGuard
    variable overlapFrom
    variable overlapTo
    if {$guard eq {}} {
        set guard $recrossGuard
    }
    if {[catch {llength $place} count] || $count == 0} {
        error "couple: cannot classify with place '$place'"
    }
    set values [list offset $offset margin $margin swing $swing]
    foreach each $place {
        lappend values place $each
    }
    foreach {name value} $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "couple: cannot classify with $name '$value'"
        }
    }
    if {![string is integer -strict $changes] || $changes < 0} {
        error "couple: cannot classify with changes '$changes'"
    }

    # Take a driven neighbour that moves more than VDD in the window out first, because the
    # charge bounds of 1 - beta assume it does not
    if {$swing > 1.0} {
        return overswing
    }
    if {abs($offset) > $startGuard} {
        return nonzero_start
    }
    if {$changes > 1} {
        return several
    }
    if {$margin < $guard} {
        return recrossing
    }
    foreach each $place {
        if {$each >= $overlapFrom && $each < $overlapTo} {
            return overlap
        }
    }
    return quiet
}

# Class that the coupled run's own start and crossing count would give, recorded beside the model's
proc ::elcouple::couple::measured_class {deviation crossings} {
    variable startLimit
    if {![string is double -strict $deviation] || $deviation != $deviation || $deviation < 0} {
        error "couple: cannot take a measured class from deviation '$deviation'"
    }
    if {![string is integer -strict $crossings] || $crossings < 1} {
        error "couple: cannot take a measured class from crossings '$crossings'"
    }
    if {$deviation > $startLimit} {
        return nonzero_start
    }
    if {$crossings > 1} {
        return recrossing
    }
    return quiet
}

# Closest return of the victim toward its threshold after tth, as a share of VDD
#
# The decoupled waveform past tth is taken as an exponential toward the far rail through its
# threshold and second slew crossings at this capacitance. The aggressor's change after tth,
# which no Miller factor sees, is added through the glitch model with the driver holding the
# far rail. A negative margin means the victim is brought back across its threshold.
proc ::elcouple::couple::recrossing {table levels cv aggressors pct capacitance} {
    variable recrossSteps
    if {![dict exists $table final]} {
        error "couple: the F table has no holding resistance at the far rail, so recrossing cannot be judged"
    }
    set grid [dict get $table grid]
    set vdd [dict get $levels vdd]
    set rising [expr {[dict get $levels edge] eq "rise"}]
    set tth [::elcouple::miller::interp $grid [dict get $table [Column $levels $pct]] $capacitance]
    set second [dict get $levels second]
    set tsecond [::elcouple::miller::interp $grid [dict get $table [Column $levels $second]] $capacitance]

    # Take the tail's time constant from the threshold to the second slew threshold, or from
    # the delay threshold where the threshold is the second slew threshold itself
    set from [expr {$pct == $second ? [dict get $levels mid] : $pct}]
    set tfrom [::elcouple::miller::interp $grid [dict get $table [Column $levels $from]] $capacitance]
    set left [expr {$rising ? 1.0 - $pct / 100.0 : $pct / 100.0}]
    set remaining [expr {$rising ? 1.0 - $from / 100.0 : $from / 100.0}]
    set last [expr {$rising ? 1.0 - $second / 100.0 : $second / 100.0}]
    if {$tsecond <= $tfrom || $last >= $remaining} {
        error "couple: the second slew crossing at $tsecond s does not follow the $from% crossing at $tfrom s"
    }
    set tau [expr {($tsecond - $tfrom) / log($remaining / $last)}]
    set threshold [expr {$vdd * $pct / 100.0}]

    # Keep the part of each aggressor that moves after tth
    set resistance [dict get $table final]
    set total [expr {$cv + [Coupling $aggressors]}]
    set settle [expr {$resistance * $total}]
    set parts {}
    set against 0
    set begin {}
    set ends {}
    foreach aggressor $aggressors {
        set wave [dict get $aggressor wave]
        set end [Settled $wave]
        if {$end <= $tth} {
            continue
        }
        set part [After $wave $tth]
        lappend parts [dict create cx [dict get $aggressor cx] wave $part]
        lappend ends $end
        set begin [expr {$begin eq {} ? [dict get $part start] : min($begin, [dict get $part start])}]

        # An aggressor that moves with the victim cannot bring it back
        if {$rising ? [dict get $wave to] < [dict get $wave from] : [dict get $wave to] > [dict get $wave from]} {
            set against 1
        }
    }

    set margin [expr {$left}]
    if {$against} {
        # Sample each aggressor's end, where its glitch peaks, beside the uniform steps
        set stop [expr {[tcl::mathfunc::max {*}$ends] + 5.0 * max($settle, $tau)}]
        set times $ends
        for {set step 1} {$step <= $recrossSteps} {incr step} {
            lappend times [expr {$begin + ($stop - $begin) * $step / double($recrossSteps)}]
        }
        foreach time $times {
            set rest [expr {$vdd * $left * exp(-($time - $tth) / $tau)}]
            set victim [expr {$rising ? $vdd - $rest : $rest}]
            foreach part $parts {
                set cx [dict get $part cx]
                set victim [expr {$victim + [glitch [dict get $part wave] $resistance [expr {$total - $cx}] $cx $time]}]
            }
            set distance [expr {($rising ? $victim - $threshold : $threshold - $victim) / $vdd}]
            set margin [expr {min($margin, $distance)}]
        }
    }
    return $margin
}

# Terms of the map at one capacitance: the victim's window, each aggressor's beta, the
# decoupled load and the start term
proc ::elcouple::couple::terms {table levels cv aggressors pct capacitance} {
    set grid [dict get $table grid]
    set tstart [::elcouple::miller::interp $grid [dict get $table tstart] $capacitance]
    set tth [::elcouple::miller::interp $grid [dict get $table [Column $levels $pct]] $capacitance]
    set victim [VictimChange $levels $pct]
    set total [expr {$cv + [Coupling $aggressors]}]
    set vdd [dict get $levels vdd]

    # Sum one term per aggressor, and the charge each moved onto the victim before its start,
    # which need not come from the driver
    set betas {}
    set swing 0.0
    set load $cv
    set offset 0.0
    foreach aggressor $aggressors {
        set wave [dict get $aggressor wave]
        set cx [dict get $aggressor cx]
        set change [expr {[level $wave $tth] - [level $wave $tstart]}]
        set beta [expr {$change / $victim}]
        lappend betas $beta

        # Keep the largest move of a driven neighbour, whose glitch can carry it past its swing
        if {[dict exists $wave points]} {
            set swing [expr {max($swing, abs($change) / $vdd)}]
        }
        set load [expr {$load + (1.0 - $beta) * $cx}]
        set offset [expr {$offset + [glitch $wave [dict get $table resistance] [expr {$total - $cx}] $cx $tstart]}]
    }
    return [dict create tstart $tstart tth $tth betas $betas load $load offset $offset swing $swing \
        start_term [expr {$total * $offset / $victim}]]
}

# Map g of one case over the F table, with the Section 4 start term
proc ::elcouple::couple::g {table levels cv aggressors pct capacitance} {
    set at [terms $table $levels $cv $aggressors $pct $capacitance]
    return [expr {[dict get $at load] - [dict get $at start_term]}]
}

# Map g of the plain decoupling approximation, without the start term
proc ::elcouple::couple::g_plain {table levels cv aggressors pct capacitance} {
    return [dict get [terms $table $levels $cv $aggressors $pct $capacitance] load]
}

# Victim's change from its rail to a threshold
proc ::elcouple::couple::VictimChange {levels pct} {
    set vdd [dict get $levels vdd]
    set edge [dict get $levels edge]
    return [expr {$edge eq "rise" ? $vdd * $pct / 100.0 : $vdd * ($pct / 100.0 - 1.0)}]
}

# F table with the extrapolated start beside the crossings
proc ::elcouple::couple::table {grid crossings levels} {
    set table [dict merge $crossings [dict create grid $grid]]
    set first [Column $levels [dict get $levels first]]
    set second [Column $levels [dict get $levels second]]
    dict set table tstart [lmap tfirst [dict get $table $first] tsecond [dict get $table $second] {
        start $levels $tfirst $tsecond
    }]
    return $table
}

# Bracket of one case at a threshold, checked against the F grid
proc ::elcouple::couple::Bracket {table levels cv cxs pct} {
    variable floor
    lassign [::elcouple::miller::bounds [::elcouple::miller::swing [dict get $levels edge] $pct]] low high
    lassign [::elcouple::miller::bracket $cv $cxs $low $high $floor] cmin cmax
    set grid [dict get $table grid]
    # Grid points are written to six digits, so the top may round up to 5e-6 under the bracket
    if {$cmax > [lindex $grid end] * (1 + 5e-6)} {
        error "couple: the bracket top $cmax lies beyond the F grid's last point [lindex $grid end]"
    }
    return [list $cmin $cmax $low $high]
}

# Count the roots of f over the F grid inside the bracket
proc ::elcouple::couple::roots {table levels cv aggressors pct} {
    lassign [Bracket $table $levels $cv [lmap aggressor $aggressors {dict get $aggressor cx}] $pct] cmin cmax
    set command [list ::elcouple::couple::g $table $levels $cv $aggressors $pct]
    set points [::elcouple::miller::spanning roots [dict get $table grid] $cmin $cmax]
    return [dict get [::elcouple::miller::scan $command $points] changes]
}

# Solve one case at a threshold, with the Section 4 start term unless plain
proc ::elcouple::couple::solve {table levels cv aggressors pct {plain 0} {above error}} {
    lassign [Bracket $table $levels $cv [lmap aggressor $aggressors {dict get $aggressor cx}] $pct] cmin cmax low high
    set command [list ::elcouple::couple::[expr {$plain ? "g_plain" : "g"}] $table $levels $cv $aggressors $pct]
    set answer [::elcouple::miller::solve $command $cmin $cmax [dict get $table grid] $above]
    dict set answer cmin $cmin
    dict set answer cmax $cmax
    dict set answer low $low
    dict set answer high $high

    # Read beta off the map at the root, before any clip to the bracket
    if {![dict get $answer outside]} {
        set at [terms $table $levels $cv $aggressors $pct [dict get $answer ceff]]
        dict set answer betas [dict get $at betas]
        dict set answer swing [dict get $at swing]
        dict set answer offset [expr {$plain ? 0.0 : [dict get $at offset]}]
        dict set answer start_term [expr {$plain ? 0.0 : [dict get $at start_term]}]
    }
    return $answer
}

# Check that two simulations of one delay agree
proc ::elcouple::couple::agree {what first second} {
    variable agreeShare
    variable agreeTime
    if {abs($first - $second) > max($agreeShare * abs($second), $agreeTime)} {
        error "couple: $what is $first s in one simulation and $second s in the other"
    }
}

# Worst-case bound of one decoupled delay
proc ::elcouple::couple::bound {coupled} {
    variable errorShare
    variable errorTime
    return [expr {max($errorShare * abs($coupled), $errorTime)}]
}

# Context of one cell and edge, shared by its decks
proc ::elcouple::couple::context {kit corner cell study edge {prelude {}} {netlist {}}} {
    set table [::elcouple::corners::get $corner]
    set header [::elcouple::kit::check $kit $corner]
    if {$prelude eq {}} {
        set prelude [prelude $kit $corner]
    }
    if {$netlist eq {}} {
        set netlist [::elcouple::cells::netlist $cell $kit]
    }
    set swing [::elcouple::cells::swing $cell [dict get $study arc] $corner]
    set context [dict create kit $kit corner $corner cell $cell arc [dict get $study arc] \
        input_slew [dict get $study input_slew] prelude $prelude netlist $netlist \
        levels [levels $header [dict get $table vdd] $edge $swing] rdrive {}]
    foreach key {rv cv cx} {
        if {[dict exists $study $key]} {
            dict set context $key [dict get $study $key]
        }
    }
    return $context
}

# Context of one net of a study, on the context of its cell and edge
proc ::elcouple::couple::net_context {context study name} {
    set net [dict get $study nets $name]
    foreach key {rv cv cx layer spacing length} {
        dict set context $key [dict get $net $key]
    }
    dict set context net $name
    return $context
}

# Output slews of a sizing sweep, the load where the slew limit falls, and the drive
proc ::elcouple::couple::sizing {results levels} {
    variable sizingLoads
    variable slewLimit
    set table [crossings $results [llength $sizingLoads]]
    set slews [lmap low [dict get $table tlow] high [dict get $table thigh] {
        expr {abs($high - $low) * [dict get $levels derate]}
    }]
    if {$slewLimit < [lindex $slews 0]} {
        error "couple: the output slew [lindex $slews 0] s at the smallest sizing load is already past $slewLimit s"
    }

    # An edge that stays below the slew limit is bounded by the largest load swept
    if {$slewLimit > [lindex $slews end]} {
        set limit [lindex $sizingLoads end]
    } else {
        set limit [::elcouple::miller::interp $slews $sizingLoads $slewLimit]
    }

    # Take the drive as the RC that gives each slew, and keep the largest
    set ratio [expr {log((100.0 - [dict get $levels lower]) / (100.0 - [dict get $levels upper]))}]
    set rdrive 0
    foreach load $sizingLoads low [dict get $table tlow] high [dict get $table thigh] {
        set rdrive [expr {max($rdrive, abs($high - $low) / ($ratio * $load))}]
    }
    return [dict create slews $slews limit $limit rdrive $rdrive]
}

# Run every stage of the coupled studies of some cells at one corner
#
# Nets with one aggressor, victims with several and nets driven by cells share the sizing, the
# F sweeps, one pool of reference runs and one pool of final runs.
proc ::elcouple::couple::study {kit corner cells {scope ci}} {
    variable edges
    set single {}
    foreach cell $cells {
        set body [::elcouple::study::of $cell]
        foreach edge $edges {
            set base [context $kit $corner $cell $body $edge]
            dict for {net plan} [::elcouple::study::plan $body $scope] {
                set context [net_context $base $body $net]
                dict set context plan $plan
                dict set context kind single
                dict set single $cell,$edge,$net $context
            }
        }
    }
    set victims [::elcouple::aggressors::contexts $kit $corner $cells $scope]
    set linked [::elcouple::drivers::contexts $kit $corner $cells $scope]

    # Size and sweep every net, then split the contexts by kind again
    set contexts [sweep [size [dict merge $single $victims $linked]]]
    set single [Kind $contexts single]
    set victims [Kind $contexts aggressors]
    set linked [Kind $contexts drivers]

    # Run the references of every kind in one pool
    set sweeps [sweeps $single]
    set decks [references $single $sweeps]
    set planned [::elcouple::aggressors::decks $victims]
    set networks [::elcouple::drivers::decks $linked]
    set results [::elcouple::run::sessions [concat $decks [dict get $planned decks] [dict get $networks decks]]]

    set cases [cases $single $sweeps [measured $single $sweeps $decks $results]]
    set multiple [::elcouple::aggressors::cases $victims $planned $results]
    set solved [::elcouple::drivers::cases $linked $networks $results]
    set finals [finals $contexts [dict merge $cases $multiple [::elcouple::drivers::loads $solved]]]

    set rows {}
    dict for {id case} $cases {
        set key [dict get $case key]
        lappend rows [row [dict get $contexts $key] $case [dict get $finals $key]]
    }
    set victimRows {}
    dict for {id case} $multiple {
        set key [dict get $case key]
        lappend victimRows [::elcouple::aggressors::row [dict get $contexts $key] $case [dict get $finals $key]]
    }
    return [dict create rows $rows aggressor_rows $victimRows \
        driver_rows [::elcouple::drivers::rows $linked $solved $finals] \
        driver_cases $solved contexts $contexts]
}

# Contexts of one kind
proc ::elcouple::couple::Kind {contexts kind} {
    return [dict filter $contexts script {key context} {
        expr {[dict get $context kind] eq $kind}
    }]
}

# Cell and edge of a context key
proc ::elcouple::couple::Group {key} {
    return [join [lrange [split $key ,] 0 1] ,]
}

# Size each cell against its nets and measure the driver's holding resistance at both levels
proc ::elcouple::couple::size {contexts} {
    variable sizingLoads
    variable sizingResistance
    set decks {}
    set groups {}
    dict for {key context} $contexts {
        set group [Group $key]
        if {[dict exists $groups $group]} continue
        dict set groups $group $key
        lappend decks [loadsweep $context [Stem $group].sizing $sizingLoads $sizingResistance]
        lappend decks [hold $context [Stem $group].hold]
    }
    set results [::elcouple::run::sessions $decks]

    set held {}
    dict for {group key} $groups {
        dict set held $group [holding [dict get $results [Stem $group].hold]]
    }
    dict for {key context} $contexts {
        set group [Group $key]
        set sized [sizing [dict get $results [Stem $group].sizing] [dict get $context levels]]
        dict set contexts $key rdrive [dict get $sized rdrive]
        dict set contexts $key rhold [dict get $held $group]
        dict set contexts $key sizing $sized

        # Hold the far level with the other edge's resistance, where that edge is run
        lassign [split $group ,] cell edge
        set other $cell,[expr {$edge eq "rise" ? "fall" : "rise"}]
        if {[dict exists $held $other]} {
            dict set contexts $key rfinal [dict get $held $other]
        } else {
            dict set contexts $key rfinal {}
        }
        set total [expr {[dict get $context cv] + 3 * [dict get $context cx]}]
        if {$total > [dict get $sized limit]} {
            error "couple: net [dict get $context net] of [dict get $context cell] asks for Cv + 3 Cx = $total F, beyond the [dict get $context levels edge] limit [dict get $sized limit] F where the output slew reaches 1.5 ns"
        }
    }
    return $contexts
}

# Sweep F once per cell, edge and Rv, over the union of the nets' grids
proc ::elcouple::couple::sweep {contexts} {
    set groups {}
    dict for {key context} $contexts {
        set points [grid [dict get $context cv] [dict get $context cx] [dict get $context levels]]
        set group [Stem [Group $key]].F.[format %.6g [dict get $context rv]]
        set extra [expr {[dict exists $context extra] ? [dict get $context extra] : {}}]
        dict set contexts $key sweep $group
        if {[dict exists $groups $group]} {
            dict set groups $group points [concat [dict get $groups $group points] $points]
            dict set groups $group extra [lsort -real -unique [concat [dict get $groups $group extra] $extra]]
        } else {
            dict set groups $group [dict create key $key points $points extra $extra]
        }
    }
    set decks {}
    dict for {group item} $groups {
        set points [lsort -real -unique [dict get $item points]]
        dict set groups $group points $points
        set context [dict get $contexts [dict get $item key]]
        lappend decks [loadsweep $context $group $points [dict get $context rdrive] rv [dict get $context rv] \
            extra [dict get $item extra]]
    }
    set results [::elcouple::run::sessions $decks]

    dict for {key context} $contexts {
        set group [dict get $context sweep]
        set points [dict get $groups $group points]
        set table [table $points [crossings [dict get $results $group] [llength $points] [dict get $groups $group extra]] \
            [dict get $context levels]]
        dict set table resistance [expr {[dict get $context rhold] + [dict get $context rv]}]
        if {[dict get $context rfinal] ne {}} {
            dict set table final [expr {[dict get $context rfinal] + [dict get $context rv]}]
        }
        dict set contexts $key table $table

        set quiet [lsearch -real $points [format %.6g [expr {[dict get $context cv] + [dict get $context cx]}]]]
        if {$quiet < 0} {
            error "couple: the F grid of $key lacks Cv + Cx"
        }
        set transition [expr {abs([lindex [dict get $table thigh] $quiet] - [lindex [dict get $table tlow] $quiet])}]
        dict set contexts $key quiet_delay [lindex [dict get $table tmid] $quiet]
        dict set contexts $key transition $transition
    }
    return $contexts
}

# Plan the coupled arrival sweeps of each net
proc ::elcouple::couple::sweeps {contexts} {
    variable directions
    set sweeps {}
    dict for {key context} $contexts {
        set plan [dict get $context plan]
        set set [dict get $plan set]
        set units [dict get $plan arrivals]
        set arrivals [lmap unit $units {
            expr {[dict get $context quiet_delay] + $unit * [dict get $context transition]}
        }]
        foreach slew [dict get $plan slews] {
            foreach direction $directions {
                set name [Stem $key].$set.[format %.0f [expr {$slew * 1e12}]]ps.$direction
                dict set sweeps $name [dict create key $key set $set slew $slew direction $direction \
                    arrivals $arrivals units $units]
            }
        }
    }
    return $sweeps
}

# Decks of the coupled sweeps
proc ::elcouple::couple::references {contexts sweeps} {
    set decks {}
    dict for {name sweep} $sweeps {
        set context [dict get $contexts [dict get $sweep key]]
        lappend decks [coupled $context $name [dict get $sweep slew] [dict get $sweep direction] \
            [dict get $sweep arrivals]]
    }
    return $decks
}

# Read the coupled sweeps and hold each quiet run to F at Cv + Cx
proc ::elcouple::couple::measured {contexts sweeps decks results} {
    set measured {}
    foreach deck $decks {
        set name [dict get $deck name]
        set context [dict get $contexts [dict get $sweeps $name key]]
        set values [dict get $results $name]
        agree "$name quiet delay" [expr {[dict get $values quiet_mid] - [dict get $values quiet_tin]}] \
            [dict get $context quiet_delay]
        dict set measured $name [dict create values $values from [dict get $deck ramp_from] \
            to [dict get $deck ramp_to] full [dict get $deck full]]
    }
    return $measured
}

# End of the aggressor ramp in the victim's decoupled window, 0 at ts and 1 at tth
proc ::elcouple::couple::place_end {table levels aggressors pct capacitance} {
    set grid [dict get $table grid]
    set tstart [::elcouple::miller::interp $grid [dict get $table tstart] $capacitance]
    set tth [::elcouple::miller::interp $grid [dict get $table [Column $levels $pct]] $capacitance]
    if {$tth <= $tstart} {
        error "couple: the decoupled window \[$tstart, $tth\] is empty"
    }
    return [lmap aggressor $aggressors {
        expr {([dict get $aggressor wave end] - $tstart) / ($tth - $tstart)}
    }]
}

# Solve one case and decide its class from the model, before any coupled value is read, with
# the recrossing guard given or the single-net one
proc ::elcouple::couple::decide {table levels cv aggressors pct {above error} {guard {}}} {
    set model [dict create changes [roots $table $levels $cv $aggressors $pct]]
    foreach {field plain} {solution 0 plain 1} {
        dict set model $field [solve $table $levels $cv $aggressors $pct $plain $above]
    }

    # Judge the start and the tail at the root, or at the bracket end that f lies beyond
    set solution [dict get $model solution]
    if {[dict get $solution outside]} {
        set at [dict get $solution [expr {[dict get $solution side] eq "high" ? "cmax" : "cmin"}]]
        set ends [terms $table $levels $cv $aggressors $pct $at]
        set offset [dict get $ends offset]
        set swing [dict get $ends swing]
    } else {
        set at [dict get $solution ceff]
        set offset [dict get $solution offset]
        set swing [dict get $solution swing]
    }
    dict set model swing $swing
    dict set model start_share [expr {$offset / [dict get $levels vdd]}]

    # Note a case below its bracket that its coupling alone carries to the threshold
    set gmin {}
    if {[dict get $solution outside] && [dict get $solution side] eq "low"} {
        set gmin [g $table $levels $cv $aggressors $pct [dict get $solution cmin]]
    }
    dict set model crossed [crossed $solution $gmin]
    dict set model margin [recrossing $table $levels $cv $aggressors $pct $at]
    dict set model place [place_end $table $levels $aggressors $pct $at]
    dict set model class [classify [dict get $model start_share] [dict get $model changes] \
        [dict get $model margin] [dict get $model place] $guard $swing]
    return $model
}

# Whether a case below its bracket needs no charge from its driver at all, because its start
# offset and the charge its aggressors couple carry the victim to the threshold by themselves:
# g at Cmin is not above zero, so no grounded load of the decoupled circuit gives the crossing
proc ::elcouple::couple::crossed {solution gmin} {
    if {![dict get $solution outside] || [dict get $solution side] ne "low"} {
        return 0
    }
    ::elcouple::miller::finite crossed "g at Cmin" $gmin
    return [expr {$gmin <= 0.0}]
}

# Solve one case at both slew thresholds and decide its class at each, as at the delay threshold
proc ::elcouple::couple::thresholds {table levels cv aggressors {above error} {guard {}}} {
    set models {}
    foreach threshold {lower upper} {
        dict set models $threshold [decide $table $levels $cv $aggressors [dict get $levels $threshold] \
            $above $guard]
    }
    return $models
}

# Class of a slew from the classes at its two thresholds: quiet only where both are
proc ::elcouple::couple::slew_class {first last} {
    set order {overswing nonzero_start several recrossing overlap quiet}
    foreach class [list $first $last] {
        if {$class ni $order} {
            error "couple: no slew class can be taken from the threshold class '$class'"
        }
    }
    foreach class $order {
        if {$class in [list $first $last]} {
            return $class
        }
    }
}

# Classify and solve each point from the model, and record the coupled run's own class beside it
proc ::elcouple::couple::cases {contexts sweeps measured} {
    set cases {}
    dict for {name sweep} $sweeps {
        set context [dict get $contexts [dict get $sweep key]]
        set levels [dict get $context levels]
        set run [dict get $measured $name]
        set half [expr {[dict get $run full] / 2.0}]
        set index 0
        foreach arrival [dict get $sweep arrivals] unit [dict get $sweep units] {
            set ramp [dict create start [expr {$arrival - $half}] end [expr {$arrival + $half}] \
                from [dict get $run from] to [dict get $run to]]
            set aggressors [list [aggressor [dict get $context cx] $ramp]]
            set model [decide [dict get $context table] $levels [dict get $context cv] $aggressors \
                [dict get $levels mid]]
            dict set model slews [thresholds [dict get $context table] $levels [dict get $context cv] $aggressors]
            set case [dict merge $sweep $model [dict create ramp $ramp arrival $arrival unit $unit point $index]]

            # Read the coupled run only after the class is fixed
            set case [dict merge $case [point [dict get $run values] $index $levels]]
            dict set case measured_class [measured_class [dict get $case deviation] [dict get $case crossings]]
            dict set cases $name.$index $case
            incr index
        }
    }
    return $cases
}

# Simulate every converged Ceff once more, corrected and plain, at the delay threshold and at
# both slew thresholds
#
# Each load gives its delay and its crossings of the slew thresholds (tlow and thigh).
proc ::elcouple::couple::finals {contexts cases} {
    set loads {}
    dict for {id case} $cases {
        set models [list $case]
        if {[dict exists $case slews]} {
            lappend models {*}[dict values [dict get $case slews]]
        }
        foreach model $models {
            foreach field {solution plain} {
                if {[dict exists $model $field] && ![dict get $model $field outside]} {
                    dict lappend loads [dict get $case key] [format %.6g [dict get $model $field ceff]]
                }
            }
        }
    }
    set decks {}
    dict for {key points} $loads {
        set points [lsort -real -unique $points]
        dict set loads $key $points
        lappend decks [loadsweep [dict get $contexts $key] [Stem $key].final $points \
            [dict get $contexts $key rdrive] rv [dict get $contexts $key rv]]
    }
    set results [::elcouple::run::sessions $decks]

    set finals {}
    dict for {key context} $contexts {
        set delays {}
        if {[dict exists $loads $key]} {
            set values [dict get $results [Stem $key].final]
            set index 0
            foreach load [dict get $loads $key] {
                set tin [dict get $values tin_$index]
                dict set delays $load [dict create delay [expr {[dict get $values tmid_$index] - $tin}] \
                    tlow [expr {[dict get $values tlow_$index] - $tin}] \
                    thigh [expr {[dict get $values thigh_$index] - $tin}]]
                incr index
            }
        }
        dict set finals $key $delays
    }
    return $finals
}

# Deck name stem of a context key
proc ::elcouple::couple::Stem {key} {
    return [string map {, .} $key]
}

# One result row of a case
proc ::elcouple::couple::row {context case finals} {
    lassign [split [dict get $case key] ,] cell edge
    set table [dict get $context table]
    set cv [dict get $context cv]
    set cx [dict get $context cx]
    set coupled [dict get $case delay]
    set solution [dict get $case solution]

    set row [dict create corner [dict get $context corner] cell $cell arc [dict get $context arc]:X \
        edge $edge set [dict get $case set] net [dict get $context net] layer [dict get $context layer] \
        spacing [dict get $context spacing] length_um [dict get $context length] \
        coupling_ratio [format %.4f [expr {$cx / ($cv + $cx)}]] \
        rvcx_over_slew [format %.4f [expr {[dict get $context rv] * $cx / [dict get $case slew]}]] \
        point [dict get $case point] \
        arrival_tv [dict get $case unit] arrival_ps [Ps [dict get $case arrival]] \
        aggressor_slew_ps [Ps [dict get $case slew]] direction [dict get $case direction] \
        class [dict get $case class] model_offset_pct [format %.3f [expr {100 * [dict get $case start_share]}]] \
        recross_margin_pct [format %.3f [expr {100 * [dict get $case margin]}]] \
        aggressor_end_window [format %.4f [lindex [dict get $case place] 0]] roots [dict get $case changes] \
        measured_class [dict get $case measured_class] \
        start_deviation_pct [format %.3f [expr {100 * [dict get $case deviation]}]] \
        crossings [dict get $case crossings] \
        outside [dict get $solution outside] rv_ohm [dict get $context rv] cv_ff [Ff $cv] cx_ff [Ff $cx] \
        input_slew_ps [Ps [dict get $context input_slew]] \
        coupled_ps [Ps $coupled] coupled_first_ps [Ps [dict get $case first_delay]]]

    fill row $table $cv $cx $case $finals [::elcouple::csv::columns]
    if {![dict get $solution outside]} {
        set beta [lindex [dict get $solution betas] 0]
        dict set row beta [format %.5f $beta]
        dict set row one_minus_beta [format %.5f [expr {1.0 - $beta}]]
    }
    decoupled row $table $case $finals
    slew_columns row $table [dict get $context levels] $cv $cx $case $finals [::elcouple::csv::columns]
    return $row
}

# Fixed factors, the bound and the plain approximation of a row, with its other columns empty
proc ::elcouple::couple::fill {rowName table cv cx case finals columns} {
    upvar 1 $rowName row
    set grid [dict get $table grid]
    set coupled [dict get $case delay]

    # Conventional fixed factors, simulated at their grid points
    foreach factor {0 1 2} {
        set at [lsearch -real $grid [format %.6g [expr {$cv + $factor * $cx}]]]
        set value [lindex [dict get $table tmid] $at]
        dict set row fixed_${factor}x_ps [Ps $value]
        dict set row error_${factor}x_pct [Pct [expr {($value - $coupled) / $coupled}]]
    }

    foreach column $columns {
        if {![dict exists $row $column]} {
            dict set row $column {}
        }
    }
    dict set row bound_ps [Ps [bound $coupled]]

    # Plain decoupling approximation, without the start term
    if {![dict exists $case plain]} {
        return
    }
    set plain [dict get $case plain]
    dict set row plain_outside [dict get $plain outside]
    if {![dict get $plain outside]} {
        set simulated [dict get $finals [format %.6g [dict get $plain ceff]] delay]
        dict set row plain_ceff_ff [Ff [dict get $plain ceff]]
        dict set row plain_decoupled_ps [Ps $simulated]
        dict set row plain_error_pct [Pct [expr {($simulated - $coupled) / $coupled}]]
    }
}

# Solution, decoupled delay and error of a row whose f has a root
proc ::elcouple::couple::decoupled {rowName table case finals} {
    upvar 1 $rowName row
    set solution [dict get $case solution]
    if {[dict get $solution outside]} {
        return
    }
    set coupled [dict get $case delay]
    set ceff [dict get $solution ceff]
    set simulated [dict get $finals [format %.6g $ceff] delay]
    set interpolated [::elcouple::miller::interp [dict get $table grid] [dict get $table tmid] $ceff]
    dict set row one_minus_beta_lo [dict get $solution low]
    dict set row one_minus_beta_hi [dict get $solution high]
    dict set row start_term_ff [Ff [dict get $solution start_term]]
    dict set row ceff_ff [Ff $ceff]
    dict set row cmin_ff [Ff [dict get $solution cmin]]
    dict set row cmax_ff [Ff [dict get $solution cmax]]
    dict set row fp_iterations [dict get $solution fp iterations]
    dict set row fp_converged [dict get $solution fp converged]
    dict set row fp_relaxation [format %.6g [dict get $solution fp relaxation]]
    dict set row nr_iterations [dict get $solution nr iterations]
    dict set row slope [format %.4f [dict get $solution slope]]
    dict set row start_offset_mv [format %.3f [expr {1e3 * [dict get $solution offset]}]]
    set agreement [dict get $solution agreement]
    if {$agreement ne {}} {
        dict set row agreement_pct [format %.6f [expr {100 * $agreement}]]
    }
    dict set row decoupled_ps [Ps $simulated]
    dict set row interpolated_ps [Ps $interpolated]
    dict set row error_pct [Pct [expr {($simulated - $coupled) / $coupled}]]
    dict set row interpolated_error_pct [Pct [expr {($interpolated - $coupled) / $coupled}]]
    dict set row error_over_bound [format %.4f [expr {abs($simulated - $coupled) / [bound $coupled]}]]
}

# Slew columns of a row: the solve and class at each slew threshold, the fixed-factor slews,
# and the decoupled slew between the first threshold's crossing at its own Ceff and the last
# threshold's at its own, with the plain approximation beside it
proc ::elcouple::couple::slew_columns {rowName table levels cv cx case finals columns} {
    upvar 1 $rowName row
    set grid [dict get $table grid]
    set derate [dict get $levels derate]
    set early [Column $levels [dict get $levels first]]
    set late [Column $levels [dict get $levels second]]
    set coupled [dict get $case coupled_slew]
    set models [dict get $case slews]

    # Solve and class at each threshold
    foreach threshold {lower upper} {
        set model [dict get $models $threshold]
        set solution [dict get $model solution]
        set prefix slew_${threshold}_
        dict set row ${prefix}class [dict get $model class]
        dict set row ${prefix}model_offset_pct [format %.3f [expr {100 * [dict get $model start_share]}]]
        dict set row ${prefix}recross_margin_pct [format %.3f [expr {100 * [dict get $model margin]}]]
        set places [lmap place [dict get $model place] {format %.4f $place}]
        dict set row ${prefix}aggressor_end_window [expr {[llength $places] == 1 ? [lindex $places 0] : $places}]
        dict set row ${prefix}roots [dict get $model changes]
        dict set row ${prefix}outside [dict get $solution outside]
        dict set row ${prefix}crossed_by_coupling [dict get $model crossed]
        dict set row ${prefix}one_minus_beta_lo [dict get $solution low]
        dict set row ${prefix}one_minus_beta_hi [dict get $solution high]
        dict set row ${prefix}cmin_ff [Ff [dict get $solution cmin]]
        dict set row ${prefix}cmax_ff [Ff [dict get $solution cmax]]
        if {![dict get $solution outside]} {
            set factors [lmap beta [dict get $solution betas] {format %.5f [expr {1.0 - $beta}]}]
            dict set row ${prefix}one_minus_beta [expr {[llength $factors] == 1 ? [lindex $factors 0] : $factors}]
            dict set row ${prefix}start_offset_mv [format %.3f [expr {1e3 * [dict get $solution offset]}]]
            dict set row ${prefix}start_term_ff [Ff [dict get $solution start_term]]
            dict set row ${prefix}ceff_ff [Ff [dict get $solution ceff]]
            dict set row ${prefix}fp_iterations [dict get $solution fp iterations]
            dict set row ${prefix}fp_converged [dict get $solution fp converged]
            dict set row ${prefix}fp_relaxation [format %.6g [dict get $solution fp relaxation]]
            dict set row ${prefix}nr_iterations [dict get $solution nr iterations]
            set agreement [dict get $solution agreement]
            if {$agreement ne {}} {
                dict set row ${prefix}agreement_pct [format %.6f [expr {100 * $agreement}]]
            }
        }
        if {"${prefix}plain_outside" in $columns} {
            set plain [dict get $model plain]
            dict set row ${prefix}plain_outside [dict get $plain outside]
            if {![dict get $plain outside]} {
                dict set row ${prefix}plain_ceff_ff [Ff [dict get $plain ceff]]
            }
        }
    }
    set lower [dict get $models lower]
    set upper [dict get $models upper]
    set first [expr {[dict get $levels first] == [dict get $levels lower] ? $lower : $upper}]
    set last [expr {[dict get $levels first] == [dict get $levels lower] ? $upper : $lower}]
    dict set row slew_class [slew_class [dict get $first class] [dict get $last class]]
    dict set row slew_outside [expr {[dict get $lower solution outside] || [dict get $upper solution outside]}]
    dict set row coupled_slew_ps [Ps $coupled]
    dict set row slew_bound_ps [Ps [bound $coupled]]

    # Fixed factors, simulated at their grid points
    foreach factor {0 1 2} {
        set at [lsearch -real $grid [format %.6g [expr {$cv + $factor * $cx}]]]
        set value [expr {([lindex [dict get $table $late] $at] - [lindex [dict get $table $early] $at]) * $derate}]
        dict set row fixed_${factor}x_slew_ps [Ps $value]
        dict set row error_${factor}x_slew_pct [Pct [expr {($value - $coupled) / $coupled}]]
    }

    # Plain decoupling approximation, without the start term
    if {"plain_slew_ps" in $columns && ![dict get $first plain outside] && ![dict get $last plain outside]} {
        set value [expr {([dict get $finals [format %.6g [dict get $last plain ceff]] $late]
            - [dict get $finals [format %.6g [dict get $first plain ceff]] $early]) * $derate}]
        dict set row plain_slew_ps [Ps $value]
        dict set row plain_slew_error_pct [Pct [expr {($value - $coupled) / $coupled}]]
    }

    # Decoupled slew at the two Ceff, simulated and read off F
    if {[dict get $row slew_outside]} {
        return
    }
    set firstCeff [dict get $first solution ceff]
    set lastCeff [dict get $last solution ceff]
    set simulated [expr {([dict get $finals [format %.6g $lastCeff] $late]
        - [dict get $finals [format %.6g $firstCeff] $early]) * $derate}]
    set interpolated [expr {([::elcouple::miller::interp $grid [dict get $table $late] $lastCeff]
        - [::elcouple::miller::interp $grid [dict get $table $early] $firstCeff]) * $derate}]
    dict set row decoupled_slew_ps [Ps $simulated]
    dict set row interpolated_slew_ps [Ps $interpolated]
    dict set row slew_error_pct [Pct [expr {($simulated - $coupled) / $coupled}]]
    dict set row interpolated_slew_error_pct [Pct [expr {($interpolated - $coupled) / $coupled}]]
    dict set row slew_error_over_bound [format %.4f [expr {abs($simulated - $coupled) / [bound $coupled]}]]
}

proc ::elcouple::couple::Ps {seconds} {
    return [format %.3f [expr {$seconds * 1e12}]]
}

proc ::elcouple::couple::Ff {farads} {
    return [format %.4f [expr {$farads * 1e15}]]
}

proc ::elcouple::couple::Pct {share} {
    return [format %.3f [expr {100 * $share}]]
}
