# Benchmark arguments and reports

package require cmdline

# Read a benchmark's options and name its run
#
# Sets report (normalized, or empty), command, date and revision in the caller.
proc bench_arguments {home script about} {
    upvar 1 argv argv report report command command date date revision revision
    set usage "tclsh benchmarks/$script ?options?\n\n$about\n\noptions:"
    set options {
        {report.arg "" "write a short report of this run to this file"}
    }
    set command [join [concat [list tclsh benchmarks/$script] $argv]]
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
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    if {[catch {exec git -C $home describe --always "--dirty= plus working tree" 2>@1} revision]} {
        set revision "not a git checkout"
    }
}

# Write a benchmark's short report
#
# about is the list of lines that say what the run did, run a list of extra item and value
# pairs of the run beside its command, date and revision, and result a list of item and value
# pairs, written in a column of width characters.
proc bench_report {report title about run result width} {
    upvar 1 command command date date revision revision
    set lines [list $title ""]
    lappend lines {*}$about "" "Run" "  item      value" \
        "  --------  [string repeat - [string length $command]]" \
        "  command   $command" "  date      $date" "  revision  $revision"
    foreach {item value} $run {
        lappend lines [format "  %-8s  %s" $item $value]
    }
    lappend lines "" "Result" [format "  %-*s  %s" $width "item" "value"] \
        [format "  %-*s  %s" $width [string repeat - $width] "--------"]
    foreach {item value} $result {
        lappend lines [format "  %-*s  %s" $width $item $value]
    }
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts "bench: report written to $report"
}
