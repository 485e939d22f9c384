package ifneeded elcouple 0.1 [list source [file join $dir elcouple.tcl]]
