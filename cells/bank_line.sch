v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MP0n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP0n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 0 0 1 {name=l_MP0n_g sig_type=std_logic lab=sel0}
C {lab_pin.sym} 20 30 0 0 {name=l_MP0n_s sig_type=std_logic lab=tp0}
C {lab_pin.sym} 20 0 0 0 {name=l_MP0n_b sig_type=std_logic lab=vss}
T {native W=3 L=0.5: under 1.3 kohm from 0.5 to 1.25 V at ss_cold, leaks 20 nA per line at ff_hot} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MP0p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_MP0p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 160 0 1 {name=l_MP0p_g sig_type=std_logic lab=selb0}
C {lab_pin.sym} 20 130 0 0 {name=l_MP0p_s sig_type=std_logic lab=tp0}
C {lab_pin.sym} 20 160 0 0 {name=l_MP0p_b sig_type=std_logic lab=vdd}
T {two fingers with the line on the shared drain halve the line's junction load} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 320 0 0 {name=MN0n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_MN0n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 320 0 1 {name=l_MN0n_g sig_type=std_logic lab=sel0}
C {lab_pin.sym} 20 350 0 0 {name=l_MN0n_s sig_type=std_logic lab=tn0}
C {lab_pin.sym} 20 320 0 0 {name=l_MN0n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MN0p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l_MN0p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 480 0 1 {name=l_MN0p_g sig_type=std_logic lab=selb0}
C {lab_pin.sym} 20 450 0 0 {name=l_MN0p_s sig_type=std_logic lab=tn0}
C {lab_pin.sym} 20 480 0 0 {name=l_MN0p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 640 0 0 {name=MP1n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_MP1n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 640 0 1 {name=l_MP1n_g sig_type=std_logic lab=sel1}
C {lab_pin.sym} 20 670 0 0 {name=l_MP1n_s sig_type=std_logic lab=tp1}
C {lab_pin.sym} 20 640 0 0 {name=l_MP1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP1p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l_MP1p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 800 0 1 {name=l_MP1p_g sig_type=std_logic lab=selb1}
C {lab_pin.sym} 20 770 0 0 {name=l_MP1p_s sig_type=std_logic lab=tp1}
C {lab_pin.sym} 20 800 0 0 {name=l_MP1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 960 0 0 {name=MN1n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_MN1n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 960 0 1 {name=l_MN1n_g sig_type=std_logic lab=sel1}
C {lab_pin.sym} 20 990 0 0 {name=l_MN1n_s sig_type=std_logic lab=tn1}
C {lab_pin.sym} 20 960 0 0 {name=l_MN1n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1120 0 0 {name=MN1p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l_MN1p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 1120 0 1 {name=l_MN1p_g sig_type=std_logic lab=selb1}
C {lab_pin.sym} 20 1090 0 0 {name=l_MN1p_s sig_type=std_logic lab=tn1}
C {lab_pin.sym} 20 1120 0 0 {name=l_MN1p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1280 0 0 {name=MP2n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l_MP2n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 1280 0 1 {name=l_MP2n_g sig_type=std_logic lab=sel2}
C {lab_pin.sym} 20 1310 0 0 {name=l_MP2n_s sig_type=std_logic lab=tp2}
C {lab_pin.sym} 20 1280 0 0 {name=l_MP2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MP2p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l_MP2p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 1440 0 1 {name=l_MP2p_g sig_type=std_logic lab=selb2}
C {lab_pin.sym} 20 1410 0 0 {name=l_MP2p_s sig_type=std_logic lab=tp2}
C {lab_pin.sym} 20 1440 0 0 {name=l_MP2p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1600 0 0 {name=MN2n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l_MN2n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 1600 0 1 {name=l_MN2n_g sig_type=std_logic lab=sel2}
C {lab_pin.sym} 20 1630 0 0 {name=l_MN2n_s sig_type=std_logic lab=tn2}
C {lab_pin.sym} 20 1600 0 0 {name=l_MN2n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MN2p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l_MN2p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 1760 0 1 {name=l_MN2p_g sig_type=std_logic lab=selb2}
C {lab_pin.sym} 20 1730 0 0 {name=l_MN2p_s sig_type=std_logic lab=tn2}
C {lab_pin.sym} 20 1760 0 0 {name=l_MN2p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1920 0 0 {name=MP3n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l_MP3n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 1920 0 1 {name=l_MP3n_g sig_type=std_logic lab=sel3}
C {lab_pin.sym} 20 1950 0 0 {name=l_MP3n_s sig_type=std_logic lab=tp3}
C {lab_pin.sym} 20 1920 0 0 {name=l_MP3n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MP3p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_MP3p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 2080 0 1 {name=l_MP3p_g sig_type=std_logic lab=selb3}
C {lab_pin.sym} 20 2050 0 0 {name=l_MP3p_s sig_type=std_logic lab=tp3}
C {lab_pin.sym} 20 2080 0 0 {name=l_MP3p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2240 0 0 {name=MN3n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l_MN3n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 2240 0 1 {name=l_MN3n_g sig_type=std_logic lab=sel3}
C {lab_pin.sym} 20 2270 0 0 {name=l_MN3n_s sig_type=std_logic lab=tn3}
C {lab_pin.sym} 20 2240 0 0 {name=l_MN3n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MN3p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l_MN3p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} -20 2400 0 1 {name=l_MN3p_g sig_type=std_logic lab=selb3}
C {lab_pin.sym} 20 2370 0 0 {name=l_MN3p_s sig_type=std_logic lab=tn3}
C {lab_pin.sym} 20 2400 0 0 {name=l_MN3p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 0 0 0 {name=MP4n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_MP4n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 680 0 0 1 {name=l_MP4n_g sig_type=std_logic lab=sel4}
C {lab_pin.sym} 720 30 0 0 {name=l_MP4n_s sig_type=std_logic lab=tp4}
C {lab_pin.sym} 720 0 0 0 {name=l_MP4n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 0 0 {name=MP4p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_MP4p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 680 160 0 1 {name=l_MP4p_g sig_type=std_logic lab=selb4}
C {lab_pin.sym} 720 130 0 0 {name=l_MP4p_s sig_type=std_logic lab=tp4}
C {lab_pin.sym} 720 160 0 0 {name=l_MP4p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 320 0 0 {name=MN4n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l_MN4n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 680 320 0 1 {name=l_MN4n_g sig_type=std_logic lab=sel4}
C {lab_pin.sym} 720 350 0 0 {name=l_MN4n_s sig_type=std_logic lab=tn4}
C {lab_pin.sym} 720 320 0 0 {name=l_MN4n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=MN4p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l_MN4p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 680 480 0 1 {name=l_MN4p_g sig_type=std_logic lab=selb4}
C {lab_pin.sym} 720 450 0 0 {name=l_MN4p_s sig_type=std_logic lab=tn4}
C {lab_pin.sym} 720 480 0 0 {name=l_MN4p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 640 0 0 {name=MP5n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l_MP5n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 680 640 0 1 {name=l_MP5n_g sig_type=std_logic lab=sel5}
C {lab_pin.sym} 720 670 0 0 {name=l_MP5n_s sig_type=std_logic lab=tp5}
C {lab_pin.sym} 720 640 0 0 {name=l_MP5n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MP5p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l_MP5p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 680 800 0 1 {name=l_MP5p_g sig_type=std_logic lab=selb5}
C {lab_pin.sym} 720 770 0 0 {name=l_MP5p_s sig_type=std_logic lab=tp5}
C {lab_pin.sym} 720 800 0 0 {name=l_MP5p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 960 0 0 {name=MN5n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l_MN5n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 680 960 0 1 {name=l_MN5n_g sig_type=std_logic lab=sel5}
C {lab_pin.sym} 720 990 0 0 {name=l_MN5n_s sig_type=std_logic lab=tn5}
C {lab_pin.sym} 720 960 0 0 {name=l_MN5n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1120 0 0 {name=MN5p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1150 0 0 {name=l_MN5p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 680 1120 0 1 {name=l_MN5p_g sig_type=std_logic lab=selb5}
C {lab_pin.sym} 720 1090 0 0 {name=l_MN5p_s sig_type=std_logic lab=tn5}
C {lab_pin.sym} 720 1120 0 0 {name=l_MN5p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 1280 0 0 {name=MP6n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 1250 0 0 {name=l_MP6n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 680 1280 0 1 {name=l_MP6n_g sig_type=std_logic lab=sel6}
C {lab_pin.sym} 720 1310 0 0 {name=l_MP6n_s sig_type=std_logic lab=tp6}
C {lab_pin.sym} 720 1280 0 0 {name=l_MP6n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1440 0 0 {name=MP6p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l_MP6p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 680 1440 0 1 {name=l_MP6p_g sig_type=std_logic lab=selb6}
C {lab_pin.sym} 720 1410 0 0 {name=l_MP6p_s sig_type=std_logic lab=tp6}
C {lab_pin.sym} 720 1440 0 0 {name=l_MP6p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 1600 0 0 {name=MN6n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l_MN6n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 680 1600 0 1 {name=l_MN6n_g sig_type=std_logic lab=sel6}
C {lab_pin.sym} 720 1630 0 0 {name=l_MN6n_s sig_type=std_logic lab=tn6}
C {lab_pin.sym} 720 1600 0 0 {name=l_MN6n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1760 0 0 {name=MN6p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l_MN6p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 680 1760 0 1 {name=l_MN6p_g sig_type=std_logic lab=selb6}
C {lab_pin.sym} 720 1730 0 0 {name=l_MN6p_s sig_type=std_logic lab=tn6}
C {lab_pin.sym} 720 1760 0 0 {name=l_MN6p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 1920 0 0 {name=MP7n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 1890 0 0 {name=l_MP7n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 680 1920 0 1 {name=l_MP7n_g sig_type=std_logic lab=sel7}
C {lab_pin.sym} 720 1950 0 0 {name=l_MP7n_s sig_type=std_logic lab=tp7}
C {lab_pin.sym} 720 1920 0 0 {name=l_MP7n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2080 0 0 {name=MP7p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2110 0 0 {name=l_MP7p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 680 2080 0 1 {name=l_MP7p_g sig_type=std_logic lab=selb7}
C {lab_pin.sym} 720 2050 0 0 {name=l_MP7p_s sig_type=std_logic lab=tp7}
C {lab_pin.sym} 720 2080 0 0 {name=l_MP7p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 2240 0 0 {name=MN7n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 2210 0 0 {name=l_MN7n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 680 2240 0 1 {name=l_MN7n_g sig_type=std_logic lab=sel7}
C {lab_pin.sym} 720 2270 0 0 {name=l_MN7n_s sig_type=std_logic lab=tn7}
C {lab_pin.sym} 720 2240 0 0 {name=l_MN7n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 2400 0 0 {name=MN7p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 2430 0 0 {name=l_MN7p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 680 2400 0 1 {name=l_MN7p_g sig_type=std_logic lab=selb7}
C {lab_pin.sym} 720 2370 0 0 {name=l_MN7p_s sig_type=std_logic lab=tn7}
C {lab_pin.sym} 720 2400 0 0 {name=l_MN7p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 0 0 0 {name=MP8n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MP8n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 0 0 1 {name=l_MP8n_g sig_type=std_logic lab=sel8}
C {lab_pin.sym} 1420 30 0 0 {name=l_MP8n_s sig_type=std_logic lab=tp8}
C {lab_pin.sym} 1420 0 0 0 {name=l_MP8n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 160 0 0 {name=MP8p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l_MP8p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 160 0 1 {name=l_MP8p_g sig_type=std_logic lab=selb8}
C {lab_pin.sym} 1420 130 0 0 {name=l_MP8p_s sig_type=std_logic lab=tp8}
C {lab_pin.sym} 1420 160 0 0 {name=l_MP8p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 320 0 0 {name=MN8n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l_MN8n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 320 0 1 {name=l_MN8n_g sig_type=std_logic lab=sel8}
C {lab_pin.sym} 1420 350 0 0 {name=l_MN8n_s sig_type=std_logic lab=tn8}
C {lab_pin.sym} 1420 320 0 0 {name=l_MN8n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 480 0 0 {name=MN8p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l_MN8p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 480 0 1 {name=l_MN8p_g sig_type=std_logic lab=selb8}
C {lab_pin.sym} 1420 450 0 0 {name=l_MN8p_s sig_type=std_logic lab=tn8}
C {lab_pin.sym} 1420 480 0 0 {name=l_MN8p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 640 0 0 {name=MP9n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l_MP9n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 640 0 1 {name=l_MP9n_g sig_type=std_logic lab=sel9}
C {lab_pin.sym} 1420 670 0 0 {name=l_MP9n_s sig_type=std_logic lab=tp9}
C {lab_pin.sym} 1420 640 0 0 {name=l_MP9n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=MP9p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l_MP9p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 800 0 1 {name=l_MP9p_g sig_type=std_logic lab=selb9}
C {lab_pin.sym} 1420 770 0 0 {name=l_MP9p_s sig_type=std_logic lab=tp9}
C {lab_pin.sym} 1420 800 0 0 {name=l_MP9p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 960 0 0 {name=MN9n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l_MN9n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 960 0 1 {name=l_MN9n_g sig_type=std_logic lab=sel9}
C {lab_pin.sym} 1420 990 0 0 {name=l_MN9n_s sig_type=std_logic lab=tn9}
C {lab_pin.sym} 1420 960 0 0 {name=l_MN9n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1120 0 0 {name=MN9p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1150 0 0 {name=l_MN9p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 1120 0 1 {name=l_MN9p_g sig_type=std_logic lab=selb9}
C {lab_pin.sym} 1420 1090 0 0 {name=l_MN9p_s sig_type=std_logic lab=tn9}
C {lab_pin.sym} 1420 1120 0 0 {name=l_MN9p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 1280 0 0 {name=MP10n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l_MP10n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 1280 0 1 {name=l_MP10n_g sig_type=std_logic lab=sel10}
C {lab_pin.sym} 1420 1310 0 0 {name=l_MP10n_s sig_type=std_logic lab=tp10}
C {lab_pin.sym} 1420 1280 0 0 {name=l_MP10n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1440 0 0 {name=MP10p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l_MP10p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 1440 0 1 {name=l_MP10p_g sig_type=std_logic lab=selb10}
C {lab_pin.sym} 1420 1410 0 0 {name=l_MP10p_s sig_type=std_logic lab=tp10}
C {lab_pin.sym} 1420 1440 0 0 {name=l_MP10p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 1600 0 0 {name=MN10n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l_MN10n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 1600 0 1 {name=l_MN10n_g sig_type=std_logic lab=sel10}
C {lab_pin.sym} 1420 1630 0 0 {name=l_MN10n_s sig_type=std_logic lab=tn10}
C {lab_pin.sym} 1420 1600 0 0 {name=l_MN10n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1760 0 0 {name=MN10p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1790 0 0 {name=l_MN10p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 1760 0 1 {name=l_MN10p_g sig_type=std_logic lab=selb10}
C {lab_pin.sym} 1420 1730 0 0 {name=l_MN10p_s sig_type=std_logic lab=tn10}
C {lab_pin.sym} 1420 1760 0 0 {name=l_MN10p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 1920 0 0 {name=MP11n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 1890 0 0 {name=l_MP11n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 1920 0 1 {name=l_MP11n_g sig_type=std_logic lab=sel11}
C {lab_pin.sym} 1420 1950 0 0 {name=l_MP11n_s sig_type=std_logic lab=tp11}
C {lab_pin.sym} 1420 1920 0 0 {name=l_MP11n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2080 0 0 {name=MP11p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2110 0 0 {name=l_MP11p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 1380 2080 0 1 {name=l_MP11p_g sig_type=std_logic lab=selb11}
C {lab_pin.sym} 1420 2050 0 0 {name=l_MP11p_s sig_type=std_logic lab=tp11}
C {lab_pin.sym} 1420 2080 0 0 {name=l_MP11p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 2240 0 0 {name=MN11n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 2210 0 0 {name=l_MN11n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 2240 0 1 {name=l_MN11n_g sig_type=std_logic lab=sel11}
C {lab_pin.sym} 1420 2270 0 0 {name=l_MN11n_s sig_type=std_logic lab=tn11}
C {lab_pin.sym} 1420 2240 0 0 {name=l_MN11n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2400 0 0 {name=MN11p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {name=l_MN11p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 1380 2400 0 1 {name=l_MN11p_g sig_type=std_logic lab=selb11}
C {lab_pin.sym} 1420 2370 0 0 {name=l_MN11p_s sig_type=std_logic lab=tn11}
C {lab_pin.sym} 1420 2400 0 0 {name=l_MN11p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 0 0 0 {name=MP12n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l_MP12n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 2080 0 0 1 {name=l_MP12n_g sig_type=std_logic lab=sel12}
C {lab_pin.sym} 2120 30 0 0 {name=l_MP12n_s sig_type=std_logic lab=tp12}
C {lab_pin.sym} 2120 0 0 0 {name=l_MP12n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 160 0 0 {name=MP12p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l_MP12p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 2080 160 0 1 {name=l_MP12p_g sig_type=std_logic lab=selb12}
C {lab_pin.sym} 2120 130 0 0 {name=l_MP12p_s sig_type=std_logic lab=tp12}
C {lab_pin.sym} 2120 160 0 0 {name=l_MP12p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 320 0 0 {name=MN12n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l_MN12n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 2080 320 0 1 {name=l_MN12n_g sig_type=std_logic lab=sel12}
C {lab_pin.sym} 2120 350 0 0 {name=l_MN12n_s sig_type=std_logic lab=tn12}
C {lab_pin.sym} 2120 320 0 0 {name=l_MN12n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 480 0 0 {name=MN12p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l_MN12p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 2080 480 0 1 {name=l_MN12p_g sig_type=std_logic lab=selb12}
C {lab_pin.sym} 2120 450 0 0 {name=l_MN12p_s sig_type=std_logic lab=tn12}
C {lab_pin.sym} 2120 480 0 0 {name=l_MN12p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 640 0 0 {name=MP13n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 610 0 0 {name=l_MP13n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 2080 640 0 1 {name=l_MP13n_g sig_type=std_logic lab=sel13}
C {lab_pin.sym} 2120 670 0 0 {name=l_MP13n_s sig_type=std_logic lab=tp13}
C {lab_pin.sym} 2120 640 0 0 {name=l_MP13n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=MP13p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l_MP13p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 2080 800 0 1 {name=l_MP13p_g sig_type=std_logic lab=selb13}
C {lab_pin.sym} 2120 770 0 0 {name=l_MP13p_s sig_type=std_logic lab=tp13}
C {lab_pin.sym} 2120 800 0 0 {name=l_MP13p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 960 0 0 {name=MN13n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l_MN13n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 2080 960 0 1 {name=l_MN13n_g sig_type=std_logic lab=sel13}
C {lab_pin.sym} 2120 990 0 0 {name=l_MN13n_s sig_type=std_logic lab=tn13}
C {lab_pin.sym} 2120 960 0 0 {name=l_MN13n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1120 0 0 {name=MN13p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1150 0 0 {name=l_MN13p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 2080 1120 0 1 {name=l_MN13p_g sig_type=std_logic lab=selb13}
C {lab_pin.sym} 2120 1090 0 0 {name=l_MN13p_s sig_type=std_logic lab=tn13}
C {lab_pin.sym} 2120 1120 0 0 {name=l_MN13p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 1280 0 0 {name=MP14n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 0 {name=l_MP14n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 2080 1280 0 1 {name=l_MP14n_g sig_type=std_logic lab=sel14}
C {lab_pin.sym} 2120 1310 0 0 {name=l_MP14n_s sig_type=std_logic lab=tp14}
C {lab_pin.sym} 2120 1280 0 0 {name=l_MP14n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1440 0 0 {name=MP14p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l_MP14p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 2080 1440 0 1 {name=l_MP14p_g sig_type=std_logic lab=selb14}
C {lab_pin.sym} 2120 1410 0 0 {name=l_MP14p_s sig_type=std_logic lab=tp14}
C {lab_pin.sym} 2120 1440 0 0 {name=l_MP14p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 1600 0 0 {name=MN14n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l_MN14n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 2080 1600 0 1 {name=l_MN14n_g sig_type=std_logic lab=sel14}
C {lab_pin.sym} 2120 1630 0 0 {name=l_MN14n_s sig_type=std_logic lab=tn14}
C {lab_pin.sym} 2120 1600 0 0 {name=l_MN14n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1760 0 0 {name=MN14p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l_MN14p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 2080 1760 0 1 {name=l_MN14p_g sig_type=std_logic lab=selb14}
C {lab_pin.sym} 2120 1730 0 0 {name=l_MN14p_s sig_type=std_logic lab=tn14}
C {lab_pin.sym} 2120 1760 0 0 {name=l_MN14p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 1920 0 0 {name=MP15n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l_MP15n_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 2080 1920 0 1 {name=l_MP15n_g sig_type=std_logic lab=sel15}
C {lab_pin.sym} 2120 1950 0 0 {name=l_MP15n_s sig_type=std_logic lab=tp15}
C {lab_pin.sym} 2120 1920 0 0 {name=l_MP15n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2080 0 0 {name=MP15p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2110 0 0 {name=l_MP15p_d sig_type=std_logic lab=rp}
C {lab_pin.sym} 2080 2080 0 1 {name=l_MP15p_g sig_type=std_logic lab=selb15}
C {lab_pin.sym} 2120 2050 0 0 {name=l_MP15p_s sig_type=std_logic lab=tp15}
C {lab_pin.sym} 2120 2080 0 0 {name=l_MP15p_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 2240 0 0 {name=MN15n L=0.5 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 2210 0 0 {name=l_MN15n_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 2080 2240 0 1 {name=l_MN15n_g sig_type=std_logic lab=sel15}
C {lab_pin.sym} 2120 2270 0 0 {name=l_MN15n_s sig_type=std_logic lab=tn15}
C {lab_pin.sym} 2120 2240 0 0 {name=l_MN15n_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2400 0 0 {name=MN15p L=0.35 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2430 0 0 {name=l_MN15p_d sig_type=std_logic lab=rn}
C {lab_pin.sym} 2080 2400 0 1 {name=l_MN15p_g sig_type=std_logic lab=selb15}
C {lab_pin.sym} 2120 2370 0 0 {name=l_MN15p_s sig_type=std_logic lab=tn15}
C {lab_pin.sym} 2120 2400 0 0 {name=l_MN15p_b sig_type=std_logic lab=vdd}
C {ipin.sym} -400 -200 0 0 {name=p_sel0 lab=sel0}
C {ipin.sym} -400 -230 0 0 {name=p_sel1 lab=sel1}
C {ipin.sym} -400 -260 0 0 {name=p_sel2 lab=sel2}
C {ipin.sym} -400 -290 0 0 {name=p_sel3 lab=sel3}
C {ipin.sym} -400 -320 0 0 {name=p_sel4 lab=sel4}
C {ipin.sym} -400 -350 0 0 {name=p_sel5 lab=sel5}
C {ipin.sym} -400 -380 0 0 {name=p_sel6 lab=sel6}
C {ipin.sym} -400 -410 0 0 {name=p_sel7 lab=sel7}
C {ipin.sym} -400 -440 0 0 {name=p_sel8 lab=sel8}
C {ipin.sym} -400 -470 0 0 {name=p_sel9 lab=sel9}
C {ipin.sym} -400 -500 0 0 {name=p_sel10 lab=sel10}
C {ipin.sym} -400 -530 0 0 {name=p_sel11 lab=sel11}
C {ipin.sym} -400 -560 0 0 {name=p_sel12 lab=sel12}
C {ipin.sym} -400 -590 0 0 {name=p_sel13 lab=sel13}
C {ipin.sym} -400 -620 0 0 {name=p_sel14 lab=sel14}
C {ipin.sym} -400 -650 0 0 {name=p_sel15 lab=sel15}
C {ipin.sym} -400 -680 0 0 {name=p_selb0 lab=selb0}
C {ipin.sym} -400 -710 0 0 {name=p_selb1 lab=selb1}
C {ipin.sym} -400 -740 0 0 {name=p_selb2 lab=selb2}
C {ipin.sym} -400 -770 0 0 {name=p_selb3 lab=selb3}
C {ipin.sym} -400 -800 0 0 {name=p_selb4 lab=selb4}
C {ipin.sym} -400 -830 0 0 {name=p_selb5 lab=selb5}
C {ipin.sym} -400 -860 0 0 {name=p_selb6 lab=selb6}
C {ipin.sym} -400 -890 0 0 {name=p_selb7 lab=selb7}
C {ipin.sym} -400 -920 0 0 {name=p_selb8 lab=selb8}
C {ipin.sym} -400 -950 0 0 {name=p_selb9 lab=selb9}
C {ipin.sym} -400 -980 0 0 {name=p_selb10 lab=selb10}
C {ipin.sym} -400 -1010 0 0 {name=p_selb11 lab=selb11}
C {ipin.sym} -400 -1040 0 0 {name=p_selb12 lab=selb12}
C {ipin.sym} -400 -1070 0 0 {name=p_selb13 lab=selb13}
C {ipin.sym} -400 -1100 0 0 {name=p_selb14 lab=selb14}
C {ipin.sym} -400 -1130 0 0 {name=p_selb15 lab=selb15}
C {ipin.sym} -400 -1160 0 0 {name=p_tp0 lab=tp0}
C {ipin.sym} -400 -1190 0 0 {name=p_tp1 lab=tp1}
C {ipin.sym} -400 -1220 0 0 {name=p_tp2 lab=tp2}
C {ipin.sym} -400 -1250 0 0 {name=p_tp3 lab=tp3}
C {ipin.sym} -400 -1280 0 0 {name=p_tp4 lab=tp4}
C {ipin.sym} -400 -1310 0 0 {name=p_tp5 lab=tp5}
C {ipin.sym} -400 -1340 0 0 {name=p_tp6 lab=tp6}
C {ipin.sym} -400 -1370 0 0 {name=p_tp7 lab=tp7}
C {ipin.sym} -400 -1400 0 0 {name=p_tp8 lab=tp8}
C {ipin.sym} -400 -1430 0 0 {name=p_tp9 lab=tp9}
C {ipin.sym} -400 -1460 0 0 {name=p_tp10 lab=tp10}
C {ipin.sym} -400 -1490 0 0 {name=p_tp11 lab=tp11}
C {ipin.sym} -400 -1520 0 0 {name=p_tp12 lab=tp12}
C {ipin.sym} -400 -1550 0 0 {name=p_tp13 lab=tp13}
C {ipin.sym} -400 -1580 0 0 {name=p_tp14 lab=tp14}
C {ipin.sym} -400 -1610 0 0 {name=p_tp15 lab=tp15}
C {ipin.sym} -400 -1640 0 0 {name=p_tn0 lab=tn0}
C {ipin.sym} -400 -1670 0 0 {name=p_tn1 lab=tn1}
C {ipin.sym} -400 -1700 0 0 {name=p_tn2 lab=tn2}
C {ipin.sym} -400 -1730 0 0 {name=p_tn3 lab=tn3}
C {ipin.sym} -400 -1760 0 0 {name=p_tn4 lab=tn4}
C {ipin.sym} -400 -1790 0 0 {name=p_tn5 lab=tn5}
C {ipin.sym} -400 -1820 0 0 {name=p_tn6 lab=tn6}
C {ipin.sym} -400 -1850 0 0 {name=p_tn7 lab=tn7}
C {ipin.sym} -400 -1880 0 0 {name=p_tn8 lab=tn8}
C {ipin.sym} -400 -1910 0 0 {name=p_tn9 lab=tn9}
C {ipin.sym} -400 -1940 0 0 {name=p_tn10 lab=tn10}
C {ipin.sym} -400 -1970 0 0 {name=p_tn11 lab=tn11}
C {ipin.sym} -400 -2000 0 0 {name=p_tn12 lab=tn12}
C {ipin.sym} -400 -2030 0 0 {name=p_tn13 lab=tn13}
C {ipin.sym} -400 -2060 0 0 {name=p_tn14 lab=tn14}
C {ipin.sym} -400 -2090 0 0 {name=p_tn15 lab=tn15}
C {opin.sym} -100 -200 0 0 {name=p_rp lab=rp}
C {opin.sym} -100 -230 0 0 {name=p_rn lab=rn}
C {iopin.sym} 200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 200 -230 0 0 {name=p_vss lab=vss}
