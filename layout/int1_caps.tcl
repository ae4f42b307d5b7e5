# First integrator capacitor array

file mkdir build/layout build/gds
set root [pwd]
cd build/layout

# Start from an empty cell, because load would reopen the last run's view
file delete -force int1_caps.mag
load int1_caps -silent
snap internal
box values 0 0 0 0

# Sizes, in um
set unit_w 8.165
set cf_w 30.55
set plate 9.37
set cf_plate 31.75
set pitch_x 10.57
set pitch_y 12.57
set y_bottom 7.0
set x_cfp 2.5
set x_array 37.5
set columns 17
set width [expr {2 * $x_array + ($columns - 1) * $pitch_x + $plate}]
set height 44.0
set x_cfn [expr {$width - $x_cfp - $cf_plate}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place_cap {name w x y {extra {}}} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim $name w $w l $w {*}$extra
}

# Top plate tab, TopVia1 island and the top line's via below a plate
# The island lies off the MIM, because TopVia1 may only land on the MIM as its own contact.
proc top_tap {a y {line left}} {
    rect metal6 $a [expr {$y - 2.05}] [expr {$a + 1.64}] [expr {$y + 1.3}]
    rect metal5 $a [expr {$y - 1.9}] [expr {$a + 1.64}] [expr {$y - 0.8}]
    rect via5 [expr {$a + 0.51}] [expr {$y - 1.66}] [expr {$a + 1.13}] [expr {$y - 1.04}]
    if {$line eq "left"} {
        rect via4 [expr {$a + 0.05}] [expr {$y - 1.55}] [expr {$a + 0.45}] [expr {$y - 1.15}]
    } elseif {$line eq "right"} {
        rect via4 [expr {$a + 1.19}] [expr {$y - 1.55}] [expr {$a + 1.59}] [expr {$y - 1.15}]
    }
}

# Unit placement along the row
# Every p unit k sits at x and its n unit at -x about the centre dummy, and the p
# positions sum to zero, so a linear gradient in x or y cancels for each index and
# between the two sides.
set p_columns {3 4 5 6 9 14 15}
set n_columns {13 12 11 10 7 2 1}
set topp_pin 4
set topn_pin 4

# Tab and bottom line offsets within a unit
# The tab is centred so that a unit's plate sees its two neighbours' tabs alike.
set tab 3.865
set bottom_line 7.0
set bus_p_y 3.9
set bus_n_y 1.5
set shield_y 2.7

# Draw the integrating capacitors
puts "int1_caps: placing the capacitors"
place_cap xcfp $cf_w $x_cfp $y_bottom {wmax 31 lmax 31}
place_cap xcfn $cf_w $x_cfn $y_bottom {wmax 31 lmax 31}

# Draw the array, units in the middle row and dummies around them
set lines {}
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$y_bottom + $row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_array + $column * $pitch_x}]
        set kind dummy
        if {$row == 1} {
            set k [lsearch $p_columns $column]
            if {$k >= 0} {set kind p}
            set k [lsearch $n_columns $column]
            if {$k >= 0} {set kind n}
        }
        if {$kind eq "dummy"} {
            place_cap xd${row}_$column $unit_w $x $y
            top_tap [expr {$x + $tab}] $y [expr {$row == 1 ? "left" : "none"}]
            rect metal5 [expr {$x + $tab}] [expr {$y - 0.8}] [expr {$x + $tab + 1.64}] $y
        } else {
            set k [expr {$kind eq "p" ? [lsearch $p_columns $column] : [lsearch $n_columns $column]}]
            place_cap xu$kind$k $unit_w $x $y
            top_tap [expr {$x + $tab}] $y
            lappend lines [list $kind $k $x $y]
        }
    }
}

# Join the dummies into one vssa ring on Metal5
foreach y [list $y_bottom [expr {$y_bottom + 2 * $pitch_y}]] {
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x [expr {$x_array + $column * $pitch_x + $plate}]
        rect metal5 $x [expr {$y + 3.0}] [expr {$x + $pitch_x - $plate}] [expr {$y + 6.37}]
    }
}
foreach column [list 0 [expr {$columns - 1}]] {
    set x [expr {$x_array + $column * $pitch_x}]
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$y_bottom + $row * $pitch_y + $plate}]
        rect metal5 [expr {$x + 5.0}] $y [expr {$x + 8.5}] [expr {$y + $pitch_y - $plate}]
    }
}

# Tie the centre dummy to the bottom row
set x [expr {$x_array + 8 * $pitch_x + $tab}]
set y [expr {$y_bottom + $pitch_y}]
rect metal4 $x [expr {$y_bottom + 4.8}] [expr {$x + 0.6}] [expr {$y - 1.1}]
rect via4 [expr {$x + 0.05}] [expr {$y_bottom + 5.0}] [expr {$x + 0.45}] [expr {$y_bottom + 5.4}]

# Route each unit down to the edge
puts "int1_caps: routing"
# Bottom plates run straight to their pins. Top plates stop at their side's Metal3
# bus, except one unit of each side whose line carries the pin.
set pins {}
foreach line $lines {
    lassign $line kind k x y
    set b [expr {$x + $bottom_line}]
    rect via4 [expr {$b + 0.1}] [expr {$y + 0.4}] [expr {$b + 0.5}] [expr {$y + 0.8}]
    rect metal4 $b 0 [expr {$b + 0.6}] [expr {$y + 0.9}]
    lappend pins [list bot$kind$k $b [expr {$b + 0.6}]]

    set t [expr {$x + $tab}]
    set bus_y [expr {$kind eq "p" ? $bus_p_y : $bus_n_y}]
    set pin [expr {$k == ($kind eq "p" ? $topp_pin : $topn_pin)}]
    set low [expr {$pin ? 0 : $bus_y}]
    rect metal4 $t $low [expr {$t + 0.6}] [expr {$y - 1.1}]
    rect via3 [expr {$t + 0.05}] [expr {$bus_y + 0.1}] [expr {$t + 0.55}] [expr {$bus_y + 0.5}]
    if {$pin} {
        lappend pins [list top$kind $t [expr {$t + 0.6}]]
    }
}

# Shield each column's lines from the next column's
# Without the vssa line between them, a bottom line couples to the top line of the
# column to its right, which adds up to 0.2 fF to the unit when the neighbour
# belongs to the other side.
set y [expr {$y_bottom + $pitch_y + 1.5}]
for {set column 0} {$column < $columns - 1} {incr column} {
    set x [expr {$x_array + $column * $pitch_x + 9.0}]
    rect metal4 $x 1.2 [expr {$x + 0.6}] $y
    rect via4 [expr {$x + 0.05}] [expr {$y_bottom + 1.0}] [expr {$x + 0.3}] [expr {$y_bottom + 1.4}]
}

# Run both buses under every bottom line
# Each bottom line then crosses both top buses and the shield once, so the coupling
# that the buses add is the same for every unit.
set bus_left [expr {$x_array + $pitch_x + 0.5}]
set bus_right [expr {$x_array + ($columns - 2) * $pitch_x + $bottom_line + 1.1}]
rect metal3 $bus_left $bus_p_y $bus_right [expr {$bus_p_y + 0.6}]
rect metal3 $bus_left $bus_n_y $bus_right [expr {$bus_n_y + 0.6}]

# Route the integrating capacitors, mirrored about the axis
foreach {x mirror top bottom} [list $x_cfp 0 sump outn $x_cfn 1 sumn outp] {
    if {$mirror} {
        set line [expr {$x + $cf_plate - 1.6}]
        set bline [expr {$x + $cf_plate - 4.8}]
        top_tap [expr {$x + $cf_plate - 2.64}] $y_bottom right
    } else {
        set line [expr {$x + 1.0}]
        set bline [expr {$x + 4.2}]
        top_tap $line $y_bottom left
    }
    rect metal4 $line 0 [expr {$line + 0.6}] [expr {$y_bottom - 1.1}]
    rect via4 [expr {$bline + 0.1}] [expr {$y_bottom + 0.4}] [expr {$bline + 0.5}] [expr {$y_bottom + 0.8}]
    rect metal4 $bline 0 [expr {$bline + 0.6}] [expr {$y_bottom + 0.9}]
    lappend pins [list $top $line [expr {$line + 0.6}]] [list $bottom $bline [expr {$bline + 0.6}]]
}

# Draw the substrate ring
# The diffusion stays 0.1 um inside the cell edge, because its implant grows
# past it and would move the bounding box off (0, 0).
set inner [expr {$height - 0.1}]
set right [expr {$width - 0.1}]
rect ptap 0.1 0.1 $right 1.0
rect ptap 0.1 [expr {$height - 1.0}] $right $inner
rect ptap 0.1 0.1 1.0 $inner
rect ptap [expr {$width - 1.0}] 0.1 $right $inner
rect metal1 0 0 $width 1.0
rect metal1 0 [expr {$height - 1.0}] $width $height
rect metal1 0 0 1.0 $height
rect metal1 [expr {$width - 1.0}] 0 $width $height
rect ptapc 0.3 0.3 [expr {$width - 0.3}] 0.7
rect ptapc 0.3 [expr {$height - 0.7}] [expr {$width - 0.3}] [expr {$height - 0.3}]
rect ptapc 0.3 0.3 0.7 [expr {$height - 0.3}]
rect ptapc [expr {$width - 0.7}] 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}]

# Shield the two top buses from each other
rect metal3 [expr {$x_array + 3.0}] $shield_y [expr {$x_array + ($columns - 1) * $pitch_x + $plate - 3.0}] [expr {$shield_y + 0.6}]

# Drop vssa from the corner dummies to the ring
foreach column [list 0 [expr {$columns - 1}]] {
    set x [expr {$x_array + $column * $pitch_x + ($column == 0 ? 3.0 : $plate - 5.0)}]
    rect via4 [expr {$x + 0.2}] [expr {$y_bottom + 0.5}] [expr {$x + 1.8}] [expr {$y_bottom + 2.5}]
    rect metal4 $x 0 [expr {$x + 2.0}] [expr {$y_bottom + 2.6}]
    rect via3 [expr {$x + 0.1}] 0.2 [expr {$x + 0.6}] 0.8
    rect metal3 $x 0.1 [expr {$x + 2.0}] 0.9
    rect via2 [expr {$x + 0.75}] 0.2 [expr {$x + 1.25}] 0.8
    rect metal2 [expr {$x + 0.7}] 0.1 [expr {$x + 2.0}] 0.9
    rect via1 [expr {$x + 1.4}] 0.2 [expr {$x + 1.9}] 0.8
    rect via3 [expr {$x + 0.1}] [expr {$shield_y + 0.1}] [expr {$x + 1.9}] [expr {$shield_y + 0.5}]
    lappend pins [list vssa $x [expr {$x + 2.0}]]
}

# Label the pins in port order
set order {botp0 botp1 botp2 botp3 botp4 botp5 botp6 botn0 botn1 botn2 botn3 botn4 botn5 botn6
    topp topn sump sumn outp outn vssa}
foreach pin $pins {
    lassign $pin name x1 x2
    set index [expr {[lsearch $order $name] + 1}]
    box values ${x1}um 0 ${x2}um 1.0um
    label $name c metal4
    select clear
    select area label
    port make $index
    port use [expr {$name eq "vssa" ? "ground" : "signal"}]
    port class inout
}
select clear

# Write the views
puts "int1_caps: writing build/layout/int1_caps.mag and build/gds/int1_caps.gds"
box values 0 0 0 0
foreach child [cellname list children int1_caps] {
    load $child
    save
}
load int1_caps
save
gds write $root/build/gds/int1_caps.gds
puts "int1_caps: $width x $height um"
cd $root
quit -noprompt
