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
proc ::elcouple::couple::levels {header vdd edge} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set mid [dict get $header output_threshold_pct_$edge]
    set input [dict get $header input_threshold_pct_$edge]
    set levels [dict create edge $edge vdd $vdd \
        lower $lower upper $upper mid $mid \
        vlow [expr {$vdd * $lower / 100.0}] vmid [expr {$vdd * $mid / 100.0}] \
        vhigh [expr {$vdd * $upper / 100.0}] vin [expr {$vdd * $input / 100.0}] \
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
proc ::elcouple::couple::sources {cell corner arc edge full tin} {
    set description [::elcouple::cells::get $cell]
    set rails [::elcouple::cells::rails_of $cell $corner]
    set lines {}
    set nodes {}
    foreach rail [lsort [dict keys $rails]] {
        set node [string tolower $rail]
        lappend lines "v$node $node 0 [dict get $rails $rail]"
        dict set nodes $rail $node
    }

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
    set pin [string tolower $arc]
    lappend lines "vin $pin 0 pwl(0 $from $begin $from [expr {$begin + $full}] $to)"
    dict set nodes $arc $pin

    # Hold the side pins at the states the function needs
    foreach {side state} [dict get $found side] {
        lassign [dict get $description rails $side] power ground
        set level [expr {$state ? [dict get $rails $power] : [dict get $rails $ground]}]
        set node [string tolower $side]
        lappend lines "v$node $node 0 $level"
        dict set nodes $side $node
    }
    dict set nodes $output [string tolower $output]
    return [dict create lines [join $lines \n] nodes $nodes input $pin output [string tolower $output] \
        input_edge $inputEdge]
}

# Deck of a load sweep, at the pin or at the far end of Rv
proc ::elcouple::couple::loadsweep {context name loads drive args} {
    set options [dict merge {rv {} stop {}} $args]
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

    set values [dict create \
        TITLE "$cell $arc to [string toupper $output] [dict get $levels edge], $name" \
        PRELUDE $prelude NETLIST $netlist FIRST [lindex $loads 0] \
        SOURCES [dict get $stimulus lines] \
        INSTANCE [::elcouple::cells::instance $cell $kit [dict get $stimulus nodes]] \
        NET $net PROBE $probe LOADS [join $loads] \
        STEP [dict get $window step] STOP [dict get $window stop] \
        IN [dict get $stimulus input] VIN [dict get $levels vin] \
        VLOW [dict get $levels vlow] VMID [dict get $levels vmid] VHIGH [dict get $levels vhigh] \
        DIR [dict get $levels edge]]
    set text [::elcouple::deck::fill [::elcouple::deck::template loadsweep] $values]
    set expect {}
    for {set index 0} {$index < [llength $loads]} {incr index} {
        lappend expect tin_$index tlow_$index tmid_$index thigh_$index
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

# Victim's offset from its rail, coupled from the aggressor through the holding driver
proc ::elcouple::couple::glitch {ramp resistance cv cx time} {
    set start [dict get $ramp start]
    set end [dict get $ramp end]
    if {$time <= $start} {
        return 0.0
    }
    set tau [expr {$resistance * ($cv + $cx)}]
    set rate [expr {([dict get $ramp to] - [dict get $ramp from]) / ($end - $start)}]
    set peak [expr {$cx * $rate * $resistance}]
    if {$time <= $end} {
        return [expr {$peak * (1.0 - exp(-($time - $start) / $tau))}]
    }
    set reached [expr {$peak * (1.0 - exp(-($end - $start) / $tau))}]
    return [expr {$reached * exp(-($time - $end) / $tau)}]
}

# Time of the input's threshold crossing, late enough for the earliest ramp
proc ::elcouple::couple::Settle {full lead} {
    return [expr {100e-12 + $full / 2.0 + $lead}]
}

# Crossing times of a load sweep, relative to the input
proc ::elcouple::couple::crossings {results count} {
    set table [dict create tlow {} tmid {} thigh {}]
    for {set index 0} {$index < $count} {incr index} {
        set tin [dict get $results tin_$index]
        foreach column {tlow tmid thigh} {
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

    # Switch the aggressor with the victim or against it
    if {($direction eq "same") == ($edge eq "rise")} {
        set from 0
        set to $vdd
    } elseif {$direction in {same opposite}} {
        set from $vdd
        set to 0
    } else {
        error "couple: direction '$direction' is neither same nor opposite"
    }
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
            lastmid_$index firsthigh_$index lasthigh_$index quiet_start quiet_tin] {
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
    return [dict create \
        delay [expr {[dict get $results lastmid_$index] - $tin}] \
        first_delay [expr {[dict get $results firstmid_$index] - $tin}] \
        deviation [expr {abs([dict get $results vstart_$index] - $rail) / $vdd}] \
        offset [expr {[dict get $results vstart_$index] - $rail}] \
        crossings $crossings \
        quiet_start [expr {[dict get $results quiet_start] - [dict get $results quiet_tin]}]]
}

# Class of a validation point, from its coupled run and its root scan alone
proc ::elcouple::couple::classify {deviation changes crossings} {
    variable startLimit
    foreach {name value} [list deviation $deviation changes $changes crossings $crossings] {
        if {![string is double -strict $value] || $value != $value || $value < 0} {
            error "couple: cannot classify with $name '$value'"
        }
    }
    if {$deviation > $startLimit} {
        return nonzero_start
    }
    if {$changes > 1 || $crossings > 1} {
        return several
    }
    return quiet
}

# Terms of the map at one capacitance: the victim's window, beta and the start term
proc ::elcouple::couple::terms {table levels cv cx ramp pct capacitance} {
    set grid [dict get $table grid]
    set tstart [::elcouple::miller::interp $grid [dict get $table tstart] $capacitance]
    set tth [::elcouple::miller::interp $grid [dict get $table [Column $levels $pct]] $capacitance]
    set change [::elcouple::miller::delta $ramp $tstart $tth]
    set victim [VictimChange $levels $pct]

    # Charge the aggressor moved onto the victim before its start need not come from the driver
    set offset [glitch $ramp [dict get $table resistance] $cv $cx $tstart]
    return [dict create tstart $tstart tth $tth beta [expr {$change / $victim}] offset $offset \
        start_term [expr {($cv + $cx) * $offset / $victim}]]
}

# Map g of one case over the F table, with the Section 4 start term
proc ::elcouple::couple::g {table levels cv cx ramp pct capacitance} {
    set at [terms $table $levels $cv $cx $ramp $pct $capacitance]
    return [expr {$cv + (1.0 - [dict get $at beta]) * $cx - [dict get $at start_term]}]
}

# Map g of the plain decoupling approximation, without the start term
proc ::elcouple::couple::g_plain {table levels cv cx ramp pct capacitance} {
    set at [terms $table $levels $cv $cx $ramp $pct $capacitance]
    return [expr {$cv + (1.0 - [dict get $at beta]) * $cx}]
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
proc ::elcouple::couple::Bracket {table levels cv cx pct} {
    variable floor
    lassign [::elcouple::miller::bounds [::elcouple::miller::swing [dict get $levels edge] $pct]] low high
    lassign [::elcouple::miller::bracket $cv [list $cx] $low $high $floor] cmin cmax
    set grid [dict get $table grid]
    if {$cmax > [lindex $grid end] * (1 + 1e-9)} {
        error "couple: the bracket top $cmax lies beyond the F grid's last point [lindex $grid end]"
    }
    return [list $cmin $cmax $low $high]
}

# Count the roots of f over the F grid inside the bracket
proc ::elcouple::couple::roots {table levels cv cx ramp pct} {
    lassign [Bracket $table $levels $cv $cx $pct] cmin cmax
    set command [list ::elcouple::couple::g $table $levels $cv $cx $ramp $pct]
    set points [::elcouple::miller::spanning roots [dict get $table grid] $cmin $cmax]
    return [dict get [::elcouple::miller::scan $command $points] changes]
}

# Solve one case at a threshold, with the Section 4 start term unless plain
proc ::elcouple::couple::solve {table levels cv cx ramp pct {plain 0}} {
    lassign [Bracket $table $levels $cv $cx $pct] cmin cmax low high
    set command [list ::elcouple::couple::[expr {$plain ? "g_plain" : "g"}] $table $levels $cv $cx $ramp $pct]
    set answer [::elcouple::miller::solve $command $cmin $cmax [dict get $table grid]]
    dict set answer cmin $cmin
    dict set answer cmax $cmax
    dict set answer low $low
    dict set answer high $high

    # Read beta off the map at the root, before any clip to the bracket
    if {![dict get $answer outside]} {
        set at [terms $table $levels $cv $cx $ramp $pct [dict get $answer ceff]]
        dict set answer beta [dict get $at beta]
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
        set netlist [::elcouple::kit::netlist $kit]
    }
    return [dict create kit $kit corner $corner cell $cell arc [dict get $study arc] \
        input_slew [dict get $study input_slew] rv [dict get $study rv] \
        cv [dict get $study cv] cx [dict get $study cx] prelude $prelude netlist $netlist \
        levels [levels $header [dict get $table vdd] $edge] rdrive {}]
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
proc ::elcouple::couple::study {kit corner cells {sets {development validation}}} {
    variable edges
    set contexts {}
    foreach cell $cells {
        set plan [::elcouple::study::of $cell]
        foreach edge $edges {
            set context [context $kit $corner $cell $plan $edge]
            dict set context study $plan
            dict set contexts $cell,$edge $context
        }
    }

    set contexts [size $contexts]
    set contexts [sweep $contexts]
    set sweeps [sweeps $contexts $sets]
    set measured [measure $contexts $sweeps]
    set cases [cases $contexts $sweeps $measured]
    set finals [finals $contexts $cases]

    set rows {}
    dict for {id case} $cases {
        set key [dict get $case key]
        lappend rows [row [dict get $contexts $key] $case [dict get $finals $key]]
    }
    return [dict create rows $rows contexts $contexts]
}

# Size each net against its cell and measure the driver's holding resistance
proc ::elcouple::couple::size {contexts} {
    variable sizingLoads
    variable sizingResistance
    set decks {}
    dict for {key context} $contexts {
        lappend decks [loadsweep $context [Stem $key].sizing $sizingLoads $sizingResistance]
        lappend decks [hold $context [Stem $key].hold]
    }
    set results [::elcouple::run::sessions $decks]

    dict for {key context} $contexts {
        set sized [sizing [dict get $results [Stem $key].sizing] [dict get $context levels]]
        dict set contexts $key rdrive [dict get $sized rdrive]
        dict set contexts $key rhold [holding [dict get $results [Stem $key].hold]]
        dict set contexts $key sizing $sized
        set total [expr {[dict get $context cv] + 3 * [dict get $context cx]}]
        if {$total > [dict get $sized limit]} {
            error "couple: the [dict get $context cell] net asks for Cv + 3 Cx = $total F, beyond the [dict get $context levels edge] limit [dict get $sized limit] F where the output slew reaches 1.5 ns"
        }
    }
    return $contexts
}

# Sweep F over each grid and read the quiet victim at Cv + Cx
proc ::elcouple::couple::sweep {contexts} {
    set decks {}
    dict for {key context} $contexts {
        set points [grid [dict get $context cv] [dict get $context cx] [dict get $context levels]]
        dict set contexts $key grid $points
        lappend decks [loadsweep $context [Stem $key].F $points [dict get $context rdrive] rv [dict get $context rv]]
    }
    set results [::elcouple::run::sessions $decks]

    dict for {key context} $contexts {
        set points [dict get $context grid]
        set table [table $points [crossings [dict get $results [Stem $key].F] [llength $points]] [dict get $context levels]]
        dict set table resistance [expr {[dict get $context rhold] + [dict get $context rv]}]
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

# Plan the coupled arrival sweeps of the chosen point sets
proc ::elcouple::couple::sweeps {contexts sets} {
    variable directions
    set sweeps {}
    dict for {key context} $contexts {
        set plan [dict get $context study]
        foreach set $sets {
            set units [dict get $plan arrivals $set]
            set arrivals [lmap unit $units {
                expr {[dict get $context quiet_delay] + $unit * [dict get $context transition]}
            }]
            foreach slew [dict get $plan $set slews] {
                foreach direction $directions {
                    set name [Stem $key].$set.[format %.0f [expr {$slew * 1e12}]]ps.$direction
                    dict set sweeps $name [dict create key $key set $set slew $slew direction $direction \
                        arrivals $arrivals units $units]
                }
            }
        }
    }
    return $sweeps
}

# Run the coupled sweeps and hold each quiet run to F at Cv + Cx
proc ::elcouple::couple::measure {contexts sweeps} {
    set decks {}
    dict for {name sweep} $sweeps {
        set context [dict get $contexts [dict get $sweep key]]
        lappend decks [coupled $context $name [dict get $sweep slew] [dict get $sweep direction] \
            [dict get $sweep arrivals]]
    }
    set results [::elcouple::run::sessions $decks]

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

# Classify each point before any decoupled value exists, then solve it
proc ::elcouple::couple::cases {contexts sweeps measured} {
    set cases {}
    dict for {name sweep} $sweeps {
        set context [dict get $contexts [dict get $sweep key]]
        set levels [dict get $context levels]
        set outputPct [dict get $levels mid]
        set run [dict get $measured $name]
        set half [expr {[dict get $run full] / 2.0}]
        set index 0
        foreach arrival [dict get $sweep arrivals] unit [dict get $sweep units] {
            set ramp [dict create start [expr {$arrival - $half}] end [expr {$arrival + $half}] \
                from [dict get $run from] to [dict get $run to]]
            set case [dict merge $sweep [point [dict get $run values] $index $levels] \
                [dict create ramp $ramp arrival $arrival unit $unit point $index]]
            dict set case changes [roots [dict get $context table] $levels \
                [dict get $context cv] [dict get $context cx] $ramp $outputPct]
            dict set case class [classify [dict get $case deviation] [dict get $case changes] \
                [dict get $case crossings]]

            foreach {field plain} {solution 0 plain 1} {
                dict set case $field [solve [dict get $context table] $levels \
                    [dict get $context cv] [dict get $context cx] $ramp $outputPct $plain]
            }
            dict set cases $name.$index $case
            incr index
        }
    }
    return $cases
}

# Simulate every converged Ceff once more, corrected and plain
proc ::elcouple::couple::finals {contexts cases} {
    set loads {}
    dict for {id case} $cases {
        foreach field {solution plain} {
            if {![dict get $case $field outside]} {
                dict lappend loads [dict get $case key] [format %.6g [dict get $case $field ceff]]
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
                dict set delays $load [expr {[dict get $values tmid_$index] - [dict get $values tin_$index]}]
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

# Larger disagreement of the plain and relaxed fixed points with Newton-Raphson
proc ::elcouple::couple::agreement {solution} {
    set largest {}
    foreach key {agreement agreement_relaxed} {
        set value [dict get $solution $key]
        if {$value ne {} && ($largest eq {} || $value > $largest)} {
            set largest $value
        }
    }
    return $largest
}

# One result row of a case
proc ::elcouple::couple::row {context case finals} {
    lassign [split [dict get $case key] ,] cell edge
    set table [dict get $context table]
    set grid [dict get $table grid]
    set cv [dict get $context cv]
    set cx [dict get $context cx]
    set coupled [dict get $case delay]
    set solution [dict get $case solution]

    set row [dict create corner [dict get $context corner] cell $cell arc [dict get $context arc]:X \
        edge $edge set [dict get $case set] point [dict get $case point] \
        arrival_tv [dict get $case unit] arrival_ps [Ps [dict get $case arrival]] \
        aggressor_slew_ps [Ps [dict get $case slew]] direction [dict get $case direction] \
        class [dict get $case class] start_deviation_pct [format %.3f [expr {100 * [dict get $case deviation]}]] \
        crossings [dict get $case crossings] roots [dict get $case changes] \
        outside [dict get $solution outside] rv_ohm [dict get $context rv] cv_ff [Ff $cv] cx_ff [Ff $cx] \
        input_slew_ps [Ps [dict get $context input_slew]] \
        coupled_ps [Ps $coupled] coupled_first_ps [Ps [dict get $case first_delay]]]

    # Conventional fixed factors, simulated at their grid points
    foreach factor {0 1 2} {
        set at [lsearch -real $grid [format %.6g [expr {$cv + $factor * $cx}]]]
        set value [lindex [dict get $table tmid] $at]
        dict set row fixed_${factor}x_ps [Ps $value]
        dict set row error_${factor}x_pct [Pct [expr {($value - $coupled) / $coupled}]]
    }

    foreach column [::elcouple::csv::columns] {
        if {![dict exists $row $column]} {
            dict set row $column {}
        }
    }
    dict set row bound_ps [Ps [bound $coupled]]

    # Plain decoupling approximation, without the start term
    set plain [dict get $case plain]
    dict set row plain_outside [dict get $plain outside]
    if {![dict get $plain outside]} {
        set simulated [dict get $finals [format %.6g [dict get $plain ceff]]]
        dict set row plain_ceff_ff [Ff [dict get $plain ceff]]
        dict set row plain_decoupled_ps [Ps $simulated]
        dict set row plain_error_pct [Pct [expr {($simulated - $coupled) / $coupled}]]
    }
    if {[dict get $solution outside]} {
        return $row
    }

    set ceff [dict get $solution ceff]
    set simulated [dict get $finals [format %.6g $ceff]]
    set interpolated [::elcouple::miller::interp $grid [dict get $table tmid] $ceff]
    dict set row beta [format %.5f [dict get $solution beta]]
    dict set row one_minus_beta [format %.5f [expr {1.0 - [dict get $solution beta]}]]
    dict set row one_minus_beta_lo [dict get $solution low]
    dict set row one_minus_beta_hi [dict get $solution high]
    dict set row start_term_ff [Ff [dict get $solution start_term]]
    dict set row ceff_ff [Ff $ceff]
    dict set row cmin_ff [Ff [dict get $solution cmin]]
    dict set row cmax_ff [Ff [dict get $solution cmax]]
    dict set row fp_iterations [dict get $solution fp iterations]
    dict set row fp_converged [dict get $solution fp converged]
    dict set row nr_iterations [dict get $solution nr iterations]
    if {[dict get $solution relaxed] ne {}} {
        dict set row relaxed_iterations [dict get $solution relaxed iterations]
        dict set row relaxed_converged [dict get $solution relaxed converged]
    }
    dict set row slope [format %.4f [dict get $solution slope]]
    dict set row start_offset_mv [format %.3f [expr {1e3 * [dict get $solution offset]}]]
    set agreement [agreement $solution]
    if {$agreement ne {}} {
        dict set row agreement_pct [format %.6f [expr {100 * $agreement}]]
    }
    dict set row decoupled_ps [Ps $simulated]
    dict set row interpolated_ps [Ps $interpolated]
    dict set row error_pct [Pct [expr {($simulated - $coupled) / $coupled}]]
    dict set row interpolated_error_pct [Pct [expr {($interpolated - $coupled) / $coupled}]]
    dict set row error_over_bound [format %.4f [expr {abs($simulated - $coupled) / [bound $coupled]}]]
    return $row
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
