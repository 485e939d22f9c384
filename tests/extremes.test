# Worst, least and greatest picks

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set header [::elcouple::kit::check sky130A tt_025C_1v80]
set rise [::elcouple::couple::levels $header 1.8 rise]
set fall [::elcouple::couple::levels $header 1.8 fall]
set viewCases [file join [file dirname [file normalize [info script]]] cases views]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc scratchRoot {} {
    set root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    return [file join $root elcouple-extremes-[pid]]
}

proc scratch {name} {
    set folder [file join [scratchRoot] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Context of the isobufsrc_8 rising edge, as the coupled-study tests build it
proc studyContext {} {
    set study [::elcouple::study::of lpflow_isobufsrc_8]
    set context [::elcouple::couple::context sky130A tt_025C_1v80 lpflow_isobufsrc_8 $study rise]
    foreach {key value} {rv 300.0 cv 150e-15 cx 40e-15 rdrive 1000.0} {
        dict set context $key $value
    }
    return $context
}

# Step and stop of the first tran line of a deck
proc transient {text} {
    if {![regexp -line {^\s*tran\s+(\S+)\s+(\S+)\s*$} $text -> step stop]} {
        error "no tran line in the deck"
    }
    list $step $stop
}

# Aggressor start times of a coupled deck, earliest first
proc starts {text} {
    if {![regexp -line {^\s*foreach value (.*)$} $text -> values]} {
        error "no arrival sweep in the deck"
    }
    lsort -real $values
}

# Sizing results where each load sees its own RC drive
proc sizingResults {drives edge} {
    set ln4 [expr {log(4.0)}]
    set results {}
    set index 0
    foreach load $::elcouple::couple::sizingLoads drive $drives {
        set slew [expr {$drive * $load * $ln4}]
        set first [expr {1.0e-9 + 30e-12}]
        set second [expr {$first + $slew}]
        dict set results tin_$index 1.0e-9
        if {$edge eq "rise"} {
            dict set results tlow_$index $first
            dict set results thigh_$index $second
        } else {
            dict set results thigh_$index $first
            dict set results tlow_$index $second
        }
        dict set results tmid_$index [expr {$first + $slew / 2.0}]
        incr index
    }
    return $results
}

source [file join $viewCases slews.tcl]

# Rows of the view tests, each with a passing slew where its fixture gives none
proc fixtureRows {} {
    source [file join $::viewCases rows.tcl]
    return [lmap row $rows {::slewFixture::fill single $row}]
}

# First fixture row with some values changed
proc rowWith {changes} {
    return [dict merge [lindex [fixtureRows] 0] $changes]
}

set run {command {make datasheet} date 2025-06-01T10:00:00Z revision 0123abcd}

proc cellReport {name rows} {
    set path [file join [scratch $name] report.txt]
    ::elcouple::report::cell $path $rows $::run
    return [readText $path]
}

proc tableLine {text edge set} {
    regexp -line "^  $edge  $set  .*$" $text line
    return [regsub -all {\s{2,}} [string trim $line] |]
}

proc section {text from to} {
    set begin [string first $from $text]
    set end [expr {$to eq "" ? "end" : [string first $to $text]}]
    return [string range $text $begin $end]
}

# Histogram data and gnuplot script, read before the plot deletes the data file
proc histogramData {folder rows} {
    set ::histogramFiles {}
    rename ::elcouple::plot::Draw ::elcouple::plot::PlainDraw
    proc ::elcouple::plot::Draw {path script} {
        lappend ::histogramFiles [readText [file rootname $path].dat] $script
        return [PlainDraw $path $script]
    }
    try {
        set written [::elcouple::plot::histogram $folder $rows]
    } finally {
        rename ::elcouple::plot::Draw {}
        rename ::elcouple::plot::PlainDraw ::elcouple::plot::Draw
    }
    lassign $::histogramFiles data script
    set boxes [regexp -all -inline {set boxwidth \S+} $script]
    return [list [llength $written] [string trim $data] $boxes]
}

# Load sweep window
puts "extremes: load sweep window"

test extremes-2.1 {a load sweep's tau uses the largest load, loads rising or falling} -body {
    # tin = 100 ps + (100 ps / 0.6) / 2 = 183.333 ps, tau = 1000 ohm * 400 fF = 400 ps
    # stop = 183.333 + 100 / 1.2 + 8 * 400 = 3466.667 ps, step = min(100, 400) / 10 = 10 ps
    # With the smallest load, tau would be 50 ps, the stop 666.667 ps and the step 5 ps
    set context [studyContext]
    set hand [::elcouple::deck::window {start 183.33333333333333e-12 slew_max 100e-12 slew_min 100e-12
        tau 400e-12 tail 0}]
    set result [list [near [dict get $hand stop] 3466.6666666667e-12]]
    foreach loads {{50e-15 100e-15 400e-15} {400e-15 100e-15 50e-15}} {
        set deck [::elcouple::couple::loadsweep $context probe $loads 1000.0]
        lassign [transient [dict get $deck text]] step stop
        lappend result [near $stop [dict get $hand stop]] [near $step 10e-12]
    }
    set result
} -result {1 1 1 1 1}

test extremes-2.2 {a far-end load sweep's tau uses Rdrive + Rv and the largest load in both orders} -body {
    # tau = (1000 + 300) ohm * 400 fF = 520 ps, stop = 183.333 + 83.333 + 8 * 520 = 4426.667 ps
    set context [studyContext]
    set hand [::elcouple::deck::window {start 183.33333333333333e-12 slew_max 100e-12 slew_min 100e-12
        tau 520e-12 tail 0}]
    set result [list [near [dict get $hand stop] 4426.6666666667e-12]]
    foreach loads {{50e-15 400e-15} {400e-15 50e-15}} {
        set deck [::elcouple::couple::loadsweep $context probe $loads 1000.0 rv 300.0]
        lassign [transient [dict get $deck text]] step stop
        lappend result [near $stop [dict get $hand stop]] [near $step 10e-12]
    }
    set result
} -result {1 1 1 1 1}

# Coupled sweep window
puts "extremes: coupled sweep window"

# Every coupled case below: input full ramp 100 ps / 0.6 = 166.667 ps, so the input
# crosses 50% 100 + 83.333 = 183.333 ps after zero plus the lead of the earliest aggressor,
# tau = (1000 + 300) ohm * (150 + 3 * 40) fF = 351 ps and 8 tau = 2808 ps

test extremes-3.1 {the earliest arrival places the input and the latest sets the tail, a negative arrival either first or last} -body {
    # Aggressor slew 300 ps, full ramp 500 ps, half 250 ps, arrivals -700 and 300 ps
    # lead = 250 + 700 = 950 ps, tin = 183.333 + 950 = 1133.333 ps
    # tail = 300 + 250 = 550 ps, stop = 1133.333 + 300 / 1.2 + 2808 + 550 = 4741.333 ps
    # Aggressor starts: 1133.333 - 700 - 250 = 183.333 ps and 1133.333 + 300 - 250 = 1183.333 ps
    # With the arrivals picked the other way round: tin 183.333 ps, or no tail and a stop of 4191.333 ps
    set context [studyContext]
    set result {}
    foreach arrivals {{-700e-12 300e-12} {300e-12 -700e-12}} {
        set deck [::elcouple::couple::coupled $context probe 300e-12 same $arrivals]
        lassign [transient [dict get $deck text]] step stop
        lassign [starts [dict get $deck text]] early late
        lappend result [list [near [dict get $deck tin] 1133.3333333333e-12] [near $stop 4741.3333333333e-12] \
            [near $step 10e-12] [near $early 183.333e-12 1e-5] [near $late 1183.33e-12 1e-5]]
    }
    set result
} -result {{1 1 1 1 1} {1 1 1 1 1}}

test extremes-3.2 {an aggressor slew below the input slew: the input slew sets the stop and the aggressor's the step} -body {
    # Aggressor slew 60 ps, full ramp 100 ps, half 50 ps, arrivals -700 and 300 ps
    # lead = 50 + 700 = 750 ps, tin = 183.333 + 750 = 933.333 ps, tail = 300 + 50 = 350 ps
    # slew_max = 100 ps: stop = 933.333 + 100 / 1.2 + 2808 + 350 = 4174.667 ps
    # slew_min = 60 ps: step = min(60, 351) / 10 = 6 ps
    set context [studyContext]
    set result {}
    foreach arrivals {{-700e-12 300e-12} {300e-12 -700e-12}} {
        set deck [::elcouple::couple::coupled $context probe 60e-12 opposite $arrivals]
        lassign [transient [dict get $deck text]] step stop
        lappend result [list [near [dict get $deck tin] 933.3333333333e-12] [near $stop 4174.6666666667e-12] \
            [near $step 6e-12]]
    }
    set result
} -result {{1 1 1} {1 1 1}}

test extremes-3.3 {an aggressor slew above the input slew: the aggressor's slew sets the stop and the input's the step} -body {
    # Aggressor slew 600 ps, full ramp 1000 ps, half 500 ps, arrivals -100 and 200 ps
    # lead = 500 + 100 = 600 ps, tin = 183.333 + 600 = 783.333 ps, tail = 200 + 500 = 700 ps
    # slew_max = 600 ps: stop = 783.333 + 600 / 1.2 + 2808 + 700 = 4791.333 ps
    # slew_min = 100 ps: step = min(100, 351) / 10 = 10 ps
    set context [studyContext]
    set result {}
    foreach arrivals {{-100e-12 200e-12} {200e-12 -100e-12}} {
        set deck [::elcouple::couple::coupled $context probe 600e-12 same $arrivals]
        lassign [transient [dict get $deck text]] step stop
        lappend result [list [near [dict get $deck tin] 783.3333333333e-12] [near $stop 4791.3333333333e-12] \
            [near $step 10e-12]]
    }
    set result
} -result {{1 1 1} {1 1 1}}

test extremes-3.4 {aggressors that all start after the settling time need no lead} -body {
    # Aggressor slew 300 ps, half ramp 250 ps, arrivals 1000 and 300 ps
    # lead = max(0, 250 - 300) = 0, tin = 183.333 ps, tail = 1000 + 250 = 1250 ps
    # stop = 183.333 + 250 + 2808 + 1250 = 4491.333 ps
    set context [studyContext]
    set result {}
    foreach arrivals {{1000e-12 300e-12} {300e-12 1000e-12}} {
        set deck [::elcouple::couple::coupled $context probe 300e-12 same $arrivals]
        lassign [transient [dict get $deck text]] step stop
        lappend result [list [near [dict get $deck tin] 183.3333333333e-12] [near $stop 4491.3333333333e-12]]
    }
    set result
} -result {{1 1} {1 1}}

test extremes-3.5 {aggressors that all end before the input crosses add no tail} -body {
    # Aggressor slew 300 ps, half ramp 250 ps, arrivals -900 and -400 ps
    # lead = 250 + 900 = 1150 ps, tin = 1333.333 ps, latest end -400 + 250 = -150 ps, so tail = 0
    # stop = 1333.333 + 250 + 2808 = 4391.333 ps
    set context [studyContext]
    set result {}
    foreach arrivals {{-900e-12 -400e-12} {-400e-12 -900e-12}} {
        set deck [::elcouple::couple::coupled $context probe 300e-12 same $arrivals]
        lassign [transient [dict get $deck text]] step stop
        lappend result [list [near [dict get $deck tin] 1333.3333333333e-12] [near $stop 4391.3333333333e-12]]
    }
    set result
} -result {{1 1} {1 1}}

# Sizing drive
puts "extremes: sizing drive"

# Drive R from a 20-80% slew: slew / (C ln((100 - 20) / (100 - 80))) = slew / (C ln 4)
# The loads are 0.05, 0.1, 0.2, 0.4, 0.6, 0.8 and 1.2 pF

test extremes-4.1 {the drive is the largest over the loads when it comes from the first load} -body {
    # First load: slew 1500 * 0.05 pF * ln 4 = 103.972 ps, so 103.972 ps / (0.05 pF * ln 4) = 1500 ohm
    # Every other load gives 1000 ohm
    set results [sizingResults {1500 1000 1000 1000 1000 1000 1000} rise]
    set sized [::elcouple::couple::sizing $results $rise]
    list [near [dict get $sized rdrive] 1500.0] [near [lindex [dict get $sized slews] 0] 103.972e-12 1e-5]
} -result {1 1}

test extremes-4.2 {the drive is the largest over the loads when it comes from the last load} -body {
    # Last load: slew 1500 * 1.2 pF * ln 4 = 2495.33 ps, so 2495.33 ps / (1.2 pF * ln 4) = 1500 ohm
    set results [sizingResults {1000 1000 1000 1000 1000 1000 1500} rise]
    set sized [::elcouple::couple::sizing $results $rise]
    list [near [dict get $sized rdrive] 1500.0] [near [lindex [dict get $sized slews] end] 2495.33e-12 1e-5]
} -result {1 1}

test extremes-4.3 {a falling output crosses 80% first and still gives the largest drive, first or last load} -body {
    # The 20% crossing follows the 80% one, so each thigh - tlow is negative
    set result {}
    foreach drives {{1500 1000 1000 1000 1000 1000 1000} {1000 1000 1000 1000 1000 1000 1500}} {
        set sized [::elcouple::couple::sizing [sizingResults $drives fall] $fall]
        lappend result [near [dict get $sized rdrive] 1500.0]
    }
    set result
} -result {1 1}

# Report columns
puts "extremes: report columns"

test extremes-5.1 {the largest agreement is taken whatever the row order} -body {
    set small [rowWith {point 0 agreement_pct 0.001000}]
    set large [rowWith {point 1 agreement_pct 0.004000}]
    set result {}
    foreach rows [list [list $small $large] [list $large $small]] {
        set text [section [cellReport agreement $rows] Solvers "Fixed factors"]
        lappend result [lindex [split [tableLine $text rise development] |] 4]
    }
    set result
} -cleanup {
    file delete -force [scratchRoot]
} -result {0.004000 0.004000}

test extremes-5.2 {the worst 0X, 1X and 2X errors keep their sign and are picked in both orders} -body {
    # 0X: -4.500 beats 4.000, 1X: 2.000 beats -1.000, 2X: -7.000 beats 6.000
    set positive [rowWith {point 0 error_0x_pct 4.000 error_1x_pct 2.000 error_2x_pct 6.000}]
    set negative [rowWith {point 1 error_0x_pct -4.500 error_1x_pct -1.000 error_2x_pct -7.000}]
    set result {}
    foreach rows [list [list $positive $negative] [list $negative $positive]] {
        set text [section [cellReport fixed $rows] "Fixed factors" ""]
        lappend result [lrange [split [tableLine $text rise development] |] 2 4]
    }
    set result
} -cleanup {
    file delete -force [scratchRoot]
} -result {{-4.500 2.000 -7.000} {-4.500 2.000 -7.000}}

test extremes-5.3 {every worst of the accuracy table keeps its sign and is picked in both orders} -body {
    # quiet: error -2.000 beats 1.000, plain -3.000 beats 2.000, error/bound 0.9000 beats 0.4000
    # nonzero start -6.000 beats 5.000, several 4.000 beats -3.000, recrossing 7.500 beats -7.000,
    # overlap -2.500 beats 2.000
    set rows [list \
        [rowWith {point 0 error_pct 1.000 plain_error_pct -3.000 error_over_bound 0.9000}] \
        [rowWith {point 1 error_pct -2.000 plain_error_pct 2.000 error_over_bound 0.4000}] \
        [rowWith {point 2 class nonzero_start error_pct 5.000}] \
        [rowWith {point 3 class nonzero_start error_pct -6.000}] \
        [rowWith {point 4 class several error_pct 4.000}] \
        [rowWith {point 5 class several error_pct -3.000}] \
        [rowWith {point 6 class recrossing error_pct -7.000}] \
        [rowWith {point 7 class recrossing error_pct 7.500}] \
        [rowWith {point 8 class overlap error_pct 2.000}] \
        [rowWith {point 9 class overlap error_pct -2.500}]]
    set result {}
    foreach order [list $rows [lreverse $rows]] {
        set text [section [cellReport accuracy $order] "Decoupled delay" "A net's values"]
        lappend result [lrange [split [tableLine $text rise development] |] 2 end]
    }
    set result
} -cleanup {
    file delete -force [scratchRoot]
} -result {{-2.000 {d1 point 1, 40 ps opposite} -3.000 -6.000 4.000 7.500 -2.500 - 0.9000} {-2.000 {d1 point 1, 40 ps opposite} -3.000 -6.000 4.000 7.500 -2.500 - 0.9000}}

test extremes-5.4 {the worst error and error over bound of each validation net are picked in both orders} -body {
    # Net v1: error -2.000 beats 1.000 and error/bound 0.9000 beats 0.4000, from different points
    # Net v2: error 3.000 beats -0.500 and error/bound 0.6000 beats 0.1000, from the same point
    set rows [list \
        [rowWith {set validation net v1 point 0 error_pct 1.000 error_over_bound 0.9000}] \
        [rowWith {set validation net v1 point 1 error_pct -2.000 error_over_bound 0.4000}] \
        [rowWith {set validation net v2 point 0 error_pct -0.500 error_over_bound 0.1000}] \
        [rowWith {set validation net v2 point 1 error_pct 3.000 error_over_bound 0.6000}]]
    set result {}
    foreach order [list $rows [lreverse $rows]] {
        set text [section [cellReport nets $order] "A net's values" "Validity by net region"]
        lappend result [tableLine $text rise v1] [tableLine $text rise v2]
    }
    set result
} -cleanup {
    file delete -force [scratchRoot]
} -result {rise|v1|2|-2.000|0.9000|pass rise|v2|2|3.000|0.6000|pass rise|v1|2|-2.000|0.9000|pass rise|v2|2|3.000|0.6000|pass}

test extremes-5.5 {every worst of the validity table keeps its sign and is picked in both orders} -body {
    # plain -3.000 beats 2.000, start term -2.000 beats 1.000, 0X -4.500 beats 4.000,
    # 1X 2.000 beats -1.000, 2X -7.000 beats 6.000, with the winners split over both points
    set first [rowWith {point 0 plain_error_pct -3.000 error_pct 1.000 error_0x_pct -4.500 error_1x_pct -1.000
        error_2x_pct 6.000}]
    set second [rowWith {point 1 plain_error_pct 2.000 error_pct -2.000 error_0x_pct 4.000 error_1x_pct 2.000
        error_2x_pct -7.000}]
    set result {}
    foreach rows [list [list $first $second] [list $second $first]] {
        set text [section [cellReport validity $rows] "Validity by net region, development" \
            "Validity by net region, validation"]
        foreach line [regexp -all -inline -line {^  (?:Cx/|Rv ).*$} $text] {
            lappend result [lrange [split [regsub -all {\s{2,}} [string trim $line] |] |] 1 end]
        }
    }
    set result
} -cleanup {
    file delete -force [scratchRoot]
} -result {{quiet 2 -3.000 -2.000 -4.500 2.000 -7.000} {quiet 2 -3.000 -2.000 -4.500 2.000 -7.000} {quiet 2 -3.000 -2.000 -4.500 2.000 -7.000} {quiet 2 -3.000 -2.000 -4.500 2.000 -7.000}}

test extremes-5.6 {the gate takes the worst error over bound of an item and of a net in both orders} -body {
    # Item: 0.7000 on v2 beats 0.5000 on v1, net v1: 0.5000 beats 0.2000
    set rows [list \
        [rowWith {set validation net v1 point 0 error_over_bound 0.2000}] \
        [rowWith {set validation net v1 point 1 error_over_bound 0.5000}] \
        [rowWith {set validation net v2 point 0 error_over_bound 0.7000}]]
    set result {}
    foreach order [list $rows [lreverse $rows]] {
        set item [dict get [::elcouple::csv::gate $order] lpflow_isobufsrc_8/tt_025C_1v80/rise]
        lappend result [list [dict get $item worst] [dict get $item net] [dict get $item nets v1 worst] \
            [dict get $item nets v2 worst]]
    }
    set result
} -result {{0.7000 v2 0.5000 0.7000} {0.7000 v2 0.5000 0.7000}}

# Histogram bins
puts "extremes: histogram bins"

test extremes-6.1 {the histogram bins span the lowest and highest error in both orders} -setup {
    set folder [scratch histogram]
} -body {
    # Errors -30% and 10%: span 40, bins of 1 or 2 would need more than 16, so the width is 5
    # Bin centers (floor(-30 / 5) + 0.5) * 5 = -27.5 and (floor(10 / 5) + 0.5) * 5 = 12.5, boxes 4.5 wide
    # With the low and high ends swapped, the span would be taken as 30, the width 2 and 21 bins
    set low [rowWith {point 0 error_pct -30.0 error_0x_pct -30.0 error_1x_pct -30.0 error_2x_pct -30.0}]
    set high [rowWith {point 1 error_pct 10.0 error_0x_pct 10.0 error_1x_pct 10.0 error_2x_pct 10.0}]
    set block "-27.5 1\n12.5 1"
    set expected [list 1 [join [list "# decoupled, quiet class" $block "" "" "# fixed 0X" $block "" "" \
        "# fixed 1X" $block "" "" "# fixed 2X" $block] \n] [lrepeat 4 {set boxwidth 4.5}]]
    set result {}
    foreach rows [list [list $low $high] [list $high $low]] {
        lappend result [expr {[histogramData $folder $rows] eq $expected}]
    }
    lappend result [llength [glob -nocomplain -directory $folder *.svg]]
} -cleanup {
    file delete -force [scratchRoot]
} -result {1 1 1}

test extremes-6.2 {a histogram of one error takes its span from the larger of |error| and 1} -setup {
    set folder [scratch single]
} -body {
    # -8%: span 8, scale 0.1, bins of 0.1 and 0.2 would need more than 16, so the width is 0.5
    # and the one bin is centered at (floor(-8 / 0.5) + 0.5) * 0.5 = -7.75
    # 0.25%: span 1, scale 0.01, the width is 0.1 and the bin is centered at (floor(2.5) + 0.5) * 0.1 = 0.25
    # Taking the smaller would give widths of 0.1 and 0.02
    set result {}
    foreach {error width} {-8.0 0.5 0.25 0.1} {
        set row [rowWith [list error_pct $error error_0x_pct $error error_1x_pct $error error_2x_pct $error]]
        lassign [histogramData $folder [list $row]] count data boxes
        set widths [lsort -unique [lmap box $boxes {lindex $box 2}]]
        set bins [lsort -unique [lsearch -all -inline -regexp [split $data \n] {^-?[0-9]}]]
        lappend result [list [llength $boxes] [llength $widths] [near [lindex $widths 0] [expr {0.9 * $width}]] $bins]
    }
    set result
} -cleanup {
    file delete -force [scratchRoot]
} -result {{4 1 1 {{-7.75 1}}} {4 1 1 {{0.25 1}}}}

# F grid top
puts "extremes: F grid top"

test extremes-7.1 {the grid reaches the largest charge bound from the first or the last threshold} -body {
    # Cv 150 fF, Cx 40 fF: the largest bound 1 + 1 / 0.2 = 6 gives 150 + 6 * 40 = 390 fF
    # A rising victim has its 20% swing share at the lower threshold, the first one tried,
    # and a falling victim at the upper threshold, the last one tried
    # The other thresholds give 1 + 1 / 0.5 = 3 and 1 + 1 / 0.8 = 2.25, so 270 and 240 fF
    list [near [lindex [::elcouple::couple::grid 150e-15 40e-15 $rise] end] 390e-15 1e-6] \
        [near [lindex [::elcouple::couple::grid 150e-15 40e-15 $fall] end] 390e-15 1e-6]
} -result {1 1}

file delete -force [scratchRoot]
cleanupTests
