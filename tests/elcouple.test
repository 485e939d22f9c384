# Command line tests

package require tcltest 2
namespace import ::tcltest::*
set elcoupleRoot [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $elcoupleRoot lib]
package require elcouple

# The stage tables in cases/elcouple hold made-up rows of the view tests, none from an ngspice
# run, with the errors over bound of a few points set past or at the bound for these tests
set elcoupleCases [file join $elcoupleRoot tests cases elcouple]
source [file join $elcoupleRoot tests cases views slews.tcl]
set elcoupleScratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    elcouple-command-[pid]]

# Stage tables of a run of lpflow_isobufsrc_8 alone, and of a run with lpflow_clkbufkapwr_4 beside it
set elcoupleOneCell {
    lpflow_isobufsrc_8.csv lpflow_isobufsrc_8.csv
    lpflow_isobufsrc_8.aggressors.csv lpflow_isobufsrc_8.aggressors.csv
    drivers.csv empty
}
set elcoupleTwoCells {
    lpflow_isobufsrc_8.csv lpflow_isobufsrc_8.csv
    lpflow_isobufsrc_8.aggressors.csv lpflow_isobufsrc_8.aggressors.csv
    lpflow_clkbufkapwr_4.csv lpflow_clkbufkapwr_4.csv
    lpflow_clkbufkapwr_4.aggressors.csv lpflow_clkbufkapwr_4.aggressors.csv
    drivers.csv drivers.csv
}

# Rows that list the misses of the stage tables
set elcoupleSingleMiss "plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v2  made-up miss of v2 at 1.0001 of the bound\n"
set elcoupleVictimMiss "plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2  made-up miss of w2 at 1.29 of the bound\n"
set elcoupleDriverMiss "plan:miss:drivers:row4/tt_025C_1v80/rise/row4.n1  made-up miss of row4.n1 at 1.05 of the bound\n"

proc elcoupleWrite {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc elcoupleRead {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a stage table as written, each given a passing slew where the table has none
proc elcoupleRows {path kind} {
    set lines [split [string trimright [elcoupleRead $path] \n] \n]
    set header [::csv::split [lindex $lines 0]]
    lmap line [lrange $lines 1 end] {
        set values [::csv::split $line]
        if {[llength $values] != [llength $header]} {
            error "$path has a line of [llength $values] fields under a header of [llength $header]"
        }
        set row [dict create]
        foreach column $header value $values {
            dict set row $column $value
        }
        ::slewFixture::fill $kind $row
    }
}

# Kind of a stage table from its name
proc elcoupleKind {name} {
    if {$name eq "drivers.csv"} {
        return drivers
    }
    expr {[string match *.aggressors.csv $name] ? "aggressors" : "single"}
}

# A project tree whose command line and library are the project's own, with its own pending list
#
# Each stage table is a case file, an absolute path or empty, which writes the header alone.
proc elcoupleTree {name pending tables} {
    global elcoupleRoot elcoupleCases elcoupleScratch
    set home [file join $elcoupleScratch $name]
    file delete -force $home
    file mkdir [file join $home bin] [file join $home signoff]
    file link -symbolic [file join $home bin elcouple] [file join $elcoupleRoot bin elcouple]
    file link -symbolic [file join $home lib] [file join $elcoupleRoot lib]
    elcoupleWrite [file join $home signoff pending] "# Open items of a command line test\n$pending"

    set couple [file join $home build tt_025C_1v80 couple]
    file mkdir $couple
    dict for {target source} $tables {
        set kind [elcoupleKind $target]
        set rows {}
        if {$source ne "empty"} {
            set rows [elcoupleRows [file join $elcoupleCases $source] $kind]
        }
        ::elcouple::csv::write_stage [file join $couple $target] $rows $kind
    }
    return $home
}

# Change the rows of a case whose columns hold the given values, and write them to the scratch folder
proc elcoupleChanged {case edits} {
    global elcoupleCases elcoupleScratch
    set kind [elcoupleKind $case]
    set rows [elcoupleRows [file join $elcoupleCases $case] $kind]
    foreach {match changes} $edits {
        set rows [lmap row $rows {
            set found 1
            dict for {column value} $match {
                if {[dict get $row $column] ne $value} {
                    set found 0
                }
            }
            expr {$found ? [dict merge $row $changes] : $row}
        }]
    }
    file mkdir $elcoupleScratch
    set path [file join $elcoupleScratch changed-[llength [glob -nocomplain -directory $elcoupleScratch changed-*]]-$case]
    ::elcouple::csv::write_stage $path $rows $kind
    return $path
}

# Run the views command of a tree, giving its exit code and its output with the tree named HOME
proc elcoupleViews {home scope cells} {
    set log [file join $home views.log]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $home bin elcouple] views --scope $scope \
            --cells $cells --build [file join $home build] >& $log} message]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $message}]
    }
    return [list $code [string map [list $home HOME] [elcoupleRead $log]]]
}

# Lines of an output that hold a pattern
proc elcoupleLines {output pattern} {
    lmap line [split $output \n] {expr {[string match $pattern $line] ? $line : [continue]}}
}

# Misses at the studies scope
puts "elcouple: misses at the studies scope"

test elcouple-1.1 {an unlisted miss at the studies scope fails after every view is written, naming each net} -setup {
    set elcoupleHome [elcoupleTree unlisted "" $elcoupleOneCell]
} -body {
    lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}] \
        [lsort [glob -nocomplain -tails -directory [file join $elcoupleHome build tt_025C_1v80 csv] *]] \
        [lsort [glob -nocomplain -tails -directory [file join $elcoupleHome build tt_025C_1v80 reports] *]]
} -result {1 {{elcouple: FAIL plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v2 misses with worst error over bound 1.0001 (validation point 0), and is not listed in HOME/signoff/pending} {elcouple: FAIL plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2 misses with worst error over bound 1.2900 (validation point 10), and is not listed in HOME/signoff/pending}} {drivers.csv lpflow_isobufsrc_8.aggressors.csv lpflow_isobufsrc_8.csv} {lpflow_isobufsrc_8.aggressors.txt lpflow_isobufsrc_8.txt}}

test elcouple-1.2 {listed misses pass, and a net at the bound, development nets and other classes are not judged} -setup {
    set elcoupleHome [elcoupleTree listed $elcoupleSingleMiss$elcoupleVictimMiss $elcoupleOneCell]
} -body {
    lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*plan:miss:*}] [elcoupleLines $elcoupleOutput {*nets of sets*}]
} -result {0 {{elcouple: plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v2 misses with worst error over bound 1.0001 (validation point 0), and is listed in HOME/signoff/pending} {elcouple: plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2 misses with worst error over bound 1.2900 (validation point 10), and is listed in HOME/signoff/pending}} {{elcouple: 8 nets of sets other than development judged on their delays and 8 on their slews, 2 misses listed in HOME/signoff/pending}}}

test elcouple-1.3 {each net is listed on its own, so a listed miss does not cover another} -setup {
    set elcoupleHome [elcoupleTree partly $elcoupleVictimMiss $elcoupleOneCell]
} -body {
    lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}]
} -result {1 {{elcouple: FAIL plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v2 misses with worst error over bound 1.0001 (validation point 0), and is not listed in HOME/signoff/pending}}}

test elcouple-1.4 {a quiet point without a value to judge is a miss} -setup {
    set elcoupleTable [elcoupleChanged lpflow_isobufsrc_8.csv {
        {edge rise net v1 point 2} {outside 1 error_over_bound {} decoupled_ps {}}
    }]
    set elcoupleHome [elcoupleTree unjudged $elcoupleSingleMiss$elcoupleVictimMiss \
        [dict replace $elcoupleOneCell lpflow_isobufsrc_8.csv $elcoupleTable]]
} -body {
    lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}]
} -result {1 {{elcouple: FAIL plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v1 misses with 1 quiet point without a value (validation point 2), and is not listed in HOME/signoff/pending}}}

test elcouple-1.5 {the worst error over bound of a net is named whichever point comes first} -setup {
    set elcoupleHomes {}
    foreach {elcoupleName elcoupleFirst elcoupleLast} {higher 1.3000 1.2000 lower 1.2000 1.3000} {
        set elcoupleTable [elcoupleChanged lpflow_isobufsrc_8.csv [list \
            {edge rise net v1 point 0} [list error_over_bound $elcoupleFirst] \
            {edge rise net v1 point 2} [list error_over_bound $elcoupleLast]]]
        lappend elcoupleHomes [elcoupleTree $elcoupleName $elcoupleSingleMiss$elcoupleVictimMiss \
            [dict replace $elcoupleOneCell lpflow_isobufsrc_8.csv $elcoupleTable]]
    }
} -body {
    lmap elcoupleHome $elcoupleHomes {
        lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
        list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}]
    }
} -result {{1 {{elcouple: FAIL plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v1 misses with worst error over bound 1.3000 (validation point 0), and is not listed in HOME/signoff/pending}}} {1 {{elcouple: FAIL plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v1 misses with worst error over bound 1.3000 (validation point 2), and is not listed in HOME/signoff/pending}}}}

# Sets of earlier draws
puts "elcouple: misses of an earlier draw"

test elcouple-1.6 {a miss of an earlier draw's set fails unless it is listed} -setup {
    set elcoupleTables [dict replace $elcoupleOneCell lpflow_isobufsrc_8.csv lpflow_isobufsrc_8.draw.csv]
    set elcoupleUnlisted [elcoupleTree drawunlisted $elcoupleSingleMiss$elcoupleVictimMiss $elcoupleTables]
    set elcoupleListed [elcoupleTree drawlisted "$elcoupleSingleMiss$elcoupleVictimMiss[join {
        plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/r1 {made-up miss of the earlier draw}}]\n" $elcoupleTables]
} -body {
    lassign [elcoupleViews $elcoupleUnlisted studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    lassign [elcoupleViews $elcoupleListed studies lpflow_isobufsrc_8] elcoupleListedCode elcoupleListedOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}] $elcoupleListedCode [elcoupleLines $elcoupleListedOutput {*r1*}]
} -result {1 {{elcouple: FAIL plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/r1 misses with worst error over bound 1.5000 (draw6211 point 1), and is not listed in HOME/signoff/pending}} 0 {{elcouple: plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/r1 misses with worst error over bound 1.5000 (draw6211 point 1), and is listed in HOME/signoff/pending}}}

test elcouple-1.7 {a garbled error over bound of an earlier draw's point fails naming its row} -setup {
    set elcoupleDrawLines [split [string trimright [elcoupleRead [file join $elcoupleCases lpflow_isobufsrc_8.draw.csv]] \n] \n]
    set elcoupleColumn [lsearch -exact [::elcouple::csv::columns] error_over_bound]
    set elcoupleDrawLines [lmap elcoupleLine $elcoupleDrawLines {
        set elcoupleValues [::csv::split $elcoupleLine]
        if {[lindex $elcoupleValues 4] eq "draw6211" && [lindex $elcoupleValues 9] eq "1"} {
            lset elcoupleValues $elcoupleColumn 1.5x
        }
        ::csv::join $elcoupleValues
    }]
    file mkdir $elcoupleScratch
    set elcoupleTable [elcoupleWrite [file join $elcoupleScratch garbled.draw.csv] "[join $elcoupleDrawLines \n]\n"]
    set elcoupleHome [elcoupleTree drawgarbled $elcoupleSingleMiss$elcoupleVictimMiss \
        [dict replace $elcoupleOneCell lpflow_isobufsrc_8.csv $elcoupleTable]]
} -body {
    elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8
} -match glob -result {1 {*elcouple: *row 25 (*draw6211*) gives error_over_bound '1.5x', not a number*}}

# Listed rows without a miss
puts "elcouple: listed rows without a miss"

test elcouple-2.1 {a listed net that does not miss, or that the run does not judge, fails where the run covers its owner, corner and edge} -setup {
    set elcoupleHome [elcoupleTree stale "$elcoupleSingleMiss$elcoupleVictimMiss[join {
        {plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/fall/v1  passes in this run}
        {plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v9  no such net}
        {plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/e1  a development victim}
        {plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/fall/w1  no quiet point of w1 falls}
    } \n]\n" $elcoupleOneCell]
} -body {
    lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}]
} -result {1 {{elcouple: FAIL plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/fall/v1 (HOME/signoff/pending line 4) names a net that does not miss, with worst error over bound 0.3400} {elcouple: FAIL plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v9 (HOME/signoff/pending line 5) names no net that this run judges} {elcouple: FAIL plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/e1 (HOME/signoff/pending line 6) names no net that this run judges} {elcouple: FAIL plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/fall/w1 (HOME/signoff/pending line 7) names a net without a quiet point, so it does not miss}}}

test elcouple-2.2 {a listed net of a cell, study or edge outside the run is reported and does not fail} -setup {
    set elcoupleHome [elcoupleTree elsewhere "$elcoupleSingleMiss$elcoupleVictimMiss$elcoupleDriverMiss[join {
        {plan:miss:single:lpflow_clkbufkapwr_4/tt_025C_1v80/fall/v1  another cell}
        {plan:miss:single:lpflow_isobufsrc_8/ss_100C_1v60/rise/v2  another corner}
    } \n]\n" $elcoupleOneCell]
} -body {
    lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*not judged*}]
} -result {0 {{elcouple: plan:miss:drivers:row4/tt_025C_1v80/rise/row4.n1 (HOME/signoff/pending line 4) is not judged, because this run has no point of drivers:row4/tt_025C_1v80/rise outside development} {elcouple: plan:miss:single:lpflow_clkbufkapwr_4/tt_025C_1v80/fall/v1 (HOME/signoff/pending line 5) is not judged, because this run has no point of single:lpflow_clkbufkapwr_4/tt_025C_1v80/fall outside development} {elcouple: plan:miss:single:lpflow_isobufsrc_8/ss_100C_1v60/rise/v2 (HOME/signoff/pending line 6) is not judged, because this run has no point of single:lpflow_isobufsrc_8/ss_100C_1v60/rise outside development}}}

test elcouple-2.3 {a garbled, unreasoned or repeated plan:miss row, or one of an unknown owner or corner, fails naming its line} -setup {
    set elcoupleHomes {}
    foreach {elcoupleName elcoupleRow} {
        noreason {plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v2}
        kind {plan:miss:victim:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2  unknown kind}
        short {plan:miss:single:lpflow_isobufsrc_8/rise/v2  no corner}
        edge {plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/up/v2  no such edge}
        bare {plan:miss  nothing named}
        twice {plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2  listed again}
        cell {plan:miss:single:lpflow_isobufsrc_3/tt_025C_1v80/rise/v2  no such cell}
        study {plan:miss:drivers:lpflow_isobufsrc_8/tt_025C_1v80/rise/row4.n1  a cell in place of a study}
        corner {plan:miss:single:lpflow_isobufsrc_8/tt_100C_1v80/rise/v2  no such corner}
    } {
        lappend elcoupleHomes [elcoupleTree $elcoupleName "$elcoupleSingleMiss$elcoupleVictimMiss$elcoupleRow\n" $elcoupleOneCell]
    }
} -body {
    lmap elcoupleHome $elcoupleHomes {
        lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
        list $elcoupleCode [elcoupleLines $elcoupleOutput {*pending line*}]
    }
} -result {{1 {{elcouple: HOME/signoff/pending line 4 gives plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/rise/v2 without a reason}}} {1 {{elcouple: HOME/signoff/pending line 4 gives 'plan:miss:victim:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2', not plan:miss:KIND:OWNER/CORNER/EDGE/NET with KIND single, aggressors, drivers, slews, aggressor_slews or driver_slews and EDGE rise or fall}}} {1 {{elcouple: HOME/signoff/pending line 4 gives 'plan:miss:single:lpflow_isobufsrc_8/rise/v2', not plan:miss:KIND:OWNER/CORNER/EDGE/NET with KIND single, aggressors, drivers, slews, aggressor_slews or driver_slews and EDGE rise or fall}}} {1 {{elcouple: HOME/signoff/pending line 4 gives 'plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/up/v2', not plan:miss:KIND:OWNER/CORNER/EDGE/NET with KIND single, aggressors, drivers, slews, aggressor_slews or driver_slews and EDGE rise or fall}}} {1 {{elcouple: HOME/signoff/pending line 4 gives 'plan:miss', not plan:miss:KIND:OWNER/CORNER/EDGE/NET with KIND single, aggressors, drivers, slews, aggressor_slews or driver_slews and EDGE rise or fall}}} {1 {{elcouple: HOME/signoff/pending line 4 lists plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2 again, after line 3}}} {1 {{elcouple: HOME/signoff/pending line 4 gives plan:miss:single:lpflow_isobufsrc_3/tt_025C_1v80/rise/v2, whose owner 'lpflow_isobufsrc_3' is not one of lpflow_inputiso1p_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4, lpflow_lsbuf_lh_isowell_4, lpflow_isobufsrckapwr_16}}} {1 {{elcouple: HOME/signoff/pending line 4 gives plan:miss:drivers:lpflow_isobufsrc_8/tt_025C_1v80/rise/row4.n1, whose owner 'lpflow_isobufsrc_8' is not one of pair, row4}}} {1 {{elcouple: HOME/signoff/pending line 4 gives plan:miss:single:lpflow_isobufsrc_8/tt_100C_1v80/rise/v2, whose corner 'tt_100C_1v80' is not one of tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_025C_1v80_lowlv_1v20}}}}

test elcouple-2.4 {the misses of both cells and of a driver study pass with their rows, and fail without them} -setup {
    set elcoupleListed [elcoupleTree both "$elcoupleSingleMiss$elcoupleVictimMiss$elcoupleDriverMiss[join {
        {plan:miss:single:lpflow_clkbufkapwr_4/tt_025C_1v80/rise/v2  a net of a cell in the run that it does not hold}
    }]\n" $elcoupleTwoCells]
    set elcoupleUnlisted [elcoupleTree neither $elcoupleSingleMiss $elcoupleTwoCells]
} -body {
    lassign [elcoupleViews $elcoupleListed studies {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}] elcoupleCode elcoupleOutput
    lassign [elcoupleViews $elcoupleUnlisted studies {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}] elcoupleUnlistedCode elcoupleUnlistedOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}] $elcoupleUnlistedCode [elcoupleLines $elcoupleUnlistedOutput {*FAIL*}]
} -result {1 {{elcouple: FAIL plan:miss:single:lpflow_clkbufkapwr_4/tt_025C_1v80/rise/v2 (HOME/signoff/pending line 5) names no net that this run judges}} 1 {{elcouple: FAIL plan:miss:aggressors:lpflow_isobufsrc_8/tt_025C_1v80/rise/w2 misses with worst error over bound 1.2900 (validation point 10), and is not listed in HOME/signoff/pending} {elcouple: FAIL plan:miss:drivers:row4/tt_025C_1v80/rise/row4.n1 misses with worst error over bound 1.0500 (validation point 9), and is not listed in HOME/signoff/pending}}}

# Misses at the ci scope
puts "elcouple: misses at the ci scope"

test elcouple-3.1 {at the ci scope a miss prints MISS and exits 0, whatever the pending list holds} -setup {
    set elcoupleHome [elcoupleTree ci "plan:miss:single:lpflow_isobufsrc_8/tt_025C_1v80/fall/v1  stale, but not read at this scope\n" \
        $elcoupleOneCell]
} -body {
    lassign [elcoupleViews $elcoupleHome ci lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*MISS*}] [elcoupleLines $elcoupleOutput {*FAIL*}]
} -result {0 {{elcouple: MISS lpflow_isobufsrc_8/tt_025C_1v80/rise misses with worst quiet validation error over bound 1.0001 (net v2), and is not left out in HOME/signoff/pending; its decoupled values are withheld, the sign-off bench fails on a miss at the CI scope, and a run of the studies scope fails on a net that no plan:miss row lists} {elcouple: MISS lpflow_isobufsrc_8/tt_025C_1v80/rise (aggressors) misses with worst quiet validation error over bound 1.2900 (net w2), and is not left out in HOME/signoff/pending; its decoupled values are withheld, the sign-off bench fails on a miss at the CI scope, and a run of the studies scope fails on a net that no plan:miss row lists}} {}}

# Tables without rows
puts "elcouple: tables without rows"

test elcouple-4.1 {an empty table of several aggressors fails at every scope, naming the table and its planned victims} -setup {
    set elcoupleHomes {}
    foreach elcoupleScope {ci studies development} {
        lappend elcoupleHomes $elcoupleScope [elcoupleTree empty$elcoupleScope $elcoupleSingleMiss$elcoupleVictimMiss \
            [dict replace $elcoupleOneCell lpflow_isobufsrc_8.aggressors.csv empty]]
    }
} -body {
    lmap {elcoupleScope elcoupleHome} $elcoupleHomes {
        lassign [elcoupleViews $elcoupleHome $elcoupleScope lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
        list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}]
    }
} -result {{1 {{elcouple: FAIL HOME/build/tt_025C_1v80/csv/lpflow_isobufsrc_8.aggressors.csv has no rows, though the ci scope plans victim w1}}} {1 {{elcouple: FAIL HOME/build/tt_025C_1v80/csv/lpflow_isobufsrc_8.aggressors.csv has no rows, though the studies scope plans victims e1, e2, e3, e4, w1, w2, w3, w4}}} {1 {{elcouple: FAIL HOME/build/tt_025C_1v80/csv/lpflow_isobufsrc_8.aggressors.csv has no rows, though the development scope plans victims e1, e2, e3, e4}}}}

test elcouple-4.2 {a driver study whose cells are all in the run fails without rows, and one with a cell left out does not} -setup {
    set elcouplePending $elcoupleSingleMiss$elcoupleVictimMiss$elcoupleDriverMiss
    set elcoupleStudies [elcoupleTree paironly $elcouplePending [dict replace $elcoupleTwoCells drivers.csv drivers.pair.csv]]
    set elcoupleCi [elcoupleTree nopair $elcouplePending [dict replace $elcoupleTwoCells drivers.csv empty]]
    set elcoupleAlone [elcoupleTree alone $elcouplePending $elcoupleOneCell]
} -body {
    set elcoupleResult {}
    foreach {elcoupleHome elcoupleScope elcoupleCells} [list $elcoupleStudies studies {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} \
            $elcoupleCi ci {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} $elcoupleAlone ci lpflow_isobufsrc_8] {
        lassign [elcoupleViews $elcoupleHome $elcoupleScope $elcoupleCells] elcoupleCode elcoupleOutput
        lappend elcoupleResult $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}]
    }
    set elcoupleResult
} -result {1 {{elcouple: FAIL HOME/build/tt_025C_1v80/csv/drivers.csv has no rows of study row4, though its cells lpflow_clkbufkapwr_4, lpflow_isobufsrc_8 are in the run}} 1 {{elcouple: FAIL HOME/build/tt_025C_1v80/csv/drivers.csv has no rows of study pair, though its cells lpflow_clkbufkapwr_4, lpflow_isobufsrc_8 are in the run}} 0 {}}

# Misses of slews at the studies scope
puts "elcouple: misses of slews"

test elcouple-5.1 {a slew net of each kind that misses fails the studies scope unless listed under its slew kind} -setup {
    set elcoupleTables [dict replace $elcoupleTwoCells \
        lpflow_isobufsrc_8.csv [elcoupleChanged lpflow_isobufsrc_8.csv {{edge fall net v1 point 0} {slew_error_over_bound 1.2000}}] \
        lpflow_isobufsrc_8.aggressors.csv [elcoupleChanged lpflow_isobufsrc_8.aggressors.csv {
            {edge rise net w1 point 1} {slew_error_over_bound 1.1000}}] \
        drivers.csv [elcoupleChanged drivers.csv {{edge fall net row4.n1 point 0} {slew_error_over_bound 1.3000}}]]
    set elcouplePending $elcoupleSingleMiss$elcoupleVictimMiss$elcoupleDriverMiss
    set elcoupleUnlisted [elcoupleTree slewunlisted $elcouplePending $elcoupleTables]
    set elcoupleListed [elcoupleTree slewlisted "$elcouplePending[join {
        {plan:miss:slews:lpflow_isobufsrc_8/tt_025C_1v80/fall/v1  made-up slew miss}
        {plan:miss:aggressor_slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/w1  made-up slew miss}
        {plan:miss:driver_slews:row4/tt_025C_1v80/fall/row4.n1  made-up slew miss}
    } \n]\n" $elcoupleTables]
} -body {
    set elcoupleCells {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}
    lassign [elcoupleViews $elcoupleUnlisted studies $elcoupleCells] elcoupleCode elcoupleOutput
    lassign [elcoupleViews $elcoupleListed studies $elcoupleCells] elcoupleListedCode elcoupleListedOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}] \
        $elcoupleListedCode [elcoupleLines $elcoupleListedOutput {*_slews:*listed*}] \
        [elcoupleLines $elcoupleListedOutput {*plan:miss:slews:*listed*}]
} -result {1 {{elcouple: FAIL plan:miss:slews:lpflow_isobufsrc_8/tt_025C_1v80/fall/v1 misses with worst error over bound 1.2000 (validation point 0), and is not listed in HOME/signoff/pending} {elcouple: FAIL plan:miss:aggressor_slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/w1 misses with worst error over bound 1.1000 (validation point 1), and is not listed in HOME/signoff/pending} {elcouple: FAIL plan:miss:driver_slews:row4/tt_025C_1v80/fall/row4.n1 misses with worst error over bound 1.3000 (validation point 0), and is not listed in HOME/signoff/pending}} 0 {{elcouple: plan:miss:aggressor_slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/w1 misses with worst error over bound 1.1000 (validation point 1), and is listed in HOME/signoff/pending} {elcouple: plan:miss:driver_slews:row4/tt_025C_1v80/fall/row4.n1 misses with worst error over bound 1.3000 (validation point 0), and is listed in HOME/signoff/pending}} {{elcouple: plan:miss:slews:lpflow_isobufsrc_8/tt_025C_1v80/fall/v1 misses with worst error over bound 1.2000 (validation point 0), and is listed in HOME/signoff/pending}}}

test elcouple-5.2 {a listed slew net that does not miss fails, and a slew row's owner is a cell or a study as for its delays} -setup {
    set elcouplePending $elcoupleSingleMiss$elcoupleVictimMiss
    set elcoupleStale [elcoupleTree slewstale "$elcouplePending[join {
        {plan:miss:slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/v1  passes in this run}
        {plan:miss:aggressor_slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/e1  a development victim}
        {plan:miss:driver_slews:row4/tt_025C_1v80/rise/row4.n1  no driver study in this run}
    } \n]\n" $elcoupleOneCell]
    set elcoupleStudy [elcoupleTree slewstudy \
        "${elcouplePending}plan:miss:driver_slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/row4.n1  a cell in place of a study\n" \
        $elcoupleOneCell]
    set elcoupleCell [elcoupleTree slewcell \
        "${elcouplePending}plan:miss:slews:pair/tt_025C_1v80/rise/pair.n1  a study in place of a cell\n" $elcoupleOneCell]
} -body {
    lassign [elcoupleViews $elcoupleStale studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    set elcoupleResult [list $elcoupleCode [elcoupleLines $elcoupleOutput {*FAIL*}] [elcoupleLines $elcoupleOutput {*not judged*}]]
    foreach elcoupleHome [list $elcoupleStudy $elcoupleCell] {
        lassign [elcoupleViews $elcoupleHome studies lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
        lappend elcoupleResult $elcoupleCode [elcoupleLines $elcoupleOutput {*pending line*}]
    }
    set elcoupleResult
} -result {1 {{elcouple: FAIL plan:miss:slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/v1 (HOME/signoff/pending line 4) names a net that does not miss, with worst error over bound 0.2000} {elcouple: FAIL plan:miss:aggressor_slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/e1 (HOME/signoff/pending line 5) names no net that this run judges}} {{elcouple: plan:miss:driver_slews:row4/tt_025C_1v80/rise/row4.n1 (HOME/signoff/pending line 6) is not judged, because this run has no point of driver_slews:row4/tt_025C_1v80/rise outside development}} 1 {{elcouple: HOME/signoff/pending line 4 gives plan:miss:driver_slews:lpflow_isobufsrc_8/tt_025C_1v80/rise/row4.n1, whose owner 'lpflow_isobufsrc_8' is not one of pair, row4}} 1 {{elcouple: HOME/signoff/pending line 4 gives plan:miss:slews:pair/tt_025C_1v80/rise/pair.n1, whose owner 'pair' is not one of lpflow_inputiso1p_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4, lpflow_lsbuf_lh_isowell_4, lpflow_isobufsrckapwr_16}}}

test elcouple-5.3 {at the ci scope a slew miss prints MISS naming it as a slew and exits 0} -setup {
    set elcoupleHome [elcoupleTree slewci "" [dict replace $elcoupleOneCell lpflow_isobufsrc_8.csv \
        [elcoupleChanged lpflow_isobufsrc_8.csv {{edge fall net v2 point 1} {slew_error_over_bound 1.0001}}]]]
} -body {
    lassign [elcoupleViews $elcoupleHome ci lpflow_isobufsrc_8] elcoupleCode elcoupleOutput
    list $elcoupleCode [elcoupleLines $elcoupleOutput {*MISS*(slews)*}]
} -result {0 {{elcouple: MISS lpflow_isobufsrc_8/tt_025C_1v80/fall (slews) misses with worst quiet validation error over bound 1.0001 (net v2), and is not left out in HOME/signoff/pending; its decoupled values are withheld, the sign-off bench fails on a miss at the CI scope, and a run of the studies scope fails on a net that no plan:miss row lists}}}

file delete -force $elcoupleScratch
cleanupTests
