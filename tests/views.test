# View tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set cases [file join [file dirname [file normalize [info script]]] cases views]

proc fixtureRows {} {
    source [file join $::cases rows.tcl]
    return $rows
}

proc scratchRoot {} {
    set root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    return [file join $root elcouple-views-[pid]]
}

proc scratch {name} {
    set folder [file join [scratchRoot] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc readText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# First fixture row with some values changed
proc rowWith {changes} {
    return [dict merge [lindex [fixtureRows] 0] $changes]
}

proc rowsOf {rows column value} {
    lmap row $rows {expr {[dict get $row $column] eq $value ? $row : [continue]}}
}

proc stageFile {name} {
    set path [file join [scratch $name] stage.csv]
    ::elcouple::csv::write_stage $path [lrange [fixtureRows] 0 2]
    return $path
}

proc viewRows {path} {
    set lines [split [string trim [readText $path]] \n]
    set header [::csv::split [lindex $lines 0]]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [dict create]
        foreach column $header value [::csv::split $line] {
            dict set row $column $value
        }
        lappend rows $row
    }
    return $rows
}

proc isSvg {path} {
    set text [readText $path]
    expr {[string match {<?xml*} $text] || [string first <svg $text] >= 0}
}

# Count the decoupled point markers, one of them drawn in the key
proc markers {path} {
    llength [regexp -all -inline {xlink:href='#gpPt6'} [readText $path]]
}

# Stage record
puts "views: stage CSV"

test views-1.1 {the columns keep the stage order} -body {
    set columns [::elcouple::csv::columns]
    list [llength $columns] [lindex $columns 0] [lindex $columns 9] [lindex $columns end]
} -result {53 corner direction plain_error_pct}

test views-1.2 {write_stage and read_stage give back every row} -setup {
    set folder [scratch roundtrip]
} -body {
    set rows [fixtureRows]
    lset rows 1 [dict replace [lindex $rows 1] arc {A "quoted", X}]
    set path [file join $folder lpflow_isobufsrc_8.csv]
    set count [::elcouple::csv::write_stage $path $rows]
    set back [::elcouple::csv::read_stage $path]
    list $count [llength $back] [expr {$back eq $rows}] [dict get [lindex $back 1] arc]
} -cleanup {
    file delete -force [scratchRoot]
} -result {32 32 1 {A "quoted", X}}

test views-1.3 {the header line comes first} -setup {
    set path [stageFile header]
} -body {
    expr {[lindex [split [readText $path] \n] 0] eq [join [::elcouple::csv::columns] ,]}
} -cleanup {
    file delete -force [scratchRoot]
} -result 1

test views-1.4 {a missing stage file errors naming it} -body {
    ::elcouple::csv::read_stage [file join [scratchRoot] absent stage.csv]
} -returnCodes error -match glob -result {csv: no stage file */absent/stage.csv}

test views-1.5 {a wrong header errors naming the file and line 1} -setup {
    set path [stageFile badheader]
    set text [readText $path]
    writeText $path [string map {aggressor_slew_ps aggressor_slew} $text]
} -body {
    ::elcouple::csv::read_stage $path
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: */badheader/stage.csv line 1 is not the stage header}

test views-1.6 {a line one field short errors naming its line} -setup {
    set path [stageFile short]
    set lines [split [readText $path] \n]
    lset lines 2 [string range [lindex $lines 2] 0 [string last , [lindex $lines 2]]-1]
    writeText $path [join $lines \n]
} -body {
    ::elcouple::csv::read_stage $path
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: */short/stage.csv line 3 has 52 fields, expected 53}

test views-1.7 {a line one field long errors naming its line} -setup {
    set path [stageFile long]
    set lines [split [readText $path] \n]
    lset lines 3 [lindex $lines 3],7.2
    writeText $path [join $lines \n]
} -body {
    ::elcouple::csv::read_stage $path
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: */long/stage.csv line 4 has 54 fields, expected 53}

test views-1.8 {a blank line between rows errors} -setup {
    set path [stageFile blank]
    set lines [split [readText $path] \n]
    writeText $path [join [linsert $lines 2 ""] \n]
} -body {
    ::elcouple::csv::read_stage $path
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: */blank/stage.csv line 3 has 0 fields, expected 53}

test views-1.9 {an empty stage file errors} -setup {
    set path [writeText [file join [scratch empty] stage.csv] ""]
} -body {
    ::elcouple::csv::read_stage $path
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: */empty/stage.csv line 1 is empty, expected the header}

test views-1.10 {a garbled class in the file errors naming its line} -setup {
    set path [stageFile class]
    set text [readText $path]
    writeText $path [regsub {,quiet,} $text {,quite,}]
} -body {
    ::elcouple::csv::read_stage $path
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: */class/stage.csv line 2 gives class 'quite', not one of quiet, nonzero_start, several}

test views-1.11 {write_stage errors on a row without a column} -setup {
    set folder [scratch missing]
} -body {
    set rows [fixtureRows]
    lset rows 3 [dict remove [lindex $rows 3] slope]
    ::elcouple::csv::write_stage [file join $folder stage.csv] $rows
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: row 4 for */stage.csv has no slope}

test views-1.12 {write_stage errors on a row with an unknown column} -setup {
    set folder [scratch extra]
} -body {
    ::elcouple::csv::write_stage [file join $folder stage.csv] [list [rowWith {slack_ps 3}]]
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: row 1 for */stage.csv has an unknown column slack_ps}

test views-1.13 {write_stage errors on a garbled set and leaves no file} -setup {
    set folder [scratch set]
} -body {
    set path [file join $folder stage.csv]
    list [catch {::elcouple::csv::write_stage $path [list [rowWith {set training}]]} message] \
        $message [file exists $path]
} -cleanup {
    file delete -force [scratchRoot]
} -match glob -result {1 {csv: row 1 for */stage.csv gives set 'training', not one of development, validation} 0}

# User's CSV
puts "views: user CSV"

test views-2.1 {write_view adds unwritten_error_pct last} -setup {
    set folder [scratch viewheader]
} -body {
    set path [file join $folder view.csv]
    ::elcouple::csv::write_view $path [fixtureRows] {}
    expr {[::csv::split [lindex [split [readText $path] \n] 0]] eq [linsert [::elcouple::csv::columns] end unwritten_error_pct]}
} -cleanup {
    file delete -force [scratchRoot]
} -result 1

test views-2.2 {write_view blanks the decoupled values of the other classes and keeps their error} -setup {
    set folder [scratch blanks]
} -body {
    set path [file join $folder view.csv]
    set count [::elcouple::csv::write_view $path [fixtureRows] {}]
    set stage [fixtureRows]
    set result [list $count]
    foreach row [viewRows $path] original $stage {
        set decoupled {}
        foreach column {decoupled_ps interpolated_ps ceff_ff beta one_minus_beta start_term_ff error_pct interpolated_error_pct
                error_over_bound plain_ceff_ff plain_decoupled_ps plain_error_pct} {
            lappend decoupled [dict get $row $column]
        }
        if {[dict get $row class] eq "quiet"} {
            set expected {}
            foreach column {decoupled_ps interpolated_ps ceff_ff beta one_minus_beta start_term_ff error_pct interpolated_error_pct
                error_over_bound plain_ceff_ff plain_decoupled_ps plain_error_pct} {
                lappend expected [dict get $original $column]
            }
            if {$decoupled ne $expected || [dict get $row unwritten_error_pct] ne ""} {
                lappend result "quiet row [dict get $row cell] [dict get $row point] changed"
            }
        } else {
            lappend result [dict get $row class] [join $decoupled |] \
                [expr {[dict get $row unwritten_error_pct] eq [dict get $original error_pct]}] \
                [dict get $row coupled_ps]
        }
    }
    set result
} -cleanup {
    file delete -force [scratchRoot]
} -result {32 several ||||||||||| 1 194.337 nonzero_start ||||||||||| 1 174.257 nonzero_start ||||||||||| 1 248.337 several ||||||||||| 1 289.000}

test views-2.3 {write_view drops the rows of a left-out cell, corner and edge only} -setup {
    set folder [scratch leftout]
} -body {
    set path [file join $folder view.csv]
    set count [::elcouple::csv::write_view $path [fixtureRows] {lpflow_isobufsrc_8/tt_025C_1v80/rise
        lpflow_clkbufkapwr_4/ss_100C_1v60/fall}]
    set kept [lmap row [viewRows $path] {list [dict get $row cell] [dict get $row edge]}]
    list $count [llength [lsearch -all -exact $kept {lpflow_isobufsrc_8 rise}]] \
        [llength [lsearch -all -exact $kept {lpflow_isobufsrc_8 fall}]] \
        [llength [lsearch -all -exact $kept {lpflow_clkbufkapwr_4 fall}]]
} -cleanup {
    file delete -force [scratchRoot]
} -result {24 0 8 8}

test views-2.4 {a garbled left-out item errors} -setup {
    set folder [scratch leftgarbled]
} -body {
    ::elcouple::csv::write_view [file join $folder view.csv] [fixtureRows] {lpflow_isobufsrc_8/rise}
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -result {csv: left-out item 'lpflow_isobufsrc_8/rise' is not CELL/CORNER/EDGE with EDGE rise or fall}

test views-2.5 {read_view gives back the rows that write_view wrote} -setup {
    set folder [scratch readview]
} -body {
    set path [file join $folder view.csv]
    ::elcouple::csv::write_view $path [fixtureRows] {}
    set back [::elcouple::csv::read_view $path]
    list [llength $back] [expr {[dict keys [lindex $back 0]] eq [linsert [::elcouple::csv::columns] end unwritten_error_pct]}]
} -cleanup {
    file delete -force [scratchRoot]
} -result {32 1}

test views-2.6 {read_view of a stage file fails on its header} -setup {
    set folder [scratch readviewstage]
} -body {
    set path [file join $folder stage.csv]
    ::elcouple::csv::write_stage $path [fixtureRows]
    ::elcouple::csv::read_view $path
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {csv: * line 1 is not the view header}

test views-2.7 {read_view of a missing file fails} -body {
    ::elcouple::csv::read_view /nonexistent/view.csv
} -returnCodes error -result {csv: no view file /nonexistent/view.csv}

# Pending list
puts "views: pending list"

test views-3.1 {leftout reads the views keys and skips comments and other checks} -body {
    ::elcouple::csv::leftout [file join $cases pending]
} -result {lpflow_isobufsrc_8/tt_025C_1v80/rise lpflow_clkbufkapwr_4/ss_100C_1v60/fall}

test views-3.2 {a missing pending list errors naming it} -body {
    ::elcouple::csv::leftout [file join $cases absent_pending]
} -returnCodes error -match glob -result {csv: no pending list */cases/views/absent_pending}

test views-3.3 {a views key without a reason errors} -body {
    ::elcouple::csv::leftout [file join $cases pending_unreasoned]
} -returnCodes error -match glob -result {csv: */pending_unreasoned line 1 gives views:lpflow_isobufsrc_8/tt_025C_1v80/rise without a reason}

test views-3.4 {a views key with a garbled item errors naming its line} -body {
    ::elcouple::csv::leftout [file join $cases pending_garbled]
} -returnCodes error -match glob -result {csv: */pending_garbled line 2 item 'lpflow_isobufsrc_8/rise' is not CELL/CORNER/EDGE*}

# Plots
puts "views: plots"

test views-4.1 {study draws one SVG for each cell, edge, direction and slew of the development set} -setup {
    set folder [scratch plots]
} -body {
    set written [::elcouple::plot::study $folder [fixtureRows]]
    list [lmap path $written {file tail $path}] [lmap path $written {isSvg $path}] \
        [lsort [glob -nocomplain -tails -directory $folder *]]
} -cleanup {
    file delete -force [scratchRoot]
} -result {{lpflow_isobufsrc_8_rise_opposite_40ps.svg lpflow_isobufsrc_8_fall_opposite_40ps.svg lpflow_clkbufkapwr_4_rise_opposite_40ps.svg lpflow_clkbufkapwr_4_fall_opposite_40ps.svg} {1 1 1 1} {lpflow_clkbufkapwr_4_fall_opposite_40ps.svg lpflow_clkbufkapwr_4_rise_opposite_40ps.svg lpflow_isobufsrc_8_fall_opposite_40ps.svg lpflow_isobufsrc_8_rise_opposite_40ps.svg}}

test views-4.2 {decoupled points are drawn for the quiet class only} -setup {
    set folder [scratch points]
} -body {
    lmap path [::elcouple::plot::study $folder [fixtureRows]] {markers $path}
} -cleanup {
    file delete -force [scratchRoot]
} -result {5 6 5 5}

test views-4.3 {the title names cell, arc, edge, direction and slew} -setup {
    set folder [scratch title]
} -body {
    set path [lindex [::elcouple::plot::study $folder [fixtureRows]] 0]
    regexp {lpflow_isobufsrc_8 A:X rise at tt_025C_1v80, opposite aggressor, slew 40 ps} [readText $path]
} -cleanup {
    file delete -force [scratchRoot]
} -result 1

test views-4.4 {histogram draws one SVG for each cell} -setup {
    set folder [scratch histograms]
} -body {
    set written [::elcouple::plot::histogram $folder [fixtureRows]]
    list [lmap path $written {file tail $path}] [lmap path $written {isSvg $path}] \
        [llength [glob -nocomplain -directory $folder *.dat]]
} -cleanup {
    file delete -force [scratchRoot]
} -result {{lpflow_isobufsrc_8_errors.svg lpflow_clkbufkapwr_4_errors.svg} {1 1} 0}

test views-4.5 {a missing gnuplot errors naming the plot and leaves no data file} -setup {
    set folder [scratch nognuplot]
    set savedPath $::env(PATH)
} -body {
    set ::env(PATH) ""
    set code [catch {::elcouple::plot::study $folder [fixtureRows]} message]
    set ::env(PATH) $savedPath
    list $code [string match {plot: gnuplot failed on lpflow_isobufsrc_8_rise_opposite_40ps.svg: *} $message] \
        [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    set ::env(PATH) $savedPath
    file delete -force [scratchRoot]
} -result {1 1 {}}

test views-4.6 {a missing gnuplot fails the histogram too} -setup {
    set folder [scratch nognuplothistogram]
    set savedPath $::env(PATH)
} -body {
    set ::env(PATH) ""
    set code [catch {::elcouple::plot::histogram $folder [fixtureRows]} message]
    set ::env(PATH) $savedPath
    list $code [string match {plot: gnuplot failed on lpflow_isobufsrc_8_errors.svg: *} $message]
} -cleanup {
    set ::env(PATH) $savedPath
    file delete -force [scratchRoot]
} -result {1 1}

test views-4.7 {a garbled delay errors naming its row} -setup {
    set folder [scratch garbledplot]
} -body {
    set rows [fixtureRows]
    lset rows 2 [dict replace [lindex $rows 2] coupled_ps 220.0.1]
    ::elcouple::plot::study $folder $rows
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -result {plot: row 3 (lpflow_isobufsrc_8 rise development 2) gives coupled_ps '220.0.1', not a number}

test views-4.8 {rows without a development point error} -setup {
    set folder [scratch nodevelopment]
} -body {
    ::elcouple::plot::study $folder [rowsOf [fixtureRows] set validation]
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {plot: no development rows to draw in *}

test views-4.9 {rows of two corners in one plot error} -setup {
    set folder [scratch corners]
} -body {
    set rows [fixtureRows]
    lset rows 1 [dict replace [lindex $rows 1] corner ss_100C_1v60]
    ::elcouple::plot::study $folder $rows
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -result {plot: row 2 (lpflow_isobufsrc_8 rise development 1) mixes ss_100C_1v60 A:X into lpflow_isobufsrc_8_rise_opposite_40ps.svg with tt_025C_1v80 A:X}

test views-4.10 {a histogram of a garbled fixed-factor error errors naming its row} -setup {
    set folder [scratch garbledhistogram]
} -body {
    set rows [fixtureRows]
    lset rows 4 [dict replace [lindex $rows 4] error_1x_pct {}]
    ::elcouple::plot::histogram $folder $rows
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -result {plot: row 5 (lpflow_isobufsrc_8 rise development 4) gives error_1x_pct '', not a number}

test views-4.11 {a cell name that is no plain file name errors} -setup {
    set folder [scratch stem]
} -body {
    ::elcouple::plot::histogram $folder [list [rowWith {cell ../lpflow_isobufsrc_8}]]
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -result {plot: row 1 (../lpflow_isobufsrc_8 rise development 0) gives the file name '../lpflow_isobufsrc_8', which holds more than letters, digits and _.+-}

test views-4.12 {a plot without a quiet point says that no decoupled value is written} -setup {
    set folder [scratch noquiet]
} -body {
    set rows [lmap row [lrange [fixtureRows] 0 4] {dict replace $row class several}]
    set study [lindex [::elcouple::plot::study $folder $rows] 0]
    set histogram [lindex [::elcouple::plot::histogram $folder $rows] 0]
    list [isSvg $study] [markers $study] [string match {*no decoupled value written*} [readText $study]] \
        [isSvg $histogram] [string match {*no value written*} [readText $histogram]]
} -cleanup {
    file delete -force [scratchRoot]
} -result {1 0 1 1 1}

# Reports
puts "views: reports"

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

test views-5.1 {the report gives the class shares of each edge and set} -body {
    set text [cellReport shares [rowsOf [fixtureRows] cell lpflow_clkbufkapwr_4]]
    set section [string range $text [string first Classes $text] [string first "Decoupled delay" $text]]
    list [tableLine $section rise {development}] [tableLine $section fall {development}] \
        [tableLine $section fall {validation }]
} -cleanup {
    file delete -force [scratchRoot]
} -result {{rise|development|5|4 (80.0%)|1 (20.0%)|0 (0.0%)} {fall|development|5|4 (80.0%)|0 (0.0%)|1 (20.0%)} {fall|validation|3|3 (100.0%)|0 (0.0%)|0 (0.0%)}}

test views-5.2 {the report gives the worst error with its point and the unwritten errors} -body {
    set text [cellReport worst [rowsOf [fixtureRows] cell lpflow_isobufsrc_8]]
    set section [string range $text [string first "Decoupled delay" $text] [string first Solvers $text]]
    list [tableLine $section rise {development}] [tableLine $section fall {validation }]
} -cleanup {
    file delete -force [scratchRoot]
} -result {{rise|development|2.100|2, 40 ps opposite|4.700|-|-3.400|0.4200} {fall|validation|-1.700|0, 80 ps same|-2.900|2.900|-|0.3400}}

test views-5.3 {the report names the run and the net} -body {
    set text [cellReport run [rowsOf [fixtureRows] cell lpflow_isobufsrc_8]]
    list [lindex [split $text \n] 0] [regexp -line {^  command   make datasheet$} $text] \
        [regexp -line {^  revision  0123abcd$} $text] [regexp -line {^  date      2025-06-01T10:00:00Z$} $text] \
        [regexp -line {^  A:X  300       100.0000  60.0000  100.000$} $text]
} -cleanup {
    file delete -force [scratchRoot]
} -result {{Coupled delays of lpflow_isobufsrc_8 at tt_025C_1v80} 1 1 1 1}

test views-5.4 {the report counts solver figures and the outside case} -body {
    set text [cellReport solvers [rowsOf [fixtureRows] cell lpflow_clkbufkapwr_4]]
    set section [string range $text [string first Solvers $text] [string first "Fixed factors" $text]]
    tableLine $section fall {validation }
} -cleanup {
    file delete -force [scratchRoot]
} -result {fall|validation|1|0|0.001500|0|-}

test views-5.5 {1 - beta just past either bound is counted and one on the bound is not} -body {
    set rows [list \
        [rowWith {point 0 one_minus_beta 3.0 one_minus_beta_hi 3.0}] \
        [rowWith {point 1 one_minus_beta 3.00001 one_minus_beta_hi 3.0}] \
        [rowWith {point 2 one_minus_beta -1.0 one_minus_beta_lo -1.0}] \
        [rowWith {point 3 one_minus_beta -1.00001 one_minus_beta_lo -1.0}]]
    set text [cellReport bounds $rows]
    set section [string range $text [string first Solvers $text] [string first "Fixed factors" $text]]
    lindex [split [tableLine $section rise development] |] 3
} -cleanup {
    file delete -force [scratchRoot]
} -result 2

test views-5.6 {the largest slope of the stalled fixed points is taken in both orders} -body {
    set steep [rowWith {point 0 fp_converged 0 slope -1.5000}]
    set shallow [rowWith {point 1 fp_converged 0 slope 1.2000}]
    set converged [rowWith {point 2 fp_converged 1 slope 2.5000}]
    set result {}
    foreach rows [list [list $steep $shallow $converged] [list $converged $shallow $steep]] {
        set text [cellReport slopes $rows]
        set section [string range $text [string first Solvers $text] [string first "Fixed factors" $text]]
        lappend result [lrange [split [tableLine $section rise development] |] 5 6]
    }
    set result
} -cleanup {
    file delete -force [scratchRoot]
} -result {{2 1.5000} {2 1.5000}}

test views-5.7 {the worst fixed-factor error keeps its sign} -body {
    set rows [list [rowWith {point 0 error_0x_pct 4.000}] [rowWith {point 1 error_0x_pct -4.500}]]
    set text [cellReport fixed $rows]
    set section [string range $text [string first "Fixed factors" $text] end]
    lindex [split [tableLine $section rise development] |] 2
} -cleanup {
    file delete -force [scratchRoot]
} -result -4.500

test views-5.8 {a garbled number errors naming its row} -setup {
    set folder [scratch garbledreport]
} -body {
    set rows [rowsOf [fixtureRows] cell lpflow_isobufsrc_8]
    lset rows 6 [dict replace [lindex $rows 6] agreement_pct 0.0x1]
    ::elcouple::report::cell [file join $folder report.txt] $rows $run
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -result {report: row 7 (lpflow_isobufsrc_8 rise validation 1) gives agreement_pct '0.0x1', not a number}

test views-5.9 {rows of two cells error} -setup {
    set folder [scratch twocells]
} -body {
    ::elcouple::report::cell [file join $folder report.txt] [fixtureRows] $run
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -result {report: row 17 (lpflow_clkbufkapwr_4 rise development 0) gives cell 'lpflow_clkbufkapwr_4', but row 1 gives 'lpflow_isobufsrc_8'}

test views-5.10 {a run without its revision errors} -setup {
    set folder [scratch norevision]
} -body {
    ::elcouple::report::cell [file join $folder report.txt] [lrange [fixtureRows] 0 2] \
        [dict remove $run revision]
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {report: the run for */report.txt gives no revision}

test views-5.11 {no rows error} -setup {
    set folder [scratch norows]
} -body {
    ::elcouple::report::cell [file join $folder report.txt] {} $run
} -cleanup {
    file delete -force [scratchRoot]
} -returnCodes error -match glob -result {report: no rows for */report.txt}

# Worst error
puts "views: worst"

test views-6.1 {worst picks the larger error in both orders} -body {
    set small [rowWith {point 1 error_pct 0.500}]
    set large [rowWith {point 2 error_pct 1.500}]
    list [::elcouple::report::worst [list $small $large] quiet] \
        [::elcouple::report::worst [list $large $small] quiet]
} -result {{error_pct 1.500 point 2 edge rise} {error_pct 1.500 point 2 edge rise}}

test views-6.2 {worst picks a negative error larger in magnitude in both orders} -body {
    set positive [rowWith {point 1 error_pct 2.000}]
    set negative [rowWith {point 2 edge fall error_pct -2.500}]
    list [::elcouple::report::worst [list $positive $negative] quiet] \
        [::elcouple::report::worst [list $negative $positive] quiet]
} -result {{error_pct -2.500 point 2 edge fall} {error_pct -2.500 point 2 edge fall}}

test views-6.3 {worst of a class without rows is an empty dict} -body {
    ::elcouple::report::worst [list [rowWith {point 1 error_pct 2.000}]] several
} -result {}

test views-6.4 {worst of another class reads the unwritten error of a view row} -body {
    set staged [rowWith {point 1 class several error_pct -3.000}]
    set viewed [rowWith {point 2 class several error_pct {} unwritten_error_pct 4.000}]
    list [::elcouple::report::worst [list $staged $viewed] several] \
        [::elcouple::report::worst [list $viewed $staged] several]
} -result {{error_pct 4.000 point 2 edge rise} {error_pct 4.000 point 2 edge rise}}

test views-6.5 {worst keeps to the set asked for} -body {
    set development [rowWith {point 1 error_pct 3.000}]
    set validation [rowWith {point 2 set validation error_pct 1.000}]
    list [::elcouple::report::worst [list $development $validation] quiet validation] \
        [::elcouple::report::worst [list $development $validation] quiet]
} -result {{error_pct 1.000 point 2 edge rise} {error_pct 3.000 point 1 edge rise}}

test views-6.6 {worst over the fixture} -body {
    set rows [fixtureRows]
    list [::elcouple::report::worst $rows nonzero_start] [::elcouple::report::worst $rows several validation]
} -result {{error_pct 2.900 point 1 edge fall} {}}

test views-6.7 {worst errors on a garbled error naming its row} -body {
    ::elcouple::report::worst [list [rowWith {point 1 error_pct 1.0}] [rowWith {point 2 error_pct 1,5}]] quiet
} -returnCodes error -result {report: row 2 (lpflow_isobufsrc_8 rise development 2) gives error_pct '1,5', not a number}

test views-6.8 {worst errors on an unknown class} -body {
    ::elcouple::report::worst [fixtureRows] noisy
} -returnCodes error -result {report: class 'noisy' is not one of quiet, nonzero_start, several}

file delete -force [scratchRoot]
cleanupTests
