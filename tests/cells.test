# Cell description tests

package require tcltest 2
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require elcouple

proc pins_of {name} {
    set description [::elcouple::cells::get $name]
    return [concat [dict get $description inputs] [dict get $description output]]
}

# Names and keys
test cells-1.1 {the five cells} -body {
    ::elcouple::cells::names
} -result {lpflow_inputiso1p_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4 lpflow_lsbuf_lh_isowell_4 lpflow_isobufsrckapwr_16}

test cells-1.2 {every description has the same keys and its full name} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        set description [::elcouple::cells::get $name]
        set keys [lsort [dict keys [dict remove $description netlist_reason]]]
        if {$keys ne [lsort {full inputs output function pg rails arcs isolation
                level_shifter always_on netlist}]} {
            lappend report $name $keys
        }
        if {[dict get $description full] ne "sky130_fd_sc_hd__$name"} {
            lappend report $name [dict get $description full]
        }
    }
    set report
} -result {}

test cells-1.3 {unknown cell errors naming it} -body {
    ::elcouple::cells::get lpflow_isobufsrc_3
} -returnCodes error -match glob -result {*lpflow_isobufsrc_3*}

test cells-1.4 {only the level shifter uses the extracted netlist, with a reason} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        set description [::elcouple::cells::get $name]
        lappend report [dict get $description netlist] [dict exists $description netlist_reason]
    }
    set report
} -result {kit 0 kit 0 kit 0 magic 1 kit 0}

# Pins against the kit
test cells-2.1 {signal and pg pins are exactly the kit's ports} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        set description [::elcouple::cells::get $name]
        set pins [concat [pins_of $name] [dict keys [dict get $description pg]]]
        set ports [::elcouple::kit::ports sky130A $name]
        if {[lsort $pins] ne [lsort $ports]} {
            lappend report $name $pins $ports
        }
    }
    set report
} -result {}

test cells-2.2 {every arc runs from an input to the output} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        set description [::elcouple::cells::get $name]
        foreach arc [dict get $description arcs] {
            if {[dict get $arc from] ni [dict get $description inputs]
                    || [dict get $arc to] ne [dict get $description output]} {
                lappend report $name $arc
            }
        }
    }
    set report
} -result {}

test cells-2.3 {side pins are the other inputs, and every input has an arc} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        set description [::elcouple::cells::get $name]
        set inputs [dict get $description inputs]
        set froms {}
        foreach arc [dict get $description arcs] {
            set from [dict get $arc from]
            lappend froms $from
            set others [lsearch -all -inline -not -exact $inputs $from]
            if {[lsort [dict keys [dict get $arc side]]] ne [lsort $others]} {
                lappend report $name $arc
            }
        }
        if {[lsort $froms] ne [lsort $inputs]} {
            lappend report $name $froms
        }
    }
    set report
} -result {}

test cells-2.4 {every signal pin has a power and a ground pg pin} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        set description [::elcouple::cells::get $name]
        set pg [dict get $description pg]
        set rails [dict get $description rails]
        if {[lsort [dict keys $rails]] ne [lsort [pins_of $name]]} {
            lappend report $name [dict keys $rails]
        }
        dict for {pin pair} $rails {
            lassign $pair power ground
            if {![dict exists $pg $power]
                    || [dict get $pg $power] ni {primary_power backup_power}
                    || ![dict exists $pg $ground]
                    || [dict get $pg $ground] ne "primary_ground"} {
                lappend report $name $pin $pair
            }
        }
    }
    set report
} -result {}

# Functions
test cells-3.1 {each arc's sense holds at its side states} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        foreach arc [dict get [::elcouple::cells::get $name] arcs] {
            set side [dict get $arc side]
            set low [::elcouple::cells::value $name [dict merge $side [list [dict get $arc from] 0]]]
            set high [::elcouple::cells::value $name [dict merge $side [list [dict get $arc from] 1]]]
            set sense [expr {$low == 0 && $high == 1 ? "positive_unate"
                : $low == 1 && $high == 0 ? "negative_unate" : "none"}]
            if {$sense ne [dict get $arc sense]} {
                lappend report $name [dict get $arc from] $sense
            }
        }
    }
    set report
} -result {}

test cells-3.2 {an asserted enable holds the clamp for both data levels} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        set isolation [dict get [::elcouple::cells::get $name] isolation]
        if {![llength $isolation]} {
            continue
        }
        foreach data {0 1} {
            set states [list [dict get $isolation enable_pin] 1 [dict get $isolation data_pin] $data]
            lappend report $name [expr {[::elcouple::cells::value $name $states] == [dict get $isolation clamp]}]
        }
    }
    set report
} -result {lpflow_inputiso1p_1 1 lpflow_inputiso1p_1 1 lpflow_isobufsrc_8 1 lpflow_isobufsrc_8 1 lpflow_isobufsrckapwr_16 1 lpflow_isobufsrckapwr_16 1}

test cells-3.3 {a missing input state errors naming the pin} -body {
    ::elcouple::cells::value lpflow_isobufsrc_8 {A 1}
} -returnCodes error -match glob -result {*SLEEP*}

test cells-3.4 {an input state other than 0 or 1 errors} -body {
    ::elcouple::cells::value lpflow_isobufsrc_8 {A 1 SLEEP 2}
} -returnCodes error -match glob -result {*'2'*SLEEP*}

# Instance lines
test cells-4.1 {instance nodes follow the kit's port order} -body {
    set report {}
    foreach name {lpflow_isobufsrc_8 lpflow_clkbufkapwr_4 lpflow_isobufsrckapwr_16} {
        set ports [::elcouple::kit::ports sky130A $name]
        set nodes {}
        foreach port [lsort -decreasing $ports] {
            dict set nodes $port n_[string tolower $port]
        }
        set expected "xdut"
        foreach port $ports {
            append expected " n_[string tolower $port]"
        }
        append expected " sky130_fd_sc_hd__$name"
        set line [::elcouple::cells::instance $name sky130A $nodes]
        if {$line ne $expected} {
            lappend report $line $expected
        }
    }
    set report
} -result {}

test cells-4.2 {isobufsrc_8 and clkbufkapwr_4 place the second port differently} -body {
    set nodes {A a SLEEP s KAPWR k VGND 0 VNB 0 VPB p VPWR p X x}
    list [::elcouple::cells::instance lpflow_isobufsrc_8 sky130A [dict remove $nodes KAPWR] xbuffer] \
        [::elcouple::cells::instance lpflow_clkbufkapwr_4 sky130A [dict remove $nodes SLEEP]]
} -result {{xbuffer a s 0 0 p p x sky130_fd_sc_hd__lpflow_isobufsrc_8} {xdut a k 0 0 p p x sky130_fd_sc_hd__lpflow_clkbufkapwr_4}}

test cells-4.3 {a port without a node errors naming it} -body {
    ::elcouple::cells::instance lpflow_isobufsrc_8 sky130A {A a SLEEP s VGND 0 VNB 0 VPB p X x}
} -returnCodes error -match glob -result {*port VPWR*}

test cells-4.4 {a node for a port the cell lacks errors naming it} -body {
    ::elcouple::cells::instance lpflow_isobufsrc_8 sky130A {A a SLEEP s KAPWR k VGND 0 VNB 0 VPB p VPWR p X x}
} -returnCodes error -match glob -result {*no port KAPWR*}

test cells-4.5 {a node of two words errors} -body {
    ::elcouple::cells::instance lpflow_clkbufkapwr_4 sky130A {A {a b} KAPWR k VGND 0 VNB 0 VPB p VPWR p X x}
} -returnCodes error -match glob -result {*'a b'*port A*}

test cells-4.6 {an instance name not starting with x errors} -body {
    ::elcouple::cells::instance lpflow_clkbufkapwr_4 sky130A {A a KAPWR k VGND 0 VNB 0 VPB p VPWR p X x} mdut
} -returnCodes error -match glob -result {*mdut*}

test cells-4.7 {instance refuses nokit} -body {
    ::elcouple::cells::instance lpflow_clkbufkapwr_4 nokit {A a KAPWR k VGND 0 VNB 0 VPB p VPWR p X x}
} -returnCodes error -match glob -result {*nokit*}

# Rail voltages
test cells-5.1 {lowlv corner gives LOWLVPWR 1.2 and VPWR 1.8} -body {
    set rails [::elcouple::cells::rails_of lpflow_lsbuf_lh_isowell_4 tt_025C_1v80_lowlv_1v20]
    list [expr {[dict get $rails LOWLVPWR] == 1.2}] [expr {[dict get $rails VPWR] == 1.8}] \
        [expr {[dict get $rails VPB] == 1.8}] [dict get $rails VGND] [dict get $rails VNB]
} -result {1 1 1 0 0}

test cells-5.2 {rails cover every pg pin} -body {
    set report {}
    foreach name [::elcouple::cells::names] {
        set pg [dict get [::elcouple::cells::get $name] pg]
        set rails [::elcouple::cells::rails_of $name ss_100C_1v60]
        if {[lsort [dict keys $rails]] ne [lsort [dict keys $pg]]} {
            lappend report $name
        }
    }
    set report
} -result {}

test cells-5.3 {KAPWR follows the corner's vdd} -body {
    dict get [::elcouple::cells::rails_of lpflow_isobufsrckapwr_16 ff_n40C_1v95] KAPWR
} -result 1.95

test cells-5.4 {rails of an unknown corner error naming it} -body {
    ::elcouple::cells::rails_of lpflow_isobufsrc_8 tt_025C_1v70
} -returnCodes error -match glob -result {*tt_025C_1v70*}

# Swing of a signal pin
test cells-5.5 {the level shifter's input swings to LOWLVPWR, its output and the other cells' inputs to VPWR or KAPWR} -body {
    list [::elcouple::cells::swing lpflow_lsbuf_lh_isowell_4 A tt_025C_1v80_lowlv_1v20] \
        [::elcouple::cells::swing lpflow_lsbuf_lh_isowell_4 X tt_025C_1v80_lowlv_1v20] \
        [::elcouple::cells::swing lpflow_isobufsrckapwr_16 A ss_100C_1v60] \
        [::elcouple::cells::swing lpflow_isobufsrckapwr_16 SLEEP ff_n40C_1v95]
} -result {{0 1.20} {0 1.80} {0 1.60} {0 1.95}}

test cells-5.6 {the swing of a pin the cell lacks errors naming it} -body {
    ::elcouple::cells::swing lpflow_clkbufkapwr_4 SLEEP tt_025C_1v80
} -returnCodes error -match glob -result {*lpflow_clkbufkapwr_4 has no signal pin SLEEP*}

# Netlist each cell is simulated from
test cells-6.1 {the level shifter is simulated from the committed extraction, the others from the kit} -body {
    lmap name [::elcouple::cells::names] {
        set path [::elcouple::cells::netlist $name sky130A]
        expr {$path eq [::elcouple::kit::netlist sky130A] ? "kit" : [file tail $path]}
    }
} -result {kit kit kit lpflow_lsbuf_lh_isowell_4.spice kit}

test cells-6.2 {the extraction has the kit's ports in the kit's order, read from its own file} -body {
    expr {[::elcouple::cells::ports lpflow_lsbuf_lh_isowell_4 sky130A]
        eq [::elcouple::kit::ports sky130A lpflow_lsbuf_lh_isowell_4]}
} -result 1

test cells-6.3 {a missing extraction or an unknown netlist kind errors naming the cell} -setup {
    set saved $::elcouple::cells::cells
    set home $::elcouple::home
} -body {
    set ::elcouple::home [file join [file normalize /tmp] elcouple-cells-[pid]-absent]
    lappend result [catch {::elcouple::cells::netlist lpflow_lsbuf_lh_isowell_4 sky130A} message] $message
    set ::elcouple::home $home
    dict set ::elcouple::cells::cells lpflow_clkbufkapwr_4 netlist layout
    lappend result [catch {::elcouple::cells::netlist lpflow_clkbufkapwr_4 sky130A} message] $message
} -cleanup {
    set ::elcouple::cells::cells $saved
    set ::elcouple::home $home
    unset -nocomplain result
} -match glob -result {1 {the extracted netlist */netlists/lpflow_lsbuf_lh_isowell_4.spice of lpflow_lsbuf_lh_isowell_4 is missing*} 1 {cell lpflow_clkbufkapwr_4 names netlist 'layout', neither kit nor magic}}

test cells-6.4 {an instance of the level shifter takes its port order from the extraction} -body {
    ::elcouple::cells::instance lpflow_lsbuf_lh_isowell_4 sky130A \
        {A a LOWLVPWR l VGND 0 VNB 0 VPB p VPWR p X x}
} -result {xdut a l 0 0 p p x sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4}

cleanupTests
