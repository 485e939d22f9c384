# Cell descriptions

namespace eval ::elcouple::cells {
    variable library sky130_fd_sc_hd

    # KAPWR is backup_power because it is the always-on supply that keeps
    # the cell driving while the switched VPWR is down.
    variable cells {
        lpflow_inputiso1p_1 {
            inputs {A SLEEP}
            output X
            function "(A|SLEEP)"
            pg {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
            rails {A {VPWR VGND} SLEEP {VPWR VGND} X {VPWR VGND}}
            arcs {
                {from A to X sense positive_unate side {SLEEP 0}}
                {from SLEEP to X sense positive_unate side {A 0}}
            }
            isolation {enable_pin SLEEP data_pin A clamp 1}
            level_shifter {}
            always_on 0
            netlist kit
        }
        lpflow_isobufsrc_8 {
            inputs {A SLEEP}
            output X
            function "(A&!SLEEP)"
            pg {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
            rails {A {VPWR VGND} SLEEP {VPWR VGND} X {VPWR VGND}}
            arcs {
                {from A to X sense positive_unate side {SLEEP 0}}
                {from SLEEP to X sense negative_unate side {A 1}}
            }
            isolation {enable_pin SLEEP data_pin A clamp 0}
            level_shifter {}
            always_on 0
            netlist kit
        }
        lpflow_clkbufkapwr_4 {
            inputs {A}
            output X
            function "(A)"
            pg {
                KAPWR backup_power VPWR primary_power VGND primary_ground
                VPB nwell VNB pwell
            }
            rails {A {KAPWR VGND} X {KAPWR VGND}}
            arcs {
                {from A to X sense positive_unate side {}}
            }
            isolation {}
            level_shifter {}
            always_on 1
            netlist kit
        }
        lpflow_lsbuf_lh_isowell_4 {
            inputs {A}
            output X
            function "(A)"
            pg {
                VPWR primary_power LOWLVPWR primary_power VGND primary_ground
                VPB nwell VNB pwell
            }
            rails {A {LOWLVPWR VGND} X {VPWR VGND}}
            arcs {
                {from A to X sense positive_unate side {}}
            }
            isolation {}
            level_shifter {
                type LH data_pin A input_signal_level LOWLVPWR
                output_signal_level VPWR
            }
            always_on 0
            netlist magic
            netlist_reason {The kit's SPICE netlist places the sources of the output pull-down and input nfets on an internal net (a_424_82#) that is not connected to VGND, and in ngspice at tt its output stays at 0.43 V with A low and 0.90 V with A high, so the cell is simulated from netlists/lpflow_lsbuf_lh_isowell_4.spice, a Magic extraction of the kit's GDS (devices only, no parasitics) written by netlists/extract.tcl.}
        }
        lpflow_isobufsrckapwr_16 {
            inputs {A SLEEP}
            output X
            function "(A&!SLEEP)"
            pg {
                KAPWR backup_power VPWR primary_power VGND primary_ground
                VPB nwell VNB pwell
            }
            rails {A {VPWR VGND} SLEEP {KAPWR VGND} X {KAPWR VGND}}
            arcs {
                {from A to X sense positive_unate side {SLEEP 0}}
                {from SLEEP to X sense negative_unate side {A 1}}
            }
            isolation {enable_pin SLEEP data_pin A clamp 0}
            level_shifter {}
            always_on 1
            netlist kit
        }
    }
}

proc ::elcouple::cells::names {} {
    variable cells
    return [dict keys $cells]
}

proc ::elcouple::cells::get {name} {
    variable cells
    variable library
    if {![dict exists $cells $name]} {
        error "unknown cell '$name' (cells: [join [dict keys $cells] {, }])"
    }
    return [dict merge [list full ${library}__$name] [dict get $cells $name]]
}

# Evaluate the function for one set of input states
proc ::elcouple::cells::value {name states} {
    set function [dict get [get $name] function]
    set formula ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|[!&|+*()]|\s+|.} $function] {
        switch -regexp -- $token {
            {^[A-Za-z_]} {
                if {![dict exists $states $token]} {
                    error "no state given for pin $token of $name"
                }
                set state [dict get $states $token]
                if {$state ni {0 1}} {
                    error "state '$state' of pin $token of $name is not 0 or 1"
                }
                append formula $state
            }
            {^[&*]$} {append formula " && "}
            {^[|+]$} {append formula " || "}
            {^[!()]$} - {^\s+$} {append formula $token}
            default {
                error "cannot evaluate '$token' in function $function of $name"
            }
        }
    }
    return [expr $formula]
}

# Netlist that a cell is simulated from: the kit's, or the project's extraction
proc ::elcouple::cells::netlist {name kit} {
    set description [get $name]
    switch -- [dict get $description netlist] {
        kit {
            return [::elcouple::kit::netlist $kit]
        }
        magic {
            set path [file join $::elcouple::home netlists $name.spice]
            if {![file isfile $path]} {
                error "the extracted netlist $path of $name is missing (make netlists writes it)"
            }
            return $path
        }
        default {
            error "cell $name names netlist '[dict get $description netlist]', neither kit nor magic"
        }
    }
}

# Ports of a cell in the order of the netlist it is simulated from
proc ::elcouple::cells::ports {name kit} {
    return [::elcouple::kit::ports $kit [dict get [get $name] full] [netlist $name $kit]]
}

proc ::elcouple::cells::instance {name kit nodes {instance xdut}} {
    set description [get $name]
    set full [dict get $description full]
    if {![regexp -nocase {^x\S*$} $instance]} {
        error "instance name '$instance' of $name must be one word starting with x"
    }
    set ports [ports $name $kit]

    # Refuse nodes for absent ports
    foreach port [dict keys $nodes] {
        if {$port ni $ports} {
            error "cell $name has no port $port (ports: $ports)"
        }
    }

    # Order nodes as the subckt line
    set words [list $instance]
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "no node given for port $port of $name"
        }
        set node [dict get $nodes $port]
        if {![regexp {^\S+$} $node]} {
            error "node '$node' for port $port of $name is not one word"
        }
        lappend words $node
    }
    lappend words $full
    return [join $words " "]
}

proc ::elcouple::cells::rails_of {name corner} {
    set row [::elcouple::corners::get $corner]
    set rails {}
    foreach pin [dict keys [dict get [get $name] pg]] {
        switch -- $pin {
            VPWR - KAPWR - VPB {dict set rails $pin [dict get $row vdd]}
            LOWLVPWR {dict set rails $pin [dict get $row lowlvpwr]}
            VGND - VNB {dict set rails $pin 0}
            default {error "cell $name has pg pin $pin with no rail in the corner table"}
        }
    }
    return $rails
}

# Levels a signal pin swings between at a corner, from its own rails
proc ::elcouple::cells::swing {name pin corner} {
    set description [get $name]
    if {![dict exists $description rails $pin]} {
        error "cell $name has no signal pin $pin"
    }
    set rails [rails_of $name $corner]
    lassign [dict get $description rails $pin] power ground
    return [list [dict get $rails $ground] [dict get $rails $power]]
}
