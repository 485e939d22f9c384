# Benchmark arguments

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
