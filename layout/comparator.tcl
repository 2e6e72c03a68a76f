# Comparator layout

source layout/lib/shapes.tcl

# Start from an empty cell: load would read an earlier run's drawing and paint over it
file mkdir build/layout
cd build/layout
file delete -force comparator.mag comparator.gds
snap internal
load comparator -silent

proc stack12 {x y} {via1 $x $y; via2 $x $y}
# A metal3 pad that carries only vias is lengthened to the minimum area
proc pad3 {x y} {rect m3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]}
proc stack13 {x y} {via1 $x $y; via2 $x $y; via3 $x $y; pad3 $x $y}

# Poly contact with its local interconnect and metal1 pad
proc gate_contact {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    contact pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    contact mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Fingers on one diffusion centred on xc, left to right, at the given pitch (0 for the closest).
# sides gives each gate's contact: t or b for a pad above or below, n for none, dt or db for an
# end dummy whose gate joins its outer strip on local interconnect. Returns the strips, then the gates.
proc fingers {fet diff dcontact xc y0 w l sides {pitch 0}} {
    if {$pitch == 0} {set pitch [expr {max($l + 0.29, 0.5)}]}
    set count [llength $sides]
    set width [expr {$count * $pitch + 0.29}]
    set x0 [expr {$xc - $width / 2.0}]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 [expr {$x0 + $width}] $y1
    set strips {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x0 + 0.145 + $i * $pitch}]
        lappend strips $x
        rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
        if {$::strip_metal} {rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1}
        contact $dcontact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        if {$::strip_metal} {contact mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]}
    }
    set gates {}
    foreach side $sides {
        set i [llength $gates]
        set x [expr {$x0 + 0.145 + ($i + 0.5) * $pitch}]
        set xg [expr {$x - $l / 2.0}]
        lappend gates $x
        rect $fet $xg $y0 [expr {$xg + $l}] $y1
        set top 0.13
        set bottom 0.13
        if {[string index $side end] eq "t"} {set top 0.5}
        if {[string index $side end] eq "b"} {set bottom 0.5}
        rect poly $xg [expr {$y0 - $bottom}] [expr {$xg + $l}] $y0
        rect poly $xg $y1 [expr {$xg + $l}] [expr {$y1 + $top}]
        if {$side eq "n"} continue
        set yc [expr {[string index $side end] eq "t" ? $y1 + 0.335 : $y0 - 0.335}]
        # Short gates widen under their contact
        if {$l < 0.27} {rect poly [expr {$x - 0.135}] [expr {$yc - 0.165}] [expr {$x + 0.135}] [expr {$yc + 0.165}]}
        if {[string index $side 0] eq "d"} {
            rect li [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
            contact pc [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
            set outer [lindex $strips [expr {$i == 0 ? 0 : $count}]]
            hwire li $outer $x $yc 0.085
            vwire li $outer $yc [expr {$side eq "dt" ? $y1 : $y0}] 0.085
        } else {
            gate_contact $x $yc
        }
    }
    return [list $strips $gates]
}

# Metal1 reaches a strip at one point where the strip runs on local interconnect alone
set strip_metal 1
proc strip_tap {x y} {
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    contact mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# MIM capacitor of side a centred on x y; the caller draws its metal3 bottom plate
proc mim {x y a} {
    set half [expr {$a / 2.0}]
    square mimcap $x $y $half
    square m4 $x $y [expr {$half - 0.15}]
    contact mimcc [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]
}

# The cell is drawn about the axis x = 0. Matched pairs are interdigitated on one diffusion centred
# on it; every other device and wire mirrors its partner, p to the right where it is not stated.
# The input pair's bars, tracks and risers cannot mirror each other, so each is its partner turned by
# half a turn about the pair's centre. The drain tracks sit 0.07 below that centre and the tail track
# 0.05, because the drive row above the inp bar adds drain coupling that the tail below the inn bar does not.
set edge 8.2
set caps_x 6.7
set track_n 4.13
set track_tail 4.70
set track_p 5.23
set riser 4.5
set latch_row 11.455
set latch_low 11.98
set latch_high 12.32

# Rails and taps
rect m1 -$edge -0.3 $edge 0.3
tap psubdiff psc [expr {0.8 - $edge}] [expr {$edge - 0.8}] 0.0
rect m1 -3.85 9.6 3.85 10.2
rect psubdiff -2.5 9.65 2.5 10.15
rect li -2.38 9.735 2.38 10.065
contact psc -2.38 9.815 2.38 9.985
contact mcon -2.38 9.815 2.38 9.985
rect m1 -$edge 17.4 $edge 18.0
rect nwell -5.45 12.15 5.45 18.35
tap nsubdiff nsc -4.2 4.2 17.7
# Join the middle vss rail to the bottom one on metal3, where no drain track runs on metal2
foreach x {-3.1 3.1} {
    stack12 $x 0.0
    stack12 $x 9.9
    vwire m3 $x 0.0 9.9 0.15
}
puts "rails and taps"

# Tail, four fingers: tail | vss | tail | vss | tail. Its clk bar runs below it, so that the tail
# stands between clk and the inn bar of the pair.
# The tail and the pair run their strips on local interconnect, away from each other's metal1
set strip_metal 0
lassign [fingers nfet ndiff ndc 0.0 1.0 1.5 0.15 {b b b b}] strips gates
foreach i {1 3} {
    set x [lindex $strips $i]
    strip_tap $x 1.2
    strip_tap $x 2.3
    vwire m1 $x 2.3 2.735 0.115
    via1 $x 1.2
    vwire m2 $x 1.2 0.0 0.17
    via1 $x 0.0
}
foreach i {0 2 4} {
    strip_tap [lindex $strips $i] 2.1
    via1 [lindex $strips $i] 2.1
}
hwire m2 [lindex $strips 0] [lindex $strips 4] 2.1 0.17
# Join the tail to the pair on metal3 along the axis
via2 0.0 2.1
stack12 0.0 $track_tail
vwire m3 0.0 2.1 $track_tail 0.15
hwire m1 -3.8 3.8 0.665 0.145
foreach x {-3.8 3.8} {stack13 $x 0.665}
puts "tail"

# Input pair, dummy | A A | B B B B | A A | dummy, A = XMpairp (inp, drain_p) and B = XMpairn.
# Strips: tail, tail, drain_p, tail, drain_n, tail, drain_n, tail, drain_p, tail, tail.
# The dummies hold gate, source and drain on tail, so LVS drops them.
lassign [fingers nfet ndiff ndc 0.0 3.5 2.5 0.5 {dt t t b b b b t t db}] strips gates
set strip_metal 1
foreach i {0 1 3 5 7 9 10} {
    strip_tap [lindex $strips $i] $track_tail
    via1 [lindex $strips $i] $track_tail
}
foreach i {2 8} {
    strip_tap [lindex $strips $i] $track_p
    via1 [lindex $strips $i] $track_p
}
foreach i {4 6} {
    strip_tap [lindex $strips $i] $track_n
    via1 [lindex $strips $i] $track_n
}
hwire m2 [lindex $strips 0] [lindex $strips 10] $track_tail 0.17
hwire m2 -$riser [lindex $strips 8] $track_n 0.17
hwire m2 [lindex $strips 2] $riser $track_p 0.17
# inp bar above the A gates leaves left, inn bar below the B gates leaves right, at equal lengths
hwire m1 -5.05 [lindex $gates 8] 6.335 0.145
hwire m1 [lindex $gates 1] 5.05 3.165 0.145
stack12 -5.05 6.335
stack12 5.05 3.165
# Shield both bars from outside on vss, so that each input sees only its pair across the gap
hwire m1 -3.4 5.3 2.78 0.07
hwire m1 -5.3 3.4 6.72 0.07
# Local interconnect under each shield stops the fringe of the tail gates below the inn bar
hwire li -3.4 5.3 2.78 0.085
hwire li -5.3 3.4 6.72 0.085
foreach x {-0.5 0.5} {vwire li $x 2.5 2.78 0.085}
foreach x {-2.39 2.39} {vwire li $x 6.72 7.85 0.085}
puts "input pair"

# Drain risers, each the same length from the lower track to its precharge device
foreach sign {-1 1} {
    set x [expr {$sign * $riser}]
    vwire m2 $x 1.25 8.25 0.17
    via1 $x $track_tail
    via2 $x $track_tail
    via3 $x $track_tail
    # Each pad grows away from its side's compensation capacitor
    rect m3 [expr {$x - 0.2}] [expr {$track_tail - 0.2 - ($sign > 0 ? 0.3 : 0)}] [expr {$x + 0.2}] [expr {$track_tail + 0.2 + ($sign < 0 ? 0.3 : 0)}]
}

# Capacitors on each side: compensation (top plate clk) below, neutralisation (top plate the far drain)
# above, on one metal3 bottom plate that is the input. Other metal3 keeps 1.34 from them (capm.11).
# The right column is the left one turned by half a turn about the pair's centre, so that each input
# leaves beside its own neutralisation capacitor.
foreach sign {-1 1} {
    set x [expr {$sign * $caps_x}]
    set comp [expr {$sign < 0 ? 3.35 : 6.15}]
    set neutral [expr {$sign < 0 ? 5.6 : 3.9}]
    rect m3 [expr {$x - 0.84}] [expr {$sign < 0 ? 2.51 : 3.225}] [expr {$x + 0.84}] [expr {$sign < 0 ? 6.275 : 6.99}]
    mim $x $comp 1.4
    mim $x $neutral 1.07
    hwire m4 [expr {$sign * 3.8}] [expr {$sign * 7.8}] 0.665 0.2
    vwire m4 [expr {$sign * 7.8}] 0.665 9.5 0.2
    hwire m4 [expr {$sign * 7.8}] $x $comp 0.2
    hwire m4 [expr {$sign * $riser}] $x $neutral 0.2
    vwire m4 [expr {$sign * $riser}] $track_tail $neutral 0.2
}
hwire m3 -5.05 [expr {-$caps_x}] 6.335 0.2
hwire m3 5.05 $caps_x 3.165 0.2
puts "capacitors"

# Reset switches, native, one per side: vcm outside, the input inside, gate rst below
foreach sign {-1 1} {
    set x [expr {$sign * $caps_x}]
    lassign [fingers nnfet mvndiff mvndc $x 1.0 0.6 0.5 {b}] strips gates
    set outer [lindex $strips [expr {$sign < 0 ? 0 : 1}]]
    set inner [lindex $strips [expr {$sign < 0 ? 1 : 0}]]
    stack12 $inner 1.3
    vwire m3 $inner 1.3 [expr {$sign < 0 ? 2.6 : 3.3}] 0.2
    stack12 $outer 1.1
    vwire m3 $outer 1.1 -0.75 0.2
    set gate [expr {$sign * 6.0}]
    hwire m1 $x $gate 0.665 0.145
    via1 $gate 0.665
    vwire m2 $gate 0.665 -1.3 0.17
}
hwire m2 -6.0 6.0 -1.3 0.17
hwire m3 [expr {-$caps_x - 0.395}] [expr {$caps_x + 0.395}] -0.75 0.2
puts "reset switches"

# Precharge, one per side in its own well: the drain inside on its riser, vdd outside, gate clk above.
# clk climbs outside the capacitors on metal4.
foreach sign {-1 1} {
    set xc [expr {$sign * 5.4}]
    rect nwell [expr {$sign * 4.8}] 7.55 [expr {$sign * 6.9}] 9.15
    set x1 [expr {min($sign * 6.1, $sign * 6.7)}]
    tap nsubdiff nsc $x1 [expr {$x1 + 0.6}] 8.25
    rect m1 $x1 8.05 [expr {$x1 + 0.6}] 8.45
    lassign [fingers pfet pdiff pdc $xc 7.95 0.6 0.15 {t}] strips gates
    set inner [lindex $strips [expr {$sign < 0 ? 1 : 0}]]
    set outer [lindex $strips [expr {$sign < 0 ? 0 : 1}]]
    hwire m2 [expr {$sign * $riser}] $inner 8.25 0.17
    via1 $inner 8.25
    hwire m1 $outer [expr {$sign * 6.3}] 8.25 0.115
    via1 [expr {$sign * 6.3}] 8.25
    vwire m2 [expr {$sign * 6.3}] 8.25 17.7 0.17
    via1 [expr {$sign * 6.3}] 17.7
    set stack [expr {$sign * 5.75}]
    hwire m1 $xc $stack 8.885 0.145
    vwire m1 $stack 8.885 9.5 0.145
    stack13 $stack 9.5
    hwire m4 $stack [expr {$sign * 7.8}] 9.5 0.2
}
puts "precharge"

# Drive pair, one device per side: vss | drain gate | latch | drain gate | vss, gates below.
# Its gates keep 0.87 from the inp bar, out of reach of its fringe.
# The drive and latch strips run on local interconnect, which keeps metal1 off the latch nodes
set strip_metal 0
foreach sign {-1 1} {
    set xc [expr {$sign * 1.8}]
    lassign [fingers nfet ndiff ndc $xc 7.85 1.5 0.3 [expr {$sign < 0 ? {n b} : {b n}}]] strips gates
    foreach i {0 2} {
        strip_tap [lindex $strips $i] 9.2
        vwire m1 [lindex $strips $i] 9.2 9.9 0.115
    }
    set outer [lindex $strips [expr {$sign < 0 ? 0 : 2}]]
    strip_tap $outer 8.0
    vwire m1 $outer 8.0 6.765 0.115
    set near [lindex $gates [expr {$sign < 0 ? 1 : 0}]]
    # The outer gate joins the inner one on poly, away from the inp bar
    rect poly [expr {[lindex $gates 0] - 0.15}] 7.35 [expr {[lindex $gates 1] + 0.15}] 7.72
    via1 $near 7.515
    vwire m2 $near 7.515 8.25 0.17
    hwire m2 $near [expr {$sign * $riser}] 8.25 0.17
    # Each latch node climbs on metal2 to the nearest NMOS drain of its own latch side
    strip_tap $xc 8.9
    via1 $xc 8.9
    vwire m2 $xc 8.9 $latch_row 0.17
}
hwire m2 -1.8 -0.79 $latch_row 0.17
via1 -0.79 $latch_row
# The right jog carries a stub over the source strip, so that both jogs see the same strips
hwire m2 1.36 2.37 $latch_row 0.17
via1 2.37 $latch_row
puts "drive pair"

# Latch core, one NMOS row and one PMOS row of eight half-width fingers, A A B B B B A A, where
# A = XMlatchnp and XMlatchpp (gate latch_n, drain latch_p) and B = XMlatchnn and XMlatchpn. Each
# device keeps its two drain strips inside, so both latch nodes carry the same junctions.
# Strips: source, latch_p, source, latch_n, source, latch_n, source, latch_p, source.
set nrow [expr {$latch_row - 0.25}]
set prow 12.64
lassign [fingers nfetlvt ndiff ndc 0.0 $nrow 0.5 0.42 {n n n n n n n n} 0.79] strips gates
# The latch PMOS is L 0.40 for a faster regeneration at ss
lassign [fingers pfetlvt pdiff pdc 0.0 $prow 1.0 0.40 {n n n n n n n n} 0.79] pstrips pgates
# Each NMOS gate climbs on poly of its own length and stops 0.13 short of the PMOS diffusion, where
# the shorter PMOS gate's own end takes over
foreach x $gates {rect poly [expr {$x - 0.21}] [expr {$nrow + 0.5}] [expr {$x + 0.21}] [expr {$prow - 0.13}]}
foreach i {0 2 4 6 8} {
    strip_tap [lindex $strips $i] [expr {$nrow + 0.145}]
    vwire m1 [lindex $strips $i] [expr {$nrow + 0.145}] 9.9 0.115
    strip_tap [lindex $pstrips $i] 13.495
    vwire m1 [lindex $pstrips $i] 13.495 14.05 0.115
}
foreach i {1 3 5 7} {
    strip_tap [lindex $strips $i] $latch_row
    strip_tap [lindex $pstrips $i] 12.785
    vwire m1 [lindex $strips $i] $latch_row 12.785 0.115
}
hwire m1 [lindex $pstrips 0] [lindex $pstrips 8] 14.05 0.145
foreach x {-0.79 0.79} {vwire m1 $x 14.05 15.345 0.115}
# End dummies on poly over field
foreach sign {-1 1} {rect poly [expr {$sign * 3.385}] [expr {$nrow - 0.13}] [expr {$sign * 3.605}] 13.77}

# Cross-coupling on two local interconnect bars in the gap, each running under the other side's
# drains and out to its own NOR gate: latch_p joins the B gates low, latch_n the A gates high.
proc poly_tap {x y} {
    contact pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc drain_tap {x y} {
    contact mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
hwire li -2.845 4.6 $latch_low 0.085
hwire li -4.6 2.845 $latch_high 0.085
foreach i {2 3 4 5} {poly_tap [lindex $gates $i] $latch_low}
foreach i {0 1 6 7} {poly_tap [lindex $gates $i] $latch_high}
foreach x {-2.37 2.37} {drain_tap $x $latch_low}
foreach x {-0.79 0.79} {drain_tap $x $latch_high}
# Both NOR taps sit on the lower level, clear of the NOR PMOS implant
foreach sign {-1 1} {
    set x [expr {$sign * 4.6}]
    rect poly [expr {$x - 0.165}] [expr {$latch_low - 0.135}] [expr {$x + 0.165}] [expr {$latch_low + 0.135}]
    poly_tap $x $latch_low
    rect li [expr {$x - 0.165}] [expr {$latch_low - 0.085}] [expr {$x + 0.165}] [expr {$latch_low + 0.085}]
    vwire li $x $latch_low $latch_high 0.085
}
puts "latch"

# NOR halves, mirrored: left drives q from latch_n and qb, right drives qb from latch_p and q.
# Outside in, NMOS vss | latch | out | cross | vss and PMOS vdd | latch | nor | cross | out. The latch
# gate takes its tap on the latch bars in the gap, the cross gate above the PMOS.
foreach sign {-1 1} {
    set xc [expr {$sign * 4.35}]
    set psides [expr {$sign < 0 ? {n t} : {t n}}]
    lassign [fingers nfet ndiff ndc $xc 9.5 2.0 0.15 {n n}] strips gates
    lassign [fingers pfet pdiff pdc $xc 12.64 4.0 0.15 $psides] pstrips pgates
    foreach x $gates {rect poly [expr {$x - 0.075}] 11.5 [expr {$x + 0.075}] 12.64}
    set outer [expr {$sign * 4.85}]
    set inner [expr {$sign * 3.85}]
    strip_tap $outer 9.65
    strip_tap $inner 9.9
    vwire m1 $outer 9.65 9.1 0.115
    vwire m1 $inner 9.9 9.1 0.115
    hwire m1 $outer $inner 9.1 0.145
    strip_tap $outer 16.495
    vwire m1 $outer 16.495 17.7 0.115
    strip_tap $xc 10.5
    strip_tap $inner 14.9
    stack12 $xc 10.5
    vwire m3 $xc 10.5 14.9 0.15
    hwire m3 $xc $inner 14.9 0.2
    stack12 $inner 14.9
}
# q over the latch tail on metal3, qb below it on metal2, each to the far cross gate
vwire m3 -3.85 14.9 15.6 0.15
hwire m3 -3.85 3.25 15.6 0.15
vwire m3 3.25 15.6 16.975 0.15
hwire m3 3.25 4.1 16.975 0.15
stack12 4.1 16.975
hwire m2 3.85 -3.25 14.9 0.17
vwire m2 -3.25 14.9 16.975 0.17
hwire m2 -3.25 -4.1 16.975 0.17
via1 -4.1 16.975
puts "nor latch"

# Latch tail: vdd | tail | vdd | tail | vdd on the latch columns, gates on a poly comb above, clkb at its end
# The latch tail strips run on local interconnect too, each reached by metal1 at one point
lassign [fingers pfet pdiff pdc 0.0 15.2 1.5 0.15 {n n n n} 0.79] strips gates
set strip_metal 1
foreach x $gates {rect poly [expr {$x - 0.075}] 16.7 [expr {$x + 0.075}] 17.03}
rect poly -1.26 16.83 2.335 17.03
rect poly 2.065 16.765 2.335 17.095
gate_contact 2.2 16.93
via1 2.2 16.93
foreach i {0 2 4} {
    strip_tap [lindex $strips $i] 16.555
    vwire m1 [lindex $strips $i] 16.555 17.7 0.115
}
foreach i {1 3} {
    strip_tap [lindex $strips $i] 15.345
    strip_tap [lindex $strips $i] 15.95
    via1 [lindex $strips $i] 15.95
}
hwire m2 [lindex $strips 1] [lindex $strips 3] 15.95 0.17
puts "latch tail"

flush_contacts

# Port labels
foreach {name layer x y} [list \
        vss m1 0.0 0.0 vdd m1 0.0 17.7 \
        inp m3 [expr {-$caps_x}] 2.7 inn m3 $caps_x 3.4 \
        clk m3 -3.8 0.665 clkb m2 2.2 16.93 \
        rst m2 0.0 -1.3 vcm m3 0.0 -0.75 \
        q m3 0.0 15.6 qb m2 0.0 14.9] {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}
save comparator
gds write comparator.gds
puts "wrote build/layout/comparator.gds"
quit -noprompt
