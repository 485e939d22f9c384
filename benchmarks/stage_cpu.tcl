#!/usr/bin/env tclsh
# CPU split of a Tcl script

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh benchmarks/stage_cpu.tcl SCRIPT ?ARGUMENT ...?"
    exit 2
}

namespace eval ::stage_cpu {}

# Read the CPU times of this process and of the children it waited for, in seconds
#
# The children's times count only processes that were waited for, which Tcl
# does on close of a command pipeline and at the end of exec.
proc ::stage_cpu::times {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel

    # Skip the command name, which may hold blanks and parentheses
    set fields [string range $stat [expr {[string last ) $stat] + 2}] end]
    lassign [lrange $fields 11 14] utime stime cutime cstime
    foreach value [list $utime $stime $cutime $cstime] {
        if {![string is entier -strict $value]} {
            error "stage cpu: /proc/self/stat gave '$value' where a tick count belongs"
        }
    }
    set ticks [exec getconf CLK_TCK]
    if {![string is entier -strict $ticks] || $ticks <= 0} {
        error "stage cpu: getconf CLK_TCK printed '$ticks'"
    }
    return [list [expr {double($utime + $stime) / $ticks}] [expr {double($cutime + $cstime) / $ticks}]]
}

# Print the split on every way out of the script
rename exit ::stage_cpu::Exit
proc exit {{code 0}} {
    flush stdout
    if {[catch {::stage_cpu::times} split]} {
        puts stderr $split
        ::stage_cpu::Exit 3
    }
    lassign $split own children
    puts [format "stage cpu: own %.2f s, children %.2f s" $own $children]
    ::stage_cpu::Exit $code
}

# Run the script at global level, as tclsh would
set argv0 [lindex $argv 0]
set argv [lrange $argv 1 end]
set argc [llength $argv]
if {[catch {uplevel #0 [list source $argv0]} ::stage_cpu::message]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
