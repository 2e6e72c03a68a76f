* fine unit
.subckt fine_unit inp inn rp rn samp sampb pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 gp gn vdd vss

* sampling switches onto the reference lines, which are the bottom plates
xsp inp samp sampb rp vdd vss bootstrap_switch
xsn inn samp sampb rn vdd vss bootstrap_switch

* sampling capacitors, 67 units of the trim unit cell, top plates on the preamp
xcsp gp rp sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=67 m=67
xcsn gn rn sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=67 m=67

* trim capacitors on the same top plates
xtrim pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 gp gn trim_slice

* wire estimates
cwgp gp vss 4f
cwgn gn vss 4f
.ends fine_unit
