v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_Cp0_c0 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 30 0 0 {name=l_Cp0_c1 sig_type=std_logic lab=pp0}
T {bit 0 is one unit, W=L=1 like the 67 units of Cs, so the step is a unit ratio at every cap corner} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=Cp1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l_Cp1_c0 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 190 0 0 {name=l_Cp1_c1 sig_type=std_logic lab=pp1}
T {bit 1, 2 units} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=Cp2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l_Cp2_c0 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 350 0 0 {name=l_Cp2_c1 sig_type=std_logic lab=pp2}
T {bit 2, 4 units} 140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=Cp3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l_Cp3_c0 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 510 0 0 {name=l_Cp3_c1 sig_type=std_logic lab=pp3}
T {bit 3, 8 units} 140 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=Cp4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l_Cp4_c0 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 670 0 0 {name=l_Cp4_c1 sig_type=std_logic lab=pp4}
T {bit 4, 16 units} 140 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Cn0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l_Cn0_c0 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 830 0 0 {name=l_Cn0_c1 sig_type=std_logic lab=pn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=Cn1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l_Cn1_c0 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 990 0 0 {name=l_Cn1_c1 sig_type=std_logic lab=pn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=Cn2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l_Cn2_c0 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 1150 0 0 {name=l_Cn2_c1 sig_type=std_logic lab=pn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=Cn3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l_Cn3_c0 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 1310 0 0 {name=l_Cn3_c1 sig_type=std_logic lab=pn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=Cn4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {lab_pin.sym} 0 1410 0 0 {name=l_Cn4_c0 sig_type=std_logic lab=gn}
C {lab_pin.sym} 0 1470 0 0 {name=l_Cn4_c1 sig_type=std_logic lab=pn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Csp model=cap_mim_m3_1 W=1 L=1 MF=67 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l_Csp_c0 sig_type=std_logic lab=gp}
C {lab_pin.sym} 400 30 0 0 {name=l_Csp_c1 sig_type=std_logic lab=rp}
T {Cs, 67 units of the same cell, so a stray per unit scales Cs and the bits alike} 540 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=Csn model=cap_mim_m3_1 W=1 L=1 MF=67 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l_Csn_c0 sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 830 0 0 {name=l_Csn_c1 sig_type=std_logic lab=rn}
C {ipin.sym} -400 -200 0 0 {name=p_pp0 lab=pp0}
C {ipin.sym} -400 -230 0 0 {name=p_pp1 lab=pp1}
C {ipin.sym} -400 -260 0 0 {name=p_pp2 lab=pp2}
C {ipin.sym} -400 -290 0 0 {name=p_pp3 lab=pp3}
C {ipin.sym} -400 -320 0 0 {name=p_pp4 lab=pp4}
C {ipin.sym} -400 -350 0 0 {name=p_pn0 lab=pn0}
C {ipin.sym} -400 -380 0 0 {name=p_pn1 lab=pn1}
C {ipin.sym} -400 -410 0 0 {name=p_pn2 lab=pn2}
C {ipin.sym} -400 -440 0 0 {name=p_pn3 lab=pn3}
C {ipin.sym} -400 -470 0 0 {name=p_pn4 lab=pn4}
C {ipin.sym} -400 -500 0 0 {name=p_rp lab=rp}
C {ipin.sym} -400 -530 0 0 {name=p_rn lab=rn}
C {opin.sym} -100 -200 0 0 {name=p_gp lab=gp}
C {opin.sym} -100 -230 0 0 {name=p_gn lab=gn}
C {iopin.sym} -100 -260 0 0 {name=p_vss lab=vss}
T {vss ties the dummy ring, the shields and the substrate under the array} -60 -266 0 0 0.25 0.25 {}
