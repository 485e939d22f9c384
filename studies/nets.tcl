#!/usr/bin/env tclsh
# Net families of the studies

namespace eval ::nets {
    variable here [file dirname [file normalize [info script]]]
    variable kit sky130A
    variable corner ss_100C_1v60
    variable arc A
    variable inputSlew 100e-12

    # Magic names, rule tags and OpenRCX metal numbers of each routing layer
    # OpenRCX counts li1 as metal 1, so met2 is its metal 3. The across table
    # holds the same wire with the other layer's routing present.
    variable layers {
        met2 {
            resist {resist (allm2)/metal2}
            width {width allm2,m2fill (met2.1)}
            spacing {spacing allm2 allm2,obsm2,m2fill (met2.2)}
            metal 3
            across {table {Metal 3 UNDER 4} layer met3 side above}
        }
        met3 {
            resist {resist (allm3)/metal3}
            width {width allm3,m3fill (met3.1)}
            spacing {spacing allm3 allm3,obsm3,m3fill (met3.2)}
            metal 4
            across {table {Metal 4 OVER 3} layer met2 side below}
        }
    }
    variable spacings {min 1 double 2}

    # CIF units in one um, by the unit word of a scalefactor
    variable cifUnits {nanometers 1000 angstroms 10000}

    variable cells {
        lpflow_isobufsrc_8 {seed 7211 replaced 6211 judged 2164413 development long}
        lpflow_clkbufkapwr_4 {seed 7223 replaced 6223 judged 2164413 development long}
        lpflow_inputiso1p_1 {seed 7231 judged 8645a1c development short}
        lpflow_isobufsrckapwr_16 {seed 7241 judged 8645a1c development wide}
        lpflow_lsbuf_lh_isowell_4 {seed 7251 judged 8645a1c development long}
    }

    # Validation draws that judged a commit and were replaced, each kept as a set of its own
    # Commit e6f3c2a drew four validation nets on any layer and spacing, so these draws spread that way.
    variable oldDraws {
        lpflow_isobufsrc_8 {draw6211 {seed 6211 judged e6f3c2a spread any}}
        lpflow_clkbufkapwr_4 {draw6223 {seed 6223 judged e6f3c2a spread any}}
    }

    # The drive-1 cell reaches its 1.5 ns slew near 0.1 pF, so its nets stay near the shortest,
    # and the drive-16 cell stays below it up to the longest net, which its own set spans
    variable development {
        long {
            d1 {met2 min 250}
            d2 {met2 min 500}
            d3 {met2 min 850}
            d4 {met2 double 1100}
            d5 {met3 min 400}
            d6 {met3 min 800}
            d7 {met3 double 650}
        }
        wide {
            d1 {met2 min 300}
            d2 {met2 min 900}
            d3 {met2 min 1500}
            d4 {met2 double 1900}
            d5 {met3 min 600}
            d6 {met3 min 1300}
            d7 {met3 double 1800}
        }
        short {
            d1 {met2 min 205}
            d2 {met2 min 225}
            d3 {met2 min 240}
            d4 {met2 double 300}
            d5 {met3 min 210}
            d6 {met3 min 228}
            d7 {met3 double 280}
        }
    }
    variable developmentSlews {40 150 500}
    variable anyNets 4

    # Net lengths in um
    variable shortest 200
    variable longest 2000

    variable slewRange {60 400}
    variable validationSlews 2

    # Arrivals in victim transition times
    variable reach 1.5
    variable steps 8
    variable validationArrivals 12
    variable margin 0.02
    variable ciArrivals 8

    # Aggressor studies: victims as layer, spacing, aggressor count and length in um
    variable aggressorSeeds {
        lpflow_isobufsrc_8 {development 7311 validation 7321}
        lpflow_clkbufkapwr_4 {development 7313 validation 7323}
    }
    variable developmentVictims {
        e1 {met2 min 2 350}
        e2 {met3 min 2 500}
        e3 {met2 min 3 450}
        e4 {met3 double 3 600}
    }
    variable validationVictims {
        w1 {met2 2}
        w2 {met3 2}
        w3 {met2 3}
        w4 {met3 3}
    }
    variable victimCases 24
    variable aggressorSlews {40 500}
    variable ciCases 12

    # Driver studies: the cells along each row, named n1 onwards
    variable driverStudies {
        pair {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}
        row4 {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}
    }
    variable driverWire {met2 min}
    variable driverShare 0.9
    variable driverSeeds {development 7331 validation 7345}
    variable driverCases {
        development {pair 48 row4 24}
        validation {pair 16 row4 12}
    }
    variable driverDraws {
        draw7341 {seed 7341 judged {} cases {pair 16 row4 12}}
        draw7343 {seed 7343 judged 29aa6e6 cases {pair 16 row4 12}}
    }
    variable skewRange 600
    variable ciDriver {study pair cases 16}

    # Draws allowed per value before the draw is taken to be stuck
    variable drawLimit 10000

    variable numberPattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Paths of the kit's technology files
proc ::nets::kitFiles {} {
    variable kit
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    set tech [file join $root $kit libs.tech]
    return [dict create \
        magic [file join $tech magic $kit.tech] \
        rcx [file join $tech openlane rules.openrcx.$kit.nom.calibre]]
}

proc ::nets::Number {text path what} {
    variable numberPattern
    if {![regexp $numberPattern $text]} {
        error "nets: $path gives $what as '$text', not a number"
    }
    return [expr {double($text)}]
}

proc ::nets::Positive {text path what} {
    set value [Number $text $path $what]
    if {$value <= 0} {
        error "nets: $path gives $what as '$text', not a positive number"
    }
    return $value
}

proc ::nets::ReadLines {path} {
    if {![file isfile $path]} {
        error "nets: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Magic technology file
#
# Continued lines are joined and comments dropped, and each line keeps
# whether it started in the first column, because only those open and
# close sections.
proc ::nets::TechLines {path} {
    set lines {}
    set pending ""
    foreach line [ReadLines $path] {
        set line [string trimright $line \r]
        if {$pending ne ""} {
            set line "$pending [string trimleft $line]"
            set pending ""
        }
        if {[string index $line end] eq "\\"} {
            set pending [string range $line 0 end-1]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        lappend lines [list [expr {![string is space [string index $line 0]]}] $words $line]
    }
    return $lines
}

proc ::nets::TechSection {lines name path} {
    set inside 0
    set body {}
    foreach entry $lines {
        lassign $entry first words
        if {!$inside} {
            if {$first && $words eq [list $name]} {
                set inside 1
            }
            continue
        }
        if {$first && $words eq {end}} {
            return $body
        }
        lappend body $entry
    }
    if {$inside} {
        error "nets: $path has no end to its $name section"
    }
    error "nets: $path has no $name section"
}

# Lines of the block that a line KEYWORD VALUE opens, up to the next KEYWORD line
proc ::nets::TechBlock {lines keyword value path where} {
    set inside 0
    set body {}
    foreach entry $lines {
        set words [lindex $entry 1]
        if {[lindex $words 0] eq $keyword} {
            if {$inside} {
                return $body
            }
            set inside [expr {[lindex $words 1] eq $value}]
            continue
        }
        if {$inside} {
            lappend body $entry
        }
    }
    if {!$inside} {
        error "nets: $path has no '$keyword $value' block in $where"
    }
    return $body
}

# Value that follows the leading words of the one line that carries a tag
proc ::nets::TechRule {lines rule path} {
    set lead [lrange $rule 0 end-1]
    set tag [lindex $rule end]
    set found {}
    foreach entry $lines {
        lassign $entry first words line
        if {[lrange $words 0 [llength $lead]-1] eq $lead
                && ($tag eq "" || [string first $tag $line] >= 0)} {
            lappend found [lindex $words [llength $lead]]
        }
    }
    set text [string trim [join $rule]]
    if {[llength $found] == 0} {
        error "nets: $path has no rule '$text'"
    }
    if {[llength $found] > 1} {
        error "nets: $path has the rule '$text' [llength $found] times"
    }
    return [lindex $found 0]
}

# Sheet resistance, width and spacing of each layer from Magic's file
proc ::nets::magic {path} {
    variable layers
    variable cifUnits
    set lines [TechLines $path]

    # Find the typical resistances of the ngspice extraction
    set extract [TechBlock [TechSection $lines extract $path] style ngspice $path "its extract section"]
    set typical [TechBlock $extract variants (),(orig),(si) $path "its extract style ngspice"]

    # Find the DRC scale and the lambda of its CIF style
    set drc [TechSection $lines drc $path]
    set scale [Positive [TechRule $drc {scalefactor {}} $path] $path "the drc scalefactor"]
    set cifStyle [TechRule $drc {cifstyle {}} $path]
    set cif [TechBlock [TechSection $lines cifoutput $path] style $cifStyle $path "its cifoutput section"]
    set scaleLine [lsearch -inline -index {1 0} $cif scalefactor]
    lassign [lindex $scaleLine 1] keyword factor unit
    if {$scaleLine eq {} || ![dict exists $cifUnits $unit]} {
        error "nets: $path gives no scalefactor in nanometers or angstroms for the cifoutput style $cifStyle"
    }
    set lambda [Positive $factor $path "the cifoutput $cifStyle scalefactor"]
    set perUm [dict get $cifUnits $unit]

    # Convert each layer's rules to ohm per square and um
    # A DRC distance is in lambda / scalefactor, and one product and one division keep 140 at exactly 0.14.
    set wires {}
    dict for {layer names} $layers {
        set resist [dict get $names resist]
        set sheet [Positive [TechRule $typical [list {*}$resist {}] $path] $path "'[join $resist]'"]
        dict set wires $layer sheet [expr {$sheet / 1000.0}]
        foreach rule {width spacing} {
            set words [dict get $names $rule]
            set value [Positive [TechRule $drc $words $path] $path "the [lindex $words end] $rule"]
            dict set wires $layer $rule [expr {$value * $lambda / ($scale * $perUm)}]
        }
    }
    return $wires
}

# Rows of one OpenRCX table, checked against the Magic width of its layer
proc ::nets::RcxTable {lines table path layer width where} {
    set start [lsearch -exact $lines $table]
    if {$start < 0} {
        error "nets: $path has no table '$table' ($where)"
    }
    if {[lsearch -exact -start [expr {$start + 1}] $lines $table] >= 0} {
        error "nets: $path has the table '$table' twice"
    }

    # Check the table's header against the Magic width
    set header [lindex $lines $start+1]
    if {[lrange $header 0 1] ne {DIST count} || [lindex $header 3] ne "width" || [llength $header] != 5} {
        error "nets: $path table '$table' has no 'DIST count N width W' line: [join $header]"
    }
    set count [lindex $header 2]
    if {![string is integer -strict $count] || $count < 1} {
        error "nets: $path table '$table' gives a row count of '$count'"
    }
    set tableWidth [Positive [lindex $header 4] $path "the width of table '$table'"]
    if {abs($tableWidth - $width) > 1e-9} {
        error "nets: $path table '$table' is for width $tableWidth um, not the Magic minimum width $width um of $layer"
    }

    # Read the rows
    set rows {}
    set row {}
    set number [expr {$start + 2}]
    foreach row [lrange $lines $start+2 end] {
        incr number
        if {$row eq {END DIST}} {
            break
        }
        if {[llength $row] != 4} {
            error "nets: $path line $number in table '$table' is not 'spacing coupling ground resistance': [join $row]"
        }
        lappend rows [lmap word $row {Number $word $path "a value on line $number of table '$table'"}]
    }
    if {$row ne {END DIST}} {
        error "nets: $path table '$table' has no END DIST"
    }
    if {[llength $rows] != $count} {
        error "nets: $path table '$table' has [llength $rows] rows, not the $count its header gives"
    }
    return $rows
}

# Coupling and ground of the row at one spacing, in pF per um
proc ::nets::RcxRow {rows table path name wanted} {
    set match {}
    foreach row $rows {
        if {abs([lindex $row 0] - $wanted) < 1e-9} {
            set match $row
        }
    }
    if {$match eq {}} {
        error "nets: $path table '$table' has no row at the $name spacing $wanted um"
    }
    lassign $match -> coupling ground
    if {$coupling <= 0 || $ground <= 0} {
        error "nets: $path table '$table' gives no positive coupling and ground at $wanted um"
    }
    return [list $coupling $ground]
}

# Coupling and ground per um of each layer at its spacings from the OpenRCX rules
proc ::nets::rcx {path wires} {
    variable layers
    variable spacings
    set lines [lmap line [ReadLines $path] {regexp -all -inline {\S+} $line}]

    # Take the rows at the minimum spacing and twice it, in F per um
    dict for {layer names} $layers {
        set table "Metal [dict get $names metal] OVER 0"
        set rows [RcxTable $lines $table $path $layer [dict get $wires $layer width] "$layer over the substrate"]
        set spacing [dict get $wires $layer spacing]
        dict for {name factor} $spacings {
            lassign [RcxRow $rows $table $path $name [expr {$factor * $spacing}]] coupling ground
            dict set wires $layer coupling_$name [expr {$coupling * 1e-12}]
            dict set wires $layer ground_$name [expr {$ground * 1e-12}]
        }
    }
    return $wires
}

# Ground per um that the routing across each layer adds, at its spacings
#
# The across table's ground minus the OVER 0 ground is the coupling to the
# layer across, which the aggressor studies switch as one more aggressor.
proc ::nets::across {path wires} {
    variable layers
    variable spacings
    set lines [lmap line [ReadLines $path] {regexp -all -inline {\S+} $line}]

    dict for {layer names} $layers {
        set width [dict get $wires $layer width]
        set bare "Metal [dict get $names metal] OVER 0"
        set bareRows [RcxTable $lines $bare $path $layer $width "$layer over the substrate"]
        set covered [dict get $names across table]
        set where "$layer with [dict get $names across layer] [dict get $names across side]"
        set coveredRows [RcxTable $lines $covered $path $layer $width $where]

        # Subtract the grounds at the minimum spacing and twice it
        set spacing [dict get $wires $layer spacing]
        dict for {name factor} $spacings {
            set wanted [expr {$factor * $spacing}]
            set ground [lindex [RcxRow $bareRows $bare $path $name $wanted] 1]
            set total [lindex [RcxRow $coveredRows $covered $path $name $wanted] 1]
            if {$total <= $ground} {
                error "nets: $path table '$covered' gives no more ground than '$bare' at $wanted um"
            }
            dict set wires $layer across_$name [expr {($total - $ground) * 1e-12}]
        }
    }
    return $wires
}

proc ::nets::wires {{files {}}} {
    if {$files eq {}} {
        set files [kitFiles]
    }
    return [rcx [dict get $files rcx] [magic [dict get $files magic]]]
}

# Rv, Cv and Cx of one net, with one switching and one quiet neighbour
proc ::nets::net {wires layer spacing length} {
    set wire [dict get $wires $layer]
    set coupling [dict get $wire coupling_$spacing]
    set ground [dict get $wire ground_$spacing]
    return [dict create \
        rv [expr {[dict get $wire sheet] / [dict get $wire width] * $length}] \
        cv [expr {($ground + $coupling) * $length}] \
        cx [expr {$coupling * $length}]]
}

# Longest net whose Cv + 3 Cx stays within the limit
proc ::nets::longest {wires layer spacing limit} {
    variable longest
    set unit [net $wires $layer $spacing 1]
    set perUm [expr {[dict get $unit cv] + 3 * [dict get $unit cx]}]
    return [expr {min($longest, int(floor($limit / $perUm)))}]
}

# Smaller of the rise and fall limits
proc ::nets::clip {limits} {
    variable numberPattern
    set edge {}
    foreach candidate {rise fall} {
        if {![dict exists $limits $candidate]} {
            error "nets: no $candidate limit in '$limits'"
        }
        set value [dict get $limits $candidate]
        if {![regexp $numberPattern $value] || $value <= 0} {
            error "nets: the $candidate limit '$value' is not a positive number"
        }
        if {$edge eq {} || $value < [dict get $limits $edge]} {
            set edge $candidate
        }
    }
    return [dict create limit [dict get $limits $edge] edge $edge]
}

# Validation net with the largest Rv Cx
proc ::nets::ci {nets} {
    set best {}
    dict for {name net} $nets {
        if {[dict get $net set] ne "validation"} {
            continue
        }
        set product [expr {[dict get $net rv] * [dict get $net cx]}]
        if {$best eq {} || $product > $largest} {
            set best $name
            set largest $product
        }
    }
    if {$best eq {}} {
        error "nets: no validation net to pick the CI net from"
    }
    return $best
}

# Development arrivals
proc ::nets::grid {} {
    variable reach
    variable steps
    set grid {}
    for {set step -$steps} {$step <= $steps} {incr step} {
        lappend grid [expr {$reach * $step / double($steps)}]
    }
    return $grid
}

# Draw a cell's family: nets first, then slews, then arrivals
#
# SPREAD each draws one validation net on each layer and spacing, and any draws four nets
# whose layers and spacings are drawn too.
proc ::nets::family {wires limit seed {kind long} {spread each}} {
    variable layers
    variable spacings
    variable development
    variable developmentSlews
    variable anyNets
    variable shortest
    variable slewRange
    variable validationSlews
    variable reach
    variable validationArrivals
    variable margin
    variable drawLimit

    # Size each layer and spacing
    set lengths {}
    foreach layer [dict keys $layers] {
        foreach spacing [dict keys $spacings] {
            dict set lengths $layer $spacing [longest $wires $layer $spacing $limit]
        }
    }

    # Place the development nets
    set nets {}
    set planned [dict get $development $kind]
    dict for {name shape} $planned {
        lassign $shape layer spacing length
        set reachable [dict get $lengths $layer $spacing]
        if {$length > $reachable} {
            error "nets: development net $name ($layer $spacing $length um) is longer than $reachable um, where Cv + 3 Cx reaches the limit $limit F"
        }
        dict set nets $name [dict merge [dict create set development layer $layer spacing $spacing length $length] \
            [net $wires $layer $spacing $length]]
    }

    # List the layer and spacing of each validation net, or leave them to the draw
    set shapes {}
    switch -- $spread {
        each {
            foreach layer [dict keys $layers] {
                foreach spacing [dict keys $spacings] {
                    lappend shapes [list $layer $spacing]
                }
            }
        }
        any {
            set shapes [lrepeat $anyNets {}]
        }
        default {
            error "nets: spread '$spread' is not each or any"
        }
    }

    expr {srand($seed)}

    # Draw the validation nets, redrawing any repeat
    set taken [dict values $planned]
    set index 0
    foreach shape $shapes {
        incr index
        set tries 0
        while 1 {
            if {[incr tries] > $drawLimit} {
                error "nets: no new validation net after $drawLimit draws"
            }
            if {$shape eq {}} {
                set layer [lindex [dict keys $layers] [expr {int(rand() * [dict size $layers])}]]
                set spacing [lindex [dict keys $spacings] [expr {int(rand() * [dict size $spacings])}]]
            } else {
                lassign $shape layer spacing
            }
            set reachable [dict get $lengths $layer $spacing]
            set length [expr {$shortest + int(rand() * ($reachable - $shortest + 1))}]
            if {[list $layer $spacing $length] ni $taken} {
                break
            }
        }
        lappend taken [list $layer $spacing $length]
        dict set nets v$index [dict merge [dict create set validation layer $layer spacing $spacing length $length] \
            [net $wires $layer $spacing $length]]
    }

    # Draw the validation slews in whole ps
    lassign $slewRange low high
    set slews {}
    set tries 0
    while {[llength $slews] < $validationSlews} {
        if {[incr tries] > $drawLimit} {
            error "nets: no new validation slew after $drawLimit draws"
        }
        set slew [expr {$low + int(rand() * ($high - $low + 1))}]
        if {$slew ni $slews && $slew ni $developmentSlews} {
            lappend slews $slew
        }
    }

    # Draw the validation arrivals clear of the grid
    set grid [grid]
    set arrivals {}
    set tries 0
    while {[llength $arrivals] < $validationArrivals} {
        if {[incr tries] > $drawLimit} {
            error "nets: no new validation arrival after $drawLimit draws"
        }
        set arrival [format %.4f [expr {$reach * (2.0 * rand() - 1.0)}]]
        set near [expr {$arrival in $arrivals}]
        foreach point $grid {
            if {abs($arrival - $point) < $margin} {
                set near 1
            }
        }
        if {!$near} {
            lappend arrivals $arrival
        }
    }

    return [dict create lengths $lengths nets $nets slews $slews grid $grid arrivals $arrivals \
        ci [ci $nets] seed $seed]
}

proc ::nets::Digits {value} {
    return [format %.6g $value]
}

# Draw a replaced validation draw again as a set of its own, its nets named r FIRST onwards
proc ::nets::oldDraw {wires limit name plan {kind long} {first 1}} {
    set spread [dict get $plan spread]
    set family [family $wires $limit [dict get $plan seed] $kind $spread]
    set nets {}
    set index $first
    dict for {key net} [dict get $family nets] {
        if {[dict get $net set] ne "validation"} {
            continue
        }
        dict set net set $name
        dict set nets r$index $net
        incr index
    }
    return [dict create name $name seed [dict get $plan seed] judged [dict get $plan judged] spread $spread \
        nets $nets slews [dict get $family slews] arrivals [dict get $family arrivals]]
}

# Old draws of a cell in the order the study lists them
proc ::nets::oldDraws {wires limit cell {kind long}} {
    variable oldDraws
    set draws {}
    if {![dict exists $oldDraws $cell]} {
        return $draws
    }
    set first 1
    dict for {name plan} [dict get $oldDraws $cell] {
        set draw [oldDraw $wires $limit $name $plan $kind $first]
        incr first [dict size [dict get $draw nets]]
        lappend draws $draw
    }
    return $draws
}

# Text of a study file
proc ::nets::studyText {cell wires clip family replaced judged aggressors {draws {}}} {
    variable arc
    variable inputSlew
    variable corner
    variable developmentSlews
    variable ciArrivals
    set seed [dict get $family seed]

    set lines [list \
        "# Net study of $cell" \
        "# Generated by studies/nets.tcl from the kit's sky130A.tech and rules.openrcx.sky130A.nom.calibre," \
        "# and rewritten by rerunning it."]
    if {$replaced ne {}} {
        lappend lines \
            "# The validation draw uses seed $seed, one net on each layer and spacing. It replaced the seed" \
            "# $replaced draw, which first judged commit e6f3c2a, because the recrossing margin was then made to" \
            "# sample the aggressor's end, and that draw had replaced the first release's, whose slews an early" \
            "# probe had seen. The class rules were chosen on the development nets alone."
    } else {
        lappend lines \
            "# The validation draw uses seed $seed, one net on each layer and spacing. It was drawn after the" \
            "# class rules had been chosen on the development nets of lpflow_isobufsrc_8 and lpflow_clkbufkapwr_4."
    }
    lappend lines \
        [expr {$judged eq {} ? "# It has judged no commit yet." : "# It first judged commit $judged (make studies)."}]
    foreach draw $draws {
        set names [dict keys [dict get $draw nets]]
        lappend lines \
            "# The seed [dict get $draw seed] draw stays in as the set [dict get $draw name], nets [lindex $names 0] to\
                [lindex $names end], drawn on any layer and" \
            "# spacing as commit [dict get $draw judged] drew them. It is no longer unseen, so it judges nothing," \
            "# but make studies runs and reports it."
    }
    lappend lines \
        "cell $cell" \
        "arc $arc" \
        "input_slew $inputSlew" \
        "clip {corner $corner limit [Digits [dict get $clip limit]] edge [dict get $clip edge]}"

    lappend lines "wires \{"
    dict for {layer wire} $wires {
        set fields {}
        foreach key {sheet width spacing coupling_min ground_min coupling_double ground_double} {
            lappend fields $key [Digits [dict get $wire $key]]
        }
        foreach spacing {min double} {
            lappend fields longest_$spacing [dict get $family lengths $layer $spacing]
        }
        lappend lines "    $layer [list $fields]"
    }
    lappend lines "\}"

    set nets [dict get $family nets]
    foreach draw $draws {
        set nets [dict merge $nets [dict get $draw nets]]
    }
    lappend lines "nets \{"
    dict for {name net} $nets {
        set fields {}
        foreach key {set layer spacing length} {
            lappend fields $key [dict get $net $key]
        }
        foreach key {rv cv cx} {
            lappend fields $key [Digits [dict get $net $key]]
        }
        lappend lines "    $name [list $fields]"
    }
    lappend lines "\}"

    set developmentText [lmap slew $developmentSlews {string cat $slew e-12}]
    set validationText [lmap slew [dict get $family slews] {Digits [expr {$slew * 1e-12}]}]
    lappend lines \
        "development {slews [list $developmentText]}" \
        "validation {slews [list $validationText] seed $seed judged [list $judged]}"
    foreach draw $draws {
        set slews [lmap slew [dict get $draw slews] {Digits [expr {$slew * 1e-12}]}]
        lappend lines "[dict get $draw name] {slews [list $slews] seed [dict get $draw seed] judged [list [dict get $draw judged]]}"
    }
    lappend lines \
        "ci {net [dict get $family ci] arrivals $ciArrivals}" \
        "points $cell.points.csv" \
        "classes $cell.classes.csv" \
        "aggressors [list $aggressors]"
    return "[join $lines \n]\n"
}

# Text of a points file
proc ::nets::pointsText {family {draws {}}} {
    set lines {set,point,arrival}
    set index 0
    foreach arrival [dict get $family grid] {
        lappend lines "development,$index,[format %.4f $arrival]"
        incr index
    }
    set sets [list validation [dict get $family arrivals]]
    foreach draw $draws {
        lappend sets [dict get $draw name] [dict get $draw arrivals]
    }
    foreach {set arrivals} $sets {
        set index 0
        foreach arrival $arrivals {
            lappend lines "$set,$index,[format %.4f $arrival]"
            incr index
        }
    }
    return "[join $lines \n]\n"
}

# Rv, Cv and one Cx per aggressor of a victim whose neighbours all switch
#
# Two aggressors are the same-layer neighbours, and a third is the wire
# across, whose coupling is taken out of the ground of the across table.
proc ::nets::victim {wires layer spacing length count} {
    variable layers
    if {$count ni {2 3}} {
        error "nets: a victim has 2 or 3 aggressors, not '$count'"
    }
    set wire [dict get $wires $layer]
    set cx [expr {[dict get $wire coupling_$spacing] * $length}]
    set aggressors [dict create left [dict create cx $cx] right [dict create cx $cx]]
    if {$count == 3} {
        dict set aggressors [dict get $layers $layer across side] \
            [dict create cx [expr {[dict get $wire across_$spacing] * $length}]]
    }
    return [dict create \
        rv [expr {[dict get $wire sheet] / [dict get $wire width] * $length}] \
        cv [expr {[dict get $wire ground_$spacing] * $length}] \
        aggressors $aggressors]
}

proc ::nets::Coupled {victim} {
    set total 0.0
    dict for {name aggressor} [dict get $victim aggressors] {
        set total [expr {$total + [dict get $aggressor cx]}]
    }
    return $total
}

# Longest victim whose Cv + 3 sum Cx stays within the limit
proc ::nets::reach {wires layer spacing count limit} {
    variable longest
    set unit [victim $wires $layer $spacing 1 $count]
    set perUm [expr {[dict get $unit cv] + 3 * [Coupled $unit]}]
    return [expr {min($longest, int(floor($limit / $perUm)))}]
}

# Two-aggressor validation victim with the largest Rv sum Cx
proc ::nets::ciVictim {victims} {
    set best {}
    dict for {name victim} $victims {
        if {[dict get $victim set] ne "validation" || [dict size [dict get $victim aggressors]] != 2} {
            continue
        }
        set product [expr {[dict get $victim rv] * [Coupled $victim]}]
        if {$best eq {} || $product > $largest} {
            set best $name
            set largest $product
        }
    }
    if {$best eq {}} {
        error "nets: no two-aggressor validation victim to pick the CI victim from"
    }
    return $best
}

# One case: arrival, slew and direction of each aggressor
proc ::nets::aggressorCase {names} {
    variable reach
    variable aggressorSlews
    lassign $aggressorSlews low high
    set case {}
    foreach name $names {
        set arrival [format %.4f [expr {$reach * (2.0 * rand() - 1.0)}]]
        set slew [expr {$low + int(rand() * ($high - $low + 1))}]
        set direction [expr {rand() < 0.5 ? "same" : "opposite"}]
        dict set case $name [dict create arrival $arrival slew $slew direction $direction]
    }
    return $case
}

# Refuse cases that never mix the directions or never keep them alike
#
# The draw is not repeated, so that a seed always gives the cases it gave.
proc ::nets::directions {name cases} {
    set mixed 0
    set alike 0
    foreach case $cases {
        set seen [lsort -unique [lmap {aggressor draw} $case {dict get $draw direction}]]
        if {[llength $seen] > 1} {
            set mixed 1
        } else {
            set alike 1
        }
    }
    if {!$mixed} {
        error "nets: victim $name has no case with its aggressors switching in opposite directions"
    }
    if {!$alike} {
        error "nets: victim $name has no case with all its aggressors switching in one direction"
    }
}

# Draw a cell's aggressor study: validation victims and their cases, then development cases
proc ::nets::aggressorFamily {wires limit seeds} {
    variable layers
    variable spacings
    variable developmentVictims
    variable validationVictims
    variable victimCases
    variable shortest
    variable drawLimit

    # Size each layer, spacing and aggressor count
    set reaches {}
    foreach layer [dict keys $layers] {
        foreach spacing [dict keys $spacings] {
            foreach count {2 3} {
                dict set reaches $layer $spacing $count [reach $wires $layer $spacing $count $limit]
            }
        }
    }

    # Place the development victims
    set victims {}
    dict for {name shape} $developmentVictims {
        lassign $shape layer spacing count length
        set reachable [dict get $reaches $layer $spacing $count]
        if {$length > $reachable} {
            error "nets: development victim $name ($layer $spacing, $count aggressors, $length um) is longer than $reachable um, where Cv + 3 sum Cx reaches the limit $limit F"
        }
        dict set victims $name [dict merge [dict create set development layer $layer spacing $spacing length $length] \
            [victim $wires $layer $spacing $length $count]]
    }

    expr {srand([dict get $seeds validation])}

    # Draw each validation victim's spacing and length, redrawing a development shape
    set taken [dict values $developmentVictims]
    dict for {name shape} $validationVictims {
        lassign $shape layer count
        set tries 0
        while 1 {
            if {[incr tries] > $drawLimit} {
                error "nets: no new validation victim after $drawLimit draws"
            }
            set spacing [lindex [dict keys $spacings] [expr {int(rand() * [dict size $spacings])}]]
            set reachable [dict get $reaches $layer $spacing $count]
            if {$reachable < $shortest} {
                error "nets: $layer at $spacing spacing with $count aggressors reaches $reachable um, short of $shortest um"
            }
            set length [expr {$shortest + int(rand() * ($reachable - $shortest + 1))}]
            if {[list $layer $spacing $count $length] ni $taken} {
                break
            }
        }
        lappend taken [list $layer $spacing $count $length]
        dict set victims $name [dict merge [dict create set validation layer $layer spacing $spacing length $length] \
            [victim $wires $layer $spacing $length $count]]
    }

    # Draw the validation cases after the victims, then the development cases
    set cases {}
    foreach set {validation development} {
        if {$set eq "development"} {
            expr {srand([dict get $seeds development])}
        }
        dict for {name victim} $victims {
            if {[dict get $victim set] ne $set} {
                continue
            }
            set drawn {}
            for {set index 0} {$index < $victimCases} {incr index} {
                lappend drawn [aggressorCase [dict keys [dict get $victim aggressors]]]
            }
            directions $name $drawn
            dict set cases $name $drawn
        }
    }

    # Keep the cases in victim order
    set ordered {}
    foreach name [dict keys $victims] {
        dict set ordered $name [dict get $cases $name]
    }
    return [dict create reaches $reaches victims $victims cases $ordered seeds $seeds ci [ciVictim $victims]]
}

# Text of an aggressor study file
proc ::nets::aggressorText {cell wires clip family} {
    variable layers
    variable corner
    variable victimCases
    variable ciCases
    set seeds [dict get $family seeds]

    set lines [list \
        "# Aggressor study of $cell" \
        "# Generated by studies/nets.tcl from the kit's sky130A.tech and rules.openrcx.sky130A.nom.calibre," \
        "# and rewritten by rerunning it." \
        "# The validation victims and their cases are drawn with seed [dict get $seeds validation], and the" \
        "# development cases with seed [dict get $seeds development]. These draws first judged commit 2c2f767 (make studies)." \
        "# Across capacitances are the ground of the table with the other layer present (Metal 3 UNDER 4" \
        "# for met2, Metal 4 OVER 3 for met3) less the ground of the OVER 0 table." \
        "cell $cell" \
        "clip {corner $corner limit [Digits [dict get $clip limit]] edge [dict get $clip edge]}"]

    lappend lines "wires \{"
    dict for {layer wire} $wires {
        set fields {}
        foreach key {sheet width spacing coupling_min ground_min coupling_double ground_double across_min across_double} {
            lappend fields $key [Digits [dict get $wire $key]]
        }
        lappend fields across [dict get $layers $layer across side]
        foreach spacing {min double} {
            foreach count {2 3} {
                lappend fields longest_${spacing}_$count [dict get $family reaches $layer $spacing $count]
            }
        }
        lappend lines "    $layer [list $fields]"
    }
    lappend lines "\}"

    lappend lines "victims \{"
    dict for {name victim} [dict get $family victims] {
        set fields {}
        foreach key {set layer spacing length} {
            lappend fields $key [dict get $victim $key]
        }
        foreach key {rv cv} {
            lappend fields $key [Digits [dict get $victim $key]]
        }
        set aggressors {}
        dict for {aggressor values} [dict get $victim aggressors] {
            lappend aggressors $aggressor [list cx [Digits [dict get $values cx]]]
        }
        lappend fields aggressors $aggressors
        lappend lines "    $name [list $fields]"
    }
    lappend lines "\}"

    lappend lines \
        "development {seed [dict get $seeds development] cases $victimCases}" \
        "validation {seed [dict get $seeds validation] cases $victimCases}" \
        "ci {victim [dict get $family ci] cases $ciCases}" \
        "cases $cell.aggressors.csv" \
        "classes $cell.aggressors.classes.csv"
    return "[join $lines \n]\n"
}

# Text of an aggressor cases file
proc ::nets::aggressorCasesText {family} {
    set lines {victim,case,aggressor,arrival,slew_ps,direction}
    dict for {name cases} [dict get $family cases] {
        set index 0
        foreach case $cases {
            dict for {aggressor draw} $case {
                lappend lines [join [list $name $index $aggressor \
                    [dict get $draw arrival] [dict get $draw slew] [dict get $draw direction]] ,]
            }
            incr index
        }
    }
    return "[join $lines \n]\n"
}

# Rv and Cv of each net of a row, and Cx of each adjacent pair
#
# Each end net has a quiet neighbour on its outer side, whose coupling counts in Cv.
proc ::nets::row {wires layer spacing length cells} {
    set wire [dict get $wires $layer]
    set coupling [dict get $wire coupling_$spacing]
    set ground [dict get $wire ground_$spacing]
    set rv [expr {[dict get $wire sheet] / [dict get $wire width] * $length}]
    set last [expr {[llength $cells] - 1}]
    set nets {}
    set couplings {}
    set index 0
    foreach cell $cells {
        set quiet [expr {($index == 0) + ($index == $last)}]
        set name n[expr {$index + 1}]
        dict set nets $name [dict create cell $cell rv $rv cv [expr {($ground + $quiet * $coupling) * $length}]]
        if {$index > 0} {
            lappend couplings [list n$index $name [expr {$coupling * $length}]]
        }
        incr index
    }
    return [dict create nets $nets couplings $couplings]
}

# Longest row in which every net's Cv + 3 sum Cx stays within its own cell's limit
proc ::nets::rowReach {wires layer spacing cells clips} {
    variable longest
    set unit [row $wires $layer $spacing 1 $cells]
    set shortest {}
    dict for {name net} [dict get $unit nets] {
        set cell [dict get $net cell]
        if {![dict exists $clips $cell limit]} {
            error "nets: no clip limit for $cell, which drives $name"
        }
        set coupled 0.0
        foreach coupling [dict get $unit couplings] {
            if {$name in [lrange $coupling 0 1]} {
                set coupled [expr {$coupled + [lindex $coupling 2]}]
            }
        }
        set perUm [expr {[dict get $net cv] + 3 * $coupled}]
        set reachable [expr {min($longest, int(floor([dict get $clips $cell limit] / $perUm)))}]
        if {$shortest eq {} || $reachable < $shortest} {
            set shortest $reachable
        }
    }
    return $shortest
}

# One case: output edge and input skew in ps of each net, n1 at zero skew
proc ::nets::driverCase {names} {
    variable skewRange
    set case {}
    foreach name $names {
        set edge [expr {rand() < 0.5 ? "rise" : "fall"}]
        if {$name eq [lindex $names 0]} {
            set skew 0
        } else {
            set skew [expr {-$skewRange + int(rand() * (2 * $skewRange + 1))}]
        }
        dict set case $name [dict create edge $edge skew $skew]
    }
    return $case
}

# Size the driver studies and draw their cases
proc ::nets::driverFamily {wires clips} {
    variable driverStudies
    variable driverWire
    variable driverShare
    variable driverSeeds
    variable driverCases
    variable driverDraws
    lassign $driverWire layer spacing

    # Place each row at a round length below its shortest reach
    set studies {}
    dict for {study cells} $driverStudies {
        set reachable [rowReach $wires $layer $spacing $cells $clips]
        set length [expr {10 * int(round($driverShare * $reachable / 10.0))}]
        if {$length > $reachable || $length < 10} {
            error "nets: driver study $study reaches $reachable um, too short for a round length"
        }
        dict set studies $study [dict merge [dict create layer $layer spacing $spacing length $length reach $reachable] \
            [row $wires $layer $spacing $length $cells]]
    }

    # Draw each set with its own seed, the replaced draws last
    set sets {}
    foreach set {development validation} {
        dict set sets $set [list [dict get $driverSeeds $set] [dict get $driverCases $set]]
    }
    dict for {set draw} $driverDraws {
        dict set sets $set [list [dict get $draw seed] [dict get $draw cases]]
    }
    set cases {}
    dict for {set plan} $sets {
        lassign $plan seed counts
        expr {srand($seed)}
        dict for {study count} $counts {
            set names [dict keys [dict get $studies $study nets]]
            set drawn {}
            for {set index 0} {$index < $count} {incr index} {
                lappend drawn [driverCase $names]
            }
            dict set cases $study $set $drawn
        }
    }
    return [dict create studies $studies cases $cases]
}

# Text of the driver study file
proc ::nets::driverText {clips family} {
    variable corner
    variable driverSeeds
    variable driverCases
    variable driverDraws
    variable ciDriver

    lassign [lmap {set draw} $driverDraws {dict get $draw seed}] first second
    set lines [list \
        "# Coupled driver studies" \
        "# Generated by studies/nets.tcl from the kit's sky130A.tech and rules.openrcx.sky130A.nom.calibre," \
        "# and rewritten by rerunning it." \
        "# The development cases are drawn with seed [dict get $driverSeeds development] and the validation cases with" \
        "# seed [dict get $driverSeeds validation]. The validation draw replaced two earlier ones. The seed $first draw" \
        "# was run at CI scope before the glitch on driven neighbours and the recrossing guard of these" \
        "# studies were chosen. The seed $second draw judged commit 29aa6e6 and found nets switching" \
        "# together in one direction that the development cases did not hold (-20%). The development cases" \
        "# were then tripled for the pair and doubled for the row, and on them the glitch on a neighbour" \
        "# was cut at its own start, the solvers held g to the brackets, and a net leaning on a neighbour" \
        "# that starts off its rail joined the non-zero start class. The current draws first judged commit 2c2f767 (make studies)." \
        "# The two replaced draws stay in as the sets [join [dict keys $driverDraws] { and }]. They are no longer unseen," \
        "# so they judge nothing, but make studies runs and reports them."]

    set clipText {}
    dict for {cell clip} $clips {
        lappend clipText $cell [list corner $corner limit [Digits [dict get $clip limit]] edge [dict get $clip edge]]
    }
    lappend lines "clip [list $clipText]"

    lappend lines "studies \{"
    dict for {study row} [dict get $family studies] {
        set nets {}
        dict for {name net} [dict get $row nets] {
            lappend nets $name [list cell [dict get $net cell] rv [Digits [dict get $net rv]] cv [Digits [dict get $net cv]]]
        }
        set couplings [lmap coupling [dict get $row couplings] {
            lassign $coupling first second cx
            list $first $second [Digits $cx]
        }]
        set fields [list layer [dict get $row layer] spacing [dict get $row spacing] length [dict get $row length] \
            nets $nets couplings $couplings]
        lappend lines "    $study [list $fields]"
    }
    lappend lines "\}"

    foreach set {development validation} {
        lappend lines "$set {seed [dict get $driverSeeds $set] cases [list [dict get $driverCases $set]]}"
    }
    dict for {set draw} $driverDraws {
        lappend lines "$set {seed [dict get $draw seed] cases [list [dict get $draw cases]] judged [list [dict get $draw judged]]}"
    }
    lappend lines "ci [list $ciDriver]" "cases drivers.csv" "classes drivers.classes.csv"
    return "[join $lines \n]\n"
}

# Text of the driver cases file
proc ::nets::driverCasesText {family} {
    set lines {study,set,case,net,edge,skew_ps}
    dict for {study sets} [dict get $family cases] {
        dict for {set cases} $sets {
            set index 0
            foreach case $cases {
                dict for {name draw} $case {
                    lappend lines [join [list $study $set $index $name [dict get $draw edge] [dict get $draw skew]] ,]
                }
                incr index
            }
        }
    }
    return "[join $lines \n]\n"
}

# Rise and fall limits of each cell, measured by the product's sizing sweep
proc ::nets::limits {cells} {
    variable kit
    variable corner
    variable arc
    variable inputSlew
    set study [dict create arc $arc input_slew $inputSlew rv 1 cv 1e-15 cx 1e-15]
    set decks {}
    set contexts {}
    foreach cell $cells {
        foreach edge {rise fall} {
            set context [::elcouple::couple::context $kit $corner $cell $study $edge]
            dict set contexts $cell $edge $context
            lappend decks [::elcouple::couple::loadsweep $context $cell.$edge.sizing \
                $::elcouple::couple::sizingLoads $::elcouple::couple::sizingResistance]
        }
    }
    set results [::elcouple::run::sessions $decks]

    set limits {}
    foreach cell $cells {
        foreach edge {rise fall} {
            set sized [::elcouple::couple::sizing [dict get $results $cell.$edge.sizing] \
                [dict get $contexts $cell $edge levels]]
            dict set limits $cell $edge [dict get $sized limit]
        }
    }
    return $limits
}

# Corner folders of a build that hold a couple stage record
proc ::nets::RecordFolders {build} {
    if {![file isdirectory $build]} {
        error "nets: no build folder $build"
    }
    set corners {}
    foreach folder [lsort [glob -nocomplain -type d -directory $build *]] {
        if {![file isdirectory [file join $folder couple]]} {
            continue
        }
        set corner [file tail $folder]
        if {[catch {::elcouple::corners::get $corner}]} {
            error "nets: $folder holds a couple stage record, but $corner is no known corner"
        }
        dict set corners $corner [file join $folder couple]
    }
    if {[dict size $corners] == 0} {
        error "nets: $build holds no CORNER/couple folder of a make datasheet run"
    }
    return $corners
}

# Revision of the run, from the run record of every report it wrote
proc ::nets::RunRevision {build corners} {
    set revisions {}
    foreach corner [dict keys $corners] {
        set reports [lsort [glob -nocomplain -type f -directory [file join $build $corner reports] *.txt]]
        if {[llength $reports] == 0} {
            error "nets: $build/$corner/reports holds no report, whose run record gives the revision of the run"
        }
        foreach report $reports {
            set channel [open $report]
            set text [read $channel]
            close $channel
            if {![regexp -line {^\s*revision\s+(\S+)\s*$} $text -> revision]} {
                error "nets: $report gives no revision in its run record"
            }
            if {$revision ni $revisions} {
                lappend revisions $revision
            }
        }
    }
    if {[llength $revisions] != 1} {
        error "nets: the reports in $build give the revisions [join $revisions {, }], not those of one tree"
    }
    return [lindex $revisions 0]
}

# Record files of one corner: each cell's, each cell's with several aggressors, and the driven nets'
proc ::nets::RecordFiles {folder} {
    set files [dict create cells {} aggressors {} drivers {}]
    foreach path [lsort [glob -nocomplain -type f -directory $folder *.csv]] {
        set name [file tail $path]
        if {$name eq "drivers.csv"} {
            dict set files drivers $path
        } elseif {[string match *.aggressors.csv $name]} {
            dict set files aggressors [string range $name 0 end-15] $path
        } else {
            dict set files cells [file rootname $name] $path
        }
    }
    if {[dict get $files drivers] eq ""} {
        error "nets: $folder has no drivers.csv, which every run writes"
    }
    return $files
}

# Match the validation rows of one record against the planned cases
#
# PLANNED maps each case's key, its columns normalised, to a command that names how a row's
# own inputs differ from the case, or gives nothing. The rows come back in planned order, each
# with its key columns as the record writes them, then its class and the class at each slew
# threshold.
proc ::nets::MatchRecord {path rows kind corner owner planned columns} {
    set found {}
    set index 1
    foreach row $rows {
        incr index
        set where "$path line $index"
        if {[dict get $row corner] ne $corner || ($kind ne "drivers" && [dict get $row cell] ne $owner)} {
            error "nets: $where is a row of [dict get $row cell] at [dict get $row corner], not of $owner at $corner"
        }
        if {[dict get $row set] ne "validation"} {
            error "nets: $where holds a [dict get $row set] case, outside the CI plan"
        }
        set written [lmap column $columns {dict get $row $column}]
        set key [lmap column $columns value $written {
            if {$column eq "aggressor_slew_ps" && [string is double -strict $value]} {
                format %.3f $value
            } else {
                set value
            }
        }]
        if {![dict exists $planned $key]} {
            error "nets: $where holds the case [join $written ,], outside the CI plan of $owner"
        }
        if {[dict exists $found $key]} {
            error "nets: $where holds the case [join $written ,] a second time"
        }
        set mismatch [{*}[dict get $planned $key] $row]
        if {$mismatch ne ""} {
            error "nets: $where holds the case [join $written ,] with $mismatch, outside the CI plan of $owner"
        }
        dict set found $key [concat [list $corner] $written \
            [lmap column {class slew_lower_class slew_upper_class} {dict get $row $column}]]
    }

    set missing [lmap key [dict keys $planned] {expr {[dict exists $found $key] ? [continue] : [join $key ,]}}]
    if {[llength $missing]} {
        error "nets: $path lacks [llength $missing] of the planned CI cases of $owner, first [lindex $missing 0]"
    }
    return [lmap key [dict keys $planned] {dict get $found $key}]
}

# How a row's arrival differs from the planned one, in transition times
proc ::nets::ArrivalMismatch {arrival row} {
    set value [dict get $row arrival_tv]
    if {![string is double -strict $value] || abs($value - $arrival) > 1e-9} {
        return "arrival_tv $value, not $arrival"
    }
    return ""
}

# How a row's aggressors differ from those of the planned case
proc ::nets::AggressorMismatch {case row} {
    set index 0
    dict for {name draw} $case {
        incr index
        set arrival [dict get $row a${index}_arrival_tv]
        if {[dict get $row a${index}_name] ne $name || [dict get $row a${index}_direction] ne [dict get $draw direction]
                || ![string is double -strict $arrival] || abs($arrival - [dict get $draw arrival]) > 1e-9} {
            return "aggressor $index [dict get $row a${index}_name] [dict get $row a${index}_direction] at $arrival,\
                not $name [dict get $draw direction] at [dict get $draw arrival]"
        }
    }
    if {[dict get $row aggressor_count] ne $index} {
        return "[dict get $row aggressor_count] aggressors, not $index"
    }
    return ""
}

# How a driven net's row differs from its planned edge and skew in ps
proc ::nets::DriverMismatch {edge skew row} {
    set value [dict get $row skew_ps]
    if {[dict get $row edge] ne $edge || ![string is double -strict $value] || abs($value - $skew) > 5e-4} {
        return "edge [dict get $row edge] and skew $value ps, not $edge and $skew ps"
    }
    return ""
}

# Class rows of one net study's CI cases at every corner that ran the cell
proc ::nets::SingleClasses {cell body records} {
    set rows {}
    dict for {corner record} $records {
        if {![dict exists $record cells $cell]} {
            continue
        }
        set planned {}
        dict for {net entry} [::elcouple::study::plan $body ci] {
            foreach edge $::elcouple::couple::edges {
                foreach slew [dict get $entry slews] {
                    foreach direction $::elcouple::couple::directions {
                        set point 0
                        foreach arrival [dict get $entry arrivals] {
                            dict set planned [list $edge $net [format %.3f [expr {$slew * 1e12}]] $direction $point] \
                                [list ::nets::ArrivalMismatch $arrival]
                            incr point
                        }
                    }
                }
            }
        }
        set path [dict get $record cells $cell]
        lappend rows {*}[MatchRecord $path [::elcouple::csv::read_stage $path] single $corner $cell $planned \
            {edge net aggressor_slew_ps direction point}]
    }
    return $rows
}

# Class rows of one aggressor study's CI cases at every corner that ran the cell
proc ::nets::AggressorClasses {cell body records} {
    set rows {}
    dict for {corner record} $records {
        if {![dict exists $record cells $cell]} {
            continue
        }
        if {![dict exists $record aggressors $cell]} {
            error "nets: the $corner record of $cell has no $cell.aggressors.csv"
        }
        set planned {}
        dict for {victim entry} [::elcouple::study::aggressor_plan $body ci] {
            foreach edge $::elcouple::couple::edges {
                set point 0
                foreach case [dict get $entry cases] {
                    dict set planned [list $edge $victim $point] [list ::nets::AggressorMismatch $case]
                    incr point
                }
            }
        }
        set path [dict get $record aggressors $cell]
        lappend rows {*}[MatchRecord $path [::elcouple::csv::read_stage $path aggressors] aggressors $corner $cell \
            $planned {edge net point}]
    }
    return $rows
}

# Class rows of the driver studies' CI cases at every corner that ran all their cells
proc ::nets::DriverClasses {body records} {
    set rows {}
    dict for {corner record} $records {
        set planned {}
        dict for {study cases} [::elcouple::study::driver_plan $body ci] {
            set cells [lmap {net wire} [dict get $body studies $study nets] {dict get $wire cell}]
            if {[llength [lmap cell $cells {expr {[dict exists $record cells $cell] ? [continue] : $cell}}]]} {
                continue
            }
            foreach case $cases {
                dict for {net draw} [dict get $case nets] {
                    set skew [format %.3f [expr {[dict get $draw skew] * 1e12}]]
                    dict set planned [list $study [dict get $case case] $study.$net] \
                        [list ::nets::DriverMismatch [dict get $draw edge] $skew]
                }
            }
        }
        set path [dict get $record drivers]
        set stage [::elcouple::csv::read_stage $path drivers]
        foreach row $stage {
            lassign [split [dict get $row net] .] study net
            if {[dict get $row study] ne $study} {
                error "nets: $path gives the net [dict get $row net] for study [dict get $row study]"
            }
        }
        foreach row [MatchRecord $path $stage drivers $corner drivers $planned {study point net}] {
            lassign $row corner study point net
            lappend rows [concat [list $corner $study $point [lindex [split $net .] 1]] [lrange $row 4 end]]
        }
    }
    return $rows
}

# Text of a class list
proc ::nets::classText {kind owner revision rows} {
    set headers {
        single corner,edge,net,aggressor_slew_ps,direction,point,class,slew_lower_class,slew_upper_class
        aggressors corner,edge,net,point,class,slew_lower_class,slew_upper_class
        drivers corner,study,point,net,class,slew_lower_class,slew_upper_class
    }
    set what [dict get {single "net study" aggressors "aggressor study" drivers "driver studies"} $kind]
    set lines [list \
        "# Classes of the CI validation cases of the $what of $owner" \
        "# Generated by studies/nets.tcl from the couple stage's record of a CI-scope run (make datasheet)" \
        "# of revision $revision, and rewritten by running make datasheet and then" \
        "# tclsh studies/nets.tcl classes build, in the commit that changes the model." \
        [dict get $headers $kind]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    return "[join $lines \n]\n"
}

# Class lists of every study in FOLDER from the records in BUILD, as pairs of path and text
#
# Nothing is written here, so that a record that fails leaves every list as it was.
proc ::nets::classLists {build folder} {
    set corners [RecordFolders $build]
    set revision [RunRevision $build $corners]
    set records {}
    dict for {corner couple} $corners {
        dict set records $corner [RecordFiles $couple]
    }

    # Refuse a record of a cell without a study, or of several aggressors without their cell
    set cells [lmap path [lsort [glob -nocomplain -type f -directory $folder *.study]] {
        expr {[file tail $path] eq "drivers.study" ? [continue] : [file rootname [file tail $path]]}
    }]
    dict for {corner record} $records {
        foreach cell [dict keys [dict get $record cells]] {
            if {$cell ni $cells} {
                error "nets: [dict get $record cells $cell] is the record of $cell, which has no study in $folder"
            }
        }
        foreach cell [dict keys [dict get $record aggressors]] {
            if {![dict exists $record cells $cell]} {
                error "nets: [dict get $record aggressors $cell] has no record of $cell beside it"
            }
        }
    }

    set lists {}
    foreach cell $cells {
        set body [::elcouple::study::load [file join $folder $cell.study]]
        set rows [SingleClasses $cell $body $records]
        if {[llength $rows] == 0} {
            error "nets: no corner folder of $build holds a record of $cell"
        }
        lappend lists [dict get $body classes] [classText single $cell $revision $rows]

        set several [dict get $body aggressors]
        if {![dict exists $several file]} {
            dict for {corner record} $records {
                if {[dict exists $record aggressors $cell]} {
                    error "nets: [dict get $record aggressors $cell] is a record of several aggressors of $cell, which has no aggressor study"
                }
            }
            continue
        }
        set victims [::elcouple::study::aggressors [file join $folder [dict get $several file]]]
        set rows [AggressorClasses $cell $victims $records]
        lappend lists [dict get $victims classes] [classText aggressors $cell $revision $rows]
    }

    set body [::elcouple::study::drivers [file join $folder drivers.study]]
    set rows [DriverClasses $body $records]
    if {[llength $rows] == 0} {
        error "nets: no corner folder of $build ran every cell of the CI driver study [dict get $body ci study]"
    }
    lappend lists [dict get $body classes] [classText drivers [join [dict keys [dict get $body studies]] { and }] \
        $revision $rows]
    return $lists
}

proc ::nets::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write the class list of every study from the records of a make datasheet run in BUILD
proc ::nets::classesMain {arguments} {
    variable here
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh studies/nets.tcl classes BUILD"
        return 2
    }
    set build [file normalize [lindex $arguments 0]]
    lappend ::auto_path [file join [file dirname $here] lib]
    package require elcouple
    puts "nets: classes of the CI validation cases from the records in $build"
    if {[catch {classLists $build $here} lists]} {
        puts stderr $lists
        return 1
    }
    foreach {path text} $lists {
        Write $path $text
        puts "nets: wrote $path, [expr {[llength [split $text \n]] - 6}] cases"
    }
    return 0
}

proc ::nets::main {arguments} {
    variable here
    variable cells
    variable corner
    variable aggressorSeeds
    variable driverStudies
    package require cmdline
    fconfigure stdout -buffering line
    if {[lindex $arguments 0] eq "classes"} {
        return [classesMain [lrange $arguments 1 end]]
    }

    # Parse the options
    set home [file dirname $here]
    set options [list \
        {j.arg 2 "most ngspice sessions at once"} \
        [list build.arg [file join $home build nets] "build folder of the sizing runs"]]
    set usage "tclsh studies/nets.tcl ?options?\n       tclsh studies/nets.tcl classes BUILD\n\noptions:"
    if {[catch {::cmdline::getoptions arguments $options $usage} settings]} {
        puts stderr $settings
        return 2
    }
    if {[llength $arguments]} {
        puts stderr "nets: unexpected arguments: $arguments"
        return 2
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    # Read the wires
    set files [kitFiles]
    puts "nets: wires from [dict get $files magic] and [dict get $files rcx]"
    set wires [wires $files]
    dict for {layer wire} $wires {
        puts "nets: $layer [join [lmap {key value} $wire {string cat $key " " [Digits $value]}] {, }]"
    }

    # Measure the limits at the slow corner
    lappend ::auto_path [file join $home lib]
    package require elcouple
    ::elcouple::run::configure -build [dict get $settings build] -jobs [dict get $settings j]
    puts "nets: sizing [join [dict keys $cells] {, }] at $corner in [dict get $settings build]"
    set limits [limits [dict keys $cells]]

    # Draw and write each cell's family
    # The limit is rounded as written, so that the file alone gives back its longest nets.
    set clips {}
    dict for {cell plan} $cells {
        set clip [clip [dict get $limits $cell]]
        dict set clip limit [Digits [dict get $clip limit]]
        dict set clips $cell $clip
        puts "nets: $cell rise [Digits [dict get $limits $cell rise]] F, fall [Digits [dict get $limits $cell fall]] F, clip at [dict get $clip edge]"
        set family [family $wires [dict get $clip limit] [dict get $plan seed] [dict get $plan development]]
        if {[dict exists $aggressorSeeds $cell]} {
            set aggressors [list file $cell.aggressors]
        } else {
            set aggressors [list none "no aggressor study is drawn for this cell yet"]
        }
        set replaced [expr {[dict exists $plan replaced] ? [dict get $plan replaced] : {}}]
        set judged [expr {[dict exists $plan judged] ? [dict get $plan judged] : {}}]
        set draws [oldDraws $wires [dict get $clip limit] $cell [dict get $plan development]]
        set study [file join $here $cell.study]
        Write $study [studyText $cell $wires $clip $family $replaced $judged $aggressors $draws]
        Write [file join $here $cell.points.csv] [pointsText $family $draws]
        puts "nets: wrote $study and $cell.points.csv, seed [dict get $plan seed], CI net [dict get $family ci]"
        foreach draw $draws {
            puts "nets: $cell keeps the seed [dict get $draw seed] draw as [dict get $draw name], nets [join [dict keys [dict get $draw nets]] {, }]"
        }
    }

    # Draw and write each cell's aggressor study
    set stacked [across [dict get $files rcx] $wires]
    dict for {cell seeds} $aggressorSeeds {
        set clip [dict get $clips $cell]
        set family [aggressorFamily $stacked [dict get $clip limit] $seeds]
        set study [file join $here $cell.aggressors]
        Write $study [aggressorText $cell $stacked $clip $family]
        Write [file join $here $cell.aggressors.csv] [aggressorCasesText $family]
        dict for {name victim} [dict get $family victims] {
            puts "nets: $cell $name [dict get $victim set] [dict get $victim layer] [dict get $victim spacing] [dict get $victim length] um, [dict size [dict get $victim aggressors]] aggressors"
        }
        puts "nets: wrote $study and $cell.aggressors.csv, seeds [dict get $seeds development] and [dict get $seeds validation], CI victim [dict get $family ci]"
    }

    # Draw and write the driver studies with the clips of their own cells
    set clips [dict filter $clips script {cell clip} {
        expr {$cell in [concat {*}[dict values $driverStudies]]}
    }]
    set drivers [driverFamily $wires $clips]
    set study [file join $here drivers.study]
    Write $study [driverText $clips $drivers]
    Write [file join $here drivers.csv] [driverCasesText $drivers]
    dict for {name row} [dict get $drivers studies] {
        puts "nets: driver study $name [dict size [dict get $row nets]] nets, [dict get $row length] um of the shortest reach [dict get $row reach] um"
    }
    puts "nets: wrote $study and drivers.csv"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::nets::main $::argv]
}
