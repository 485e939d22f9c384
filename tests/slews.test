# Slew factors

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

namespace eval ::slews {
    variable here [file dirname [file normalize [info script]]]
    variable benches [file join $here cases slews]
    variable fixtures [file join $here fixtures slews]
    variable original [file join $here cases coupled lpflow_clkbufkapwr_4.sp]

    variable cell lpflow_clkbufkapwr_4
    variable corner tt_025C_1v80
    variable rise [::elcouple::couple::levels [::elcouple::kit::check sky130A tt_025C_1v80] 1.8 rise]
    variable fall [::elcouple::couple::levels [::elcouple::kit::check sky130A tt_025C_1v80] 1.8 fall]

    # Net and aggressor of the hand-written coupled testbench
    variable rv 700
    variable cv 110e-15
    variable cx 90e-15
    variable arrival 625e-12
    variable slew 80e-12
    variable cases {rs {rise same} ro {rise opposite} fs {fall same} fo {fall opposite}}

    # Agreement of two simulations of one slew, and of one waveform measured twice, where
    # ngspice prints six digits
    variable tolerance 0.5e-12
    variable same 0.01e-12

    variable simulated {}
}

proc ::slews::ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

proc ::slews::ff {farads} {
    format %.4f [expr {$farads * 1e15}]
}

# Compare two times at a limit
proc ::slews::compare {first second {limit {}}} {
    variable tolerance
    if {$limit eq {}} {
        set limit $tolerance
    }
    if {abs($first - $second) <= $limit} {
        return agree
    }
    return differ
}

proc ::slews::read_text {path} {
    if {![file isfile $path]} {
        error "slews: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read a hand deck and place the models, the cell netlist and any lines given after its title line
proc ::slews::hand_deck {name {lines {}}} {
    variable benches
    variable corner
    set deck [split [read_text [file join $benches $name.sp]] \n]
    set inserted [concat [list [::elcouple::couple::prelude sky130A $corner] \
        ".include \"[::elcouple::kit::netlist sky130A]\""] $lines]
    return [join [concat [lrange $deck 0 0] $inserted [lrange $deck 1 end]] \n]
}

# Check that every line of a text comes in another's lines in the same order
proc ::slews::holds_in_order {lines within} {
    set at 0
    foreach line $lines {
        set found [lsearch -exact -start $at $within $line]
        if {$found < 0} {
            return 0
        }
        set at [expr {$found + 1}]
    }
    return 1
}

# Add lines after the one line of a deck that ends with a marker
proc ::slews::add_after {text marker added} {
    set lines [split $text \n]
    set found [lsearch -all -exact $lines $marker]
    if {[llength $found] != 1} {
        error "slews: the deck holds [llength $found] lines '$marker', not one"
    }
    set at [lindex $found 0]
    return [join [concat [lrange $lines 0 $at] $added [lrange $lines $at+1 end]] \n]
}

# Read a Liberty header from the fixtures, laid out as a kit under a scratch PDK_ROOT
proc ::slews::fixture_header {base} {
    variable fixtures
    set scratch [file join [::tcltest::temporaryDirectory] slews-kit]
    set folder [file join $scratch sky130A libs.ref sky130_fd_sc_hd lib]
    file delete -force $scratch
    file mkdir $folder
    foreach path [glob -directory $fixtures -types f *.lib] {
        file copy $path $folder
    }
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch
    try {
        return [::elcouple::kit::header sky130A $base]
    } finally {
        set ::env(PDK_ROOT) $saved
        file delete -force $scratch
    }
}

# Levels of a rising edge from the fixture header, on the input's own swing
proc ::slews::header_levels {edge} {
    variable cell
    variable corner
    ::elcouple::couple::levels [fixture_header tt_025C_1v80] 1.8 $edge \
        [::elcouple::cells::swing $cell A $corner]
}

# Aggressor of the hand deck's net against a victim edge, its ramp spanning full
proc ::slews::aggressors {edge direction full} {
    variable arrival
    variable cx
    lassign [::elcouple::couple::swing $edge $direction 1.8] from to
    set ramp [dict create start [expr {$arrival - $full / 2.0}] end [expr {$arrival + $full / 2.0}] \
        from $from to $to]
    list [::elcouple::couple::aggressor $cx $ramp]
}

# Crossings of a load sweep as the final runs give them: delay, tlow and thigh from the input
proc ::slews::final_rows {values loads} {
    set rows {}
    set index 0
    foreach load $loads {
        set tin [dict get $values tin_$index]
        dict set rows $load [dict create delay [expr {[dict get $values tmid_$index] - $tin}] \
            tlow [expr {[dict get $values tlow_$index] - $tin}] \
            thigh [expr {[dict get $values thigh_$index] - $tin}]]
        incr index
    }
    return $rows
}

# Converged loads of the two slew thresholds, corrected and plain, as the final runs take them
proc ::slews::final_loads {models} {
    set loads {}
    foreach threshold {lower upper} {
        foreach field {solution plain} {
            if {![dict get $models $threshold $field outside]} {
                lappend loads [format %.6g [dict get $models $threshold $field ceff]]
            }
        }
    }
    lsort -real -unique $loads
}

# Run the product's stages and the hand decks once
#
# The header's context takes the hold and the drive of the tt sizing: the hold does not
# depend on the slew thresholds, and the drive only sizes the simulation window. It is keyed
# apart from the tt context, so that the one F sweep gives it its own deck.
proc ::slews::simulate {} {
    variable simulated
    variable cell
    variable corner
    variable rv
    variable cv
    variable cx
    variable slew
    variable arrival
    variable cases
    if {[dict size $simulated]} {
        return $simulated
    }
    set build [file join [::tcltest::temporaryDirectory] slews-build]
    set saved [::elcouple::run::configure]
    file delete -force $build
    ::elcouple::run::configure -build $build -jobs 2 -progress none
    try {
        # Size both edges of the hand deck's net
        set study [::elcouple::study::of $cell]
        set contexts {}
        foreach edge {rise fall} {
            set context [::elcouple::couple::context sky130A $corner $cell $study $edge]
            foreach {key value} [list rv $rv cv $cv cx $cx net hand] {
                dict set context $key $value
            }
            dict set contexts $cell,$edge,hand $context
        }
        puts "slews: sizing $cell rise and fall through the product"
        set contexts [::elcouple::couple::size $contexts]

        # Sweep F of a rise at the kit's thresholds and at the fixture header's
        set tt $cell,rise,hand
        set other $cell.header,rise,hand
        set context [dict get $contexts $tt]
        dict set context levels [header_levels rise]
        dict set contexts $other $context
        puts "slews: F sweeps of a rise at 20/80% and at the fixture header's 10/90%"
        set swept [::elcouple::couple::sweep [dict create $tt [dict get $contexts $tt] $other [dict get $contexts $other]]]
        set contexts [dict merge $contexts $swept]

        # Solve the rising victim against a same-direction aggressor at both slew thresholds
        set models {}
        foreach key [list $tt $other] {
            set context [dict get $contexts $key]
            set levels [dict get $context levels]
            set full [expr {$slew / [dict get $levels span]}]
            dict set models $key [::elcouple::couple::thresholds [dict get $context table] $levels $cv \
                [aggressors rise same $full]]
        }
        set ttModels [dict get $models $tt]
        set cfirst [format %.6g [dict get $ttModels lower solution ceff]]
        set clast [format %.6g [dict get $ttModels upper solution ceff]]

        # Coupled and decoupled decks, the product's and the hand decks
        set decks {}
        foreach {case what} $cases {
            lassign $what edge direction
            lappend decks [::elcouple::couple::coupled [dict get $contexts $cell,$edge,hand] product.$case \
                $slew $direction [list $arrival]]
        }
        set expect {}
        foreach case [dict keys $cases] {
            lappend expect tin_$case firstlow_$case lastlow_$case firsthigh_$case lasthigh_$case \
                slew_$case first_slew_$case
        }
        lappend decks [dict create name hand.coupled text [hand_deck coupled] expect $expect]
        lappend decks [dict create name hand.decoupled \
            text [hand_deck decoupled [list ".param cfirst=$cfirst clast=$clast"]] \
            expect {tin low_first high_first low_last high_last slew}]

        # Header decks with the crossings measured again by lines of this test
        set context [dict get $contexts $other]
        set deck [::elcouple::couple::coupled $context header.coupled $slew same [list $arrival]]
        set headerFull [dict get $deck full]
        dict set deck text [add_after [dict get $deck text] {  echo lasthigh_$&index = $&lasthigh} {
            {  meas tran own10 when v(far)=0.18 cross=last}
            {  meas tran own90 when v(far)=1.62 cross=last}
            {  echo own10_$&index = $&own10}
            {  echo own90_$&index = $&own90}
        }]
        dict lappend deck expect own10_0 own90_0
        lappend decks $deck

        set headerLoads [final_loads [dict get $models $other]]
        set deck [::elcouple::couple::loadsweep $context header.final $headerLoads [dict get $context rdrive] \
            rv [dict get $context rv]]
        dict set deck text [add_after [dict get $deck text] {  echo thigh_$&index = $&thigh} {
            {  meas tran own10 when v(far)=0.18 rise=1}
            {  meas tran own90 when v(far)=1.62 rise=1}
            {  echo own10_$&index = $&own10}
            {  echo own90_$&index = $&own90}
        }]
        for {set index 0} {$index < [llength $headerLoads]} {incr index} {
            dict lappend deck expect own10_$index own90_$index
        }
        lappend decks $deck
        puts "slews: coupled decks, hand decks at [ff $cfirst] and [ff $clast] fF, and the header's decks"
        set results [::elcouple::run::sessions $decks]

        # Coupled slews of the product
        set points {}
        foreach {case what} $cases {
            lassign $what edge direction
            dict set points $case [::elcouple::couple::point [dict get $results product.$case] 0 \
                [dict get $contexts $cell,$edge,hand levels]]
        }

        # Final runs of the tt case through the product
        puts "slews: final runs of the rising victim at both slew loads"
        set case [dict create key $tt slews $ttModels coupled_slew [dict get $points rs coupled_slew]]
        set finals [::elcouple::couple::finals [dict create $tt [dict get $contexts $tt]] [dict create tt.rs $case]]
        set context [dict get $contexts $tt]
        set row {}
        ::elcouple::couple::slew_columns row [dict get $context table] [dict get $context levels] $cv $cx \
            $case [dict get $finals $tt] [::elcouple::csv::columns]

        # Slew columns of the header case
        set context [dict get $contexts $other]
        set levels [dict get $context levels]
        set headerPoint [::elcouple::couple::point [dict get $results header.coupled] 0 $levels]
        set headerValues [dict get $results header.final]
        set headerCase [dict create key $other slews [dict get $models $other] \
            coupled_slew [dict get $headerPoint coupled_slew]]
        set headerRow {}
        ::elcouple::couple::slew_columns headerRow [dict get $context table] $levels $cv $cx $headerCase \
            [final_rows $headerValues $headerLoads] [::elcouple::csv::columns]

        set simulated [dict create models $ttModels cfirst $cfirst clast $clast points $points \
            hand [dict get $results hand.coupled] decoupled [dict get $results hand.decoupled] \
            finals [dict get $finals $tt] row $row \
            header_models [dict get $models $other] header_levels $levels header_full $headerFull \
            header_coupled [dict get $results header.coupled] header_point $headerPoint \
            header_loads $headerLoads header_final $headerValues header_row $headerRow]
    } finally {
        ::elcouple::run::configure {*}$saved
        file delete -force $build
    }
    return $simulated
}

proc ::slews::get {args} {
    dict get [simulate] {*}$args
}

# Charge bounds of 1 - beta at each slew threshold
puts "slews: charge bounds at the slew thresholds"

# Bounds of 1 - beta at a threshold of an edge, worked out as [1 - 1/s, 1 + 1/s]
proc ::slews::worked_bounds {edge pct} {
    set share [expr {$edge eq "rise" ? $pct / 100.0 : (100.0 - $pct) / 100.0}]
    list [expr {1.0 - 1.0 / $share}] [expr {1.0 + 1.0 / $share}]
}

test slews-1.1 {a rise takes [-4, 6] at its first slew threshold (20%) and [-0.25, 2.25] at its last (80%)} -body {
    namespace eval ::slews {
        set result [list [dict get $rise first] [dict get $rise second]]
        foreach key {first second} {
            set pct [dict get $rise $key]
            set bounds [::elcouple::miller::bounds [::elcouple::miller::swing rise $pct]]
            puts "slews: rise at $pct%: 1 - beta in \[[join $bounds {, }]\], worked out \[[join [worked_bounds rise $pct] {, }]\]"
            lappend result {*}$bounds [expr {$bounds == [worked_bounds rise $pct]}]
        }
        set result
    }
} -result {20.0 80.0 -4.0 6.0 1 -0.25 2.25 1}

test slews-1.2 {a fall takes [-4, 6] at its first slew threshold (80%) and [-0.25, 2.25] at its last (20%)} -body {
    namespace eval ::slews {
        set result [list [dict get $fall first] [dict get $fall second]]
        foreach key {first second} {
            set pct [dict get $fall $key]
            set bounds [::elcouple::miller::bounds [::elcouple::miller::swing fall $pct]]
            puts "slews: fall at $pct%: 1 - beta in \[[join $bounds {, }]\], worked out \[[join [worked_bounds fall $pct] {, }]\]"
            lappend result {*}$bounds [expr {$bounds == [worked_bounds fall $pct]}]
        }
        set result
    }
} -result {80.0 20.0 -4.0 6.0 1 -0.25 2.25 1}

# Bracket of one coupling capacitance at both slew thresholds of an edge, from a small F table,
# with a flag that it is exactly Cv - 4 Cx (floored at 1 fF) to Cv + 6 Cx at the first and
# Cv - 0.25 Cx to Cv + 2.25 Cx at the last
proc ::slews::brackets {levels cv cx} {
    set table [dict create grid {1e-15 100e-15 400e-15 700e-15}]
    set result {}
    foreach {key low high} {first -4.0 6.0 second -0.25 2.25} {
        lassign [::elcouple::couple::Bracket $table $levels $cv [list $cx] [dict get $levels $key]] cmin cmax lo hi
        set worked [list [expr {max($cv + $low * $cx, 1e-15)}] [expr {$cv + $high * $cx}]]
        lappend result [ff $cmin] [ff $cmax] $lo $hi [expr {[list $cmin $cmax] == $worked}]
    }
    return $result
}

test slews-1.3 {a rise's brackets are Cv - 4 Cx, floored at 1 fF, to Cv + 6 Cx at 20% and Cv - 0.25 Cx to Cv + 2.25 Cx at 80%} -body {
    namespace eval ::slews {
        list [brackets $rise 110e-15 90e-15] [brackets $rise 110e-15 20e-15]
    }
} -result {{1.0000 650.0000 -4.0 6.0 1 87.5000 312.5000 -0.25 2.25 1} {30.0000 230.0000 -4.0 6.0 1 105.0000 155.0000 -0.25 2.25 1}}

test slews-1.4 {a fall's brackets are Cv - 4 Cx, floored at 1 fF, to Cv + 6 Cx at 80% and Cv - 0.25 Cx to Cv + 2.25 Cx at 20%} -body {
    namespace eval ::slews {
        list [brackets $fall 110e-15 90e-15] [brackets $fall 110e-15 20e-15]
    }
} -result {{1.0000 650.0000 -4.0 6.0 1 87.5000 312.5000 -0.25 2.25 1} {30.0000 230.0000 -4.0 6.0 1 105.0000 155.0000 -0.25 2.25 1}}

test slews-1.5 {a share of 1 gives [0, 2], and a share of 0, just above 1, negative or garbled fails} -body {
    set result [list [::elcouple::miller::bounds 1.0]]
    foreach share {0 0.0 1.000001 -0.2 abc {}} {
        lappend result [catch {::elcouple::miller::bounds $share}]
    }
    foreach {edge pct} {rise 0 rise 100 fall 0 fall 100} {
        lappend result [catch {::elcouple::miller::swing $edge $pct}]
    }
    set result
} -result {{0.0 2.0} 1 1 1 1 1 1 1 1 1 1}

test slews-1.6 {an F grid that ends at the bracket top passes, one just below it or none fails} -body {
    namespace eval ::slews {
        set top [expr {110e-15 + 6.0 * 90e-15}]
        set result [lrange [::elcouple::couple::Bracket [dict create grid [list 1e-15 $top]] $rise 110e-15 \
            {90e-15} 20.0] 2 3]
        lappend result [catch {::elcouple::couple::Bracket [dict create grid [list 1e-15 [expr {$top * (1 - 1e-5)}]]] \
            $rise 110e-15 {90e-15} 20.0} message] [string match {*bracket top*beyond the F grid*} $message] \
            [catch {::elcouple::couple::Bracket {} $rise 110e-15 {90e-15} 20.0}] \
            [catch {::elcouple::couple::Bracket [dict create grid [list 1e-15 $top]] $rise 110e-15 {90e-15} 0.0}]
    }
} -result {-4.0 6.0 1 1 1 1}

# Hand decks
puts "slews: hand decks"

test slews-2.1 {both hand decks have a title line and name no template key or machine path, and the coupled copy holds every line of the original in order} -body {
    namespace eval ::slews {
        set result {}
        foreach name {coupled decoupled} {
            set text [read_text [file join $benches $name.sp]]
            lappend result [regexp {^\* \S} $text] [regexp {@\w+@} $text] \
                [regexp -nocase {\.(include|lib)\M} $text] [regexp {/} $text]
        }
        lappend result [holds_in_order [split [read_text $original] \n] \
            [split [read_text [file join $benches coupled.sp]] \n]]
    }
} -result {1 0 0 0 1 0 0 0 1}

test slews-2.2 {a hand deck that is missing, or a marker line that a deck lacks, fails} -body {
    namespace eval ::slews {
        list [catch {hand_deck nokit} message] [string match {*no file*nokit.sp} $message] \
            [catch {add_after "a\nb" c {d}} message] [string match {*holds 0 lines 'c'*} $message] \
            [catch {add_after "a\nc\nc" c {d}} message] [string match {*holds 2 lines 'c'*} $message]
    }
} -result {1 1 1 1 1 1}

# Decoupled slew against the hand-written decoupled testbench
puts "slews: decoupled slew of lpflow_clkbufkapwr_4 rising against a same-direction aggressor at [::slews::ps $::slews::arrival] ps"

test slews-3.1 {the case is quiet with one root at both slew thresholds, with two different Ceff} -body {
    namespace eval ::slews {
        set models [get models]
        set result {}
        foreach threshold {lower upper} {
            set model [dict get $models $threshold]
            puts "slews: at [dict get $rise $threshold]% class [dict get $model class], roots [dict get $model changes],\
                Ceff [ff [dict get $model solution ceff]] fF in \[[ff [dict get $model solution cmin]], [ff [dict get $model solution cmax]]\] fF"
            lappend result [dict get $model class] [dict get $model changes] [dict get $model solution outside]
        }
        lappend result [get row slew_class] [expr {[get cfirst] != [get clast]}]
    }
} -result {quiet 1 0 quiet 1 0 quiet 1}

test slews-3.2 {the hand deck's 20% crossing at the first Ceff and 80% crossing at the last agree with the product's final runs} -body {
    namespace eval ::slews {
        set hand [get decoupled]
        set finals [get finals]
        set first [expr {[dict get $hand low_first] - [dict get $hand tin]}]
        set last [expr {[dict get $hand high_last] - [dict get $hand tin]}]
        set product [list [dict get $finals [get cfirst] tlow] [dict get $finals [get clast] thigh]]
        puts "slews: 20% at [ff [get cfirst]] fF: hand [ps $first] ps, product [ps [lindex $product 0]] ps;\
            80% at [ff [get clast]] fF: hand [ps $last] ps, product [ps [lindex $product 1]] ps"
        list [compare $first [lindex $product 0]] [compare $last [lindex $product 1]]
    }
} -result {agree agree}

test slews-3.3 {the hand deck's decoupled slew agrees with the product's within 0.5 ps} -body {
    namespace eval ::slews {
        set hand [expr {[get decoupled slew] * [dict get $rise derate]}]
        set product [expr {[get row decoupled_slew_ps] * 1e-12}]
        puts "slews: decoupled slew hand [ps $hand] ps, product [ps $product] ps, difference [ps [expr {$product - $hand}]] ps\
            (interpolated [get row interpolated_slew_ps] ps)"
        compare $hand $product
    }
} -result agree

test slews-3.4 {a decoupled slew taken at either Ceff alone differs from the product's by more than 0.5 ps} -body {
    namespace eval ::slews {
        set hand [get decoupled]
        set product [expr {[get row decoupled_slew_ps] * 1e-12}]
        set atFirst [expr {[dict get $hand high_first] - [dict get $hand low_first]}]
        set atLast [expr {[dict get $hand high_last] - [dict get $hand low_last]}]
        puts "slews: slew at [ff [get cfirst]] fF alone [ps $atFirst] ps, at [ff [get clast]] fF alone [ps $atLast] ps"
        list [compare $atFirst $product] [compare $atLast $product]
    }
} -result {differ differ}

# Coupled slew against the hand-written coupled testbench
puts "slews: coupled slews against the hand-written coupled testbench"

test slews-4.1 {each case's coupled slew agrees with the hand deck's last crossings within 0.5 ps} -body {
    namespace eval ::slews {
        set result {}
        foreach case [dict keys $cases] {
            set product [get points $case coupled_slew]
            set hand [get hand slew_$case]
            puts "slews: $case coupled slew hand [ps $hand] ps, product [ps $product] ps,\
                difference [ps [expr {$product - $hand}]] ps (first crossings [ps [get hand first_slew_$case]] ps)"
            lappend result [compare $hand $product]
        }
        set result
    }
} -result {agree agree agree agree}

test slews-4.2 {the rising victim's coupled slew agrees with the slew that the product's decoupled row is judged on} -body {
    namespace eval ::slews {
        compare [expr {[get row coupled_slew_ps] * 1e-12}] [get hand slew_rs]
    }
} -result agree

# Coupled slew on synthetic results
puts "slews: coupled slew on synthetic results"

# One point with crossings at 200, 300 and 400 ps and the input at 100 ps
proc ::slews::synthetic {args} {
    dict merge {tin_0 1e-10 vstart_0 0.0 firstlow_0 2e-10 lastlow_0 2e-10 firstmid_0 3e-10
        lastmid_0 3e-10 firsthigh_0 4e-10 lasthigh_0 4e-10} $args
}

test slews-5.1 {a rise's slew runs from the last 20% crossing to the last 80% crossing, whichever recrosses} -body {
    namespace eval ::slews {
        lmap values [list [synthetic] [synthetic lastlow_0 2.5e-10] [synthetic lasthigh_0 5e-10] \
                [synthetic lastlow_0 2.5e-10 lasthigh_0 5e-10]] {
            ps [dict get [::elcouple::couple::point $values 0 $rise] coupled_slew]
        }
    }
} -result {200.000 150.000 300.000 250.000}

test slews-5.2 {a fall's slew runs from the last 80% crossing to the last 20% crossing, whichever recrosses} -body {
    namespace eval ::slews {
        set base [synthetic vstart_0 1.8 firsthigh_0 2e-10 lasthigh_0 2e-10 firstlow_0 4e-10 lastlow_0 4e-10]
        lmap values [list $base [dict merge $base {lasthigh_0 2.5e-10}] [dict merge $base {lastlow_0 5e-10}]] {
            ps [dict get [::elcouple::couple::point $values 0 $fall] coupled_slew]
        }
    }
} -result {200.000 150.000 300.000}

test slews-5.3 {a last crossing of the second threshold before the first's last crossing fails, in either edge} -body {
    namespace eval ::slews {
        list [catch {::elcouple::couple::point [synthetic lastlow_0 4.5e-10] 0 $rise} message] \
            [string match {*crosses its 80.0% threshold last at or before its 20.0% threshold*} $message] \
            [catch {::elcouple::couple::point [synthetic vstart_0 1.8 lasthigh_0 2e-10 firstlow_0 1e-10 lastlow_0 1e-10] 0 $fall} message] \
            [string match {*crosses its 20.0% threshold last at or before its 80.0% threshold*} $message]
    }
} -result {1 1 1 1}

test slews-5.4 {a missing or garbled last crossing of a slew threshold fails} -body {
    namespace eval ::slews {
        list [catch {::elcouple::couple::point [dict remove [synthetic] lasthigh_0] 0 $rise} message] \
            [string match {*no lasthigh_0} $message] \
            [catch {::elcouple::couple::point [synthetic lastlow_0 abc] 0 $rise} message] \
            [string match {*lastlow_0 'abc' is not a finite number} $message]
    }
} -result {1 1 1 1}

# Slew threshold model with one converged load, corrected and plain
proc ::slews::fake_model {ceff} {
    set solution [dict create outside 0 low -4.0 high 6.0 cmin 1e-15 cmax 300e-15 betas {0.0} offset 0.0 \
        start_term 0.0 ceff $ceff fp {iterations 1 converged 1 relaxation 1.0} nr {iterations 1} agreement 0.0]
    dict create class quiet crossed 0 start_share 0.0 margin 0.5 place {2.0} changes 1 solution $solution \
        plain [dict create outside 0 ceff $ceff]
}

# Decoupled slew of slew_columns with the lower threshold solved at one load and the upper at another
#
# The final runs give 100 and 500 ps at 150 fF, 200 and 700 ps at 200 fF, as tlow and thigh of a
# rise and the other way round for a fall, so that each pairing of loads gives its own slew.
proc ::slews::fake_slew {edge lower upper} {
    variable rise
    variable fall
    set levels [expr {$edge eq "rise" ? $rise : $fall}]
    set early [expr {$edge eq "rise" ? "tlow" : "thigh"}]
    set late [expr {$edge eq "rise" ? "thigh" : "tlow"}]
    set table [dict create grid {1e-15 1e-13 1.5e-13 2e-13 3e-13} \
        $early {50e-12 80e-12 100e-12 200e-12 300e-12} $late {300e-12 400e-12 500e-12 700e-12 900e-12}]
    set finals [dict create \
        1.5e-13 [dict create delay 300e-12 $early 100e-12 $late 500e-12] \
        2e-13 [dict create delay 400e-12 $early 200e-12 $late 700e-12]]
    set case [dict create coupled_slew 400e-12 slews [dict create lower [fake_model $lower] upper [fake_model $upper]]]
    set row {}
    ::elcouple::couple::slew_columns row $table $levels 100e-15 50e-15 $case $finals [::elcouple::csv::columns]
    list [dict get $row decoupled_slew_ps] [dict get $row plain_slew_ps]
}

test slews-5.5 {a rise's decoupled slew runs from 20% at the lower Ceff to 80% at the upper Ceff, in both orders of the loads} -body {
    namespace eval ::slews {
        list [fake_slew rise 150e-15 200e-15] [fake_slew rise 200e-15 150e-15]
    }
} -result {{600.000 600.000} {300.000 300.000}}

test slews-5.6 {a fall's decoupled slew runs from 80% at the upper Ceff to 20% at the lower Ceff, in both orders of the loads} -body {
    namespace eval ::slews {
        list [fake_slew fall 150e-15 200e-15] [fake_slew fall 200e-15 150e-15]
    }
} -result {{300.000 300.000} {600.000 600.000}}

test slews-5.7 {the comparison takes slews 0.49 ps apart and refuses 0.51 ps, in both orders, and fails on a garbled slew} -body {
    namespace eval ::slews {
        list [compare 300e-12 300.49e-12] [compare 300.49e-12 300e-12] \
            [compare 300e-12 300.51e-12] [compare 300.51e-12 300e-12] \
            [compare 300e-12 300.0099e-12 $same] [compare 300.0101e-12 300e-12 $same] \
            [catch {compare 300e-12 abc}]
    }
} -result {agree agree differ differ agree differ 1}

# Slews under another Liberty header
puts "slews: the kit's tt header with 10% and 90% slew thresholds and a derate of 0.5"

test slews-6.1 {the fixture is the kit's tt header before its first cell without its tables, with only the four thresholds and the derate changed, and an empty cell group closing it} -body {
    namespace eval ::slews {
        set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
        set header {}
        set group ""
        set depth 0
        set continued 0
        foreach line [split [read_text $kit] \n] {
            if {[regexp {^\s*cell\s*\(} $line]} {
                break
            }

            # Take out the wire-load group and the points of the driver waveform, as the fixture does
            if {$group eq "" && [regexp {^\s*(wire_load|normalized_driver_waveform)\s*\(} $line -> group]} {
                set depth 0
            }
            if {$group ne ""} {
                incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
                set cut [expr {$group eq "wire_load" || $continued || [regexp {^\s*(index_[12]|values)\s*\(} $line]}]
                set continued [expr {$cut && [string match {*\\} [string trimright $line]]}]
                if {$depth <= 0} {
                    set group ""
                }
                if {$cut} {
                    continue
                }
            }
            lappend header $line
        }
        set copy [split [read_text [file join $fixtures sky130_fd_sc_hd__tt_025C_1v80.lib]] \n]
        set changed {}
        foreach kept $header line [lrange $copy 0 [llength $header]-1] {
            if {$kept eq $line} {
                continue
            }
            if {[regexp {^\s*(\w+)\s*:\s*([^;\s]+);$} $line -> key value]} {
                lappend changed $key [expr {$value + 0}]
            } else {
                lappend changed [string trim $line]
            }
        }
        set closing [list "    cell (\"sky130_fd_sc_hd__none\") \{" "    \}" "\}" ""]
        list $changed [string equal [join [lrange $copy [llength $header] end] \n] [join $closing \n]]
    }
} -result {{slew_derate_from_library 0.5 slew_lower_threshold_pct_fall 10.0 slew_lower_threshold_pct_rise 10.0 slew_upper_threshold_pct_fall 90.0 slew_upper_threshold_pct_rise 90.0} 1}

test slews-6.2 {the header's levels take 10% and 90% of 1.8 V in the order of each edge, and a derate of 0.5} -body {
    namespace eval ::slews {
        lmap edge {rise fall} {
            set levels [header_levels $edge]
            list [dict get $levels first] [dict get $levels second] [format %.4f [dict get $levels vlow]] \
                [format %.4f [dict get $levels vhigh]] [dict get $levels derate]
        }
    }
} -result {{10.0 90.0 0.1800 1.6200 0.5} {90.0 10.0 0.1800 1.6200 0.5}}

test slews-6.3 {the bounds are [-9, 11] at 10% and 1 -+ 1/0.9 at 90%, in the bounds and in the solved case} -body {
    namespace eval ::slews {
        set result {}
        foreach threshold {lower upper} {
            set pct [dict get [header_levels rise] $threshold]
            set bounds [::elcouple::miller::bounds [::elcouple::miller::swing rise $pct]]
            set solution [get header_models $threshold solution]
            lappend result {*}[lmap value $bounds {format %.6f $value}] \
                [expr {$bounds == [worked_bounds rise $pct]}] \
                [expr {[list [dict get $solution low] [dict get $solution high]] == $bounds}]
        }
        set result
    }
} -result {-9.000000 11.000000 1 1 -0.111111 2.111111 1 1}

test slews-6.4 {the F sweep and the coupled deck measure the 10% and 90% crossings and not 20% or 80%} -body {
    namespace eval ::slews {
        set levels [header_levels rise]
        set study [::elcouple::study::of $cell]
        set context [::elcouple::couple::context sky130A $corner $cell $study rise]
        foreach {key value} [list rv $rv cv $cv cx $cx rdrive 1000.0 levels $levels] {
            dict set context $key $value
        }
        set sweep [dict get [::elcouple::couple::loadsweep $context f {1e-15 2e-13} 1000.0 rv $rv] text]
        set coupled [dict get [::elcouple::couple::coupled $context c $slew same [list $arrival]] text]
        list [regexp -line {^\s*meas tran tlow when v\(far\)=0.18 rise=1$} $sweep] \
            [regexp -line {^\s*meas tran thigh when v\(far\)=1.62 rise=1$} $sweep] \
            [regexp -line {^\s*meas tran lastlow when v\(far\)=0.18 cross=last$} $coupled] \
            [regexp -line {^\s*meas tran lasthigh when v\(far\)=1.62 cross=last$} $coupled] \
            [regexp {=(0\.36|1\.44)\M} $sweep$coupled]
    }
} -result {1 1 1 1 0}

test slews-6.5 {the decoupled slew under the header is 0.5 times the time from 10% at its Ceff to 90% at its own, measured again} -body {
    namespace eval ::slews {
        set models [get header_models]
        foreach threshold {lower upper} {
            set model [dict get $models $threshold]
            puts "slews: header case at [dict get [get header_levels] $threshold]% class [dict get $model class],\
                roots [dict get $model changes], Ceff [ff [dict get $model solution ceff]] fF"
        }
        set values [get header_final]
        set loads [get header_loads]
        set low [lsearch -exact $loads [format %.6g [dict get $models lower solution ceff]]]
        set high [lsearch -exact $loads [format %.6g [dict get $models upper solution ceff]]]
        set own [expr {[dict get $values own90_$high] - [dict get $values own10_$low]}]
        set product [expr {[get header_row decoupled_slew_ps] * 1e-12}]
        puts "slews: header decoupled slew [ps $product] ps from the product, 0.5 x [ps $own] ps = [ps [expr {0.5 * $own}]] ps measured again"
        list [expr {$low >= 0 && $high >= 0 && $low != $high}] [compare $product [expr {0.5 * $own}] $same] \
            [compare $product $own]
    }
} -result {1 agree differ}

test slews-6.6 {the coupled slew under the header is 0.5 times the time between the last 10% and 90% crossings, measured again} -body {
    namespace eval ::slews {
        set values [get header_coupled]
        set own [expr {[dict get $values own90_0] - [dict get $values own10_0]}]
        set product [get header_point coupled_slew]
        puts "slews: header coupled slew [ps $product] ps from the product, 0.5 x [ps $own] ps = [ps [expr {0.5 * $own}]] ps measured again"
        list [compare $product [expr {0.5 * $own}] $same] [compare $product $own] \
            [compare [expr {[get header_row coupled_slew_ps] * 1e-12}] $product $same]
    }
} -result {agree differ agree}

test slews-6.7 {the header's decks ran the product's aggressor over 80 ps from 10% to 90%} -body {
    namespace eval ::slews {
        format %.3f [expr {[get header_full] * 0.8 * 1e12}]
    }
} -result 80.000

test slews-6.8 {a header without the derate, a slew threshold, time_unit or capacitive_load_unit fails naming it} -body {
    namespace eval ::slews {
        lmap {base key} {
            noderate slew_derate_from_library
            nolowerrise slew_lower_threshold_pct_rise nolowerfall slew_lower_threshold_pct_fall
            noupperrise slew_upper_threshold_pct_rise noupperfall slew_upper_threshold_pct_fall
            notime time_unit nocapacitance capacitive_load_unit
        } {
            list [catch {fixture_header ${base}_025C_1v80} message] \
                [string match "*sky130_fd_sc_hd__${base}_025C_1v80.lib has no $key in its library header" $message]
        }
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test slews-6.9 {each header without a key is the fixture header less that key's one line} -body {
    namespace eval ::slews {
        set full [split [read_text [file join $fixtures sky130_fd_sc_hd__tt_025C_1v80.lib]] \n]
        lmap {base key} {
            noderate slew_derate_from_library
            nolowerrise slew_lower_threshold_pct_rise nolowerfall slew_lower_threshold_pct_fall
            noupperrise slew_upper_threshold_pct_rise noupperfall slew_upper_threshold_pct_fall
            notime time_unit nocapacitance capacitive_load_unit
        } {
            set lines [split [read_text [file join $fixtures sky130_fd_sc_hd__${base}_025C_1v80.lib]] \n]
            set at [lsearch -all -regexp $full "^\\s*$key\\M"]
            expr {[llength $at] == 1 && $lines eq [lreplace $full $at $at]}
        }
    }
} -result {1 1 1 1 1 1 1}

cleanupTests
