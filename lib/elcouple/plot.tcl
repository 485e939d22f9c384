# Study plots

namespace eval ::elcouple::plot {
    namespace export study histogram decoupled aggressors iterations

    variable terminal {set terminal svg size 900,560 noenhanced font "sans,12" background rgb "white"}

    # Point type and colour of each class
    variable marks {
        quiet {7 #1f77b4}
        nonzero_start {5 #d62728}
        several {9 #9467bd}
        recrossing {11 #ff7f0e}
        overlap {13 #2ca02c}
        overswing {3 #7f7f7f}
    }
}

# Read row values

proc ::elcouple::plot::Name {index row} {
    set parts {}
    foreach column {cell edge set point} {
        lappend parts [expr {[dict exists $row $column] ? [dict get $row $column] : "?"}]
    }
    set name "row $index ([join $parts { }])"
    if {[dict exists $row _read_as]} {
        append name " [dict get $row _read_as]"
    }
    return $name
}

proc ::elcouple::plot::Value {index row column {optional 0}} {
    if {![dict exists $row $column]} {
        error "plot: [Name $index $row] has no $column"
    }
    set value [dict get $row $column]
    if {$value eq "" && $optional} {
        return ""
    }
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "plot: [Name $index $row] gives $column '$value', not a number"
    }
    return $value
}

proc ::elcouple::plot::Field {index row column} {
    if {![dict exists $row $column] || [dict get $row $column] eq ""} {
        error "plot: [Name $index $row] has no $column"
    }
    return [dict get $row $column]
}

proc ::elcouple::plot::Stem {index row stem} {
    if {![regexp {^[A-Za-z0-9_.+-]+$} $stem]} {
        error "plot: [Name $index $row] gives the file name '$stem', which holds more than letters, digits and _.+-"
    }
    return $stem
}

proc ::elcouple::plot::Folder {dir} {
    if {[regexp {['"\n\r]} $dir]} {
        error "plot: folder '$dir' holds a quote or line break, which gnuplot cannot take"
    }
    file mkdir $dir
}

# File name ending and axis noun of the delay or slew plots
proc ::elcouple::plot::Quantity {quantity} {
    switch -- $quantity {
        delay {return {histogram _errors scatter _decoupled_vs_coupled noun delay}}
        slew {return {histogram _slew_error_histogram scatter _slew_decoupled_vs_coupled noun slew}}
    }
    error "plot: no quantity '$quantity', only delay or slew"
}

# Rows seen as their slews, so that the delay plots draw them unchanged
proc ::elcouple::plot::Slews {rows} {
    set slews {}
    set index 0
    foreach row $rows {
        incr index
        if {[catch {::elcouple::csv::as_slew $row single} slew]} {
            if {![regsub {^csv: the record } $slew {} message]} {
                set message "cannot be read as a slew: [regsub {^csv: } $slew {}]"
            }
            error "plot: [Name $index $row] $message"
        }
        dict set slew _read_as "read as its slew"
        lappend slews $slew
    }
    return $slews
}

# Draw one SVG
proc ::elcouple::plot::Draw {path script} {
    file delete $path
    if {[catch {exec gnuplot << $script} message]} {
        file delete $path
        error "plot: gnuplot failed on [file tail $path]: $message"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        error "plot: gnuplot wrote no [file tail $path]"
    }
    set channel [open $path r]
    set head [read $channel 4096]
    close $channel
    if {[string first <svg $head] < 0} {
        error "plot: [file tail $path] is not an SVG file"
    }
    return $path
}

# Cell of a row, added to the caller's groups with its corner and arc, which one file must not mix
proc ::elcouple::plot::Cell {groupsName index row suffix fields} {
    upvar 1 $groupsName groups
    set cell [Stem $index $row [Field $index $row cell]]
    set scope [list [Field $index $row corner] [Field $index $row arc]]
    if {[dict exists $groups $cell] && [dict get $groups $cell scope] ne $scope} {
        error "plot: [Name $index $row] mixes [join $scope { }] into $cell$suffix.svg with [join [dict get $groups $cell scope] { }]"
    }
    if {![dict exists $groups $cell]} {
        dict set groups $cell [dict merge [dict create scope $scope] $fields]
    }
    return $cell
}

# Draw one SVG from its data file, which is deleted after
proc ::elcouple::plot::Render {path data lines script} {
    Save $data $lines
    try {
        return [Draw $path [join $script \n]]
    } finally {
        file delete $data
    }
}

proc ::elcouple::plot::Save {path lines} {
    set channel [open $path w]
    try {
        puts $channel [join $lines \n]
    } finally {
        close $channel
    }
}

# Draw delay against aggressor arrival
proc ::elcouple::plot::study {dir rows} {
    variable terminal
    Folder $dir

    # Group the development rows
    set groups [dict create]
    set index 0
    foreach row $rows {
        incr index
        if {[Field $index $row set] ne "development"} {
            continue
        }
        set slew [format %g [Value $index $row aggressor_slew_ps]]
        set key [Stem $index $row [join [list [Field $index $row cell] [Field $index $row net] \
            [Field $index $row edge] [Field $index $row direction] ${slew}ps] _]]
        set scope [list [Field $index $row corner] [Field $index $row arc]]
        if {[dict exists $groups $key] && [dict get $groups $key scope] ne $scope} {
            error "plot: [Name $index $row] mixes [join $scope { }] into $key.svg with [join [dict get $groups $key scope] { }]"
        }
        set members [expr {[dict exists $groups $key] ? [dict get $groups $key rows] : {}}]
        dict set groups $key [dict create scope $scope slew $slew rows [linsert $members end [list $index $row]]]
    }
    if {[dict size $groups] == 0} {
        error "plot: no development rows to draw in $dir"
    }

    set written {}
    dict for {key group} $groups {
        set path [file join $dir $key.svg]
        set data [file join $dir $key.dat]

        # Sort the points by arrival
        set points {}
        set decoupled 0
        foreach item [dict get $group rows] {
            lassign $item index row
            set value [Value $index $row decoupled_ps 1]
            if {[Field $index $row class] ne "quiet" || $value eq ""} {
                set value ?
            } else {
                incr decoupled
            }
            lappend points [list [Value $index $row arrival_ps] [Value $index $row coupled_ps] \
                $value [Value $index $row fixed_2x_ps]]
        }
        set points [lsort -real -index 0 $points]

        lassign [dict get $group scope] corner arc
        set row [lindex [dict get $group rows] 0 1]
        set title "[dict get $row cell] $arc [dict get $row edge] at $corner, net [dict get $row net],\
            [dict get $row direction] aggressor, slew [dict get $group slew] ps"
        set series [list "'$data' using 1:2 with lines linewidth 2 title 'coupled'"]
        if {$decoupled > 0} {
            lappend series "'' using 1:3 with points pointtype 7 pointsize 0.8 title 'decoupled, simulated'"
        }
        lappend series "'' using 1:4 with lines dashtype 2 title 'fixed 2X'"
        set script [list $terminal "set output '$path'" "set title \"$title\"" \
            {set xlabel "aggressor arrival (ps)"} {set ylabel "delay (ps)"} \
            {set datafile missing "?"} {set key outside right top} {set grid}]
        if {$decoupled == 0} {
            lappend script {set label 1 "no decoupled value written" at graph 0.02, 0.95}
        }
        lappend script "plot [join $series {, }]" "unset output"

        lappend written [Render $path $data [lmap point $points {join $point " "}] $script]
    }
    return $written
}

# Pick a bin width of 1, 2 or 5 times a power of ten, at most 16 bins
proc ::elcouple::plot::Width {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set span [expr {$high - $low}]
    if {$span <= 0} {
        set span [expr {max(abs($high), 1.0)}]
    }
    set scale [expr {10.0 ** floor(log10($span / 16.0))}]
    foreach step {1 2 5 10} {
        set width [expr {$step * $scale}]
        if {$span / $width <= 16} {
            return $width
        }
    }
    return [expr {10 * $scale}]
}

proc ::elcouple::plot::Bins {values width} {
    set counts [dict create]
    foreach value $values {
        set center [expr {(floor($value / $width) + 0.5) * $width}]
        dict incr counts [format %.6g $center]
    }
    set lines {}
    foreach center [lsort -real [dict keys $counts]] {
        lappend lines "$center [dict get $counts $center]"
    }
    return $lines
}

# Draw the error histograms of each cell, of its delays or of its slews
proc ::elcouple::plot::histogram {dir rows {quantity delay}} {
    variable terminal
    set names [Quantity $quantity]
    set suffix [dict get $names histogram]
    Folder $dir
    if {$quantity eq "slew"} {
        set rows [Slews $rows]
    }

    set panels {
        decoupled error_pct {decoupled, quiet class}
        fixed_0x error_0x_pct {fixed 0X}
        fixed_1x error_1x_pct {fixed 1X}
        fixed_2x error_2x_pct {fixed 2X}
    }

    # Collect the errors of each cell
    set cells [dict create]
    set index 0
    foreach row $rows {
        incr index
        set cell [Cell cells $index $row $suffix \
            [dict create points 0 decoupled {} fixed_0x {} fixed_1x {} fixed_2x {}]]
        dict set cells $cell points [expr {[dict get $cells $cell points] + 1}]
        foreach {name column label} $panels {
            if {$name eq "decoupled"} {
                set value [Value $index $row $column 1]
                if {[Field $index $row class] ne "quiet" || $value eq ""} {
                    continue
                }
            } else {
                set value [Value $index $row $column]
            }
            dict set cells $cell $name [linsert [dict get $cells $cell $name] end $value]
        }
    }
    if {[dict size $cells] == 0} {
        error "plot: no rows to draw in $dir"
    }

    set written {}
    dict for {cell group} $cells {
        set path [file join $dir $cell$suffix.svg]
        set data [file join $dir $cell$suffix.dat]
        lassign [dict get $group scope] corner arc

        # Bin each series into its own data block
        set lines {}
        set block 0
        if {$quantity eq "slew"} {
            set xlabel "slew error against coupled run (%)"
            set title "$cell $arc at $corner, slews of [dict get $group points] points"
        } else {
            set xlabel "error against coupled run (%)"
            set title "$cell $arc at $corner, [dict get $group points] points"
        }
        set script [list $terminal "set output '$path'" {set style fill solid 0.5 border} \
            "set xlabel \"$xlabel\"" {set ylabel "points"} {set yrange [0:*]} {unset key} \
            "set multiplot layout 2,2 title \"$title\""]
        foreach {name column label} $panels {
            set values [dict get $group $name]
            lappend script "set title \"$label ([llength $values])\""
            if {[llength $values] == 0} {
                lappend script {set label 1 "no value written" at graph 0.5, 0.5 center} \
                    {plot [0:1] [0:1] -1 notitle} {unset label 1}
                continue
            }
            set width [Width $values]
            if {$block > 0} {
                lappend lines "" ""
            }
            lappend lines "# $label" {*}[Bins $values $width]
            lappend script "set boxwidth [expr {0.9 * $width}]" \
                "plot '$data' index $block using 1:2 with boxes"
            incr block
        }
        lappend script "unset multiplot" "unset output"

        lappend written [Render $path $data $lines $script]
    }
    return $written
}

# Set of a row, which must be one that the result tables know
#
# The plots draw development and validation points, and skip the rows of an earlier draw.
proc ::elcouple::plot::Set {index row} {
    set set [Field $index $row set]
    set known [dict get $::elcouple::csv::choices set]
    if {$set ni $known} {
        error "plot: [Name $index $row] gives set '$set', not one of [join $known {, }]"
    }
    return $set
}

# Collect the points with a decoupled value of each cell, by class and set, from the rows of SETS
#
# A row of another set is checked for its set alone. SUFFIX ends the name of each cell's plot.
proc ::elcouple::plot::Points {rows suffix sets} {
    variable marks
    set cells [dict create]
    set index 0
    foreach row $rows {
        incr index
        set cell [Cell cells $index $row $suffix [dict create points {}]]
        set set [Set $index $row]
        if {$set ni $sets} {
            continue
        }
        set class [Field $index $row class]
        if {![dict exists $marks $class]} {
            error "plot: [Name $index $row] gives class '$class', not one of [join [dict keys $marks] {, }]"
        }
        set coupled [Value $index $row coupled_ps]
        set value [Value $index $row decoupled_ps 1]
        if {$value eq ""} {
            continue
        }
        dict set cells $cell points "$class $set" [linsert \
            [expr {[dict exists $cells $cell points "$class $set"] ? [dict get $cells $cell points "$class $set"] : {}}] \
            end [list $coupled $value]]
    }
    return $cells
}

# Draw decoupled against coupled delay of one cell, one series a class and set, on axes of the same range
#
# Development points are drawn open, in the class's point type less one, which gnuplot draws as
# the open form of the same mark. A plot of one set names its series by class alone, and a plot
# without a point says so. ABOUT follows the cell, arc and corner in the title, with %d for the
# count of points, and NOUN names what the axes give.
proc ::elcouple::plot::Scatter {dir cell group suffix sets about {noun delay}} {
    variable terminal
    variable marks
    set path [file join $dir $cell$suffix.svg]
    set data [file join $dir $cell$suffix.dat]
    lassign [dict get $group scope] corner arc

    # Write one data block a series, and keep both axes to the same range
    set lines {}
    set series {}
    set values {}
    set count 0
    foreach set $sets {
        dict for {class mark} $marks {
            if {![dict exists $group points "$class $set"]} {
                continue
            }
            set points [dict get $group points "$class $set"]
            lassign $mark type colour
            if {$set eq "development"} {
                incr type -1
            }
            set name [expr {[llength $sets] > 1 ? "$class $set" : $class}]
            set title [expr {[llength $sets] > 1 ? "$class, $set" : $class}]
            if {[llength $series] > 0} {
                lappend lines "" ""
            }
            lappend lines "# $name" {*}[lmap point $points {join $point " "}]
            lappend series "'$data' index [llength $series] using 1:2 with points pointtype $type\
                pointsize 0.8 linecolor rgb '$colour' title '$title ([llength $points])'"
            lappend values {*}[concat {*}$points]
            incr count [llength $points]
        }
    }
    set script [list $terminal "set output '$path'" "set title \"$cell $arc at $corner, [format $about $count]\"" \
        "set xlabel \"coupled $noun (ps)\"" "set ylabel \"decoupled $noun (ps)\"" \
        {set key outside right top} {set grid} {set size ratio -1}]
    if {$count > 0} {
        set low [expr {0.95 * [tcl::mathfunc::min {*}$values]}]
        set high [expr {1.05 * [tcl::mathfunc::max {*}$values]}]
        if {$high <= $low} {
            set high [expr {$low + 1.0}]
        }
    } else {
        set low 0.0
        set high 1.0
        lappend script {set label 1 "no validation point with a decoupled value" at graph 0.02, 0.95}
    }
    lappend script "set xrange \[$low:$high\]" "set yrange \[$low:$high\]"
    lappend series {x with lines linewidth 1 linecolor rgb 'black' title 'decoupled = coupled'} \
        {1.05 * x with lines dashtype 2 linecolor rgb 'gray40' title '+5%'} \
        {0.95 * x with lines dashtype 2 linecolor rgb 'gray40' title '-5%'}
    lappend script "plot [join $series {, }]" "unset output"
    return [Render $path $data $lines $script]
}

# Draw decoupled against coupled delay or slew over the validation points of each cell
proc ::elcouple::plot::decoupled {dir rows {quantity delay}} {
    set names [Quantity $quantity]
    set suffix [dict get $names scatter]
    Folder $dir
    if {$quantity eq "slew"} {
        set rows [Slews $rows]
    }
    set cells [Points $rows $suffix validation]
    if {[dict size $cells] == 0} {
        error "plot: no rows to draw in $dir"
    }

    set about [expr {$quantity eq "slew" ? "%d validation points with a decoupled slew"
        : "%d validation points with a decoupled value"}]
    set written {}
    dict for {cell group} $cells {
        lappend written [Scatter $dir $cell $group $suffix validation $about [dict get $names noun]]
    }
    return $written
}

# Draw decoupled against coupled delay of the victims of each cell with several aggressors
proc ::elcouple::plot::aggressors {dir rows} {
    Folder $dir
    set sets {validation development}
    set cells [Points $rows _aggressors_decoupled_vs_coupled $sets]
    set filled 0
    dict for {cell group} $cells {
        incr filled [dict size [dict get $group points]]
    }
    if {$filled == 0} {
        error "plot: no row of several aggressors with a decoupled value to draw in $dir"
    }

    # Draw no plot of a cell without a point
    set written {}
    dict for {cell group} $cells {
        if {[dict size [dict get $group points]] == 0} {
            continue
        }
        lappend written [Scatter $dir $cell $group _aggressors_decoupled_vs_coupled $sets \
            "several aggressors, %d points with a decoupled value"]
    }
    return $written
}

# Draw the iterations of both solvers over the cases of each study of nets driven by cells
proc ::elcouple::plot::iterations {dir rows} {
    variable terminal
    variable ::elcouple::miller::limit
    Folder $dir

    # Take each case once, from its first net
    set studies [dict create]
    set index 0
    foreach row $rows {
        incr index
        set study [Stem $index $row [Field $index $row study]]
        set corner [Field $index $row corner]
        set case [list [Set $index $row] [::elcouple::report::Count $index $row point plot]]
        set solvers [::elcouple::report::Solvers $index $row plot]
        if {![dict exists $studies $study]} {
            dict set studies $study [dict create corner $corner cases {}]
        }
        if {[dict get $studies $study corner] ne $corner} {
            error "plot: [Name $index $row] mixes $corner into drivers_${study}_iterations.svg with\
                [dict get $studies $study corner]"
        }
        if {[dict exists $studies $study cases $case]} {
            if {[dict get $studies $study cases $case] ne $solvers} {
                error "plot: [Name $index $row] gives the solvers [join $solvers /], but an earlier net of its\
                    case gives [join [dict get $studies $study cases $case] /]"
            }
            continue
        }
        dict set studies $study cases $case $solvers
    }
    if {[dict size $studies] == 0} {
        error "plot: no rows to draw in $dir"
    }

    set written {}
    dict for {study group} $studies {
        set path [file join $dir drivers_${study}_iterations.svg]
        set data [file join $dir drivers_${study}_iterations.dat]

        # Count the cases at each number of iterations, those that did not converge apart
        set counts [dict create]
        foreach name {fixed stalled newton failed} {
            dict set counts $name {}
        }
        dict for {case solvers} [dict get $group cases] {
            lassign $solvers fixed settled newton converged
            foreach name [list [expr {$settled ? "fixed" : "stalled"}] [expr {$converged ? "newton" : "failed"}]] \
                    iterations [list $fixed $newton] {
                set bins [dict get $counts $name]
                dict incr bins $iterations
                dict set counts $name $bins
            }
        }

        # Place the fixed point left of each count and Newton-Raphson right of it
        set fixedLimit [dict get $limit fixed_point]
        set newtonLimit $::elcouple::drivers::newtonLimit
        set series {}
        set lines {}
        set labels {}
        set highest 0
        foreach {name shift colour pattern title} [list \
                fixed -0.2 #1f77b4 "solid 0.6" "fixed point" \
                stalled -0.2 #d62728 "pattern 4" "fixed point, not converged, at its limit $fixedLimit" \
                newton 0.2 #ff7f0e "solid 0.6" "Newton-Raphson" \
                failed 0.2 #7f7f7f "pattern 5" "Newton-Raphson, not converged, at its limit $newtonLimit"] {
            set bins [dict get $counts $name]
            if {[dict size $bins] == 0} {
                continue
            }
            if {[llength $series] > 0} {
                lappend lines "" ""
            }
            lappend lines "# $title"
            set total 0
            foreach iterations [lsort -integer [dict keys $bins]] {
                set number [dict get $bins $iterations]
                lappend lines "[expr {$iterations + $shift}] $number"
                incr total $number
                set highest [expr {max($highest, $number)}]
            }
            lappend series "'$data' index [llength $series] using 1:2 with boxes fill $pattern border rgb '$colour'\
                linecolor rgb '$colour' title '$title ($total)'"
            if {$name in {stalled failed}} {
                set limitAt [expr {$name eq "stalled" ? $fixedLimit : $newtonLimit}]
                lappend labels "set label [expr {[llength $labels] + 1}] \"not converged\" at first\
                    [expr {$limitAt + $shift}], first [dict get $bins $limitAt] center offset 0,0.8 textcolor rgb '$colour'"
            }
        }
        set cases [dict size [dict get $group cases]]
        set most 0
        foreach name {fixed stalled newton failed} {
            foreach iterations [dict keys [dict get $counts $name]] {
                set most [expr {max($most, $iterations)}]
            }
        }
        set script [list $terminal "set output '$path'" \
            "set title \"study $study at [dict get $group corner], $cases cases: iterations of both solvers on each case\"" \
            {set xlabel "iterations"} {set ylabel "cases"} {set key outside right top} {set grid ytics} \
            {set boxwidth 0.4 absolute} "set xrange \[-1:[expr {$most + 2}]\]" \
            "set yrange \[0:[expr {$highest + 1}]\]" "set ytics [expr {($highest + 9) / 10}]" {*}$labels \
            "plot [join $series {, }]" "unset output"]

        lappend written [Render $path $data $lines $script]
    }
    return $written
}
