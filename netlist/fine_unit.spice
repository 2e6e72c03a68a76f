* fine unit
.subckt fine_unit inp inn rp rn samp sampb pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 gp gn rst1 vcm vdd vss

* sampling switches onto the reference lines, which are the bottom plates
xsp inp samp sampb rp vdd vss bootstrap_switch
xsn inn samp sampb rn vdd vss bootstrap_switch

* sampling and trim capacitors, units of one cell on the preamp's top plates
xtrim pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 rp rn gp gn vss trim_slice

* Stage-1 reset of the top plates, beside the preamp's own W=1 switch, which alone left 5 mV of the
* track step on 270 fF at ss_hot (0.5 LSB of conversion history). W=3 native: the node settles
* four times faster; its injection is common mode and is stored on stage 2 with the rest. The rst1
* drivers in the clock generator are 1.7 times wider for the extra gate load. W=1 stalled the core
* bench at ss_cold.
xrgp gp rst1 vcm vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 mult=1 m=1
xrgn gn rst1 vcm vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 mult=1 m=1

* wire estimates of the top plates; the trim array's own configuration, which extracts the slice with its
* 24 fF of top-plate wiring, keeps them as well
cwgp gp vss 4f
cwgn gn vss 4f
.ends fine_unit
