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
    variable driverSeeds {development 7331 validation 7345 replaced {7341 7343}}
    variable driverCases {
        development {pair 48 row4 24}
        validation {pair 16 row4 12}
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
proc ::nets::family {wires limit seed {kind long}} {
    variable layers
    variable spacings
    variable development
    variable developmentSlews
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

    expr {srand($seed)}

    # Draw one validation net on each layer and spacing, redrawing any repeat
    set taken [dict values $planned]
    set index 0
    foreach layer [dict keys $layers] {
        foreach spacing [dict keys $spacings] {
            incr index
            set tries 0
            while 1 {
                if {[incr tries] > $drawLimit} {
                    error "nets: no new validation net after $drawLimit draws"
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

# Text of a study file
proc ::nets::studyText {cell wires clip family replaced judged aggressors} {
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
        [expr {$judged eq {} ? "# It has judged no commit yet." : "# It first judged commit $judged (make studies)."}] \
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

    lappend lines "nets \{"
    dict for {name net} [dict get $family nets] {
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
        "validation {slews [list $validationText] seed $seed judged [list $judged]}" \
        "ci {net [dict get $family ci] arrivals $ciArrivals}" \
        "points $cell.points.csv" \
        "aggressors [list $aggressors]"
    return "[join $lines \n]\n"
}

# Text of a points file
proc ::nets::pointsText {family} {
    set lines {set,point,arrival}
    set index 0
    foreach arrival [dict get $family grid] {
        lappend lines "development,$index,[format %.4f $arrival]"
        incr index
    }
    set index 0
    foreach arrival [dict get $family arrivals] {
        lappend lines "validation,$index,[format %.4f $arrival]"
        incr index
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
        "# development cases with seed [dict get $seeds development]. These draws have judged no commit yet." \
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
        "cases $cell.aggressors.csv"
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

    # Draw each set with its own seed
    set cases {}
    foreach set {development validation} {
        expr {srand([dict get $driverSeeds $set])}
        dict for {study count} [dict get $driverCases $set] {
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
    variable ciDriver

    set lines [list \
        "# Coupled driver studies" \
        "# Generated by studies/nets.tcl from the kit's sky130A.tech and rules.openrcx.sky130A.nom.calibre," \
        "# and rewritten by rerunning it." \
        "# The development cases are drawn with seed [dict get $driverSeeds development] and the validation cases with" \
        "# seed [dict get $driverSeeds validation]. The validation draw replaced two earlier ones. The seed [lindex [dict get $driverSeeds replaced] 0] draw" \
        "# was run at CI scope before the glitch on driven neighbours and the recrossing guard of these" \
        "# studies were chosen. The seed [lindex [dict get $driverSeeds replaced] 1] draw judged commit 29aa6e6 and found nets switching" \
        "# together in one direction that the development cases did not hold (-20%). The development cases" \
        "# were then tripled for the pair and doubled for the row, and on them the glitch on a neighbour" \
        "# was cut at its own start, the solvers held g to the brackets, and a net leaning on a neighbour" \
        "# that starts off its rail joined the non-zero start class. These draws have judged no commit yet."]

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
    lappend lines "ci [list $ciDriver]" "cases drivers.csv"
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

proc ::nets::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::nets::main {arguments} {
    variable here
    variable cells
    variable corner
    variable aggressorSeeds
    variable driverStudies
    package require cmdline
    fconfigure stdout -buffering line

    # Parse the options
    set home [file dirname $here]
    set options [list \
        {j.arg 2 "most ngspice sessions at once"} \
        [list build.arg [file join $home build nets] "build folder of the sizing runs"]]
    set usage "tclsh studies/nets.tcl ?options?\n\noptions:"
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
        set study [file join $here $cell.study]
        Write $study [studyText $cell $wires $clip $family $replaced $judged $aggressors]
        Write [file join $here $cell.points.csv] [pointsText $family]
        puts "nets: wrote $study and $cell.points.csv, seed [dict get $plan seed], CI net [dict get $family ci]"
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
