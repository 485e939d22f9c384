# Couple stage on a small study

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

namespace eval ::smallstage {
    variable cases [file join [file dirname [file normalize [info script]]] cases stage]
    variable scratch [file join [::tcltest::temporaryDirectory] smallstage]
    variable result {}
}

# Project folder holding the project's templates and the small study, less any files named
proc ::smallstage::home {name {without {}} {changes {}}} {
    variable cases
    variable scratch
    set home [file join $scratch $name]
    file delete -force $home
    file mkdir [file join $home studies]
    file copy [file join $::elcouple::home templates] [file join $home templates]
    foreach path [glob -directory $cases -type f *] {
        if {[file tail $path] ni $without} {
            file copy $path [file join $home studies]
        }
    }

    # Replace whole lines of a study file
    dict for {file lines} $changes {
        set path [file join $home studies $file]
        set channel [open $path]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [string map $lines $text]
        close $channel
    }
    return $home
}

# Evaluate a script with a project folder as the home and its own build folder, two jobs at most
proc ::smallstage::within {home script} {
    set saved [list $::elcouple::home $::elcouple::run::build $::elcouple::run::jobs $::elcouple::run::progress]
    set ::elcouple::home $home
    ::elcouple::run::configure -build [file join $home build] -jobs 2 -progress none
    try {
        uplevel 1 $script
    } finally {
        lassign $saved ::elcouple::home ::elcouple::run::build ::elcouple::run::jobs ::elcouple::run::progress
    }
}

# Run the CI scope of the small study once at tt_025C_1v80
proc ::smallstage::run {} {
    variable result
    if {[dict size $result] > 0} {
        return $result
    }
    set home [home run]
    set start [clock milliseconds]
    puts "stage: running the CI scope of the small study of lpflow_isobufsrc_8 in $home"
    set result [within $home {
        ::elcouple::couple::study sky130A tt_025C_1v80 lpflow_isobufsrc_8 ci
    }]
    dict set result home $home
    puts "stage: [llength [dict get $result rows]] rows of one aggressor, [llength [dict get $result aggressor_rows]]\
        of several and [llength [dict get $result driver_rows]] of driven nets in\
        [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    return $result
}

# Rows of each kind, as the stage gives them
proc ::smallstage::tables {result} {
    list single [dict get $result rows] aggressors [dict get $result aggressor_rows] \
        drivers [dict get $result driver_rows]
}

# Values of some columns of every row
proc ::smallstage::columns {rows columns} {
    lsort -unique [lmap row $rows {
        lmap column $columns {dict get $row $column}
    }]
}

# Class of every CI case, keyed as the class lists key it, a driven net by its name in its study
proc ::smallstage::classes {result} {
    set classes {}
    foreach {kind rows} [tables $result] {
        set columns [dict get {single {edge net aggressor_slew_ps direction point} aggressors {edge net point}
            drivers {study point net}} $kind]
        foreach row $rows {
            if {$kind eq "drivers"} {
                dict set row net [lindex [split [dict get $row net] .] end]
            }
            dict set classes $kind [join [lmap column $columns {dict get $row $column}] ,] [dict get $row class]
        }
    }
    return $classes
}

puts "stage: the couple stage of a small study"

test stage-1.1 {the stage gives every row of each kind, and each row reads back from its own table} -body {
    set stageResult [::smallstage::run]
    set stageTables [::smallstage::tables $stageResult]
    set stageRead {}
    foreach {stageKind stageRows} $stageTables {
        set stagePath [file join $::smallstage::scratch tables $stageKind.csv]
        ::elcouple::csv::write_stage $stagePath $stageRows $stageKind
        set stageBack [::elcouple::csv::read_stage $stagePath $stageKind]
        lappend stageRead $stageKind [llength $stageRows] [expr {$stageBack eq [lmap stageRow $stageRows {
            set stageOrdered {}
            foreach stageColumn [::elcouple::csv::columns $stageKind] {
                dict set stageOrdered $stageColumn [dict get $stageRow $stageColumn]
            }
            set stageOrdered
        }]}]
    }
    set stageRead
} -result {single 8 1 aggressors 2 1 drivers 2 1}

test stage-1.2 {the rows hold the CI cases of the study: arrivals, slews, directions, aggressors and skews} -body {
    set stageResult [::smallstage::run]
    list [::smallstage::columns [dict get $stageResult rows] {set net edge aggressor_slew_ps direction arrival_tv}] \
        [::smallstage::columns [dict get $stageResult aggressor_rows] {set net edge aggressor_count a1_name a1_direction
            a1_arrival_tv a1_slew_ps a2_name a2_direction a2_arrival_tv a2_slew_ps cx_ff}] \
        [::smallstage::columns [dict get $stageResult driver_rows] {set study net edge skew_ps neighbours cx_ff}]
} -result {{{validation v1 fall 150.000 opposite -0.3} {validation v1 fall 150.000 opposite 0.4} {validation v1 fall 150.000 same -0.3} {validation v1 fall 150.000 same 0.4} {validation v1 rise 150.000 opposite -0.3} {validation v1 rise 150.000 opposite 0.4} {validation v1 rise 150.000 same -0.3} {validation v1 rise 150.000 same 0.4}} {{validation w1 fall 2 left opposite 0.3000 150.000 right same -0.4000 120.000 11.0000} {validation w1 rise 2 left opposite 0.3000 150.000 right same -0.4000 120.000 11.0000}} {{validation duo duo.n1 rise 0.000 n2 11.0000} {validation duo duo.n2 rise -60.000 n1 11.0000}}}

test stage-1.3 {every row inside the model has its Ceff in its bracket and the error of its two delays} -body {
    set stageResult [::smallstage::run]
    set stageChecked 0
    set stageWrong {}
    foreach {stageKind stageRows} [::smallstage::tables $stageResult] {
        foreach stageRow $stageRows {
            if {[dict get $stageRow outside] || [dict get $stageRow ceff_ff] eq ""} {
                continue
            }
            incr stageChecked
            set stageCoupled [dict get $stageRow coupled_ps]
            set stageError [expr {100.0 * ([dict get $stageRow decoupled_ps] - $stageCoupled) / $stageCoupled}]
            if {[dict get $stageRow ceff_ff] < [dict get $stageRow cmin_ff] || [dict get $stageRow ceff_ff] > [dict get $stageRow cmax_ff]
                    || abs($stageError - [dict get $stageRow error_pct]) > 0.002 || $stageCoupled <= 0} {
                lappend stageWrong [list $stageKind [dict get $stageRow edge] [dict get $stageRow net] [dict get $stageRow point]]
            }
        }
    }
    list [expr {$stageChecked > 0}] $stageWrong
} -result {1 {}}

test stage-1.4 {the classes of the CI cases are those of the study's class lists} -body {
    set stageResult [::smallstage::run]
    set stageFound [::smallstage::classes $stageResult]
    set stageListed [::smallstage::within [dict get $stageResult home] {
        set stageSingle [::elcouple::study::of lpflow_isobufsrc_8]
        list single [::elcouple::study::classes $stageSingle] \
            aggressors [::elcouple::study::classes [::elcouple::study::aggressors_of lpflow_isobufsrc_8]] \
            drivers [::elcouple::study::classes [::elcouple::study::drivers_of]]
    }]
    set stageDiffer {}
    foreach {stageKind stageCases} $stageListed {
        dict for {stageKey stageCorners} $stageCases {
            set stageListedClass [dict get $stageCorners tt_025C_1v80]
            set stageRunClass [expr {[dict exists $stageFound $stageKind $stageKey] ? [dict get $stageFound $stageKind $stageKey] : "none"}]
            if {$stageListedClass ne $stageRunClass} {
                lappend stageDiffer "$stageKind $stageKey listed $stageListedClass, run $stageRunClass"
            }
        }
        if {[dict size $stageCases] != [dict size [dict get $stageFound $stageKind]]} {
            lappend stageDiffer "$stageKind lists [dict size $stageCases] cases, the run gives [dict size [dict get $stageFound $stageKind]]"
        }
    }
    set stageDiffer
} -result {}

test stage-1.5 {a second run of the stage takes every deck from the cache and gives the same rows} -body {
    set stageResult [::smallstage::run]
    set stageHome [dict get $stageResult home]
    file delete -force [file join $stageHome build runs]
    set stageAgain [::smallstage::within $stageHome {
        ::elcouple::couple::study sky130A tt_025C_1v80 lpflow_isobufsrc_8 ci
    }]
    list [llength [glob -nocomplain -directory [file join $stageHome build runs] *]] \
        [expr {[::smallstage::tables $stageAgain] eq [::smallstage::tables $stageResult]}]
} -result {0 1}

test stage-1.7 {every quiet row of the small study lies within its bound} -body {
    set result [::smallstage::run]
    set over {}
    foreach row [concat [dict get $result rows] [dict get $result aggressor_rows] [dict get $result driver_rows]] {
        if {[dict get $row class] eq "quiet" && [dict get $row error_over_bound] ne ""
                && [dict get $row error_over_bound] > 1} {
            lappend over [dict get $row net] [dict get $row error_over_bound]
        }
    }
    set over
} -result {}

test stage-1.8 {each F table holds its edge's own hold resistance and the other edge's as its far rail, each with Rv} -body {
    set result [::smallstage::run]
    set held {}
    dict for {key context} [dict get $result contexts] {
        dict set held [dict get $context cell],[dict get $context levels edge] [dict get $context rhold]
    }
    set wrong {}
    dict for {key context} [dict get $result contexts] {
        set edge [dict get $context levels edge]
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        set rv [dict get $context rv]
        set own [dict get $held [dict get $context cell],$edge]
        set far [dict get $held [dict get $context cell],$other]
        if {abs([dict get $context table resistance] - ($own + $rv)) > 1e-9 * $own
                || abs([dict get $context table final] - ($far + $rv)) > 1e-9 * $far || $own == $far} {
            lappend wrong $key
        }
    }
    list [expr {[dict size [dict get $result contexts]] > 0}] $wrong
} -result {1 {}}

test stage-1.6 {the stage stops on a net whose Cv + 3 Cx is just past its edge's sizing limit, and not at it} -body {
    set stageResult [::smallstage::run]
    ::smallstage::within [dict get $stageResult home] {
        set stageContext [::elcouple::couple::net_context [::elcouple::couple::context sky130A tt_025C_1v80 \
            lpflow_isobufsrc_8 [::elcouple::study::of lpflow_isobufsrc_8] fall] [::elcouple::study::of lpflow_isobufsrc_8] v1]
        set stageKey lpflow_isobufsrc_8,fall,v1
        set stageLimit [dict get [::elcouple::couple::size [dict create $stageKey $stageContext]] $stageKey sizing limit]
        dict set stageContext cv [expr {$stageLimit - 3 * [dict get $stageContext cx]}]
        set stageAt [expr {[dict get $stageContext cv] + 3 * [dict get $stageContext cx] == $stageLimit}]
        set stageAtLimit [catch {::elcouple::couple::size [dict create $stageKey $stageContext]}]
        dict set stageContext cv [expr {[dict get $stageContext cv] * (1 + 1e-9)}]
        set stagePast [catch {::elcouple::couple::size [dict create $stageKey $stageContext]} stageMessage]
    }
    puts "stage: the fall edge of lpflow_isobufsrc_8 reaches 1.5 ns at [format %.2f [expr {$stageLimit * 1e15}]] fF"
    list $stageAt $stageAtLimit $stagePast $stageMessage
} -match glob -result {1 0 1 {couple: net v1 of lpflow_isobufsrc_8 asks for Cv + 3 Cx = * F, beyond the fall limit * F where the output slew reaches 1.5 ns}}

puts "stage: missing and garbled study files"

test stage-2.1 {a project without drivers.study stops before any deck runs} -body {
    set stageHome [::smallstage::home missing drivers.study]
    list [catch {::smallstage::within $stageHome {
        ::elcouple::couple::study sky130A tt_025C_1v80 lpflow_isobufsrc_8 ci
    }} stageMessage] $stageMessage [file exists [file join $stageHome build]]
} -match glob -result {1 {study: no driver study file */missing/studies/drivers.study} 0}

test stage-2.2 {a driver case naming a net that its study does not have stops before any deck runs} -body {
    set stageHome [::smallstage::home garbled {} {drivers.csv {duo,validation,0,n2,rise,-60 duo,validation,0,n3,rise,-60}}]
    list [catch {::smallstage::within $stageHome {
        ::elcouple::couple::study sky130A tt_025C_1v80 lpflow_isobufsrc_8 ci
    }} stageMessage] $stageMessage [file exists [file join $stageHome build]]
} -match glob -result {1 {study: */garbled/studies/drivers.csv line 5 names net 'n3', which study duo does not have} 0}

file delete -force $::smallstage::scratch
cleanupTests
