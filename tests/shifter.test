# Level-shifter check tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set root [file dirname [file dirname [file normalize [info script]]]]
set cell lpflow_lsbuf_lh_isowell_4
set corner tt_025C_1v80_lowlv_1v20
set extracted [::elcouple::cells::netlist $cell sky130A]
set hand [file join $root tests cases shifter hand.sp]
set patch [file join $root tests faults level_shifter_rails.patch]
set bench [file join $root signoff shifter_bench.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-shifter-[pid]]
file delete -force $scratch
file mkdir $scratch

# Agreement limits of the simulated figures
set levelTolerance 0.020
set handLevelTolerance 0.005
set handDelayTolerance 0.5e-12
set faultCeiling 1.3

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

# Ports of the cell read from the extraction's .subckt line
proc subckt_ports {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+sky130_fd_sc_hd__$::cell\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt of $::cell"
    }
    return [regexp -all -inline {\S+} $ports]
}
set ports [subckt_ports $extracted]

# Product decks of both edges on the product's prelude and the extraction
proc product_decks {} {
    set decks {}
    foreach edge {rise fall} {
        set context [::elcouple::checks::shifter_context sky130A $::corner $::cell $edge]
        lappend decks [::elcouple::checks::shifter $context product.$edge]
    }
    return $decks
}

# Read what a deck gives the supply pins and the input of the cell
#
# Each pin is traced from the instance line through its node to the one source that drives it.
proc deck_facts {text} {
    global ports
    set drivers {}
    set instance {}
    set threshold {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^v\S*$} [lindex $words 0]] && [lindex $words 2] eq "0"} {
            set node [lindex $words 1]
            if {[dict exists $drivers $node]} {
                error "node $node is driven by [lindex [dict get $drivers $node] 0] and [lindex $words 0]"
            }
            dict set drivers $node [list [lindex $words 0] [join [lrange $words 3 end]]]
        } elseif {[regexp -nocase {^xdut$} [lindex $words 0]]} {
            set instance [lrange $words 1 end-1]
        }
        regexp {^\s*meas tran tin when v\((\S+)\)=(\S+)} $line -> thresholdNode threshold
    }
    if {[llength $instance] != [llength $ports]} {
        error "the deck's instance line gives [llength $instance] nodes for the ports $ports"
    }

    # Trace each pin to its source
    set facts {}
    foreach pin {LOWLVPWR VPWR A} {
        set node [lindex $instance [lsearch -exact $ports $pin]]
        if {![dict exists $drivers $node]} {
            error "no source drives node $node of pin $pin"
        }
        lassign [dict get $drivers $node] source value
        if {$pin ne "A"} {
            lappend facts $pin $source [format %g $value]
            continue
        }

        # Take the ramp's first and last level, and the threshold measured on this node
        if {![regexp {^pwl\((.*)\)$} $value -> points]} {
            error "the input source $source is not a pwl: $value"
        }
        set levels [lmap {time level} $points {format %g $level}]
        if {$thresholdNode ne $node} {
            error "the input threshold is measured on $thresholdNode, not on the input $node"
        }
        lappend facts $pin [lindex $levels 0] [lindex $levels end] [format %g $threshold]
    }
    return $facts
}

# Read the hand deck and place the models and the extraction after its title line
proc hand_deck {} {
    set channel [open $::hand]
    set lines [split [read $channel] \n]
    close $channel
    set inserted [list [::elcouple::couple::prelude sky130A $::corner] ".include \"$::extracted\""]
    return [join [concat [lrange $lines 0 0] $inserted [lrange $lines 1 end]] \n]
}

# Run the product decks and the hand deck once, keeping their figures
proc simulate {} {
    global shifterRuns scratch
    if {[info exists shifterRuns]} {
        return $shifterRuns
    }
    ::elcouple::run::configure -build [file join $scratch simulate] -jobs 2 -progress none
    set decks [product_decks]
    lappend decks [dict create name hand text [hand_deck] \
        expect {rise_delay fall_delay high_r high_f low_r low_f}]
    set results [::elcouple::run::sessions $decks]
    foreach edge {rise fall} {
        set figures [::elcouple::checks::shifted [dict get $results product.$edge] $edge]
        dict set shifterRuns $edge $figures
        puts "shifter: X $edge, high [format %.4f [dict get $figures high]] V,\
            low [format %.4f [dict get $figures low]] V, delay [ps [dict get $figures delay]] ps"
    }
    dict set shifterRuns hand [dict get $results hand]
    return $shifterRuns
}

# Apply the rails fault to a copy of the package and run both decks there in a child tclsh
proc run_faulty {} {
    global faulty scratch patch root
    if {[info exists faulty]} {
        return $faulty
    }
    set tree [file join $scratch faulty]
    file mkdir $tree
    foreach folder {lib templates netlists} {
        file copy [file join $root $folder] $tree
    }
    if {[catch {exec patch -p1 -d $tree --dry-run < $patch 2>@1} output]} {
        error "the patch does not apply: $output"
    }
    exec patch -p1 -d $tree < $patch

    set script [file join $tree run.tcl]
    set channel [open $script w]
    puts $channel [string map [list @TREE@ [list $tree] @CELL@ $::cell @CORNER@ $::corner] {
        set auto_path [linsert $auto_path 0 [file join @TREE@ lib]]
        package require elcouple
        puts "home = $::elcouple::home"
        ::elcouple::run::configure -build [file join @TREE@ build] -jobs 2 -progress none
        set prelude [::elcouple::couple::prelude sky130A @CORNER@]
        set decks {}
        foreach edge {rise fall} {
            set context [::elcouple::checks::shifter_context sky130A @CORNER@ @CELL@ $edge $prelude]
            lappend decks [::elcouple::checks::shifter $context faulty.$edge]
        }
        set results [::elcouple::run::sessions $decks]
        foreach edge {rise fall} {
            set figures [::elcouple::checks::shifted [dict get $results faulty.$edge] $edge]
            puts "${edge}_high = [dict get $figures high]"
            puts "${edge}_delay = [dict get $figures delay]"
        }
    }]
    close $channel
    if {[catch {exec [info nameofexecutable] $script 2>@1} output]} {
        error "the decks of the patched copy failed: $output"
    }
    set faulty {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set faulty $name $value
        }
    }
    foreach name {home rise_high fall_high rise_delay fall_delay} {
        if {![dict exists $faulty $name]} {
            error "the patched copy printed no $name: $output"
        }
    }
    foreach edge {rise fall} {
        puts "shifter: patched rails, X $edge, high [format %.4f [dict get $faulty ${edge}_high]] V,\
            delay [ps [dict get $faulty ${edge}_delay]] ps"
    }
    return $faulty
}

# Run the bench with the given environment, returning its exit code and output
proc run_bench {environment args} {
    set code [catch {exec env {*}$environment [info nameofexecutable] $::bench {*}$args 2>@1} output]
    set last [lindex [lsearch -all -inline [split $output \n] shifter_bench:*] end]
    return [list $code $output $last]
}

proc signoff_environment {header {changes {}}} {
    set settings [dict merge [dict create SIGNOFF_HEADER $header SIGNOFF_NETLIST $::extracted \
        SIGNOFF_CORNER $::corner SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25 \
        SIGNOFF_LOWLVPWR 1.2 SIGNOFF_DIR [file join $::scratch bench]] $changes]
    return [lmap {name value} $settings {string cat $name = $value}]
}

# Deck text
puts "shifter: deck text at $corner"

test shifter-1.1 {the rising deck drives LOWLVPWR at 1.2 V and VPWR at 1.8 V, and ramps A from 0 to 1.2 V with its threshold at 0.6 V} -body {
    deck_facts [dict get [lindex [product_decks] 0] text]
} -result {LOWLVPWR vlowlvpwr 1.2 VPWR vvpwr 1.8 A 0 1.2 0.6}

test shifter-1.2 {the falling deck drives LOWLVPWR at 1.2 V and VPWR at 1.8 V, and ramps A from 1.2 V to 0 with its threshold at 0.6 V} -body {
    deck_facts [dict get [lindex [product_decks] 1] text]
} -result {LOWLVPWR vlowlvpwr 1.2 VPWR vvpwr 1.8 A 1.2 0 0.6}

test shifter-1.3 {X crosses 0.9 V in the direction of its edge, into the stated load} -body {
    lmap deck [product_decks] {
        set text [dict get $deck text]
        list [lindex [regexp -line -inline {^\s*meas tran tmid .*$} $text] 0] \
            [lindex [regexp -line -inline {^cload .*$} $text] 0]
    }
} -result {{{meas tran tmid when v(x)=0.9 rise=1} {cload x 0 10e-15}} {{meas tran tmid when v(x)=0.9 fall=1} {cload x 0 10e-15}}}

test shifter-1.4 {a deck whose VPWR is driven twice fails the reading} -body {
    set text [dict get [lindex [product_decks] 0] text]
    deck_facts [string map [list "vvpwr vpwr 0 1.80" "vvpwr vpwr 0 1.80\nvextra vpwr 0 1.2"] $text]
} -returnCodes error -result {node vpwr is driven by vvpwr and vextra}

test shifter-1.5 {a cell that is not a level shifter gets no deck} -body {
    ::elcouple::checks::shifter_context sky130A $corner lpflow_isobufsrc_8 rise
} -returnCodes error -result {checks: lpflow_isobufsrc_8 is not a level shifter}

# Reader
puts "shifter: reader on written results"

proc read_back {results edge} {
    set figures [::elcouple::checks::shifted $results $edge]
    dict set figures delay [format %.6g [dict get $figures delay]]
    return $figures
}

test shifter-2.1 {a rising edge takes the level before it as low and the end as high} -body {
    read_back {tin 1e-10 tmid 3e-10 before 0.01 after 1.79} rise
} -result {high 1.79 low 0.01 delay 2e-10}

test shifter-2.2 {a falling edge takes the level before it as high and the end as low} -body {
    read_back {tin 1e-10 tmid 3e-10 before 1.79 after 0.01} fall
} -result {high 1.79 low 0.01 delay 2e-10}

test shifter-2.3 {a missing end level fails naming it} -body {
    ::elcouple::checks::shifted {tin 1e-10 tmid 3e-10 before 0.01} rise
} -returnCodes error -result {checks: the rise deck gave no after}

test shifter-2.4 {a garbled or non-finite value fails naming it} -body {
    list [catch {::elcouple::checks::shifted {tin 1e-10 tmid 3eO-10 before 0.01 after 1.79} rise} first] $first \
        [catch {::elcouple::checks::shifted {tin 1e-10 tmid 3e-10 before NaN after 0.01} fall} second] $second \
        [catch {::elcouple::checks::shifted {tin 1e-10 tmid 3e-10 before 0.01 after Inf} rise} third] $third
} -result {1 {checks: tmid of the rise deck is '3eO-10', not a finite number} 1 {checks: before of the fall deck is 'NaN', not a finite number} 1 {checks: after of the rise deck is 'Inf', not a finite number}}

test shifter-2.5 {an unknown edge fails} -body {
    ::elcouple::checks::shifted {tin 1e-10 tmid 3e-10 before 0.01 after 1.79} up
} -returnCodes error -result {checks: edge 'up' is neither rise nor fall}

# Limits of the test judges
test shifter-3.1 {levels agree within the tolerance and not just past it, on either side} -body {
    list [within 1.7801 1.8 0.020] [within 1.7799 1.8 0.020] [within 1.8199 1.8 0.020] [within 1.8201 1.8 0.020] \
        [within 1.8 1.7801 0.020] [within 1.8 1.7799 0.020]
} -result {1 0 1 0 1 0}

test shifter-3.2 {delays agree within 0.5 ps and not at 0.51 ps, in both orders} -body {
    list [within 230.49e-12 230e-12 0.5e-12] [within 230e-12 230.49e-12 0.5e-12] \
        [within 230.51e-12 230e-12 0.5e-12] [within 230e-12 230.51e-12 0.5e-12]
} -result {1 1 0 0}

# Simulation on the product's prelude and the extraction
puts "shifter: product decks and the hand deck at $corner"

test shifter-4.1 {X's high level lies within 20 mV of VPWR (1.8 V) on both edges} -body {
    lmap edge {rise fall} {within [dict get [simulate] $edge high] 1.8 $levelTolerance}
} -result {1 1}

test shifter-4.2 {X's low level lies within 20 mV of VGND on both edges} -body {
    lmap edge {rise fall} {within [dict get [simulate] $edge low] 0.0 $levelTolerance}
} -result {1 1}

test shifter-5.1 {the hand deck has a title line and names no template key or machine path} -body {
    set channel [open $hand]
    set text [read $channel]
    close $channel
    list [regexp {^\* \S} $text] [regexp {@\w+@} $text] [regexp -nocase {\.(include|lib)\M} $text] \
        [regexp {/} $text]
} -result {1 0 0 0}

test shifter-5.2 {X's high level agrees with the hand deck within 5 mV on both edges} -body {
    set values [simulate]
    lmap edge {rise fall} key {high_r high_f} {
        set product [dict get $values $edge high]
        set written [dict get $values hand $key]
        puts "shifter: X high after a $edge edge, product [format %.6f $product] V, hand [format %.6f $written] V"
        within $product $written $handLevelTolerance
    }
} -result {1 1}

test shifter-5.3 {each 50% delay agrees with the hand deck within 0.5 ps} -body {
    set values [simulate]
    lmap edge {rise fall} {
        set product [dict get $values $edge delay]
        set written [dict get $values hand ${edge}_delay]
        puts "shifter: $edge delay, product [ps $product] ps, hand [ps $written] ps"
        within $product $written $handDelayTolerance
    }
} -result {1 1}

# Planted rails fault
puts "shifter: rails fault on a copy of the package"

test shifter-6.1 {with LOWLVPWR and VPWR swapped, the decks complete and X's high level stays below 1.3 V} -body {
    set values [run_faulty]
    list [string equal [dict get $values home] [file join $scratch faulty]] \
        [expr {[dict get $values rise_high] < $faultCeiling}] [expr {[dict get $values fall_high] < $faultCeiling}]
} -result {1 1 1}

test shifter-6.2 {the patch says that it is a deliberate test bug} -body {
    set channel [open $patch]
    set first [gets $channel]
    close $channel
    string match "Deliberate test bug: *" $first
} -result 1

# Bench
puts "shifter: bench inputs"

test shifter-7.1 {the bench without signoff's environment fails} -body {
    lassign [run_bench {-u SIGNOFF_HEADER} $cell] code output
    list $code [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

test shifter-7.2 {the bench without a cell, or given a cell that is not a level shifter, fails} -body {
    set absent [file join $scratch absent.spice]
    lassign [run_bench [signoff_environment $absent]] first
    lassign [run_bench [signoff_environment $absent [list SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_LOWLVPWR 1.8 \
        SIGNOFF_NETLIST [::elcouple::kit::netlist sky130A]]] lpflow_isobufsrc_8] second output last
    list $first $second $last
} -result {1 1 {shifter_bench: checks: lpflow_isobufsrc_8 is not a level shifter}}

test shifter-7.3 {the bench at a LOWLVPWR other than the corner table's fails} -body {
    lassign [run_bench [signoff_environment [file join $scratch absent.spice] {SIGNOFF_LOWLVPWR 1.8}] $cell] code output last
    list $code $last
} -result {1 {shifter_bench: signoff simulates corner tt_025C_1v80_lowlv_1v20 at LOWLVPWR 1.8, but the corner table gives 1.20}}

test shifter-7.4 {the bench whose header is missing fails when ngspice does} -body {
    lassign [run_bench [signoff_environment [file join $scratch absent.spice]] $cell] code output
    list $code [string match "*run: 2 of 2 decks failed*" $output]
} -result {1 1}

test shifter-7.5 {the bench prints X's levels and both delays on a header of the product's prelude} -setup {
    set header [file join $scratch header.spice]
    set channel [open $header w]
    puts $channel "* models of $corner\n[::elcouple::couple::prelude sky130A $corner]"
    close $channel
} -body {
    lassign [run_bench [signoff_environment $header] $cell] code output
    puts $output
    set names [lmap line [split $output \n] {
        if {![regexp {^(\w+) = [-+]?[0-9.]+$} $line -> name]} continue
        set name
    }]
    list $code $names
} -result {0 {x_high_v x_low_v rise_delay_ps x_high_v x_low_v fall_delay_ps}}

file delete -force $scratch
cleanupTests
