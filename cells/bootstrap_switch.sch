v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=msample L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_msample_d sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l_msample_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l_msample_s sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l_msample_b sig_type=std_logic lab=vss}
T {W=4 L=0.15: 280 to 310 ohm at ss_cold, 390 to 440 ohm at ss_hot; W=8 released enough charge at the sampling edge to take 6 % off the held value at tt} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=mtrack L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_mtrack_d sig_type=std_logic lab=a}
C {lab_pin.sym} -20 160 0 1 {name=l_mtrack_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 190 0 0 {name=l_mtrack_s sig_type=std_logic lab=bottom}
C {lab_pin.sym} 20 160 0 0 {name=l_mtrack_b sig_type=std_logic lab=vss}
T {W=1: bottom plate follows the input with a small kick on the input line at the sampling edge} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=mpulldown L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_mpulldown_d sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 320 0 1 {name=l_mpulldown_g sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l_mpulldown_s sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 320 0 0 {name=l_mpulldown_b sig_type=std_logic lab=vss}
T {W=4 gate at vdd: gate-drain below the supply while the gate is boosted} 140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=mdischarge L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_mdischarge_d sig_type=std_logic lab=stack}
C {lab_pin.sym} -20 480 0 1 {name=l_mdischarge_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 510 0 0 {name=l_mdischarge_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l_mdischarge_b sig_type=std_logic lab=vss}
T {W=4: the gate falls within 60 ps for both loads} 140 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=mbottom L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_mbottom_d sig_type=std_logic lab=bottom}
C {lab_pin.sym} -20 640 0 1 {name=l_mbottom_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 670 0 0 {name=l_mbottom_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l_mbottom_b sig_type=std_logic lab=vss}
T {W=2: bottom plate to vss while off} 140 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=mcharge L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l_mcharge_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=l_mcharge_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 -30 0 0 {name=l_mcharge_s sig_type=std_logic lab=top}
C {lab_pin.sym} 720 0 0 0 {name=l_mcharge_b sig_type=std_logic lab=top}
T {low Vt W=8: refills the top plate and feeds the gate at turn-on so the bottom plate stays at vss, body on the top plate} 840 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=mconnect L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_mconnect_d sig_type=std_logic lab=gate}
C {lab_pin.sym} 680 160 0 1 {name=l_mconnect_g sig_type=std_logic lab=drive}
C {lab_pin.sym} 720 130 0 0 {name=l_mconnect_s sig_type=std_logic lab=top}
C {lab_pin.sym} 720 160 0 0 {name=l_mconnect_b sig_type=std_logic lab=top}
T {W=0.42: slow turn-on keeps the bottom plate above vss, body on the top plate} 840 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=mrelease L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l_mrelease_d sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 320 0 1 {name=l_mrelease_g sig_type=std_logic lab=en}
C {lab_pin.sym} 720 290 0 0 {name=l_mrelease_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 320 0 0 {name=l_mrelease_b sig_type=std_logic lab=vdd}
T {W=1: turns the connecting device off} 840 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=mhold L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l_mhold_d sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 480 0 1 {name=l_mhold_g sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 510 0 0 {name=l_mhold_s sig_type=std_logic lab=bottom}
C {lab_pin.sym} 720 480 0 0 {name=l_mhold_b sig_type=std_logic lab=vss}
T {W=1: holds drive at the bottom plate while on} 840 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=mstart L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l_mstart_d sig_type=std_logic lab=drive}
C {lab_pin.sym} 680 640 0 1 {name=l_mstart_g sig_type=std_logic lab=en}
C {lab_pin.sym} 720 670 0 0 {name=l_mstart_s sig_type=std_logic lab=bottom}
C {lab_pin.sym} 720 640 0 0 {name=l_mstart_b sig_type=std_logic lab=vss}
T {W=1: starts the boost} 840 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=cboot model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l_cboot_c0 sig_type=std_logic lab=top}
C {lab_pin.sym} 700 830 0 0 {name=l_cboot_c1 sig_type=std_logic lab=bottom}
T {W=L=8: 133 fF, about 6 times the gate load} 840 780 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p_a lab=a}
C {ipin.sym} -400 -230 0 0 {name=p_en lab=en}
C {ipin.sym} -400 -260 0 0 {name=p_enb lab=enb}
C {opin.sym} -100 -200 0 0 {name=p_b lab=b}
C {iopin.sym} 200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 200 -230 0 0 {name=p_vss lab=vss}
