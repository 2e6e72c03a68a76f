# Trim slice layout

source layout/lib/shapes.tcl

# Start from an empty cell
file mkdir build/layout
cd build/layout
file delete -force trim_slice.mag trim_slice.gds
snap internal

# Unit capacitor W=1 L=1 centred on x y, bottom plate metal3 0.14 beyond the mimcap. The top plate
# contact sits at the corner away from the tracks (sign 1: up), so the least metal4 crosses the
# bottom plate.
proc unit {x y sign} {
    square m3 $x $y 0.64
    square mimcap $x $y 0.5
    contact mimcc [expr {$x + 0.1}] [expr {$y + $sign * 0.1}] [expr {$x + 0.42}] [expr {$y + $sign * 0.42}]
}

# One row a side of 98 units, Cs and the five bits, in slots at half-integer positions -48.5 to 48.5
# pitches from the centre. Each pair of slots mirrored about the centre holds one net, so every net's
# centroid is the centre. The odd pair in the middle holds bit 0 and the 67th unit of Cs: bit 0 sits
# half a pitch off the centre. The 15 pairs of bits 1 to 4 are spread evenly among the 33 pairs of
# Cs, bit 4 at every second of them, bit 3 at every fourth, bit 2 at every eighth.
# Pitch 2.5: a neighbour's metal3 keeps 1.34 from each mimcap (capm.11).
set pitch 2.5
set centre 126.0
set slots 48.5
set row_y 8.3
set outer_y [expr {$row_y + $pitch}]
set inner_y 5.3
set sheet_low 0.2
set sheet_high 3.4
set track_first 0.5
set track_pitch 0.5

proc bit_at {index} {
    set bit 4
    while {$index % 2 == 0} {
        set index [expr {$index / 2}]
        incr bit -1
    }
    return $bit
}

# Net of each slot: 0 to 4 for the bits, 5 for Cs
proc net_at {position} {
    set distance [expr {round(abs($position) - 0.5)}]
    if {$distance == 0} {return [expr {$position < 0 ? 0 : 5}]}
    for {set index 1} {$index <= 15} {incr index} {
        if {$distance == int(floor(($index - 0.5) * 48 / 15.0)) + 1} {return [bit_at $index]}
    }
    return 5
}

proc unit_x {position} {expr {$::centre + $position * $::pitch}}

# Count the units of each net, and check the mirror symmetry the centroids rest on
set counts {0 0 0 0 0 0}
for {set position -$slots} {$position <= $slots} {set position [expr {$position + 1}]} {
    set net [net_at $position]
    lset counts $net [expr {[lindex $counts $net] + 1}]
    if {$position > 1 && $net != [net_at [expr {-$position}]]} {error "slot $position breaks the mirror"}
}
if {$counts ne {1 2 4 8 16 67}} {error "units per net $counts, not 1 2 4 8 16 67"}
puts "units per net (bits 0 to 4, Cs): $counts"

# Draw one side; sign 1 is the p side above the axis, -1 the n side mirrored below it
proc draw_side {sign plate nets} {
    global pitch slots row_y outer_y inner_y sheet_low sheet_high track_first track_pitch
    set y [expr {$sign * $row_y}]
    set ring [expr {$sign * $outer_y}]
    set inner [expr {$sign * $inner_y}]
    set left [unit_x [expr {-$slots - 1}]]
    set right [unit_x [expr {$slots + 1}]]
    set tab [expr {$y - $sign * 0.96}]

    # Place the active units and the end dummies. Each bottom plate goes down a tongue and a metal2
    # tab to its track; the tongue stops 1.34 short of the inner dummies' mimcaps (capm.11).
    for {set position [expr {-$slots - 1}]} {$position <= $slots + 1} {set position [expr {$position + 1}]} {
        set x [unit_x $position]
        set net [expr {abs($position) > $slots ? 5 : [net_at $position]}]
        set track [expr {$sign * ($track_first + $net * $track_pitch)}]
        unit $x $y $sign
        vwire m3 $x [expr {$y - $sign * 0.5}] $tab 0.2
        via2 $x $tab
        vwire m2 $x $tab $track 0.15
        via1 $x $track
        if {abs($position) <= $slots} {
            # Top plate up a metal4 stub to the strap over the outer dummy row
            rect m4 [expr {$x + 0.095}] [expr {$y + $sign * 0.095}] [expr {$x + 0.425}] [expr {$ring + $sign * 0.26}]
        } else {
            # End dummy: both plates on Cs's bottom plate, through a via3 beyond its mimcap
            set side [expr {$position < 0 ? -1 : 1}]
            rect m3 [expr {$x - $side * 0.64}] [expr {$y - 0.64}] [expr {$x + $side * 1.25}] [expr {$y + 0.64}]
            rect m4 [expr {$x + ($side > 0 ? 0.095 : 0.425)}] [expr {$y + $sign * 0.095}] [expr {$x + $side * 1.25}] [expr {$y + $sign * 0.425}]
            via3 [expr {$x + $side * 1.05}] [expr {$y + $sign * 0.26}]
        }
    }

    # Run every track the whole row, so the tracks differ only in the tabs they take
    foreach net {0 1 2 3 4 5} {
        set track [expr {$sign * ($track_first + $net * $track_pitch)}]
        hwire m1 [expr {$left - 0.8}] [expr {$right + 0.3}] $track 0.17
        box [grid [expr {$left - 0.8}]] [grid $track] [grid [expr {$left - 0.8}]] [grid $track]
        label [lindex $nets $net] c m1
    }

    # Inner dummy row on metal3 patches that cover the tracks, so the top plates' metal4 sees the
    # patches and not the tracks. Each patch and its dummy take the net of the unit above through its
    # tab: on one sheet of Cs's bottom plate the top plates' metal4 put 5.3 fF onto Cs alone
    # (extracted), 3 % of Cs. A patch is full width over the tracks and narrows to the dummy's plate
    # 1.34 below the dummies, as its neighbours' mimcaps need (capm.11).
    for {set position [expr {-$slots - 1}]} {$position <= $slots + 1} {set position [expr {$position + 1}]} {
        set x [unit_x $position]
        rect m3 [expr {$x - 1.1}] [expr {$sign * $sheet_low}] [expr {$x + 1.1}] [expr {$sign * $sheet_high}]
        rect m3 [expr {$x - 0.64}] [expr {$sign * $sheet_high}] [expr {$x + 0.64}] $inner
        via2 $x [expr {$inner - $sign * 1.1}]
        unit $x $inner [expr {-$sign}]
        rect m4 [expr {$x + 0.095}] [expr {$inner - $sign * 0.095}] [expr {$x + 0.55}] [expr {$inner - $sign * 1.2}]
        via3 [expr {$x + 0.35}] [expr {$inner - $sign * 1.0}]
    }

    # Outer dummy row on a metal3 sheet of the top plate, under the strap that joins the top plates
    rect m3 [expr {$left - 0.64}] [expr {$ring - $sign * 0.64}] [expr {$right + 0.64}] [expr {$ring + $sign * 0.64}]
    for {set position [expr {-$slots - 1}]} {$position <= $slots + 1} {set position [expr {$position + 1}]} {
        unit [unit_x $position] $ring $sign
    }
    set strap [expr {$ring + $sign * 0.26}]
    hwire m4 $left [expr {$right + 0.23}] $strap 0.2
    foreach position [list [expr {-$slots - 0.5}] 0 [expr {$slots + 0.5}]] {
        via3 [unit_x $position] $ring
    }
    box [grid $left] [grid $strap] [grid $left] [grid $strap]
    label $plate c m4
}

draw_side 1 gp {pp0 pp1 pp2 pp3 pp4 rp}
draw_side -1 gn {pn0 pn1 pn2 pn3 pn4 rn}
flush_contacts
save trim_slice
puts "drew trim_slice: 196 units, [expr {2 * (3 * (round(2 * $slots) + 3) - 98)}] dummies"

gds write trim_slice.gds
puts "wrote build/layout/trim_slice.gds"
quit -noprompt
