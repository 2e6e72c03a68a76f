# Trim slice layout

source layout/lib/shapes.tcl

# Start from an empty cell
file mkdir build/layout
cd build/layout
file delete -force trim_slice.mag trim_slice.gds
snap internal

# Each side is an array of 14 columns by 8 rows at the p side's coordinates, drawn again mirrored
# below the axis for the n side. Columns 1 to 4 and 9 to 12 hold Cs, 5 to 8 the five bits, and
# columns 0 and 13 one Cs unit at the top over seven substrate dummies. Pitch 2.85 across: a tab
# beside a plate keeps 1.34 from the next column's mimcap (capm.11). The gap between columns 6 and
# 7 holds the tracks of bits 0 to 3, and the gaps either side of the bits a substrate shield.
set pitch_x 2.85
set wide_gap 4.2
set side_gap 4.0
set pitch_y 2.5
set rows 8
set columns 14
set row_first 8.0
set ring_bottom_gap 2.5
set ring_top_gap 4.0

set column_x {}
set x 0.0
for {set column 0} {$column < $columns} {incr column} {
    lappend column_x $x
    set x [expr {$x + ($column == 6 ? $wide_gap : ($column == 4 || $column == 8 ? $side_gap : $pitch_x))}]
}
proc cx {column} {lindex $::column_x $column}
proc ry {row} {expr {$::row_first + $row * $::pitch_y}}
set row_top [ry [expr {$rows - 1}]]
set ring_left [expr {[cx 0] - $pitch_x}]
set ring_right [expr {[cx 13] + $pitch_x}]
set ring_low [expr {[ry 0] - $ring_bottom_gap}]
set ring_high [expr {$row_top + $ring_top_gap}]

# Net of each slot: 0 to 4 for the bits, 5 for Cs, d for a substrate dummy. Bit 4 fills columns 5
# and 8; bits 0 to 3 share columns 6 and 7, each placed point-symmetric about the block's centre.
# Bit 0 and the 67th unit of Cs form the one pair that cannot be: they sit either side of it.
set middle {3 3 2 0 1 2 3 3}
set middle_right {3 3 2 1 5 2 3 3}
proc net_at {column row} {
    if {$column == 0 || $column == 13} {return [expr {$row == 7 ? 5 : "d"}]}
    if {$column == 5 || $column == 8} {return 4}
    if {$column == 6} {return [lindex $::middle $row]}
    if {$column == 7} {return [lindex $::middle_right $row]}
    return 5
}

# Count the units of each net and report each centroid against the array's centre
set centre_x [expr {([cx 6] + [cx 7]) / 2.0}]
set centre_y [expr {([ry 0] + $row_top) / 2.0}]
array set count {0 0 1 0 2 0 3 0 4 0 5 0 d 0}
array set sum_x {0 0 1 0 2 0 3 0 4 0 5 0 d 0}
array set sum_y {0 0 1 0 2 0 3 0 4 0 5 0 d 0}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set net [net_at $column $row]
        incr count($net)
        set sum_x($net) [expr {$sum_x($net) + [cx $column]}]
        set sum_y($net) [expr {$sum_y($net) + [ry $row]}]
    }
}
set counts [list $count(0) $count(1) $count(2) $count(3) $count(4) $count(5)]
if {$counts ne {1 2 4 8 16 67}} {error "units per net $counts, not 1 2 4 8 16 67"}
puts "units per net (bits 0 to 4, Cs): $counts, inner dummies $count(d)"
foreach net {0 1 2 3 4 5} {
    puts [format "net %s centroid off the centre by %.3f, %.3f um" $net \
        [expr {$sum_x($net) / $count($net) - $centre_x}] [expr {$sum_y($net) / $count($net) - $centre_y}]]
}

# Side of each column's tabs or bridge, and the offset of its top-plate contacts and strap, which
# sit as far from them as the mimcap allows. A centred strap, 0.47 from a Cs bridge, put 0.05 fF
# more top-plate fringe on each Cs unit than on a bit unit (extracted).
proc side {column} {
    if {$column == 7} {return -1}
    expr {$column < 6 ? -1 : 1}
}
proc strap_x {column} {expr {[cx $column] - [side $column] * 0.26}}

# Unit capacitor W=1 L=1 centred on x y, bottom plate metal3 0.14 beyond the mimcap, top-plate
# contact at contact_x
proc unit {x y {contact_x {}}} {
    if {$contact_x eq {}} {set contact_x $x}
    square m3 $x $y 0.64
    square mimcap $x $y 0.5
    contact mimcc [expr {$contact_x - 0.16}] [expr {$y - 0.16}] [expr {$contact_x + 0.16}] [expr {$y + 0.16}]
}

# Substrate tap under a via stack from metal3, its metal1 labelled vss. The taps meet only through
# the substrate, so every one carries the port and the level above may join vss at any of them.
proc substrate_tap {x y} {
    via2 $x $y
    via1 $x $y
    rect psubdiff [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect li [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    contact psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    contact mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label vss c m1
}

# Dummy unit with both plates on the substrate, its tab pointing away from the array along dx dy
proc dummy {x y dx dy} {
    unit $x $y
    if {$dx != 0} {
        set tab_x [expr {$x + $dx * 0.79}]
        rect m3 [expr {$x + $dx * 0.64}] [expr {$y - 0.64}] [expr {$x + $dx * 0.99}] [expr {$y + 0.64}]
        substrate_tap $tab_x [expr {$y - 0.3}]
        via3 $tab_x [expr {$y + 0.3}]
        rect m4 [expr {$x - $dx * 0.165}] [expr {$y - 0.165}] [expr {$x + $dx * 0.99}] [expr {$y + 0.5}]
    } else {
        set tab_y [expr {$y + $dy * 0.79}]
        rect m3 [expr {$x - 0.64}] [expr {$y + $dy * 0.64}] [expr {$x + 0.64}] [expr {$y + $dy * 0.99}]
        substrate_tap [expr {$x - 0.3}] $tab_y
        via3 [expr {$x + 0.3}] $tab_y
        rect m4 [expr {$x - 0.165}] [expr {$y - $dy * 0.165}] [expr {$x + 0.5}] [expr {$y + $dy * 0.99}]
    }
}

# Bit unit tab: metal3 beside the plate, down to a metal2 stub that ends on the bit's track. The
# tab runs the plate's full height, as a Cs unit's bridge does, so that both see the same fringe
# from their strap.
proc bit_tab {x y dir track_x {half 0.64}} {
    set via_x [expr {$x + $dir * 0.79}]
    rect m3 [expr {$x + $dir * 0.64}] [expr {$y - $half}] [expr {$x + $dir * 0.99}] [expr {$y + $half}]
    via2 $via_x $y
    hwire m2 $via_x $track_x $y 0.07
    via1 $track_x $y
}

# Draw one side; sign 1 is the p side above the axis, -1 the n side mirrored below it
proc draw_side {sign top bottom bits} {
    global rows columns row_top ring_left ring_right ring_low ring_high
    set gap_x [expr {[cx 6] + 1.3}]
    set track_x [list $gap_x [expr {$gap_x + 0.5}] [expr {$gap_x + 1.0}] [expr {$gap_x + 1.5}] {}]
    set bus_y [expr {$ring_low - 1.8}]
    set rp_y [expr {$ring_low - 3.4}]
    set gp_y [expr {$row_top + 2.0}]

    # Place the active units and the inner dummies
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [cx $column]
            set y [expr {$sign * [ry $row]}]
            set net [net_at $column $row]
            if {$net eq "d"} {
                dummy $x $y [expr {$column == 0 ? -1 : 1}] 0
            } else {
                unit $x $y [strap_x $column]
            }
        }
    }

    # Join each Cs column's plates with a bridge on its outer side, and take it down on metal2 from
    # the lowest plate, past the ring to the Cs bus. A Cs bus over the array, under every strap,
    # gave a Cs unit 0.03 fF more top-plate stray than a bit unit (extracted).
    foreach column {1 2 3 4 9 10 11 12} {
        set x [expr {[cx $column] + [side $column] * 0.64}]
        set drop [expr {[cx $column] + [side $column] * 0.79}]
        rect m3 $x [expr {$sign * ([ry 0] - 0.64)}] [expr {$x + [side $column] * 0.3}] [expr {$sign * ($row_top + 0.64)}]
        via2 $drop [expr {$sign * [ry 0]}]
        vwire m2 $drop [expr {$sign * [ry 0]}] [expr {$sign * $rp_y}] 0.07
    }
    hwire m2 [expr {[cx 1] - 0.79}] [expr {[cx 12] + 0.79}] [expr {$sign * $rp_y}] 0.07
    box [grid [expr {[cx 1] - 0.79}]] [grid [expr {$sign * $rp_y}]] [grid [expr {[cx 1] - 0.79}]] [grid [expr {$sign * $rp_y}]]
    label $bottom c m2

    # Link the top Cs unit of columns 0 and 13 across to the next column's bridge
    rect m3 [expr {[cx 0] + 0.64}] [expr {$sign * ($row_top - 0.5)}] [expr {[cx 1] - 0.64}] [expr {$sign * ($row_top + 0.5)}]
    rect m3 [expr {[cx 12] + 0.64}] [expr {$sign * ($row_top - 0.5)}] [expr {[cx 13] - 0.64}] [expr {$sign * ($row_top + 0.5)}]

    # Take the 67th unit of Cs down its own track to the Cs bus
    set odd_x [expr {[cx 7] + 1.42}]
    bit_tab [cx 7] [expr {$sign * [ry 4]}] 1 $odd_x 0.2
    vwire m1 $odd_x [expr {$sign * [ry 4]}] [expr {$sign * $rp_y}] 0.07
    via1 $odd_x [expr {$sign * $rp_y}]

    # Tab every bit unit onto its track: bit 4 in the shielded gaps outside columns 5 and 8, bits 0
    # to 3 in the wide gap, from column 6 on the right and column 7 on the left. With column 5's
    # track beside column 6's strap instead, its units took 0.0055 fF more each than column 8's
    # (extracted), which moved the step into code 16 up by 2 %.
    foreach column {5 6 7 8} {
        for {set row 0} {$row < $rows} {incr row} {
            set net [net_at $column $row]
            if {$net == 5} continue
            set y [expr {$sign * [ry $row]}]
            set x [cx $column]
            if {$net == 4} {
                bit_tab $x $y [side $column] [expr {$x + [side $column] * 1.3}]
            } else {
                bit_tab $x $y [side $column] [lindex $track_x $net]
            }
        }
    }

    # Run each bit track from its highest tab down past the ring to the labels
    set highest {3 4 5 7}
    foreach net {0 1 2 3} {
        set x [lindex $track_x $net]
        vwire m1 $x [expr {$sign * [ry [lindex $highest $net]]}] [expr {$sign * $bus_y}] 0.07
        box [grid $x] [grid [expr {$sign * $bus_y}]] [grid $x] [grid [expr {$sign * $bus_y}]]
        label [lindex $bits $net] c m1
    }
    foreach column {5 8} {
        set x [expr {[cx $column] + [side $column] * 1.3}]
        vwire m1 $x [expr {$sign * $row_top}] [expr {$sign * $bus_y}] 0.07
        via1 $x [expr {$sign * $bus_y}]
    }
    hwire m2 [expr {[cx 5] - 1.3}] [expr {[cx 8] + 1.3}] [expr {$sign * $bus_y}] 0.07
    box [grid [cx 5]] [grid [expr {$sign * $bus_y}]] [grid [cx 5]] [grid [expr {$sign * $bus_y}]]
    label [lindex $bits 4] c m2

    # Shield the bit columns from the Cs columns beside them with substrate rails on metal3, tapped
    # below the ring. They took the coupling from Cs to bit 4 from 1.26 to 0.51 fF (extracted).
    foreach column {4 8} {
        set x [expr {[cx $column] + 2.0}]
        set end [expr {$ring_low - 1.8}]
        vwire m3 $x [expr {$sign * $end}] [expr {$sign * ($row_top + 1.0)}] 0.15
        substrate_tap $x [expr {$sign * $end}]
    }

    # Top plates: a metal4 strap over each column's contacts, reaching past its lowest plate by as
    # much as the others' overlap, up to the bus in the wide gap under the ring
    for {set column 0} {$column < $columns} {incr column} {
        set low [expr {($column == 0 || $column == 13) ? $row_top : [ry 0]}]
        vwire m4 [strap_x $column] [expr {$sign * ($low - 0.775)}] [expr {$sign * $gp_y}] 0.165
    }
    hwire m4 [strap_x 0] [strap_x 13] [expr {$sign * $gp_y}] 0.165
    box [grid [strap_x 0]] [grid [expr {$sign * $gp_y}]] [grid [strap_x 0]] [grid [expr {$sign * $gp_y}]]
    label $top c m4

    # Close the dummy ring, every dummy tabbed outward onto the substrate
    for {set row 0} {$row < $rows} {incr row} {
        dummy $ring_left [expr {$sign * [ry $row]}] -1 0
        dummy $ring_right [expr {$sign * [ry $row]}] 1 0
    }
    foreach x [concat $ring_left $::column_x $ring_right] {
        dummy $x [expr {$sign * $ring_low}] 0 [expr {-$sign}]
        dummy $x [expr {$sign * $ring_high}] 0 $sign
    }
}

draw_side 1 gp rp {pp0 pp1 pp2 pp3 pp4}
draw_side -1 gn rn {pn0 pn1 pn2 pn3 pn4}
flush_contacts
save trim_slice
set ring [expr {2 * ($columns + 2) + 2 * $rows}]
puts "drew trim_slice: 196 units, [expr {2 * ($ring + $count(d))}] dummies"

gds write trim_slice.gds
puts "wrote build/layout/trim_slice.gds"
quit -noprompt
