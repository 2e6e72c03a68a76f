# Interpolation core layout

# Usage, from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/interp_core.tcl
# Writes build/layout/preamp.mag, interp_core.mag and interp_core.gds.

# Take the load resistor's length from the preamp's netlist (make netlist), so the drawing follows it
set file [open build/netlist/preamp.spice]
set preamp_netlist [read $file]
close $file
if {![regexp {XRLOADP [^\n]* W=0\.5 L=([0-9.]+)} $preamp_netlist -> load_length]} {
    error "build/netlist/preamp.spice gives no W=0.5 length for RLOADP"
}
puts "load resistors W 0.5 L $load_length"

source layout/lib/shapes.tcl

# Start from empty cells: load would read an earlier run's drawing and paint over it
file mkdir build/layout
cd build/layout
file delete -force preamp.mag interp_core.mag interp_core.gds
snap internal

# Fingers on one diffusion, left to right; sides gives each gate's contact, t or b.
# Returns the x of each source/drain strip, then of each gate.
proc fingers {fet diff dcontact x0 y0 w l sides} {
    set pitch [expr {$l + 0.29}]
    set count [llength $sides]
    set y1 [expr {$y0 + $w}]
    rect $diff $x0 $y0 [expr {$x0 + $count * $pitch + 0.29}] $y1
    set strips {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$x0 + 0.145 + $i * $pitch}]
        lappend strips $x
        rect li [expr {$x - 0.165}] [expr {$y0 + 0.06}] [expr {$x + 0.165}] [expr {$y1 - 0.06}]
        rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
        contact $dcontact [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        contact mcon [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    }
    set gates {}
    foreach side $sides {
        set i [llength $gates]
        set xg [expr {$x0 + 0.29 + $i * $pitch}]
        set x [expr {$xg + $l / 2.0}]
        lappend gates $x
        rect $fet $xg $y0 [expr {$xg + $l}] $y1
        # gate contact 0.25 from the diffusion, the far end capped by 0.13
        if {$side eq "t"} {
            rect poly $xg $y1 [expr {$xg + $l}] [expr {$y1 + 0.5}]
            rect poly $xg [expr {$y0 - 0.13}] [expr {$xg + $l}] $y0
            set yc [expr {$y1 + 0.335}]
        } else {
            rect poly $xg [expr {$y0 - 0.5}] [expr {$xg + $l}] $y0
            rect poly $xg $y1 [expr {$xg + $l}] [expr {$y1 + 0.13}]
            set yc [expr {$y0 - 0.335}]
        }
        rect li [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
        rect m1 [expr {$x - 0.115}] [expr {$yc - 0.145}] [expr {$x + 0.115}] [expr {$yc + 0.145}]
        contact pc [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        contact mcon [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    }
    return [list $strips $gates]
}

# High-resistance poly bar upright, W 0.5, its heads 2.16 long, from y0 up; Magic reports the drawn
# body plus 0.16 as L
proc resistor {xc y0 length} {
    set body [expr {$length - 0.16}]
    set y1 [expr {$y0 + 2.16}]
    set y2 [expr {$y1 + $body}]
    rect ppolyres [expr {$xc - 0.25}] $y1 [expr {$xc + 0.25}] $y2
    foreach inner [list $y1 $y2] sign {-1 1} {
        set outer [expr {$inner + $sign * 2.16}]
        rect li [expr {$xc - 0.25}] $inner [expr {$xc + 0.25}] $outer
        rect m1 [expr {$xc - 0.2}] [expr {$inner + $sign * 0.025}] [expr {$xc + 0.2}] [expr {$outer - $sign * 0.03}]
        contact xpc [expr {$xc - 0.25}] $inner [expr {$xc + 0.25}] $outer
        contact mcon [expr {$xc - 0.17}] [expr {$inner + $sign * 0.085}] [expr {$xc + 0.17}] [expr {$outer - $sign * 0.09}]
    }
}

# Preamp cell: 32 wide, 38.5 high with loads of L 31. The input pins inp and inn (metal3, x 14.3 and
# 17.7, y 3.5) sit on the reset drains at the bottom, right at the input gates, so the interpolation
# capacitors below reach them with a few um of wire; the outputs outn and outp leave at the top
# (x 10.2 and 21.8).
set resistor_y 2.5
set mid_y [expr {$resistor_y + 3.24 + $load_length - 0.16}]
set preamp_height [expr {$mid_y + 1.92}]
set rails {vcm 0.8 rst 1.8 vbn 17.8 vss 18.8 vdd 31.1}

# Every p-side wire mirrors an n-side wire about x = cx (inp and outn left, inn and outp right), and
# rst, vcm, vbn, tail, vdd and mid run on the axis. The core bench on the extracted netlist sees the
# wiring, not gradients: an interdigitated (ABBA) draft, whose two sides were wired differently, gave
# 0.41 LSB of zero-crossing error there (extracted, ss_cold). So each pair is one diffusion around its
# shared node, a finger a device as in the schematic, matched by mirror symmetry. From the bottom up
# the cell holds the reset switches, the input pair, the tail and the loads, so the input gates face
# the capacitor row and the inputs stay clear of the output risers.
proc draw_preamp {} {
    load preamp -silent
    set cx 16.0
    set right 32.0
    foreach {net y} $::rails {
        rect m1 0 [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    }
    # Keep the tap clear of the load resistors that cross the vss rail
    tap psubdiff psc [expr {$cx - 6.8}] [expr {$cx + 6.8}] 18.8
    rect nwell [expr {$cx - 4}] 20.7 [expr {$cx + 4}] 31.9
    tap nsubdiff nsc [expr {$cx - 3.5}] [expr {$cx + 3.5}] 31.1

    # Reset switches share their vcm source: inp | vcm | inn, gates to rst below
    lassign [fingers nnfet mvndiff mvndc [expr {$cx - 0.935}] 3.0 1.0 0.5 {b b}] strips gates
    lassign $strips inp vcm inn
    hwire m1 [lindex $gates 0] [lindex $gates 1] 2.665 0.145
    rect m1 [expr {$cx - 0.2}] 1.8 [expr {$cx + 0.2}] 2.665
    via1 $vcm 3.5
    vwire m2 $vcm 0.8 3.5 0.17
    via1 $vcm 0.8

    # Input pair: outn | inp | tail | inn | outp, gate contacts below, on the reset drains
    set pair [fingers nfetlvt ndiff ndc [expr {$cx - 0.935}] 5.6 4.0 0.5 {b b}]
    lassign [lindex $pair 0] outn tail outp
    # Pins 1.7 off the axis, so the two inputs rise 3.4 apart
    foreach strip [list $inp $inn] gate [lindex $pair 1] pin [list [expr {$cx - 1.7}] [expr {$cx + 1.7}]] {
        via1 $strip 3.5
        hwire m1 $strip $pin 3.5 0.145
        via1 $pin 3.5
        via2 $pin 3.5
        vwire m3 $pin 3.3 3.7 0.2
        vwire m1 $strip 3.5 5.265 0.115
        hwire m1 $strip $gate 5.265 0.145
    }
    foreach sign {-1 1} drain [list $outn $outp] {
        via1 $drain 9.0
        hwire m2 $drain [expr {$cx + $sign * 5.8}] 9.0 0.2
        via2 [expr {$cx + $sign * 5.8}] 9.0
    }

    # Tail: two fingers of 6 um, tail strip on the axis up from the pair, sources to vss on metal2
    lassign [fingers nfet ndiff ndc [expr {$cx - 1.435}] 10.6 6.0 1.0 {t t}] strips gates
    lassign $strips left tail_strip right
    vwire m1 $cx 9.6 10.6 0.115
    hwire m1 [lindex $gates 0] [lindex $gates 1] 16.935 0.145
    rect m1 [expr {$cx - 0.3}] 16.935 [expr {$cx + 0.3}] 17.8
    foreach x [list $left $right] {
        via1 $x 16.2
        vwire m2 $x 16.2 18.8 0.17
        via1 $x 18.8
    }

    # Substrate taps beside the reset switches and the input pair, up to vss on metal2
    foreach x [list [expr {$cx - 2.5}] [expr {$cx + 2.5}]] {
        rect psubdiff [expr {$x - 0.3}] 3.0 [expr {$x + 0.3}] 9.6
        rect li [expr {$x - 0.165}] 3.12 [expr {$x + 0.165}] 9.48
        contact psc [expr {$x - 0.085}] 3.12 [expr {$x + 0.085}] 9.48
        contact mcon [expr {$x - 0.085}] 3.12 [expr {$x + 0.085}] 9.48
        vwire m1 $x 3.16 16.5 0.16
        via1 $x 16.5
        vwire m2 $x 16.5 18.8 0.17
        via1 $x 18.8
    }

    # Loads: outn | vdd | outp, common gate mid
    lassign [fingers pfetlvt pdiff pdc [expr {$cx - 1.435}] 21.5 8.0 1.0 {t t}] strips gates
    lassign $strips outn vdd outp
    hwire m1 [lindex $gates 0] [lindex $gates 1] 29.835 0.145
    via1 $vdd 27.5
    vwire m2 $vdd 27.5 31.1 0.2
    via1 $vdd 31.1
    foreach sign {-1 1} drain [list $outn $outp] {
        via1 $drain 23.5
        hwire m2 $drain [expr {$cx + $sign * 5.8}] 23.5 0.2
        via2 [expr {$cx + $sign * 5.8}] 23.5
    }

    # Load resistors upright at cx -+ 8, outputs on the lower heads, mid on the upper ones
    set head [expr {$::resistor_y + 1.1}]
    foreach sign {-1 1} {
        set x [expr {$cx + $sign * 8}]
        resistor $x $::resistor_y $::load_length
        set riser [expr {$cx + $sign * 5.8}]
        vwire m3 $riser $head $::preamp_height 0.2
        hwire m3 $riser [expr {$x + $sign * 0.5}] $head 0.2
        via2 [expr {$x + $sign * 0.5}] $head
        via1 $x $head
        hwire m2 $x [expr {$x + $sign * 0.5}] $head 0.2
        via1 $x $::mid_y
    }
    # mid: from both load gates up beside the vdd wire, then out to both upper heads
    foreach x [list [expr {$cx - 0.645}] [expr {$cx + 0.645}]] {
        vwire m1 $x 29.835 30.3 0.145
        via1 $x 30.3
        vwire m2 $x 30.3 $::mid_y 0.2
    }
    hwire m2 [expr {$cx - 8}] [expr {$cx + 8}] $::mid_y 0.2
    flush_contacts

    foreach {name layer x y} [list inp m3 [expr {$cx - 1.7}] 3.5 inn m3 [expr {$cx + 1.7}] 3.5 \
            outp m3 [expr {$cx + 5.8}] [expr {$::preamp_height - 0.2}] outn m3 [expr {$cx - 5.8}] [expr {$::preamp_height - 0.2}]] {
        box [grid $x] [grid $y] [grid $x] [grid $y]
        label $name c $layer
    }
    foreach {net y} $::rails {
        box [grid 0.3] [grid $y] [grid 0.3] [grid $y]
        label $net c m1
    }
    save preamp
    puts "drew preamp, [format %.1f $::preamp_height] um high"
}

draw_preamp

# Unit capacitor 3.4 x 3.4 centred on x y: bottom plate metal3, top plate metal4
proc unit {x y} {
    square m3 $x $y 1.84
    square mimcap $x $y 1.7
    square m4 $x $y 1.55
    contact mimcc [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
}

# Core: stage s has its preamps at X0 + k * pitch(s); a capacitor row holds four units per input,
# p1 n1 n2 p2 at -1.5 to 1.5 unit pitches, so the p and n halves of each input share one centroid.
# Each input's units sit right under the preamp they feed, so the top plates (the high-impedance
# preamp inputs) join the input gates over a few um; the bottom plates drop to the source tracks
# below the row.
set unit_pitch 4.9
set stage_pitch [expr {8 * $unit_pitch}]
set x0 24.0
set row_height [expr {$preamp_height + 14.1}]
set offsets {p 1 -1.5 n 1 -0.5 n 2 0.5 p 2 1.5}
set pin_dx 1.7

proc draw_core {} {
    global unit_pitch stage_pitch x0 row_height offsets preamp_height pin_dx
    load interp_core -silent
    set last [expr {$x0 + 16 * $stage_pitch}]
    set left [expr {$x0 - 23}]
    set right [expr {$last + 19}]
    set straps [list vss [expr {$x0 - 18}] vdd [expr {$x0 - 19.5}] vcm [expr {$x0 - 21}] vbn [expr {$x0 - 22.5}]]
    set far [expr {$last + 18}]
    set top [expr {2.0 + 3 * $row_height}]

    foreach stage {1 2 3} count {5 9 17} {
        set pitch [expr {$stage_pitch * (1 << (3 - $stage))}]
        set base [expr {2.0 + ($stage - 1) * $row_height}]
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$x0 + $k * $pitch}]
            box 0 0 0 0
            getcell preamp child 0 0 parent [grid [expr {$x - 16}]] [grid $base]
            identify xs${stage}_$k
        }
        # Rails run the whole width; supplies join the straps at both sides
        foreach {net y} $::rails {
            set y [expr {$base + $y}]
            rect m1 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
            if {$net eq "rst"} {
                box [grid [expr {$left + 0.3}]] [grid $y] [grid [expr {$left + 0.3}]] [grid $y]
                label rst$stage c m1
                continue
            }
            set xs [dict get $straps $net]
            contact via1 [expr {$xs - 0.3}] [expr {$y - 0.15}] [expr {$xs + 0.3}] [expr {$y + 0.15}]
            if {$net eq "vss"} {
                contact via1 [expr {$far - 0.3}] [expr {$y - 0.15}] [expr {$far + 0.3}] [expr {$y + 0.15}]
            }
        }
        draw_row $stage $count $pitch $base
    }
    foreach {net xs} $straps {
        vwire m2 $xs 2.0 $top 0.5
        box [grid $xs] [grid 2.5] [grid $xs] [grid 2.5]
        label $net c m2
    }
    vwire m2 $far 2.0 $top 0.5

    # Stage 1 inputs cross: inp is gn, inn is gp
    for {set r 0} {$r < 5} {incr r} {
        set x [expr {$x0 + $r * 4 * $stage_pitch}]
        foreach name [list gn$r gp$r] dx [list -$pin_dx $pin_dx] {
            vwire m3 [expr {$x + $dx}] 0.2 5.5 0.2
            box [grid [expr {$x + $dx}]] [grid 0.2] [grid [expr {$x + $dx}]] [grid 0.2]
            label $name c m3
        }
    }
    flush_contacts
    save interp_core
    puts "drew interp_core: 31 preamps, 236 units and 6 dummies"
}

# The capacitor row above stage s, its source tracks, and each input's top plates joined to the
# input pins of its preamp in stage s + 1 (or to the comparator ports above stage 3)
proc draw_row {stage count pitch base} {
    global unit_pitch x0 offsets preamp_height pin_dx
    # Tracks 3 apart and 1.5 from their vss lines: the outputs are driven through about 21 kohm,
    # so their wiring sets the settling of the next stage
    set source_p [expr {$base + $preamp_height + 1.8}]
    set source_n [expr {$source_p + 3.0}]
    set y [expr {$source_n + 4.2}]
    # metal3 keeps 1.34 from the capacitors (capm.11)
    set strap [expr {$y + 3.6}]
    set next [expr {$base + $::row_height}]
    set pin [expr {$stage < 3 ? $next + 3.5 : $strap + 0.9}]
    set inputs [expr {2 * $count - 1}]
    array set span {}

    # Preamp outputs up to the source tracks. Every stub crosses both tracks of its channel and the
    # two tracks of a source run the same length, so p and n see the same wiring.
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        foreach side {p n} dx {5.8 -5.8} track [list $source_p $source_n] {
            vwire m3 [expr {$x + $dx}] [expr {$base + $preamp_height}] $source_n 0.2
            via2 [expr {$x + $dx}] $track
            lappend span(s$k) [expr {$x + $dx}]
        }
    }
    for {set j 0} {$j < $inputs} {incr j} {
        set xj [expr {$x0 + $j * $pitch / 2.0}]
        foreach {side half offset} $offsets {
            set k [expr {$half == 1 ? $j / 2 : ($j + 1) / 2}]
            set ux [expr {$xj + $offset * $unit_pitch}]
            set down [expr {$side eq "p" ? $source_p : $source_n}]
            unit $ux $y
            vwire m3 $ux $source_p [expr {$y - 1.84}] 0.25
            via2 $ux $down
            lappend span(s$k) $ux
            # Join the outer p top plates on a metal3 strap just above the row
            if {$side eq "p"} {
                vwire m4 $ux [expr {$y + 1.55}] $strap 0.25
                via3 $ux $strap
            }
        }
        # Join the inner n top plates edge to edge, then rise on metal4 across the p strap
        set xp [expr {$xj - $pin_dx}]
        set xn [expr {$xj + $pin_dx}]
        rect m4 [expr {$xj - 0.5 * $unit_pitch + 1.5}] [expr {$y + 1.05}] [expr {$xj + 0.5 * $unit_pitch - 1.5}] [expr {$y + 1.55}]
        hwire m3 [expr {$xj - 1.5 * $unit_pitch}] [expr {$xj + 1.5 * $unit_pitch}] $strap 0.2
        vwire m3 $xp $strap $pin 0.2
        # Both inputs cross the vcm and rst rails of the preamp on metal3, so the falling reset couples
        # the same charge into p and n
        if {$stage < 3} {
            set drop [expr {$strap + 0.7}]
            vwire m4 $xn [expr {$y + 1.3}] $drop 0.25
            via3 $xn $drop
            vwire m3 $xn $drop $pin 0.2
        } else {
            vwire m4 $xn [expr {$y + 1.3}] $pin 0.25
            box [grid $xp] [grid $pin] [grid $xp] [grid $pin]
            label a4p$j c m3
            box [grid $xn] [grid $pin] [grid $xn] [grid $pin]
            label a4n$j c m4
        }
    }
    foreach name [array names span] {
        foreach track [list $source_p $source_n] {
            hwire m2 [tcl::mathfunc::min {*}$span($name)] [tcl::mathfunc::max {*}$span($name)] $track 0.2
        }
    }

    # vss lines outside the pair of source tracks: each track has the other track on one side and a
    # vss line on the other, not a preamp or a capacitor row
    set left [expr {$x0 - 18}]
    set right [expr {$x0 + 16 * 8 * $unit_pitch + 18}]
    foreach shield [list [expr {$source_p - 1.5}] [expr {$source_n + 1.5}]] {
        hwire m2 $left $right $shield 0.2
    }

    # Dummy units at both row ends, both plates on the vss line above the source tracks
    foreach ux [list [expr {$x0 - 2.5 * $unit_pitch}] [expr {$x0 + ($inputs - 1) * $pitch / 2.0 + 2.5 * $unit_pitch}]] {
        unit $ux $y
        vwire m3 $ux [expr {$y - 2.7}] [expr {$y - 1.84}] 0.25
        vwire m4 $ux [expr {$y - 2.3}] [expr {$y - 1.55}] 0.25
        via3 $ux [expr {$y - 2.3}]
        via2 $ux [expr {$y - 2.7}]
    }
}

draw_core

# GDS of the whole core
load interp_core
gds write interp_core.gds
puts "wrote build/layout/interp_core.gds"
quit -noprompt
