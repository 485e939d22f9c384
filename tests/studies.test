# Aggressor and driver study files

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elcouple
source [file join $root studies nets.tcl]

set cases [file join $root tests cases studies]
set scratch [file join [::tcltest::temporaryDirectory] studies]
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

# Copy a study into the scratch folder beside a cases file given the name the study reads
proc beside {study csv target} {
    file delete -force {*}[glob -nocomplain -directory $::scratch *]
    file copy [case $study] [file join $::scratch $study]
    if {$csv ne ""} {
        file copy [case $csv] [file join $::scratch $target]
    }
    return [file join $::scratch $study]
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected {tolerance 1e-12}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# Keys and values of a file, comments dropped, as the loaders read them
proc parse_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {![string match #* [string trim $line]]} {
            append body $line \n
        }
    }
    return $body
}

set files [::nets::kitFiles]
set wires [::nets::wires $files]
set stacked [::nets::across [dict get $files rcx] $wires]
set clips {lpflow_isobufsrc_8 {limit 3.96202e-13 edge rise} lpflow_clkbufkapwr_4 {limit 4.15296e-13 edge rise}}

# Aggressor study that loads
puts "studies: aggressor study that loads"

test studies-1.1 {a small aggressor study loads with its victims as written and its cases in aggressor order} -body {
    set body [::elcouple::study::aggressors [case good.aggressors]]
    set written [parse_file [case good.aggressors]]
    set first [lindex [dict get $body cases e1] 0]
    set second [lindex [dict get $body cases e1] 1]
    set reordered [lindex [dict get $body cases w1] 1]
    list [dict keys $body] [expr {[dict get $body victims] eq [dict get $written victims]}] \
        [llength [dict get $body cases e1]] [llength [dict get $body cases w1]] \
        [dict get $first left arrival] [dict get $first right arrival] \
        [expr {[dict get $first left slew] == 40e-12}] [expr {[dict get $first right slew] == 500e-12}] \
        [expr {[dict get $second right slew] == 1e-12}] [dict get $first right direction] \
        [dict keys $reordered] [dict get $reordered below arrival] \
        [expr {[dict get $reordered below slew] == 300e-12}] [dict get $reordered right direction] \
        [dict get $body ci] [dict get $body development] [dict get $body validation] \
        [expr {[dict get $body file] eq [case good.aggressors]}]
} -result {{cell clip wires victims development validation ci cases file} 1 2 3 -1.5000 1.5000 1 1 1 opposite {left right below} 1.2000 1 opposite {victim w1 cases 2} {seed 11 cases 2} {seed 12 cases 3} 1}

test studies-1.2 {a study the generator writes loads back with its victims and cases} -body {
    set family [::nets::aggressorFamily $stacked 3.96202e-13 {development 7311 validation 7321}]
    set path [file join $scratch round.aggressors]
    write_file $path [::nets::aggressorText lpflow_isobufsrc_8 $stacked [dict get $clips lpflow_isobufsrc_8] $family]
    write_file [file join $scratch lpflow_isobufsrc_8.aggressors.csv] [::nets::aggressorCasesText $family]
    set body [::elcouple::study::aggressors $path]
    set wrong {}
    dict for {name victim} [dict get $family victims] {
        set read [dict get $body victims $name]
        foreach key {set layer spacing length} {
            if {[dict get $read $key] ne [dict get $victim $key]} {
                lappend wrong "$name $key"
            }
        }
        foreach key {rv cv} {
            if {![near [dict get $read $key] [dict get $victim $key] 1e-5]} {
                lappend wrong "$name $key"
            }
        }
        dict for {aggressor values} [dict get $victim aggressors] {
            if {![near [dict get $read aggressors $aggressor cx] [dict get $values cx] 1e-5]} {
                lappend wrong "$name $aggressor cx"
            }
        }
        foreach drawn [dict get $family cases $name] loaded [dict get $body cases $name] {
            if {[dict keys $drawn] ne [dict keys $loaded]} {
                lappend wrong "$name aggressors [dict keys $loaded]"
                continue
            }
            dict for {aggressor draw} $drawn {
                if {[dict get $loaded $aggressor arrival] != [dict get $draw arrival]
                        || [dict get $loaded $aggressor slew] != double("[dict get $draw slew]e-12")
                        || [dict get $loaded $aggressor direction] ne [dict get $draw direction]} {
                    lappend wrong "$name $aggressor"
                }
            }
        }
    }
    list $wrong [expr {[dict get $body ci victim] eq [dict get $family ci]}]
} -result {{} 1}

test studies-1.3 {the ci scope runs the CI victim's first cases, studies every victim, development the development victims} -body {
    set body [::elcouple::study::aggressors [case good.aggressors]]
    set ci [::elcouple::study::aggressor_plan $body ci]
    set all [::elcouple::study::aggressor_plan $body studies]
    set development [::elcouple::study::aggressor_plan $body development]
    list [dict keys $ci] [dict get $ci w1 set] \
        [expr {[dict get $ci w1 cases] eq [lrange [dict get $body cases w1] 0 1]}] \
        [dict keys $all] [dict get $all e1 set] [dict get $all w1 set] [llength [dict get $all w1 cases]] \
        [dict keys $development] [expr {[dict get $development e1 cases] eq [dict get $body cases e1]}]
} -result {w1 validation 1 {e1 w1} development validation 3 e1 1}

test studies-1.4 {an unknown scope fails} -body {
    ::elcouple::study::aggressor_plan [::elcouple::study::aggressors [case good.aggressors]] nightly
} -returnCodes error -result {study: scope 'nightly' is not ci, development or studies}

# Aggressor study files that are refused
puts "studies: aggressor study files that are refused"

test studies-2.1 {a missing aggressor study fails} -body {
    ::elcouple::study::aggressors [case none.aggressors]
} -returnCodes error -match glob -result {study: no aggressor study file */none.aggressors}

test studies-2.2 {an unknown key fails} -body {
    ::elcouple::study::aggressors [case unknown_key.aggressors]
} -returnCodes error -match glob -result {*unknown_key.aggressors has an unknown key 'margin'}

test studies-2.3 {a missing key fails} -body {
    ::elcouple::study::aggressors [case missing_key.aggressors]
} -returnCodes error -match glob -result {*missing_key.aggressors has no 'ci'}

test studies-2.4 {a repeated key fails} -body {
    ::elcouple::study::aggressors [case repeated_key.aggressors]
} -returnCodes error -match glob -result {*repeated_key.aggressors gives a key more than once}

test studies-2.5 {a victim named twice fails} -body {
    ::elcouple::study::aggressors [case twice_victim.aggressors]
} -returnCodes error -match glob -result {*twice_victim.aggressors names a victim more than once}

test studies-2.6 {an aggressor named twice on one victim fails} -body {
    ::elcouple::study::aggressors [case twice_aggressor.aggressors]
} -returnCodes error -match glob -result {*twice_aggressor.aggressors victim e1 names an aggressor more than once}

test studies-2.7 {a met3 victim with an aggressor above fails} -body {
    ::elcouple::study::aggressors [case wrong_side.aggressors]
} -returnCodes error -match glob -result {*wrong_side.aggressors victim w1 on met3 has an unknown aggressor 'above'}

test studies-2.8 {a cell without a net study fails} -body {
    ::elcouple::study::aggressors [case cell.aggressors]
} -returnCodes error -match glob -result {*cell.aggressors names cell 'nocell', which has no net study}

test studies-2.9 {a victim just past the clip fails, one at the clip loads} -body {
    # Cv + 3 sum Cx of w1 is 5 + 3 (45 + 45 + 10) = 305 fF
    list [catch {::elcouple::study::aggressors [case past_clip.aggressors]} message] $message \
        [catch {::elcouple::study::aggressors [case good.aggressors]}]
} -match glob -result {1 {*past_clip.aggressors victim w1 has Cv + 3 sum Cx = 3.05e-13 F, past the clip 304.9e-15 F} 0}

test studies-2.10 {equal development and validation seeds fail} -body {
    ::elcouple::study::aggressors [case seeds.aggressors]
} -returnCodes error -match glob -result {*seeds.aggressors draws development and validation with the same seed 11}

test studies-2.11 {a development victim for CI fails} -body {
    ::elcouple::study::aggressors [case ci_development.aggressors]
} -returnCodes error -match glob -result {*ci_development.aggressors names no validation victim for CI}

test studies-2.12 {CI asking for 4 of 3 cases fails} -body {
    ::elcouple::study::aggressors [case ci_many.aggressors]
} -returnCodes error -match glob -result {*ci_many.aggressors asks CI for cases '4' of 3}

test studies-2.13 {a case count that differs from the cases file fails} -body {
    ::elcouple::study::aggressors [case count.aggressors]
} -returnCodes error -match glob -result {*count.aggressors victim e1 has 2 cases, not the 3 of its development set}

test studies-2.14 {a validation victim equal to a development victim fails} -body {
    ::elcouple::study::aggressors [case same_shape.aggressors]
} -returnCodes error -match glob -result {*same_shape.aggressors validation victim w1 equals development victim e1}

# Aggressor cases files that are refused
puts "studies: aggressor cases files that are refused"

test studies-3.1 {a garbled arrival fails naming the line} -body {
    ::elcouple::study::aggressors [beside good.aggressors garbled_line.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*good.aggressors.csv line 4 is garbled: e1,1,left,0.25OO,150,same}

test studies-3.2 {a line with five fields fails} -body {
    ::elcouple::study::aggressors [beside good.aggressors short_line.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*good.aggressors.csv line 4 is garbled: e1,1,left,0.2500,150}

test studies-3.3 {a garbled header fails} -body {
    ::elcouple::study::aggressors [beside good.aggressors garbled_header.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*good.aggressors.csv does not begin with the header victim,case,aggressor,arrival,slew_ps,direction}

test studies-3.4 {an aggressor the victim does not have fails} -body {
    ::elcouple::study::aggressors [beside good.aggressors unknown_aggressor.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*line 14 names aggressor 'above', which victim w1 does not have}

test studies-3.5 {a victim the study does not have fails} -body {
    ::elcouple::study::aggressors [beside good.aggressors unknown_victim.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*line 12 names victim 'w2', which the study does not have}

test studies-3.6 {a case without one of its aggressors fails} -body {
    ::elcouple::study::aggressors [beside good.aggressors missing_aggressor.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*good.aggressors.csv case 1 of victim w1 has no right}

test studies-3.7 {an aggressor given twice in one case fails} -body {
    ::elcouple::study::aggressors [beside good.aggressors twice_aggressor_case.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*line 5 gives left twice in case 1 of victim e1}

test studies-3.8 {arrivals just past 1.5 and -1.5 transition times fail, the limits load} -body {
    set high [catch {::elcouple::study::aggressors [beside good.aggressors arrival_high.aggressors.csv good.aggressors.csv]} first]
    set low [catch {::elcouple::study::aggressors [beside good.aggressors arrival_low.aggressors.csv good.aggressors.csv]} second]
    set body [::elcouple::study::aggressors [case good.aggressors]]
    list $high $first $low $second [dict get [lindex [dict get $body cases e1] 0] left arrival] \
        [dict get [lindex [dict get $body cases e1] 0] right arrival]
} -match glob -result {1 {*line 3 puts an arrival at 1.5001 transition times, outside \[-1.5, 1.5\]} 1 {*line 2 puts an arrival at -1.5001 *} -1.5000 1.5000}

test studies-3.9 {a slew of 0 ps fails, one of 1 ps loads} -body {
    set code [catch {::elcouple::study::aggressors [beside good.aggressors slew_zero.aggressors.csv good.aggressors.csv]} message]
    set body [::elcouple::study::aggressors [case good.aggressors]]
    list $code $message [dict get [lindex [dict get $body cases e1] 1] right slew]
} -match glob -result {1 {*line 5 gives a slew of 0 ps, not a positive slew} 1e-12}

test studies-3.10 {a direction other than same or opposite fails} -body {
    ::elcouple::study::aggressors [beside good.aggressors direction.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*line 8 gives the direction 'quiet', not same or opposite}

test studies-3.11 {a case numbered out of order fails} -body {
    ::elcouple::study::aggressors [beside good.aggressors order.aggressors.csv good.aggressors.csv]
} -returnCodes error -match glob -result {*line 9 gives case 3 of victim w1 out of order}

test studies-3.12 {a missing or empty cases file fails} -body {
    set missing [catch {::elcouple::study::aggressors [beside good.aggressors {} {}]} first]
    write_file [file join $scratch good.aggressors.csv] ""
    set empty [catch {::elcouple::study::aggressors [file join $scratch good.aggressors]} second]
    list $missing $first $empty $second
} -match glob -result {1 {study: no cases file */good.aggressors.csv} 1 {*good.aggressors.csv does not begin with the header *}}

# Driver study that loads
puts "studies: driver study that loads"

test studies-4.1 {a small driver study loads with its studies as written and its cases in net order} -body {
    set body [::elcouple::study::drivers [case drivers_good.study]]
    set written [parse_file [case drivers_good.study]]
    set reordered [lindex [dict get $body cases pair validation] 0]
    set first [lindex [dict get $body cases pair development] 0]
    list [dict keys $body] [expr {[dict get $body studies] eq [dict get $written studies]}] \
        [llength [dict get $body cases pair development]] [llength [dict get $body cases pair validation]] \
        [llength [dict get $body cases row3 development]] [llength [dict get $body cases row3 validation]] \
        [dict keys $reordered] [dict get $reordered n1] [dict get $reordered n2 edge] \
        [expr {[dict get $reordered n2 skew] == 125e-12}] [expr {[dict get $first n2 skew] == -600e-12}] \
        [dict keys [lindex [dict get $body cases row3 development] 0]] \
        [dict get $body ci] [dict get $body development] [dict get $body validation] \
        [expr {[dict get $body file] eq [case drivers_good.study]}]
} -result {{clip studies development validation ci cases file} 1 2 3 1 1 {n1 n2} {edge rise skew 0.0} rise 1 1 {n1 n2 n3} {study pair cases 2} {seed 21 cases {pair 2 row3 1}} {seed 22 cases {pair 3 row3 1}} 1}

test studies-4.2 {driver studies the generator writes load back with their nets and cases} -body {
    set family [::nets::driverFamily $wires $clips]
    set path [write_file [file join $scratch round.study] [::nets::driverText $clips $family]]
    write_file [file join $scratch drivers.csv] [::nets::driverCasesText $family]
    set body [::elcouple::study::drivers $path]
    set wrong {}
    dict for {study row} [dict get $family studies] {
        set read [dict get $body studies $study]
        if {[dict get $read length] != [dict get $row length]} {
            lappend wrong "$study length"
        }
        dict for {name net} [dict get $row nets] {
            if {[dict get $read nets $name cell] ne [dict get $net cell]
                    || ![near [dict get $read nets $name cv] [dict get $net cv] 1e-5]
                    || ![near [dict get $read nets $name rv] [dict get $net rv] 1e-5]} {
                lappend wrong "$study $name"
            }
        }
        foreach coupling [dict get $row couplings] loaded [dict get $read couplings] {
            if {[lrange $coupling 0 1] ne [lrange $loaded 0 1] || ![near [lindex $loaded 2] [lindex $coupling 2] 1e-5]} {
                lappend wrong "$study coupling $loaded"
            }
        }
        foreach set {development validation} {
            foreach drawn [dict get $family cases $study $set] loaded [dict get $body cases $study $set] {
                dict for {name draw} $drawn {
                    if {[dict get $loaded $name edge] ne [dict get $draw edge]
                            || [dict get $loaded $name skew] != double("[dict get $draw skew]e-12")} {
                        lappend wrong "$study $set $name"
                    }
                }
            }
        }
    }
    set wrong
} -result {}

test studies-4.3 {the ci scope runs the CI study's first validation cases, studies every case, development the development cases} -body {
    set body [::elcouple::study::drivers [case drivers_good.study]]
    set ci [::elcouple::study::driver_plan $body ci]
    set all [::elcouple::study::driver_plan $body studies]
    set development [::elcouple::study::driver_plan $body development]
    list [dict keys $ci] [lmap entry [dict get $ci pair] {list [dict get $entry set] [dict get $entry case]}] \
        [expr {[dict get [lindex [dict get $ci pair] 1] nets] eq [lindex [dict get $body cases pair validation] 1]}] \
        [dict keys $all] [lmap entry [dict get $all pair] {list [dict get $entry set] [dict get $entry case]}] \
        [llength [dict get $all row3]] \
        [lmap entry [dict get $development pair] {list [dict get $entry set] [dict get $entry case]}] \
        [llength [dict get $development row3]]
} -result {pair {{validation 0} {validation 1}} 1 {pair row3} {{development 0} {development 1} {validation 0} {validation 1} {validation 2}} 2 {{development 0} {development 1}} 1}

test studies-4.4 {an unknown scope fails} -body {
    ::elcouple::study::driver_plan [::elcouple::study::drivers [case drivers_good.study]] nightly
} -returnCodes error -result {study: scope 'nightly' is not ci, development or studies}

# Driver study files that are refused
puts "studies: driver study files that are refused"

test studies-5.1 {a missing driver study fails} -body {
    ::elcouple::study::drivers [case drivers_none.study]
} -returnCodes error -match glob -result {study: no driver study file */drivers_none.study}

test studies-5.2 {an unknown key fails} -body {
    ::elcouple::study::drivers [case drivers_unknown_key.study]
} -returnCodes error -match glob -result {*drivers_unknown_key.study has an unknown key 'margin'}

test studies-5.3 {a missing key fails} -body {
    ::elcouple::study::drivers [case drivers_missing_key.study]
} -returnCodes error -match glob -result {*drivers_missing_key.study has no 'validation'}

test studies-5.4 {a repeated key fails} -body {
    ::elcouple::study::drivers [case drivers_repeated_key.study]
} -returnCodes error -match glob -result {*drivers_repeated_key.study gives a key more than once}

test studies-5.5 {a study named twice fails} -body {
    ::elcouple::study::drivers [case drivers_twice_study.study]
} -returnCodes error -match glob -result {*drivers_twice_study.study names a study more than once}

test studies-5.6 {a net named twice in one study fails} -body {
    ::elcouple::study::drivers [case drivers_twice_net.study]
} -returnCodes error -match glob -result {*drivers_twice_net.study study pair names a net more than once}

test studies-5.7 {a coupling naming an unknown net fails} -body {
    ::elcouple::study::drivers [case drivers_coupling.study]
} -returnCodes error -match glob -result {*drivers_coupling.study study pair couples the unknown net 'n3'}

test studies-5.8 {a net driven by a cell without a net study fails} -body {
    ::elcouple::study::drivers [case drivers_cell.study]
} -returnCodes error -match glob -result {*drivers_cell.study study row3 net n2 is driven by cell 'nocell', which has no net study}

test studies-5.9 {a net whose cell the clip does not name fails} -body {
    ::elcouple::study::drivers [case drivers_no_clip_cell.study]
} -returnCodes error -match glob -result {*drivers_no_clip_cell.study gives no clip for lpflow_clkbufkapwr_4, which drives net n2 of study pair}

test studies-5.10 {a net just past its cell's clip fails, one at the clip loads} -body {
    # Cv + 3 Cx of pair n1 is 60 + 3 80 = 300 fF
    list [catch {::elcouple::study::drivers [case drivers_past_clip.study]} message] $message \
        [catch {::elcouple::study::drivers [case drivers_good.study]}]
} -match glob -result {1 {*drivers_past_clip.study study pair net n1 has Cv + 3 sum Cx = 3e-13 F, past the clip 299.9e-15 F of lpflow_isobufsrc_8} 0}

test studies-5.11 {equal development and validation seeds fail} -body {
    ::elcouple::study::drivers [case drivers_seeds.study]
} -returnCodes error -match glob -result {*drivers_seeds.study draws development and validation with the same seed 21}

test studies-5.12 {CI naming an unknown study fails} -body {
    ::elcouple::study::drivers [case drivers_ci_study.study]
} -returnCodes error -match glob -result {*drivers_ci_study.study names no known study 'row4' for CI}

test studies-5.13 {CI asking for 4 of 3 validation cases fails} -body {
    ::elcouple::study::drivers [case drivers_ci_many.study]
} -returnCodes error -match glob -result {*drivers_ci_many.study asks CI for cases '4' of 3}

test studies-5.14 {a case count that differs from the cases file fails} -body {
    ::elcouple::study::drivers [case drivers_count.study]
} -returnCodes error -match glob -result {*drivers_count.study study pair has 2 development cases, not the 3 the file gives}

test studies-5.15 {a set without the case count of every study fails} -body {
    ::elcouple::study::drivers [case drivers_count_missing.study]
} -returnCodes error -match glob -result {*drivers_count_missing.study development cases has no 'row3'}

# Driver cases files that are refused
puts "studies: driver cases files that are refused"

test studies-6.1 {a garbled skew fails naming the line} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_garbled_line.csv drivers_good.csv]
} -returnCodes error -match glob -result {*drivers_good.csv line 9 is garbled: pair,validation,1,n2,rise,-1ps}

test studies-6.2 {a line with five fields fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_short_line.csv drivers_good.csv]
} -returnCodes error -match glob -result {*drivers_good.csv line 9 is garbled: pair,validation,1,n2,rise}

test studies-6.3 {a garbled header fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_garbled_header.csv drivers_good.csv]
} -returnCodes error -match glob -result {*drivers_good.csv does not begin with the header study,set,case,net,edge,skew_ps}

test studies-6.4 {an edge other than rise or fall fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_edge.csv drivers_good.csv]
} -returnCodes error -match glob -result {*line 17 gives the edge 'up', not rise or fall}

test studies-6.5 {a case without one of its nets fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_missing_net.csv drivers_good.csv]
} -returnCodes error -match glob -result {*drivers_good.csv case 0 of study row3 development has no n2}

test studies-6.6 {a net the study does not have fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_unknown_net.csv drivers_good.csv]
} -returnCodes error -match glob -result {*line 11 names net 'n3', which study pair does not have}

test studies-6.7 {a net given twice in one case fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_twice_net_case.csv drivers_good.csv]
} -returnCodes error -match glob -result {*line 5 gives n1 twice in case 1 of study pair development}

test studies-6.8 {a study the file does not have fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_unknown_study.csv drivers_good.csv]
} -returnCodes error -match glob -result {*line 15 names study 'row4', which the file does not have}

test studies-6.9 {a set other than development or validation fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study drivers_set.csv drivers_good.csv]
} -returnCodes error -match glob -result {*line 15 puts a case in set 'held'}

test studies-6.10 {a missing cases file fails} -body {
    ::elcouple::study::drivers [beside drivers_good.study {} {}]
} -returnCodes error -match glob -result {study: no cases file */drivers_good.csv}

# Shipped studies
puts "studies: shipped studies"

foreach cell {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} {
    test studies-7.1.$cell "the $cell aggressor study loads with four victims a set and 24 cases each" -body {
        set body [::elcouple::study::aggressors_of $cell]
        set single [::elcouple::study::of $cell]
        set counts {}
        dict for {name cases} [dict get $body cases] {
            lappend counts [llength $cases]
        }
        set ci [::elcouple::study::aggressor_plan $body ci]
        set victim [dict get $body ci victim]
        list [dict get $body cell] [dict keys [dict get $body victims]] [lsort -unique $counts] \
            [dict get $body victims $victim set] [dict size [dict get $body victims $victim aggressors]] \
            [llength [dict get $ci $victim cases]] \
            [dict size [::elcouple::study::aggressor_plan $body studies]] \
            [dict keys [::elcouple::study::aggressor_plan $body development]] \
            [expr {[dict get $body clip limit] == [dict get $single clip limit]}]
    } -result [list $cell {e1 e2 e3 e4 w1 w2 w3 w4} 24 validation 2 12 8 {e1 e2 e3 e4} 1]
}

test studies-7.2 {the shipped driver studies load with their counts and CI cases} -body {
    set body [::elcouple::study::drivers_of]
    set ci [::elcouple::study::driver_plan $body ci]
    set all [::elcouple::study::driver_plan $body studies]
    set zero 1
    dict for {study entries} $all {
        foreach entry $entries {
            if {[dict get $entry nets n1 skew] != 0} {
                set zero 0
            }
        }
    }
    list [dict keys [dict get $body studies]] \
        [lmap study {pair row4} {llength [dict get $body cases $study development]}] \
        [lmap study {pair row4} {llength [dict get $body cases $study validation]}] \
        [dict keys $ci] [llength [dict get $ci pair]] [lsort -unique [lmap entry [dict get $ci pair] {dict get $entry set}]] \
        [llength [dict get $all pair]] [llength [dict get $all row4]] $zero \
        [lmap study {pair row4} {llength [dict get [::elcouple::study::driver_plan $body development] $study]}]
} -result {{pair row4} {48 24} {16 12} pair 16 validation 64 36 1 {48 24}}

file delete -force $scratch
cleanupTests
