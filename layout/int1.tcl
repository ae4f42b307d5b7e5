# First integrator assembly

set root [pwd]
source $root/layout/common.tcl
set netlist analog/int1.spice
drc off

# Stop with an exit status, because Magic itself exits with 0 after a script error
proc fail {message} {
    puts stderr "int1: $message"
    exit 1
}

# Remove the last run's views, so that a failed run leaves none behind
file delete -force $root/build/gds/int1.gds $root/build/layout/int1.mag

# Read a subcircuit's ports and its subcircuit instances
proc readSubcircuit {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set ports {}
    set instances {}
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s=]+(?:=\S+)?} [lindex [split $line ";"] 0]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set found 1
        } elseif {$found && $first eq ".ends"} {
            break
        } elseif {$found && [string index $first 0] eq "x"} {
            set nodes [lsearch -all -inline -not $words *=*]
            lappend instances [list [lindex $nodes 0] [lindex $nodes end] [lrange $nodes 1 end-1]]
        }
    }
    if {!$found} {fail "no subcircuit $name in $path"}
    return [list $ports $instances]
}

# Read the port labels of a drawn cell, in the file's own units
proc readLabels {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set labels {}
    set previous {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            rlabel - flabel {set previous $words}
            port {
                if {$previous ne ""} {
                    set coordinates [lrange $previous 2 5]
                    if {[lindex $previous 2] eq "s"} {set coordinates [lrange $previous 3 6]}
                    lappend labels [list [lindex $previous end] {*}$coordinates]
                }
                set previous {}
            }
            default {set previous {}}
        }
    }
    return $labels
}

# Measure a GDS top cell in microns
# Magic grows some layers when it reads a GDS, so its own box would be 0.1 um too large.
set measure {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().dbbox()
print(layout.top_cell().name, *(f"{value:.3f}" for value in (box.left, box.bottom, box.right, box.top)))
}

# Read the netlist
lassign [readSubcircuit $root/$netlist int1] ports instances
puts "int1: [llength $ports] ports, [llength $instances] cells in $netlist"

# Read every cell's size and pins
# Each cell is read from its own GDS and written back unchanged, because some cells
# add layers to the GDS that their .mag views lack (EXTBlock over an rppd). Pin
# positions come from the .mag labels, scaled to microns by one label that Magic
# reports itself. A pin on the top edge puts its cell in the bottom row.
set cells [dict create]
gds readonly true
foreach instance $instances {
    lassign $instance name cell nets
    set mag $root/build/layout/$cell.mag
    set gds $root/build/gds/$cell.gds
    foreach path [list $mag $gds] {
        if {![file exists $path]} {fail "$cell is not drawn: $path is missing"}
    }
    if {[file mtime $mag] > [file mtime $gds] + 60} {fail "$cell has a .mag view newer than its GDS"}
    lassign [readSubcircuit $root/analog/$cell.spice $cell] cellPorts
    if {[llength $cellPorts] != [llength $nets]} {fail "$name has [llength $nets] nets for the [llength $cellPorts] ports of $cell"}
    set netOf [dict create]
    foreach port $cellPorts net $nets {dict set netOf $port $net}

    lassign [exec python3 -c $measure $gds] top left bottom width height
    if {$top ne $cell} {fail "the top cell of $gds is $top"}
    if {$left != 0 || $bottom != 0} {fail "$cell does not start at (0, 0)"}
    gds read $gds
    load $cell
    select top cell
    set labels [readLabels $mag]
    if {[llength $labels] == 0} {fail "$cell has no port labels"}
    foreach sample $labels {
        if {[llength [lsearch -all -index 0 $labels [lindex $sample 0]]] == 1} break
    }
    findlabel [lindex $sample 0]
    lassign [box values] x1 y1 x2 y2
    set scale [expr {($x2 - $x1) / double([lindex $sample 3] - [lindex $sample 1])}]
    if {abs([lindex $sample 1] * $scale - $x1) > 0.01} {fail "$cell labels do not scale to microns"}

    set pins {}
    set edges {}
    foreach label $labels {
        lassign $label port fx1 fy1 fx2 fy2
        if {![dict exists $netOf $port]} {fail "$cell labels $port, which is no port of its subcircuit"}
        set x [snap [expr {($fx1 + $fx2) * $scale / 2.0}]]
        set y1 [expr {$fy1 * $scale}]
        set y2 [expr {$fy2 * $scale}]
        if {abs($y2 - $height) < 0.01} {
            lappend edges top
        } elseif {abs($y1) < 0.01} {
            lappend edges bottom
        } else {
            fail "$cell pin $port at x=$x touches neither its top nor its bottom edge"
        }
        lappend pins [list [dict get $netOf $port] $x]
    }
    set edges [lsort -unique $edges]
    if {[llength $edges] != 1} {fail "$cell has pins on both edges"}
    foreach port $cellPorts {
        if {[lsearch -index 0 $pins [dict get $netOf $port]] < 0} {fail "$cell has no pin for $port"}
    }
    set row [expr {$edges eq "top" ? "bottom" : "top"}]
    dict set cells $name [dict create cell $cell width $width height $height row $row pins $pins]
    puts "int1: $name ($cell) $width x $height um, [llength $pins] pins, $row row"
}

# Line up the top row, in netlist order
set cellGap 2.0
set bottomHeight 0.0
set bottomNames {}
set topNames {}
dict for {name info} $cells {
    if {[dict get $info row] eq "bottom"} {
        lappend bottomNames $name
        set bottomHeight [expr {max($bottomHeight, [dict get $info height])}]
    } else {
        lappend topNames $name
    }
}
if {[llength $bottomNames] != 1} {fail "expected one cell in the bottom row, found: $bottomNames"}
set x 0.0
foreach name $topNames {
    dict set cells $name x $x
    set x [expr {$x + [dict get $cells $name width] + $cellGap}]
}

# Shift the bottom row under the top row pins it shares nets with
set bottomName [lindex $bottomNames 0]
set sum 0.0
set count 0
foreach pin [dict get $cells $bottomName pins] {
    lassign $pin net x
    if {$net eq "vdda" || $net eq "vssa"} continue
    foreach name $topNames {
        foreach other [dict get $cells $name pins] {
            if {[lindex $other 0] eq $net} {
                set sum [expr {$sum + [dict get $cells $name x] + [lindex $other 1] - $x}]
                incr count
            }
        }
    }
}
set offset [expr {$count ? max(0.0, $sum / $count) : 0.0}]
dict set cells $bottomName x [snap [expr {round($offset / 0.2) * 0.2}]]

# Collect the pins of every net: x, row, power
set netPins [dict create]
dict for {name info} $cells {
    foreach pin [dict get $info pins] {
        lassign $pin net x
        dict lappend netPins $net [list [snap [expr {[dict get $info x] + $x}]] [dict get $info row]]
    }
}
foreach port $ports {
    if {![dict exists $netPins $port]} {dict set netPins $port {}}
}

# Track order, bottom to top
# Each differential pair is mirrored about vcm in the middle of the channel, so both
# halves have the same neighbours. The references and vcm sit between the bottom plate
# and top plate nets to keep the bottom plates from coupling into the summing nodes.
set pairs {{vinp vinn} {x1p x1n}}
foreach net [lsort -dictionary [dict keys $netPins botp*]] {
    lappend pairs [list $net [string map {botp botn} $net]]
}
lappend pairs {vrefp vrefn} {topp topn} {sump sumn}

# Put the remaining nets below the pairs when they only serve the bottom row, else
# above them, with the bias nets last next to vssa. ib once lay beside p2b and took
# 27 fF from it, a kick on the OTA's bias at every phi2 edge, so the decoupled vbcm
# now faces the phase tracks, across a wider gap, and ib sits next to vssa.
set bias {vbcm cmc ib}
set placed [list vdda vcm vssa {*}$bias {*}[concat {*}$pairs]]
set below {}
set above {}
foreach net [lsort -dictionary [dict keys $netPins]] {
    if {[lsearch -exact $placed $net] >= 0} continue
    set rows [lsort -unique [lmap pin [dict get $netPins $net] {lindex $pin 1}]]
    if {$rows eq "bottom"} {lappend below $net} else {lappend above $net}
}
set order [list vdda {*}$below]
foreach pair $pairs {lappend order [lindex $pair 0]}
lappend order vcm
foreach pair [lreverse $pairs] {lappend order [lindex $pair 1]}
lappend order {*}$above {*}$bias vssa
foreach net [dict keys $netPins] {
    if {[llength [lsearch -all -exact $order $net]] != 1} {fail "net $net has no single place in the track order"}
}
foreach net $order {
    if {![dict exists $netPins $net]} {fail "the track order names $net, which int1 does not have"}
}

# Size the channel
set trackWidth 0.3
set trackPitch 0.8
set powerWidth 2.0
set edgeGap 0.6
proc widthOf {net} {
    global trackWidth powerWidth
    return [expr {$net eq "vdda" || $net eq "vssa" ? $powerWidth : $trackWidth}]
}

# Space the top plate and summing tracks further from their neighbours
# At the normal pitch the summing track picked up 20 fF from vcm alone over its length.
set quietGap 1.5
set sensitive {topp topn sump sumn vbcm}
proc gapOf {net} {
    global sensitive quietGap trackPitch trackWidth
    return [expr {[lsearch -exact $sensitive $net] >= 0 ? $quietGap : $trackPitch - $trackWidth}]
}
set trackY [dict create]
set edge [expr {$bottomHeight + $edgeGap}]
set previous {}
foreach net $order {
    if {$previous ne ""} {set edge [expr {$edge + max([gapOf $previous], [gapOf $net])}]}
    set width [widthOf $net]
    dict set trackY $net [snap [expr {$edge + $width / 2.0}]]
    set edge [expr {$edge + $width}]
    set previous $net
}
set topY [snap [expr {$edge + $edgeGap}]]
foreach name $topNames {dict set cells $name y $topY}
dict set cells $bottomName y 0.0
puts "int1: [llength $order] tracks, channel from $bottomHeight to $topY um"

# Span each track over its pins, and from the left end for a port
set spans [dict create]
foreach net $order {
    set xs {}
    foreach pin [dict get $netPins $net] {lappend xs [lindex $pin 0]}
    set half [expr {[widthOf $net] / 2.0}]
    if {[lsearch -exact $ports $net] >= 0} {lappend xs $half}
    if {[llength $xs] == 0} {fail "net $net has neither a pin nor a port"}
    set left [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + $half, $left + 1.0)}]
    dict set spans $net [list $left $right]
}

# Give both halves of a pair the same span
foreach pair $pairs {
    lassign $pair p n
    lassign [dict get $spans $p] pLeft pRight
    lassign [dict get $spans $n] nLeft nRight
    set span [list [expr {min($pLeft, $nLeft)}] [expr {max($pRight, $nRight)}]]
    dict set spans $p $span
    dict set spans $n $span
}

# Start the cell
file mkdir $root/build/layout $root/build/gds
load int1 -silent
box values 0 0 0 0

# Place the cells by their origins, which the grown layers keep off their box corners
dict for {name info} $cells {
    getcell [dict get $info cell] child 0 0 parent [dict get $info x] [dict get $info y]
    identify $name
    puts [format "int1: %s at (%.2f, %.2f)" $name [dict get $info x] [dict get $info y]]
}
select clear

# Draw the tracks
dict for {net span} $spans {
    lassign $span left right
    set y [dict get $trackY $net]
    set half [expr {[widthOf $net] / 2.0}]
    rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# Draw the stubs and their vias
# A power stub is as wide as its track, and its via is an array across the overlap.
foreach net $order {
    set y [dict get $trackY $net]
    set half [expr {[widthOf $net] / 2.0}]
    foreach pin [dict get $netPins $net] {
        lassign $pin x row
        if {$row eq "bottom"} {
            rect m2 [expr {$x - $half}] [expr {$bottomHeight - 0.4}] [expr {$x + $half}] [expr {$y + $half}]
            set cut via2
        } else {
            rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$topY + 0.4}]
            set cut via3
        }
        set inset 0.1
        if {$half > 0.5} {set inset [expr {$half - 0.2}]}
        rect $cut [expr {$x - $inset}] [expr {$y - $inset}] [expr {$x + $inset}] [expr {$y + $inset}]
    }
}

# Join the guard rings to vssa
# Metal1 runs under the vssa track up to the top row's rings, and two straps rise to it
# from the bottom row's ring at the ends of that cell.
set vssaY [dict get $trackY vssa]
set vssaHalf [expr {$powerWidth / 2.0}]
lassign [dict get $spans vssa] vssaLeft vssaRight
set right 0.0
foreach name $topNames {set right [expr {max($right, [dict get $cells $name x] + [dict get $cells $name width])}]}
rect m1 0 [expr {$vssaY - $vssaHalf}] $right $topY
set bottomLeft [dict get $cells $bottomName x]
set bottomRight [expr {$bottomLeft + [dict get $cells $bottomName width]}]
foreach x [list $bottomLeft [expr {$bottomRight - 1.0}]] {
    rect m1 $x [expr {$bottomHeight - 0.3}] [expr {$x + 1.0}] $vssaY
}
set stubs {}
foreach pin [dict get $netPins vssa] {
    if {[lindex $pin 1] eq "bottom"} {lappend stubs [lindex $pin 0]}
}
for {set x [expr {$vssaLeft + 1.0}]} {$x < min($vssaRight, $right) - 1.0} {set x [expr {$x + 8.0}]} {
    set clear 1
    foreach stub $stubs {
        if {abs($stub - $x) < $vssaHalf + 0.8} {set clear 0}
    }
    if {!$clear} continue
    rect m2 [expr {$x - 0.3}] [expr {$vssaY - 0.6}] [expr {$x + 0.3}] [expr {$vssaY + 0.6}]
    rect via1 [expr {$x - 0.1}] [expr {$vssaY - 0.4}] [expr {$x + 0.1}] [expr {$vssaY + 0.4}]
    rect via2 [expr {$x - 0.1}] [expr {$vssaY - 0.4}] [expr {$x + 0.1}] [expr {$vssaY + 0.4}]
}

# Label the ports at the channel's left end
set index 1
foreach port $ports {
    set y [dict get $trackY $port]
    set half [expr {[widthOf $port] / 2.0}]
    box values 0 [snap [expr {$y - $half}]] [snap [expr {max(1.0, 2 * $half)}]] [snap [expr {$y + $half}]]
    label $port c m3
    port make $index
    incr index
}

# Write the cell
gds write $root/build/gds/int1.gds
save $root/build/layout/int1.mag
lassign [exec python3 -c $measure $root/build/gds/int1.gds] top x1 y1 x2 y2
puts [format "int1: spans (%.2f, %.2f) to (%.2f, %.2f) um, %.0f um2" $x1 $y1 $x2 $y2 [expr {($x2 - $x1) * ($y2 - $y1)}]]
quit -noprompt
