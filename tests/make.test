# Makefile tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] elcouple-make-[pid]]

# Run make signoff with a stand-in signoff that fails on the named configurations
#
# The stand-in logs each configuration it is given, so the test sees every run.
proc signoffRun {name failing} {
    global root scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder bin]
    set log [file join $folder runs.log]
    set script [file join $folder bin signoff]
    set channel [open $script w]
    puts $channel "#!/bin/sh\necho \"\$2\" >> $log"
    foreach config $failing {
        puts $channel "if \[ \"\$2\" = \"$config\" \]; then echo 'SIGNOFF FAIL'; exit 1; fi"
    }
    puts $channel "echo 'SIGNOFF PASS'"
    close $channel
    file attributes $script -permissions 0755

    set path "[file join $folder bin]:$::env(PATH)"
    set code [catch {exec env PATH=$path make -s -C $root signoff 2>@1} output]
    set runs {}
    if {[file exists $log]} {
        set channel [open $log]
        set runs [split [string trim [read $channel]] \n]
        close $channel
    }
    return [list $code $runs]
}

puts "make: both signoff configurations"

test make-1.1 {make signoff runs both configurations and passes when both pass} -body {
    signoffRun pass {}
} -result {0 {signoff/elcouple.toml signoff/elcouple_lowlv.toml}}

test make-1.2 {a failing first configuration still runs the second and fails make} -body {
    signoffRun first signoff/elcouple.toml
} -result {1 {signoff/elcouple.toml signoff/elcouple_lowlv.toml}}

test make-1.3 {a failing second configuration fails make} -body {
    signoffRun second signoff/elcouple_lowlv.toml
} -result {1 {signoff/elcouple.toml signoff/elcouple_lowlv.toml}}

file delete -force $scratch
cleanupTests
