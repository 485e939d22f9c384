# Second calculations of reported figures

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

namespace eval ::handcalc {
    variable cases [file join [file dirname [file normalize [info script]]] cases handcalc]
    variable studies [file join [file dirname [file dirname [file normalize [info script]]]] studies]
    variable rise [::elcouple::couple::levels [::elcouple::kit::check sky130A tt_025C_1v80] 1.8 rise]

    # Net v2 of lpflow_isobufsrc_8, whose F sweep the committed table holds
    variable cell lpflow_isobufsrc_8
    variable cv 78.5351e-15
    variable cx 69.6118e-15
    variable rv 775.893

    # Holding resistance before a rise, from the product's hold run beside that sweep
    # (vlow -8.75834 mV and vhigh 8.81021 mV at -50 uA and 50 uA)
    variable rhold 175.686

    # Falling aggressor that starts before the victim's extrapolated start and ends after its
    # latest 50% crossing in the table, so beta is linear in C on every piece
    variable ramp {start -100e-12 end 900e-12 from 1.8 to 0.0}

    # Falling aggressor that starts after tth at Cv + Cx, for the recrossing model
    variable late {start 500e-12 end 600e-12 from 1.8 to 0.0}

    # Agreement of each second calculation
    variable ceffShare 1e-4
    variable delayTime 0.05e-12
    variable holdShare 0.03
    variable marginShare 0.005
    variable slewShare 0.002

    variable holdRuns {}
    variable benchRuns {}
}

proc ::handcalc::within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc ::handcalc::inside {value expected limit} {
    expr {abs($value - $expected) <= $limit}
}

proc ::handcalc::ff {farads} {
    format %.4f [expr {$farads * 1e15}]
}

proc ::handcalc::ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

proc ::handcalc::pct {value expected} {
    format %+.4f%% [expr {100.0 * ($value - $expected) / $expected}]
}

# Read an F table of echoed crossings, with comment lines before its header
proc ::handcalc::read_table {path} {
    if {![file isfile $path]} {
        error "handcalc: no F table $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set columns {load_f tin_s tlow_s tmid_s thigh_s}
    set table [dict create grid {} tin {} tlow {} tmid {} thigh {}]
    set header 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {!$header} {
            if {$fields ne $columns} {
                error "handcalc: $path line $number is not the header [join $columns ,]"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "handcalc: $path line $number is garbled: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "handcalc: $path line $number is garbled: $line"
            }
        }
        foreach key {grid tin tlow tmid thigh} field $fields {
            dict lappend table $key [expr {double($field)}]
        }
    }
    if {[llength [dict get $table grid]] < 2} {
        error "handcalc: $path holds fewer than two rows"
    }
    return $table
}

# Rows of a rising victim's window: load, start, 50% crossing
#
# Each time is taken from the input's 50% crossing. The start is the 20% crossing moved back
# along the line through the 20% and 80% crossings to 0%: ts = t20 - 0.2 (t80 - t20) / 0.6.
proc ::handcalc::windows {table} {
    set rows {}
    foreach load [dict get $table grid] tin [dict get $table tin] tlow [dict get $table tlow] \
            tmid [dict get $table tmid] thigh [dict get $table thigh] {
        set t20 [expr {$tlow - $tin}]
        set t50 [expr {$tmid - $tin}]
        set t80 [expr {$thigh - $tin}]
        set ts [expr {$t20 - 0.2 * ($t80 - $t20) / 0.6}]
        lappend rows [list $load $ts $t50]
    }
    return $rows
}

# Straight line between two rows of one column
proc ::handcalc::along {c0 y0 c1 y1 c} {
    expr {$y0 + ($y1 - $y0) * ($c - $c0) / ($c1 - $c0)}
}

# Check that the ramp moves over every window of the table, so its change is rate * (tth - ts)
proc ::handcalc::spans {rows ramp} {
    foreach row $rows {
        lassign $row load ts tth
        if {$ts < [dict get $ramp start] || $tth > [dict get $ramp end]} {
            error "handcalc: the ramp \[[dict get $ramp start], [dict get $ramp end]\] does not span the window \[$ts, $tth\] at [ff $load] fF"
        }
    }
}

# Plain Ceff of a rising victim at 50% against one ramp, solved on each linear piece
#
# On a piece the window w = tth - ts is linear in C, the aggressor moves rate * w, and
# beta = rate * w / 0.9 V. C = Cv + (1 - beta) Cx then reads
# C (1 + a s) = Cv + Cx - a (w0 - s C0), with a = Cx rate / 0.9 V and s the slope of w.
proc ::handcalc::plain_worked {table cv cx ramp} {
    set victim [expr {0.5 * 1.8}]
    set rate [expr {([dict get $ramp to] - [dict get $ramp from]) / ([dict get $ramp end] - [dict get $ramp start])}]
    set rows [windows $table]
    spans $rows $ramp

    set roots {}
    foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] tmid0 [lrange [dict get $table tmid] 0 end-1] \
            tmid1 [lrange [dict get $table tmid] 1 end] tin [lrange [dict get $table tin] 0 end-1] {
        lassign $first c0 ts0 tth0
        lassign $second c1 ts1 tth1
        set w0 [expr {$tth0 - $ts0}]
        set w1 [expr {$tth1 - $ts1}]
        set slope [expr {($w1 - $w0) / ($c1 - $c0)}]
        set a [expr {$cx * $rate / $victim}]
        set ceff [expr {($cv + $cx - $a * ($w0 - $slope * $c0)) / (1.0 + $a * $slope)}]
        if {$ceff < $c0 || $ceff > $c1} {
            continue
        }

        # Read the window, the aggressor's change and the delay at the root
        set ts [along $c0 $ts0 $c1 $ts1 $ceff]
        set tth [along $c0 $tth0 $c1 $tth1 $ceff]
        set change [expr {$rate * ($tth - $ts)}]
        set beta [expr {$change / $victim}]
        set delay [along $c0 [expr {$tmid0 - $tin}] $c1 [expr {$tmid1 - $tin}] $ceff]
        lappend roots [dict create ceff $ceff delay $delay ts $ts tth $tth change $change beta $beta \
            load [expr {$cv + (1.0 - $beta) * $cx}] piece [list $c0 $c1]]
    }
    if {[llength $roots] != 1} {
        error "handcalc: the plain map has [llength $roots] roots on the table's pieces"
    }
    return [lindex $roots 0]
}

# Offset of a held victim at time t from one ramp through R against Cv + Cx (Section 4)
proc ::handcalc::offset_worked {ramp resistance cv cx time} {
    set rate [expr {([dict get $ramp to] - [dict get $ramp from]) / ([dict get $ramp end] - [dict get $ramp start])}]
    set tau [expr {$resistance * ($cv + $cx)}]
    if {$time <= [dict get $ramp start]} {
        return 0.0
    }
    if {$time > [dict get $ramp end]} {
        error "handcalc: the offset is only written out while the ramp still moves"
    }
    expr {$cx * $rate * $resistance * (1.0 - exp(-($time - [dict get $ramp start]) / $tau))}
}

# Corrected Ceff: the plain map less (Cv + Cx) V0 / 0.9 V, bisected on the piece where it crosses C
proc ::handcalc::corrected_worked {table cv cx ramp resistance} {
    set victim [expr {0.5 * 1.8}]
    set rate [expr {([dict get $ramp to] - [dict get $ramp from]) / ([dict get $ramp end] - [dict get $ramp start])}]
    set rows [windows $table]
    spans $rows $ramp

    set roots {}
    foreach first [lrange $rows 0 end-1] second [lrange $rows 1 end] tmid0 [lrange [dict get $table tmid] 0 end-1] \
            tmid1 [lrange [dict get $table tmid] 1 end] tin [lrange [dict get $table tin] 0 end-1] {
        lassign $first c0 ts0 tth0
        lassign $second c1 ts1 tth1

        # Residual g - C at the two ends of the piece
        set residuals {}
        foreach c [list $c0 $c1] {
            set ts [along $c0 $ts0 $c1 $ts1 $c]
            set tth [along $c0 $tth0 $c1 $tth1 $c]
            set beta [expr {$rate * ($tth - $ts) / $victim}]
            set offset [offset_worked $ramp $resistance $cv $cx $ts]
            lappend residuals [expr {$cv + (1.0 - $beta) * $cx - ($cv + $cx) * $offset / $victim - $c}]
        }
        if {[lindex $residuals 0] * [lindex $residuals 1] > 0} {
            continue
        }

        # Halve the piece sixty times
        set low $c0
        set high $c1
        set lowResidual [lindex $residuals 0]
        for {set step 0} {$step < 60} {incr step} {
            set c [expr {0.5 * ($low + $high)}]
            set ts [along $c0 $ts0 $c1 $ts1 $c]
            set tth [along $c0 $tth0 $c1 $tth1 $c]
            set beta [expr {$rate * ($tth - $ts) / $victim}]
            set offset [offset_worked $ramp $resistance $cv $cx $ts]
            set residual [expr {$cv + (1.0 - $beta) * $cx - ($cv + $cx) * $offset / $victim - $c}]
            if {($residual > 0) == ($lowResidual > 0)} {
                set low $c
                set lowResidual $residual
            } else {
                set high $c
            }
        }
        set delay [along $c0 [expr {$tmid0 - $tin}] $c1 [expr {$tmid1 - $tin}] $c]
        lappend roots [dict create ceff $c delay $delay offset $offset \
            start_term [expr {($cv + $cx) * $offset / $victim}] beta $beta piece [list $c0 $c1]]
    }
    if {[llength $roots] != 1} {
        error "handcalc: the corrected map has [llength $roots] roots on the table's pieces"
    }
    return [lindex $roots 0]
}

# Product F table of the committed rows, as the F sweep passes them to the model
proc ::handcalc::product_table {table levels resistance {final {}}} {
    set crossings {}
    foreach column {tlow tmid thigh} {
        dict set crossings $column [lmap time [dict get $table $column] tin [dict get $table tin] {
            expr {$time - $tin}
        }]
    }
    set product [::elcouple::couple::table [dict get $table grid] $crossings $levels]
    dict set product resistance $resistance
    if {$final ne {}} {
        dict set product final $final
    }
    return $product
}

# Testbench with the kit's root filled in
proc ::handcalc::deck {name} {
    variable cases
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "handcalc: PDK_ROOT is not set"
    }
    set path [file join $cases $name.sp]
    if {![file isfile $path]} {
        error "handcalc: no testbench $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [string map [list @PDK_ROOT@ [file normalize $::env(PDK_ROOT)]] $text]
}

# Run decks in ngspice two at a time, with the kit's own spinit, and read their echoed values
proc ::handcalc::simulate {decks folder} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "handcalc: PDK_ROOT is not set"
    }
    set spinit [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
    if {![file isfile $spinit]} {
        error "handcalc: the kit's spinit $spinit is missing"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $spinit [file join $folder .spiceinit]

    set results {}
    for {set first 0} {$first < [llength $decks]} {incr first 2} {
        set running {}
        try {
            # Start at most two sessions
            foreach deck [lrange $decks $first $first+1] {
                lassign $deck name text
                set path [file join $folder $name.sp]
                set channel [open $path w]
                puts -nonewline $channel $text
                close $channel
                set saved [array get ::env SPICE_USERINIT_DIR]
                set ::env(SPICE_USERINIT_DIR) $folder
                try {
                    lappend running $name [open |[list ngspice -b $path < /dev/null 2>@1] r]
                } finally {
                    unset -nocomplain ::env(SPICE_USERINIT_DIR)
                    array set ::env $saved
                }
            }

            # Read each session to its end and check its exit
            foreach {name channel} $running {
                set log [read $channel]
                set running [lrange $running 2 end]
                if {[catch {close $channel} message]} {
                    error "handcalc: ngspice failed on $name: $message"
                }
                set output [open [file join $folder $name.log] w]
                puts -nonewline $output $log
                close $output
                dict set results $name [echoed $name $log]
            }
        } finally {
            foreach {name channel} $running {
                catch {close $channel}
            }
        }
    }

    # Keep every expected value
    foreach deck $decks {
        lassign $deck name text expect
        foreach key $expect {
            if {![dict exists $results $name $key]} {
                error "handcalc: $name printed no $key"
            }
        }
    }
    return $results
}

# Echoed values of one log, failing on any error line
proc ::handcalc::echoed {name log} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp -nocase {\merror\M} $line]} {
            error "handcalc: $name: $line"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "handcalc: $name printed $key = $value, not a number"
            }
            dict set values $key [expr {double($value)}]
        }
    }
    return $values
}

# Holding resistances of the product's own decks, through its sizing stage
proc ::handcalc::product_holds {} {
    variable holdRuns
    variable cell
    variable cv
    variable cx
    variable rv
    if {[dict size $holdRuns] > 0} {
        return $holdRuns
    }
    puts "handcalc: sizing $cell rise and fall through the product, with its hold decks"
    set saved [::elcouple::run::configure]
    ::elcouple::run::configure -build [file join [::tcltest::temporaryDirectory] handcalc-product] \
        -jobs 2 -progress none
    try {
        set contexts {}
        foreach edge {rise fall} {
            set context [::elcouple::couple::context sky130A tt_025C_1v80 $cell {arc A input_slew 100e-12} $edge]
            foreach {key value} [list rv $rv cv $cv cx $cx net v2] {
                dict set context $key $value
            }
            dict set contexts $cell,$edge,v2 $context
        }
        set sized [::elcouple::couple::size $contexts]
    } finally {
        ::elcouple::run::configure {*}$saved
        file delete -force [file join [::tcltest::temporaryDirectory] handcalc-product]
    }
    foreach edge {rise fall} {
        dict set holdRuns $edge rhold [dict get $sized $cell,$edge,v2 rhold]
        dict set holdRuns $edge rfinal [dict get $sized $cell,$edge,v2 rfinal]
        puts "handcalc: product $edge rhold [format %.3f [dict get $holdRuns $edge rhold]] ohm, rfinal [format %.3f [dict get $holdRuns $edge rfinal]] ohm"
    }
    return $holdRuns
}

# Values of both testbenches, run once
proc ::handcalc::benches {} {
    variable benchRuns
    if {[dict size $benchRuns] > 0} {
        return $benchRuns
    }
    puts "handcalc: running the holding and clip testbenches"
    set decks [list \
        [list holding [deck holding] {low_rest low_in low_out high_rest high_in high_out}] \
        [list clip [deck clip] {iso_rise iso_fall iso_double kap_rise kap_fall kap_double}]]
    set folder [file join [::tcltest::temporaryDirectory] handcalc-benches]
    try {
        set benchRuns [simulate $decks $folder]
    } finally {
        file delete -force $folder
    }
    return $benchRuns
}

# Test current of the holding testbench, from its alter lines
proc ::handcalc::force {} {
    set currents [regexp -all -inline {alter iforce[lh] dc = (\S+)} [deck holding]]
    set values [lsort -unique -real [lmap {line value} $currents {set value}]]
    if {[llength $values] != 2 || [lindex $values 0] != -[lindex $values 1] || [lindex $values 1] <= 0} {
        error "handcalc: the holding testbench forces '$values', not one current of both signs"
    }
    return [lindex $values 1]
}

# Testbench resistances of both levels, pushed in, pulled out and over both
proc ::handcalc::holding {} {
    set values [dict get [benches] holding]
    set current [force]
    set resistances {}
    foreach level {low high} {
        set rest [dict get $values ${level}_rest]
        set in [dict get $values ${level}_in]
        set out [dict get $values ${level}_out]
        dict set resistances $level [dict create rest $rest \
            in [expr {($in - $rest) / $current}] out [expr {($rest - $out) / $current}] \
            both [expr {($in - $out) / (2.0 * $current)}]]
    }
    return $resistances
}

# Clip of one cell as its study file writes it
proc ::handcalc::study_clip {cell} {
    variable studies
    set path [file join $studies $cell.study]
    if {![file isfile $path]} {
        error "handcalc: no study file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^clip (\{.*\})$} $text -> body]} {
        error "handcalc: $path has no clip line"
    }
    return [lindex $body 0]
}

# Capacitance of one element of the clip testbench, in F
proc ::handcalc::capacitance {element} {
    if {![regexp -line "^$element \\S+ 0 (\\S+)f\$" [deck clip] -> femto]} {
        error "handcalc: the clip testbench has no $element in fF"
    }
    expr {$femto * 1e-15}
}

set ::handcalc::table [::handcalc::read_table [file join $::handcalc::cases lpflow_isobufsrc_8.rise.F.csv]]

# Plain approximation against a calculation from its F table
puts "handcalc: plain and corrected Ceff of one case from its F table"

test handcalc-1.1 {the plain Ceff worked out from the F table is the plain solve's} -body {
    namespace eval ::handcalc {
        set worked [plain_worked $table $cv $cx $ramp]
        set model [product_table $table $rise [expr {$rhold + $rv}]]
        set solved [::elcouple::couple::solve $model $rise $cv [list [::elcouple::couple::aggressor $cx $ramp]] 50.0 1]
        puts "handcalc: piece [lmap c [dict get $worked piece] {ff $c}] fF, ts [ps [dict get $worked ts]] ps,\
            tth [ps [dict get $worked tth]] ps, aggressor change [format %.5f [dict get $worked change]] V,\
            beta [format %.5f [dict get $worked beta]], Cv + (1 - beta) Cx [ff [dict get $worked load]] fF"
        puts "handcalc: plain Ceff [ff [dict get $worked ceff]] fF worked out, [ff [dict get $solved ceff]] fF solved\
            ([pct [dict get $solved ceff] [dict get $worked ceff]])"
        list [within [dict get $solved ceff] [dict get $worked ceff] $ceffShare] [dict get $solved outside] \
            [dict get $solved start_term]
    }
} -result {1 0 0.0}

test handcalc-1.2 {the plain delay is the 50% crossing at the plain Ceff worked out} -body {
    namespace eval ::handcalc {
        set worked [plain_worked $table $cv $cx $ramp]
        set model [product_table $table $rise [expr {$rhold + $rv}]]
        set solved [::elcouple::couple::solve $model $rise $cv [list [::elcouple::couple::aggressor $cx $ramp]] 50.0 1]
        set delay [::elcouple::miller::interp [dict get $model grid] [dict get $model tmid] [dict get $solved ceff]]
        puts "handcalc: plain delay [ps [dict get $worked delay]] ps worked out, [ps $delay] ps at the solved Ceff"
        inside $delay [dict get $worked delay] $delayTime
    }
} -result 1

test handcalc-1.3 {the corrected Ceff and delay worked out with the start term are the corrected solve's} -body {
    namespace eval ::handcalc {
        set worked [corrected_worked $table $cv $cx $ramp [expr {$rhold + $rv}]]
        set model [product_table $table $rise [expr {$rhold + $rv}]]
        set solved [::elcouple::couple::solve $model $rise $cv [list [::elcouple::couple::aggressor $cx $ramp]] 50.0 0]
        set delay [::elcouple::miller::interp [dict get $model grid] [dict get $model tmid] [dict get $solved ceff]]
        puts "handcalc: offset [format %.3f [expr {1e3 * [dict get $worked offset]}]] mV, start term\
            [ff [dict get $worked start_term]] fF, corrected Ceff [ff [dict get $worked ceff]] fF worked out,\
            [ff [dict get $solved ceff]] fF solved; delay [ps [dict get $worked delay]] ps worked out, [ps $delay] ps"
        list [within [dict get $solved ceff] [dict get $worked ceff] $ceffShare] \
            [inside $delay [dict get $worked delay] $delayTime] \
            [within [dict get $solved start_term] [dict get $worked start_term] 1e-3]
    }
} -result {1 1 1}

test handcalc-1.4 {the plain values miss the corrected ones, and the plain Ceff shifted by the start term, by far more than the tolerance} -body {
    namespace eval ::handcalc {
        set worked [plain_worked $table $cv $cx $ramp]
        set model [product_table $table $rise [expr {$rhold + $rv}]]
        set aggressors [list [::elcouple::couple::aggressor $cx $ramp]]
        set corrected [::elcouple::couple::solve $model $rise $cv $aggressors 50.0 0]
        set terms [::elcouple::couple::terms $model $rise $cv $aggressors 50.0 [dict get $worked ceff]]
        set shifted [expr {[dict get $worked ceff] - [dict get $terms start_term]}]
        set delay [::elcouple::miller::interp [dict get $model grid] [dict get $model tmid] [dict get $corrected ceff]]
        puts "handcalc: against the plain [ff [dict get $worked ceff]] fF, the corrected solve gives [ff [dict get $corrected ceff]] fF\
            ([pct [dict get $corrected ceff] [dict get $worked ceff]]) and the shifted one [ff $shifted] fF\
            ([pct $shifted [dict get $worked ceff]]); delays [ps [dict get $worked delay]] and [ps $delay] ps"
        list [within [dict get $corrected ceff] [dict get $worked ceff] $ceffShare] \
            [within $shifted [dict get $worked ceff] $ceffShare] \
            [inside $delay [dict get $worked delay] $delayTime] \
            [expr {abs([dict get $corrected ceff] - [dict get $worked ceff]) > 100 * $ceffShare * [dict get $worked ceff]}]
    }
} -result {0 0 0 1}

test handcalc-1.5 {the Ceff comparison takes a value 0.99 of its tolerance away on either side and refuses 1.01} -body {
    namespace eval ::handcalc {
        set ceff 221.6e-15
        lmap factor {0.99 -0.99 1.01 -1.01} {
            within [expr {$ceff * (1.0 + $factor * $ceffShare)}] $ceff $ceffShare
        }
    }
} -result {1 1 0 0}

test handcalc-1.6 {a missing table, a garbled row and a ramp that does not span the window fail} -setup {
    set ::handcalc::garbled [file join [::tcltest::temporaryDirectory] handcalc-garbled.csv]
    set channel [open $::handcalc::garbled w]
    puts $channel "load_f,tin_s,tlow_s,tmid_s,thigh_s\n1e-15,1.8e-10,2.9e-10,3e-10,3.2e-10\n5e-14,1.8e-10,abc,4e-10,5e-10"
    close $channel
} -body {
    namespace eval ::handcalc {
        list [catch {read_table [file join $cases nokit.F.csv]} message] [string match {*no F table*} $message] \
            [catch {read_table $garbled} message] [string match {*line 3 is garbled*} $message] \
            [catch {plain_worked $table $cv $cx {start 50e-12 end 900e-12 from 1.8 to 0.0}} message] \
            [string match {*does not span*} $message]
    }
} -cleanup {
    file delete $::handcalc::garbled
} -result {1 1 1 1 1 1}

# Holding resistance against a second ngspice run
puts "handcalc: holding resistance of lpflow_isobufsrc_8 at both levels"

test handcalc-2.1 {the second testbench holds X at each rail, and both current signs give one resistance} -body {
    namespace eval ::handcalc {
        set resistances [holding]
        set result {}
        foreach level {low high} {
            set each [dict get $resistances $level]
            puts "handcalc: testbench $level level: rest [format %.3g [dict get $each rest]] V from its rail,\
                [format %.3f [dict get $each in]] ohm pushed in, [format %.3f [dict get $each out]] ohm pulled out,\
                [format %.3f [dict get $each both]] ohm over both"
            lappend result [expr {abs([dict get $each rest]) < 1e-3}] \
                [within [dict get $each in] [dict get $each out] 0.01]
        }
        set result
    }
} -result {1 1 1 1}

test handcalc-2.2 {the product's hold before a rise is the low level's resistance within 3%} -body {
    namespace eval ::handcalc {
        set held [dict get [product_holds] rise rhold]
        set bench [dict get [holding] low both]
        puts "handcalc: before a rise [format %.3f $held] ohm from the product, [format %.3f $bench] ohm by the second testbench ([pct $held $bench])"
        within $held $bench $holdShare
    }
} -result 1

test handcalc-2.3 {the product's hold before a fall is the high level's resistance within 3%} -body {
    namespace eval ::handcalc {
        set held [dict get [product_holds] fall rhold]
        set bench [dict get [holding] high both]
        puts "handcalc: before a fall [format %.3f $held] ohm from the product, [format %.3f $bench] ohm by the second testbench ([pct $held $bench])"
        within $held $bench $holdShare
    }
} -result 1

test handcalc-2.4 {the two levels differ, so a hold taken from the other edge misses by more than 3%} -body {
    namespace eval ::handcalc {
        set holds [product_holds]
        set bench [holding]
        list [within [dict get $holds rise rhold] [dict get $bench high both] $holdShare] \
            [within [dict get $holds fall rhold] [dict get $bench low both] $holdShare] \
            [expr {[dict get $bench high both] > 2.0 * [dict get $bench low both]}]
    }
} -result {0 0 1}

test handcalc-2.5 {sizing gives each edge its own hold and the far rail the other edge's} -body {
    namespace eval ::handcalc {
        set holds [product_holds]
        set bench [holding]
        list [expr {[dict get $holds rise rfinal] == [dict get $holds fall rhold]}] \
            [expr {[dict get $holds fall rfinal] == [dict get $holds rise rhold]}] \
            [within [dict get $holds rise rfinal] [dict get $bench high both] $holdShare] \
            [within [dict get $holds fall rfinal] [dict get $bench low both] $holdShare]
    }
} -result {1 1 1 1}

test handcalc-2.6 {the start offset of a rise goes through the low level's resistance plus Rv} -body {
    namespace eval ::handcalc {
        set holds [product_holds]
        set bench [holding]
        set model [product_table $table $rise [expr {[dict get $holds rise rhold] + $rv}] \
            [expr {[dict get $holds rise rfinal] + $rv}]]
        set at [expr {$cv + $cx}]
        set terms [::elcouple::couple::terms $model $rise $cv [list [::elcouple::couple::aggressor $cx $ramp]] 50.0 $at]

        # Start at Cv + Cx, which is a row of the table
        set row [lsearch -exact -real [dict get $table grid] [format %.6g $at]]
        set ts [lindex [windows $table] $row 1]
        set low [offset_worked $ramp [expr {[dict get $bench low both] + $rv}] $cv $cx $ts]
        set high [offset_worked $ramp [expr {[dict get $bench high both] + $rv}] $cv $cx $ts]
        puts "handcalc: offset at ts [ps $ts] ps: [format %.3f [expr {1e3 * [dict get $terms offset]}]] mV from the model,\
            [format %.3f [expr {1e3 * $low}]] mV through the low level, [format %.3f [expr {1e3 * $high}]] mV through the high level"
        list [within [dict get $terms offset] $low $holdShare] [within [dict get $terms offset] $high $holdShare]
    }
} -result {1 0}

test handcalc-2.7 {the recrossing margin of a rise goes through the high level's resistance plus Rv} -body {
    namespace eval ::handcalc {
        set holds [product_holds]
        set bench [holding]
        set aggressors [list [::elcouple::couple::aggressor $cx $late]]
        set at [expr {$cv + $cx}]
        set model [product_table $table $rise [expr {[dict get $holds rise rhold] + $rv}] \
            [expr {[dict get $holds rise rfinal] + $rv}]]
        set margin [::elcouple::couple::recrossing $model $rise $cv $aggressors 50.0 $at]

        # Margins with one testbench level in both places of the table, so either key gives that level
        set low [expr {[dict get $bench low both] + $rv}]
        set high [expr {[dict get $bench high both] + $rv}]
        set far [::elcouple::couple::recrossing [product_table $table $rise $high $high] $rise $cv $aggressors 50.0 $at]
        set near [::elcouple::couple::recrossing [product_table $table $rise $low $low] $rise $cv $aggressors 50.0 $at]
        puts "handcalc: recrossing margin [format %.4f $margin] of VDD from the model, [format %.4f $far] through\
            the testbench high level, [format %.4f $near] through the testbench low level"
        list [inside $margin $far $marginShare] [inside $margin $near $marginShare]
    }
} -result {1 0}

# Sizing clip against a second ngspice run at ss
puts "handcalc: output slew at the ss sizing clips"

test handcalc-3.1 {the clip testbench loads are the study files' rise clips at ss_100C_1v60, and twice them} -body {
    namespace eval ::handcalc {
        set result {}
        foreach {name element double} {lpflow_isobufsrc_8 ciso_r ciso_d lpflow_clkbufkapwr_4 ckap_r ckap_d} {
            set clip [study_clip $name]
            lappend result [dict get $clip corner] [dict get $clip edge] \
                [within [capacitance $element] [dict get $clip limit] 1e-6] \
                [within [capacitance $double] [expr {2.0 * [dict get $clip limit]}] 1e-6]
        }
        set result
    }
} -result {ss_100C_1v60 rise 1 1 ss_100C_1v60 rise 1 1}

test handcalc-3.2 {the clip testbench measures the ss header's slew between 20% and 80% of 1.6 V, derated by 1} -body {
    namespace eval ::handcalc {
        set header [::elcouple::kit::check sky130A ss_100C_1v60]
        set vdd [dict get [::elcouple::corners::get ss_100C_1v60] vdd]
        set text [deck clip]
        set result [list [dict get $header slew_derate_from_library]]
        foreach edge {rise fall} {
            set lower [format %.2f [expr {$vdd * [dict get $header slew_lower_threshold_pct_$edge] / 100.0}]]
            set upper [format %.2f [expr {$vdd * [dict get $header slew_upper_threshold_pct_$edge] / 100.0}]]
            lappend result $lower $upper \
                [regexp "v\\(iso[string index $edge 0]\\)=$lower $edge=1" $text] \
                [regexp "v\\(iso[string index $edge 0]\\)=$upper $edge=1" $text]
        }
        set result
    }
} -result {1.0 0.32 1.28 1 1 0.32 1.28 1 1}

test handcalc-3.3 {lpflow_isobufsrc_8 rising into its clip has a 1.5 ns slew within 0.2%} -body {
    namespace eval ::handcalc {
        set slew [dict get [benches] clip iso_rise]
        puts "handcalc: lpflow_isobufsrc_8 rise slew [ps $slew] ps at [ff [capacitance ciso_r]] fF ([pct $slew 1.5e-9])"
        within $slew 1.5e-9 $slewShare
    }
} -result 1

test handcalc-3.4 {lpflow_clkbufkapwr_4 rising into its clip has a 1.5 ns slew within 0.2%} -body {
    namespace eval ::handcalc {
        set slew [dict get [benches] clip kap_rise]
        puts "handcalc: lpflow_clkbufkapwr_4 rise slew [ps $slew] ps at [ff [capacitance ckap_r]] fF ([pct $slew 1.5e-9])"
        within $slew 1.5e-9 $slewShare
    }
} -result 1

test handcalc-3.5 {the falling edge at the clip and the rise into twice the clip both miss 1.5 ns} -body {
    namespace eval ::handcalc {
        set result {}
        foreach prefix {iso kap} {
            foreach kind {fall double} {
                set slew [dict get [benches] clip ${prefix}_$kind]
                puts "handcalc: $prefix $kind slew [ps $slew] ps ([pct $slew 1.5e-9])"
                lappend result [within $slew 1.5e-9 $slewShare]
            }
        }
        set result
    }
} -result {0 0 0 0}

# Failed testbench runs
puts "handcalc: testbench runs that cannot finish"

test handcalc-4.1 {a deck that prints no expected value fails} -body {
    set deck [list quiet "* no values\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n" {missing}]
    list [catch {::handcalc::simulate [list $deck] [file join [::tcltest::temporaryDirectory] handcalc-quiet]} message] \
        [string match {*quiet printed no missing*} $message]
} -cleanup {
    file delete -force [file join [::tcltest::temporaryDirectory] handcalc-quiet]
} -result {1 1}

test handcalc-4.2 {ngspice missing from PATH fails the run} -setup {
    set ::handcalc::path $::env(PATH)
    set ::env(PATH) [file join [::tcltest::temporaryDirectory] handcalc-nobin]
} -body {
    set deck [list nobin "* no ngspice\nr1 a 0 1\n.end\n" {value}]
    catch {::handcalc::simulate [list $deck] [file join [::tcltest::temporaryDirectory] handcalc-nobin-run]}
} -cleanup {
    set ::env(PATH) $::handcalc::path
    file delete -force [file join [::tcltest::temporaryDirectory] handcalc-nobin-run]
} -result 1

test handcalc-4.3 {a missing testbench and a study without a clip fail} -setup {
    set ::handcalc::saved $::handcalc::studies
    set ::handcalc::studies [::tcltest::temporaryDirectory]
    set channel [open [file join $::handcalc::studies nokit.study] w]
    puts $channel "cell nokit\narc A"
    close $channel
} -body {
    list [catch {::handcalc::deck nokit} message] [string match {*no testbench*} $message] \
        [catch {::handcalc::study_clip nokit} message] [string match {*no clip line*} $message]
} -cleanup {
    file delete [file join $::handcalc::studies nokit.study]
    set ::handcalc::studies $::handcalc::saved
} -result {1 1 1 1}

cleanupTests
