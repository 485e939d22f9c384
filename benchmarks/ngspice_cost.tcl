#!/usr/bin/env tclsh
# ngspice cost benchmark

set home [file dirname [file dirname [file normalize [info script]]]]
set cell lpflow_isobufsrc_8
set target 1.05

source [file join $home benchmarks arguments.tcl]
bench_arguments $home ngspice_cost.tcl {  Runs the couple stage of one cell through bin/elcouple and the same decks as
  bare ngspice batch runs, both on one core. Prints the stage's CPU time over
  that of its ngspice sessions, both from the one run, and the ratios of the
  two runs' wall and CPU times.}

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

# Read the CPU split that benchmarks/stage_cpu.tcl printed last in a log
proc cpu_split {path} {
    set lines [regexp -all -inline -line {^stage cpu: own ([\d.]+) s, children ([\d.]+) s$} [read_file $path]]
    if {[llength $lines] == 0} {
        error "bench: $path holds no line of stage cpu"
    }
    return [lrange $lines end-1 end]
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

set core [first_core]
puts "bench: core $core, scratch $scratch"

try {
    file mkdir $scratch

    # Time the couple stage from outside, and let it split its own CPU time from its children's
    set elcoupleCommand [list taskset -c $core [info nameofexecutable] \
        [file join $home benchmarks stage_cpu.tcl] [file join $home bin elcouple] couple -j 1 \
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

    # Check that the split adds up to the CPU time bash saw
    lassign [cpu_split [file join $scratch elcouple.log]] own children
    set splitMs [expr {1000.0 * ($own + $children)}]
    if {abs($splitMs - $cpuA) > 100 + 0.01 * $cpuA} {
        error "bench: run A's own and children's CPU ($own s and $children s) do not add up to its [seconds $cpuA] s from bash"
    }
    puts "bench: run A used $own s of its own and $children s in its children"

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
if {$children <= 0} {
    error "bench: the ngspice sessions of run A used no measurable CPU time"
}
set split [expr {($own + $children) / $children}]
set overhead [format %.1f [expr {($split - 1.0) * 100.0}]]
set met [expr {$split <= $target ? "met" : "not met"}]
set ratio [expr {double($wallA) / $wallB}]
set cpuRatio [expr {double($cpuA) / $cpuB}]
set sessionRatio [expr {1000.0 * $children / $cpuB}]
set figures [list \
    "decks" [llength $folders] \
    "CPU time A, own Tcl" "[format %.2f $own] s" \
    "CPU time A, ngspice sessions" "[format %.2f $children] s" \
    "split, (own + ngspice) / ngspice" [format %.3f $split] \
    "overhead" "$overhead%" \
    "target, split <= $target" $met \
    "wall time A, elcouple" "[seconds $wallA] s" \
    "wall time B, ngspice" "[seconds $wallB] s" \
    "wall ratio A/B" [format %.3f $ratio] \
    "CPU time A, elcouple" "[seconds $cpuA] s" \
    "CPU time B, ngspice" "[seconds $cpuB] s" \
    "CPU ratio A/B" [format %.3f $cpuRatio] \
    "ngspice CPU time A/B" [format %.3f $sessionRatio] \
]
foreach {label value} $figures {
    puts [format "%-34s  %s" $label $value]
}

# Write the report of this run
if {$report ne ""} {
    bench_report $report "ngspice cost of the couple stage of $cell" [list \
        "Generated by benchmarks/ngspice_cost.tcl. Run A is bin/elcouple couple -j 1 with an" \
        "empty build folder, so every deck is simulated. It runs under benchmarks/stage_cpu.tcl," \
        "which reads the process's own CPU time and that of the ngspice sessions it waited for" \
        "from /proc/self/stat at its end. The split, (own + ngspice) / ngspice, is judged" \
        "against the target of $target, and the benchmark prints it and does not fail on it." \
        "Because both parts come from the same run on the same core, a change in the machine's" \
        "speed moves both alike." \
        "" \
        "Run B runs the same decks as bare ngspice -b calls in sequence, each in a folder of" \
        "its own with the same .spiceinit, and must print the same results as run A. Both runs" \
        "are pinned to one core with taskset. The ratios of their wall and CPU times, and of" \
        "the ngspice CPU time of run A over that of run B, are given beside the split. They" \
        "compare two runs minutes apart, so they also move with the machine's speed, by up to" \
        "30% between runs of the same decks on this machine." \
    ] [list core $core] $figures 34
}
