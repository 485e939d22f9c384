# Kit reader tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

set cases [file join [file dirname [file normalize [info script]]] cases kit]
set fake [file join $cases fake sky130A libs.tech combined]
set scratch [file join [file normalize /tmp] elcouple-kit-scratch-[pid]]
set saved_root $::env(PDK_ROOT)

proc use_root {path} {
    set ::env(PDK_ROOT) $path
}

proc restore_root {} {
    set ::env(PDK_ROOT) $::saved_root
}

# Write a chain of nested .lib files
proc write_chain {root levels} {
    set folder [file join $root sky130A libs.tech combined]
    file mkdir $folder
    for {set level 0} {$level <= $levels} {incr level} {
        set name [expr {$level ? "level$level.spice" : "sky130.lib.spice"}]
        set channel [open [file join $folder $name] w]
        puts $channel "* Chain level $level"
        puts $channel ".lib tt"
        puts $channel ".param level$level=$level"
        if {$level < $levels} {
            puts $channel ".lib level[expr {$level + 1}].spice tt"
        }
        puts $channel ".endl tt"
        close $channel
    }
}

# Corner table
test kit-1.1 {corner names} -body {
    ::elcouple::corners::names
} -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_1v80_lowlv_1v20}

test kit-1.2 {lowlv corner takes tt definitions and its own LOWLVPWR} -body {
    set row [::elcouple::corners::get tt_025C_1v80_lowlv_1v20]
    list [dict get $row base] [dict get $row vdd] [dict get $row lowlvpwr]
} -result {tt_025C_1v80 1.80 1.20}

test kit-1.3 {unknown corner errors naming it} -body {
    ::elcouple::corners::get tt_025C_1v70
} -returnCodes error -match glob -result {*tt_025C_1v70*}

# Kit root
test kit-2.1 {a kit other than sky130A is refused} -body {
    ::elcouple::kit::root nokit
} -returnCodes error -match glob -result {*nokit*}

test kit-2.2 {PDK_ROOT at an empty folder names the missing kit folder} -setup {
    file mkdir $scratch
    use_root $scratch
} -body {
    ::elcouple::kit::root sky130A
} -cleanup {
    restore_root
    file delete -force $scratch
} -returnCodes error -match glob -result "*$scratch/sky130A*"

test kit-2.3 {PDK_ROOT unset errors naming it} -setup {
    unset ::env(PDK_ROOT)
} -body {
    ::elcouple::kit::root sky130A
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*PDK_ROOT*}

test kit-2.4 {models refuse nokit} -body {
    ::elcouple::kit::models nokit tt
} -returnCodes error -match glob -result {*nokit*}

# Model sections of the kit
test kit-3.1 {tt resolves to .param and existing absolute .include lines} -body {
    set lines [::elcouple::kit::models sky130A tt]
    set bad {}
    set includes 0
    foreach line $lines {
        if {[regexp {^\.param \S} $line]} {
            continue
        }
        if {[regexp {^\.include "(.*)"$} $line -> path]
                && [file pathtype $path] eq "absolute" && [file isfile $path]} {
            incr includes
            continue
        }
        lappend bad $line
    }
    list [expr {[llength $lines] > 0}] [expr {$includes > 0}] $bad
} -result {1 1 {}}

test kit-3.2 {tt takes the fet models of its own corner} -body {
    set lines [::elcouple::kit::models sky130A tt]
    list [llength [lsearch -all $lines *parameters_fet_tt.spice\"]] \
        [llength [lsearch -all $lines *parameters_fet_ss.spice\"]]
} -result {1 0}

test kit-3.3 {unknown section errors naming file and section} -body {
    ::elcouple::kit::models sky130A zz
} -returnCodes error -match glob -result {*sky130.lib.spice*zz*}

# Model sections of the fake trees
test kit-4.1 {nested .lib resolves relative to each file} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::models sky130A tt
} -cleanup {
    restore_root
} -result [list \
    {.param alpha=1} \
    {.param beta=2 gamma=3} \
    ".include \"$fake/continuous/models.spice\"" \
    {.param delta=4} \
    ".include \"$fake/continuous/inner_models.spice\"" \
    ".include \"$fake/corners/tt.spice\""]

test kit-4.2 {a .lib two files deep comes back to the top file} -setup {
    use_root [file join $cases fake]
} -body {
    string equal [::elcouple::kit::models sky130A deep] [::elcouple::kit::models sky130A tt]
} -cleanup {
    restore_root
} -result 1

test kit-4.3 {missing included file errors naming it} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::models sky130A missing_include
} -cleanup {
    restore_root
} -returnCodes error -match glob -result "*$fake/continuous/absent.spice*"

test kit-4.4 {missing nested library file errors naming it} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::models sky130A missing_library
} -cleanup {
    restore_root
} -returnCodes error -match glob -result "*$fake/nested/absent.lib.spice*"

test kit-4.5 {an unknown statement in a section errors naming the line} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::models sky130A garbled
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*line 28*.model nfet nmos*}

test kit-4.6 {.endl naming another section errors} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::models sky130A wrong_end
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*.endl ss*wrong_end*}

test kit-4.7 {a .lib loop stops at the nesting limit} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::models sky130A loop
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*loop*nested more than 8*}

test kit-4.8 {an empty section errors} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::models sky130A empty
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*empty*no .param or .include*}

test kit-4.9 {a section without .endl errors} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::models sky130A cut
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*cut*no .endl*}

test kit-4.10 {a combined lib cut inside tt errors} -setup {
    use_root [file join $cases cut]
} -body {
    ::elcouple::kit::models sky130A tt
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*sky130.lib.spice*tt*no .endl*}

test kit-4.11 {a combined lib with an unclosed quote errors} -setup {
    use_root [file join $cases garbled]
} -body {
    ::elcouple::kit::models sky130A tt
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*sky130.lib.spice line 6*}

test kit-4.12 {a chain of 8 nested .lib files resolves} -setup {
    write_chain $scratch 8
    use_root $scratch
} -body {
    llength [::elcouple::kit::models sky130A tt]
} -cleanup {
    restore_root
    file delete -force $scratch
} -result 9

test kit-4.13 {a chain of 9 nested .lib files errors} -setup {
    write_chain $scratch 9
    use_root $scratch
} -body {
    ::elcouple::kit::models sky130A tt
} -cleanup {
    restore_root
    file delete -force $scratch
} -returnCodes error -match glob -result {*level9.spice*nested more than 8*}

test kit-4.14 {a tree without the combined lib errors naming it} -setup {
    use_root [file join $cases cut]
} -body {
    ::elcouple::kit::netlist sky130A
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.spice*missing*}

# Cell ports
test kit-5.1 {ports of lpflow_isobufsrc_8 from the kit} -body {
    ::elcouple::kit::ports sky130A lpflow_isobufsrc_8
} -result {A SLEEP VGND VNB VPB VPWR X}

test kit-5.2 {ports of lpflow_clkbufkapwr_4 from the kit, full name} -body {
    ::elcouple::kit::ports sky130A sky130_fd_sc_hd__lpflow_clkbufkapwr_4
} -result {A KAPWR VGND VNB VPB VPWR X}

test kit-5.3 {ports on a continuation line in the kit} -body {
    ::elcouple::kit::ports sky130A lpflow_isobufsrckapwr_16
} -result {A SLEEP KAPWR VGND VNB VPB VPWR X}

test kit-5.4 {missing cell errors naming cell and file} -body {
    ::elcouple::kit::ports sky130A lpflow_isobufsrc_3
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__lpflow_isobufsrc_3*sky130_fd_sc_hd.spice*}

test kit-5.5 {continuation lines around a comment} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::ports sky130A split_1
} -cleanup {
    restore_root
} -result {A B VGND VNB VPB VPWR Y}

test kit-5.6 {upper-case .SUBCKT and trailing parameters} -setup {
    use_root [file join $cases fake]
} -body {
    list [::elcouple::kit::ports sky130A upper_1] [::elcouple::kit::ports sky130A params_1]
} -cleanup {
    restore_root
} -result {{A VGND Y} {A Y VGND}}

test kit-5.7 {a cell defined twice errors} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::ports sky130A twice_1
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*twice_1*2 times*}

test kit-5.8 {a garbled cell name errors} -body {
    ::elcouple::kit::ports sky130A {lpflow isobufsrc_8}
} -returnCodes error -match glob -result {*lpflow isobufsrc_8*}

# Liberty header
test kit-6.1 {tt header of the kit} -body {
    set header [::elcouple::kit::header sky130A tt_025C_1v80]
    set values {}
    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
    } {
        lappend values [expr {[dict get $header $key] + 0}]
    }
    list {*}$values [dict get $header time_unit] [dict get $header capacitive_load_unit] \
        [dict get $header voltage_unit] [dict get $header current_unit] \
        [dict get $header leakage_power_unit] [dict get $header driver_waveform_name]
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0 1.8 25.0 1.0 1ns 1pf 1V 1mA 1nW ramp}

test kit-6.2 {header holds exactly the listed attributes} -body {
    lsort [dict keys [::elcouple::kit::header sky130A ss_100C_1v60]]
} -result [lsort {
    time_unit capacitive_load_unit voltage_unit current_unit leakage_power_unit
    input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise
    output_threshold_pct_fall slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
    slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
    nom_voltage nom_temperature nom_process driver_waveform_name
}]

test kit-6.3 {own header, read only at library level and before the first cell} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::header sky130A tt_025C_1v80
} -cleanup {
    restore_root
} -result {time_unit 1ps capacitive_load_unit 1000ff voltage_unit 1mV current_unit 1uA leakage_power_unit 1pW input_threshold_pct_rise 55.0 input_threshold_pct_fall 45.0 output_threshold_pct_rise 60.0 output_threshold_pct_fall 40.0 slew_lower_threshold_pct_rise 30.0 slew_lower_threshold_pct_fall 10.0 slew_upper_threshold_pct_rise 70.0 slew_upper_threshold_pct_fall 90.0 slew_derate_from_library 0.5 nom_voltage 1.8 nom_temperature 25.0 nom_process 1.0 driver_waveform_name ramp}

test kit-6.4 {a missing attribute errors naming it and the file} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::header sky130A missing_025C_1v80
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__missing_025C_1v80.lib*slew_upper_threshold_pct_rise*}

test kit-6.5 {a driver waveform name outside its group is missing} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::header sky130A nowave_025C_1v80
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*nowave_025C_1v80.lib*driver_waveform_name*}

test kit-6.6 {a garbled number errors naming the attribute} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::header sky130A garbled_025C_1v80
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*garbled_025C_1v80.lib line 29*nom_voltage*1.8O00000000*}

test kit-6.7 {an attribute given twice with two values errors} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::header sky130A twice_025C_1v80
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*twice_025C_1v80.lib*nom_voltage twice*}

test kit-6.8 {a header cut before its first cell errors} -setup {
    use_root [file join $cases fake]
} -body {
    ::elcouple::kit::header sky130A cut_025C_1v80
} -cleanup {
    restore_root
} -returnCodes error -match glob -result {*cut_025C_1v80.lib*no cell group*}

test kit-6.9 {a missing Liberty file errors naming it} -body {
    ::elcouple::kit::header sky130A tt_025C_1v70
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__tt_025C_1v70.lib*missing*}

# Header against corner table
test kit-7.1 {every corner agrees with its header} -body {
    set temperatures {}
    foreach corner [::elcouple::corners::names] {
        lappend temperatures [dict get [::elcouple::kit::check sky130A $corner] nom_temperature]
    }
    set temperatures
} -result {25.0 100.0 -40.0 25.0}

test kit-7.2 {a corner table voltage just off its header errors with both values} -setup {
    set table $::elcouple::corners::table
    dict set ::elcouple::corners::table ss_100C_1v60 vdd 1.601
} -body {
    ::elcouple::kit::check sky130A ss_100C_1v60
} -cleanup {
    set ::elcouple::corners::table $table
} -returnCodes error -match glob -result {*nom_voltage 1.6*vdd 1.601*}

test kit-7.3 {a corner table temperature just off its header errors with both values} -setup {
    set table $::elcouple::corners::table
    dict set ::elcouple::corners::table ff_n40C_1v95 temp -39
} -body {
    ::elcouple::kit::check sky130A ff_n40C_1v95
} -cleanup {
    set ::elcouple::corners::table $table
} -returnCodes error -match glob -result {*nom_temperature -40.0*temp -39*}

test kit-7.4 {the table is restored after the modified checks} -body {
    dict get [::elcouple::kit::check sky130A ss_100C_1v60] nom_voltage
} -result 1.6

test kit-7.5 {check refuses nokit} -body {
    ::elcouple::kit::check nokit tt_025C_1v80
} -returnCodes error -match glob -result {*nokit*}

cleanupTests
