# Net studies

namespace eval ::elcouple::study {
    variable keys {cell arc input_slew clip wires nets development validation ci points classes aggressors}
    variable netKeys {set layer spacing length rv cv cx}
    variable layers {met2 met3}
    variable spacings {min double}

    # Aggressor and driver studies
    variable aggressorKeys {cell wires victims development validation ci cases classes}
    variable victimKeys {set layer spacing length rv cv aggressors}
    variable neighbours {left right}
    variable across {met2 above met3 below}
    variable aggressorHeader victim,case,aggressor,arrival,slew_ps,direction
    variable driverKeys {studies development validation ci cases classes}
    variable rowKeys {layer spacing length nets couplings}
    variable driverNetKeys {cell rv cv}
    variable driverHeader study,set,case,net,edge,skew_ps
    variable arrivalLimit 1.5
    variable decimalPattern {^[-+]?(0|[1-9][0-9]*)(\.[0-9]+)?$}
    variable indexPattern {^(0|[1-9][0-9]*)$}

    # Replaced validation draws, each a set of its own named by its seed
    variable drawPattern {^draw[0-9]+$}

    # Header of the class list of each kind of study, up to its delay class, and the class
    # columns of the slew thresholds that may follow it
    variable classHeaders {
        single corner,edge,net,aggressor_slew_ps,direction,point,class
        aggressors corner,edge,net,point,class
        drivers corner,study,point,net,class
    }
    variable slewClassColumns {slew_lower_class slew_upper_class}
}

# Read a number that must be positive
proc ::elcouple::study::Positive {path what value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "study: $path gives $what as '$value', not a positive number"
    }
    return $value
}

# Read a study file of key and value lines
proc ::elcouple::study::load {path} {
    variable keys
    variable netKeys
    variable layers
    variable spacings
    if {![file readable $path]} {
        error "study: no study file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {[string match #* [string trim $line]]} {
            continue
        }
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "study: $path is not a list of key and value lines"
    }
    if {[llength $body] != 2 * [dict size $body]} {
        error "study: $path gives a key more than once"
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            error "study: $path has no '$key'"
        }
    }
    foreach key [dict keys $body] {
        if {$key ni $keys && ![IsDraw $path $key]} {
            error "study: $path has an unknown key '$key'"
        }
    }
    Positive $path input_slew [dict get $body input_slew]
    if {[catch {dict get $body clip limit} limit]} {
        error "study: $path gives no clip limit"
    }
    Positive $path "the clip limit" $limit

    # Check each replaced draw's seed, its judged commit and its own slews
    set draws [draws $body]
    set seeds {}
    if {![catch {dict get $body validation seed} seed]} {
        lappend seeds $seed
    }
    foreach draw $draws {
        Fields $path $draw [dict get $body $draw] {slews seed judged}
        Draw $path $draw [dict get $body $draw] $seeds
        lappend seeds [dict get $body $draw seed]
    }
    foreach set [concat {development validation} $draws] {
        if {[catch {dict get $body $set slews} slews] || [llength $slews] == 0} {
            error "study: $path gives no $set slews"
        }
        # Keep the slews apart in whole ps, which name their sweeps
        set names {}
        foreach slew $slews {
            Positive $path "a $set slew" $slew
            set name [format %.0f [expr {$slew * 1e12}]]
            if {$name in $names} {
                error "study: $path gives two $set slews that round to $name ps, which would share a sweep"
            }
            lappend names $name
        }
    }

    # Check every net and keep it within the sizing clip
    if {[catch {dict size [dict get $body nets]}] || [dict size [dict get $body nets]] == 0} {
        error "study: $path has no nets"
    }
    if {[llength [dict get $body nets]] != 2 * [dict size [dict get $body nets]]} {
        error "study: $path names a net more than once"
    }
    dict for {name net} [dict get $body nets] {
        if {[catch {dict size $net}]} {
            error "study: $path net $name is not a list of key and value pairs"
        }
        foreach key $netKeys {
            if {![dict exists $net $key]} {
                error "study: $path net $name has no '$key'"
            }
        }
        if {[dict get $net set] ni [concat {development validation} $draws]} {
            error "study: $path net $name is in set '[dict get $net set]'"
        }
        if {[dict get $net layer] ni $layers || [dict get $net spacing] ni $spacings} {
            error "study: $path net $name lies on '[dict get $net layer]' at '[dict get $net spacing]' spacing"
        }
        foreach key {length rv cv cx} {
            Positive $path "net $name $key" [dict get $net $key]
        }
        set total [expr {[dict get $net cv] + 3 * [dict get $net cx]}]
        if {$total > $limit * (1 + 1e-9)} {
            error "study: $path net $name has Cv + 3 Cx = $total F, past the clip $limit F"
        }
    }

    # Keep every validation net apart from the development nets
    dict for {name net} [dict get $body nets] {
        if {[dict get $net set] ne "validation"} continue
        dict for {other grid} [dict get $body nets] {
            if {[dict get $grid set] ne "development"} continue
            if {[dict get $net layer] eq [dict get $grid layer] && [dict get $net spacing] eq [dict get $grid spacing]
                    && [dict get $net length] == [dict get $grid length]} {
                error "study: $path validation net $name equals development net $other"
            }
        }
    }
    foreach set [concat {development validation} $draws] {
        if {[llength [nets $body $set]] == 0} {
            error "study: $path has no $set net"
        }
    }

    # Name the net and the arrivals that CI runs
    set ci [dict get $body ci]
    if {[catch {dict get $ci net} net] || [catch {dict get $body nets $net set} set] || $set ne "validation"} {
        error "study: $path names no validation net for CI"
    }
    dict set body points [file join [file dirname $path] [dict get $body points]]
    dict set body classes [ClassFile $path [dict get $body classes]]

    # Name the aggressor study, or say why the cell has none
    set several [dict get $body aggressors]
    if {[catch {dict size $several}] || [dict size $several] != 1
            || [lindex $several 0] ni {file none} || [string trim [lindex $several 1]] eq ""} {
        error "study: $path gives aggressors '$several', neither 'file NAME' nor 'none REASON'"
    }
    dict set body arrivals [points [dict get $body points] $draws]
    set count [llength [dict get $body arrivals validation]]
    if {[catch {dict get $ci arrivals} first] || ![string is integer -strict $first] || $first < 1 || $first > $count} {
        error "study: $path asks CI for arrivals '[dict get $ci arrivals]' of $count"
    }
    dict set body file $path
    return $body
}

# Tell whether a key names a replaced draw, which the result tables must know as a set
proc ::elcouple::study::IsDraw {path key} {
    variable drawPattern
    if {![regexp $drawPattern $key]} {
        return 0
    }
    set known [dict get $::elcouple::csv::choices set]
    if {$key ni $known} {
        error "study: $path gives the draw '$key', which is not one of the sets [join $known {, }] of the result tables"
    }
    return 1
}

# Hold a replaced draw to the seed in its name, apart from the other sets of the file, and
# to one judged commit or none
proc ::elcouple::study::Draw {path draw fields seeds} {
    set seed [dict get $fields seed]
    if {![string is integer -strict $seed] || "draw$seed" ne $draw} {
        error "study: $path gives $draw the seed '$seed', not the one its name gives"
    }
    if {$seed in $seeds} {
        error "study: $path draws $draw with the seed $seed of another set"
    }
    if {[llength [dict get $fields judged]] > 1} {
        error "study: $path $draw gives judged '[dict get $fields judged]', not one commit or none"
    }
}

# Path of a class list, beside the study that names it
proc ::elcouple::study::ClassFile {path name} {
    if {[llength $name] != 1 || [string trim $name] eq ""} {
        error "study: $path gives classes '$name', not one file name"
    }
    return [file join [file dirname $path] $name]
}

# Names of the replaced draws of a loaded study, in file order
proc ::elcouple::study::draws {body} {
    variable drawPattern
    return [lsearch -all -inline -regexp [dict keys $body] $drawPattern]
}

# Names of the nets of one set, in file order
proc ::elcouple::study::nets {body set} {
    set names {}
    dict for {name net} [dict get $body nets] {
        if {[dict get $net set] eq $set} {
            lappend names $name
        }
    }
    return $names
}

# Plan of one scope: the nets to run and the arrivals and slews of each set
#
# The ci scope runs the CI net with its first arrivals, and the studies scope runs every net.
proc ::elcouple::study::plan {body scope} {
    switch -- $scope {
        ci {
            set net [dict get $body ci net]
            set first [dict get $body ci arrivals]
            return [list $net [dict create set validation \
                arrivals [lrange [dict get $body arrivals validation] 0 [expr {$first - 1}]] \
                slews [dict get $body validation slews]]]
        }
        studies {
            set plan {}
            dict for {name net} [dict get $body nets] {
                set set [dict get $net set]
                dict set plan $name [dict create set $set arrivals [dict get $body arrivals $set] \
                    slews [dict get $body $set slews]]
            }
            return $plan
        }
        development {
            set plan {}
            foreach name [nets $body development] {
                dict set plan $name [dict create set development arrivals [dict get $body arrivals development] \
                    slews [dict get $body development slews]]
            }
            return $plan
        }
        default {
            error "study: scope '$scope' is not ci, development or studies"
        }
    }
}

# Read the development and validation arrivals, and those of each replaced draw in DRAWS
proc ::elcouple::study::points {path {draws {}}} {
    package require csv
    if {![file readable $path]} {
        error "study: no points file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[lindex $lines 0] ne "set,point,arrival"} {
        error "study: $path does not begin with the header set,point,arrival"
    }
    set sets [concat {development validation} $draws]
    set arrivals [dict create]
    foreach set $sets {
        dict set arrivals $set {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [::csv::split $line] set point arrival
        if {$set ni $sets || ![string is integer -strict $point]
                || ![string is double -strict $arrival] || [llength [::csv::split $line]] != 3} {
            error "study: $path line $number is garbled: $line"
        }
        if {abs($arrival) > 1.5} {
            error "study: $path line $number puts an arrival at $arrival transition times, outside \[-1.5, 1.5\]"
        }
        dict lappend arrivals $set $arrival
    }

    # Keep every drawn set off the development grid
    foreach set [lrange $sets 1 end] {
        foreach arrival [dict get $arrivals $set] {
            foreach grid [dict get $arrivals development] {
                if {abs($arrival - $grid) < 1e-9} {
                    error "study: $path has $set arrival $arrival on the development grid"
                }
            }
        }
    }
    foreach set $sets {
        if {[llength [dict get $arrivals $set]] == 0} {
            error "study: $path has no $set points"
        }
    }
    return $arrivals
}

# Find the study of a cell
proc ::elcouple::study::of {cell} {
    return [load [file join $::elcouple::home studies $cell.study]]
}

# Read a file of key and value lines with each required key once
#
# DRAWS allows the keys of replaced draws beside the optional ones.
proc ::elcouple::study::Entries {path what required optional {draws 0}} {
    if {![file readable $path]} {
        error "study: no $what file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {![string match #* [string trim $line]]} {
            append body $line \n
        }
    }
    if {[catch {dict size $body} size]} {
        error "study: $path is not a list of key and value lines"
    }
    if {[llength $body] != 2 * $size} {
        error "study: $path gives a key more than once"
    }
    foreach key $required {
        if {![dict exists $body $key]} {
            error "study: $path has no '$key'"
        }
    }
    foreach key [dict keys $body] {
        if {$key ni $required && $key ni $optional && !($draws && [IsDraw $path $key])} {
            error "study: $path has an unknown key '$key'"
        }
    }
    return $body
}

# Check one entry's fields: a list of pairs with each required key once and no other
proc ::elcouple::study::Fields {path what entry required {optional {}}} {
    if {[catch {dict size $entry} size]} {
        error "study: $path $what is not a list of key and value pairs"
    }
    if {[llength $entry] != 2 * $size} {
        error "study: $path $what gives a key more than once"
    }
    foreach key $required {
        if {![dict exists $entry $key]} {
            error "study: $path $what has no '$key'"
        }
    }
    foreach key [dict keys $entry] {
        if {$key ni $required && $key ni $optional} {
            error "study: $path $what has an unknown key '$key'"
        }
    }
}

# Check a list of named entries, none named twice
proc ::elcouple::study::Named {path what entries} {
    if {[catch {dict size $entries} size] || $size == 0} {
        error "study: $path has no ${what}s"
    }
    if {[llength $entries] != 2 * $size} {
        error "study: $path names a $what more than once"
    }
}

proc ::elcouple::study::Count {path what value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "study: $path gives $what as '$value', not a positive whole number"
    }
    return $value
}

# Refuse a cell without a net study, whose clip and arc nothing gives
proc ::elcouple::study::Studied {path cell where} {
    if {![file isfile [file join $::elcouple::home studies $cell.study]]} {
        error "study: $path $where cell '$cell', which has no net study"
    }
}

# Read an optional clip of the form a net study gives
proc ::elcouple::study::Clip {path what clip} {
    Fields $path $what $clip {corner limit edge}
    return [Positive $path "the limit of $what" [dict get $clip limit]]
}

# Keep the development and validation draws on seeds of their own
proc ::elcouple::study::Seeds {path body} {
    foreach set {development validation} {
        if {[catch {dict get $body $set seed} seed] || ![string is integer -strict $seed]} {
            error "study: $path gives no whole-number $set seed"
        }
    }
    if {[dict get $body development seed] == [dict get $body validation seed]} {
        error "study: $path draws development and validation with the same seed [dict get $body development seed]"
    }
}

# Read a decimal field of a cases file
proc ::elcouple::study::Decimal {path number line value} {
    variable decimalPattern
    if {![regexp $decimalPattern $value]} {
        error "study: $path line $number is garbled: $line"
    }
    return $value
}

# Seconds of a time in ps, read as text so that 150 ps is exactly 150e-12
proc ::elcouple::study::Seconds {ps} {
    return [expr {double("${ps}e-12")}]
}

# Read the lines of a cases file below its header
proc ::elcouple::study::CaseLines {path header} {
    if {![file readable $path]} {
        error "study: no cases file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lmap line $lines {string trimright $line \r}]
    if {[lindex $lines 0] ne $header} {
        error "study: $path does not begin with the header $header"
    }
    return [lrange $lines 1 end]
}

# Add one line's member to a numbered case, keeping the cases in order
proc ::elcouple::study::Place {path number cases index member values what} {
    set count [llength $cases]
    if {$index > $count || $index < $count - 1} {
        error "study: $path line $number gives case $index of $what out of order"
    }
    if {$index == $count} {
        lappend cases {}
    }
    set case [lindex $cases $index]
    if {[dict exists $case $member]} {
        error "study: $path line $number gives $member twice in case $index of $what"
    }
    dict set case $member $values
    lset cases $index $case
    return $cases
}

# Put each case's members in the file's order, refusing a case that misses one
proc ::elcouple::study::Complete {path cases members what} {
    set index 0
    set ordered {}
    foreach case $cases {
        set complete {}
        foreach member $members {
            if {![dict exists $case $member]} {
                error "study: $path case $index of $what has no $member"
            }
            dict set complete $member [dict get $case $member]
        }
        lappend ordered $complete
        incr index
    }
    return $ordered
}

# Read the cases of an aggressor study
proc ::elcouple::study::AggressorCases {path victims} {
    package require csv
    variable aggressorHeader
    variable arrivalLimit
    variable indexPattern

    set cases {}
    set number 1
    foreach line [CaseLines $path $aggressorHeader] {
        incr number
        set fields [::csv::split $line]
        lassign $fields victim index aggressor arrival slew direction
        if {[llength $fields] != 6 || ![regexp $indexPattern $index]} {
            error "study: $path line $number is garbled: $line"
        }
        if {![dict exists $victims $victim]} {
            error "study: $path line $number names victim '$victim', which the study does not have"
        }
        if {![dict exists $victims $victim aggressors $aggressor]} {
            error "study: $path line $number names aggressor '$aggressor', which victim $victim does not have"
        }
        Decimal $path $number $line $arrival
        Decimal $path $number $line $slew
        if {abs($arrival) > $arrivalLimit} {
            error "study: $path line $number puts an arrival at $arrival transition times, outside \[-$arrivalLimit, $arrivalLimit\]"
        }
        if {$slew <= 0} {
            error "study: $path line $number gives a slew of $slew ps, not a positive slew"
        }
        if {$direction ni {same opposite}} {
            error "study: $path line $number gives the direction '$direction', not same or opposite"
        }
        set values [dict create arrival $arrival slew [Seconds $slew] direction $direction]
        set drawn [expr {[dict exists $cases $victim] ? [dict get $cases $victim] : {}}]
        dict set cases $victim [Place $path $number $drawn $index $aggressor $values "victim $victim"]
    }

    # Complete every case in victim order
    set ordered {}
    dict for {victim entry} $victims {
        set drawn [expr {[dict exists $cases $victim] ? [dict get $cases $victim] : {}}]
        dict set ordered $victim [Complete $path $drawn [dict keys [dict get $entry aggressors]] "victim $victim"]
    }
    return $ordered
}

# Read an aggressor study and its cases
proc ::elcouple::study::aggressors {path} {
    variable aggressorKeys
    variable victimKeys
    variable layers
    variable spacings
    variable neighbours
    variable across
    set body [Entries $path "aggressor study" $aggressorKeys {clip}]
    Studied $path [dict get $body cell] names
    if {[catch {dict size [dict get $body wires]}]} {
        error "study: $path gives wires that are not a list of layers"
    }
    set limit {}
    if {[dict exists $body clip]} {
        set limit [Clip $path clip [dict get $body clip]]
    }

    # Check the two sets
    foreach set {development validation} {
        Fields $path $set [dict get $body $set] {seed cases}
        Count $path "the $set case count" [dict get $body $set cases]
    }
    Seeds $path $body

    # Check every victim and keep it within the clip
    set victims [dict get $body victims]
    Named $path victim $victims
    dict for {name victim} $victims {
        Fields $path "victim $name" $victim $victimKeys
        if {[dict get $victim set] ni {development validation}} {
            error "study: $path victim $name is in set '[dict get $victim set]'"
        }
        set layer [dict get $victim layer]
        if {$layer ni $layers || [dict get $victim spacing] ni $spacings} {
            error "study: $path victim $name lies on '$layer' at '[dict get $victim spacing]' spacing"
        }
        foreach key {length rv cv} {
            Positive $path "victim $name $key" [dict get $victim $key]
        }

        # Check the aggressors: both neighbours and at most the layer across
        set aggressors [dict get $victim aggressors]
        if {[catch {dict size $aggressors} size] || [llength $aggressors] != 2 * $size} {
            error "study: $path victim $name names an aggressor more than once"
        }
        foreach side $neighbours {
            if {![dict exists $aggressors $side]} {
                error "study: $path victim $name has no aggressor '$side'"
            }
        }
        set coupled 0.0
        dict for {aggressor values} $aggressors {
            if {$aggressor ni $neighbours && $aggressor ne [dict get $across $layer]} {
                error "study: $path victim $name on $layer has an unknown aggressor '$aggressor'"
            }
            Fields $path "victim $name aggressor $aggressor" $values {cx}
            set coupled [expr {$coupled + [Positive $path "victim $name aggressor $aggressor cx" [dict get $values cx]]}]
        }
        set total [expr {[dict get $victim cv] + 3 * $coupled}]
        if {$limit ne {} && $total > $limit * (1 + 1e-9)} {
            error "study: $path victim $name has Cv + 3 sum Cx = [format %.6g $total] F, past the clip $limit F"
        }
    }

    # Keep every validation victim apart from the development victims
    dict for {name victim} $victims {
        if {[dict get $victim set] ne "validation"} continue
        dict for {other grid} $victims {
            if {[dict get $grid set] ne "development"} continue
            set same 1
            foreach key {layer spacing length} {
                if {[dict get $victim $key] ne [dict get $grid $key]} {
                    set same 0
                }
            }
            if {$same && [lsort [dict keys [dict get $victim aggressors]]] eq [lsort [dict keys [dict get $grid aggressors]]]} {
                error "study: $path validation victim $name equals development victim $other"
            }
        }
    }
    foreach set {development validation} {
        if {[llength [Members $victims $set]] == 0} {
            error "study: $path has no $set victim"
        }
    }

    # Read the cases and hold each victim to its set's count
    set cases [AggressorCases [file join [file dirname $path] [dict get $body cases]] $victims]
    dict for {name victim} $victims {
        set set [dict get $victim set]
        set count [dict get $body $set cases]
        if {[llength [dict get $cases $name]] != $count} {
            error "study: $path victim $name has [llength [dict get $cases $name]] cases, not the $count of its $set set"
        }
    }
    dict set body cases $cases

    # Name the victim and the cases that CI runs
    set ci [dict get $body ci]
    Fields $path ci $ci {victim cases}
    if {[catch {dict get $victims [dict get $ci victim] set} set] || $set ne "validation"} {
        error "study: $path names no validation victim for CI"
    }
    set count [dict get $body validation cases]
    set first [dict get $ci cases]
    if {![string is integer -strict $first] || $first < 1 || $first > $count} {
        error "study: $path asks CI for cases '$first' of $count"
    }
    dict set body classes [ClassFile $path [dict get $body classes]]
    dict set body file $path
    return $body
}

# Names of the entries of one set, in file order
proc ::elcouple::study::Members {entries set} {
    set names {}
    dict for {name entry} $entries {
        if {[dict get $entry set] eq $set} {
            lappend names $name
        }
    }
    return $names
}

# Tell whether a cell has an aggressor study, and give the reason when it has none
proc ::elcouple::study::has_aggressors {cell {reasonName {}}} {
    set several [dict get [of $cell] aggressors]
    if {$reasonName ne {}} {
        upvar 1 $reasonName reason
        set reason [expr {[dict exists $several none] ? [dict get $several none] : {}}]
    }
    return [dict exists $several file]
}

# Find the aggressor study of a cell
proc ::elcouple::study::aggressors_of {cell} {
    set several [dict get [of $cell] aggressors]
    if {![dict exists $several file]} {
        error "study: $cell has no aggressor study: [dict get $several none]"
    }
    set body [aggressors [file join $::elcouple::home studies [dict get $several file]]]
    if {[dict get $body cell] ne $cell} {
        error "study: [dict get $body file] is the aggressor study of [dict get $body cell], not of $cell"
    }
    return $body
}

# Plan of one scope: the victims to run and the cases of each
#
# The ci scope runs the CI victim with its first cases, and the studies scope runs every victim.
proc ::elcouple::study::aggressor_plan {body scope} {
    switch -- $scope {
        ci {
            set victim [dict get $body ci victim]
            set first [dict get $body ci cases]
            return [dict create $victim [dict create set validation \
                cases [lrange [dict get $body cases $victim] 0 [expr {$first - 1}]]]]
        }
        studies - development {
            set plan {}
            dict for {name victim} [dict get $body victims] {
                set set [dict get $victim set]
                if {$scope eq "studies" || $set eq "development"} {
                    dict set plan $name [dict create set $set cases [dict get $body cases $name]]
                }
            }
            return $plan
        }
        default {
            error "study: scope '$scope' is not ci, development or studies"
        }
    }
}

# Read the cases of the driver studies, with those of each replaced draw in DRAWS
proc ::elcouple::study::DriverCases {path studies {draws {}}} {
    package require csv
    variable driverHeader
    variable indexPattern

    set sets [concat {development validation} $draws]
    set cases {}
    set number 1
    foreach line [CaseLines $path $driverHeader] {
        incr number
        set fields [::csv::split $line]
        lassign $fields study set index net edge skew
        if {[llength $fields] != 6 || ![regexp $indexPattern $index]} {
            error "study: $path line $number is garbled: $line"
        }
        if {![dict exists $studies $study]} {
            error "study: $path line $number names study '$study', which the file does not have"
        }
        if {$set ni $sets} {
            error "study: $path line $number puts a case in set '$set'"
        }
        if {![dict exists $studies $study nets $net]} {
            error "study: $path line $number names net '$net', which study $study does not have"
        }
        if {$edge ni {rise fall}} {
            error "study: $path line $number gives the edge '$edge', not rise or fall"
        }
        Decimal $path $number $line $skew
        set values [dict create edge $edge skew [Seconds $skew]]
        set drawn [expr {[dict exists $cases $study $set] ? [dict get $cases $study $set] : {}}]
        dict set cases $study $set [Place $path $number $drawn $index $net $values "study $study $set"]
    }

    # Complete every case in study and net order
    set ordered {}
    dict for {study row} $studies {
        foreach set $sets {
            set drawn [expr {[dict exists $cases $study $set] ? [dict get $cases $study $set] : {}}]
            dict set ordered $study $set [Complete $path $drawn [dict keys [dict get $row nets]] "study $study $set"]
        }
    }
    return $ordered
}

# Read the driver studies and their cases
proc ::elcouple::study::drivers {path} {
    variable driverKeys
    variable rowKeys
    variable driverNetKeys
    variable layers
    variable spacings
    set body [Entries $path "driver study" $driverKeys {clip} 1]
    set draws [draws $body]

    # Read the clip of each cell, where the file gives it
    set limits {}
    if {[dict exists $body clip]} {
        Named $path "clip cell" [dict get $body clip]
        dict for {cell clip} [dict get $body clip] {
            dict set limits $cell [Clip $path "clip of $cell" $clip]
        }
    }

    # Check every study
    set studies [dict get $body studies]
    Named $path study $studies
    dict for {study row} $studies {
        Fields $path "study $study" $row $rowKeys
        if {[dict get $row layer] ni $layers || [dict get $row spacing] ni $spacings} {
            error "study: $path study $study lies on '[dict get $row layer]' at '[dict get $row spacing]' spacing"
        }
        Positive $path "study $study length" [dict get $row length]

        # Check its nets
        set nets [dict get $row nets]
        if {[catch {dict size $nets} size] || $size == 0} {
            error "study: $path study $study has no nets"
        }
        if {[llength $nets] != 2 * $size} {
            error "study: $path study $study names a net more than once"
        }
        set coupled {}
        dict for {name net} $nets {
            Fields $path "study $study net $name" $net $driverNetKeys
            Studied $path [dict get $net cell] "study $study net $name is driven by"
            foreach key {rv cv} {
                Positive $path "study $study net $name $key" [dict get $net $key]
            }
            dict set coupled $name 0.0
        }

        # Check its couplings, each pair once
        set pairs {}
        foreach coupling [dict get $row couplings] {
            if {[llength $coupling] != 3} {
                error "study: $path study $study has the coupling '$coupling', not 'net net F'"
            }
            lassign $coupling first second cx
            foreach name [list $first $second] {
                if {![dict exists $nets $name]} {
                    error "study: $path study $study couples the unknown net '$name'"
                }
            }
            set pair [lsort [list $first $second]]
            if {$first eq $second || $pair in $pairs} {
                error "study: $path study $study couples $first and $second twice or to itself"
            }
            lappend pairs $pair
            Positive $path "study $study coupling $first $second" $cx
            dict set coupled $first [expr {[dict get $coupled $first] + $cx}]
            dict set coupled $second [expr {[dict get $coupled $second] + $cx}]
        }

        # Keep each net within its own cell's clip
        if {[dict exists $body clip]} {
            dict for {name net} $nets {
                set cell [dict get $net cell]
                if {![dict exists $limits $cell]} {
                    error "study: $path gives no clip for $cell, which drives net $name of study $study"
                }
                set total [expr {[dict get $net cv] + 3 * [dict get $coupled $name]}]
                set limit [dict get $limits $cell]
                if {$total > $limit * (1 + 1e-9)} {
                    error "study: $path study $study net $name has Cv + 3 sum Cx = [format %.6g $total] F, past the clip $limit F of $cell"
                }
            }
        }
    }

    # Check the seeds and the case count of every study in each set
    foreach set [concat {development validation} $draws] {
        Fields $path $set [dict get $body $set] [expr {$set in $draws ? {seed cases judged} : {seed cases}}]
        set counts [dict get $body $set cases]
        Fields $path "$set cases" $counts [dict keys $studies]
        dict for {study count} $counts {
            Count $path "the $set case count of study $study" $count
        }
    }
    Seeds $path $body
    set seeds [list [dict get $body development seed] [dict get $body validation seed]]
    foreach draw $draws {
        Draw $path $draw [dict get $body $draw] $seeds
        lappend seeds [dict get $body $draw seed]
    }

    # Read the cases and hold each study to its counts
    set cases [DriverCases [file join [file dirname $path] [dict get $body cases]] $studies $draws]
    dict for {study sets} $cases {
        dict for {set drawn} $sets {
            set count [dict get $body $set cases $study]
            if {[llength $drawn] != $count} {
                error "study: $path study $study has [llength $drawn] $set cases, not the $count the file gives"
            }
        }
    }
    dict set body cases $cases

    # Name the study and the validation cases that CI runs
    set ci [dict get $body ci]
    Fields $path ci $ci {study cases}
    set study [dict get $ci study]
    if {![dict exists $studies $study]} {
        error "study: $path names no known study '$study' for CI"
    }
    set count [dict get $body validation cases $study]
    set first [dict get $ci cases]
    if {![string is integer -strict $first] || $first < 1 || $first > $count} {
        error "study: $path asks CI for cases '$first' of $count"
    }
    dict set body classes [ClassFile $path [dict get $body classes]]
    dict set body file $path
    return $body
}

# Find the driver studies
proc ::elcouple::study::drivers_of {} {
    return [drivers [file join $::elcouple::home studies drivers.study]]
}

# Plan of one scope: for each study, the cases to run with their set and index
#
# The ci scope runs the CI study's first validation cases, and the studies scope runs every case.
proc ::elcouple::study::driver_plan {body scope} {
    switch -- $scope {
        ci {
            set study [dict get $body ci study]
            set first [dict get $body ci cases]
            set plan [dict create $study {}]
            set index 0
            foreach case [lrange [dict get $body cases $study validation] 0 [expr {$first - 1}]] {
                dict lappend plan $study [dict create set validation case $index nets $case]
                incr index
            }
            return $plan
        }
        studies - development {
            set sets [expr {$scope eq "studies" ? [concat {development validation} [draws $body]] : {development}}]
            set plan {}
            dict for {study row} [dict get $body studies] {
                dict set plan $study {}
                foreach set $sets {
                    set index 0
                    foreach case [dict get $body cases $study $set] {
                        dict lappend plan $study [dict create set $set case $index nets $case]
                        incr index
                    }
                }
            }
            return $plan
        }
        default {
            error "study: scope '$scope' is not ci, development or studies"
        }
    }
}

# Kind of a loaded study: single, aggressors or drivers
proc ::elcouple::study::Kind {body} {
    foreach {key kind} {victims aggressors studies drivers nets single} {
        if {[dict exists $body $key]} {
            return $kind
        }
    }
    error "study: '[string range $body 0 60]' is no loaded study"
}

# Read the class list of a study: for each CI validation case, its class at each corner, the
# delay's class or that of COLUMN
#
# A case is keyed as the benches key it: edge,net,aggressor_slew_ps,direction,point of one net,
# edge,net,point of a victim with several aggressors, and study,point,net of a driven net.
# A list written before slews were classed ends at class, and so has no slew threshold's class.
proc ::elcouple::study::classes {body {column class}} {
    package require csv
    variable classHeaders
    variable slewClassColumns
    variable indexPattern
    variable decimalPattern
    set kind [Kind $body]
    set header [dict get $classHeaders $kind]
    set full [join [concat [list $header] $slewClassColumns] ,]
    if {$column ni [concat class $slewClassColumns]} {
        error "study: a class list has no column '$column', only class and [join $slewClassColumns { and }]"
    }
    set path [dict get $body classes]
    if {![file isfile $path] || ![file readable $path]} {
        error "study: no class list $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [lmap line $lines {string trimright $line \r}]

    # Skip the comment lines that open the list, then take the header
    set number 0
    while {$number < [llength $lines] && [string match #* [lindex $lines $number]]} {
        incr number
    }
    set found [lindex $lines $number]
    if {$found ni [list $header $full]} {
        error "study: $path line [expr {$number + 1}] is not the header $full"
    }
    set columns [split $found ,]
    if {$column ni $columns} {
        error "study: $path has no column $column"
    }

    set known [dict get $::elcouple::csv::choices class]
    set keyColumns [lrange [split $header ,] 1 end-1]
    set classColumns [lrange $columns [llength $keyColumns]+1 end]
    set classes {}
    foreach line [lrange $lines $number+1 end] {
        incr number
        set where "$path line [expr {$number + 1}]"
        set fields [::csv::split $line]
        if {[llength $fields] != [llength $columns]} {
            error "study: $where is garbled: $line"
        }
        set row {}
        foreach name $columns value $fields {
            if {![regexp {^\S+$} $value]} {
                error "study: $where is garbled: $line"
            }
            dict set row $name $value
        }

        # Check each key column against the study
        if {[catch {::elcouple::corners::get [dict get $row corner]}]} {
            error "study: $where names the unknown corner '[dict get $row corner]'"
        }
        if {![regexp $indexPattern [dict get $row point]]} {
            error "study: $where is garbled: $line"
        }
        switch -- $kind {
            single - aggressors {
                set owner [expr {$kind eq "single" ? "nets" : "victims"}]
                if {[dict get $row edge] ni {rise fall}} {
                    error "study: $where gives the edge '[dict get $row edge]', not rise or fall"
                }
                if {![dict exists $body $owner [dict get $row net]]} {
                    error "study: $where names '[dict get $row net]', which [dict get $body file] does not have"
                }
            }
            drivers {
                if {![dict exists $body studies [dict get $row study] nets [dict get $row net]]} {
                    error "study: $where names net '[dict get $row net]' of study '[dict get $row study]', which [dict get $body file] does not have"
                }
            }
        }
        if {$kind eq "single"} {
            if {[dict get $row direction] ni {same opposite}} {
                error "study: $where gives the direction '[dict get $row direction]', not same or opposite"
            }
            if {![regexp $decimalPattern [dict get $row aggressor_slew_ps]]} {
                error "study: $where is garbled: $line"
            }
        }
        foreach name $classColumns {
            if {[dict get $row $name] ni $known} {
                set what [expr {$name eq "class" ? "the class" : $name}]
                error "study: $where gives $what '[dict get $row $name]', not one of [join $known {, }]"
            }
        }

        # Key the case as the bench does, once a corner
        set key [join [lmap name $keyColumns {dict get $row $name}] ,]
        set corner [dict get $row corner]
        if {[dict exists $classes $key $corner]} {
            error "study: $where gives case $key at $corner a second time"
        }
        dict set classes $key $corner [dict get $row $column]
    }
    if {[dict size $classes] == 0} {
        error "study: $path lists no case"
    }
    return $classes
}
