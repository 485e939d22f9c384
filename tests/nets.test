# Net family tests

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require elcouple
source [file join $root studies nets.tcl]

set files [::nets::kitFiles]
set wires [::nets::wires $files]
set scratch [file join [::tcltest::temporaryDirectory] nets]
file mkdir $scratch

# Limits measured at ss_100C_1v60, as the committed studies give them
set limits {lpflow_isobufsrc_8 3.96202e-13 lpflow_clkbufkapwr_4 4.15296e-13}

proc near {value expected {tolerance 1e-12}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a copy of a kit file with its lines passed through an edit
proc edited {source name edit} {
    set lines [split [read_text $source] \n]
    set lines [apply [list lines $edit] $lines]
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# Index of the line that opens an OpenRCX table
proc table_start {lines table} {
    set index [lsearch -exact $lines $table]
    if {$index < 0} {
        error "no table '$table' to edit"
    }
    return $index
}

# Replace one row of a table, or drop it and lower the count
proc edit_row {lines table spacing replacement} {
    set start [table_start $lines $table]
    set index [expr {$start + 2}]
    while {[lindex [lindex $lines $index] 0] ne $spacing} {
        if {[lindex $lines $index] eq "END DIST"} {
            error "no row $spacing in '$table'"
        }
        incr index
    }
    if {$replacement eq {}} {
        set lines [lreplace $lines $index $index]
        lassign [lindex $lines $start+1] dist count number width value
        lset lines $start+1 "DIST count [expr {$number - 1}] width $value"
    } else {
        lset lines $index $replacement
    }
    return $lines
}

proc kit_pair {magic rcx} {
    dict create magic $magic rcx $rcx
}

# Cv + 3 Cx of a net
proc load_of {net} {
    expr {[dict get $net cv] + 3 * [dict get $net cx]}
}

# Parse a study file as its reader does: comments dropped, then key and value pairs
proc parse_study {path} {
    set body {}
    foreach line [split [read_text $path] \n] {
        if {![string match #* [string trim $line]]} {
            append body $line \n
        }
    }
    return $body
}

# Wires read from the kit
puts "nets: wires from the kit"

test nets-1.1 {wire data read from the kit are the kit's typical and minimum values} -body {
    set expected {
        met2 {sheet 0.125 width 0.14 spacing 0.14 coupling_min 1.04487e-16 ground_min 8.43597e-18
            coupling_double 8.01056e-17 ground_double 1.02685e-17}
        met3 {sheet 0.047 width 0.3 spacing 0.3 coupling_min 1.10251e-16 ground_min 9.54098e-18
            coupling_double 7.9152e-17 ground_double 1.19046e-17}
    }
    set wrong {}
    dict for {layer values} $expected {
        dict for {key value} $values {
            set read [dict get $wires $layer $key]
            if {![near $read $value]} {
                lappend wrong "$layer $key $read"
            }
        }
    }
    list $wrong [lsort [dict keys $wires]] [lsort [dict keys [dict get $wires met2]]]
} -result {{} {met2 met3} {coupling_double coupling_min ground_double ground_min sheet spacing width}}

test nets-1.2 {the drc scalefactor divides every rule distance} -body {
    set magic [edited [dict get $files magic] scale.tech {
        set index [lsearch -exact $lines " scalefactor 10 "]
        lset lines $index " scalefactor 20"
        set lines
    }]
    set halved [::nets::magic $magic]
    list [dict get $halved met2 width] [dict get $halved met2 spacing] [dict get $halved met3 width] \
        [dict get $halved met3 spacing] [dict get $halved met2 sheet]
} -result {0.07 0.07 0.15 0.15 0.125}

# Nets against hand calculations
puts "nets: nets against hand calculations"

test nets-2.1 {a met2 net at minimum spacing, 800 um, against the hand calculation} -body {
    # Rv = 0.125 / 0.14 * 800, Cx = 0.000104487 pF/um * 800, Cv = (8.43597e-06 + 0.000104487) pF/um * 800
    set rv [expr {0.125 / 0.14 * 800}]
    set cx [expr {0.000104487 * 1e-12 * 800}]
    set cv [expr {(8.43597e-06 + 0.000104487) * 1e-12 * 800}]
    set net [::nets::net $wires met2 min 800]
    list [near [dict get $net rv] $rv 1e-4] [near [dict get $net cv] $cv 1e-4] [near [dict get $net cx] $cx 1e-4] \
        [near [dict get $net rv] 714.29 1e-4] [near [dict get $net cv] 90.34e-15 1e-4] \
        [near [dict get $net cx] 83.59e-15 1e-4]
} -result {1 1 1 1 1 1}

test nets-2.2 {a met3 net at double spacing, 650 um, against the hand calculation} -body {
    # Rv = 0.047 / 0.3 * 650 = 101.83 ohm, Cx = 7.9152e-05 pF/um * 650 = 51.45 fF, Cv = 59.19 fF
    set rv [expr {0.047 / 0.3 * 650}]
    set cx [expr {7.9152e-05 * 1e-12 * 650}]
    set cv [expr {(1.19046e-05 + 7.9152e-05) * 1e-12 * 650}]
    set net [::nets::net $wires met3 double 650]
    list [near [dict get $net rv] $rv 1e-4] [near [dict get $net cv] $cv 1e-4] [near [dict get $net cx] $cx 1e-4] \
        [near [dict get $net rv] 101.83 1e-4] [near [dict get $net cv] 59.19e-15 1e-4] \
        [near [dict get $net cx] 51.45e-15 1e-4]
} -result {1 1 1 1 1 1}

test nets-2.3 {the longest net stops at 2000 um} -body {
    list [::nets::longest $wires met2 min 1.2e-12] [::nets::longest $wires met3 double 1.2e-12] \
        [::nets::longest $wires met2 min 3.96202e-13]
} -result {2000 2000 929}

# Missing and garbled kit files
puts "nets: missing and garbled kit files"

test nets-3.1 {a missing tech file fails naming it} -body {
    ::nets::wires [kit_pair [file join $scratch none.tech] [dict get $files rcx]]
} -returnCodes error -match glob -result "*[file join $scratch none.tech] is missing"

test nets-3.2 {a tech file without the met2 resist line fails naming it} -body {
    set magic [edited [dict get $files magic] noresist.tech {
        lsearch -all -inline -not -regexp $lines {^\s*resist \(allm2\)/metal2\s+125\s*$}
    }]
    ::nets::wires [kit_pair $magic [dict get $files rcx]]
} -returnCodes error -match glob -result {*noresist.tech has no rule 'resist (allm2)/metal2'}

test nets-3.3 {a garbled met2.1 width fails naming the rule and the text} -body {
    set magic [edited [dict get $files magic] garbled.tech {
        lmap line $lines {string map {{allm2,m2fill 140 } {allm2,m2fill 14O }} $line}
    }]
    ::nets::wires [kit_pair $magic [dict get $files rcx]]
} -returnCodes error -match glob -result {*garbled.tech gives the (met2.1) width as '14O', not a number}

test nets-3.4 {a tech file whose drc section has no scalefactor fails} -body {
    set magic [edited [dict get $files magic] noscale.tech {
        lsearch -all -inline -not -exact $lines " scalefactor 10 "
    }]
    ::nets::wires [kit_pair $magic [dict get $files rcx]]
} -returnCodes error -match glob -result {*noscale.tech has no rule 'scalefactor'}

test nets-3.5 {a missing rules file fails naming it} -body {
    ::nets::wires [kit_pair [dict get $files magic] [file join $scratch none.calibre]]
} -returnCodes error -match glob -result "*[file join $scratch none.calibre] is missing"

test nets-3.6 {a rules file without the Metal 3 OVER 0 table fails naming it} -body {
    set rcx [edited [dict get $files rcx] notable.calibre {
        lsearch -all -inline -not -exact $lines "Metal 3 OVER 0"
    }]
    ::nets::wires [kit_pair [dict get $files magic] $rcx]
} -returnCodes error -match glob -result {*notable.calibre has no table 'Metal 3 OVER 0' (met2 over the substrate)}

test nets-3.7 {a table whose width is not the Magic width fails} -body {
    set rcx [edited [dict get $files rcx] width.calibre {
        set start [table_start $lines "Metal 4 OVER 0"]
        lset lines $start+1 "DIST count 12 width 0.31"
        set lines
    }]
    ::nets::wires [kit_pair [dict get $files magic] $rcx]
} -returnCodes error -match glob -result {*width.calibre table 'Metal 4 OVER 0' is for width 0.31 um, not the Magic minimum width 0.3 um of met3}

test nets-3.8 {a table without the minimum spacing row fails} -body {
    set rcx [edited [dict get $files rcx] nomin.calibre {
        edit_row $lines "Metal 3 OVER 0" 0.14 {}
    }]
    ::nets::wires [kit_pair [dict get $files magic] $rcx]
} -returnCodes error -match glob -result {*nomin.calibre table 'Metal 3 OVER 0' has no row at the min spacing 0.14 um}

test nets-3.9 {a table without the double spacing row fails} -body {
    set rcx [edited [dict get $files rcx] nodouble.calibre {
        edit_row $lines "Metal 4 OVER 0" 0.6 {}
    }]
    ::nets::wires [kit_pair [dict get $files magic] $rcx]
} -returnCodes error -match glob -result {*nodouble.calibre table 'Metal 4 OVER 0' has no row at the double spacing 0.6 um}

test nets-3.10 {a garbled coupling fails naming the line and the table} -body {
    set rcx [edited [dict get $files rcx] garbled.calibre {
        edit_row $lines "Metal 3 OVER 0" 0.28 "0.28 8.01056e-O5 1.02685e-05 0.000618813"
    }]
    ::nets::wires [kit_pair [dict get $files magic] $rcx]
} -returnCodes error -match glob -result {*garbled.calibre gives a value on line * of table 'Metal 3 OVER 0' as '8.01056e-O5', not a number}

test nets-3.11 {a table with fewer rows than its count fails} -body {
    set rcx [edited [dict get $files rcx] count.calibre {
        set start [table_start $lines "Metal 3 OVER 0"]
        lreplace $lines $start+5 $start+5
    }]
    ::nets::wires [kit_pair [dict get $files magic] $rcx]
} -returnCodes error -match glob -result {*count.calibre table 'Metal 3 OVER 0' has 11 rows, not the 12 its header gives}

# The draw
puts "nets: the draw"

test nets-4.1 {the same seed draws the same family, another seed another} -body {
    set first [::nets::family $wires 3.96202e-13 6211]
    set again [::nets::family $wires 3.96202e-13 6211]
    set other [::nets::family $wires 3.96202e-13 6212]
    list [expr {$first eq $again}] [expr {[dict get $first nets] eq [dict get $other nets]}]
} -result {1 0}

test nets-4.2 {no validation net repeats a development net or an earlier validation net} -body {
    set repeats 0
    foreach limit [dict values $limits] {
        for {set seed 1} {$seed <= 200} {incr seed} {
            set shapes {}
            dict for {name net} [dict get [::nets::family $wires $limit $seed] nets] {
                lappend shapes [list [dict get $net layer] [dict get $net spacing] [dict get $net length]]
            }
            incr repeats [expr {[llength $shapes] - [llength [lsort -unique $shapes]]}]
        }
    }
    set repeats
} -result 0

test nets-4.3 {validation lengths lie in 200 um to the longest of their layer and spacing} -body {
    set outside {}
    foreach limit [list {*}[dict values $limits] 1.2e-12] {
        for {set seed 1} {$seed <= 200} {incr seed} {
            set family [::nets::family $wires $limit $seed]
            dict for {name net} [dict get $family nets] {
                set length [dict get $net length]
                set longest [dict get $family lengths [dict get $net layer] [dict get $net spacing]]
                if {[dict get $net set] eq "validation"
                        && ($length < 200 || $length > $longest || $length != int($length))} {
                    lappend outside "$limit $seed $name $length"
                }
            }
        }
    }
    set outside
} -result {}

test nets-4.4 {development nets keep their fixed shapes} -body {
    set family [::nets::family $wires 3.96202e-13 6211]
    lmap name {d1 d2 d3 d4 d5 d6 d7} {
        set net [dict get $family nets $name]
        list [dict get $net layer] [dict get $net spacing] [dict get $net length]
    }
} -result {{met2 min 250} {met2 min 500} {met2 min 850} {met2 double 1100} {met3 min 400} {met3 min 800} {met3 double 650}}

test nets-4.5 {a development net just past the clip fails, one at the clip passes} -body {
    # d4 (met2, double, 1100 um) asks for the largest Cv + 3 Cx of the development nets
    set needs [lmap {name shape} [dict get $::nets::development long] {load_of [::nets::net $wires {*}$shape]}]
    set need [load_of [::nets::net $wires met2 double 1100]]
    list [expr {$need == [tcl::mathfunc::max {*}$needs]}] \
        [catch {::nets::family $wires [expr {$need * (1 + 1e-9)}] 6211}] \
        [catch {::nets::family $wires [expr {$need * (1 - 1e-6)}] 6211} message] $message
} -match glob -result {1 0 1 {nets: development net d4 (met2 double 1100 um) is longer than 1099 um*}}

test nets-4.5.1 {the largest net of the short and wide sets fails just past the clip and passes at it} -body {
    set result {}
    foreach kind {short wide} {
        set need 0
        dict for {name shape} [dict get $::nets::development $kind] {
            set load [load_of [::nets::net $wires {*}$shape]]
            if {$load > $need} {
                set need $load
                set largest $name
            }
        }
        lappend result $kind $largest \
            [catch {::nets::family $wires [expr {$need * (1 + 1e-9)}] 6211 $kind}] \
            [catch {::nets::family $wires [expr {$need * (1 - 1e-6)}] 6211 $kind} message] \
            [string match "nets: development net $largest (*) is longer than *" $message]
    }
    set result
} -result {short d6 0 1 1 wide d3 0 1 1}

test nets-4.6 {validation slews are whole ps in 60 to 400 ps, distinct and off the development slews} -body {
    set wrong {}
    foreach limit [dict values $limits] {
        for {set seed 1} {$seed <= 200} {incr seed} {
            set slews [dict get [::nets::family $wires $limit $seed] slews]
            foreach slew $slews {
                if {$slew < 60 || $slew > 400 || $slew != int($slew) || $slew in {40 150 500}} {
                    lappend wrong "$seed $slew"
                }
            }
            if {[llength $slews] != 2 || [llength [lsort -unique $slews]] != 2} {
                lappend wrong "$seed $slews"
            }
        }
    }
    set wrong
} -result {}

test nets-4.7 {validation arrivals keep 0.02 transition times away from the development grid} -body {
    set wrong {}
    for {set seed 1} {$seed <= 200} {incr seed} {
        set family [::nets::family $wires 3.96202e-13 $seed]
        set arrivals [dict get $family arrivals]
        if {[llength $arrivals] != 12} {
            lappend wrong "$seed count [llength $arrivals]"
        }
        foreach arrival $arrivals {
            if {abs($arrival) >= 1.5} {
                lappend wrong "$seed $arrival"
            }
            foreach point [dict get $family grid] {
                if {abs($arrival - $point) < 0.02} {
                    lappend wrong "$seed $arrival near $point"
                }
            }
        }
    }
    list $wrong [llength [::nets::grid]] [lindex [::nets::grid] 0] [lindex [::nets::grid] 1] [lindex [::nets::grid] end]
} -result {{} 17 -1.5 -1.3125 1.5}

# Picks of the clip edge and the CI net
puts "nets: clip edge and CI net"

test nets-5.1 {the clip takes the smaller limit in both orders} -body {
    list [::nets::clip {rise 4e-13 fall 5e-13}] [::nets::clip {rise 5e-13 fall 4e-13}]
} -result {{limit 4e-13 edge rise} {limit 4e-13 edge fall}}

test nets-5.2 {a missing or garbled limit fails} -body {
    list [catch {::nets::clip {rise 4e-13}} first] $first [catch {::nets::clip {rise 4e-13 fall nan}} second] $second
} -result {1 {nets: no fall limit in 'rise 4e-13'} 1 {nets: the fall limit 'nan' is not a positive number}}

test nets-5.3 {the CI net has the largest Rv Cx of the validation nets, in both orders} -body {
    set small {set validation rv 100 cx 50e-15}
    set large {set validation rv 200 cx 30e-15}
    set development {set development rv 1000 cx 90e-15}
    list [::nets::ci [list d1 $development v1 $small v2 $large]] \
        [::nets::ci [list d1 $development v1 $large v2 $small]]
} -result {v2 v1}

test nets-5.4 {a family without validation nets has no CI net} -body {
    ::nets::ci {d1 {set development rv 1000 cx 90e-15}}
} -returnCodes error -result {nets: no validation net to pick the CI net from}

# Committed study and points files
puts "nets: committed studies against the generator"

dict for {cell plan} $::nets::cells {
    set seed [dict get $plan seed]
    set kind [dict get $plan development]
    set judged [expr {[dict exists $plan judged] ? [dict get $plan judged] : {}}]
    set replaced [expr {[dict exists $plan replaced] ? [dict get $plan replaced] : {}}]
    if {[dict exists $::nets::aggressorSeeds $cell]} {
        set aggressors [list file $cell.aggressors]
    } else {
        set aggressors {none {no aggressor study is drawn for this cell yet}}
    }
    set draws [expr {[dict exists $::nets::oldDraws $cell] ? [dict keys [dict get $::nets::oldDraws $cell]] : {}}]

    test nets-6.1.$cell "the $cell study is a key and value list with the study keys" -body {
        set study [parse_study [file join $root studies $cell.study]]
        list [dict keys $study] [dict get $study cell] [dict get $study validation seed] \
            [dict get $study validation judged] [dict get $study clip corner] [dict get $study points] \
            [dict get $study classes] [dict get $study aggressors]
    } -result [list [concat {cell arc input_slew clip wires nets development validation} $draws \
        {ci points classes aggressors}] $cell $seed $judged ss_100C_1v60 $cell.points.csv $cell.classes.csv $aggressors]

    test nets-6.2.$cell "the $cell study is what the generator draws from the kit at its written limit" -body {
        set path [file join $root studies $cell.study]
        set study [parse_study $path]
        set family [::nets::family $wires [dict get $study clip limit] $seed $kind]
        set drawn [::nets::oldDraws $wires [dict get $study clip limit] $cell $kind]
        set nets [dict get $family nets]
        foreach draw $drawn {
            set nets [dict merge $nets [dict get $draw nets]]
        }
        set wrong {}

        # Compare the wires and the longest nets
        dict for {layer wire} [dict get $study wires] {
            dict for {key value} $wire {
                if {[string match longest_* $key]} {
                    set computed [dict get $family lengths $layer [string range $key 8 end]]
                } else {
                    set computed [::nets::Digits [dict get $wires $layer $key]]
                }
                if {$value ne $computed} {
                    lappend wrong "$layer $key $value, computed $computed"
                }
            }
        }

        # Compare every net, each figure as the generator writes it
        if {[dict keys [dict get $study nets]] ne [dict keys $nets]} {
            lappend wrong "nets [dict keys [dict get $study nets]]"
        }
        dict for {name net} $nets {
            foreach key {set layer spacing length} {
                if {[dict get $study nets $name $key] ne [dict get $net $key]} {
                    lappend wrong "$name $key"
                }
            }
            foreach key {rv cv cx} {
                if {[dict get $study nets $name $key] ne [::nets::Digits [dict get $net $key]]} {
                    lappend wrong "$name $key [dict get $study nets $name $key], computed [dict get $net $key]"
                }
            }
        }

        # Compare the slews, the CI net and the whole text
        set slews [lmap slew [dict get $family slews] {::nets::Digits [expr {$slew * 1e-12}]}]
        if {[dict get $study validation slews] ne $slews} {
            lappend wrong "slews [dict get $study validation slews], computed $slews"
        }
        if {[dict get $study ci] ne [list net [dict get $family ci] arrivals 8]} {
            lappend wrong "ci [dict get $study ci]"
        }
        foreach draw $drawn {
            set slews [lmap slew [dict get $draw slews] {::nets::Digits [expr {$slew * 1e-12}]}]
            set entry [list slews $slews seed [dict get $draw seed] judged [dict get $draw judged]]
            if {[dict get $study [dict get $draw name]] ne $entry} {
                lappend wrong "[dict get $draw name] [dict get $study [dict get $draw name]], computed $entry"
            }
        }
        set clip [dict create limit [dict get $study clip limit] edge [dict get $study clip edge]]
        if {[read_text $path] ne [::nets::studyText $cell $wires $clip $family $replaced $judged $aggressors $drawn]} {
            lappend wrong "text"
        }
        set wrong
    } -result {}

    test nets-6.3.$cell "the $cell points file is what the generator draws" -body {
        set study [parse_study [file join $root studies $cell.study]]
        set family [::nets::family $wires [dict get $study clip limit] $seed $kind]
        set drawn [::nets::oldDraws $wires [dict get $study clip limit] $cell $kind]
        expr {[read_text [file join $root studies $cell.points.csv]] eq [::nets::pointsText $family $drawn]}
    } -result 1
}

# Aggressor victims against hand calculations
puts "nets: aggressor victims against hand calculations"

set stacked [::nets::across [dict get $files rcx] $wires]

# Sum of a victim's Cx and its Cv + 3 sum Cx
proc coupled_of {victim} {
    set total 0.0
    dict for {name aggressor} [dict get $victim aggressors] {
        set total [expr {$total + [dict get $aggressor cx]}]
    }
    return $total
}

proc victim_load {victim} {
    expr {[dict get $victim cv] + 3 * [coupled_of $victim]}
}

test nets-7.1 {across capacitances are the grounds of the UNDER 4 and OVER 3 tables less those of OVER 0} -body {
    # met2: 1.73094e-05 - 8.43597e-06 and 2.14319e-05 - 1.02685e-05 pF/um
    # met3: 2.85769e-05 - 9.54098e-06 and 3.38559e-05 - 1.19046e-05 pF/um
    list [near [dict get $stacked met2 across_min] 8.87343e-18 1e-9] \
        [near [dict get $stacked met2 across_double] 11.1634e-18 1e-9] \
        [near [dict get $stacked met3 across_min] 19.03592e-18 1e-9] \
        [near [dict get $stacked met3 across_double] 21.9513e-18 1e-9] \
        [expr {[dict remove [dict get $stacked met2] across_min across_double] eq [dict get $wires met2]}]
} -result {1 1 1 1 1}

test nets-7.2 {a met2 victim at minimum spacing with a met3 wire above, 400 um, against the hand calculation} -body {
    # Rv = 0.125 / 0.14 * 400 = 357.14 ohm, Cv = 8.43597e-06 pF/um * 400 = 3.374 fF
    # left and right 0.000104487 pF/um * 400 = 41.79 fF, above 8.87343e-06 pF/um * 400 = 3.549 fF
    set victim [::nets::victim $stacked met2 min 400 3]
    list [dict keys [dict get $victim aggressors]] [near [dict get $victim rv] 357.14 1e-4] \
        [near [dict get $victim cv] 3.374e-15 1e-3] \
        [near [dict get $victim aggressors left cx] 41.79e-15 1e-3] \
        [near [dict get $victim aggressors right cx] 41.79e-15 1e-3] \
        [near [dict get $victim aggressors above cx] 3.549e-15 1e-3] \
        [near [dict get $victim cv] [expr {8.43597e-06 * 1e-12 * 400}]] \
        [near [dict get $victim aggressors above cx] [expr {(1.73094e-05 - 8.43597e-06) * 1e-12 * 400}] 1e-9]
} -result {{left right above} 1 1 1 1 1 1 1}

test nets-7.3 {a met3 victim at double spacing with a met2 wire below, 600 um, against the hand calculation} -body {
    # Rv = 0.047 / 0.3 * 600 = 94 ohm, Cv = 1.19046e-05 pF/um * 600 = 7.143 fF
    # left and right 7.9152e-05 pF/um * 600 = 47.49 fF, below 2.19513e-05 pF/um * 600 = 13.17 fF
    set victim [::nets::victim $stacked met3 double 600 3]
    set pair [::nets::victim $stacked met3 double 600 2]
    list [dict keys [dict get $victim aggressors]] [near [dict get $victim rv] 94.0 1e-9] \
        [near [dict get $victim cv] 7.143e-15 1e-3] \
        [near [dict get $victim aggressors left cx] 47.49e-15 1e-3] \
        [near [dict get $victim aggressors below cx] 13.17e-15 1e-3] \
        [dict keys [dict get $pair aggressors]] [expr {[dict get $pair cv] == [dict get $victim cv]}]
} -result {{left right below} 1 1 1 1 {left right} 1}

test nets-7.4 {a victim with 1 or 4 aggressors fails} -body {
    list [catch {::nets::victim $stacked met2 min 400 1} first] $first [catch {::nets::victim $stacked met2 min 400 4}]
} -result {1 {nets: a victim has 2 or 3 aggressors, not '1'} 1}

test nets-7.5 {the reach of a met2 victim with two aggressors at minimum spacing against the hand calculation} -body {
    # Cv + 3 sum Cx per um = 8.43597e-18 + 6 * 1.04487e-16 = 6.35358e-16 F, and 3.96202e-13 F / 6.35358e-16 F = 623.6 um
    set reach [::nets::reach $stacked met2 min 2 3.96202e-13]
    list $reach [expr {[victim_load [::nets::victim $stacked met2 min $reach 2]] <= 3.96202e-13}] \
        [expr {[victim_load [::nets::victim $stacked met2 min [expr {$reach + 1}] 2]] > 3.96202e-13}]
} -result {623 1 1}

test nets-7.6 {a rules file without the Metal 3 UNDER 4 table fails naming it} -body {
    set rcx [edited [dict get $files rcx] noacross.calibre {
        lsearch -all -inline -not -exact $lines "Metal 3 UNDER 4"
    }]
    ::nets::across $rcx $wires
} -returnCodes error -match glob -result {*noacross.calibre has no table 'Metal 3 UNDER 4' (met2 with met3 above)}

test nets-7.7 {an across table with no more ground than OVER 0 fails} -body {
    set rcx [edited [dict get $files rcx] thin.calibre {
        edit_row $lines "Metal 4 OVER 3" 0.6 "0.6 7.0922e-05 1.19046e-05 8.54545e-05"
    }]
    ::nets::across $rcx $wires
} -returnCodes error -match glob -result {*thin.calibre table 'Metal 4 OVER 3' gives no more ground than 'Metal 4 OVER 0' at 0.6 um}

# The aggressor draw
puts "nets: the aggressor draw"

set seeds {development 7311 validation 7321}

test nets-8.1 {the same seeds draw the same aggressor study, another validation seed another} -body {
    set first [::nets::aggressorFamily $stacked 3.96202e-13 $seeds]
    set again [::nets::aggressorFamily $stacked 3.96202e-13 $seeds]
    set other [::nets::aggressorFamily $stacked 3.96202e-13 {development 7311 validation 7322}]
    list [expr {$first eq $again}] [expr {[dict get $first victims] eq [dict get $other victims]}] \
        [expr {[dict get $first cases e1] eq [dict get $other cases e1]}] \
        [expr {[dict get $first cases w1] eq [dict get $other cases w1]}]
} -result {1 0 1 0}

test nets-8.2 {development victims keep their shapes at 50% to 90% of their reach for both cells} -body {
    set wrong {}
    foreach limit [dict values $limits] {
        set family [::nets::aggressorFamily $stacked $limit $seeds]
        foreach name {e1 e2 e3 e4} {
            set victim [dict get $family victims $name]
            set count [dict size [dict get $victim aggressors]]
            set reach [dict get $family reaches [dict get $victim layer] [dict get $victim spacing] $count]
            set share [expr {[dict get $victim length] / double($reach)}]
            if {$share < 0.5 || $share > 0.9} {
                lappend wrong "$limit $name $share"
            }
        }
    }
    set family [::nets::aggressorFamily $stacked 3.96202e-13 $seeds]
    list $wrong [lmap name {e1 e2 e3 e4} {
        set victim [dict get $family victims $name]
        list [dict get $victim layer] [dict get $victim spacing] [dict keys [dict get $victim aggressors]] [dict get $victim length]
    }]
} -result {{} {{met2 min {left right} 350} {met3 min {left right} 500} {met2 min {left right above} 450} {met3 double {left right below} 600}}}

test nets-8.3 {a development victim just past its reach fails, one at its reach passes} -body {
    # e2 (met3, min, two aggressors, 500 um) asks for the largest Cv + 3 sum Cx of the development victims
    set needs [lmap {name shape} $::nets::developmentVictims {
        lassign $shape layer spacing count length
        victim_load [::nets::victim $stacked $layer $spacing $length $count]
    }]
    set need [victim_load [::nets::victim $stacked met3 min 500 2]]
    list [expr {$need == [tcl::mathfunc::max {*}$needs]}] \
        [catch {::nets::aggressorFamily $stacked [expr {$need * (1 + 1e-9)}] $seeds}] \
        [catch {::nets::aggressorFamily $stacked [expr {$need * (1 - 1e-6)}] $seeds} message] $message
} -match glob -result {1 0 1 {nets: development victim e2 (met3 min, 2 aggressors, 500 um) is longer than 499 um*}}

test nets-8.4 {validation victims lie in 200 um to their reach and never equal a development victim} -body {
    set wrong {}
    set spacings {}
    foreach limit [dict values $limits] {
        for {set seed 1} {$seed <= 100} {incr seed} {
            set family [::nets::aggressorFamily $stacked $limit [list development 1 validation $seed]]
            set shapes {}
            dict for {name victim} [dict get $family victims] {
                set count [dict size [dict get $victim aggressors]]
                set length [dict get $victim length]
                lappend shapes [list [dict get $victim layer] [dict get $victim spacing] $count $length]
                if {[dict get $victim set] ne "validation"} continue
                dict set spacings [dict get $victim spacing] 1
                set reach [dict get $family reaches [dict get $victim layer] [dict get $victim spacing] $count]
                if {$length < 200 || $length > $reach || $length != int($length)} {
                    lappend wrong "$seed $name $length"
                }
            }
            if {[llength [lsort -unique $shapes]] != [llength $shapes]} {
                lappend wrong "$seed repeats"
            }
            set kinds [lmap name {w1 w2 w3 w4} {
                set victim [dict get $family victims $name]
                list [dict get $victim layer] [dict keys [dict get $victim aggressors]]
            }]
            if {$kinds ne {{met2 {left right}} {met3 {left right}} {met2 {left right above}} {met3 {left right below}}}} {
                lappend wrong "$seed kinds $kinds"
            }
        }
    }
    list $wrong [lsort [dict keys $spacings]]
} -result {{} {double min}}

test nets-8.5 {a validation draw that lands on a development shape is drawn again} -setup {
    set saved $::nets::developmentVictims
} -body {
    # Plant w1's first draw as a fifth development victim
    set family [::nets::aggressorFamily $stacked 3.96202e-13 $seeds]
    set first [dict get $family victims w1]
    dict set ::nets::developmentVictims e5 [list met2 [dict get $first spacing] 2 [dict get $first length]]
    set again [::nets::aggressorFamily $stacked 3.96202e-13 $seeds]
    set redrawn [dict get $again victims w1]
    list [dict get $again victims e5 length] [expr {[dict get $first length] == [dict get $again victims e5 length]}] \
        [expr {[list [dict get $redrawn spacing] [dict get $redrawn length]] ne [list [dict get $first spacing] [dict get $first length]]}]
} -cleanup {
    set ::nets::developmentVictims $saved
} -match glob -result {* 1 1}

test nets-8.6 {cases draw arrivals in [-1.5, 1.5], whole-ps slews in 40 to 500 ps and both directions} -body {
    set wrong {}
    set directions {}
    foreach limit [dict values $limits] {
        for {set seed 1} {$seed <= 20} {incr seed} {
            set family [::nets::aggressorFamily $stacked $limit [list development [expr {$seed + 1000}] validation $seed]]
            dict for {name cases} [dict get $family cases] {
                if {[llength $cases] != 24} {
                    lappend wrong "$seed $name count [llength $cases]"
                }
                foreach case $cases {
                    if {[dict keys $case] ne [dict keys [dict get $family victims $name aggressors]]} {
                        lappend wrong "$seed $name [dict keys $case]"
                    }
                    dict for {aggressor draw} $case {
                        set arrival [dict get $draw arrival]
                        set slew [dict get $draw slew]
                        dict set directions [dict get $draw direction] 1
                        if {abs($arrival) > 1.5 || ![regexp {^-?\d\.\d{4}$} $arrival]} {
                            lappend wrong "$seed $name arrival $arrival"
                        }
                        if {$slew < 40 || $slew > 500 || ![string is integer -strict $slew]} {
                            lappend wrong "$seed $name slew $slew"
                        }
                    }
                }
            }
        }
    }
    list $wrong [lsort [dict keys $directions]]
} -result {{} {opposite same}}

test nets-8.7 {cases that never mix the directions or never keep them alike fail, one of each passes} -body {
    set same {arrival 0.1 slew 40 direction same}
    set opposite {arrival 0.1 slew 40 direction opposite}
    set alike [list [list left $same right $same] [list left $opposite right $opposite above $opposite]]
    set mixed [list [list left $same right $opposite] [list left $opposite right $opposite above $same]]
    list [catch {::nets::directions d1 $alike} first] $first \
        [catch {::nets::directions d2 $mixed} second] $second \
        [catch {::nets::directions d3 [concat $alike [lrange $mixed 0 0]]}] \
        [catch {::nets::directions d4 [concat [lrange $alike 1 1] $mixed]}]
} -result {1 {nets: victim d1 has no case with its aggressors switching in opposite directions} 1 {nets: victim d2 has no case with all its aggressors switching in one direction} 0 0}

test nets-8.8 {the CI victim has the largest Rv sum Cx of the two-aggressor validation victims, in both orders} -body {
    set small {set validation rv 100 aggressors {left {cx 20e-15} right {cx 20e-15}}}
    set large {set validation rv 200 aggressors {left {cx 15e-15} right {cx 15e-15}}}
    set three {set validation rv 1000 aggressors {left {cx 50e-15} right {cx 50e-15} above {cx 5e-15}}}
    set development {set development rv 1000 aggressors {left {cx 50e-15} right {cx 50e-15}}}
    list [::nets::ciVictim [list e1 $development w1 $small w2 $large w3 $three]] \
        [::nets::ciVictim [list e1 $development w1 $large w2 $small w3 $three]] \
        [catch {::nets::ciVictim [list e1 $development w3 $three]}]
} -result {w2 w1 1}

# Driver rows
puts "nets: driver rows"

test nets-9.1 {the pair at 840 um against the hand calculation} -body {
    # Rv = 0.125 / 0.14 * 840 = 750 ohm, Cv = (8.43597e-06 + 0.000104487) pF/um * 840 = 94.86 fF
    # Cx = 0.000104487 pF/um * 840 = 87.77 fF
    set row [::nets::row $wires met2 min 840 {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}]
    list [dict keys [dict get $row nets]] [dict get $row nets n2 cell] [near [dict get $row nets n1 rv] 750.0 1e-9] \
        [near [dict get $row nets n1 cv] 94.86e-15 1e-3] [near [dict get $row nets n2 cv] 94.86e-15 1e-3] \
        [llength [dict get $row couplings]] [lrange [lindex [dict get $row couplings] 0] 0 1] \
        [near [lindex [dict get $row couplings] 0 2] 87.77e-15 1e-3]
} -result {{n1 n2} lpflow_clkbufkapwr_4 1 1 1 1 {n1 n2} 1}

test nets-9.2 {a row of four has quiet neighbours at its ends only} -body {
    # Ends: (8.43597e-06 + 0.000104487) pF/um * 560 = 63.24 fF, middle: 8.43597e-06 pF/um * 560 = 4.724 fF
    set row [::nets::row $wires met2 min 560 {a b c d}]
    list [lmap name {n1 n2 n3 n4} {near [dict get $row nets $name cv] [expr {$name in {n1 n4} ? 63.24e-15 : 4.724e-15}] 1e-3}] \
        [lmap coupling [dict get $row couplings] {lrange $coupling 0 1}] \
        [lmap coupling [dict get $row couplings] {near [lindex $coupling 2] [expr {0.000104487e-12 * 560}]}]
} -result {{1 1 1 1} {{n1 n2} {n2 n3} {n3 n4}} {1 1 1}}

test nets-9.3 {the row length is 90% of the shortest reach rounded to 10 um, with the smaller limit in both orders} -body {
    # Pair: (g + 4c) per um sets 929 um at 3.96202e-13 F, so 840 um; row of four: the middle nets' (g + 6c) sets 623 um, so 560 um
    set first [::nets::driverFamily $wires {lpflow_isobufsrc_8 {limit 3.96202e-13} lpflow_clkbufkapwr_4 {limit 6e-13}}]
    set second [::nets::driverFamily $wires {lpflow_isobufsrc_8 {limit 6e-13} lpflow_clkbufkapwr_4 {limit 3.96202e-13}}]
    set both [::nets::driverFamily $wires {lpflow_isobufsrc_8 {limit 6e-13} lpflow_clkbufkapwr_4 {limit 6e-13}}]
    list [lmap family [list $first $second $both] {
        list [dict get $family studies pair reach] [dict get $family studies pair length] \
            [dict get $family studies row4 reach] [dict get $family studies row4 length]
    }]
} -result {{{929 840 623 560} {929 840 623 560} {1407 1270 944 850}}}

test nets-9.4 {a row whose cell has no clip fails} -body {
    ::nets::driverFamily $wires {lpflow_isobufsrc_8 {limit 3.96202e-13}}
} -returnCodes error -result {nets: no clip limit for lpflow_clkbufkapwr_4, which drives n2}

test nets-9.5 {driver cases give n1 no skew, the other nets whole-ps skews in [-600, 600] ps and both edges} -body {
    set clips {lpflow_isobufsrc_8 {limit 3.96202e-13} lpflow_clkbufkapwr_4 {limit 4.15296e-13}}
    set family [::nets::driverFamily $wires $clips]
    set again [::nets::driverFamily $wires $clips]
    set wrong {}
    set edges {}
    set counts {}
    dict for {study sets} [dict get $family cases] {
        dict for {set cases} $sets {
            lappend counts $study $set [llength $cases]
            foreach case $cases {
                dict for {name draw} $case {
                    set skew [dict get $draw skew]
                    dict set edges [dict get $draw edge] 1
                    if {($name eq "n1" && $skew != 0) || abs($skew) > 600 || ![string is integer -strict $skew]} {
                        lappend wrong "$study $set $name $skew"
                    }
                }
            }
        }
    }
    list $wrong [lsort [dict keys $edges]] $counts [expr {$family eq $again}]
} -result {{} {fall rise} {pair development 48 pair validation 16 pair draw7341 16 pair draw7343 16 row4 development 24 row4 validation 12 row4 draw7341 12 row4 draw7343 12} 1}

# Replaced draws against the files of the commits they judged
puts "nets: replaced draws against their commits"

test nets-11.1 {the spread any draws four nets on layers and spacings drawn too, and another spread fails} -body {
    set family [::nets::family $wires 3.96202e-13 6211 long any]
    set each [::nets::family $wires 3.96202e-13 6211 long each]
    set shapes {}
    dict for {name net} [dict get $family nets] {
        if {[dict get $net set] eq "validation"} {
            lappend shapes [list $name [dict get $net layer] [dict get $net spacing] [dict get $net length]]
        }
    }
    list $shapes [expr {[dict get $family nets] eq [dict get $each nets]}] \
        [catch {::nets::family $wires 3.96202e-13 6211 long both} message] $message
} -result {{{v1 met3 min 659} {v2 met2 double 393} {v3 met2 min 475} {v4 met3 min 285}} 0 1 {nets: spread 'both' is not each or any}}

# Nets, slews and arrivals of the validation draws of commit e6f3c2a, as its study and points files give them
set judgedDraws {
    lpflow_isobufsrc_8 {
        draw draw6211
        nets {
            r1 {layer met3 spacing min length 659 rv 103.243 cv 7.89429e-14 cx 7.26554e-14}
            r2 {layer met2 spacing double length 393 rv 350.893 cv 3.5517e-14 cx 3.14815e-14}
            r3 {layer met2 spacing min length 475 rv 424.107 cv 5.36384e-14 cx 4.96313e-14}
            r4 {layer met3 spacing min length 285 rv 44.65 cv 3.41407e-14 cx 3.14215e-14}
        }
        slews {308 77}
        arrivals {1.4037 0.0265 -0.3162 -1.0286 0.1359 -1.0982 0.1277 -0.0280 0.8160 -1.2157 -1.4639 -1.2134}
    }
    lpflow_clkbufkapwr_4 {
        draw draw6223
        nets {
            r1 {layer met3 spacing min length 329 rv 51.5433 cv 3.94116e-14 cx 3.62726e-14}
            r2 {layer met2 spacing double length 1001 rv 893.75 cv 9.04645e-14 cx 8.01857e-14}
            r3 {layer met3 spacing min length 628 rv 98.3867 cv 7.52294e-14 cx 6.92376e-14}
            r4 {layer met3 spacing min length 270 rv 42.3 cv 3.23438e-14 cx 2.97678e-14}
        }
        slews {108 295}
        arrivals {-0.5271 1.2174 1.3777 -1.4543 0.8598 -0.8951 -1.1811 0.5897 -1.2667 -0.6075 -0.4869 0.7920}
    }
}

dict for {cell judged} $judgedDraws {
    test nets-11.2.$cell "the $cell replaced draw gives back the nets, slews and arrivals that judged commit e6f3c2a" -body {
        set draws [::nets::oldDraws $wires [dict get $limits $cell] $cell long]
        set draw [lindex $draws 0]
        set nets {}
        dict for {name net} [dict get $draw nets] {
            set fields [list layer [dict get $net layer] spacing [dict get $net spacing] length [dict get $net length]]
            foreach key {rv cv cx} {
                lappend fields $key [::nets::Digits [dict get $net $key]]
            }
            lappend nets $name $fields
        }
        list [llength $draws] [dict get $draw name] [dict get $draw judged] \
            [lsort -unique [lmap {name net} [dict get $draw nets] {dict get $net set}]] \
            [expr {$nets eq [list {*}[dict get $judged nets]]}] [dict get $draw slews] [dict get $draw arrivals]
    } -result [list 1 [dict get $judged draw] e6f3c2a [dict get $judged draw] 1 [dict get $judged slews] [dict get $judged arrivals]]
}

test nets-11.3 {the replaced driver draw of seed 7343 gives back the validation cases of commit 29aa6e6, and 7341 others} -body {
    package require sha256
    set family [::nets::driverFamily $wires {lpflow_isobufsrc_8 {limit 3.96202e-13} lpflow_clkbufkapwr_4 {limit 4.15296e-13}}]
    set lines [split [::nets::driverCasesText $family] \n]
    set judged [lsearch -all -inline $lines *,draw7343,*]
    set first [lsearch -all -inline $lines *,draw7341,*]

    # The digest is that of the validation lines of studies/drivers.csv at commit 29aa6e6, set renamed
    list [llength $judged] [lrange $judged 0 2] [::sha2::sha256 -hex "[join $judged \n]\n"] \
        [llength $first] [expr {[string map {draw7341 draw7343} $first] eq $judged}]
} -result {80 {pair,draw7343,0,n1,fall,0 pair,draw7343,0,n2,rise,442 pair,draw7343,1,n1,rise,0} ca9e0e00258069de2c56e4e13e5302e242f238da91d0bef63d07a1b7c01f4af5 80 0}

# Committed aggressor and driver studies
puts "nets: committed aggressor and driver studies against the generator"

foreach cell {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} {
    test nets-10.1.$cell "the $cell aggressor study and cases are what the generator draws at the net study's clip" -body {
        set single [parse_study [file join $root studies $cell.study]]
        set clip [dict create limit [dict get $single clip limit] edge [dict get $single clip edge]]
        set family [::nets::aggressorFamily $stacked [dict get $clip limit] [dict get $::nets::aggressorSeeds $cell]]
        set study [parse_study [file join $root studies $cell.aggressors]]
        list [dict keys $study] [dict get $study development] [dict get $study validation] \
            [expr {[read_text [file join $root studies $cell.aggressors]] eq [::nets::aggressorText $cell $stacked $clip $family]}] \
            [expr {[read_text [file join $root studies $cell.aggressors.csv]] eq [::nets::aggressorCasesText $family]}]
    } -result [list {cell clip wires victims development validation ci cases classes} \
        [list seed [dict get $::nets::aggressorSeeds $cell development] cases 24] \
        [list seed [dict get $::nets::aggressorSeeds $cell validation] cases 24] 1 1]
}

test nets-10.2 {the driver studies and cases are what the generator draws at the net studies' clips} -body {
    set clips {}
    foreach cell {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} {
        set single [parse_study [file join $root studies $cell.study]]
        dict set clips $cell [dict create limit [dict get $single clip limit] edge [dict get $single clip edge]]
    }
    set family [::nets::driverFamily $wires $clips]
    set study [parse_study [file join $root studies drivers.study]]
    list [dict keys $study] [dict get $study studies pair length] [dict get $study studies row4 length] \
        [expr {[read_text [file join $root studies drivers.study]] eq [::nets::driverText $clips $family]}] \
        [expr {[read_text [file join $root studies drivers.csv]] eq [::nets::driverCasesText $family]}]
} -result {{clip studies development validation draw7341 draw7343 ci cases classes} 840 560 1 1}

file delete -force $scratch
cleanupTests
