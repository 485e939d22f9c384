# Several aggressors on one victim

namespace eval ::elcouple::aggressors {
    # Cases of one reference deck
    variable chunk 12

    # Most aggressors a row of the table holds
    variable most 3
}

# Contexts of the victims of some cells, keyed cell,edge,victim
proc ::elcouple::aggressors::contexts {kit corner cells scope {prelude {}} {netlist {}}} {
    set contexts {}
    foreach cell $cells {
        if {![::elcouple::study::has_aggressors $cell reason]} {
            puts "elcouple: $cell has no aggressor study ($reason), so no victim with several aggressors is run"
            continue
        }
        set body [::elcouple::study::aggressors_of $cell]
        set single [::elcouple::study::of $cell]
        dict for {victim plan} [::elcouple::study::aggressor_plan $body $scope] {
            set net [dict get $body victims $victim]
            foreach edge $::elcouple::couple::edges {
                set context [::elcouple::couple::context $kit $corner $cell $single $edge $prelude $netlist]
                foreach key {rv cv layer spacing length aggressors} {
                    dict set context $key [dict get $net $key]
                }
                set coupling 0.0
                dict for {name aggressor} [dict get $net aggressors] {
                    set coupling [expr {$coupling + [dict get $aggressor cx]}]
                }
                dict set context cx $coupling
                dict set context net $victim
                dict set context kind aggressors
                dict set context plan $plan
                dict set contexts $cell,$edge,$victim $context
            }
        }
    }
    return $contexts
}

# Ramps of one drawn case, relative to the victim's input crossing, in the victim's aggressor order
proc ::elcouple::aggressors::ramps {context case} {
    set levels [dict get $context levels]
    set ramps {}
    foreach name [dict keys [dict get $context aggressors]] {
        if {![dict exists $case $name]} {
            error "aggressors: a case of [dict get $context net] has no aggressor $name"
        }
        set drawn [dict get $case $name]
        set full [expr {[dict get $drawn slew] / [dict get $levels span]}]
        set arrival [expr {[dict get $context quiet_delay] + [dict get $drawn arrival] * [dict get $context transition]}]
        lassign [::elcouple::couple::swing [dict get $levels edge] [dict get $drawn direction] [dict get $levels vdd]] from to
        dict set ramps $name [dict create start [expr {$arrival - $full / 2.0}] end [expr {$arrival + $full / 2.0}] \
            from $from to $to arrival $arrival slew [dict get $drawn slew] unit [dict get $drawn arrival] \
            direction [dict get $drawn direction]]
    }
    return $ramps
}

# Reference deck of some cases of one victim, each a dict of ramps by aggressor
proc ::elcouple::aggressors::deck {context name cases} {
    dict with context {}
    set edge [dict get $levels edge]
    set vdd [dict get $levels vdd]
    set inputFull [expr {$input_slew / [dict get $levels span]}]

    # Place the input late enough that every ramp starts after zero
    set lead 0.0
    set latest 0.0
    set slews [list $input_slew]
    foreach case $cases {
        dict for {aggressor ramp} $case {
            set lead [expr {max($lead, -[dict get $ramp start])}]
            set latest [expr {max($latest, [dict get $ramp end])}]
            lappend slews [dict get $ramp slew]
        }
    }
    set tin [::elcouple::couple::Settle $inputFull $lead]
    set stimulus [::elcouple::couple::sources $cell $corner $arc $edge $inputFull $tin]
    set window [::elcouple::deck::window [dict create start $tin \
        slew_max [tcl::mathfunc::max {*}$slews] slew_min [tcl::mathfunc::min {*}$slews] \
        tau [expr {($rdrive + $rv) * ($cv + 3 * $cx)}] tail $latest]]
    set step [dict get $window step]
    set stop [dict get $window stop]

    # Hold every aggressor in the quiet run
    set params {}
    set lines {}
    set index 0
    dict for {aggressor coupling} $aggressors {
        incr index
        lappend params a${index}start=1e-9 a${index}full=1e-10 a${index}from=0 a${index}to=0
        lappend lines "cx$index far agg$index [dict get $coupling cx]" \
            "vagg$index agg$index 0 pwl(0 {a${index}from} {a${index}start} {a${index}from} {a${index}start+a${index}full} {a${index}to})"
    }

    # Unroll the cases, since each moves every aggressor at once
    set blocks {}
    set point 0
    foreach case $cases {
        lappend blocks "" "* case $point"
        set index 0
        dict for {aggressor ramp} $case {
            incr index
            set full [expr {[dict get $ramp end] - [dict get $ramp start]}]
            lappend blocks "alterparam a${index}start = [format %.6g [expr {$tin + [dict get $ramp start]}]]" \
                "alterparam a${index}full = [format %.6g $full]" \
                "alterparam a${index}from = [dict get $ramp from]" \
                "alterparam a${index}to = [dict get $ramp to]"
        }
        lappend blocks reset "tran $step $stop" \
            "meas tran tin when v([dict get $stimulus input])=[dict get $levels vin] cross=1" \
            "meas tran vstart find v(far) at=\$startat"
        foreach {crossing level} [list low [dict get $levels vlow] mid [dict get $levels vmid] high [dict get $levels vhigh]] {
            lappend blocks "meas tran first$crossing when v(far)=$level cross=1" \
                "meas tran last$crossing when v(far)=$level cross=last"
        }
        foreach column {tin vstart firstlow lastlow firstmid lastmid firsthigh lasthigh} {
            lappend blocks "echo ${column}_$point = \$&$column"
        }
        incr point
    }

    set values [dict create \
        TITLE "$cell $arc to [string toupper [dict get $stimulus output]] $edge, $name" \
        PRELUDE $prelude NETLIST $netlist PARAMS [join $params] SOURCES [dict get $stimulus lines] \
        INSTANCE [::elcouple::cells::instance $cell $kit [dict get $stimulus nodes]] \
        OUT [dict get $stimulus output] RV $rv CV $cv AGGRESSORS [join $lines \n] \
        STEP $step STOP $stop IN [dict get $stimulus input] VIN [dict get $levels vin] \
        VFIRST [expr {$vdd * [dict get $levels first] / 100.0}] \
        VSECOND [expr {$vdd * [dict get $levels second] / 100.0}] \
        SFIRST [dict get $levels sfirst] SSECOND [dict get $levels ssecond] \
        VMID [dict get $levels vmid] DIR $edge CASES [join $blocks \n]]
    set text [::elcouple::deck::fill [::elcouple::deck::template aggressors] $values]
    set expect {quiet_tin quiet_start quiet_mid}
    for {set index 0} {$index < [llength $cases]} {incr index} {
        foreach column {tin vstart firstlow lastlow firstmid lastmid firsthigh lasthigh} {
            lappend expect ${column}_$index
        }
    }
    return [dict create name $name text $text expect $expect]
}

# Reference decks of every victim, a chunk of cases each
proc ::elcouple::aggressors::decks {contexts} {
    variable chunk
    set decks {}
    set plan {}
    dict for {key context} $contexts {
        set scheduled [dict get $context plan]
        set all [lmap case [dict get $scheduled cases] {ramps $context $case}]
        for {set first 0} {$first < [llength $all]} {incr first $chunk} {
            set part [lrange $all $first [expr {$first + $chunk - 1}]]
            set name [::elcouple::couple::Stem $key].[dict get $scheduled set].[expr {$first / $chunk}]
            lappend decks [deck $context $name $part]
            dict set plan $name [dict create key $key set [dict get $scheduled set] first $first cases $part]
        }
    }
    return [dict create decks $decks plan $plan]
}

# Decide each case from the model, then read its reference run
proc ::elcouple::aggressors::cases {contexts planned results} {
    set cases {}
    dict for {name part} [dict get $planned plan] {
        set key [dict get $part key]
        set context [dict get $contexts $key]
        set levels [dict get $context levels]
        set values [dict get $results $name]
        ::elcouple::couple::agree "$name quiet delay" \
            [expr {[dict get $values quiet_mid] - [dict get $values quiet_tin]}] [dict get $context quiet_delay]

        set index 0
        foreach ramps [dict get $part cases] {
            set list {}
            dict for {aggressor ramp} $ramps {
                lappend list [::elcouple::couple::aggressor [dict get $context aggressors $aggressor cx] $ramp]
            }
            set model [::elcouple::couple::decide [dict get $context table] $levels [dict get $context cv] \
                $list [dict get $levels mid]]
            dict set model slews [::elcouple::couple::thresholds [dict get $context table] $levels \
                [dict get $context cv] $list]
            set case [dict merge $model [dict create key $key set [dict get $part set] ramps $ramps \
                point [expr {[dict get $part first] + $index}]]]

            # Read the reference run only after the class is fixed
            set case [dict merge $case [::elcouple::couple::point $values $index $levels]]
            dict set case measured_class [::elcouple::couple::measured_class [dict get $case deviation] \
                [dict get $case crossings]]
            dict set cases $name.$index $case
            incr index
        }
    }
    return $cases
}

# One result row of a case
proc ::elcouple::aggressors::row {context case finals} {
    variable most
    lassign [split [dict get $case key] ,] cell edge
    set table [dict get $context table]
    set cv [dict get $context cv]
    set cx [dict get $context cx]
    set coupled [dict get $case delay]
    set solution [dict get $case solution]
    set ramps [dict get $case ramps]
    if {[dict size $ramps] > $most} {
        error "aggressors: case [dict get $case point] of [dict get $case key] has [dict size $ramps] aggressors, more than the table's $most"
    }

    set row [dict create corner [dict get $context corner] cell $cell arc [dict get $context arc]:X \
        edge $edge set [dict get $case set] net [dict get $context net] layer [dict get $context layer] \
        spacing [dict get $context spacing] length_um [dict get $context length] point [dict get $case point] \
        aggressor_count [dict size $ramps] class [dict get $case class] \
        model_offset_pct [format %.3f [expr {100 * [dict get $case start_share]}]] \
        recross_margin_pct [format %.3f [expr {100 * [dict get $case margin]}]] roots [dict get $case changes] \
        outside [dict get $solution outside] measured_class [dict get $case measured_class] \
        start_deviation_pct [format %.3f [expr {100 * [dict get $case deviation]}]] \
        crossings [dict get $case crossings] rv_ohm [dict get $context rv] \
        cv_ff [::elcouple::couple::Ff $cv] cx_ff [::elcouple::couple::Ff $cx] \
        input_slew_ps [::elcouple::couple::Ps [dict get $context input_slew]] \
        coupled_ps [::elcouple::couple::Ps $coupled] \
        coupled_first_ps [::elcouple::couple::Ps [dict get $case first_delay]]]
    set index 0
    foreach aggressor [dict keys $ramps] place [dict get $case place] {
        incr index
        set ramp [dict get $ramps $aggressor]
        dict set row a${index}_name $aggressor
        dict set row a${index}_cx_ff [::elcouple::couple::Ff [dict get $context aggressors $aggressor cx]]
        dict set row a${index}_arrival_tv [format %.4f [dict get $ramp unit]]
        dict set row a${index}_arrival_ps [::elcouple::couple::Ps [dict get $ramp arrival]]
        dict set row a${index}_slew_ps [::elcouple::couple::Ps [dict get $ramp slew]]
        dict set row a${index}_direction [dict get $ramp direction]
        dict set row a${index}_end_window [format %.4f $place]
    }
    ::elcouple::couple::fill row $table $cv $cx $case $finals [::elcouple::csv::columns aggressors]

    # Keep every aggressor's factor beside the bounds it must lie in
    if {![dict get $solution outside]} {
        set index 0
        foreach beta [dict get $solution betas] {
            incr index
            dict set row a${index}_one_minus_beta [format %.5f [expr {1.0 - $beta}]]
        }
    }
    ::elcouple::couple::decoupled row $table $case $finals
    ::elcouple::couple::slew_columns row $table [dict get $context levels] $cv $cx $case $finals \
        [::elcouple::csv::columns aggressors]
    return $row
}
