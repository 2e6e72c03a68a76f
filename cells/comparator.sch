v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mtail_d sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l_Mtail_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l_Mtail_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_Mtail_b sig_type=std_logic lab=vss}
T {W=6: tail node near 0 V so the pair sees full overdrive} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mpairp L=0.5 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_Mpairp_d sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -20 160 0 1 {name=l_Mpairp_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 190 0 0 {name=l_Mpairp_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 160 0 0 {name=l_Mpairp_b sig_type=std_logic lab=vss}
T {W=10 L=0.5: 3.3 mV sigma offset at the input} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mpairn L=0.5 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_Mpairn_d sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -20 320 0 1 {name=l_Mpairn_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 350 0 0 {name=l_Mpairn_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l_Mpairn_b sig_type=std_logic lab=vss}
T {W=10 L=0.5: 3.3 mV sigma offset at the input} 140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Mprechargep L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l_Mprechargep_d sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -20 480 0 1 {name=l_Mprechargep_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 450 0 0 {name=l_Mprechargep_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l_Mprechargep_b sig_type=std_logic lab=vdd}
T {W=0.6: precharges in the reset phase, light drain load} 140 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=Mprechargen L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l_Mprechargen_d sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -20 640 0 1 {name=l_Mprechargen_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 610 0 0 {name=l_Mprechargen_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l_Mprechargen_b sig_type=std_logic lab=vdd}
T {W=0.6: precharges in the reset phase, light drain load} 140 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=Ccompp model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l_Ccompp_c0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 830 0 0 {name=l_Ccompp_c1 sig_type=std_logic lab=inp}
T {4.8 fF: returns the common mode lost to kickback, so 1 mV decides in 1 ns at ss with low capacitors} 140 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 960 0 0 {name=Cneutralp model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l_Cneutralp_c0 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 0 990 0 0 {name=l_Cneutralp_c1 sig_type=std_logic lab=inp}
T {3 fF: cancels the pair's gate-drain feedback} 140 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=Ccompn model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1090 0 0 {name=l_Ccompn_c0 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 1150 0 0 {name=l_Ccompn_c1 sig_type=std_logic lab=inn}
T {4.8 fF: returns the common mode lost to kickback, so 1 mV decides in 1 ns at ss with low capacitors} 140 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=Cneutraln model=cap_mim_m3_1 W=1.07 L=1.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l_Cneutraln_c0 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 0 1310 0 0 {name=l_Cneutraln_c1 sig_type=std_logic lab=inn}
T {3 fF: cancels the pair's gate-drain feedback} 140 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mlatchtail L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.048333 nrs=0.048333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l_Mlatchtail_d sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 680 0 0 1 {name=l_Mlatchtail_g sig_type=std_logic lab=clkb}
C {lab_pin.sym} 720 -30 0 0 {name=l_Mlatchtail_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l_Mlatchtail_b sig_type=std_logic lab=vdd}
T {W=6: full latch current from the start} 840 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 0 0 {name=Mlatchpp L=0.40 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_Mlatchpp_d sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 680 160 0 1 {name=l_Mlatchpp_g sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 720 130 0 0 {name=l_Mlatchpp_s sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 720 160 0 0 {name=l_Mlatchpp_b sig_type=std_logic lab=vdd}
T {low Vt W=4 L=0.4: the drawn latch decides 1 mV in 0.98 ns at ss, 0.35 raised the offset} 840 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=Mlatchpn L=0.40 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l_Mlatchpn_d sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 680 320 0 1 {name=l_Mlatchpn_g sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 720 290 0 0 {name=l_Mlatchpn_s sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 720 320 0 0 {name=l_Mlatchpn_b sig_type=std_logic lab=vdd}
T {low Vt W=4 L=0.4: the drawn latch decides 1 mV in 0.98 ns at ss, 0.35 raised the offset} 840 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 480 0 0 {name=Mlatchnp L=0.42 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l_Mlatchnp_d sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 680 480 0 1 {name=l_Mlatchnp_g sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 720 510 0 0 {name=l_Mlatchnp_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 480 0 0 {name=l_Mlatchnp_b sig_type=std_logic lab=vss}
T {low Vt W=2: regenerates near mid-rail at -40 C} 840 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 640 0 0 {name=Mlatchnn L=0.42 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l_Mlatchnn_d sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 680 640 0 1 {name=l_Mlatchnn_g sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 720 670 0 0 {name=l_Mlatchnn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 640 0 0 {name=l_Mlatchnn_b sig_type=std_logic lab=vss}
T {low Vt W=2: regenerates near mid-rail at -40 C} 840 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=Mdrivep L=0.3 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l_Mdrivep_d sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 680 800 0 1 {name=l_Mdrivep_g sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 720 830 0 0 {name=l_Mdrivep_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l_Mdrivep_b sig_type=std_logic lab=vss}
T {W=3 L=0.3: 1.3 mV at the input} 840 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 960 0 0 {name=Mdriven L=0.3 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.096667 nrs=0.096667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l_Mdriven_d sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 680 960 0 1 {name=l_Mdriven_g sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 720 990 0 0 {name=l_Mdriven_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 960 0 0 {name=l_Mdriven_b sig_type=std_logic lab=vss}
T {W=3 L=0.3: 1.3 mV at the input} 840 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mnorqa L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l_Mnorqa_d sig_type=std_logic lab=nor_q}
C {lab_pin.sym} 1380 0 0 1 {name=l_Mnorqa_g sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1420 -30 0 0 {name=l_Mnorqa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l_Mnorqa_b sig_type=std_logic lab=vdd}
T {W=4: stacked pull-up into 17 fF} 1540 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=Mnorqb L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 0 {name=l_Mnorqb_d sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 160 0 1 {name=l_Mnorqb_g sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 130 0 0 {name=l_Mnorqb_s sig_type=std_logic lab=nor_q}
C {lab_pin.sym} 1420 160 0 0 {name=l_Mnorqb_b sig_type=std_logic lab=vdd}
T {W=4: stacked pull-up into 17 fF} 1540 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=Mnorqc L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l_Mnorqc_d sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 320 0 1 {name=l_Mnorqc_g sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1420 350 0 0 {name=l_Mnorqc_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l_Mnorqc_b sig_type=std_logic lab=vss}
T {W=2: clears q fast} 1540 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=Mnorqd L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l_Mnorqd_d sig_type=std_logic lab=q}
C {lab_pin.sym} 1380 480 0 1 {name=l_Mnorqd_g sig_type=std_logic lab=qb}
C {lab_pin.sym} 1420 510 0 0 {name=l_Mnorqd_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 480 0 0 {name=l_Mnorqd_b sig_type=std_logic lab=vss}
T {W=2: holds q low} 1540 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mnorqba L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l_Mnorqba_d sig_type=std_logic lab=nor_qb}
C {lab_pin.sym} 2080 0 0 1 {name=l_Mnorqba_g sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Mnorqba_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l_Mnorqba_b sig_type=std_logic lab=vdd}
T {W=4: stacked pull-up into 17 fF} 2240 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=Mnorqbb L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l_Mnorqbb_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 160 0 1 {name=l_Mnorqbb_g sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 130 0 0 {name=l_Mnorqbb_s sig_type=std_logic lab=nor_qb}
C {lab_pin.sym} 2120 160 0 0 {name=l_Mnorqbb_b sig_type=std_logic lab=vdd}
T {W=4: stacked pull-up into 17 fF} 2240 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=Mnorqbc L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l_Mnorqbc_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 320 0 1 {name=l_Mnorqbc_g sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 2120 350 0 0 {name=l_Mnorqbc_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 320 0 0 {name=l_Mnorqbc_b sig_type=std_logic lab=vss}
T {W=2: clears qb fast} 2240 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=Mnorqbd L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l_Mnorqbd_d sig_type=std_logic lab=qb}
C {lab_pin.sym} 2080 480 0 1 {name=l_Mnorqbd_g sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 510 0 0 {name=l_Mnorqbd_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 480 0 0 {name=l_Mnorqbd_b sig_type=std_logic lab=vss}
T {W=2: holds qb low} 2240 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 0 0 0 {name=Mresetp L=0.5 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l_Mresetp_d sig_type=std_logic lab=inp}
C {lab_pin.sym} 2780 0 0 1 {name=l_Mresetp_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 2820 30 0 0 {name=l_Mresetp_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2820 0 0 0 {name=l_Mresetp_b sig_type=std_logic lab=vss}
T {native W=0.6 L=0.5: 5 kohm at ss_cold, small injection} 2940 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2800 160 0 0 {name=Mresetn L=0.5 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.483333 nrs=0.483333 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2820 130 0 0 {name=l_Mresetn_d sig_type=std_logic lab=inn}
C {lab_pin.sym} 2780 160 0 1 {name=l_Mresetn_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 2820 190 0 0 {name=l_Mresetn_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2820 160 0 0 {name=l_Mresetn_b sig_type=std_logic lab=vss}
T {native W=0.6 L=0.5: 5 kohm at ss_cold, small injection} 2940 140 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -230 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -260 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -290 0 0 {name=p_clkb lab=clkb}
C {ipin.sym} -400 -320 0 0 {name=p_rst lab=rst}
C {ipin.sym} -400 -350 0 0 {name=p_vcm lab=vcm}
C {opin.sym} -100 -200 0 0 {name=p_q lab=q}
C {opin.sym} -100 -230 0 0 {name=p_qb lab=qb}
C {iopin.sym} 200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 200 -230 0 0 {name=p_vss lab=vss}
