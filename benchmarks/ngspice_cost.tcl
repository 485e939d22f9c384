#!/usr/bin/env tclsh
# ngspice cost benchmark

package require cmdline

set home [file dirname [file dirname [file normalize [info script]]]]
set cell lpflow_isobufsrc_8
set target 1.05

set usage {tclsh benchmarks/ngspice_cost.tcl ?options?

  Runs the couple stage of one cell through bin/elcouple and the same decks as
  bare ngspice batch runs, both on one core, and prints the ratio of the wall
  times.

options:}
set options {
    {report.arg "" "write a short report of this run to this file"}
}
set command [join [concat [list tclsh benchmarks/ngspice_cost.tcl] $argv]]
if {[catch {::cmdline::getoptions argv $options $usage} settings]} {
    puts stderr $settings
    exit 2
}
if {[llength $argv]} {
    puts stderr "bench: unexpected arguments: $argv"
    exit 2
}
set report [dict get $settings report]
if {$report ne ""} {
    set report [file normalize $report]
}

# Read the first core of this process's affinity
proc first_core {} {
    set channel [open /proc/self/status r]
    try {
        set status [read $channel]
    } finally {
        close $channel
    }
    if {![regexp -line {^Cpus_allowed_list:\s*(\d+)} $status -> core]} {
        error "bench: no Cpus_allowed_list in /proc/self/status"
    }
    return $core
}

# List the run folders of a build and check that each has its deck
proc deck_folders {build} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $build runs] *]]
    foreach folder $folders {
        foreach name {deck.sp .spiceinit run.log} {
            if {![file isfile [file join $folder $name]]} {
                error "bench: run folder $folder has no $name"
            }
        }
    }
    return $folders
}

proc read_file {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Pick the result lines of a log, which both runs must print alike
proc result_lines {path} {
    return [regexp -all -inline -line {^\s*[^\s=]+\s*=\s*\S+\s*$} [read_file $path]]
}

proc seconds {milliseconds} {
    return [format %.1f [expr {$milliseconds / 1000.0}]]
}

# Run a command under bash with its output in a log, and return the CPU time of its children in ms
#
# The CPU time is printed beside the wall time, because it does not move with the load that
# other work puts on the machine between the two runs.
proc timed {log args} {
    set script {"$@" < /dev/null > "$LOG" 2>&1; status=$?; times; exit $status}
    set failed [catch {exec env LOG=$log bash -c $script _ {*}$args} output]
    if {$failed} {
        return -code error $output
    }
    set lines [split [string trim $output] \n]
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "bench: bash times printed '$output', not two lines of user and system time"
    }
    return [expr {round(1000 * (60 * $um + $us + 60 * $sm + $ss))}]
}

# Check the tools
foreach tool {taskset ngspice tclsh} {
    if {[auto_execok $tool] eq ""} {
        error "bench: $tool not found on PATH"
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    error "bench: PDK_ROOT is not set"
}

# Keep the scratch folders out of the checkout
if {[info exists env(TMPDIR)] && $env(TMPDIR) ne ""} {
    set scratchRoot [file normalize $env(TMPDIR)]
} else {
    set scratchRoot [file normalize /tmp]
}
set scratch [file join $scratchRoot elcouple-ngspice-cost-[pid]]
if {[string first $home/ $scratch/] == 0} {
    error "bench: scratch folder $scratch lies inside the checkout $home"
}
if {[file exists $scratch]} {
    error "bench: scratch folder $scratch exists already"
}
set fresh [file join $scratch build]
set bare [file join $scratch bare]

# Name the run for the report
set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
if {[catch {exec git -C $home describe --always --dirty 2>@1} revision]} {
    set revision "not a git checkout"
}

set core [first_core]
puts "bench: core $core, scratch $scratch"

try {
    file mkdir $scratch

    # Time the couple stage from outside
    set elcoupleCommand [list taskset -c $core [file join $home bin elcouple] couple -j 1 \
        --cells $cell --build $fresh]
    puts "bench: run A, bin/elcouple couple -j 1 --cells $cell on core $core"
    set start [clock milliseconds]
    set failed [catch {timed [file join $scratch elcouple.log] {*}$elcoupleCommand} cpuA]
    set message $cpuA
    set wallA [expr {[clock milliseconds] - $start}]
    if {$failed} {
        puts stderr [read_file [file join $scratch elcouple.log]]
        error "bench: bin/elcouple failed: $message"
    }
    puts "bench: run A took [seconds $wallA] s"

    # Match the decks to the sessions, one cache entry each
    set folders [deck_folders $fresh]
    set sessions [llength [glob -nocomplain -type f -directory [file join $fresh cache] *.txt]]
    if {[llength $folders] == 0} {
        error "bench: run A left no run folders in $fresh/runs"
    }
    if {[llength $folders] != $sessions} {
        error "bench: run A left [llength $folders] run folders but $sessions cache entries"
    }
    puts "bench: [llength $folders] decks from run A"

    # Give each deck a fresh folder with the same .spiceinit
    set jobs {}
    foreach folder $folders {
        set name [file tail $folder]
        set bareFolder [file join $bare $name]
        file mkdir $bareFolder
        file copy [file join $folder deck.sp] [file join $folder .spiceinit] $bareFolder
        lappend jobs $name $folder $bareFolder
    }

    # Time the bare ngspice runs in sequence
    puts "bench: run B, [llength $folders] bare ngspice -b runs on core $core"
    set here [pwd]
    set hadInit [info exists env(SPICE_USERINIT_DIR)]
    if {$hadInit} {
        set savedInit $env(SPICE_USERINIT_DIR)
    }
    set start [clock milliseconds]
    set cpuB 0
    foreach {name folder bareFolder} $jobs {
        cd $bareFolder
        set env(SPICE_USERINIT_DIR) $bareFolder
        set failed [catch {timed ngspice.log taskset -c $core ngspice -b deck.sp} message]
        if {!$failed} {
            incr cpuB $message
        }
        cd $here
        if {$failed} {
            error "bench: ngspice failed on $name in $bareFolder: $message"
        }
    }
    set wallB [expr {[clock milliseconds] - $start}]
    if {$hadInit} {
        set env(SPICE_USERINIT_DIR) $savedInit
    } else {
        unset env(SPICE_USERINIT_DIR)
    }
    puts "bench: run B took [seconds $wallB] s"

    # Refuse a bare run that printed other results than run A
    foreach {name folder bareFolder} $jobs {
        set expected [result_lines [file join $folder run.log]]
        if {[llength $expected] == 0} {
            error "bench: run A printed no results for $name"
        }
        if {[result_lines [file join $bareFolder ngspice.log]] ne $expected} {
            error "bench: bare ngspice printed other results than run A for $name"
        }
    }
    puts "bench: every bare run printed the results of run A"
} finally {
    file delete -force $scratch
}

# Print the figures
if {$wallB <= 0} {
    error "bench: run B took no measurable time"
}
if {$cpuB <= 0} {
    error "bench: run B used no measurable CPU time"
}
set ratio [expr {double($wallA) / $wallB}]
set cpuRatio [expr {double($cpuA) / $cpuB}]
set overhead [format %.1f [expr {($ratio - 1.0) * 100.0}]]
set met [expr {$ratio <= $target ? "met" : "not met"}]
puts [format "decks            %d" [llength $folders]]
puts [format "wall A elcouple  %s s" [seconds $wallA]]
puts [format "wall B ngspice   %s s" [seconds $wallB]]
puts [format "cpu A elcouple   %s s" [seconds $cpuA]]
puts [format "cpu B ngspice    %s s" [seconds $cpuB]]
puts [format "cpu ratio A/B    %.3f" $cpuRatio]
puts [format "ratio A/B        %.3f" $ratio]
puts [format "overhead         %s%%" $overhead]
puts "target ratio at most $target: $met"

# Write the report of this run
if {$report ne ""} {
    set lines [list \
        "ngspice cost of the couple stage of $cell" \
        "" \
        "Generated by benchmarks/ngspice_cost.tcl. Run A is bin/elcouple couple -j 1 with an" \
        "empty build folder, so every deck is simulated. Run B runs the same decks as bare" \
        "ngspice -b calls in sequence, each in a folder of its own with the same .spiceinit." \
        "Both runs are pinned to one core with taskset, and both wall times come from this" \
        "one run. The target is a ratio of at most $target, which the benchmark prints and" \
        "does not fail on. Note that the two runs follow each other on a shared machine, so" \
        "a change of its load between them shows in the ratio, and a ratio below 1 can only" \
        "come from such a change. The CPU time of each run's processes, which such a change" \
        "moves far less, is given beside it." \
        "" \
        "Run" \
        "  item      value" \
        "  --------  [string repeat - [string length $command]]" \
        "  command   $command" \
        "  date      $date" \
        "  revision  $revision" \
        "  core      $core" \
        "" \
        "Result" \
        [format "  %-22s  %s" "item" "value"] \
        [format "  %-22s  %s" "----------------------" "--------"] \
        [format "  %-22s  %s" "decks" "[llength $folders]"] \
        [format "  %-22s  %s" "wall time A, elcouple" "[seconds $wallA] s"] \
        [format "  %-22s  %s" "wall time B, ngspice" "[seconds $wallB] s"] \
        [format "  %-22s  %s" "ratio A/B" "[format %.3f $ratio]"] \
        [format "  %-22s  %s" "CPU time A, elcouple" "[seconds $cpuA] s"] \
        [format "  %-22s  %s" "CPU time B, ngspice" "[seconds $cpuB] s"] \
        [format "  %-22s  %s" "CPU ratio A/B" "[format %.3f $cpuRatio]"] \
        [format "  %-22s  %s" "overhead" "$overhead%"] \
        [format "  %-22s  %s" "target, ratio <= $target" "$met"] \
    ]
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts "bench: report written to $report"
}
