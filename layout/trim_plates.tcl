# Trim plate switches layout

source layout/lib/shapes.tcl

# Start from an empty cell
file mkdir build/layout
cd build/layout
file delete -force trim_plates.mag trim_plates.gds
snap internal

# Tap strip under a rail
proc metal_tap {diff dcontact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    rect m1 [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    contact $dcontact [expr {$x1 + 0.18}] [expr {$y - 0.085}] [expr {$x2 - 0.18}] [expr {$y + 0.085}]
    contact mcon [expr {$x1 + 0.18}] [expr {$y - 0.085}] [expr {$x2 - 0.18}] [expr {$y + 0.085}]
}

# Channel tracks of each bit on metal2, from the n row up
set tracks {vss tap18 tap19 k kb s sb ref refb pp pn vdd}
set track_pitch 0.5
proc track_y {base net} {
    expr {$base + 1.9 + [lsearch -exact $::tracks $net] * $::track_pitch}
}

# One transistor 1.5 wide from x: left strip, gate and right strip 0.5 apart, each on its own metal1
# riser to its track in the channel. dir 1 puts the channel above the device (n row), -1 below it
# (p row). The gate pad widens to 0.27 for the licon (L 0.15).
proc fet {type diff dcontact x y w l nets dir base} {
    lassign $nets left gate right
    set y1 [expr {$y + $w}]
    rect $diff $x $y [expr {$x + 1.5}] $y1
    foreach dx {0.25 1.25} net [list $left $right] {
        set xs [expr {$x + $dx}]
        rect li [expr {$xs - 0.165}] [expr {$y + 0.06}] [expr {$xs + 0.165}] [expr {$y1 - 0.06}]
        contact $dcontact [expr {$xs - 0.085}] [expr {$y + 0.06}] [expr {$xs + 0.085}] [expr {$y1 - 0.06}]
        contact mcon [expr {$xs - 0.085}] [expr {$y + 0.06}] [expr {$xs + 0.085}] [expr {$y1 - 0.06}]
        set track [track_y $base $net]
        vwire m1 $xs [expr {$dir > 0 ? $y : $y1}] $track 0.115
        via1 $xs $track
    }
    set xg [expr {$x + 0.75}]
    set half [expr {$l / 2.0}]
    set pad [expr {max($half, 0.135)}]
    set edge [expr {$dir > 0 ? $y1 : $y}]
    set far [expr {$dir > 0 ? $y : $y1}]
    set yc [expr {$edge + $dir * 0.335}]
    rect $type [expr {$xg - $half}] $y [expr {$xg + $half}] $y1
    rect poly [expr {$xg - $half}] $edge [expr {$xg + $half}] $yc
    rect poly [expr {$xg - $half}] $far [expr {$xg + $half}] [expr {$far - $dir * 0.13}]
    rect poly [expr {$xg - $pad}] [expr {$yc - 0.165}] [expr {$xg + $pad}] [expr {$yc + 0.165}]
    rect li [expr {$xg - 0.085}] [expr {$yc - 0.165}] [expr {$xg + 0.085}] [expr {$yc + 0.165}]
    square m1 $xg $yc 0.145
    contact pc [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    contact mcon [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    set track [track_y $base $gate]
    vwire m1 $xg $yc $track 0.115
    via1 $xg $track
}

# Devices of a bit in eight slots 3 apart: the p side's switches left, the inverters and the ref
# mux in the middle, the n side's switches right, mirrored about the middle. The p row sits 1.5 to
# the right of the n row, so no two metal1 risers share an x.
set slot_pitch 3.0
set x0 8.0
set bit_height 12.4
set n_y 1.1
set p_y 9.4
set n_devices {
    {nnfet mvndiff mvndc 1.0 0.5 {tap19 sb pp}}
    {nnfet mvndiff mvndc 1.0 0.5 {pp s tap18}}
    {nfet ndiff ndc 0.42 0.15 {vss k kb}}
    {nfet ndiff ndc 0.42 0.15 {kb ref s}}
    {nfet ndiff ndc 0.42 0.15 {s refb k}}
    {nfet ndiff ndc 0.42 0.15 {vss s sb}}
    {nnfet mvndiff mvndc 1.0 0.5 {tap18 sb pn}}
    {nnfet mvndiff mvndc 1.0 0.5 {pn s tap19}}
}
set p_devices {
    {pfetlvt pdiff pdc 1.0 0.35 {tap19 s pp}}
    {pfetlvt pdiff pdc 1.0 0.35 {pp sb tap18}}
    {pfet pdiff pdc 0.84 0.15 {vdd k kb}}
    {pfet pdiff pdc 0.42 0.15 {kb refb s}}
    {pfet pdiff pdc 0.42 0.15 {s ref k}}
    {pfet pdiff pdc 0.84 0.15 {vdd s sb}}
    {pfetlvt pdiff pdc 1.0 0.35 {tap18 s pn}}
    {pfetlvt pdiff pdc 1.0 0.35 {pn sb tap19}}
}
set globals {vss vdd ref refb tap18 tap19}
proc strap_x {net} {expr {$::x0 - 2.2 - [lsearch -exact $::globals $net] * 0.8}}

proc draw_bit {bit} {
    global slot_pitch x0 bit_height n_y p_y n_devices p_devices tracks globals
    set base [expr {$bit * $bit_height}]
    set right [expr {$x0 + 8 * $slot_pitch}]

    # Place the n row and the p row
    foreach spec $n_devices slot {0 1 2 3 4 5 6 7} {
        lassign $spec type diff dcontact w l nets
        fet $type $diff $dcontact [expr {$x0 + $slot * $slot_pitch}] [expr {$base + $n_y}] $w $l $nets 1 $base
    }
    foreach spec $p_devices slot {0 1 2 3 4 5 6 7} {
        lassign $spec type diff dcontact w l nets
        fet $type $diff $dcontact [expr {$x0 + $slot * $slot_pitch + 1.5}] [expr {$base + $p_y}] $w $l $nets -1 $base
    }

    # Tap the substrate under the n row and the well over the p row, each up a riser to its track
    set sub_y [expr {$base + $n_y - 0.8}]
    set well_y [expr {$base + $p_y + 1.6}]
    metal_tap psubdiff psc [expr {$x0 - 1.3}] $right $sub_y
    rect nwell [expr {$x0 + 1.1}] [expr {$base + $p_y - 0.9}] [expr {$right + 1.9}] [expr {$well_y + 0.5}]
    metal_tap nsubdiff nsc [expr {$x0 + 1.4}] [expr {$right + 1.6}] $well_y
    vwire m1 [expr {$x0 - 0.9}] $sub_y [track_y $base vss] 0.115
    via1 [expr {$x0 - 0.9}] [track_y $base vss]
    vwire m1 [expr {$x0 + 1.25}] $well_y [track_y $base vdd] 0.115
    hwire m1 [expr {$x0 + 1.25}] [expr {$x0 + 1.6}] $well_y 0.115
    via1 [expr {$x0 + 1.25}] [track_y $base vdd]

    # Run the tracks; the shared nets reach the straps at the left edge
    foreach net $tracks {
        set y [track_y $base $net]
        if {$net in $globals} {
            set start [strap_x $net]
            via2 $start $y
        } else {
            set start [expr {$x0 - 0.4}]
        }
        hwire m2 $start [expr {$right + 1.0}] $y 0.1
        if {$net in {k pp pn}} {
            box [grid [expr {$x0 - 0.4}]] [grid $y] [grid [expr {$x0 - 0.4}]] [grid $y]
            label $net$bit c m2
        }
    }
}

for {set bit 0} {$bit < 5} {incr bit} {
    draw_bit $bit
}

# Straps of the shared nets down the left edge
set top [expr {4 * $bit_height + [track_y 0 vdd]}]
foreach net $globals {
    set x [strap_x $net]
    vwire m3 $x [track_y 0 vss] $top 0.2
    box [grid $x] [grid $top] [grid $x] [grid $top]
    label $net c m3
}
flush_contacts
save trim_plates
puts "drew trim_plates: 80 transistors in 5 bits"

gds write trim_plates.gds
puts "wrote build/layout/trim_plates.gds"
quit -noprompt
