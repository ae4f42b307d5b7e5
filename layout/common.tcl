# Layout helpers shared by the drawn cells

# Geometry in microns on the 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {level x y {pad 0.3}} {
    set metals {m1 m2 m3 m4 m5}
    set half [expr {$pad / 2.0}]
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect [lindex $metals $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked contacts stand alone, so their pads are sized for the minimum metal area
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y 0.4
    }
}

# Levels a net reaches, from the caller's presence table
proc lowest {net} {
    global presence
    return [tcl::mathfunc::min {*}[dict get $presence $net]]
}

proc highest {net} {
    global presence
    return [tcl::mathfunc::max {*}[dict get $presence $net]]
}

# Mean x of a net's terminals, and its pin width
proc centre {net} {
    global terminals
    set sum 0.0
    set count 0
    foreach terminal $terminals {
        if {[lindex $terminal 0] eq $net} {
            set sum [expr {$sum + [lindex $terminal 1]}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

proc wide {net} {
    return [expr {$net eq "vdda" || $net eq "vssa"}]
}

# Centre of a net's track in a channel level
proc trackY {level net} {
    global tracks levelBottom trackPitch
    set track [lindex [dict get $tracks $level $net] 0]
    return [snap [expr {[dict get $levelBottom $level] + ($track + 0.5) * $trackPitch}]]
}

# Assign channel tracks by the left-edge rule
# Returns the tracks of each channel level (net to track, left, right) and their counts.
proc leftEdgeTracks {levels terminals columns} {
    set tracks [dict create]
    set trackCount [dict create]
    set index 0
    foreach level $levels {
        if {[lindex $level 0] ne "chan"} {
            incr index
            continue
        }
        set spans [dict create]
        foreach terminal $terminals {
            lassign $terminal net x terminalLevel
            if {$terminalLevel == $index} {dict lappend spans $net $x}
        }
        foreach column $columns {
            lassign $column net x low high
            if {$low <= $index && $index <= $high && [dict exists $spans $net]} {
                dict lappend spans $net $x
            }
        }
        set intervals {}
        dict for {net xs} $spans {
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]

            # Stretch short tracks to the minimum Metal3 area
            if {$right - $left < 0.6} {
                set middle [expr {($left + $right) / 2.0}]
                set left [expr {$middle - 0.3}]
                set right [expr {$middle + 0.3}]
            }
            lappend intervals [list $net $left $right]
        }
        set ends {}
        foreach interval [lsort -real -index 1 $intervals] {
            lassign $interval net left right
            set chosen -1
            for {set track 0} {$track < [llength $ends]} {incr track} {
                if {[lindex $ends $track] + 0.3 <= $left} {
                    set chosen $track
                    break
                }
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $right
            } else {
                lset ends $chosen $right
            }
            dict set tracks $index $net [list $chosen $left $right]
        }
        dict set trackCount $index [llength $ends]
        incr index
    }
    return [list $tracks $trackCount]
}

# Route the nets that reach several levels through their own columns
# Each column is searched for on a grid of pitch, outward from the net's centre,
# keeping margin clear of the cell's sides.
proc routeColumns {pitch steps margin} {
    global columns presence originX cellWidth
    set columnNets {}
    foreach column $columns {lappend columnNets [lindex $column 0]}
    foreach net [lsort [dict keys $presence]] {
        if {[lsearch $columnNets $net] >= 0} continue
        if {[lowest $net] == [highest $net]} continue
        set preferred [centre $net]
        set placed 0
        for {set step 0} {$step < $steps} {incr step} {
            foreach sign {1 -1} {
                set x [snap [expr {round($preferred / $pitch) * $pitch + $sign * $step * $pitch}]]
                if {$x < $originX + $margin || $x > $cellWidth - $originX - $margin} continue
                if {![conflicts $x [lowest $net] [highest $net]]} {
                    lappend columns [list $net $x [lowest $net] [highest $net] free]
                    set placed 1
                    break
                }
            }
            if {$placed} break
        }
        if {!$placed} {error "no column for $net"}
    }
}

# Draw the substrate ring
# The diffusion is drawn 30 nm inside the cell edge, where the pSD implant that Magic
# grows around it ends. The ring metal reaches the edge, so the cell spans exactly
# (0, 0) to its width and height in both the .mag and the GDS.
proc drawRing {cellWidth cellHeight ringWidth} {
    set ringTop [expr {$cellHeight - $ringWidth}]
    set edge 0.03
    set far [expr {$cellWidth - $edge}]
    set high [expr {$cellHeight - $edge}]
    foreach {x1 y1 x2 y2} [list $edge $edge $far $ringWidth $edge $ringTop $far $high \
            $edge $edge $ringWidth $high [expr {$cellWidth - $ringWidth}] $edge $far $high] {
        rect psd $x1 $y1 $x2 $y2
    }
    set inset 0.22
    foreach {x1 y1 x2 y2} [list $inset $inset [expr {$cellWidth - $inset}] [expr {$ringWidth - $inset}] \
            $inset [expr {$ringTop + $inset}] [expr {$cellWidth - $inset}] [expr {$cellHeight - $inset}] \
            $inset $inset [expr {$ringWidth - $inset}] [expr {$cellHeight - $inset}] \
            [expr {$cellWidth - $ringWidth + $inset}] $inset [expr {$cellWidth - $inset}] [expr {$cellHeight - $inset}]] {
        rect psc $x1 $y1 $x2 $y2
    }
    set inner [expr {$ringWidth - 0.12}]
    foreach {x1 y1 x2 y2} [list 0 0 $cellWidth $inner 0 [expr {$cellHeight - $inner}] $cellWidth $cellHeight \
            0 0 $inner $cellHeight [expr {$cellWidth - $inner}] 0 $cellWidth $cellHeight] {
        rect m1 $x1 $y1 $x2 $y2
    }
}
