v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MK0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MK0n_d sig_type=std_logic lab=kb0}
C {lab_pin.sym} -20 0 0 1 {name=l_MK0n_g sig_type=std_logic lab=k0}
C {lab_pin.sym} 20 30 0 0 {name=l_MK0n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MK0n_b sig_type=std_logic lab=vss}
T {code inverter} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MK0p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_MK0p_d sig_type=std_logic lab=kb0}
C {lab_pin.sym} -20 160 0 1 {name=l_MK0p_g sig_type=std_logic lab=k0}
C {lab_pin.sym} 20 130 0 0 {name=l_MK0p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l_MK0p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MX0a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_MX0a_d sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 320 0 1 {name=l_MX0a_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 350 0 0 {name=l_MX0a_s sig_type=std_logic lab=kb0}
C {lab_pin.sym} 20 320 0 0 {name=l_MX0a_b sig_type=std_logic lab=vss}
T {s = ref xor k, a mux of two gates} 140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MX0b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l_MX0b_d sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 480 0 1 {name=l_MX0b_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 20 450 0 0 {name=l_MX0b_s sig_type=std_logic lab=kb0}
C {lab_pin.sym} 20 480 0 0 {name=l_MX0b_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MX0c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_MX0c_d sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 640 0 1 {name=l_MX0c_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 20 670 0 0 {name=l_MX0c_s sig_type=std_logic lab=k0}
C {lab_pin.sym} 20 640 0 0 {name=l_MX0c_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MX0d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l_MX0d_d sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 800 0 1 {name=l_MX0d_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 770 0 0 {name=l_MX0d_s sig_type=std_logic lab=k0}
C {lab_pin.sym} 20 800 0 0 {name=l_MX0d_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MS0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_MS0n_d sig_type=std_logic lab=sb0}
C {lab_pin.sym} -20 960 0 1 {name=l_MS0n_g sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 990 0 0 {name=l_MS0n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l_MS0n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MS0p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l_MS0p_d sig_type=std_logic lab=sb0}
C {lab_pin.sym} -20 1120 0 1 {name=l_MS0p_g sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 1090 0 0 {name=l_MS0p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l_MS0p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1280 0 0 {name=MLp0n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l_MLp0n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} -20 1280 0 1 {name=l_MLp0n_g sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 1310 0 0 {name=l_MLp0n_s sig_type=std_logic lab=pp0}
C {lab_pin.sym} 20 1280 0 0 {name=l_MLp0n_b sig_type=std_logic lab=vss}
T {native W=1 L=0.5: 2.5 kohm at 0.9 V at ss_cold, a 200 fF plate settles in 3 ns} 140 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MLp0p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l_MLp0p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} -20 1440 0 1 {name=l_MLp0p_g sig_type=std_logic lab=sb0}
C {lab_pin.sym} 20 1410 0 0 {name=l_MLp0p_s sig_type=std_logic lab=pp0}
C {lab_pin.sym} 20 1440 0 0 {name=l_MLp0p_b sig_type=std_logic lab=vdd}
T {low-Vt PMOS helps above 0.9 V} 140 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1600 0 0 {name=MHp0n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l_MHp0n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} -20 1600 0 1 {name=l_MHp0n_g sig_type=std_logic lab=sb0}
C {lab_pin.sym} 20 1630 0 0 {name=l_MHp0n_s sig_type=std_logic lab=pp0}
C {lab_pin.sym} 20 1600 0 0 {name=l_MHp0n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MHp0p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l_MHp0p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} -20 1760 0 1 {name=l_MHp0p_g sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 1730 0 0 {name=l_MHp0p_s sig_type=std_logic lab=pp0}
C {lab_pin.sym} 20 1760 0 0 {name=l_MHp0p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1920 0 0 {name=MLn0n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l_MLn0n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} -20 1920 0 1 {name=l_MLn0n_g sig_type=std_logic lab=sb0}
C {lab_pin.sym} 20 1950 0 0 {name=l_MLn0n_s sig_type=std_logic lab=pn0}
C {lab_pin.sym} 20 1920 0 0 {name=l_MLn0n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MLn0p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_MLn0p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} -20 2080 0 1 {name=l_MLn0p_g sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 2050 0 0 {name=l_MLn0p_s sig_type=std_logic lab=pn0}
C {lab_pin.sym} 20 2080 0 0 {name=l_MLn0p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2240 0 0 {name=MHn0n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l_MHn0n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} -20 2240 0 1 {name=l_MHn0n_g sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 2270 0 0 {name=l_MHn0n_s sig_type=std_logic lab=pn0}
C {lab_pin.sym} 20 2240 0 0 {name=l_MHn0n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MHn0p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l_MHn0p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} -20 2400 0 1 {name=l_MHn0p_g sig_type=std_logic lab=sb0}
C {lab_pin.sym} 20 2370 0 0 {name=l_MHn0p_s sig_type=std_logic lab=pn0}
C {lab_pin.sym} 20 2400 0 0 {name=l_MHn0p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MK1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_MK1n_d sig_type=std_logic lab=kb1}
C {lab_pin.sym} 680 0 0 1 {name=l_MK1n_g sig_type=std_logic lab=k1}
C {lab_pin.sym} 720 30 0 0 {name=l_MK1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l_MK1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MK1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_MK1p_d sig_type=std_logic lab=kb1}
C {lab_pin.sym} 680 160 0 1 {name=l_MK1p_g sig_type=std_logic lab=k1}
C {lab_pin.sym} 720 130 0 0 {name=l_MK1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 160 0 0 {name=l_MK1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MX1a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l_MX1a_d sig_type=std_logic lab=s1}
C {lab_pin.sym} 680 320 0 1 {name=l_MX1a_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 350 0 0 {name=l_MX1a_s sig_type=std_logic lab=kb1}
C {lab_pin.sym} 720 320 0 0 {name=l_MX1a_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=MX1b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l_MX1b_d sig_type=std_logic lab=s1}
C {lab_pin.sym} 680 480 0 1 {name=l_MX1b_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 720 450 0 0 {name=l_MX1b_s sig_type=std_logic lab=kb1}
C {lab_pin.sym} 720 480 0 0 {name=l_MX1b_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 640 0 0 {name=MX1c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l_MX1c_d sig_type=std_logic lab=s1}
C {lab_pin.sym} 680 640 0 1 {name=l_MX1c_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 720 670 0 0 {name=l_MX1c_s sig_type=std_logic lab=k1}
C {lab_pin.sym} 720 640 0 0 {name=l_MX1c_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MX1d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l_MX1d_d sig_type=std_logic lab=s1}
C {lab_pin.sym} 680 800 0 1 {name=l_MX1d_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 720 770 0 0 {name=l_MX1d_s sig_type=std_logic lab=k1}
C {lab_pin.sym} 720 800 0 0 {name=l_MX1d_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=MS1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l_MS1n_d sig_type=std_logic lab=sb1}
C {lab_pin.sym} 680 960 0 1 {name=l_MS1n_g sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 990 0 0 {name=l_MS1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 960 0 0 {name=l_MS1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1120 0 0 {name=MS1p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1150 0 0 {name=l_MS1p_d sig_type=std_logic lab=sb1}
C {lab_pin.sym} 680 1120 0 1 {name=l_MS1p_g sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 1090 0 0 {name=l_MS1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1120 0 0 {name=l_MS1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 1280 0 0 {name=MLp1n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 1250 0 0 {name=l_MLp1n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 680 1280 0 1 {name=l_MLp1n_g sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 1310 0 0 {name=l_MLp1n_s sig_type=std_logic lab=pp1}
C {lab_pin.sym} 720 1280 0 0 {name=l_MLp1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1440 0 0 {name=MLp1p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l_MLp1p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 680 1440 0 1 {name=l_MLp1p_g sig_type=std_logic lab=sb1}
C {lab_pin.sym} 720 1410 0 0 {name=l_MLp1p_s sig_type=std_logic lab=pp1}
C {lab_pin.sym} 720 1440 0 0 {name=l_MLp1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 1600 0 0 {name=MHp1n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l_MHp1n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 680 1600 0 1 {name=l_MHp1n_g sig_type=std_logic lab=sb1}
C {lab_pin.sym} 720 1630 0 0 {name=l_MHp1n_s sig_type=std_logic lab=pp1}
C {lab_pin.sym} 720 1600 0 0 {name=l_MHp1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1760 0 0 {name=MHp1p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l_MHp1p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 680 1760 0 1 {name=l_MHp1p_g sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 1730 0 0 {name=l_MHp1p_s sig_type=std_logic lab=pp1}
C {lab_pin.sym} 720 1760 0 0 {name=l_MHp1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 1920 0 0 {name=MLn1n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 1890 0 0 {name=l_MLn1n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 680 1920 0 1 {name=l_MLn1n_g sig_type=std_logic lab=sb1}
C {lab_pin.sym} 720 1950 0 0 {name=l_MLn1n_s sig_type=std_logic lab=pn1}
C {lab_pin.sym} 720 1920 0 0 {name=l_MLn1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2080 0 0 {name=MLn1p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2110 0 0 {name=l_MLn1p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 680 2080 0 1 {name=l_MLn1p_g sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 2050 0 0 {name=l_MLn1p_s sig_type=std_logic lab=pn1}
C {lab_pin.sym} 720 2080 0 0 {name=l_MLn1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 2240 0 0 {name=MHn1n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 2210 0 0 {name=l_MHn1n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 680 2240 0 1 {name=l_MHn1n_g sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 2270 0 0 {name=l_MHn1n_s sig_type=std_logic lab=pn1}
C {lab_pin.sym} 720 2240 0 0 {name=l_MHn1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2400 0 0 {name=MHn1p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2430 0 0 {name=l_MHn1p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 680 2400 0 1 {name=l_MHn1p_g sig_type=std_logic lab=sb1}
C {lab_pin.sym} 720 2370 0 0 {name=l_MHn1p_s sig_type=std_logic lab=pn1}
C {lab_pin.sym} 720 2400 0 0 {name=l_MHn1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MK2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MK2n_d sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1380 0 0 1 {name=l_MK2n_g sig_type=std_logic lab=k2}
C {lab_pin.sym} 1420 30 0 0 {name=l_MK2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l_MK2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=MK2p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l_MK2p_d sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1380 160 0 1 {name=l_MK2p_g sig_type=std_logic lab=k2}
C {lab_pin.sym} 1420 130 0 0 {name=l_MK2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 160 0 0 {name=l_MK2p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MX2a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l_MX2a_d sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 320 0 1 {name=l_MX2a_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 1420 350 0 0 {name=l_MX2a_s sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1420 320 0 0 {name=l_MX2a_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 480 0 0 {name=MX2b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l_MX2b_d sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 480 0 1 {name=l_MX2b_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 1420 450 0 0 {name=l_MX2b_s sig_type=std_logic lab=kb2}
C {lab_pin.sym} 1420 480 0 0 {name=l_MX2b_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MX2c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l_MX2c_d sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 640 0 1 {name=l_MX2c_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 1420 670 0 0 {name=l_MX2c_s sig_type=std_logic lab=k2}
C {lab_pin.sym} 1420 640 0 0 {name=l_MX2c_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MX2d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l_MX2d_d sig_type=std_logic lab=s2}
C {lab_pin.sym} 1380 800 0 1 {name=l_MX2d_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 1420 770 0 0 {name=l_MX2d_s sig_type=std_logic lab=k2}
C {lab_pin.sym} 1420 800 0 0 {name=l_MX2d_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=MS2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l_MS2n_d sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1380 960 0 1 {name=l_MS2n_g sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 990 0 0 {name=l_MS2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 960 0 0 {name=l_MS2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MS2p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1150 0 0 {name=l_MS2p_d sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1380 1120 0 1 {name=l_MS2p_g sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 1090 0 0 {name=l_MS2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1120 0 0 {name=l_MS2p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 1280 0 0 {name=MLp2n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l_MLp2n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1380 1280 0 1 {name=l_MLp2n_g sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 1310 0 0 {name=l_MLp2n_s sig_type=std_logic lab=pp2}
C {lab_pin.sym} 1420 1280 0 0 {name=l_MLp2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1440 0 0 {name=MLp2p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l_MLp2p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1380 1440 0 1 {name=l_MLp2p_g sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1420 1410 0 0 {name=l_MLp2p_s sig_type=std_logic lab=pp2}
C {lab_pin.sym} 1420 1440 0 0 {name=l_MLp2p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 1600 0 0 {name=MHp2n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l_MHp2n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 1380 1600 0 1 {name=l_MHp2n_g sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1420 1630 0 0 {name=l_MHp2n_s sig_type=std_logic lab=pp2}
C {lab_pin.sym} 1420 1600 0 0 {name=l_MHp2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1760 0 0 {name=MHp2p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 0 {name=l_MHp2p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 1380 1760 0 1 {name=l_MHp2p_g sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 1730 0 0 {name=l_MHp2p_s sig_type=std_logic lab=pp2}
C {lab_pin.sym} 1420 1760 0 0 {name=l_MHp2p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 1920 0 0 {name=MLn2n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l_MLn2n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1380 1920 0 1 {name=l_MLn2n_g sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1420 1950 0 0 {name=l_MLn2n_s sig_type=std_logic lab=pn2}
C {lab_pin.sym} 1420 1920 0 0 {name=l_MLn2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2080 0 0 {name=MLn2p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l_MLn2p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1380 2080 0 1 {name=l_MLn2p_g sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 2050 0 0 {name=l_MLn2p_s sig_type=std_logic lab=pn2}
C {lab_pin.sym} 1420 2080 0 0 {name=l_MLn2p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 2240 0 0 {name=MHn2n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 2210 0 0 {name=l_MHn2n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 1380 2240 0 1 {name=l_MHn2n_g sig_type=std_logic lab=s2}
C {lab_pin.sym} 1420 2270 0 0 {name=l_MHn2n_s sig_type=std_logic lab=pn2}
C {lab_pin.sym} 1420 2240 0 0 {name=l_MHn2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2400 0 0 {name=MHn2p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {name=l_MHn2p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 1380 2400 0 1 {name=l_MHn2p_g sig_type=std_logic lab=sb2}
C {lab_pin.sym} 1420 2370 0 0 {name=l_MHn2p_s sig_type=std_logic lab=pn2}
C {lab_pin.sym} 1420 2400 0 0 {name=l_MHn2p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MK3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l_MK3n_d sig_type=std_logic lab=kb3}
C {lab_pin.sym} 2080 0 0 1 {name=l_MK3n_g sig_type=std_logic lab=k3}
C {lab_pin.sym} 2120 30 0 0 {name=l_MK3n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l_MK3n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=MK3p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l_MK3p_d sig_type=std_logic lab=kb3}
C {lab_pin.sym} 2080 160 0 1 {name=l_MK3p_g sig_type=std_logic lab=k3}
C {lab_pin.sym} 2120 130 0 0 {name=l_MK3p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 160 0 0 {name=l_MK3p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MX3a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l_MX3a_d sig_type=std_logic lab=s3}
C {lab_pin.sym} 2080 320 0 1 {name=l_MX3a_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 2120 350 0 0 {name=l_MX3a_s sig_type=std_logic lab=kb3}
C {lab_pin.sym} 2120 320 0 0 {name=l_MX3a_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=MX3b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l_MX3b_d sig_type=std_logic lab=s3}
C {lab_pin.sym} 2080 480 0 1 {name=l_MX3b_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 2120 450 0 0 {name=l_MX3b_s sig_type=std_logic lab=kb3}
C {lab_pin.sym} 2120 480 0 0 {name=l_MX3b_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 640 0 0 {name=MX3c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l_MX3c_d sig_type=std_logic lab=s3}
C {lab_pin.sym} 2080 640 0 1 {name=l_MX3c_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 2120 670 0 0 {name=l_MX3c_s sig_type=std_logic lab=k3}
C {lab_pin.sym} 2120 640 0 0 {name=l_MX3c_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MX3d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l_MX3d_d sig_type=std_logic lab=s3}
C {lab_pin.sym} 2080 800 0 1 {name=l_MX3d_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 2120 770 0 0 {name=l_MX3d_s sig_type=std_logic lab=k3}
C {lab_pin.sym} 2120 800 0 0 {name=l_MX3d_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MS3n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l_MS3n_d sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2080 960 0 1 {name=l_MS3n_g sig_type=std_logic lab=s3}
C {lab_pin.sym} 2120 990 0 0 {name=l_MS3n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 960 0 0 {name=l_MS3n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1120 0 0 {name=MS3p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1150 0 0 {name=l_MS3p_d sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2080 1120 0 1 {name=l_MS3p_g sig_type=std_logic lab=s3}
C {lab_pin.sym} 2120 1090 0 0 {name=l_MS3p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1120 0 0 {name=l_MS3p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 1280 0 0 {name=MLp3n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 0 {name=l_MLp3n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 2080 1280 0 1 {name=l_MLp3n_g sig_type=std_logic lab=s3}
C {lab_pin.sym} 2120 1310 0 0 {name=l_MLp3n_s sig_type=std_logic lab=pp3}
C {lab_pin.sym} 2120 1280 0 0 {name=l_MLp3n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1440 0 0 {name=MLp3p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l_MLp3p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 2080 1440 0 1 {name=l_MLp3p_g sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2120 1410 0 0 {name=l_MLp3p_s sig_type=std_logic lab=pp3}
C {lab_pin.sym} 2120 1440 0 0 {name=l_MLp3p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 1600 0 0 {name=MHp3n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l_MHp3n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 2080 1600 0 1 {name=l_MHp3n_g sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2120 1630 0 0 {name=l_MHp3n_s sig_type=std_logic lab=pp3}
C {lab_pin.sym} 2120 1600 0 0 {name=l_MHp3n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1760 0 0 {name=MHp3p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l_MHp3p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 2080 1760 0 1 {name=l_MHp3p_g sig_type=std_logic lab=s3}
C {lab_pin.sym} 2120 1730 0 0 {name=l_MHp3p_s sig_type=std_logic lab=pp3}
C {lab_pin.sym} 2120 1760 0 0 {name=l_MHp3p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 1920 0 0 {name=MLn3n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l_MLn3n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 2080 1920 0 1 {name=l_MLn3n_g sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2120 1950 0 0 {name=l_MLn3n_s sig_type=std_logic lab=pn3}
C {lab_pin.sym} 2120 1920 0 0 {name=l_MLn3n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2080 0 0 {name=MLn3p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2110 0 0 {name=l_MLn3p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 2080 2080 0 1 {name=l_MLn3p_g sig_type=std_logic lab=s3}
C {lab_pin.sym} 2120 2050 0 0 {name=l_MLn3p_s sig_type=std_logic lab=pn3}
C {lab_pin.sym} 2120 2080 0 0 {name=l_MLn3p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 2240 0 0 {name=MHn3n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 0 {name=l_MHn3n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 2080 2240 0 1 {name=l_MHn3n_g sig_type=std_logic lab=s3}
C {lab_pin.sym} 2120 2270 0 0 {name=l_MHn3n_s sig_type=std_logic lab=pn3}
C {lab_pin.sym} 2120 2240 0 0 {name=l_MHn3n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2400 0 0 {name=MHn3p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 0 {name=l_MHn3p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 2080 2400 0 1 {name=l_MHn3p_g sig_type=std_logic lab=sb3}
C {lab_pin.sym} 2120 2370 0 0 {name=l_MHn3p_s sig_type=std_logic lab=pn3}
C {lab_pin.sym} 2120 2400 0 0 {name=l_MHn3p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MK4n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l_MK4n_d sig_type=std_logic lab=kb4}
C {lab_pin.sym} 2780 0 0 1 {name=l_MK4n_g sig_type=std_logic lab=k4}
C {lab_pin.sym} 2820 30 0 0 {name=l_MK4n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l_MK4n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 160 0 0 {name=MK4p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 190 0 0 {name=l_MK4p_d sig_type=std_logic lab=kb4}
C {lab_pin.sym} 2780 160 0 1 {name=l_MK4p_g sig_type=std_logic lab=k4}
C {lab_pin.sym} 2820 130 0 0 {name=l_MK4p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 160 0 0 {name=l_MK4p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=MX4a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 0 {name=l_MX4a_d sig_type=std_logic lab=s4}
C {lab_pin.sym} 2780 320 0 1 {name=l_MX4a_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 2820 350 0 0 {name=l_MX4a_s sig_type=std_logic lab=kb4}
C {lab_pin.sym} 2820 320 0 0 {name=l_MX4a_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 480 0 0 {name=MX4b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 510 0 0 {name=l_MX4b_d sig_type=std_logic lab=s4}
C {lab_pin.sym} 2780 480 0 1 {name=l_MX4b_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 2820 450 0 0 {name=l_MX4b_s sig_type=std_logic lab=kb4}
C {lab_pin.sym} 2820 480 0 0 {name=l_MX4b_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 640 0 0 {name=MX4c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 610 0 0 {name=l_MX4c_d sig_type=std_logic lab=s4}
C {lab_pin.sym} 2780 640 0 1 {name=l_MX4c_g sig_type=std_logic lab=refb}
C {lab_pin.sym} 2820 670 0 0 {name=l_MX4c_s sig_type=std_logic lab=k4}
C {lab_pin.sym} 2820 640 0 0 {name=l_MX4c_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MX4d L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 830 0 0 {name=l_MX4d_d sig_type=std_logic lab=s4}
C {lab_pin.sym} 2780 800 0 1 {name=l_MX4d_g sig_type=std_logic lab=ref}
C {lab_pin.sym} 2820 770 0 0 {name=l_MX4d_s sig_type=std_logic lab=k4}
C {lab_pin.sym} 2820 800 0 0 {name=l_MX4d_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 960 0 0 {name=MS4n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l_MS4n_d sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2780 960 0 1 {name=l_MS4n_g sig_type=std_logic lab=s4}
C {lab_pin.sym} 2820 990 0 0 {name=l_MS4n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 960 0 0 {name=l_MS4n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1120 0 0 {name=MS4p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1150 0 0 {name=l_MS4p_d sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2780 1120 0 1 {name=l_MS4p_g sig_type=std_logic lab=s4}
C {lab_pin.sym} 2820 1090 0 0 {name=l_MS4p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1120 0 0 {name=l_MS4p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 1280 0 0 {name=MLp4n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 1250 0 0 {name=l_MLp4n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 2780 1280 0 1 {name=l_MLp4n_g sig_type=std_logic lab=s4}
C {lab_pin.sym} 2820 1310 0 0 {name=l_MLp4n_s sig_type=std_logic lab=pp4}
C {lab_pin.sym} 2820 1280 0 0 {name=l_MLp4n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1440 0 0 {name=MLp4p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l_MLp4p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 2780 1440 0 1 {name=l_MLp4p_g sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2820 1410 0 0 {name=l_MLp4p_s sig_type=std_logic lab=pp4}
C {lab_pin.sym} 2820 1440 0 0 {name=l_MLp4p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 1600 0 0 {name=MHp4n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 1570 0 0 {name=l_MHp4n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 2780 1600 0 1 {name=l_MHp4n_g sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2820 1630 0 0 {name=l_MHp4n_s sig_type=std_logic lab=pp4}
C {lab_pin.sym} 2820 1600 0 0 {name=l_MHp4n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1760 0 0 {name=MHp4p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1790 0 0 {name=l_MHp4p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 2780 1760 0 1 {name=l_MHp4p_g sig_type=std_logic lab=s4}
C {lab_pin.sym} 2820 1730 0 0 {name=l_MHp4p_s sig_type=std_logic lab=pp4}
C {lab_pin.sym} 2820 1760 0 0 {name=l_MHp4p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 1920 0 0 {name=MLn4n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 1890 0 0 {name=l_MLn4n_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 2780 1920 0 1 {name=l_MLn4n_g sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2820 1950 0 0 {name=l_MLn4n_s sig_type=std_logic lab=pn4}
C {lab_pin.sym} 2820 1920 0 0 {name=l_MLn4n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 2080 0 0 {name=MLn4p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 2110 0 0 {name=l_MLn4p_d sig_type=std_logic lab=tap18}
C {lab_pin.sym} 2780 2080 0 1 {name=l_MLn4p_g sig_type=std_logic lab=s4}
C {lab_pin.sym} 2820 2050 0 0 {name=l_MLn4p_s sig_type=std_logic lab=pn4}
C {lab_pin.sym} 2820 2080 0 0 {name=l_MLn4p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 2240 0 0 {name=MHn4n L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 2210 0 0 {name=l_MHn4n_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 2780 2240 0 1 {name=l_MHn4n_g sig_type=std_logic lab=s4}
C {lab_pin.sym} 2820 2270 0 0 {name=l_MHn4n_s sig_type=std_logic lab=pn4}
C {lab_pin.sym} 2820 2240 0 0 {name=l_MHn4n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 2400 0 0 {name=MHn4p L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 2430 0 0 {name=l_MHn4p_d sig_type=std_logic lab=tap19}
C {lab_pin.sym} 2780 2400 0 1 {name=l_MHn4p_g sig_type=std_logic lab=sb4}
C {lab_pin.sym} 2820 2370 0 0 {name=l_MHn4p_s sig_type=std_logic lab=pn4}
C {lab_pin.sym} 2820 2400 0 0 {name=l_MHn4p_b sig_type=std_logic lab=vdd}
C {ipin.sym} -400 -200 0 0 {name=p_k0 lab=k0}
C {ipin.sym} -400 -230 0 0 {name=p_k1 lab=k1}
C {ipin.sym} -400 -260 0 0 {name=p_k2 lab=k2}
C {ipin.sym} -400 -290 0 0 {name=p_k3 lab=k3}
C {ipin.sym} -400 -320 0 0 {name=p_k4 lab=k4}
C {ipin.sym} -400 -350 0 0 {name=p_ref lab=ref}
C {ipin.sym} -400 -380 0 0 {name=p_refb lab=refb}
C {ipin.sym} -400 -410 0 0 {name=p_tap18 lab=tap18}
C {ipin.sym} -400 -440 0 0 {name=p_tap19 lab=tap19}
C {opin.sym} -100 -200 0 0 {name=p_pp0 lab=pp0}
C {opin.sym} -100 -230 0 0 {name=p_pp1 lab=pp1}
C {opin.sym} -100 -260 0 0 {name=p_pp2 lab=pp2}
C {opin.sym} -100 -290 0 0 {name=p_pp3 lab=pp3}
C {opin.sym} -100 -320 0 0 {name=p_pp4 lab=pp4}
C {opin.sym} -100 -350 0 0 {name=p_pn0 lab=pn0}
C {opin.sym} -100 -380 0 0 {name=p_pn1 lab=pn1}
C {opin.sym} -100 -410 0 0 {name=p_pn2 lab=pn2}
C {opin.sym} -100 -440 0 0 {name=p_pn3 lab=pn3}
C {opin.sym} -100 -470 0 0 {name=p_pn4 lab=pn4}
C {iopin.sym} 200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 200 -230 0 0 {name=p_vss lab=vss}
