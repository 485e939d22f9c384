# Kit reader

namespace eval ::elcouple::kit {
    variable library sky130_fd_sc_hd

    # A nested .lib chain longer than this is taken to be a loop.
    variable nesting_limit 8

    variable header_keys {
        time_unit capacitive_load_unit voltage_unit current_unit
        leakage_power_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
        driver_waveform_name
    }
    variable header_numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
    }
}

proc ::elcouple::kit::root {kit} {
    if {$kit ne "sky130A"} {
        error "kit '$kit' is not supported (only sky130A is)"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set path [file join [file normalize $::env(PDK_ROOT)] $kit]
    if {![file isdirectory $path]} {
        error "kit folder $path is missing"
    }
    return $path
}

proc ::elcouple::kit::Lines {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# Join continuation lines, drop comments
proc ::elcouple::kit::Statements {path} {
    set statements {}
    set number 0
    foreach line [Lines $path] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path line $number: continuation line with nothing to continue"
            }
            lset statements end "[lindex $statements end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend statements $number $line
    }
    return $statements
}

proc ::elcouple::kit::Unquote {word} {
    if {[regexp {^"(.*)"$} $word -> inner] || [regexp {^'(.*)'$} $word -> inner]} {
        return $inner
    }
    return $word
}

proc ::elcouple::kit::models {kit section} {
    set path [file join [root $kit] libs.tech combined sky130.lib.spice]
    return [Section $path $section 0]
}

# Resolve one .lib section
proc ::elcouple::kit::Section {path section depth} {
    variable nesting_limit
    if {$depth > $nesting_limit} {
        error "$path: .lib $section is nested more than $nesting_limit levels deep (a loop?)"
    }
    set statements [Statements $path]
    set folder [file dirname [file normalize $path]]
    set word {(?:"[^"]*"|'[^']*'|[^\s"']+)}

    # Find the section
    set found 0
    set body {}
    foreach {number line} $statements {
        if {!$found} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> name]
                && [string equal -nocase $name $section]} {
                set found 1
                set start $number
            }
            continue
        }
        lappend body $number $line
    }
    if {!$found} {
        error "$path has no section '$section'"
    }

    # Expand the body
    set lines {}
    foreach {number line} $body {
        if {[regexp -nocase {^\.endl(?:\s+(\S+))?$} $line -> name]} {
            if {$name ne "" && ![string equal -nocase $name $section]} {
                error "$path line $number: .endl $name closes section '$section'"
            }
            if {![llength $lines]} {
                error "$path: section '$section' holds no .param or .include line"
            }
            return $lines
        }
        if {[regexp -nocase {^\.param\s+\S} $line]} {
            lappend lines $line
        } elseif {[regexp -nocase "^\\.inc(?:lude)?\\s+($word)\$" $line -> file]} {
            set file [file join $folder [Unquote $file]]
            if {![file isfile $file]} {
                error "$path line $number: included file $file is missing"
            }
            lappend lines ".include \"[file normalize $file]\""
        } elseif {[regexp -nocase "^\\.lib\\s+($word)\\s+(\\S+)\$" $line -> file name]} {
            set file [file join $folder [Unquote $file]]
            if {![file isfile $file]} {
                error "$path line $number: library file $file is missing"
            }
            lappend lines {*}[Section $file $name [expr {$depth + 1}]]
        } else {
            error "$path line $number: cannot parse '$line' in section '$section'"
        }
    }
    error "$path: section '$section' from line $start has no .endl (file cut short?)"
}

proc ::elcouple::kit::netlist {kit} {
    variable library
    set path [file join [root $kit] libs.ref $library spice $library.spice]
    if {![file isfile $path]} {
        error "cell netlist $path is missing"
    }
    return $path
}

proc ::elcouple::kit::FullName {cell} {
    variable library
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        error "'$cell' is not a cell name"
    }
    if {[string match ${library}__* $cell]} {
        return $cell
    }
    return ${library}__$cell
}

proc ::elcouple::kit::ports {kit cell {path {}}} {
    set full [FullName $cell]
    if {$path eq {}} {
        set path [netlist $kit]
    }
    set lines [Lines $path]

    # Find exactly one definition
    set hits [lsearch -all -nocase -regexp $lines "^\\s*\\.subckt\\s+${full}(\\s|\$)"]
    if {![llength $hits]} {
        error "cell $full is not defined in $path"
    }
    if {[llength $hits] > 1} {
        error "cell $full is defined [llength $hits] times in $path"
    }

    # Gather continuation lines
    set index [lindex $hits 0]
    set text [lindex $lines $index]
    foreach line [lrange $lines [expr {$index + 1}] end] {
        if {[regexp {^\s*\+(.*)$} $line -> more]} {
            append text " " $more
        } elseif {![regexp {^\s*(\*|$)} $line]} {
            break
        }
    }

    # Keep the node words
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} $text] 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend ports $word
    }
    if {![llength $ports]} {
        error "cell $full in $path has no ports"
    }
    return $ports
}

proc ::elcouple::kit::header {kit base} {
    variable library
    variable header_keys
    variable header_numbers
    if {![regexp {^[A-Za-z0-9_]+$} $base]} {
        error "'$base' is not a corner name"
    }
    set path [file join [root $kit] libs.ref $library lib ${library}__$base.lib]
    if {![file isfile $path]} {
        error "Liberty file $path is missing"
    }

    # Read up to the first cell group
    set channel [open $path r]
    set text ""
    set cell 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*cell\s*\(} $line]} {
            set cell 1
            break
        }
        append text $line \n
    }
    close $channel
    if {!$cell} {
        error "$path has no cell group after its header (file cut short?)"
    }

    # Blank comments, keeping line numbers
    foreach match [lreverse [regexp -all -inline -indices {/\*.*?\*/} $text]] {
        lassign $match first last
        set newlines [regsub -all {[^\n]} [string range $text $first $last] ""]
        set text [string replace $text $first $last $newlines]
    }

    # Collect attributes by group
    set groups {}
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set opens [regexp -all {\{} $line]
        set closes [regexp -all {\}} $line]
        if {$opens && [regexp {^\s*(\w+)\s*\(} $line -> group]} {
            if {![llength $groups] && $group ne "library"} {
                error "$path line $number: expected the library group, found $group"
            }
            lappend groups $group
            incr opens -1
        }
        for {} {$opens > 0} {incr opens -1} {
            lappend groups ""
        }
        set place [join $groups /]
        if {$place eq "library"
            && [regexp {^\s*capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?(\w+)"?\s*\)} $line -> scale unit]} {
            if {![string is double -strict $scale]} {
                error "$path line $number: capacitive_load_unit scale '$scale' is not a number"
            }
            Note found $path capacitive_load_unit [format %g $scale]$unit
        } elseif {[regexp {^\s*(\w+)\s*:\s*(.*?)\s*;?\s*$} $line -> key value]} {
            set value [Unquote $value]
            if {$place eq "library" && $key in $header_keys
                && $key ni {capacitive_load_unit driver_waveform_name}} {
                if {$key in $header_numbers} {
                    if {![string is double -strict $value]} {
                        error "$path line $number: $key '$value' is not a number"
                    }
                    set value [expr {double($value)}]
                }
                Note found $path $key $value
            } elseif {$place eq "library/normalized_driver_waveform" && $key eq "driver_waveform_name"} {
                Note found $path $key $value
            }
        }
        for {} {$closes > 0} {incr closes -1} {
            if {![llength $groups]} {
                error "$path line $number: unbalanced closing brace"
            }
            set groups [lrange $groups 0 end-1]
        }
    }
    if {[lindex $groups 0] ne "library"} {
        error "$path has no library group before its first cell"
    }

    # Require every attribute
    set header {}
    foreach key $header_keys {
        if {![dict exists $found $key]} {
            error "$path has no $key in its library header"
        }
        dict set header $key [dict get $found $key]
    }
    return $header
}

proc ::elcouple::kit::Note {name path key value} {
    upvar 1 $name found
    if {[dict exists $found $key] && [dict get $found $key] ne $value} {
        error "$path gives $key twice ([dict get $found $key] and $value)"
    }
    dict set found $key $value
}

proc ::elcouple::kit::check {kit corner} {
    set row [::elcouple::corners::get $corner]
    set header [header $kit [dict get $row base]]
    if {[dict get $row base] ne $corner} {
        return $header
    }

    # Compare nominal conditions
    foreach {attribute column} {nom_voltage vdd nom_temperature temp} {
        set stated [dict get $header $attribute]
        set wanted [dict get $row $column]
        if {$stated != $wanted} {
            error "corner $corner: the Liberty header gives $attribute $stated but the corner table gives $column $wanted"
        }
    }
    return $header
}
