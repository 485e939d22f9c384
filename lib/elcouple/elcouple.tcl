# elcouple package

package require Tcl 8.6
package provide elcouple 0.1

namespace eval ::elcouple {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Load the modules in dependency order
foreach module {corners kit cells deck run miller study couple checks aggressors drivers csv plot report playback} {
    source [file join [file dirname [info script]] $module.tcl]
}
