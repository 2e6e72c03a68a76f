# Bootstrapped sampling switch layout

source layout/lib/shapes.tcl

# Start from an empty cell: load would read an earlier run's drawing and paint over it
file mkdir build/layout
cd build/layout
file delete -force bootstrap_switch.mag bootstrap_switch.gds
snap internal

# Upright bars that end at their end points
proc vbar {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# One-finger device from x0 y0, gate contact on top (t) or below (b). Source and drain strips are
# 0.62 wide, so a 0.14 riser from a strip passes the gate contact and a via pad on the next riser.
# Returns the x of the left strip, the gate and the right strip, and the y of the gate contact.
proc device {fet diff dcontact x0 y0 w l side} {
    set y1 [expr {$y0 + $w}]
    set left [expr {$x0 + 0.31}]
    set gate [expr {$x0 + 0.62 + $l / 2.0}]
    set right [expr {$x0 + 0.93 + $l}]
    rect $diff $x0 $y0 [expr {$x0 + 1.24 + $l}] $y1
    foreach x [list $left $right] {
        rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
        rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
        contact $dcontact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        contact mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    }
    set xg [expr {$x0 + 0.62}]
    rect $fet $xg $y0 [expr {$xg + $l}] $y1
    if {$side eq "t"} {
        set yc [expr {$y1 + 0.335}]
        rect poly $xg $y1 [expr {$xg + $l}] $yc
        rect poly $xg [expr {$y0 - 0.13}] [expr {$xg + $l}] $y0
    } else {
        set yc [expr {$y0 - 0.335}]
        rect poly $xg $yc [expr {$xg + $l}] $y0
        rect poly $xg $y1 [expr {$xg + $l}] [expr {$y1 + 0.13}]
    }
    # Pad 0.33 square, so poly keeps 0.08 around the contact on a gate of 0.15
    square poly $gate $yc 0.165
    rect li [expr {$gate - 0.165}] [expr {$yc - 0.085}] [expr {$gate + 0.165}] [expr {$yc + 0.085}]
    rect m1 [expr {$gate - 0.115}] [expr {$yc - 0.145}] [expr {$gate + 0.115}] [expr {$yc + 0.145}]
    contact pc [expr {$gate - 0.085}] [expr {$yc - 0.085}] [expr {$gate + 0.085}] [expr {$yc + 0.085}]
    contact mcon [expr {$gate - 0.085}] [expr {$yc - 0.085}] [expr {$gate + 0.085}] [expr {$yc + 0.085}]
    return [list $left $gate $right $yc]
}

# Tap strip along x, with its own metal1 over it
proc covered_tap {diff dcontact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    contact $dcontact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    contact mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

# Riser on metal1 from a device pin to its track, with the via onto the track
proc riser {x y track} {
    vbar m1 $x $y $track 0.07
    via1 $x $track
}

load bootstrap_switch -silent

# Tracks of the routing channel between the n row and the p row, metal2. The gate takes the lowest,
# next to the sampling gate. en and enb run at the far side behind vdd: beside the gate, enb pulled
# the gate 50 mV below vss as it fell, and en beside drive lifted the bottom plate, which together
# took the gate 0.11 V past the supply from the top plate at turn-on (extracted, tt).
set track [dict create gate 7.2 bottom 7.9 drive 8.6 top 9.3 vdd 10.0 en 10.7 enb 11.4]
proc at {net} {dict get $::track $net}
set left_edge -7.2

# Draw the n row mirrored about x = 0. msample sits on the axis with a on its left and b on its right,
# mtrack and mhold (the two W=1 devices on the gate) stand either side of it, and the pulldowns of the
# gate and of the bottom plate close the two ends, so the boosted gate meets the sampling device on the
# axis. The short devices share the tall ones' top at y 6, so every pin reaches the channel over a
# short riser.
set top_n 6.0
set y0 2.0
lassign [device nfet ndiff ndc -6.665 $y0 4 0.15 t] discharge_vss discharge_gate discharge_stack discharge_pad
lassign [device nfet ndiff ndc -4.675 $y0 4 0.15 t] pulldown_stack pulldown_gate pulldown_drain pulldown_pad
lassign [device nfet ndiff ndc -2.685 [expr {$top_n - 1}] 1 0.15 t] track_bottom track_gate track_a track_pad
lassign [device nfet ndiff ndc -0.695 $y0 4 0.15 t] sample_a sample_gate sample_b sample_pad
lassign [device nfet ndiff ndc 1.295 [expr {$top_n - 1}] 1 0.15 t] hold_drive hold_gate hold_bottom hold_pad
lassign [device nfet ndiff ndc 3.285 [expr {$top_n - 1}] 1 0.15 t] start_drive start_gate start_bottom start_pad
lassign [device nfet ndiff ndc 5.275 [expr {$top_n - 2}] 2 0.15 t] bottom_drain bottom_gate bottom_vss bottom_pad
puts "drew the n row: the sampling device on the axis, three more either side"

# Tap the substrate under the vss rail and drop both vss sources onto it
covered_tap psubdiff psc -7.0 7.0 0.9
rect m1 $left_edge 0.6 7.2 1.2
vbar m1 $discharge_vss 1.2 $y0 0.115
vbar m1 $bottom_vss 1.2 [expr {$top_n - 2}] 0.115

# Run vss on local interconnect and metal1 over the sampling gate, between the a and b strips, to keep
# the input off the held node. The metal1 line alone left 0.26 fF from a to b and the pair 0.08 fF
# (extracted), against 0.51 fF with neither.
vbar m1 $sample_gate 1.2 [expr {$y0 + 4}] 0.115
vbar li $sample_gate [expr {$y0 - 0.1}] [expr {$y0 + 3.9}] 0.085
contact mcon [expr {$sample_gate - 0.085}] $y0 [expr {$sample_gate + 0.085}] [expr {$y0 + 3.8}]

# Join the stack of the gate pulldown
hwire m1 $discharge_stack $pulldown_stack 4.0 0.15

# Take a and b down to the cell's lower edge, mirrored about the axis, and join mtrack's drain to a above
rect m1 [expr {$track_a - 0.115}] 5.35 [expr {$sample_a + 0.115}] 5.65
rect m1 -0.995 2.3 [expr {$sample_a + 0.115}] 2.6
rect m1 [expr {$sample_b - 0.115}] 2.3 0.995 2.6
foreach x {-0.995 0.995} {
    via1 $x 2.45
    vbar m2 $x 0.0 2.45 0.17
}

# Raise the n row pins to their tracks
riser $discharge_gate $discharge_pad [at enb]
riser $bottom_gate $bottom_pad [at enb]
riser $pulldown_gate $pulldown_pad [at vdd]
riser $pulldown_drain $top_n [at gate]
riser $track_gate $track_pad [at gate]
riser $sample_gate $sample_pad [at gate]
riser $hold_gate $hold_pad [at gate]
riser $track_bottom $top_n [at bottom]
riser $hold_bottom $top_n [at bottom]
riser $start_bottom $top_n [at bottom]
riser $bottom_drain $top_n [at bottom]
riser $hold_drive $top_n [at drive]
riser $start_drive $top_n [at drive]
riser $start_gate $start_pad [at en]

# Draw the p row with its gate contacts facing the channel. mrelease sits in a well on vdd, and
# mconnect and mcharge share a well on top, 1.75 away, because their bodies ride on the boosted plate.
set yp 12.6
lassign [device pfet pdiff pdc -4.0 $yp 1 0.15 b] release_vdd release_gate release_drive release_pad
lassign [device pfet pdiff pdc -0.5 $yp 0.42 0.15 b] connect_top connect_gate connect_drain connect_pad
lassign [device pfetlvt pdiff pdc 2.0 $yp 8 0.35 b] charge_vdd charge_gate charge_top charge_pad
puts "drew the p row: release, connect and charge devices"

# Tie each well to its net through a tap of its own
rect nwell -4.18 12.42 -2.43 14.68
covered_tap nsubdiff nsc -4.0 -2.61 14.2
vbar m1 $release_vdd [expr {$yp + 1}] 14.2 0.115
rect nwell -0.68 12.42 4.58 20.78
rect nsubdiff 3.9 $yp 4.4 [expr {$yp + 8}]
rect li 3.985 [expr {$yp + 0.12}] 4.315 [expr {$yp + 7.88}]
rect m1 4.035 $yp 4.265 [expr {$yp + 8}]
contact nsc 4.065 [expr {$yp + 0.12}] 4.235 [expr {$yp + 7.88}]
contact mcon 4.065 [expr {$yp + 0.12}] 4.235 [expr {$yp + 7.88}]
hwire m1 $charge_top 4.15 [expr {$yp + 7.5}] 0.15

# Drop the p row pins to their tracks. mrelease's source meets the pulldown gate's via on the vdd
# track through metal1, as a via of its own would sit 0.29 away.
vbar m1 $release_vdd $yp [at vdd] 0.07
hwire m1 $pulldown_gate $release_vdd [at vdd] 0.17
riser $release_gate $release_pad [at en]
riser $release_drive $yp [at drive]
riser $connect_top $yp [at top]
riser $connect_gate $connect_pad [at drive]
riser $connect_drain $yp [at gate]
riser $charge_vdd $yp [at vdd]
riser $charge_gate $charge_pad [at gate]
riser $charge_top $yp [at top]

# Draw the 8 x 8 boost capacitor beside the devices, bottom plate metal3 and top plate metal4
set cap_x 12.14
set cap_y 9.14
square m3 $cap_x $cap_y 4.14
square mimcap $cap_x $cap_y 4.0
square m4 $cap_x $cap_y 3.85
contact mimcc [expr {$cap_x - 3.8}] [expr {$cap_y - 3.8}] [expr {$cap_x + 3.8}] [expr {$cap_y + 3.8}]
puts "drew the boost capacitor, 8 x 8"

# Join the bottom plate by a metal3 tab onto the bottom track. The top plate leaves on metal4 and drops to
# metal3 1.54 from the capacitor, since other metal3 keeps 1.34 from it (capm.11).
rect m3 7.4 [expr {[at bottom] - 0.2}] 8.0 [expr {[at bottom] + 0.2}]
via2 7.6 [at bottom]
hwire m4 6.4 8.3 [at top] 0.25
via3 6.4 [at top]
via2 6.4 [at top]
square m3 6.4 [at top] 0.25

# Run each track from its first pin to its last, and en, enb and vdd on to the left edge for their ports
foreach {net from to} [list \
        enb $left_edge $bottom_gate \
        gate $pulldown_drain $charge_gate \
        bottom $track_bottom 7.6 \
        drive $release_drive $start_drive \
        en $left_edge $start_gate \
        vdd $left_edge $charge_vdd \
        top $connect_top 6.4] {
    hwire m2 $from $to [at $net] 0.17
}
flush_contacts

# Label the ports on metal
foreach {name layer x y} [list a m2 -0.995 0.2 b m2 0.995 0.2 vss m1 -7.0 0.9 \
        en m2 [expr {$left_edge + 0.2}] [at en] enb m2 [expr {$left_edge + 0.2}] [at enb] \
        vdd m2 [expr {$left_edge + 0.2}] [at vdd]] {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}
save bootstrap_switch
puts "saved bootstrap_switch"

gds write bootstrap_switch.gds
puts "wrote build/layout/bootstrap_switch.gds"
quit -noprompt
