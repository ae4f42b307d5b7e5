# First integrator switches layout

set cell int1_switches
set root [pwd]
source $root/layout/common.tcl
random seed 4
drc off

# Device generator wrapper
# Each instance is generated away from the cell, because Magic refuses to place a copy
# exactly on top of another, then moved so that its origin (the gate centre) lands on (x, y).
set spare 0
set extents [dict create]
proc device {name model w l x y} {
    global spare extents drawing
    incr spare
    box values [expr {-100.0 - 10 * $spare}] -100 [expr {-100.0 - 10 * $spare}] -100
    magic::gencell sg13g2::$model $name w $w l $l nf 1 botc 0
    set child [instance list celldef $name]
    if {![dict exists $extents $child]} {
        load $child
        select top cell
        dict set extents $child [box values]
        load $drawing
    }
    set inner [dict get $extents $child]
    select cell $name
    move to [snap [expr {$x + [lindex $inner 0]}]] [snap [expr {$y + [lindex $inner 1]}]]
    select clear
}

# Level plan, bottom to top
set levels {
    {ring   ringbottom}
    {chan   nsource}
    {row    nmos}
    {chan   ngate}
    {chan   psource}
    {band   ntapbottom}
    {row    pmos}
    {chan   pgate}
    {band   ntap}
    {pin    ringtop}
}
set levelOf [dict create]
set index 0
foreach level $levels {
    dict set levelOf [lindex $level 1] $index
    incr index
}

# Device rows
# Each entry is name w left gate right, with an optional length that replaces the
# row's own. A slice puts its p side on the left and mirrors it onto the n side,
# with the select latch in between.
proc slice {k} {
    set nmos [list \
        [list xinp$k 2 vinp p1d botp$k] \
        [list xsp$k 4 botp$k p2d refp$k] \
        [list xmpn$k 4 refp$k hb$k vrefn] \
        [list xli$k 0.5 sel$k p1 lat$k] \
        [list xlf$k 0.5 lat$k p1b hold$k] \
        [list xlb$k 0.5 hold$k hb$k vssa] \
        [list xla$k 0.5 vssa lat$k hb$k] \
        [list xmnn$k 4 vrefn hold$k refn$k] \
        [list xsn$k 4 refn$k p2d botn$k] \
        [list xinn$k 2 botn$k p1d vinn]]
    set pmos [list \
        [list xinpp$k 4 vinp p1db botp$k] \
        [list xspp$k 8 botp$k p2db refp$k] \
        [list xmpp$k 8 refp$k hb$k vrefp] \
        [list xlip$k 1 sel$k p1b lat$k] \
        [list xlfp$k 1 lat$k p1 hold$k] \
        [list xlbp$k 1 hold$k hb$k vdda] \
        [list xlap$k 1 vdda lat$k hb$k] \
        [list xmnp$k 8 vrefp hold$k refn$k] \
        [list xsnp$k 8 refn$k p2db botn$k] \
        [list xinnp$k 4 botn$k p1db vinn]]
    return [list $nmos $pmos]
}

set nmosRow [list {dummyn0 2 vssa vssa vssa}]
set pmosRow [list {dummyp0 4 vdda vdda vdda}]
for {set unit 0} {$unit < 7} {incr unit} {
    lassign [slice $unit] nmos pmos
    set nmosRow [concat $nmosRow $nmos]
    set pmosRow [concat $pmosRow $pmos]
}

# Shared top-plate and reset switches and the limiters, mirrored about the inverter, behind a dummy
# The limiters have no pmos partner, so dummies hold their places in the pmos row.
lappend nmosRow {dummyn1 2 vssa vssa vssa} \
    {xlimpa 2 outn sump sump 0.5} {xlimpb 2 sump outn outn 0.5} \
    {xrsp 2 outn rst sump} {xtsp 8 sump p2 topp} {xtvp 2 topp p1 vcm} \
    {xinv_rst 0.5 rstb rst vssa} \
    {xtvn 2 vcm p1 topn} {xtsn 8 topn p2 sumn} {xrsn 2 sumn rst outp} \
    {xlimnb 2 outp outp sumn 0.5} {xlimna 2 sumn sumn outp 0.5} \
    {dummyn2 2 vssa vssa vssa}
lappend pmosRow {dummyp1 4 vdda vdda vdda} \
    {dummyp3 4 vdda vdda vdda} {dummyp4 4 vdda vdda vdda} \
    {xrspp 4 outn rstb sump} {xtspp 16 sump p2b topp} {xtvpp 4 topp p1b vcm} \
    {xinv_rstp 1 rstb rst vdda} \
    {xtvnp 4 vcm p1b topn} {xtsnp 16 topn p2b sumn} {xrsnp 4 sumn rstb outp} \
    {dummyp5 4 vdda vdda vdda} {dummyp6 4 vdda vdda vdda} \
    {dummyp2 4 vdda vdda vdda}

set pitch 1.6
set ringWidth 0.8

# Leave room inside the ring for the side strips of the n-tap ring
set margin 4.0
set originX [expr {$ringWidth + $margin}]
set devices {}
foreach {row model rowLength entries} [list nmos sg13_hv_nmos 0.45 $nmosRow pmos sg13_hv_pmos 0.4 $pmosRow] {
    set index 0
    foreach entry $entries {
        lassign $entry name w left gate right l
        if {$l eq ""} {set l $rowLength}
        lappend devices [list $name $model $w $l $row [expr {$originX + $index * $pitch}] $left $gate $right]
        incr index
    }
}
set width [expr {([llength $nmosRow] - 1) * $pitch}]

# Leave room on the right for the mirrored pins of the shared switches
set cellWidth [snap [expr {$width + 2 * $originX + 3.2}]]

# Terminal offset of a generated device from its gate centre
proc sourceOffset {l} {
    return [expr {$l / 2.0 + 0.19}]
}

# Collect terminals: net x level device
set terminals {}
foreach item $devices {
    lassign $item name model w l row x left gate right
    set below [dict get $levelOf [dict get {nmos nsource pmos psource} $row]]
    set above [dict get $levelOf [dict get {nmos ngate pmos pgate} $row]]
    set dx [sourceOffset $l]
    lappend terminals [list $left [expr {$x - $dx}] $below $name]
    lappend terminals [list $right [expr {$x + $dx}] $below $name]
    lappend terminals [list $gate $x $above $name]
}

# Presence of each net on the levels
set presence [dict create]
foreach terminal $terminals {
    dict lappend presence [lindex $terminal 0] [lindex $terminal 2]
}
dict lappend presence vdda [dict get $levelOf ntap]

set columns {}
proc conflicts {x low high} {
    global columns
    foreach column $columns {
        lassign $column net cx clow chigh
        if {abs($cx - $x) < 0.6 && $low <= $chigh && $clow <= $high} {
            return 1
        }
    }
    return 0
}

# Pin placement along the top edge
set ports {vinp vinn vrefp vrefn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 rst
    p1 p1b p1d p1db p2 p2b p2d p2db botp0 botp1 botp2 botp3 botp4 botp5 botp6
    botn0 botn1 botn2 botn3 botn4 botn5 botn6 topp topn sump sumn outp outn vdda vssa}
set topLevel [dict get $levelOf ringtop]
set pins [dict create]

proc pinFree {net x} {
    global pins originX cellWidth topLevel
    if {$x < $originX || $x > $cellWidth - $originX} {return 0}
    dict for {other otherX} $pins {
        if {abs($otherX - $x) < 2.0 + [wide $net] + [wide $other]} {return 0}
    }
    return [expr {![conflicts $x [lowest $net] $topLevel]}]
}

proc placePin {net x} {
    global pins columns topLevel
    set x [snap $x]
    dict set pins $net $x
    lappend columns [list $net $x [lowest $net] $topLevel pin]
}

proc placeNear {net preferred} {
    for {set step 0} {$step < 1000} {incr step} {
        foreach sign {-1 1} {
            set x [snap [expr {round($preferred / 0.2) * 0.2 + $sign * $step * 0.2}]]
            if {[pinFree $net $x]} {
                placePin $net $x
                return
            }
        }
    }
    error "no pin place for $net"
}

# Mirror a pair of pins about an axis, as near to the loads of the left one as possible
proc placePair {left right axis} {
    set preferred [expr {max(1.0, round(($axis - [centre $left]) / 0.2) * 0.2)}]
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {-1 1} {
            set distance [expr {$preferred + $sign * 0.2 * $step}]
            if {$distance < 1.0} continue
            if {[pinFree $left [expr {$axis - $distance}]] && [pinFree $right [expr {$axis + $distance}]]} {
                placePin $left [expr {$axis - $distance}]
                placePin $right [expr {$axis + $distance}]
                return
            }
        }
    }
    error "no pin places for $left and $right"
}

# Place each unit's pins over its slice, then the shared switches' pins about the inverter
for {set unit 0} {$unit < 7} {incr unit} {
    set axis [expr {$originX + (5.5 + 10 * $unit) * $pitch}]
    placePin sel$unit $axis
    placePair botp$unit botn$unit $axis
}
set axis [lindex [lsearch -inline -index 0 $devices xinv_rst] 5]
placePin vcm $axis
placePair topp topn $axis
placePair sump sumn $axis
placePair outn outp $axis

# Place the remaining pins near their loads
placeNear vssa 0.0
placeNear vdda $cellWidth
foreach net $ports {
    if {![dict exists $pins $net]} {placeNear $net [centre $net]}
}

# Place the select latches' columns apart
# The latch inverter is of minimum size. With its input and select columns 0.6 and
# 0.7 um from its output's, a select edge lifted hb 0.40 V past VDDA at ff_cold, so
# lat and hb sit 1.2 um either side of the select pin. The lat tracks then still
# lie between the p1 and p1b tracks, which run the width of the cell.
set latchSpacing 1.2
for {set unit 0} {$unit < 7} {incr unit} {
    set axis [dict get $pins sel$unit]
    set hb [expr {$axis + $latchSpacing}]
    foreach {net x} [list lat$unit [expr {$axis - $latchSpacing}] hb$unit $hb] {
        set x [snap $x]
        if {[conflicts $x [lowest $net] [highest $net]]} {error "no column for $net at $x"}
        lappend columns [list $net $x [lowest $net] [highest $net] free]
    }

    # Keep hold as far from hb, as near its loads as the other columns allow
    set net hold$unit
    set preferred [expr {round([centre $net] / 0.3) * 0.3}]
    set placed 0
    for {set step 0} {$step < 40 && !$placed} {incr step} {
        foreach sign {1 -1} {
            set x [snap [expr {$preferred + $sign * $step * 0.3}]]
            if {abs($x - $hb) >= $latchSpacing && ![conflicts $x [lowest $net] [highest $net]]} {
                lappend columns [list $net $x [lowest $net] [highest $net] free]
                set placed 1
                break
            }
        }
    }
    if {!$placed} {error "no column for $net"}
}

# Route the other nets that reach several levels through their own columns
routeColumns 0.3 400 0.0

# Assign channel tracks by the left-edge rule
lassign [leftEdgeTracks $levels $terminals $columns] tracks trackCount

# Stack the levels bottom to top
set trackPitch 0.6
set levelBottom [dict create]
set rowBase [dict create]
set y 0.0
set index 0
foreach level $levels {
    lassign $level kind name
    switch $kind {
        ring {
            dict set levelBottom $index 0.0
            set y [expr {$ringWidth + 1.0}]
        }
        chan {
            dict set levelBottom $index $y
            set y [expr {$y + [dict get $trackCount $index] * $trackPitch + 0.2}]
        }
        row {
            set tallest 0.0
            foreach item $devices {
                if {[lindex $item 4] eq $name} {set tallest [expr {max($tallest, [lindex $item 2])}]}
            }
            set y [expr {$y + 1.0}]
            dict set levelBottom $index $y
            dict set rowBase $index [snap $y]
            set y [expr {$y + $tallest + 1.0}]
        }
        band {
            set y [expr {$y + 0.4}]
            dict set levelBottom $index $y
            set y [expr {$y + 1.0}]
        }
        pin {
            set y [expr {$y + 1.8}]
            dict set levelBottom $index $y
            set y [expr {$y + $ringWidth}]
        }
    }
    incr index
}
set cellHeight [snap $y]
set pinY [snap [expr {$cellHeight - $ringWidth / 2.0}]]

# Start the cell
puts "drawing $cell: [llength $devices] transistors, [llength $columns] columns"
set drawing ${cell}_draw
load $drawing
box values 0 0 0 0

# Draw the devices
foreach item $devices {
    lassign $item name model w l row x
    set base [dict get $rowBase [dict get $levelOf $row]]
    device $name $model $w $l $x [expr {$base + $w / 2.0}]
}

# Draw the stubs from the device terminals to their tracks
foreach terminal $terminals {
    lassign $terminal net x level name
    set target [trackY $level $net]
    set item [lsearch -inline -index 0 $devices $name]
    set w [lindex $item 2]
    set base [dict get $rowBase [dict get $levelOf [lindex $item 4]]]
    set middle [expr {$base + $w / 2.0}]
    if {$target < $middle} {
        rect m2 [expr {$x - 0.1}] $target [expr {$x + 0.1}] $middle
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$middle + $w / 2.0}] [expr {$x + 0.1}] $target
    }
    via 2 $x $target
}

# Draw the tracks
dict for {level nets} $tracks {
    dict for {net span} $nets {
        lassign $span track left right
        set y [trackY $level $net]
        rect m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
}

# Draw the columns and their contacts
set ntapLevel [dict get $levelOf ntap]
foreach column $columns {
    lassign $column net x low high kind
    set ys {}
    for {set level $low} {$level <= $high} {incr level} {
        if {[dict exists $tracks $level $net]} {
            set y [trackY $level $net]
            via 3 $x $y
            lappend ys $y
        }
        if {$level == $ntapLevel && $net eq "vdda"} {
            set y [snap [expr {[dict get $levelBottom $level] + 0.5}]]
            stack $x $y 1 4
            lappend ys $y
        }
    }
    if {$kind eq "pin"} {lappend ys $pinY}
    rect m4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# Draw the substrate ring
drawRing $cellWidth $cellHeight $ringWidth
set ringTop [expr {$cellHeight - $ringWidth}]

# Draw the n-well with its tap ring
# The ring runs below the pmos row as well, because the tallest pmos would otherwise
# sit more than 20 um from a tie (LU.a).
set bottomLevel [dict get $levelOf ntapbottom]
set tapBottom [dict get $levelBottom $bottomLevel]
set tapTop [expr {[dict get $levelBottom $ntapLevel] + 1.0}]
set wellLeft [expr {$ringWidth + 1.2}]
set wellRight [expr {$cellWidth - $ringWidth - 1.2}]
rect nwell $wellLeft [expr {$tapBottom - 0.6}] $wellRight [expr {$tapTop + 0.6}]
set tapLeft [expr {$wellLeft + 0.6}]
set tapRight [expr {$wellRight - 0.6}]
foreach {x1 y1 x2 y2} [list $tapLeft $tapBottom $tapRight [expr {$tapBottom + 1.0}] \
        $tapLeft [expr {$tapTop - 1.0}] $tapRight $tapTop \
        $tapLeft $tapBottom [expr {$tapLeft + 1.0}] $tapTop \
        [expr {$tapRight - 1.0}] $tapBottom $tapRight $tapTop] {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]
    rect m1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Flatten, so the generated cell names never meet those of another block
flatten -nolabels $cell
load $cell

# Label the pins
set index 1
foreach net $ports {
    set x [dict get $pins $net]
    set half 0.3
    if {$net eq "vdda" || $net eq "vssa"} {set half 1.0}
    rect m2 [expr {$x - $half}] $ringTop [expr {$x + $half}] $cellHeight
    if {$net eq "vssa"} {
        stack $x $pinY 1 4
    } else {
        stack $x $pinY 2 4
    }
    box values [snap [expr {$x - $half}]] [snap $ringTop] [snap [expr {$x + $half}]] $cellHeight
    label $net c m2
    port make $index
    puts "pin $net x=$x"
    incr index
}

# Write the cell
file mkdir $root/build/layout $root/build/gds
select top cell
puts "cell $cell spans [box values] um"
gds write $root/build/gds/$cell.gds
save $root/build/layout/$cell.mag
quit -noprompt
