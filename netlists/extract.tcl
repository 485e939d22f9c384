# Level-shifter netlist extraction

# Extract in Magic
# tclsh runs this file and starts Magic on it, and Magic takes this branch. Magic exits with
# status 0 even when a batch script fails, so this branch leaves its netlist or its error in
# the scratch folder for the tclsh side to judge.
if {[namespace exists ::magic]} {
    set folder $::env(ELCOUPLE_EXTRACT_FOLDER)
    set cell $::env(ELCOUPLE_EXTRACT_CELL)
    if {[catch {
        # Read the cell from the library GDS
        gds readonly true
        gds read $::env(ELCOUPLE_EXTRACT_GDS)
        if {[lsearch -exact [cellname list allcells] $cell] < 0} {
            error "$cell is not in $::env(ELCOUPLE_EXTRACT_GDS)"
        }
        load $cell
        select top cell

        # Extract devices and connectivity only
        extract path $folder
        extract no all
        extract all

        # Log the extraction warnings
        set count [feedback count]
        for {set index 1} {$index <= $count} {incr index} {
            feedback find $index
            feedback why
        }

        # Write the netlist with every device kept apart
        ext2spice lvs
        ext2spice merge none
        ext2spice cthresh infinite
        ext2spice rthresh infinite
        ext2spice subcircuit top on
        ext2spice -o [file join $folder magic.spice]
    } message]} {
        set channel [open [file join $folder error.txt] w]
        puts $channel $message
        close $channel
    }
    quit -noprompt
}

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require elcouple
fconfigure stdout -buffering line

set kit sky130A
set cell lpflow_lsbuf_lh_isowell_4
set full sky130_fd_sc_hd__$cell
set models {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}

# Read the arguments
if {$argc > 1} {
    puts stderr "usage: tclsh netlists/extract.tcl ?OUTPUT?"
    exit 2
}
set output [file join $here $cell.spice]
if {$argc} {
    set output [file normalize [lindex $argv 0]]
}

# Find the kit files
if {[catch {
    set root [::elcouple::kit::root $kit]
    set gds [file join $root libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    set rcfile [file join $root libs.tech magic $kit.magicrc]
    set library [file join $root libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    foreach path [list $gds $rcfile $library] {
        if {![file isfile $path]} {
            error "$path is missing"
        }
    }

    # Read the port order from the kit's library netlist
    # The product's netlist of this cell is the file written here, so the kit's own file is read.
    set channel [open $library r]
    set lines [lsearch -all -inline -regexp [split [read $channel] \n] "^\\.subckt\\s+$full\\s"]
    close $channel
    if {[llength $lines] != 1} {
        error "$library defines $full [llength $lines] times"
    }
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
} message]} {
    puts stderr "extract: $message"
    exit 1
}

# Prepare the scratch folder
set temporary [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
set folder [file join [file normalize $temporary] elcouple-extract-[pid]]
file delete -force $folder
file mkdir $folder
set log [file join $folder magic.log]

# Parse one device line of Magic's netlist
proc device {line number models} {
    set words [regexp -all -inline {\S+} $line]
    lassign $words name drain gate source bulk model
    if {[llength $words] < 6 || $model ni $models} {
        error "line $number of Magic's netlist is not a device of [join $models { or }]: $line"
    }
    set sizes {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "line $number of Magic's netlist has an unreadable parameter '$word': $line"
        }
        if {$key in {w l}} {
            if {![string is double -strict $value] || $value <= 0} {
                error "line $number of Magic's netlist has $key=$value: $line"
            }
            dict set sizes $key [format %gu [expr {$value * 1e6}]]
        } elseif {$key eq "m" && $value != 1} {
            error "line $number of Magic's netlist merges devices (m=$value): $line"
        } elseif {$key ni {ad as pd ps m}} {
            error "line $number of Magic's netlist has an unexpected parameter $key: $line"
        }
    }
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            error "line $number of Magic's netlist gives no $key: $line"
        }
    }
    return "$name $drain $gate $source $bulk $model w=[dict get $sizes w] l=[dict get $sizes l]"
}

try {
    # Run Magic on this file
    puts "extract: reading $full from $gds"
    set started [clock milliseconds]
    set ::env(ELCOUPLE_EXTRACT_FOLDER) $folder
    set ::env(ELCOUPLE_EXTRACT_CELL) $full
    set ::env(ELCOUPLE_EXTRACT_GDS) $gds
    set saved [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $rcfile [file join $here extract.tcl] < /dev/null >& $log
    } on error message {
        error "magic failed ($message), see $log"
    } finally {
        cd $saved
    }
    if {[file exists [file join $folder error.txt]]} {
        set channel [open [file join $folder error.txt] r]
        set message [string trim [read $channel]]
        close $channel
        error "magic: $message"
    }
    set raw [file join $folder magic.spice]
    if {![file isfile $raw]} {
        error "magic wrote no netlist, see $log"
    }
    puts "extract: magic took [expr {([clock milliseconds] - $started) / 1000.0}] s"

    # Report the extraction warnings
    # The cell has two VGND rails that meet only in the power grid of a placed row. Magic
    # joins them by their shared label and warns, and the netlist relies on that join.
    set channel [open $log r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^Feedback #\d+: (.*)$} $line -> warning]} {
            puts "extract: magic warns: $warning"
        }
    }
    close $channel

    # Join continuation lines with the kit reader's own statement reader
    set statements [::elcouple::kit::Statements $raw]

    # Take the one subcircuit apart
    # Every line must be read, so a capacitor, resistor or diode that Magic might write
    # stops the run instead of being dropped. Area and perimeter terms are left out,
    # because the kit's netlists give W and L alone.
    set subckt {}
    set devices {}
    set ended 0
    foreach {number line} $statements {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            if {$subckt ne ""} {
                error "Magic's netlist defines more than one subcircuit (line $number)"
            }
            if {[lindex $words 1] ne $full} {
                error "Magic's netlist defines [lindex $words 1], not $full"
            }
            set subckt [lrange $words 2 end]
        } elseif {[string equal -nocase [lindex $words 0] .ends]} {
            set ended 1
        } elseif {$subckt ne "" && !$ended && [string match -nocase X* $line]} {
            lappend devices [device $line $number $models]
        } else {
            error "line $number of Magic's netlist cannot be read: $line"
        }
    }
    if {$subckt eq "" || !$ended} {
        error "Magic's netlist has no complete subcircuit $full"
    }
    if {![llength $devices]} {
        error "Magic's netlist of $full holds no device"
    }

    # Put the ports in the kit's order
    if {[lsort $subckt] ne [lsort $ports]} {
        error "Magic's ports ($subckt) are not the kit's ($ports)"
    }

    # Write the netlist
    set text "* $full, devices extracted from the kit's GDS\n"
    append text "* Generated by netlists/extract.tcl with Magic (extract all, ext2spice lvs, no R or C),\n"
    append text "* and rewritten by rerunning that script. W and L follow the kit's netlist.\n"
    append text "* The kit's SPICE netlist leaves the sources of the output pull-down and input nfets on an\n"
    append text "* internal net that never reaches VGND.\n"
    append text "\n.subckt $full [join $ports]\n"
    append text [join $devices \n] \n
    append text ".ends\n"
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "extract: wrote [llength $devices] devices to $output"
} on error message {
    puts stderr "extract: $message"
    puts stderr "extract: the scratch folder $folder is kept"
    exit 1
}
file delete -force $folder
