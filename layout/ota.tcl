# First integrator OTA layout

set cell ota
set root [pwd]
source $root/layout/common.tcl
drc off

# Device generator wrapper
# Each instance is generated away from the cell, because Magic refuses to place a copy
# on top of another, then moved so that its origin lands on (x, y).
set spare 0
set extents [dict create]
proc device {name model w l x y} {
    global spare extents drawing
    incr spare
    box values [expr {-100.0 - 10 * $spare}] -100 [expr {-100.0 - 10 * $spare}] -100
    if {$model eq "rppd"} {
        magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    } else {
        magic::gencell sg13g2::$model $name w $w l $l nf 1 botc 0
    }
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
# The input pair sits at the bottom, next to the sinks, to keep the folding nodes short.
set levels {
    {pin  ringbottom}
    {chan p3s} {row p3} {chan p3g}
    {band taptail}
    {gap  wells}
    {chan n1s} {row n1} {chan n1g}
    {band tapvssa}
    {chan n2s} {row n2} {chan n2g}
    {band tapvddalow}
    {chan p1s} {row p1} {chan p1g}
    {band tapvddamid}
    {chan p2s} {row p2} {chan p2g}
    {band tapvdda}
    {chan rs} {row res} {chan rt}
    {caps caps}
    {ring ringtop}
}
set levelOf [dict create]
set index 0
foreach level $levels {
    dict set levelOf [lindex $level 1] $index
    incr index
}

# Row contents
# A pair is {count A B} or {count A B split}, with count fingers on each half of the row.
# The left half runs ABBA outward from the axis, and the right half mirrors it with
# A and B exchanged, so each pair is mirrored about the axis and shares its centroid.
# A split pair keeps A on the left and B on the right. It is used where mismatch
# barely reaches the input, because interleaved nets need tracks across the whole row.
# Fingers are {name model w l left gate right}.
proc finger {name model w l left gate right} {
    return [list $name $model $w $l $left $gate $right]
}

set rows [dict create]
dict set rows n1 {
    dummy {sg13_hv_nmos 16 4 vssa}
    centre {{xmsdiode sg13_hv_nmos 8 4 nsink nsink vssa}}
    pairs {
        {9 {xmsinka sg13_hv_nmos 16 4 folda nsink vssa} {xmsinkb sg13_hv_nmos 16 4 foldb nsink vssa}}
    }
}
dict set rows n2 {
    dummy {sg13_hv_nmos 1.5 0.6 vssa}
    centre {
        {xmref sg13_hv_nmos 2 2 ib ib vssa}
        {xmpref sg13_hv_nmos 2 2 pbias ib vssa}
        {xmpcsink sg13_hv_nmos 2 2 pcasc ib vssa}
        {xmabpsink sg13_hv_nmos 2 2 abp ib vssa}
        {xmcdiode sg13_hv_nmos 0.5 2.5 ncasc ncasc vssa}
        {xmcmrep sg13_hv_nmos 2 1 vbcm vbcm vssa}
        {xmabn1 sg13_hv_nmos 1.5 0.6 abn1 abn1 vssa}
        {xmabn2 sg13_hv_nmos 1.25 0.5 abn abn abn1}
        {xmabn2 sg13_hv_nmos 1.25 0.5 abn abn abn1}
        {xhabn sg13_hv_nmos 1 0.45 abn hold vssa}
    }
    pairs {
        {2 {xmcmdrv sg13_hv_nmos 2 1 pcm cmc vssa} {xmcmdrv sg13_hv_nmos 2 1 pcm cmc vssa} split}
        {4 {xmncasa sg13_hv_nmos 2.5 0.5 ya ncasc folda} {xmncasb sg13_hv_nmos 2.5 0.5 yb ncasc foldb} split}
        {4 {xmfna sg13_hv_nmos 1.25 0.5 xa abn ya} {xmfnb sg13_hv_nmos 1.25 0.5 xb abn yb} split}
        {10 {xmoutna sg13_hv_nmos 1.5 0.6 outp ya vssa} {xmoutnb sg13_hv_nmos 1.5 0.6 outn yb vssa} split}
        {1 {xhya sg13_hv_nmos 1 0.45 ya hold vssa} {xhyb sg13_hv_nmos 1 0.45 yb hold vssa} split}
    }
}
dict set rows p1 {
    dummy {sg13_hv_pmos 10 2 vdda}
    centre {
        {xmpdiode sg13_hv_pmos 10 2 pbias pbias vdda}
        {xmsrc1 sg13_hv_pmos 10 2 nsink pbias vdda}
        {xmsrc2 sg13_hv_pmos 10 2 ncasc pbias vdda}
        {xmsrc3 sg13_hv_pmos 10 2 vbcm pbias vdda}
        {xmabnsrc sg13_hv_pmos 10 2 abn pbias vdda}
    }
    pairs {
        {2 {xmcmdiode sg13_hv_pmos 10 2 pcm pcm vdda} {xmcmdiode sg13_hv_pmos 10 2 pcm pcm vdda} split}
        {2 {xminja sg13_hv_pmos 10 2 folda pcm vdda} {xminjb sg13_hv_pmos 10 2 foldb pcm vdda}}
        {8 {xmpsrca sg13_hv_pmos 10 2 psa pbias vdda} {xmpsrcb sg13_hv_pmos 10 2 psb pbias vdda}}
        {8 {xmtail sg13_hv_pmos 10 2 tail pbias vdda} {xmtail sg13_hv_pmos 10 2 tail pbias vdda} split}
    }
}
dict set rows p2 {
    dummy {sg13_hv_pmos 5 0.5 vdda}
    centre {
        {xmpcdiode sg13_hv_pmos 1 1.2 pcasc pcasc vdda}
        {xmabp1 sg13_hv_pmos 5 0.5 abp1 abp1 vdda}
        {xmabp2 sg13_hv_pmos 2.5 0.5 abp abp abp1}
        {xhabp sg13_hv_pmos 1 0.4 abp holdb vdda}
    }
    pairs {
        {4 {xmpcasa sg13_hv_pmos 5 0.5 xa pcasc psa} {xmpcasb sg13_hv_pmos 5 0.5 xb pcasc psb} split}
        {4 {xmfpa sg13_hv_pmos 2.5 0.5 ya abp xa} {xmfpb sg13_hv_pmos 2.5 0.5 yb abp xb} split}
        {10 {xmoutpa sg13_hv_pmos 5 0.5 outp xa vdda} {xmoutpb sg13_hv_pmos 5 0.5 outn xb vdda} split}
        {1 {xhxa sg13_hv_pmos 1 0.4 xa holdb vdda} {xhxb sg13_hv_pmos 1 0.4 xb holdb vdda} split}
    }
}
dict set rows p3 {
    dummy {sg13_hv_pmos 12.5 0.9 tail}
    centre {}
    pairs {
        {6 {xminp sg13_hv_pmos 12.5 0.9 folda inp tail} {xminn sg13_hv_pmos 12.5 0.9 foldb inn tail}}
    }
}
dict set rows res {
    dummy {}
    centre {}
    pairs {
        {1 {xrzya rppd 1 24 outp rya {}} {xrzyb rppd 1 24 outn ryb {}}}
        {1 {xrzxa rppd 1 24 outp rxa {}} {xrzxb rppd 1 24 outn rxb {}}}
    }
}

# Expand a row into fingers, left to right, with their x from the axis
# A finger of length l takes l + 1.2 um, which leaves 0.5 um between diffusions.
proc span {item} {
    if {[lindex $item 1] eq "rppd"} {return 3.0}
    return [expr {[lindex $item 3] + 1.2}]
}

proc expand {row} {
    global rows
    set spec [dict get $rows $row]
    set left {}
    set right {}
    foreach pair [dict get $spec pairs] {
        lassign $pair count a b mode
        set pattern {0 1 1 0}
        if {$mode eq "split"} {set pattern {0}}
        for {set k 0} {$k < $count} {incr k} {
            if {[lindex $pattern [expr {$k % [llength $pattern]}]] == 0} {
                lappend left $a
                lappend right $b
            } else {
                lappend left $b
                lappend right $a
            }
        }
    }
    set dummy [dict get $spec dummy]
    if {$dummy ne ""} {
        lassign $dummy model w l rail
        set item [list dummy $model $w $l $rail $rail $rail]
        lappend left $item
        lappend right $item
    }

    # Centre block across the axis, then each half outward from its edges
    set centre [dict get $spec centre]
    set block 0.0
    foreach item $centre {set block [expr {$block + [span $item]}]}
    set placed {}
    set x [expr {-$block / 2.0}]
    foreach item $centre {
        lappend placed [list {*}$item $row [expr {$x + [span $item] / 2.0}]]
        set x [expr {$x + [span $item]}]
    }
    foreach side {-1 1} list [list $left $right] {
        set x [expr {$block / 2.0}]
        foreach item $list {

            # Swap drain and source on the right, so that its wiring mirrors the left
            if {$side > 0 && [lindex $item 1] ne "rppd"} {
                set item [lreplace $item 4 6 [lindex $item 6] [lindex $item 5] [lindex $item 4]]
            }
            lappend placed [list {*}$item $row [expr {$side * ($x + [span $item] / 2.0)}]]
            set x [expr {$x + [span $item]}]
        }
    }
    return [lsort -real -index 8 $placed]
}

set devices {}
set counter 0
foreach row [dict keys $rows] {
    foreach item [expand $row] {
        incr counter
        lassign $item name model w l left gate right row x
        lappend devices [list ${name}_$counter $model $w $l $row $x $left $gate $right]
    }
}

# Capacitors: name top bottom, left to right
set caps {
    {xccxa xa rxa}
    {xccya ya rya}
    {xccyb yb ryb}
    {xccxb xb rxb}
}
set capSize 16.3
set capPitch [expr {$capSize + 1.2 + 3.0}]

# Cell width from the widest row
set ringWidth 0.8
set margin 2.0
set originX [expr {$ringWidth + $margin}]
set widest 0.0
foreach item $devices {
    set widest [expr {max($widest, abs([lindex $item 5]) + 3.0)}]
}
set widest [expr {max($widest, 2 * $capPitch)}]
set cellWidth [snap [expr {ceil((2 * $widest + 2 * $originX + 8.0) / 0.4) * 0.4}]]
set axis [expr {$cellWidth / 2.0}]
set moved {}
foreach item $devices {
    lset item 5 [snap [expr {[lindex $item 5] + $axis}]]
    lappend moved $item
}
set devices $moved

# Collect terminals: net x level device end
# Transistor sources and drains leave downward, gates upward. A resistor's
# bottom head leaves downward and its top head upward.
set terminals {}
foreach item $devices {
    lassign $item name model w l row x left gate right
    set rowLevel [dict get $levelOf $row]
    if {$model eq "rppd"} {
        lappend terminals [list $left $x [expr {$rowLevel - 1}] $name bottom]
        lappend terminals [list $gate $x [expr {$rowLevel + 1}] $name top]
        continue
    }
    set dx [expr {$l / 2.0 + 0.19}]
    lappend terminals [list $left [expr {$x - $dx}] [expr {$rowLevel - 1}] $name bottom]
    lappend terminals [list $right [expr {$x + $dx}] [expr {$rowLevel - 1}] $name bottom]
    lappend terminals [list $gate $x [expr {$rowLevel + 1}] $name top]
}

# Capacitor places and their columns
set capLevel [dict get $levelOf caps]
set capPlaces {}
set columns {}
set index 0
foreach cap $caps {
    lassign $cap name top bottom
    set cx [snap [expr {$axis + ($index - 1.5) * $capPitch}]]
    set side [expr {$index < 2 ? 1 : -1}]
    set strapX [snap [expr {$cx - $side * ($capSize / 2.0 - 1.5)}]]
    set plateX [snap [expr {$cx + $side * ($capSize / 2.0 - 1.5)}]]
    lappend columns [list $top $strapX {} $capLevel capstrap]
    lappend columns [list $bottom $plateX {} $capLevel capplate]
    lappend capPlaces [list $name $cx $strapX $plateX $top $bottom]
    incr index
}

# Presence of each net on the levels
set presence [dict create]
foreach terminal $terminals {
    dict lappend presence [lindex $terminal 0] [lindex $terminal 2]
}
set bandNet [dict create]
foreach {band net} {tapvssa vssa tapvddalow vdda tapvddamid vdda tapvdda vdda taptail tail} {
    dict lappend presence $net [dict get $levelOf $band]
    dict set bandNet [dict get $levelOf $band] $net
}

set filled {}
foreach column $columns {
    lset column 2 [lowest [lindex $column 0]]
    lappend filled $column
}
set columns $filled

# Keep columns 1.5 um apart, because long neighbouring columns couple the folding
# nodes to tail and to each other, which costs phase margin.
proc conflicts {x low high} {
    global columns
    foreach column $columns {
        lassign $column net cx clow chigh
        if {abs($cx - $x) < 1.5 && $low <= $chigh && $clow <= $high} {
            return 1
        }
    }
    return 0
}

# Nets drawn as mirror images of each other about the axis
set mirrors {inp inn outp outn folda foldb ya yb xa xb psa psb rya ryb rxa rxb}

# Pin placement along the bottom edge
set ports {inp inn outp outn cmc vbcm hold holdb ib vdda vssa}
set pins [dict create]

proc pinFree {net x} {
    global pins originX cellWidth
    if {$x < $originX + 1.0 || $x > $cellWidth - $originX - 1.0} {return 0}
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
    for {set step 0} {$step < 2000} {incr step} {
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

proc placePair {left right axis} {
    for {set step 0} {$step < 1000} {incr step} {
        set distance [expr {1.0 + 0.2 * $step}]
        if {[pinFree $left [expr {$axis - $distance}]] && [pinFree $right [expr {$axis + $distance}]]} {
            placePin $left [expr {$axis - $distance}]
            placePin $right [expr {$axis + $distance}]
            return
        }
    }
    error "no pin places for $left and $right"
}

# Keep the input and output pins mirrored about the axis
# Each input's pin column runs beside the output that it drives in inverse.
# Beside the other output its 0.5 fF closed a positive loop through the OTA's
# gain, which turned the loop's phase a full circle below 1 kHz.
placePin cmc $axis
placePair inn inp $axis
placePair outp outn $axis
placeNear vssa [expr {$originX + 4.0}]
placeNear vdda [expr {$cellWidth - $originX - 4.0}]
foreach net $ports {
    if {![dict exists $pins $net]} {placeNear $net [centre $net]}
}

# Route the mirrored nets through columns at mirrored places, then the rest
foreach {netA netB} $mirrors {
    if {![dict exists $presence $netA]} continue
    if {[lowest $netA] == [highest $netA]} continue
    if {[lsearch -index 0 $columns $netA] >= 0 || [lsearch -index 0 $columns $netB] >= 0} continue
    set preferred [expr {round(([centre $netA] - $axis) / 0.6) * 0.6}]
    set placed 0
    for {set step 0} {$step < 600 && !$placed} {incr step} {
        foreach sign {1 -1} {
            set offset [expr {$preferred + $sign * $step * 0.6}]
            if {abs($offset) < 1.5} continue
            set xA [snap [expr {$axis + $offset}]]
            set xB [snap [expr {$axis - $offset}]]
            if {$xA < $originX + 1.0 || $xA > $cellWidth - $originX - 1.0} continue
            if {[conflicts $xA [lowest $netA] [highest $netA]] || [conflicts $xB [lowest $netB] [highest $netB]]} continue
            lappend columns [list $netA $xA [lowest $netA] [highest $netA] free]
            lappend columns [list $netB $xB [lowest $netB] [highest $netB] free]
            set placed 1
            break
        }
    }
    if {!$placed} {error "no mirrored columns for $netA and $netB"}
}
routeColumns 0.6 600 1.0

# Assign the channel tracks by the left-edge rule, with mirrored spans
# The two nets of a mirrored pair share a track, and every other net's span is
# widened to be symmetric about the axis, so that each net of a pair has the
# same neighbours as its partner.
proc mirroredTracks {} {
    global levels terminals columns mirrors axis
    set partner [dict create]
    foreach {netA netB} $mirrors {
        dict set partner $netA $netB
        dict set partner $netB $netA
    }
    set tracks [dict create]
    set trackCount [dict create]
    set index -1
    foreach level $levels {
        incr index
        if {[lindex $level 0] ne "chan"} continue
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

        # Spans, each made the mirror image of its partner's
        set reach [dict create]
        dict for {net xs} $spans {
            set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            if {$right - $left < 0.6} {
                set middle [expr {($left + $right) / 2.0}]
                set left [expr {$middle - 0.3}]
                set right [expr {$middle + 0.3}]
            }
            dict set reach $net [list $left $right]
        }
        set units {}
        set done {}
        dict for {net span} $reach {
            if {[lsearch -exact $done $net] >= 0} continue
            lassign $span left right
            set other {}
            if {[dict exists $partner $net]} {set other [dict get $partner $net]}
            if {$other ne "" && [dict exists $reach $other]} {
                lassign [dict get $reach $other] otherLeft otherRight
                set left [expr {min($left, 2 * $axis - $otherRight)}]
                set right [expr {max($right, 2 * $axis - $otherLeft)}]
                if {$right + 0.3 <= 2 * $axis - $right} {
                    lappend units [list $left [list $net $left $right] [list $other [expr {2 * $axis - $right}] [expr {2 * $axis - $left}]]]
                    lappend done $net $other
                    continue
                }
                if {2 * $axis - $left + 0.3 <= $left} {
                    lappend units [list [expr {2 * $axis - $right}] [list $net $left $right] [list $other [expr {2 * $axis - $right}] [expr {2 * $axis - $left}]]]
                    lappend done $net $other
                    continue
                }
                if {[string compare $net $other] < 0} {puts "ota: $net and $other cross the axis in level $index, so they take two tracks"}
            }
            set left [expr {min($left, 2 * $axis - $right)}]
            set right [expr {2 * $axis - $left}]
            lappend units [list $left [list $net $left $right]]
            lappend done $net
        }

        # Fill the lowest track that has room for every span of a unit
        set used {}
        foreach unit [lsort -real -index 0 $units] {
            set chosen -1
            for {set track 0} {$track < [llength $used]} {incr track} {
                set free 1
                foreach piece [lrange $unit 1 end] {
                    lassign $piece net left right
                    foreach taken [lindex $used $track] {
                        lassign $taken takenLeft takenRight
                        if {$left < $takenRight + 0.3 && $takenLeft < $right + 0.3} {set free 0}
                    }
                }
                if {$free} {
                    set chosen $track
                    break
                }
            }
            if {$chosen < 0} {
                set chosen [llength $used]
                lappend used {}
            }
            foreach piece [lrange $unit 1 end] {
                lassign $piece net left right
                lset used $chosen [concat [lindex $used $chosen] [list [list $left $right]]]
                dict set tracks $index $net [list $chosen $left $right]
            }
        }
        dict set trackCount $index [llength $used]
    }
    return [list $tracks $trackCount]
}
lassign [mirroredTracks] tracks trackCount

# Stack the levels bottom to top
set trackPitch 0.9
set levelBottom [dict create]
set rowBase [dict create]
set rowHeight [dict create]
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
            set y [expr {$y + [dict get $trackCount $index] * $trackPitch + 0.2}]
        }
        row {
            set tallest 0.0
            foreach item $devices {
                if {[lindex $item 4] eq $name} {
                    set height [lindex $item 2]
                    if {[lindex $item 1] eq "rppd"} {set height [expr {[lindex $item 3] + 1.0}]}
                    set tallest [expr {max($tallest, $height)}]
                }
            }
            set y [expr {$y + 0.8}]
            dict set levelBottom $index $y
            dict set rowBase $index [snap $y]
            dict set rowHeight $index $tallest
            set y [expr {$y + $tallest + 1.0}]
        }
        band {
            set y [expr {$y + 0.6}]
            dict set levelBottom $index $y
            set y [expr {$y + 1.0}]
        }
        gap {
            dict set levelBottom $index $y
            set y [expr {$y + 4.0}]
        }
        caps {
            set y [expr {$y + 3.0}]
            dict set levelBottom $index $y
            set y [expr {$y + 3.0 + $capSize + 1.2 + 1.2}]
        }
        ring {
            set y [expr {$y + 1.2}]
            dict set levelBottom $index $y
            set y [expr {$y + $ringWidth}]
        }
    }
    incr index
}
set cellHeight [snap $y]

# Device centre height in its row, bottoms aligned
proc middleOf {item} {
    global rowBase levelOf
    lassign $item name model w l row
    set base [dict get $rowBase [dict get $levelOf $row]]
    if {$model eq "rppd"} {return [expr {$base + $l / 2.0 + 0.5}]}
    return [expr {$base + $w / 2.0}]
}

# Start the cell
puts "drawing $cell: [llength $devices] fingers, [llength $caps] capacitors, [llength $columns] columns"
puts "cell size ${cellWidth} x ${cellHeight} um"
set drawing ${cell}_draw
load $drawing
box values 0 0 0 0

# Draw the devices
foreach item $devices {
    lassign $item name model w l row x
    device $name $model $w $l $x [middleOf $item]
}

# Draw the capacitors with their strap, island and plate contacts
set capBottom [dict get $levelBottom $capLevel]
set capY [dict create]
foreach place $capPlaces {
    lassign $place name cx strapX plateX top bottom
    set plateBottom [expr {$capBottom + 3.0}]
    set cy [snap [expr {$plateBottom + $capSize / 2.0 + 0.6}]]
    box values [snap [expr {$cx - $capSize / 2.0 - 0.6}]] [snap $plateBottom] [snap [expr {$cx - $capSize / 2.0 - 0.6}]] [snap $plateBottom]
    magic::gencell sg13g2::cap_cmim $name w $capSize l $capSize
    set islandY [expr {$plateBottom - 1.0}]
    rect m5 [expr {$strapX - 0.6}] [expr {$islandY - 1.45}] [expr {$strapX + 0.6}] [expr {$islandY + 0.6}]
    rect via5 [expr {$strapX - 0.31}] [expr {$islandY - 0.31}] [expr {$strapX + 0.31}] [expr {$islandY + 0.31}]
    rect m6 [expr {$strapX - 0.9}] [expr {$islandY - 0.65}] [expr {$strapX + 0.9}] [expr {$cy - $capSize / 2.0 + 1.0}]
    via 4 $strapX [expr {$islandY - 1.1}]
    dict set capY $name,$top [snap [expr {$islandY - 1.1}]]
    via 4 $plateX [expr {$plateBottom + 0.3}]
    dict set capY $name,$bottom [snap [expr {$plateBottom + 0.3}]]
}

# Draw the stubs from the terminals to their tracks
foreach terminal $terminals {
    lassign $terminal net x level name end
    set target [trackY $level $net]
    set item [lsearch -inline -index 0 $devices $name]
    set middle [middleOf $item]
    if {[lindex $item 1] eq "rppd"} {
        set head [expr {[lindex $item 3] / 2.0 + 0.1}]
        if {$end eq "bottom"} {
            rect m2 [expr {$x - 0.1}] $target [expr {$x + 0.1}] [expr {$middle - $head}]
        } else {
            rect m2 [expr {$x - 0.1}] [expr {$middle + $head}] [expr {$x + 0.1}] $target
        }
    } elseif {$end eq "bottom"} {
        rect m2 [expr {$x - 0.1}] $target [expr {$x + 0.1}] $middle
    } else {
        set w [lindex $item 2]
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
foreach column $columns {
    lassign $column net x low high kind
    set ys {}
    for {set level $low} {$level <= $high} {incr level} {
        if {[dict exists $tracks $level $net]} {
            set y [trackY $level $net]
            via 3 $x $y
            lappend ys $y
        }
        if {[dict exists $bandNet $level] && [dict get $bandNet $level] eq $net} {
            set y [snap [expr {[dict get $levelBottom $level] + 0.5}]]
            stack $x $y 1 4
            lappend ys $y
        }
    }
    if {$kind eq "pin"} {lappend ys [expr {$ringWidth / 2.0}]}
    if {$kind eq "capstrap" || $kind eq "capplate"} {
        foreach place $capPlaces {
            lassign $place name cx strapX plateX top bottom
            if {$kind eq "capstrap" && $strapX == $x} {lappend ys [dict get $capY $name,$top]}
            if {$kind eq "capplate" && $plateX == $x} {lappend ys [dict get $capY $name,$bottom]}
        }
    }
    rect m4 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$ys]
}

# Draw the substrate ring
drawRing $cellWidth $cellHeight $ringWidth

# Draw the tap bands and the n-wells
# Every diffusion must lie within 20 um of a tap, so the vdda well has a band
# below its first row, one between its rows and one above its last. The input pair sits in its own
# well on tail.
set left [expr {$ringWidth + 1.2}]
set right [expr {$cellWidth - $ringWidth - 1.2}]
foreach {band diffusion contact} {tapvssa psd psc tapvddalow nsd nsc tapvddamid nsd nsc tapvdda nsd nsc taptail nsd nsc} {
    set tapBottom [dict get $levelBottom [dict get $levelOf $band]]
    rect $diffusion [expr {$left + 0.6}] $tapBottom [expr {$right - 0.6}] [expr {$tapBottom + 1.0}]
    rect $contact [expr {$left + 0.8}] [expr {$tapBottom + 0.32}] [expr {$right - 0.8}] [expr {$tapBottom + 0.68}]
    rect m1 [expr {$left + 0.7}] [expr {$tapBottom + 0.2}] [expr {$right - 0.7}] [expr {$tapBottom + 0.8}]
}
set vddaBottom [expr {[dict get $levelBottom [dict get $levelOf tapvddalow]] - 0.6}]
set vddaTop [expr {[dict get $levelBottom [dict get $levelOf tapvdda]] + 1.6}]
rect nwell $left $vddaBottom $right $vddaTop
set tailBottom [expr {[dict get $rowBase [dict get $levelOf p3]] - 1.2}]
set tailTop [expr {[dict get $levelBottom [dict get $levelOf taptail]] + 1.6}]
rect nwell $left $tailBottom $right $tailTop

# Flatten, so the generated cell names never meet those of another block
flatten -nolabels $cell
load $cell

# Label the pins
set index 1
foreach net $ports {
    set x [dict get $pins $net]
    set half 0.3
    if {[wide $net]} {set half 1.0}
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

# Add EXTBlock over each rppd
# Magic leaves this layer out of its GDS, and without it the kit sees no resistor.
# Each block is the resistor's own pSD, which covers its body and both heads.
set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
implant = db.Region(top.begin_shapes_rec(layout.layer(14, 0)))
blocks = implant.interacting(marker)
if blocks.count() != marker.count():
    sys.exit(f"{blocks.count()} pSD shapes for {marker.count()} rppd bodies")
top.shapes(layout.layer(111, 0)).insert(blocks)
layout.write(sys.argv[1])
print(f"EXTBlock over {blocks.count()} rppd")
}
puts [exec python3 -c $extblock $root/build/gds/$cell.gds]
quit -noprompt
