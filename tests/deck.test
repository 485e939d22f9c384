# Deck filling tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

proc scratchRoot {} {
    set root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    return [file join $root elcouple-deck-[pid]]
}

proc scratch {name} {
    set folder [file join [scratchRoot] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc window {start slewMax slewMin tau tail} {
    ::elcouple::deck::window [dict create start $start slew_max $slewMax \
        slew_min $slewMin tau $tau tail $tail]
}

# Template reading
puts "deck: template"

test deck-1.1 {a template is read from templates/ under the project root} -setup {
    set savedHome $::elcouple::home
    set ::elcouple::home [scratch home]
    file mkdir [file join $::elcouple::home templates]
    set channel [open [file join $::elcouple::home templates rc.sp] w]
    puts -nonewline $channel "RC title\nR1 a b @R@\n.end\n"
    close $channel
} -body {
    ::elcouple::deck::template rc
} -cleanup {
    set ::elcouple::home $savedHome
    file delete -force [scratchRoot]
} -result "RC title\nR1 a b @R@\n.end\n"

test deck-1.2 {a missing template errors naming its file} -setup {
    set savedHome $::elcouple::home
    set ::elcouple::home [scratch home]
} -body {
    ::elcouple::deck::template absent
} -cleanup {
    set ::elcouple::home $savedHome
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {*templates/absent.sp not found}

test deck-1.3 {a template name with a path errors} -body {
    ::elcouple::deck::template ../rules
} -returnCodes error -result {deck: bad template name "../rules"}

# Placeholder filling
puts "deck: fill"

test deck-2.1 {fill replaces every placeholder, repeated ones too} -body {
    ::elcouple::deck::fill "Load sweep\nR1 a b @R@\nC1 b 0 @C@\nR2 b c @R@\n" \
        {R 200 C 30f}
} -result "Load sweep\nR1 a b 200\nC1 b 0 30f\nR2 b c 200\n"

test deck-2.2 {fill does not fill inside a filled value} -body {
    ::elcouple::deck::fill "Title\n* @A@ @B@\n" {A @B@x B 1}
} -returnCodes error -result {deck: placeholder @B@ not filled}

test deck-2.3 {an unfilled placeholder errors naming it} -body {
    ::elcouple::deck::fill "Title\nR1 a b @R@\nC1 b 0 @LOAD@\n" {R 200}
} -returnCodes error -result {deck: placeholder @LOAD@ not filled}

test deck-2.4 {a key the template does not use errors naming it} -body {
    ::elcouple::deck::fill "Title\nR1 a b @R@\n" {R 200 SLEW 5p}
} -returnCodes error -result {deck: key SLEW is not used by the template}

test deck-2.5 {a first line that is a dot card is not a title} -body {
    ::elcouple::deck::fill ".param r=@R@\nR1 a b r\n" {R 200}
} -returnCodes error -match glob -result {deck: first line ".param r=200" is not a title line}

test deck-2.6 {an empty first line is not a title} -body {
    ::elcouple::deck::fill "  \nR1 a b @R@\n" {R 200}
} -returnCodes error -match glob -result {*is not a title line}

test deck-2.7 {values that are not a dict error} -body {
    ::elcouple::deck::fill "Title\nR1 a b @R@\n" {R 200 C}
} -returnCodes error -match glob -result {deck: values are not a dict*}

test deck-2.8 {a key with a non-word character errors} -body {
    ::elcouple::deck::fill "Title\nR1 a b @R@\n" {@R@ 200}
} -returnCodes error -result {deck: bad placeholder key "@R@"}

# Transient window
puts "deck: window"

test deck-3.1 {fast ff point: step held at the 0.5 ps floor} -body {
    set result [window 100e-12 5e-12 5e-12 2e-12 0]
    list [near [dict get $result stop] [expr {100e-12 + 5e-12 / 1.2 + 16e-12}]] \
        [expr {[dict get $result step] == 0.5e-12}]
} -result {1 1}

test deck-3.2 {slow ss point: step held at the 20 ps ceiling, stop past 19 ns} -body {
    set tau [expr {0.352e-12 * 5e3}]
    set result [window 1e-9 5e-9 5e-9 $tau 0]
    list [near [dict get $result stop] [expr {1e-9 + 5e-9 / 1.2 + 8 * $tau}]] \
        [expr {[dict get $result stop] > 19e-9}] \
        [expr {[dict get $result step] == 20e-12}]
} -result {1 1 1}

test deck-3.3 {a point between the clips with a tail} -body {
    set result [window 0.5e-9 400e-12 100e-12 200e-12 300e-12]
    list [near [dict get $result stop] 2.7333333333333333e-9] \
        [near [dict get $result step] 10e-12]
} -result {1 1}

test deck-3.4 {step follows the smaller of slew_min and tau, slew smaller} -body {
    near [dict get [window 1e-9 200e-12 80e-12 120e-12 0] step] 8e-12
} -result 1

test deck-3.5 {step follows the smaller of slew_min and tau, tau smaller} -body {
    near [dict get [window 1e-9 200e-12 120e-12 80e-12 0] step] 8e-12
} -result 1

test deck-3.6 {stop follows slew_max, not slew_min} -body {
    set wide [dict get [window 1e-9 600e-12 120e-12 80e-12 0] stop]
    set narrow [dict get [window 1e-9 120e-12 120e-12 80e-12 0] stop]
    near [expr {$wide - $narrow}] [expr {480e-12 / 1.2}]
} -result 1

test deck-3.7 {just under the floor is clipped to 0.5 ps} -body {
    expr {[dict get [window 1e-9 1e-9 4.9e-12 1e-9 0] step] == 0.5e-12}
} -result 1

test deck-3.8 {just over the floor is not clipped} -body {
    near [dict get [window 1e-9 1e-9 5.1e-12 1e-9 0] step] 0.51e-12
} -result 1

test deck-3.9 {just over the ceiling is clipped to 20 ps} -body {
    expr {[dict get [window 1e-9 1e-9 1e-9 200.1e-12 0] step] == 20e-12}
} -result 1

test deck-3.10 {just under the ceiling is not clipped} -body {
    near [dict get [window 1e-9 1e-9 1e-9 199.9e-12 0] step] 19.99e-12
} -result 1

test deck-3.11 {a missing key errors naming it} -body {
    ::elcouple::deck::window {start 1e-9 slew_max 1e-10 slew_min 1e-10 tail 0}
} -returnCodes error -result {deck: window key tau is missing}

test deck-3.12 {a zero slew errors naming the key} -body {
    window 1e-9 1e-10 0 1e-10 0
} -returnCodes error -match glob -result {deck: window key slew_min must be positive*}

test deck-3.13 {a negative tail errors naming the key} -body {
    window 1e-9 1e-10 1e-10 1e-10 -1e-12
} -returnCodes error -match glob -result {deck: window key tail must be non-negative*}

test deck-3.14 {a zero tail is accepted} -body {
    near [dict get [window 1e-9 1.2e-10 1e-10 1e-10 0] stop] 1.9e-9
} -result 1

test deck-3.15 {a garbled number errors naming the key} -body {
    window 1e-9 1e-10 1e-10 5ps 0
} -returnCodes error -result {deck: window key tau is not a number: "5ps"}

test deck-3.16 {an unknown key errors naming it} -body {
    ::elcouple::deck::window {start 1e-9 slew_max 1e-10 slew_min 1e-10 tau 1e-10 tail 0 load 1e-13}
} -returnCodes error -result {deck: window key load is not known}

test deck-3.17 {slew_min above slew_max errors} -body {
    window 1e-9 1e-10 2e-10 1e-10 0
} -returnCodes error -match glob -result {deck: window slew_min * exceeds slew_max *}

cleanupTests
