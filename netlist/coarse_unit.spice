* coarse unit
.subckt coarse_unit inp inn tap_a tap_b samp sampb rst1 rstc ref refb strobe strobeb vcm vbn q qb vdd vss

* sampling switches and reference switches on the bottom plates
xsp inp samp sampb bp vdd vss bootstrap_switch
xsn inn samp sampb bn vdd vss bootstrap_switch
xref tap_a tap_b ref refb bp bn vdd vss ref_switch

* sampling capacitors of 50 fF
xcsp gp bp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
xcsn gn bn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1

* preamp, inputs crossed so that outp rises with inp - inn
xamp gn gp rst1 vcm vbn op on vdd vss preamp

* comparator coupling, two units a side as in the fine channels
xccp1 cp op sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xccp2 cp op sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xccn1 cn on sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xccn2 cn on sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcmp cp cn strobe strobeb rstc vcm q qb vdd vss comparator

* wire estimates
cwbp bp vss 5f
cwbn bn vss 5f
cwgp gp vss 3f
cwgn gn vss 3f
cwop op vss 3f
cwon on vss 3f
cwcp cp vss 2f
cwcn cn vss 2f
.ends coarse_unit
