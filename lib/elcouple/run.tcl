# ngspice sessions

package require sha256

namespace eval ::elcouple::run {
    namespace export configure version key sessions

    variable build ""
    variable jobs ""
    variable progress auto
    variable ngspiceVersion ""
    variable last {}
    variable active 0
    variable pool
    array set pool {}
    variable meter
    array set meter {}

    variable spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

    # Most points (TSTOP / TSTEP) one transient may ask for
    # The tt datasheet's decks ask for at most 3195 and the unit tests' for 6000, a slow corner's 60 ns at the 0.5 ps step floor for 120000
    variable pointLimit 200000

    # Log lines that fail a session
    variable offending {
        {(?i)^\s*\.?meas(ure)?\M.*\mfailed}
        {(?i)^\s*error\M}
        {(?i)\merror:}
        {(?i)timestep too small}
        {(?i)no such vector}
        {(?i)simulation\(s\) aborted}
    }

    variable numberPattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable resultPattern {^\s*([^\s=]+)\s*=\s*(\S*)(.*)$}
}

# Set the build folder, the pool size and the progress report
proc ::elcouple::run::configure {args} {
    variable build
    variable jobs
    variable progress

    if {[llength $args] % 2} {
        error "run: configure takes option and value pairs, got \"$args\""
    }
    set newBuild $build
    set newJobs $jobs
    set newProgress $progress
    foreach {option value} $args {
        switch -- $option {
            -build {
                if {$value eq ""} {
                    error "run: -build needs a folder"
                }
                set newBuild [file normalize $value]
            }
            -jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "run: -jobs must be an integer of at least 1, got \"$value\""
                }
                set newJobs [expr {int($value)}]
            }
            -progress {
                if {$value ni {auto line plain none}} {
                    error "run: -progress must be auto, line, plain or none, got \"$value\""
                }
                set newProgress $value
            }
            default {
                error "run: unknown option \"$option\", expected -build, -jobs or -progress"
            }
        }
    }
    set build $newBuild
    set jobs $newJobs
    set progress $newProgress
    return [dict create -build [BuildFolder] -jobs [PoolSize] -progress $progress]
}

proc ::elcouple::run::BuildFolder {} {
    variable build
    if {$build eq ""} {
        set build [file join $::elcouple::home build]
    }
    return $build
}

proc ::elcouple::run::PoolSize {} {
    variable jobs
    if {$jobs eq ""} {
        if {[catch {exec nproc} count]} {
            error "run: nproc failed: $count"
        }
        set count [string trim $count]
        if {![string is integer -strict $count] || $count < 1} {
            error "run: nproc printed \"$count\", not a core count"
        }
        set jobs $count
    }
    return $jobs
}

# Read the ngspice version line once
proc ::elcouple::run::version {} {
    variable ngspiceVersion
    if {$ngspiceVersion ne ""} {
        return $ngspiceVersion
    }
    if {[catch {exec ngspice --version < /dev/null 2>@1} output options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {POSIX ENOENT}} {
            error "run: ngspice not found on PATH"
        }
        error "run: ngspice --version failed: $output"
    }
    foreach line [split $output \n] {
        if {[string first ngspice- $line] >= 0} {
            set ngspiceVersion [string trim $line]
            return $ngspiceVersion
        }
    }
    error "run: ngspice --version printed no ngspice- line"
}

proc ::elcouple::run::key {text} {
    return [::sha2::sha256 -hex -- [encoding convertto utf-8 "$text\n[version]"]]
}

# Run a list of decks, taking results from the cache where possible
proc ::elcouple::run::sessions {decks} {
    variable last
    variable active

    if {$active > 0} {
        error "run: sessions called while another call is running"
    }
    set start [clock milliseconds]
    set last {}
    set build [BuildFolder]
    set size [PoolSize]

    # Check the deck list
    set names {}
    foreach deck $decks {
        if {[catch {dict size $deck}]} {
            error "run: deck is not a dict: [string range $deck 0 80]"
        }
        foreach field {name text expect} {
            if {![dict exists $deck $field]} {
                error "run: deck has no $field: [string range $deck 0 80]"
            }
        }
        set name [dict get $deck name]
        if {![regexp {^[A-Za-z0-9_.-]+$} $name] || [string match *..* $name]} {
            error "run: bad deck name \"$name\""
        }
        if {$name in $names} {
            error "run: deck $name is listed twice"
        }
        lappend names $name
        set expect [dict get $deck expect]
        if {[catch {llength $expect}] || [llength $expect] == 0} {
            error "run: deck $name expects no results"
        }
        foreach result $expect {
            if {![regexp {^[^\s=]+$} $result]} {
                error "run: deck $name expects a bad result name \"$result\""
            }
        }
        if {[llength [lsort -unique $expect]] != [llength $expect]} {
            error "run: deck $name expects a result twice: $expect"
        }
        CheckTransients $name [dict get $deck text]
    }

    # Take hits from the cache
    set outcome {}
    set queue {}
    set hits 0
    set garbled 0
    foreach deck $decks {
        set name [dict get $deck name]
        set expect [dict get $deck expect]
        set cacheFile [file join $build cache [key [dict get $deck text]].txt]
        set folder [file join $build runs $name]
        if {[file exists $cacheFile]} {
            if {[catch {ReadCache $cacheFile $expect} values]} {
                dict set last $name [dict create hit 0 folder ""]
                dict set outcome $name [dict create failure $values]
                incr garbled
                continue
            }
            if {$values ne ""} {
                dict set last $name [dict create hit 1 folder ""]
                dict set outcome $name [dict create values $values]
                incr hits
                continue
            }
        }
        dict set last $name [dict create hit 0 folder $folder]
        lappend queue [dict create name $name text [dict get $deck text] \
            expect $expect folder $folder cache $cacheFile]
    }

    # Run the misses
    ProgressStart [llength $decks] $start
    try {
        ProgressAdd $hits $garbled
        if {[llength $queue] > 0} {
            set outcome [dict merge $outcome [RunPool $queue $size]]
        }
    } finally {
        ProgressEnd
    }

    # Collect results and failures in deck order
    set results {}
    set failures {}
    foreach name $names {
        set entry [dict get $outcome $name]
        if {[dict exists $entry failure]} {
            lappend failures [dict get $entry failure]
        } else {
            dict set results $name [dict get $entry values]
        }
    }
    if {[llength $failures] > 0} {
        error "run: [llength $failures] of [llength $names] decks failed\n[join $failures \n]"
    }
    return $results
}

# Refuse a deck whose transient asks for more points than the limit
proc ::elcouple::run::CheckTransients {name text} {
    variable pointLimit
    foreach {number line} [Transients $text] {
        if {[catch {Points $line} count]} {
            error "run: deck $name line $number: $count"
        }

        # Allow for rounding, because a decimal step such as 1p is not exact in binary
        if {$count > $pointLimit * (1.0 + 1e-9)} {
            error "run: deck $name line $number asks for [format %.6g $count] points, past the limit of $pointLimit: $line"
        }
    }
}

# Transient commands of a deck, as line numbers and lines
proc ::elcouple::run::Transients {text} {
    # Join continuation lines to the line they continue
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$number > 2 && [regexp {^\s*\+(.*)$} $line -> rest]} {
            lset joined end 1 "[lindex $joined end 1] $rest"
        } else {
            lappend joined [list $number $line]
        }
    }

    # Take tran inside .control and .tran outside it, after the title line
    set found {}
    set control 0
    foreach entry [lrange $joined 1 end] {
        lassign $entry number line
        set command [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        switch -- $command {
            .control {set control 1}
            .endc {set control 0}
            tran - .tran {
                if {($command eq "tran") == $control} {
                    lappend found $number [string trim $line]
                }
            }
        }
    }
    return $found
}

# Points of one transient line, TSTOP over the smaller of TSTEP and TMAX
proc ::elcouple::run::Points {line} {
    set words [lrange [regexp -all -inline {\S+} $line] 1 end]
    if {[string equal -nocase [lindex $words end] uic]} {
        set words [lrange $words 0 end-1]
    }
    if {[llength $words] < 2 || [llength $words] > 4} {
        error "cannot read the transient \"$line\": it needs TSTEP TSTOP ?TSTART ?TMAX?? ?uic?"
    }
    set values {}
    foreach word $words {
        if {[catch {SpiceNumber $word} value]} {
            error "cannot read the transient \"$line\": $value"
        }
        lappend values $value
    }
    lassign $values step stop start largest
    if {$step <= 0 || $stop <= 0 || ($largest ne "" && $largest <= 0)} {
        error "cannot read the transient \"$line\": TSTEP, TSTOP and TMAX must be positive"
    }
    if {$largest ne ""} {
        set step [expr {min($step, $largest)}]
    }
    return [expr {$stop / $step}]
}

# Value of a SPICE number with its scale and unit letters
proc ::elcouple::run::SpiceNumber {word} {
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([A-Za-z]*)$} $word -> mantissa letters]} {
        error "\"$word\" is not a SPICE number"
    }

    # Read meg and mil ahead of m, and any other letter as a unit, as ngspice does
    set letters [string tolower $letters]
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[string match meg* $letters]} {
        set scale 1e6
    } elseif {[string match mil* $letters]} {
        set scale 25.4e-6
    } elseif {[dict exists $scales [string index $letters 0]]} {
        set scale [dict get $scales [string index $letters 0]]
    } else {
        set scale 1.0
    }

    # Scan the mantissa, because expr would read a leading zero as octal
    set value [expr {[scan $mantissa %g] * $scale}]
    if {!(abs($value) < Inf)} {
        error "\"$word\" is not a finite number"
    }
    return $value
}

proc ::elcouple::run::ReadCache {cacheFile expect} {
    set channel [open $cacheFile r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set values {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]
                || ![IsNumber $value] || [dict exists $values $name]} {
            error "cache $cacheFile line $number is garbled: \"$line\""
        }
        dict set values $name $value
    }
    if {$number == 0 || [dict size $values] == 0} {
        error "cache $cacheFile is empty"
    }

    # Miss when the entry lacks an expected result
    set found {}
    foreach result $expect {
        if {![dict exists $values $result]} {
            return ""
        }
        dict set found $result [dict get $values $result]
    }
    return $found
}

proc ::elcouple::run::WriteCache {cacheFile values} {
    file mkdir [file dirname $cacheFile]
    set temporary $cacheFile.[pid].tmp
    set channel [open $temporary w]
    try {
        dict for {name value} $values {
            puts $channel "$name = $value"
        }
    } finally {
        close $channel
    }
    file rename -force $temporary $cacheFile
}

proc ::elcouple::run::IsNumber {value} {
    variable numberPattern
    if {![regexp $numberPattern $value]} {
        return 0
    }
    set number [expr {double($value)}]
    return [expr {abs($number) < Inf}]
}

# Feed queued decks to at most size sessions and wait for all of them
proc ::elcouple::run::RunPool {queue size} {
    variable pool
    variable active

    array unset pool
    set pool(queue) $queue
    set pool(size) $size
    set pool(outcome) {}
    set active 0

    Feed
    while {$active > 0} {
        vwait [namespace current]::active
    }
    set outcome $pool(outcome)
    array unset pool
    return $outcome
}

proc ::elcouple::run::Feed {} {
    variable pool
    variable active

    while {$active < $pool(size) && [llength $pool(queue)] > 0} {
        set job [lindex $pool(queue) 0]
        set pool(queue) [lrange $pool(queue) 1 end]
        if {[catch {Start $job} message]} {
            Record $job [Failure $job [list "could not start ngspice: $message"]]
        }
    }
}

proc ::elcouple::run::Start {job} {
    variable pool
    variable active
    variable spiceinit

    # Prepare an empty run folder
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    WriteText [file join $folder deck.sp] [dict get $job text]
    WriteText [file join $folder .spiceinit] $spiceinit
    set log [open [file join $folder run.log] w]
    fconfigure $log -encoding iso8859-1

    # Start ngspice in the run folder
    set here [pwd]
    set hadInit [info exists ::env(SPICE_USERINIT_DIR)]
    if {$hadInit} {
        set savedInit $::env(SPICE_USERINIT_DIR)
    }
    try {
        cd $folder
        set ::env(SPICE_USERINIT_DIR) $folder
        set channel [open |[list ngspice -b deck.sp < /dev/null 2>@1] r]
    } on error message {
        close $log
        return -code error $message
    } finally {
        cd $here
        if {$hadInit} {
            set ::env(SPICE_USERINIT_DIR) $savedInit
        } else {
            unset -nocomplain ::env(SPICE_USERINIT_DIR)
        }
    }

    fconfigure $channel -blocking 0 -encoding iso8859-1 -translation auto
    set pool(job,$channel) $job
    set pool(log,$channel) $log
    set pool(lines,$channel) {}
    incr active
    fileevent $channel readable [list [namespace current]::Read $channel]
}

proc ::elcouple::run::WriteText {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

proc ::elcouple::run::Read {channel} {
    variable pool
    variable active

    # Copy what ngspice printed so far into the log
    set problems {}
    if {[catch {
        while {[gets $channel line] >= 0} {
            puts $pool(log,$channel) $line
            lappend pool(lines,$channel) $line
        }
        eof $channel
    } finished]} {
        lappend problems "reading the ngspice output failed: $finished"
    } elseif {!$finished} {
        return
    }

    # Close blocking so that the exit status is reported
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "ngspice exited with status [lindex $code 2]"}
            CHILDKILLED {set status "ngspice was killed by [lindex $code 2]"}
            default {set status "ngspice failed: $message"}
        }
        lappend problems "$status after run.log line [llength $pool(lines,$channel)]"
    }
    if {[catch {close $pool(log,$channel)} message]} {
        lappend problems "could not write run.log: $message"
    }

    set job $pool(job,$channel)
    set lines $pool(lines,$channel)
    array unset pool *,$channel
    try {
        Record $job [Judge $job $lines $problems]
    } on error message {
        Record $job [Failure $job [list "could not judge the session: $message"]]
    } finally {
        incr active -1
        Feed
    }
}

proc ::elcouple::run::Record {job entry} {
    variable pool

    # Cache only a deck whose results parsed
    if {[dict exists $entry values]} {
        if {[catch {WriteCache [dict get $job cache] [dict get $entry values]} message]} {
            set entry [Failure $job [list "could not write the cache: $message"]]
        }
    }
    dict set pool(outcome) [dict get $job name] $entry
    ProgressAdd 0 1
}

# Open the progress report of one call
proc ::elcouple::run::ProgressStart {total start} {
    variable progress
    variable meter

    set mode $progress
    if {$mode eq "auto"} {
        set mode [expr {[IsTerminal stdout] ? "line" : "plain"}]
    }
    if {$total == 0} {
        set mode none
    }
    array unset meter
    array set meter [list mode $mode total $total done 0 hits 0 start $start tenths 0 timer ""]

    # Redraw the line every second, so that the time moves while long sessions run
    if {$mode eq "line"} {
        set meter(timer) [after 1000 [namespace code ProgressTick]]
    }
}

# Tell a terminal by its serial options, which no file or pipe has
proc ::elcouple::run::IsTerminal {channel} {
    return [expr {![catch {fconfigure $channel -mode}]}]
}

# Count finished sessions
proc ::elcouple::run::ProgressAdd {hits others} {
    variable meter

    incr meter(hits) $hits
    incr meter(done) [expr {$hits + $others}]
    switch -- $meter(mode) {
        line {
            ProgressWrite "\r[ProgressLine]"
        }
        plain {
            set tenths [expr {$meter(done) * 10 / $meter(total)}]
            if {$tenths > $meter(tenths)} {
                set meter(tenths) $tenths
                ProgressWrite "[ProgressLine]\n"
            }
        }
    }
}

proc ::elcouple::run::ProgressTick {} {
    variable meter
    if {$meter(mode) eq "line"} {
        ProgressWrite "\r[ProgressLine]"
    }
    if {$meter(mode) eq "line"} {
        set meter(timer) [after 1000 [namespace code ProgressTick]]
    }
}

# Close the report with a last line
proc ::elcouple::run::ProgressEnd {} {
    variable meter

    after cancel $meter(timer)
    switch -- $meter(mode) {
        line {
            ProgressWrite "\r[ProgressLine]\n"
        }
        plain {
            if {$meter(tenths) < 10} {
                ProgressWrite "[ProgressLine]\n"
            }
        }
    }
    set meter(mode) none
}

proc ::elcouple::run::ProgressLine {} {
    variable meter
    set seconds [expr {([clock milliseconds] - $meter(start)) / 1000}]
    return "run: $meter(done) of $meter(total) sessions, $meter(hits) from the cache, $seconds s"
}

# Write to stdout, or stop the report when stdout fails
# A closed terminal or pipe must not fail sessions whose results are still wanted.
proc ::elcouple::run::ProgressWrite {text} {
    variable meter
    if {[catch {
        puts -nonewline stdout $text
        flush stdout
    }]} {
        after cancel $meter(timer)
        set meter(mode) none
    }
}

proc ::elcouple::run::Failure {job problems} {
    set text "deck [dict get $job name] (folder [dict get $job folder]):"
    foreach problem [lrange $problems 0 9] {
        append text "\n  $problem"
    }
    if {[llength $problems] > 10} {
        append text "\n  and [expr {[llength $problems] - 10}] more problems in run.log"
    }
    return [dict create failure $text]
}

# Judge a finished session from its exit status and log
proc ::elcouple::run::Judge {job lines problems} {
    variable offending

    set number 0
    foreach line $lines {
        incr number
        foreach pattern $offending {
            if {[regexp $pattern $line]} {
                lappend problems "run.log line $number: [string trim $line]"
                break
            }
        }
    }

    lassign [Results $lines [dict get $job expect]] values resultProblems
    lappend problems {*}$resultProblems
    if {[llength $problems] > 0} {
        return [Failure $job $problems]
    }
    return [dict create values $values]
}

# Pick the expected results out of a log
proc ::elcouple::run::Results {lines expect} {
    variable resultPattern

    set problems {}
    set values {}
    set units {}
    set seen {}
    set faulty {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp $resultPattern $line -> name value rest] || $name ni $expect} {
            continue
        }

        # Allow meas style trailers such as targ= and trig=
        if {![IsNumber $value] || ($rest ne "" && ![regexp {^(\s+\w+=\s*\S+)+\s*$} $rest])} {
            lappend problems "run.log line $number: result $name is not a number: [string trim $line]"
            dict set faulty $name 1
            continue
        }

        # Keep the longer of two agreeing prints of one value
        # meas prints seven digits and echo six, so a result printed by both
        # differs in its last digit and is accepted when the two agree
        # within half a unit of their last printed digits.
        set unit [HalfUnit $value]
        if {[dict exists $values $name]} {
            set previous [dict get $values $name]
            set limit [expr {([dict get $units $name] + $unit) * (1.0 + 1e-9)}]
            if {abs(double($value) - double($previous)) > $limit} {
                lappend problems "run.log line $number: result $name = $value differs from $previous on line [dict get $seen $name]"
                dict set faulty $name 1
                continue
            }
            if {$unit >= [dict get $units $name]} {
                continue
            }
        }
        dict set values $name $value
        dict set units $name $unit
        dict set seen $name $number
    }

    set found {}
    foreach result $expect {
        if {[dict exists $values $result]} {
            dict set found $result [dict get $values $result]
        } elseif {![dict exists $faulty $result]} {
            lappend problems "result $result is missing from run.log"
        }
    }
    return [list $found $problems]
}

# Half a unit in the last printed digit of a number
proc ::elcouple::run::HalfUnit {value} {
    regexp {^[-+]?\d*(?:\.(\d*))?(?:[eE]([-+]?\d+))?$} $value -> fraction exponent
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    return [expr {0.5 * 10.0 ** ($exponent - [string length $fraction])}]
}
