# Switched-capacitor CMFB layout

set cell cmfb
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
# Kinds: pin, chan, row, band, caps, ring
set levels {
    {pin    ringbottom}
    {chan   nsource}
    {row    nmos}
    {chan   ngate}
    {chan   psource}
    {row    pmos}
    {chan   pgate}
    {band   ntap}
    {caps   caps}
    {ring   ringtop}
}
set levelOf [dict create]
set index 0
foreach level $levels {
    dict set levelOf [lindex $level 1] $index
    incr index
}

# Devices: name model w l row x left gate right
set pitch 1.6
set devices {}
proc add {name model w l row x left gate right} {
    global devices
    lappend devices [list $name $model $w $l $row $x $left $gate $right]
}

# Place the nmos row, p side mirrored onto the n side
set nmosRow {
    {dummyn0 vssa vssa vssa}
    {xmbp rbp p2 vbcm}
    {xmcp rbp p1 cmc}
    {xmvp rtp p2 vcm}
    {xmhp vcm rst outp}
    {xmop rtp p1 outp}
    {xmrst cmc rst tie}
    {xmon outn p1 rtn}
    {xmhn outn rst vcm}
    {xmvn vcm p2 rtn}
    {xmcn cmc p1 rbn}
    {xmbn vbcm p2 rbn}
    {dummyn1 vssa vssa vssa}
}
set pmosRow {
    {dummyp0 vdda vdda vdda}
    {xmvpp rtp p2b vcm}
    {xmopp rtp p1b outp}
    {xmonp outn p1b rtn}
    {xmvnp vcm p2b rtn}
    {dummyp1 vdda vdda vdda}
}
set width [expr {([llength $nmosRow] - 1) * $pitch}]

set ringWidth 0.8
set margin 2.0
set originX [expr {$ringWidth + $margin}]

set index 0
foreach entry $nmosRow {
    lassign $entry name left gate right
    add $name sg13_hv_nmos 0.5 0.45 nmos [expr {$originX + $index * $pitch}] $left $gate $right
    incr index
}

# Place the tie channel past the right dummy, outside the mirrored group
# Its 10 um gate would push the group off the cell axis, so it is kept out of the row width.
set tieLength 10
set tieGap [expr {0.415 + 0.77 + $tieLength / 2.0 + 0.19}]
set tieSpan [expr {$tieGap + $tieLength / 2.0 + 0.34}]
add xmtie sg13_hv_nmos 0.5 $tieLength nmos [expr {$originX + $width + $tieGap}] tie vdda vbcm

set offset [expr {$originX + ([llength $nmosRow] - [llength $pmosRow]) * $pitch / 2.0}]
set index 0
foreach entry $pmosRow {
    lassign $entry name left gate right
    add $name sg13_hv_pmos 1 0.4 pmos [expr {$offset + $index * $pitch}] $left $gate $right
    incr index
}

# Capacitors: name size top bottom place
# Each top plate leaves through a TopMetal1 strap to an island below it. The refresh
# capacitors sit above the narrower sense capacitors and drop their columns past the
# inner edge of them, so no column runs under another capacitor's bottom plate.
set capGap 2.4
set caps {
    {xcbcm 18.3 vbcm vssa centre}
    {xcrp 8.165 rtp rbp leftupper}
    {xcsp 5.77 outp cmc leftlower}
    {xcrn 8.165 rtn rbn rightupper}
    {xcsn 5.77 outn cmc rightlower}
}
proc capSize {place} {
    global caps
    return [lindex [lsearch -inline -index 4 $caps $place] 1]
}

# Offsets from the axis of plate edges, straps and bottom plate columns
set centreHalf [expr {[capSize centre] / 2.0 + 0.6}]
set upperInner [expr {$centreHalf + $capGap}]
set upperStrap [expr {$upperInner + 0.6 + 1.2}]
set upperPlate [expr {$upperStrap - 0.9}]
set lowerInner [expr {$upperStrap + 0.9}]
set lowerOuter [expr {$lowerInner + [capSize leftlower] + 1.2}]
set upperOuter [expr {$upperInner + [capSize leftupper] + 1.2}]
set capsWidth [expr {2 * max($lowerOuter, $upperOuter)}]

# Keep the upper straps clear of the sense capacitors' top metal
set upperRise [expr {[capSize leftlower] + 4.0}]

set rowsWidth [expr {$width + 2 * $tieSpan + 2 * $originX}]
set cellWidth [snap [expr {ceil(max($capsWidth + 4.0, $rowsWidth) / 0.4) * 0.4}]]

# Centre the rows in the cell
set shift [snap [expr {($cellWidth - 2 * $originX - $width) / 2.0}]]
set moved {}
foreach item $devices {
    lset item 5 [expr {[lindex $item 5] + $shift}]
    lappend moved $item
}
set devices $moved

# Collect terminals: net x level device
set terminals {}
foreach item $devices {
    lassign $item name model w l row x left gate right
    set rowLevel [dict get $levelOf $row]
    set dx [expr {$l / 2.0 + 0.19}]
    lappend terminals [list $left [expr {$x - $dx}] [expr {$rowLevel - 1}] $name]
    lappend terminals [list $right [expr {$x + $dx}] [expr {$rowLevel - 1}] $name]
    lappend terminals [list $gate $x [expr {$rowLevel + 1}] $name]
}

# Capacitor positions and their fixed columns
set capLevel [dict get $levelOf caps]
set axis [expr {$cellWidth / 2.0}]
set capPlaces {}
set columns {}
foreach cap $caps {
    lassign $cap name size top bottom place
    set sign [expr {[string match left* $place] ? -1 : 1}]
    set rise 0.0
    switch -glob $place {
        centre {
            set middle 0.0
            set strap [expr {$size / 2.0 - 1.2}]
            set sign -1
        }
        *upper {
            set middle [expr {$upperInner + $size / 2.0 + 0.6}]
            set strap $upperStrap
            set plate $upperPlate
            set rise $upperRise
        }
        *lower {
            set middle [expr {$lowerInner + $size / 2.0 + 0.6}]
            set strap [expr {$lowerOuter - 1.8}]
            set plate [expr {$lowerInner + 1.0}]
        }
    }
    set cx [snap [expr {$axis + $sign * $middle}]]
    set strapX [snap [expr {$axis + $sign * $strap}]]
    lappend columns [list $top $strapX {} $capLevel capstrap]
    if {$place eq "centre"} {
        set plateX {}
    } else {
        set plateX [snap [expr {$axis + $sign * $plate}]]
        lappend columns [list $bottom $plateX {} $capLevel capplate]
    }
    lappend capPlaces [list $name $size $cx $strapX $plateX $top $bottom $rise]
}

# Presence of each net on the levels
set presence [dict create]
foreach terminal $terminals {
    dict lappend presence [lindex $terminal 0] [lindex $terminal 2]
}
dict lappend presence vdda [dict get $levelOf ntap]

# Fill in the low ends of the capacitor columns
set filled {}
foreach column $columns {
    lset column 2 [lowest [lindex $column 0]]
    lappend filled $column
}
set columns $filled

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

# Pin placement along the bottom edge
set ports {outp outn cmc vcm vbcm rst p1 p1b p2 p2b vdda vssa}
set pins [dict create]

proc pinFree {net x} {
    global pins originX cellWidth
    if {$x < $originX || $x > $cellWidth - $originX} {return 0}
    dict for {other otherX} $pins {
        if {abs($otherX - $x) < 2.0 + [wide $net] + [wide $other]} {return 0}
    }
    return [expr {![conflicts $x 0 [highest $net]]}]
}

proc placePin {net x} {
    global pins columns
    set x [snap $x]
    dict set pins $net $x
    lappend columns [list $net $x 0 [highest $net] pin]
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

# Mirror a pair of pins about an axis
proc placePair {left right axis} {
    for {set step 0} {$step < 400} {incr step} {
        set distance [expr {1.0 + 0.2 * $step}]
        if {[pinFree $left [expr {$axis - $distance}]] && [pinFree $right [expr {$axis + $distance}]]} {
            placePin $left [expr {$axis - $distance}]
            placePin $right [expr {$axis + $distance}]
            return
        }
    }
    error "no pin places for $left and $right"
}

# Keep cmc on the axis with the outputs mirrored about it, so both sense capacitors see the same wiring
placePin cmc $axis
placePair outp outn $axis
placeNear vssa 0.0
placeNear vdda $cellWidth
foreach net $ports {
    if {![dict exists $pins $net]} {placeNear $net [centre $net]}
}

# Route the nets that reach several levels through their own columns
routeColumns 0.3 200 0.0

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
        pin {
            dict set levelBottom $index 0.0
            set y [expr {$ringWidth + 1.0}]
        }
        chan {
            dict set levelBottom $index $y
            set y [expr {$y + [dict get $trackCount $index] * $trackPitch}]
        }
        row {
            set tallest 0.0
            foreach item $devices {
                if {[lindex $item 4] eq $name} {set tallest [expr {max($tallest, [lindex $item 2])}]}
            }
            set y [expr {$y + 0.6}]
            dict set levelBottom $index $y
            dict set rowBase $index [snap $y]
            set y [expr {$y + $tallest + 1.0}]
        }
        band {
            set y [expr {$y + 0.6}]
            dict set levelBottom $index $y
            set y [expr {$y + 1.0}]
        }
        caps {
            set y [expr {$y + 2.0}]
            dict set levelBottom $index $y
            set tallest [expr {max([capSize centre], $upperRise + [capSize leftupper])}]
            set y [expr {$y + 3.0 + $tallest + 1.2}]
        }
        ring {
            set y [expr {$y + 1.2}]
            dict set levelBottom $index $y
            set y [expr {$y + $ringWidth}]
        }
    }
    if {$kind eq "chan"} {set y [expr {$y + 0.2}]}
    incr index
}
set cellHeight [snap $y]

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

# Draw the capacitors with their strap, island and plate contacts
set capBottom [dict get $levelBottom $capLevel]
set capY [dict create]
foreach place $capPlaces {
    lassign $place name size cx strapX plateX top bottom rise
    set plateBottom [expr {$capBottom + 3.0 + $rise}]
    set cy [snap [expr {$plateBottom + $size / 2.0 + 0.6}]]
    box values [snap [expr {$cx - $size / 2.0 - 0.6}]] [snap $plateBottom] [snap [expr {$cx - $size / 2.0 - 0.6}]] [snap $plateBottom]
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    set islandY [expr {$plateBottom - 1.0}]
    rect m5 [expr {$strapX - 0.6}] [expr {$islandY - 1.45}] [expr {$strapX + 0.6}] [expr {$islandY + 0.6}]
    rect via5 [expr {$strapX - 0.31}] [expr {$islandY - 0.31}] [expr {$strapX + 0.31}] [expr {$islandY + 0.31}]
    rect m6 [expr {$strapX - 0.9}] [expr {$islandY - 0.65}] [expr {$strapX + 0.9}] [expr {$cy - $size / 2.0 + 1.0}]
    via 4 $strapX [expr {$islandY - 1.1}]
    dict set capY $name,$top [snap [expr {$islandY - 1.1}]]
    if {$plateX ne ""} {
        via 4 $plateX [expr {$plateBottom + 0.3}]
        dict set capY $name,$bottom [snap [expr {$plateBottom + 0.3}]]
    } else {
        set decouplingTop [expr {$plateBottom + $size + 1.2}]
    }
}

# Tie the decoupling capacitor's bottom plate up into the top ring
set ringY [expr {$cellHeight - $ringWidth / 2.0}]
rect m5 [expr {$axis - 1.0}] [expr {$decouplingTop - 0.1}] [expr {$axis + 1.0}] [expr {$ringY + 0.2}]
stack $axis $ringY 1 5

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
    if {$kind eq "pin"} {lappend ys [expr {$ringWidth / 2.0}]}
    if {$kind eq "capstrap" || $kind eq "capplate"} {
        foreach place $capPlaces {
            lassign $place name size cx strapX plateX top bottom
            if {$kind eq "capstrap" && $strapX == $x} {lappend ys [dict get $capY $name,$top]}
            if {$kind eq "capplate" && $plateX == $x} {lappend ys [dict get $capY $name,$bottom]}
        }
    }
    rect m4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# Draw the tie node's cap over the rows
# The rows carry no Metal5, so the cap sits above them. Its top plate drops through
# an island to a column on the tie track, and its bottom plate runs to the right ring.
set tieSize 5.77
set nsourceLevel [expr {[dict get $levelOf nmos] - 1}]
set tieY [trackY $nsourceLevel tie]
set tieLeft [lindex [lsearch -inline -index 3 [lsearch -all -inline -index 0 $terminals tie] xmrst] 1]
set tieRight [lindex [lsearch -inline -index 3 [lsearch -all -inline -index 0 $terminals tie] xmtie] 1]
set tieX {}
for {set x [snap [expr {$tieRight - 0.6}]]} {$x > $tieLeft + 0.6} {set x [snap [expr {$x - 0.2}]]} {
    if {![conflicts $x $nsourceLevel $ntapLevel]} {
        set tieX $x
        break
    }
}
if {$tieX eq ""} {error "no column for the tie cap"}
set plateBottom [snap [expr {[dict get $levelBottom $ntapLevel] - $tieSize - 3.0}]]
set islandY [expr {$plateBottom - 1.0}]
box values [snap [expr {$tieX - $tieSize / 2.0 - 0.6}]] $plateBottom [snap [expr {$tieX - $tieSize / 2.0 - 0.6}]] $plateBottom
magic::gencell sg13g2::cap_cmim xctie w $tieSize l $tieSize
set cy [snap [expr {$plateBottom + $tieSize / 2.0 + 0.6}]]
rect m5 [expr {$tieX - 0.6}] [expr {$islandY - 1.45}] [expr {$tieX + 0.6}] [expr {$islandY + 0.6}]
rect via5 [expr {$tieX - 0.31}] [expr {$islandY - 0.31}] [expr {$tieX + 0.31}] [expr {$islandY + 0.31}]
rect m6 [expr {$tieX - 0.9}] [expr {$islandY - 0.65}] [expr {$tieX + 0.9}] [expr {$cy - $tieSize / 2.0 + 1.0}]
via 4 $tieX [expr {$islandY - 1.1}]
via 3 $tieX $tieY
rect m4 [expr {$tieX - 0.15}] $tieY [expr {$tieX + 0.15}] [expr {$islandY - 1.1}]
set ringX [expr {$cellWidth - $ringWidth / 2.0}]
rect m5 [expr {$tieX + $tieSize / 2.0}] [expr {$cy - 0.5}] [expr {$ringX + 0.2}] [expr {$cy + 0.5}]
stack $ringX $cy 1 5
puts "tie cap at x=$tieX, plate from y=$plateBottom"

# Draw the substrate ring
drawRing $cellWidth $cellHeight $ringWidth

# Draw the n-well with its tap band
set pmosLevel [dict get $levelOf pmos]
set wellBottom [expr {[dict get $rowBase $pmosLevel] - 1.2}]
set wellTop [expr {[dict get $levelBottom $ntapLevel] + 1.6}]
set wellLeft [expr {$ringWidth + 1.2}]
set wellRight [expr {$cellWidth - $ringWidth - 1.2}]
rect nwell $wellLeft $wellBottom $wellRight $wellTop
set tapBottom [dict get $levelBottom $ntapLevel]
rect nsd [expr {$wellLeft + 0.6}] $tapBottom [expr {$wellRight - 0.6}] [expr {$tapBottom + 1.0}]
rect nsc [expr {$wellLeft + 0.8}] [expr {$tapBottom + 0.32}] [expr {$wellRight - 0.8}] [expr {$tapBottom + 0.68}]
rect m1 [expr {$wellLeft + 0.7}] [expr {$tapBottom + 0.2}] [expr {$wellRight - 0.7}] [expr {$tapBottom + 0.8}]

# Flatten, so the generated cell names never meet those of another block
flatten -nolabels $cell
load $cell

# Label the pins
set index 1
foreach net $ports {
    set x [dict get $pins $net]
    set half 0.3
    if {$net eq "vdda" || $net eq "vssa"} {set half 1.0}
    rect m4 [expr {$x - $half}] 0 [expr {$x + $half}] $ringWidth
    via 3 $x [expr {$ringWidth / 2.0}] 0.4
    if {$net eq "vssa"} {stack $x [expr {$ringWidth / 2.0}] 1 4}
    box values [snap [expr {$x - $half}]] 0 [snap [expr {$x + $half}]] $ringWidth
    label $net c m4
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
