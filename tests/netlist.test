# Extracted level-shifter netlist tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases netlist]
set cell lpflow_lsbuf_lh_isowell_4
set full sky130_fd_sc_hd__$cell
set extracted [file join $root netlists $cell.spice]
set library [file join [::elcouple::kit::root sky130A] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set scratch [file join [file normalize /tmp] elcouple-netlist-scratch-[pid]]
set lowlvpwr 1.2
set vpwr 1.8
file delete -force $scratch
file mkdir $scratch

# Read the ports and devices of one subcircuit
proc read_cell {path full} {
    if {![file isfile $path]} {
        error "netlist $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Join continuation lines, keeping line numbers
    set statements {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path line $number: continuation line with nothing to continue"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }

    # Find exactly one definition
    set starts {}
    foreach index [lsearch -all -index 1 -nocase -regexp $statements "^\\.subckt\\s+${full}(\\s|\$)"] {
        lappend starts $index
    }
    if {![llength $starts]} {
        error "$path does not define $full"
    }
    if {[llength $starts] > 1} {
        error "$path defines $full [llength $starts] times"
    }
    set start [lindex $starts 0]

    # Keep the node words of the .subckt line
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $statements $start 1]] 2 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend ports $word
    }

    # Read devices up to .ends
    set devices {}
    foreach statement [lrange $statements [expr {$start + 1}] end] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .ends]} {
            if {![llength $devices]} {
                error "$path: $full holds no device"
            }
            return [dict create path $path ports $ports devices $devices]
        }
        if {![string match -nocase X* [lindex $words 0]]} {
            error "$path line $number: cannot read '$line' in $full"
        }
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
            set first [llength $words]
        }
        if {$first != 6} {
            error "$path line $number: '$line' is not a device with four terminals and a model"
        }
        set sizes {}
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
                error "$path line $number: cannot read '$word' in '$line'"
            }
            if {$key in {w l}} {
                if {[catch {::elcouple::run::SpiceNumber $value} size]} {
                    error "$path line $number: $size"
                }
                dict set sizes $key $size
            }
        }
        foreach key {w l} {
            if {![dict exists $sizes $key]} {
                error "$path line $number: '$line' gives no $key"
            }
        }
        lappend devices [list [lindex $words 0] [lindex $words 5] [dict get $sizes w] [dict get $sizes l]]
    }
    error "$path: $full has no .ends (file cut short?)"
}

# Count devices by model, or by model, W and L
# W and L are read as the decks read them, in micrometres under the models' scale of 1u.
proc tally {cell {sizes 0}} {
    set counts {}
    foreach device [dict get $cell devices] {
        lassign $device name model width length
        set key $model
        if {$sizes} {
            set key [list $model [format %g $width] [format %g $length]]
        }
        dict incr counts $key
    }
    return [lsort -stride 2 -index 0 $counts]
}

# Compare device counts in total and per model
proc compare_counts {reference candidate} {
    set problems {}
    set expected [llength [dict get $reference devices]]
    set found [llength [dict get $candidate devices]]
    if {$found != $expected} {
        lappend problems "[dict get $candidate path] has $found devices, [dict get $reference path] $expected"
    }
    set referenceCounts [tally $reference]
    set candidateCounts [tally $candidate]
    foreach model [lsort -unique [concat [dict keys $referenceCounts] [dict keys $candidateCounts]]] {
        set want [expr {[dict exists $referenceCounts $model] ? [dict get $referenceCounts $model] : 0}]
        set have [expr {[dict exists $candidateCounts $model] ? [dict get $candidateCounts $model] : 0}]
        if {$have != $want} {
            lappend problems "$model $have against $want"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    return $found
}

# Tell whether X reaches both rails within the tolerance
proc switches {low high vpwr tolerance} {
    expr {abs($low) <= $tolerance && abs($high - $vpwr) <= $tolerance}
}

# Tell whether both levels of X stay between 10% and 90% of VPWR
proc stuck {low high vpwr} {
    set inside 1
    foreach level [list $low $high] {
        if {$level <= 0.1 * $vpwr || $level >= 0.9 * $vpwr} {
            set inside 0
        }
    }
    return $inside
}

# Connect the cell by port name
proc instance {ports} {
    set nodes {A a LOWLVPWR lowlvpwr VGND 0 VNB 0 VPB vpwr VPWR vpwr X x}
    set words {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "port $port of $::full has no node in the switching deck"
        }
        lappend words [dict get $nodes $port]
    }
    return "xcell [join $words] $::full"
}

# Fill a deck, run it in its own folder and read X at both input levels
proc run_deck {name template values} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder deck.sp]
    set channel [open $template r]
    set text [string map $values [read $channel]]
    close $channel
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    close $channel

    # Run ngspice with the folder's own init file
    set here [pwd]
    set hadInit [info exists ::env(SPICE_USERINIT_DIR)]
    if {$hadInit} {
        set savedInit $::env(SPICE_USERINIT_DIR)
    }
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set failed [catch {exec ngspice -b deck.sp < /dev/null 2>@1} output options]
    cd $here
    if {$hadInit} {
        set ::env(SPICE_USERINIT_DIR) $savedInit
    } else {
        unset ::env(SPICE_USERINIT_DIR)
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel

    # Judge the run
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited with status [lindex $code 2] on $deck: [lindex [split [string trim $output] \n] end-1]"
        }
        error "ngspice could not run $deck: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*meas.*failed|^\s*error\M|\merror:} $line]} {
            error "$deck: ngspice printed '[string trim $line]'"
        }
    }
    set levels {}
    foreach key {xlow xhigh} {
        if {![regexp -line "^$key = (\\S+)\\s*\$" $output -> value]
                || ![string is double -strict $value]} {
            error "$deck printed no value of $key"
        }
        lappend levels $value
    }
    puts "netlist: $name, X at [format %.4f [lindex $levels 0]] V for A low and\
        [format %.4f [lindex $levels 1]] V for A high"
    return $levels
}

# Give the models, corner and supplies of the switching deck
proc switching_values {netlist} {
    set prelude [::elcouple::kit::models sky130A tt]
    lappend prelude ".temp 25"
    return [list @PRELUDE@ [join $prelude \n] @NETLIST@ $netlist @LOWLVPWR@ $::lowlvpwr \
        @VPWR@ $::vpwr]
}

# Ports
puts "netlist: ports and devices of $extracted"
test netlist-1.1 {the extraction has the kit's ports in the kit's order} -body {
    list [dict get [read_cell $extracted $full] ports] [::elcouple::kit::ports sky130A $cell]
} -result {{A LOWLVPWR VGND VNB VPB VPWR X} {A LOWLVPWR VGND VNB VPB VPWR X}}

test netlist-1.2 {the kit's ports come from the kit's own library netlist} -body {
    string equal [dict get [read_cell $library $full] ports] [::elcouple::kit::ports sky130A $cell]
} -result 1

test netlist-1.3 {ports in Magic's order differ from the kit's} -body {
    set ports [dict get [read_cell [file join $cases reordered.spice] $full] ports]
    list $ports [string equal $ports [::elcouple::kit::ports sky130A $cell]]
} -result {{VPWR VGND LOWLVPWR A X VPB VNB} 0}

# Devices
test netlist-2.1 {the extraction has the kit's device count, in total and per model} -body {
    compare_counts [read_cell $library $full] [read_cell $extracted $full]
} -result 22

test netlist-2.2 {the extraction has the kit's devices per model, W and L} -body {
    list [tally [read_cell $library $full] 1] [tally [read_cell $extracted $full] 1]
} -result [lrepeat 2 {{sky130_fd_pr__nfet_01v8 0.42 0.15} 1 {sky130_fd_pr__nfet_01v8 0.65 0.15} 13 {sky130_fd_pr__pfet_01v8_hvt 0.79 0.15} 3 {sky130_fd_pr__pfet_01v8_hvt 1 0.15} 5}]

test netlist-2.3 {an extraction with one device removed fails the count} -setup {
    set short [file join $scratch short.spice]
    set channel [open $extracted r]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^X5 }]
    close $channel
    set channel [open $short w]
    puts -nonewline $channel [join $lines \n]
    close $channel
} -body {
    compare_counts [read_cell $library $full] [read_cell $short $full]
} -returnCodes error -match glob -result "*$scratch/short.spice has 21 devices, $library 22; sky130_fd_pr__nfet_01v8 13 against 14"

test netlist-2.4 {an extraction with one device added fails the count} -setup {
    set long [file join $scratch long.spice]
    set channel [open $extracted r]
    set text [read $channel]
    close $channel
    set channel [open $long w]
    puts -nonewline $channel [string map [list "\n.ends" "\nX22 VPWR A X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends"] $text]
    close $channel
} -body {
    compare_counts [read_cell $library $full] [read_cell $long $full]
} -returnCodes error -match glob -result "*long.spice has 23 devices, $library 22; sky130_fd_pr__pfet_01v8_hvt 9 against 8"

# Unreadable netlists
test netlist-3.1 {a missing netlist errors naming it} -body {
    read_cell [file join $scratch absent.spice] $full
} -returnCodes error -match glob -result "*$scratch/absent.spice is missing"

test netlist-3.2 {a garbled width errors naming the file and line} -body {
    read_cell [file join $cases garbled.spice] $full
} -returnCodes error -match glob -result "*$cases/garbled.spice line 8:*65O000u*"

test netlist-3.3 {a netlist cut before .ends errors naming it} -body {
    read_cell [file join $cases cut.spice] $full
} -returnCodes error -match glob -result "*$cases/cut.spice:*no .ends*"

test netlist-3.4 {a netlist without the cell errors naming it} -body {
    read_cell $extracted sky130_fd_sc_hd__lpflow_isobufsrc_8
} -returnCodes error -match glob -result "*$extracted does not define sky130_fd_sc_hd__lpflow_isobufsrc_8"

# Level judges
test netlist-4.1 {switching holds to 20 mV of each rail} -body {
    list [switches 0.0199 1.8 1.8 0.020] [switches 0.0201 1.8 1.8 0.020] \
        [switches 0 1.7801 1.8 0.020] [switches 0 1.7799 1.8 0.020] \
        [switches 1.8 0 1.8 0.020]
} -result {1 0 1 0 0}

test netlist-4.2 {stuck means both levels between 10% and 90% of VPWR} -body {
    list [stuck 0.181 1.619 1.8] [stuck 0.179 0.9 1.8] [stuck 0.9 0.179 1.8] \
        [stuck 1.621 0.43 1.8] [stuck 0.43 1.621 1.8]
} -result {1 0 0 0 0}

# Switching in ngspice
puts "netlist: switching decks at tt, 25 C, LOWLVPWR $lowlvpwr V, VPWR $vpwr V"
test netlist-5.1 {the extraction switches to within 20 mV of both rails} -body {
    set values [switching_values $extracted]
    lappend values @TITLE@ "extracted $cell" @INSTANCE@ [instance [dict get [read_cell $extracted $full] ports]]
    lassign [run_deck extracted [file join $cases switch.sp] $values] low high
    switches $low $high $vpwr 0.020
} -result 1

# The kit's netlist measured X at 0.428 V for A at 0 V and 0.902 V for A at 1.2 V (ngspice 45).
# This test fails once that netlist switches, so that the reason for the extraction is checked again.
test netlist-5.2 {the kit's netlist leaves X between the rails at both input levels} -body {
    set values [switching_values $library]
    lappend values @TITLE@ "kit $cell" @INSTANCE@ [instance [::elcouple::kit::ports sky130A $cell]]
    lassign [run_deck kit [file join $cases switch.sp] $values] low high
    list [stuck $low $high $vpwr] [switches $low $high $vpwr 0.020]
} -result {1 0}

test netlist-5.3 {a deck whose netlist is missing errors naming the deck} -body {
    set values [switching_values [file join $scratch absent.spice]]
    lappend values @TITLE@ "missing netlist" @INSTANCE@ [instance [::elcouple::kit::ports sky130A $cell]]
    run_deck missing [file join $cases switch.sp] $values
} -returnCodes error -match glob -result "ngspice exited with status 1 on $scratch/missing/deck.sp*"

test netlist-5.4 {a failed measurement errors naming the deck} -body {
    run_deck unmeasured [file join $cases unmeasured.sp] {@TITLE@ unmeasured}
} -returnCodes error -match glob -result "$scratch/unmeasured/deck.sp: ngspice printed*xhigh*"

# Regeneration
puts "netlist: rerunning netlists/extract.tcl"
test netlist-6.1 {rerunning the extraction rewrites the committed netlist byte for byte} -body {
    set rerun [file join $scratch rerun.spice]
    if {[catch {exec [info nameofexecutable] [file join $root netlists extract.tcl] $rerun 2>@1} output]} {
        error "netlists/extract.tcl failed: $output"
    }
    set contents {}
    foreach path [list $extracted $rerun] {
        set channel [open $path rb]
        lappend contents [read $channel]
        close $channel
    }
    string equal {*}$contents
} -result 1

file delete -force $scratch
cleanupTests
