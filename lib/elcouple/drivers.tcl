# Nets driven by cells and solved together

namespace eval ::elcouple::drivers {
    # Crossings of a net's own waveform, in percent of VDD, measured by its F sweep
    variable crossings {5 10 20 50 80 90 95}

    # Time constants of the RC tail drawn past the last crossing
    variable tail {0.5 1 1.5 2 3 4 6 8}

    # Cases of one reference deck
    variable chunk 4

    # Samples of a neighbour's waveform with the glitch its own neighbours put on it
    variable samples 120

    # Guard on the recrossing margin, chosen on the development cases above the single-net
    # guard, because a driven neighbour's RC tail can stall the victim near its threshold
    # where the model keeps a margin of 10% to 14% of VDD
    variable recrossGuard 0.15

    # Most iterations of Newton-Raphson on a case, over its two starts
    variable newtonLimit [expr {2 * [dict get $::elcouple::miller::limit newton]}]

    # Factor of one neighbour, in a victim's window, above which the victim leans on that
    # neighbour's waveform, chosen on the development cases
    variable leaning 0.1
}

# Contexts of the nets of every planned study whose driver cells are all run, keyed cell,edge,study.net
proc ::elcouple::drivers::contexts {kit corner cells scope {prelude {}} {netlist {}}} {
    variable crossings
    set body [::elcouple::study::drivers_of]
    set contexts {}
    dict for {study cases} [::elcouple::study::driver_plan $body $scope] {
        set layout [dict get $body studies $study]
        set drivers [lsort -unique [lmap {net wire} [dict get $layout nets] {dict get $wire cell}]]
        set absent {}
        foreach cell $drivers {
            if {$cell ni $cells} {
                lappend absent $cell
            }
        }
        if {[llength $absent]} {
            puts "elcouple: study $study also needs [join $absent {, }], so it is left out of this run"
            continue
        }

        dict for {net wire} [dict get $layout nets] {
            set cell [dict get $wire cell]
            set neighbours [Neighbours $layout $net]
            set coupling 0.0
            dict for {other cx} $neighbours {
                set coupling [expr {$coupling + $cx}]
            }
            foreach edge $::elcouple::couple::edges {
                set context [::elcouple::couple::context $kit $corner $cell [::elcouple::study::of $cell] $edge \
                    $prelude $netlist]
                foreach key {rv cv} {
                    dict set context $key [dict get $wire $key]
                }
                foreach key {layer spacing length} {
                    dict set context $key [dict get $layout $key]
                }
                dict set context cx $coupling
                dict set context neighbours $neighbours
                dict set context net $study.$net
                dict set context study $study
                dict set context member $net
                dict set context cases $cases
                dict set context kind drivers
                dict set context extra $crossings
                dict set contexts $cell,$edge,$study.$net $context
            }
        }
    }
    return $contexts
}

# Coupling capacitance to each neighbour of a net
proc ::elcouple::drivers::Neighbours {layout net} {
    set neighbours {}
    foreach coupling [dict get $layout couplings] {
        lassign $coupling first second cx
        if {$first eq $net} {
            dict set neighbours $second $cx
        } elseif {$second eq $net} {
            dict set neighbours $first $cx
        }
    }
    return $neighbours
}

# Context of one net of a case, at the edge the case gives it
proc ::elcouple::drivers::Member {contexts study net edge} {
    dict for {key context} $contexts {
        if {[dict get $context study] eq $study && [dict get $context member] eq $net
                && [dict get $context levels edge] eq $edge} {
            return $context
        }
    }
    error "drivers: no context of net $net of study $study on a $edge edge"
}

# Decoupled waveform of a net at one capacitance, shifted into another net's time
#
# The crossings come from the net's own F sweep. Before the first crossing the waveform is
# carried back to its rail along the first two crossings, and past the last it follows an
# RC tail through the last two, which a straight ramp to the rail would cut short.
proc ::elcouple::drivers::wave {context capacitance shift} {
    variable crossings
    variable tail
    set table [dict get $context table]
    set grid [dict get $table grid]
    set levels [dict get $context levels]
    set vdd [dict get $levels vdd]
    set rising [expr {[dict get $levels edge] eq "rise"}]

    set points {}
    foreach pct [expr {$rising ? $crossings : [lreverse $crossings]}] {
        if {![dict exists $table p$pct]} {
            error "drivers: the F table of [dict get $context net] has no $pct% crossing"
        }
        lappend points [expr {[::elcouple::miller::interp $grid [dict get $table p$pct] $capacitance] + $shift}] \
            [expr {$vdd * $pct / 100.0}]
    }
    for {set index 2} {$index < [llength $points]} {incr index 2} {
        if {[lindex $points $index] <= [lindex $points $index-2]} {
            error "drivers: the crossings of [dict get $context net] at [format %.6g $capacitance] F are not in time order"
        }
    }
    set from [expr {$rising ? 0.0 : $vdd}]
    set to [expr {$rising ? $vdd : 0.0}]

    # Carry the first crossings back to the rail
    lassign [lrange $points 0 3] firstTime firstLevel secondTime secondLevel
    set begin [expr {$firstTime - ($firstLevel - $from) * ($secondTime - $firstTime) / ($secondLevel - $firstLevel)}]
    set end [lindex $points end-1]

    # Follow the RC tail through the last two crossings
    lassign [lrange $points end-3 end] beforeTime beforeLevel lastTime lastLevel
    set tau [expr {($lastTime - $beforeTime) / log(($to - $beforeLevel) / ($to - $lastLevel))}]
    set shape [concat [list $begin $from] $points]
    foreach constants $tail {
        lappend shape [expr {$lastTime + $constants * $tau}] \
            [expr {$to - ($to - $lastLevel) * exp(-$constants)}]
    }
    return [dict create start $begin end $end from $from to $to points $shape]
}

# Aggressors that one net of a case sees from its neighbours at their capacitances
#
# A neighbour is driven through its own wire, so it does not hold its level while the victim
# and its other neighbours move. Each neighbour's waveform therefore carries the glitch that
# their decoupled waveforms put on it through the resistance that holds it before its own edge.
# Only their change before the neighbour starts is taken, because from its start the neighbour's
# own decoupled waveform, at a Ceff that already holds their pull, takes over. One resistance
# keeps g continuous in every capacitance, which Newton-Raphson needs.
proc ::elcouple::drivers::aggressors {members net capacitances} {
    set victim [dict get $members $net]
    set context [dict get $victim context]
    set list {}
    dict for {other cx} [dict get $context neighbours] {
        set member [dict get $members $other]
        set shift [expr {[dict get $member skew] - [dict get $victim skew]}]
        set base [wave [dict get $member context] [dict get $capacitances $other] $shift]

        set sources {}
        dict for {source coupling} [dict get $member context neighbours] {
            set driver [dict get $members $source]
            set moving [wave [dict get $driver context] [dict get $capacitances $source] \
                [expr {[dict get $driver skew] - [dict get $victim skew]}]]
            lappend sources [::elcouple::couple::aggressor $coupling [Until $moving [dict get $base start]]]
        }
        set total [expr {[dict get $member context cv] + [dict get $member context cx]}]
        lappend list [::elcouple::couple::aggressor $cx \
            [Loaded $base $sources [dict get $member context table resistance] $total]]
    }
    return $list
}

# Part of a waveform up to a time, held at its level there after
proc ::elcouple::drivers::Until {wave time} {
    set points {}
    foreach {at level} [dict get $wave points] {
        if {$at < $time} {
            lappend points $at $level
        }
    }
    if {[llength $points] == 0} {
        return [dict merge $wave [dict create points [list $time [::elcouple::couple::level $wave $time]] \
            end $time]]
    }
    lappend points $time [::elcouple::couple::level $wave $time]
    return [dict merge $wave [dict create points $points end [expr {min([dict get $wave end], $time)}]]]
}

# Waveform of a net with the glitch that its neighbours' waveforms put on it, sampled
#
# The glitch is taken at each sample from the neighbours' decoupled waveforms, with the net's
# own time constant through its driver and wire.
proc ::elcouple::drivers::Loaded {base sources resistance total} {
    variable samples
    set first [lindex [dict get $base points] 0]
    set last [lindex [dict get $base points] end-1]
    foreach source $sources {
        set first [expr {min($first, [lindex [dict get $source wave points] 0])}]
        set last [expr {max($last, [lindex [dict get $source wave points] end-1])}]
    }
    set last [expr {$last + 3.0 * $resistance * $total}]

    set times [dict get $base points]
    set times [lmap {time level} $times {set time}]
    for {set step 0} {$step <= $samples} {incr step} {
        lappend times [expr {$first + ($last - $first) * $step / double($samples)}]
    }
    set points {}
    foreach time [lsort -real -unique $times] {
        set level [::elcouple::couple::level $base $time]
        foreach source $sources {
            set cx [dict get $source cx]
            set level [expr {$level + [::elcouple::couple::glitch [dict get $source wave] $resistance \
                [expr {$total - $cx}] $cx $time]}]
        }
        lappend points $time $level
    }
    return [dict merge $base [dict create points $points]]
}

# g of every net of a case at once, for the solvers
proc ::elcouple::drivers::g {members capacitances} {
    set named [dict create]
    foreach net [dict keys $members] capacitance $capacitances {
        dict set named $net $capacitance
    }
    set values {}
    dict for {net member} $members {
        set context [dict get $member context]
        set levels [dict get $context levels]
        lappend values [::elcouple::couple::g [dict get $context table] $levels [dict get $context cv] \
            [aggressors $members $net $named] [dict get $levels mid] [dict get $named $net]]
    }
    return $values
}

# Members of one case: each net's context at its edge, with its input skew
proc ::elcouple::drivers::members {contexts study nets} {
    set members {}
    dict for {net drawn} $nets {
        set context [Member $contexts $study $net [dict get $drawn edge]]
        dict set members $net [dict create context $context skew [dict get $drawn skew] edge [dict get $drawn edge]]
    }
    return $members
}

# Solve every net of a case together with both solvers, then decide each net's class
proc ::elcouple::drivers::solve {contexts study nets} {
    variable recrossGuard
    set members [members $contexts $study $nets]
    set cmins {}
    set cmaxs {}
    set quiet {}
    dict for {net member} $members {
        set context [dict get $member context]
        set levels [dict get $context levels]
        lassign [::elcouple::couple::Bracket [dict get $context table] $levels [dict get $context cv] \
            [dict values [dict get $context neighbours]] [dict get $levels mid]] cmin cmax
        lappend cmins $cmin
        lappend cmaxs $cmax
        lappend quiet [expr {[dict get $context cv] + [dict get $context cx]}]
    }

    # Start both solvers from every net's grounded load Cv + Cx, and Newton-Raphson once more
    # from Cmax where it does not converge, counting the iterations of both starts
    set command [list ::elcouple::drivers::g $members]
    set fp [::elcouple::miller::fixed_point_all $command $cmins $cmaxs $quiet]
    set nr [::elcouple::miller::newton_all $command $cmins $cmaxs $quiet]
    if {![dict get $nr converged]} {
        set again [::elcouple::miller::newton_all $command $cmins $cmaxs $cmaxs]
        dict set again iterations [expr {[dict get $nr iterations] + [dict get $again iterations]}]
        set nr $again
    }

    # Decide each net with its neighbours held at the Newton-Raphson solution
    set solution [dict create]
    foreach net [dict keys $members] capacitance [dict get $nr root] {
        dict set solution $net $capacitance
    }
    set nets {}
    set seen {}
    foreach net [dict keys $members] fpRoot [dict get $fp root] fpWeight [dict get $fp relaxation] \
            nrRoot [dict get $nr root] {
        set member [dict get $members $net]
        set context [dict get $member context]
        set levels [dict get $context levels]
        dict set seen $net [aggressors $members $net $solution]
        set model [::elcouple::couple::decide [dict get $context table] $levels [dict get $context cv] \
            [dict get $seen $net] [dict get $levels mid] outside $recrossGuard]
        set agreement [expr {abs($fpRoot - $nrRoot) / $nrRoot}]
        dict set nets $net [dict merge $model [dict create key [Key $context] skew [dict get $member skew] \
            ceff $nrRoot fp_ceff $fpRoot fp_relaxation $fpWeight agreement $agreement]]
    }

    # Take a net whose factor leans on a neighbour that starts its own edge off its rail before
    # the net's threshold into that class too, because the neighbour's waveform from its table
    # starts at the rail
    set starts [dict map {net model} $nets {dict get $model start_share}]
    dict for {net model} $nets {
        set context [dict get $members $net context]
        set levels [dict get $context levels]
        set other [Leans $context $model [dict get $seen $net] $starts [dict get $levels mid] \
            [dict get $solution $net]]
        if {$other ne ""} {
            dict set nets $net class nonzero_start
            dict set nets $net leaning $other
        }

        # Solve each slew threshold with the neighbours held at their delay solution
        set slews [::elcouple::couple::thresholds [dict get $context table] $levels [dict get $context cv] \
            [dict get $seen $net] outside $recrossGuard]
        dict for {threshold each} $slews {
            if {![dict get $each solution outside]} {
                set other [Leans $context $each [dict get $seen $net] $starts [dict get $levels $threshold] \
                    [dict get $each solution ceff]]
                if {$other ne ""} {
                    dict set slews $threshold class nonzero_start
                    dict set slews $threshold leaning $other
                }
            }
        }
        dict set nets $net slews $slews
    }
    return [dict create nets $nets fp $fp nr $nr]
}

# Neighbour whose waveform a net's factor at a threshold leans on while that neighbour starts
# its own edge off its rail before the net crosses the threshold, or nothing
proc ::elcouple::drivers::Leans {context model seen starts pct capacitance} {
    variable leaning
    if {[dict get $model class] eq "nonzero_start" || [dict get $model solution outside]} {
        return ""
    }
    set table [dict get $context table]
    set tth [::elcouple::miller::interp [dict get $table grid] \
        [dict get $table [::elcouple::couple::Column [dict get $context levels] $pct]] $capacitance]
    foreach other [dict keys [dict get $context neighbours]] beta [dict get $model solution betas] \
            aggressor $seen {
        if {abs($beta) >= $leaning && [dict get $aggressor wave start] < $tth
                && abs([dict get $starts $other]) > $::elcouple::couple::startGuard} {
            return $other
        }
    }
    return ""
}

# Context key of a net's context
proc ::elcouple::drivers::Key {context} {
    return [dict get $context cell],[dict get $context levels edge],[dict get $context net]
}

# Reference deck of some cases of one study, every driver, wire and coupling in one netlist
proc ::elcouple::drivers::deck {contexts study name cases} {
    set first [lindex $cases 0]
    set members [members $contexts $study [dict get $first nets]]
    set context [dict get [lindex [dict values $members] 0] context]
    set kit [dict get $context kit]
    set corner [dict get $context corner]

    # Refuse drivers simulated from different netlists, since the deck includes one
    set netlists [lsort -unique [lmap {net member} $members {dict get $member context netlist}]]
    if {[llength $netlists] > 1} {
        error "drivers: study $study mixes the netlists [join $netlists {, }], but its deck includes only one"
    }

    # Place every input late enough for the earliest skew
    set earliest 0.0
    set latest 0.0
    foreach case $cases {
        dict for {net drawn} [dict get $case nets] {
            set earliest [expr {min($earliest, [dict get $drawn skew])}]
            set latest [expr {max($latest, [dict get $drawn skew])}]
        }
    }

    # Drive each net from its own cell, with its input ramp set per case
    set supplies {}
    set drivers {}
    set wires {}
    set params {}
    set tau 0.0
    set slews {}
    dict for {net member} $members {
        set context [dict get $member context]
        set levels [dict get $context levels]
        set full [expr {[dict get $context input_slew] / [dict get $levels span]}]
        set base [::elcouple::couple::Settle $full [expr {-$earliest}]]
        set stimulus [::elcouple::couple::sources [dict get $context cell] $corner [dict get $context arc] \
            [dict get $levels edge] $full $base ${net}_]
        foreach line [dict get $stimulus supplies] {
            if {$line ni $supplies} {
                lappend supplies $line
            }
        }
        set drive [dict get $stimulus drive]
        lset drive 0 "v${net}in [dict get $stimulus input] 0 pwl(0 {${net}from} {${net}begin} {${net}from} {${net}begin+${net}full} {${net}to})"
        lappend drivers {*}$drive [::elcouple::cells::instance [dict get $context cell] $kit \
            [dict get $stimulus nodes] x$net]
        lappend params ${net}begin=$base ${net}full=[format %.6g $full] ${net}from=0 ${net}to=0
        lappend wires "r$net [dict get $stimulus output] ${net}_far [dict get $context rv]" \
            "c$net ${net}_far 0 [dict get $context cv]"
        dict set members $net input [dict get $stimulus input]
        dict set members $net full $full
        dict set members $net base $base
        set tau [expr {max($tau, ([dict get $context rdrive] + [dict get $context rv]) * ([dict get $context cv] + 3 * [dict get $context cx]))}]
        lappend slews [dict get $context input_slew]
    }
    dict for {net member} $members {
        dict for {other cx} [dict get $member context neighbours] {
            if {[lsearch -exact [dict keys $members] $other] > [lsearch -exact [dict keys $members] $net]} {
                lappend wires "cx_${net}_$other ${net}_far ${other}_far $cx"
            }
        }
    }
    set bases [lmap {net member} $members {dict get $member base}]
    set window [::elcouple::deck::window [dict create start [expr {[tcl::mathfunc::max {*}$bases] + $latest}] \
        slew_max [tcl::mathfunc::max {*}$slews] slew_min [tcl::mathfunc::min {*}$slews] tau $tau tail 0]]
    set step [dict get $window step]
    set stop [dict get $window stop]

    # Unroll the cases, since each sets every input at once
    set blocks {}
    set expect {}
    set point 0
    foreach case $cases {
        lappend blocks "" "* case [dict get $case set] [dict get $case case]"
        dict for {net drawn} [dict get $case nets] {
            set member [dict get $members $net]
            set context [Member $contexts $study $net [dict get $drawn edge]]
            set stimulus [::elcouple::couple::sources [dict get $context cell] $corner [dict get $context arc] \
                [dict get $drawn edge] [dict get $member full] 1.0 ${net}_]
            set begin [expr {[dict get $member base] + [dict get $drawn skew] - [dict get $member full] / 2.0}]
            lappend blocks "alterparam ${net}begin = [format %.6g $begin]" \
                "alterparam ${net}from = [dict get $stimulus from]" "alterparam ${net}to = [dict get $stimulus to]"
        }
        lappend blocks reset "tran $step $stop"
        dict for {net drawn} [dict get $case nets] {
            set member [dict get $members $net]
            set context [Member $contexts $study $net [dict get $drawn edge]]
            set levels [dict get $context levels]
            set tin [expr {[dict get $member base] + [dict get $drawn skew]}]
            set quiet [::elcouple::miller::interp [dict get $context table grid] [dict get $context table tstart] \
                [expr {[dict get $context cv] + [dict get $context cx]}]]
            set index ${point}_$net
            lappend blocks "meas tran tin_$index when v([dict get $member input])=[dict get $levels vin] cross=1" \
                "meas tran vstart_$index find v(${net}_far) at=[format %.6g [expr {$tin + $quiet}]]"
            foreach {level value} [list low [dict get $levels vlow] mid [dict get $levels vmid] high [dict get $levels vhigh]] {
                lappend blocks "meas tran first${level}_$index when v(${net}_far)=$value cross=1" \
                    "meas tran last${level}_$index when v(${net}_far)=$value cross=last"
            }
            foreach column {tin vstart firstlow lastlow firstmid lastmid firsthigh lasthigh} {
                lappend blocks "echo ${column}_$index = \$&${column}_$index"
                lappend expect ${column}_$index
            }
        }
        incr point
    }

    set values [dict create TITLE "study $study, $name" PRELUDE [dict get $context prelude] \
        NETLIST [dict get $context netlist] PARAMS [join $params] SUPPLIES [join $supplies \n] \
        DRIVERS [join $drivers \n] NETS [join $wires \n] CASES [join $blocks \n]]
    set text [::elcouple::deck::fill [::elcouple::deck::template drivers] $values]
    return [dict create name $name text $text expect $expect]
}

# Reference decks of every planned study, a chunk of cases each
proc ::elcouple::drivers::decks {contexts} {
    variable chunk
    set studies {}
    dict for {key context} $contexts {
        dict set studies [dict get $context study] [dict get $context cases]
    }
    set decks {}
    set plan {}
    dict for {study cases} $studies {
        for {set first 0} {$first < [llength $cases]} {incr first $chunk} {
            set part [lrange $cases $first [expr {$first + $chunk - 1}]]
            set name drivers.$study.[expr {$first / $chunk}]
            lappend decks [deck $contexts $study $name $part]
            dict set plan $name [dict create study $study cases $part]
        }
    }
    return [dict create decks $decks plan $plan]
}

# Solve each case from the model, then read every net's reference run
proc ::elcouple::drivers::cases {contexts planned results} {
    set solved {}
    dict for {name part} [dict get $planned plan] {
        set study [dict get $part study]
        set values [dict get $results $name]
        set point 0
        foreach case [dict get $part cases] {
            set answer [solve $contexts $study [dict get $case nets]]
            dict for {net model} [dict get $answer nets] {
                set context [dict get $contexts [dict get $model key]]
                set measured [::elcouple::couple::point $values ${point}_$net [dict get $context levels]]
                dict set answer nets $net [dict merge $model $measured [dict create measured_class \
                    [::elcouple::couple::measured_class [dict get $measured deviation] [dict get $measured crossings]]]]
            }
            dict set answer study $study
            dict set answer set [dict get $case set]
            dict set answer point [dict get $case case]
            dict set solved $study.[dict get $case set].[dict get $case case] $answer
            incr point
        }
    }
    return $solved
}

# Loads of the final runs, one per net of every case
proc ::elcouple::drivers::loads {solved} {
    set loads {}
    dict for {id answer} $solved {
        dict for {net model} [dict get $answer nets] {
            dict set loads $id.$net [dict create key [dict get $model key] \
                solution [dict create outside 0 ceff [dict get $model ceff]] plain [dict create outside 1] \
                slews [dict get $model slews]]
        }
    }
    return $loads
}

# Result rows of every net of every case
proc ::elcouple::drivers::rows {contexts solved finals} {
    set rows {}
    dict for {id answer} $solved {
        dict for {net model} [dict get $answer nets] {
            set key [dict get $model key]
            lappend rows [row [dict get $contexts $key] $answer $model [dict get $finals $key]]
        }
    }
    return $rows
}

# One result row of one net of a case
proc ::elcouple::drivers::row {context answer model finals} {
    set table [dict get $context table]
    set cv [dict get $context cv]
    set cx [dict get $context cx]
    set coupled [dict get $model delay]
    set solution [dict get $model solution]
    set Ps ::elcouple::couple::Ps
    set Ff ::elcouple::couple::Ff

    set row [dict create corner [dict get $context corner] study [dict get $answer study] \
        set [dict get $answer set] point [dict get $answer point] net [dict get $context net] \
        cell [dict get $context cell] arc [dict get $context arc]:X edge [dict get $context levels edge] \
        skew_ps [$Ps [dict get $model skew]] neighbours [dict keys [dict get $context neighbours]] \
        layer [dict get $context layer] spacing [dict get $context spacing] length_um [dict get $context length] \
        class [dict get $model class] \
        model_offset_pct [format %.3f [expr {100 * [dict get $model start_share]}]] \
        recross_margin_pct [format %.3f [expr {100 * [dict get $model margin]}]] \
        aggressor_end_window [lmap place [dict get $model place] {format %.4f $place}] \
        roots [dict get $model changes] \
        outside [expr {[dict get $answer nr converged] ? [dict get $solution outside] : 1}] \
        measured_class [dict get $model measured_class] \
        start_deviation_pct [format %.3f [expr {100 * [dict get $model deviation]}]] \
        crossings [dict get $model crossings] rv_ohm [dict get $context rv] cv_ff [$Ff $cv] cx_ff [$Ff $cx] \
        input_slew_ps [$Ps [dict get $context input_slew]] coupled_ps [$Ps $coupled] \
        coupled_first_ps [$Ps [dict get $model first_delay]] \
        fp_iterations [dict get $answer fp iterations] fp_converged [dict get $answer fp converged] \
        fp_relaxation [format %.6g [dict get $model fp_relaxation]] nr_iterations [dict get $answer nr iterations] \
        solver_agreement_pct [format %.6f [expr {100 * [dict get $model agreement]}]]]
    ::elcouple::couple::fill row $table $cv $cx [dict create delay $coupled] $finals [::elcouple::csv::columns drivers]
    ::elcouple::couple::slew_columns row $table [dict get $context levels] $cv $cx $model $finals \
        [::elcouple::csv::columns drivers]

    # Write no Ceff where Newton-Raphson did not converge, and count the row outside the model
    if {![dict get $answer nr converged]} {
        dict set row slew_outside 1
        foreach column {decoupled_slew_ps interpolated_slew_ps slew_error_pct interpolated_slew_error_pct
                slew_error_over_bound} {
            dict set row $column ""
        }
        return $row
    }

    # Decoupled delay at the Ceff of the nets solved together
    set ceff [dict get $model ceff]
    set simulated [dict get $finals [format %.6g $ceff] delay]
    set interpolated [::elcouple::miller::interp [dict get $table grid] [dict get $table tmid] $ceff]
    dict set row ceff_ff [$Ff $ceff]
    if {[dict get $answer fp converged]} {
        dict set row fp_ceff_ff [$Ff [dict get $model fp_ceff]]
    }
    if {![dict get $solution outside]} {
        dict set row one_minus_beta [lmap beta [dict get $solution betas] {format %.5f [expr {1.0 - $beta}]}]
        dict set row one_minus_beta_lo [dict get $solution low]
        dict set row one_minus_beta_hi [dict get $solution high]
        dict set row start_offset_mv [format %.3f [expr {1e3 * [dict get $solution offset]}]]
        dict set row start_term_ff [$Ff [dict get $solution start_term]]
        dict set row cmin_ff [$Ff [dict get $solution cmin]]
        dict set row cmax_ff [$Ff [dict get $solution cmax]]
    }
    dict set row decoupled_ps [$Ps $simulated]
    dict set row interpolated_ps [$Ps $interpolated]
    dict set row error_pct [::elcouple::couple::Pct [expr {($simulated - $coupled) / $coupled}]]
    dict set row interpolated_error_pct [::elcouple::couple::Pct [expr {($interpolated - $coupled) / $coupled}]]
    dict set row error_over_bound [format %.4f [expr {abs($simulated - $coupled) / [::elcouple::couple::bound $coupled]}]]
    return $row
}
