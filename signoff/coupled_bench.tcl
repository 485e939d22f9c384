# Coupled-delay bench

set bench coupled_bench
source [file join [file dirname [file normalize [info script]]] bench.tcl]

# Name a validation case by edge, net, slew, direction and point
proc case_key {row} {
    return [join [list [dict get $row edge] [dict get $row net] [dict get $row aggressor_slew_ps] \
        [dict get $row direction] [dict get $row point]] ,]
}

set cell [cell_argument]
lassign [signoff_inputs] header netlist corner folder build

# Instantiate by the ports of the netlist that signoff supplies
check_ports $netlist $kit $cell

# Play back the written CSV and the couple stage's record
lassign [play_back $cell $corner $cell.csv single ::elcouple::study::of views slew_views] \
    stage study writtenByCase stageByCase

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
    check_wire "written case $key" "net $net" $row $wire {cv_ff cv cx_ff cx}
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

# Hold the cases to the study's CI plan: both edges of the CI net, each slew and direction, the first arrivals
set planned {}
lassign [::elcouple::study::plan $study ci] ciNet ciPlan
foreach edge $::elcouple::couple::edges {
    foreach slew [dict get $ciPlan slews] {
        foreach direction $::elcouple::couple::directions {
            set point 0
            foreach unit [dict get $ciPlan arrivals] {
                set slewPs [::elcouple::couple::Ps $slew]
                dict set planned [join [list $edge $ciNet $slewPs $direction $point] ,] [dict create \
                    edge $edge net $ciNet aggressor_slew_ps $slewPs direction $direction arrival_tv $unit]
                incr point
            }
        }
    }
}
check_plan $cell $writtenByCase $stageByCase $planned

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

# Decide each fresh point's class and its slew's at both thresholds from the bench's own F
# table, then read its coupled run
set points {}
set slewPoints {}
set classes {}
set thresholdClasses {lower {} upper {}}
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
        set aggressors [list [::elcouple::couple::aggressor [dict get $context cx] $ramp]]
        if {[catch {
            set model [::elcouple::couple::decide [dict get $context table] $levels [dict get $context cv] \
                $aggressors [dict get $levels mid]]
            set slewModel [::elcouple::couple::thresholds [dict get $context table] $levels \
                [dict get $context cv] $aggressors]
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
            plain_ps [dict get $stageByCase $key plain_decoupled_ps] left_out [dict get $row left_out]]
        dict set classes $key [list $class [dict get $row class]]
        lappend slewPoints [slew_point $key [dict get $sweep edge] [dict get $sweep net] \
            [slew_class_of $levels $slewModel] $measuredClass [dict get $measured coupled_slew] $row [dict get $stageByCase $key]]
        foreach threshold {lower upper} {
            dict set thresholdClasses $threshold $key [list [dict get $slewModel $threshold class] \
                [dict get $row slew_${threshold}_class]]
        }
    }

    # Hold the quiet run of each deck to the F sweep at Cv + Cx
    if {[catch {
        ::elcouple::couple::agree "$name quiet delay" \
            [expr {[dict get $values quiet_mid] - [dict get $values quiet_tin]}] [dict get $context quiet_delay]
    } message]} {
        fail $message
    }
}

# Judge the points, then print the gated figures and the reported ones
judge_bench $cell $corner $study net single $stage $points $slewPoints $classes $thresholdClasses
print_fixed_point $writtenByCase $stageByCase single
