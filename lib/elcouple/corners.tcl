# Corner table

namespace eval ::elcouple::corners {
    # The lowlv corner has no shipped hd header, so its measurement
    # definitions come from the tt header named as its base.
    variable table {
        tt_025C_1v80 {
            process tt vdd 1.80 temp 25 lowlvpwr 1.80 base tt_025C_1v80
        }
        ss_100C_1v60 {
            process ss vdd 1.60 temp 100 lowlvpwr 1.60 base ss_100C_1v60
        }
        ff_n40C_1v95 {
            process ff vdd 1.95 temp -40 lowlvpwr 1.95 base ff_n40C_1v95
        }
        tt_025C_1v80_lowlv_1v20 {
            process tt vdd 1.80 temp 25 lowlvpwr 1.20 base tt_025C_1v80
        }
    }
}

proc ::elcouple::corners::names {} {
    variable table
    return [dict keys $table]
}

proc ::elcouple::corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner '$name' (corners: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}
