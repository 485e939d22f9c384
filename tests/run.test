# ngspice session tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set cases [file join [file dirname [file normalize [info script]]] cases run]

# Keep the progress report out of the test log
set savedProgress $::elcouple::run::progress
::elcouple::run::configure -progress none

proc scratchRoot {} {
    set root [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    return [file join $root elcouple-run-[pid]]
}

# Point the pool at a fresh build folder
proc freshBuild {name {jobs 2}} {
    set folder [file join [scratchRoot] $name]
    file delete -force $folder
    file mkdir $folder
    ::elcouple::run::configure -build $folder -jobs $jobs
    return $folder
}

proc caseText {file {values {}}} {
    set channel [open [file join $::cases $file] r]
    set text [read $channel]
    close $channel
    if {[dict size $values] > 0} {
        set text [::elcouple::deck::fill $text $values]
    }
    return $text
}

proc rcDeck {name resistance {expect {t50 slew}}} {
    dict create name $name text [caseText rc.sp [list RESISTANCE $resistance]] expect $expect
}

proc cacheEntries {build} {
    lsort [glob -nocomplain -directory [file join $build cache] *]
}

proc lastOf {name} {
    dict get $::elcouple::run::last $name
}

# Keep what a script writes to stdout, swallowing it
proc captureWrite {method channel args} {
    switch -- $method {
        initialize {return {initialize finalize write}}
        write {
            append ::captured [lindex $args 0]
            return ""
        }
    }
}

proc captured {script} {
    set ::captured ""
    flush stdout
    chan push stdout captureWrite
    try {
        uplevel 1 $script
    } finally {
        flush stdout
        chan pop stdout
    }
    return $::captured
}

proc withProgress {mode script} {
    ::elcouple::run::configure -progress $mode
    try {
        uplevel 1 [list captured $script]
    } finally {
        ::elcouple::run::configure -progress none
    }
}

# Version and key
puts "run: version and key"

test run-1.1 {version is the ngspice- line of ngspice --version} -body {
    string match "*ngspice-*" [::elcouple::run::version]
} -result 1

test run-1.2 {key is a SHA-256 that changes with one character of the deck} -body {
    set one [::elcouple::run::key [caseText rc.sp {RESISTANCE 1k}]]
    set again [::elcouple::run::key [caseText rc.sp {RESISTANCE 1k}]]
    set other [::elcouple::run::key [caseText rc.sp {RESISTANCE 2k}]]
    list [regexp {^[0-9a-f]{64}$} $one] [expr {$one eq $again}] [expr {$one ne $other}]
} -result {1 1 1}

test run-1.3 {key covers the version line} -body {
    set expected [::sha2::sha256 -hex -- "deck\n[::elcouple::run::version]"]
    expr {[::elcouple::run::key deck] eq $expected}
} -result 1

test run-1.4 {a missing ngspice errors} -setup {
    set savedPath $::env(PATH)
    set savedVersion $::elcouple::run::ngspiceVersion
    set ::elcouple::run::ngspiceVersion ""
    set ::env(PATH) [file join [scratchRoot] nothing]
} -body {
    ::elcouple::run::version
} -cleanup {
    set ::env(PATH) $savedPath
    set ::elcouple::run::ngspiceVersion $savedVersion
} -returnCodes error -result {run: ngspice not found on PATH}

# Good decks and the cache
puts "run: good decks and the cache"

test run-2.1 {a good deck returns its values and leaves its run folder} -setup {
    set build [freshBuild good]
} -body {
    set results [::elcouple::run::sessions [list [rcDeck rc 1k]]]
    set values [dict get $results rc]
    set folder [file join $build runs rc]
    list [dict keys $values] \
        [expr {abs([dict get $values t50] - 1.743567e-09) < 1e-15}] \
        [expr {[dict get $values slew] > 1e-9}] \
        [expr {[lastOf rc] eq [list hit 0 folder $folder]}] \
        [lsort [glob -tails -types f -directory $folder * .*]] \
        [llength [cacheEntries $build]]
} -result {{t50 slew} 1 1 1 {.spiceinit deck.sp run.log} 1}

test run-2.2 {the run folder holds the one-thread .spiceinit} -setup {
    set build [freshBuild spiceinit]
} -body {
    ::elcouple::run::sessions [list [rcDeck rc 1k]]
    set channel [open [file join $build runs rc .spiceinit] r]
    set text [read $channel]
    close $channel
    set text
} -result "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

test run-2.3 {t50 printed by meas and echo keeps the meas digits} -setup {
    set build [freshBuild digits]
} -body {
    dict get [::elcouple::run::sessions [list [rcDeck rc 1k]]] rc t50
} -result 1.743567e-09

test run-2.4 {a second call is a cache hit with exactly the same values} -setup {
    set build [freshBuild hit]
} -body {
    set first [::elcouple::run::sessions [list [rcDeck rc 1k]]]
    file delete -force [file join $build runs]
    set second [::elcouple::run::sessions [list [rcDeck rc 1k]]]
    list [expr {$first eq $second}] [dict get [lastOf rc] hit] \
        [file exists [file join $build runs]]
} -result {1 1 0}

test run-2.5 {a deck one character different misses the cache} -setup {
    set build [freshBuild miss]
} -body {
    set first [::elcouple::run::sessions [list [rcDeck rc 1k]]]
    set second [::elcouple::run::sessions [list [rcDeck rc 2k]]]
    list [dict get [lastOf rc] hit] [llength [cacheEntries $build]] \
        [expr {[dict get $second rc t50] > [dict get $first rc t50]}]
} -result {0 2 1}

test run-2.6 {the cache entry holds the returned values as lines} -setup {
    set build [freshBuild entry]
} -body {
    set values [dict get [::elcouple::run::sessions [list [rcDeck rc 1k]]] rc]
    set channel [open [lindex [cacheEntries $build] 0] r]
    set text [read $channel]
    close $channel
    expr {$text eq "t50 = [dict get $values t50]\nslew = [dict get $values slew]\n"}
} -result 1

test run-2.7 {a hit lacking an expected result runs the deck} -setup {
    set build [freshBuild partial]
} -body {
    ::elcouple::run::sessions [list [rcDeck rc 1k t50]]
    set results [::elcouple::run::sessions [list [rcDeck rc 1k]]]
    list [dict get [lastOf rc] hit] [dict keys [dict get $results rc]]
} -result {0 {t50 slew}}

test run-2.8 {a garbled cache entry errors naming the file and line} -setup {
    set build [freshBuild garbled]
} -body {
    set deck [rcDeck rc 1k]
    file mkdir [file join $build cache]
    set path [file join $build cache [::elcouple::run::key [dict get $deck text]].txt]
    set channel [open $path w]
    puts $channel "t50 = 1.7e-09\nslew 1.1e-09"
    close $channel
    ::elcouple::run::sessions [list $deck]
} -returnCodes error -match glob -result "*cache [scratchRoot]/garbled/cache/*.txt line 2 is garbled*"

# Failing decks
puts "run: failing decks"

test run-3.1 {a failed meas errors naming the deck, folder and meas line} -setup {
    set build [freshBuild never]
} -body {
    ::elcouple::run::sessions [list [dict create name never text [caseText rc_never.sp] expect t50]]
} -returnCodes error -match regexp -result "deck never \\(folder [scratchRoot]/never/runs/never\\):\n(  .*\n)*  run.log line \\d+: meas tran t200 when v\\(out\\)=2 rise=1 failed!"

test run-3.2 {a failed meas leaves no cache entry and keeps its log} -setup {
    set build [freshBuild nevercache]
} -body {
    catch {::elcouple::run::sessions [list [dict create name never text [caseText rc_never.sp] expect t50]]}
    list [llength [cacheEntries $build]] [file exists [file join $build runs never run.log]] \
        [lastOf never]
} -result [list 0 1 [list hit 0 folder [file join [scratchRoot] nevercache runs never]]]

test run-3.3 {a missing expected result errors} -setup {
    set build [freshBuild missing]
} -body {
    ::elcouple::run::sessions [list [rcDeck rc 1k {t50 slew rise}]]
} -returnCodes error -match glob -result "*deck rc (folder [scratchRoot]/missing/runs/rc):\n  result rise is missing from run.log"

test run-3.4 {a result that is not a number errors} -setup {
    set build [freshBuild word]
} -body {
    ::elcouple::run::sessions [list [dict create name word text [caseText rc_word.sp] expect delay]]
} -returnCodes error -match glob -result "*deck word (folder [scratchRoot]/word/runs/word):\n  run.log line * result delay is not a number: delay = fast"

test run-3.5 {a killed session errors, caches nothing and runs again} -setup {
    set build [freshBuild killed]
} -body {
    set text [caseText rc_killed.sp [list KILLER [file join $cases kill_ngspice.sh]]]
    set deck [dict create name killed text $text expect {t50 after}]
    set first [catch {::elcouple::run::sessions [list $deck]} message]
    set firstKilled [string match "*ngspice was killed by SIGKILL*" $message]
    set entries [llength [cacheEntries $build]]
    set second [catch {::elcouple::run::sessions [list $deck]} message]
    list $first $firstKilled $entries $second \
        [string match "*ngspice was killed by SIGKILL*" $message] \
        [dict get [lastOf killed] hit] [llength [cacheEntries $build]]
} -result {1 1 0 1 1 0 0}

test run-3.6 {every failure of a call is listed and good decks are still cached} -setup {
    set build [freshBuild several]
} -body {
    set decks [list \
        [dict create name never text [caseText rc_never.sp] expect t50] \
        [rcDeck rc 1k] \
        [dict create name word text [caseText rc_word.sp] expect delay]]
    catch {::elcouple::run::sessions $decks} message
    list [string match "run: 2 of 3 decks failed\ndeck never *\ndeck word *" $message] \
        [llength [cacheEntries $build]]
} -result {1 1}

test run-3.7 {a deck listed twice errors} -setup {
    set build [freshBuild twice]
} -body {
    ::elcouple::run::sessions [list [rcDeck rc 1k] [rcDeck rc 2k]]
} -returnCodes error -result {run: deck rc is listed twice}

test run-3.8 {a deck name with a path errors} -setup {
    set build [freshBuild path]
} -body {
    ::elcouple::run::sessions [list [rcDeck ../rc 1k]]
} -returnCodes error -result {run: bad deck name "../rc"}

test run-3.9 {a deck that expects nothing errors} -setup {
    set build [freshBuild nothing]
} -body {
    ::elcouple::run::sessions [list [rcDeck rc 1k {}]]
} -returnCodes error -result {run: deck rc expects no results}

# Result lines
puts "run: result lines"

test run-4.1 {a meas line before a shorter echo keeps the meas value} -body {
    ::elcouple::run::Results {{t50 = 1.743567e-09} {t50 = 1.74357E-09}} t50
} -result {{t50 1.743567e-09} {}}

test run-4.2 {a shorter echo before a meas line keeps the meas value} -body {
    ::elcouple::run::Results {{t50 = 1.74357E-09} {t50 = 1.743567e-09}} t50
} -result {{t50 1.743567e-09} {}}

test run-4.3 {a repeat just outside the printed digits errors} -body {
    ::elcouple::run::Results {{t50 = 1.743567e-09} {t50 = 1.74358E-09}} t50
} -result {{t50 1.743567e-09} {{run.log line 2: result t50 = 1.74358E-09 differs from 1.743567e-09 on line 1}}}

test run-4.4 {a repeat with a different value errors in the other order} -body {
    ::elcouple::run::Results {{t50 = 1.74358E-09} {t50 = 1.743567e-09}} t50
} -result {{t50 1.74358E-09} {{run.log line 2: result t50 = 1.743567e-09 differs from 1.74358E-09 on line 1}}}

test run-4.5 {a meas line with targ and trig is a result when expected} -body {
    ::elcouple::run::Results {{tdelay              =  1.2e-10 targ=  1.3e-09 trig=  1.18e-09}} tdelay
} -result {{tdelay 1.2e-10} {}}

test run-4.6 {a meas line that is not expected is ignored} -body {
    ::elcouple::run::Results {{t20 = 1e-9 targ= 2e-9} {t50 = 2e-9}} t50
} -result {{t50 2e-9} {}}

test run-4.7 {nan and inf are not numbers} -body {
    lindex [::elcouple::run::Results {{a = nan} {b = inf} {c = 1e400}} {a b c}] 1
} -result {{run.log line 1: result a is not a number: a = nan} {run.log line 2: result b is not a number: b = inf} {run.log line 3: result c is not a number: c = 1e400}}

test run-4.8 {a trailer that is not a meas trailer makes a result garbled} -body {
    lindex [::elcouple::run::Results {{a = 1e-9 seconds}} a] 1
} -result {{run.log line 1: result a is not a number: a = 1e-9 seconds}}

test run-4.9 {an empty value is not a number} -body {
    lindex [::elcouple::run::Results {{a =}} a] 1
} -result {{run.log line 1: result a is not a number: a =}}

# Pool size
puts "run: pool size"

test run-5.1 {one and two sessions at once give the same results} -body {
    set decks [list [rcDeck slow 3k] [rcDeck fast 1k] [rcDeck middle 2k]]
    freshBuild jobs1 1
    set one [::elcouple::run::sessions $decks]
    freshBuild jobs2 2
    set two [::elcouple::run::sessions $decks]
    list [expr {$one eq $two}] [dict keys $two] \
        [dict get [lastOf slow] hit] [dict get [lastOf middle] hit]
} -result {1 {slow fast middle} 0 0}

test run-5.2 {-jobs 0 errors} -body {
    ::elcouple::run::configure -jobs 0
} -returnCodes error -result {run: -jobs must be an integer of at least 1, got "0"}

test run-5.3 {-jobs that is not a number errors} -body {
    ::elcouple::run::configure -jobs two
} -returnCodes error -result {run: -jobs must be an integer of at least 1, got "two"}

test run-5.4 {an unknown option errors} -body {
    ::elcouple::run::configure -threads 2
} -returnCodes error -result {run: unknown option "-threads", expected -build, -jobs or -progress}

test run-5.5 {configure reports the build folder, pool size and progress mode} -body {
    set build [freshBuild report 3]
    expr {[::elcouple::run::configure] eq [list -build $build -jobs 3 -progress none]}
} -result 1

# Transient limit
puts "run: transient limit"

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

proc tranDeck {name step stop} {
    dict create name $name text [caseText rc_tran.sp [list STEP $step STOP $stop]] expect t50
}

test run-6.1 {scale suffixes in any case, with unit letters after them} -body {
    # 2n / 1p = 2000, 6.1e-9 / 8e-12 = 762.5, 10 ns / 0.5 ps = 20000
    list [near [::elcouple::run::Points "tran 1p 2n"] 2000] \
        [near [::elcouple::run::Points "tran 8e-12 6.1e-9"] 762.5] \
        [near [::elcouple::run::Points "tran 0.5PS 10NS"] 20000] \
        [near [::elcouple::run::SpiceNumber 1meg] 1e6] [near [::elcouple::run::SpiceNumber 1MEG] 1e6] \
        [near [::elcouple::run::SpiceNumber 1m] 1e-3] [near [::elcouple::run::SpiceNumber 1mil] 25.4e-6] \
        [near [::elcouple::run::SpiceNumber 2.5k] 2.5e3] [near [::elcouple::run::SpiceNumber 3f] 3e-15] \
        [near [::elcouple::run::SpiceNumber 010n] 10e-9] [near [::elcouple::run::SpiceNumber .5u] 0.5e-6]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test run-6.2 {a smaller TMAX sets the step, and uic is allowed} -body {
    # 2 ns / min(1 ps, 0.5 ps) = 4000
    list [near [::elcouple::run::Points "tran 1p 2n 0 0.5p"] 4000] \
        [near [::elcouple::run::Points "tran 1p 2n 0 5p uic"] 2000] \
        [near [::elcouple::run::Points ".TRAN 1p 2n UIC"] 2000]
} -result {1 1 1}

test run-6.3 {garbled tran lines fail} -body {
    lmap line {"tran {tstep} {tstop}" "tran 1p" "tran" "tran 1p 2n 0 1p later" "tran 0 2n"
               "tran -1p 2n" "tran 1p 2n 0 0" "tran 1p 1e400" "tran 1p,2n"} {
        catch {::elcouple::run::Points $line}
    }
} -result {1 1 1 1 1 1 1 1 1}

test run-6.4 {tran in .control and .tran in the netlist are found, other lines are not} -body {
    ::elcouple::run::Transients [join {
        "tran 1p 1 in the title"
        ".TRAN 1p 2n"
        "* .tran 1f 1"
        "tran1 a 0 b 0 z0=50 td=1n"
        ".control"
        "  Tran 2p"
        "+ 4n"
        "meas tran t50 when v(out)=0.5 rise=1"
        ".endc"
        "tran 1f 1"
    } \n]
} -result {2 {.TRAN 1p 2n} 6 {Tran 2p  4n}}

test run-6.5 {a deck at exactly the limit runs} -setup {
    set build [freshBuild atlimit]
} -body {
    set limit $::elcouple::run::pointLimit
    set results [::elcouple::run::sessions [list [tranDeck atlimit 1p ${limit}p]]]
    # t50 of the 10 ps run of run-2.1, within 1 ps
    list [expr {abs([dict get $results atlimit t50] - 1.743567e-09) < 1e-12}] \
        [file isdirectory [file join $build runs atlimit]]
} -result {1 1}

test run-6.6 {a deck just past the limit fails naming it without starting ngspice} -setup {
    set build [freshBuild pastlimit]
} -body {
    set limit $::elcouple::run::pointLimit
    set past [expr {$limit + 1}]
    set caught [catch {::elcouple::run::sessions [list [rcDeck rc 1k] [tranDeck past 1p ${past}p]]} message]
    list $caught \
        [expr {$message eq "run: deck past line 6 asks for $past points, past the limit of $limit: tran 1p ${past}p"}] \
        [file exists [file join $build runs]] [llength [cacheEntries $build]]
} -result {1 1 0 0}

test run-6.7 {a TMAX just past the limit fails} -body {
    set limit $::elcouple::run::pointLimit
    set text [caseText rc_tran.sp [list STEP "1p" STOP "[expr {$limit / 2 + 1}]p 0 0.5p"]]
    ::elcouple::run::CheckTransients tmax $text
} -returnCodes error -match glob -result {run: deck tmax line 6 asks for * points, past the limit of *}

test run-6.8 {a deck past the limit fails even when the cache holds its values} -setup {
    set build [freshBuild pastcache]
} -body {
    set deck [tranDeck past 1p [expr {$::elcouple::run::pointLimit + 1}]p]
    file mkdir [file join $build cache]
    set channel [open [file join $build cache [::elcouple::run::key [dict get $deck text]].txt] w]
    puts $channel "t50 = 1.7e-09"
    close $channel
    set caught [catch {::elcouple::run::sessions [list $deck]} message]
    list $caught [string match "run: deck past line 6 asks for *" $message] \
        [expr {$::elcouple::run::last eq {}}]
} -result {1 1 1}

test run-6.9 {a garbled tran line fails naming the deck and line without starting ngspice} -setup {
    set build [freshBuild garbledtran]
} -body {
    set caught [catch {::elcouple::run::sessions [list [tranDeck braces {{step}} {{stop}}]]} message]
    list $caught $message [file exists [file join $build runs]]
} -result {1 {run: deck braces line 6: cannot read the transient "tran {step} {stop}": "{step}" is not a SPICE number} 0}

test run-6.10 {a count that rounds just above the limit still passes at it} -setup {
    set savedLimit $::elcouple::run::pointLimit
    set ::elcouple::run::pointLimit 2000
} -body {
    # 2n / 1p is 2000.0000000000002 in binary, and 2.000001n / 1p is 2000.001
    list [::elcouple::run::Points "tran 1p 2n"] \
        [catch {::elcouple::run::CheckTransients rounded "title\n.control\ntran 1p 2n\n.endc\n"}] \
        [catch {::elcouple::run::CheckTransients past "title\n.control\ntran 1p 2.000001n\n.endc\n"}]
} -cleanup {
    set ::elcouple::run::pointLimit $savedLimit
} -result {2000.0000000000002 0 1}

test run-6.11 {op and dc decks have no transient and are not refused} -setup {
    set build [freshBuild notran]
} -body {
    set results [::elcouple::run::sessions [list \
        [dict create name op text [caseText divider_op.sp] expect vout] \
        [dict create name dc text [caseText divider_dc.sp] expect vout]]]
    list [near [dict get $results op vout] 0.75] [near [dict get $results dc vout] 1.5]
} -result {1 1}

# Progress report
puts "run: progress report"

set progressLine {^run: (\d+) of (\d+) sessions, (\d+) from the cache, \d+ s$}

# Done, total and hit counts of each report line
proc progressCounts {lines} {
    lmap line $lines {
        if {![regexp $::progressLine $line -> done total hits]} {
            return -code error "not a progress line: \"$line\""
        }
        list $done $total $hits
    }
}

test run-7.1 {plain mode ends with a line of every deck done} -setup {
    set build [freshBuild plain]
} -body {
    set output [withProgress plain {
        ::elcouple::run::sessions [list [rcDeck slow 3k] [rcDeck fast 1k] [rcDeck middle 2k]]
    }]
    # Three decks cross a further tenth with each session
    list [string first \r $output] [expr {[string index $output end] eq "\n"}] \
        [progressCounts [split [string trimright $output \n] \n]]
} -result {-1 1 {{1 3 0} {2 3 0} {3 3 0}}}

test run-7.2 {cache hits are done at once and counted} -setup {
    set build [freshBuild plainhits]
} -body {
    ::elcouple::run::sessions [list [rcDeck slow 3k] [rcDeck fast 1k]]
    set output [withProgress plain {
        ::elcouple::run::sessions [list [rcDeck slow 3k] [rcDeck fast 1k] [rcDeck middle 2k]]
    }]
    progressCounts [split [string trimright $output \n] \n]
} -result {{2 3 2} {3 3 2}}

test run-7.3 {a call of hits alone prints one line} -setup {
    set build [freshBuild allhits]
} -body {
    set decks [list [rcDeck slow 3k] [rcDeck fast 1k]]
    ::elcouple::run::sessions $decks
    set output [withProgress plain {::elcouple::run::sessions $decks}]
    progressCounts [split [string trimright $output \n] \n]
} -result {{2 2 2}}

test run-7.4 {plain mode prints a line a further tenth, not one a session} -body {
    set output [withProgress plain {
        ::elcouple::run::ProgressStart 25 [clock milliseconds]
        ::elcouple::run::ProgressAdd 0 0
        for {set session 0} {$session < 25} {incr session} {
            ::elcouple::run::ProgressAdd 0 1
        }
        ::elcouple::run::ProgressEnd
    }]
    lmap counts [progressCounts [split [string trimright $output \n] \n]] {lindex $counts 0}
} -result {3 5 8 10 13 15 18 20 23 25}

test run-7.5 {line mode redraws one line with carriage returns and ends it with a newline} -setup {
    set build [freshBuild line]
} -body {
    ::elcouple::run::sessions [list [rcDeck slow 3k]]
    set output [withProgress line {
        ::elcouple::run::sessions [list [rcDeck slow 3k] [rcDeck fast 1k] [rcDeck middle 2k]]
    }]
    # The one-second redraw can add lines, so only the first and last are fixed
    set counts [progressCounts [lrange [split [string trimright $output \n] \r] 1 end]]
    list [expr {[string index $output 0] eq "\r"}] \
        [expr {[string first \n $output] == [string length $output] - 1}] \
        [lindex $counts 0] [lindex $counts end]
} -result {1 1 {1 3 1} {3 3 1}}

test run-7.6 {a failing call still ends the line and counts the failed session} -setup {
    set build [freshBuild linefail]
} -body {
    set output [withProgress line {
        catch {::elcouple::run::sessions [list [dict create name never text [caseText rc_never.sp] expect t50]]}
    }]
    list [expr {[string index $output 0] eq "\r"}] \
        [expr {[string first \n $output] == [string length $output] - 1}] \
        [lindex [progressCounts [lrange [split [string trimright $output \n] \r] 1 end]] end]
} -result {1 1 {1 1 0}}

test run-7.7 {none prints nothing} -setup {
    set build [freshBuild none]
} -body {
    withProgress none {::elcouple::run::sessions [list [rcDeck rc 1k]]}
} -result {}

test run-7.8 {a bad progress mode is refused and the mode kept} -body {
    set caught [catch {::elcouple::run::configure -progress loud} message]
    list $caught $message [dict get [::elcouple::run::configure] -progress]
} -result {1 {run: -progress must be auto, line, plain or none, got "loud"} none}

test run-7.9 {a file and a pipe are not terminals} -body {
    file mkdir [scratchRoot]
    set file [open [file join [scratchRoot] terminal.txt] w]
    set pipe [open |[list cat] w]
    list [::elcouple::run::IsTerminal $file] [::elcouple::run::IsTerminal $pipe]
} -cleanup {
    close $file
    close $pipe
} -result {0 0}

file delete -force [scratchRoot]
::elcouple::run::configure -build [file join $::elcouple::home build] -progress $savedProgress
set ::elcouple::run::jobs ""
cleanupTests
