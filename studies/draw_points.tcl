#!/usr/bin/env tclsh
# Draw the study points

# Seeds are fixed per study so that every run draws the same validation points
set seeds {lpflow_isobufsrc_8 8101 lpflow_clkbufkapwr_4 4102}

set here [file dirname [file normalize [info script]]]
set steps 8
set reach 1.5
set count 12

# Keep each drawn arrival this far from any development point, in transition times
set margin 0.02

foreach {cell seed} $seeds {
    set grid {}
    for {set step -$steps} {$step <= $steps} {incr step} {
        lappend grid [expr {$reach * $step / double($steps)}]
    }

    # Draw validation arrivals uniformly, rejecting those near the grid
    expr {srand($seed)}
    set drawn {}
    while {[llength $drawn] < $count} {
        set arrival [expr {$reach * (2.0 * rand() - 1.0)}]
        set near 0
        foreach point $grid {
            if {abs($arrival - $point) < $margin} {
                set near 1
            }
        }
        if {!$near} {
            lappend drawn [format %.4f $arrival]
        }
    }

    set path [file join $here $cell.points.csv]
    set channel [open $path w]
    puts $channel "set,point,arrival"
    set index 0
    foreach arrival $grid {
        puts $channel "development,$index,[format %.4f $arrival]"
        incr index
    }
    set index 0
    foreach arrival $drawn {
        puts $channel "validation,$index,$arrival"
        incr index
    }
    close $channel
    puts "draw_points: $path, seed $seed"
}
