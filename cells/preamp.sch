v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MRP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MRP_d sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 0 0 1 {name=l_MRP_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l_MRP_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 0 0 0 {name=l_MRP_b sig_type=std_logic lab=vss}
T {W=1 L=0.5 native, 2.5 kohm at 0.9 V at ss cold} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 160 0 0 {name=MRN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_MRN_d sig_type=std_logic lab=inn}
C {lab_pin.sym} -20 160 0 1 {name=l_MRN_g sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 190 0 0 {name=l_MRN_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 160 0 0 {name=l_MRN_b sig_type=std_logic lab=vss}
T {W=1 L=0.5 native, input reset to vcm} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MINP L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_MINP_d sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 320 0 1 {name=l_MINP_g sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 350 0 0 {name=l_MINP_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 320 0 0 {name=l_MINP_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 low Vt, same as the bias core device so gm tracks 1/R} 140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MINN L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_MINN_d sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 480 0 1 {name=l_MINN_g sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 510 0 0 {name=l_MINN_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 480 0 0 {name=l_MINN_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 low Vt, keeps the tail above Vdsat at ss cold} 140 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MTAIL L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167 nrs=0.024167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_MTAIL_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 0 0 1 {name=l_MTAIL_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 30 0 0 {name=l_MTAIL_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l_MTAIL_b sig_type=std_logic lab=vss}
T {W=12 L=1 same as the bias diode, 29 uA at tt} 840 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 0 0 {name=MLOADP L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_MLOADP_d sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 160 0 1 {name=l_MLOADP_g sig_type=std_logic lab=mid}
C {lab_pin.sym} 720 130 0 0 {name=l_MLOADP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 160 0 0 {name=l_MLOADP_b sig_type=std_logic lab=vdd}
T {W=8 L=1 low Vt, output common mode 0.77 V at ss cold} 840 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=MLOADN L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l_MLOADN_d sig_type=std_logic lab=outp}
C {lab_pin.sym} 680 320 0 1 {name=l_MLOADN_g sig_type=std_logic lab=mid}
C {lab_pin.sym} 720 290 0 0 {name=l_MLOADN_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 320 0 0 {name=l_MLOADN_b sig_type=std_logic lab=vdd}
T {W=8 L=1 low Vt, current source for the differential signal} 840 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RLOADP W=0.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l_RLOADP_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 1400 30 0 0 {name=l_RLOADP_m sig_type=std_logic lab=mid}
C {lab_pin.sym} 1380 0 0 1 {name=l_RLOADP_b sig_type=std_logic lab=vss}
T {W=0.5 L=31 high poly, about 21 kohm, 31/26 of the bias resistor so gain tracks over corners} 1540 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=RLOADN W=0.5 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 130 0 0 {name=l_RLOADN_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 190 0 0 {name=l_RLOADN_m sig_type=std_logic lab=mid}
C {lab_pin.sym} 1380 160 0 1 {name=l_RLOADN_b sig_type=std_logic lab=vss}
T {W=0.5 L=31 high poly, gain gm times R about 4.1 for the comparator offset budget} 1540 140 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -230 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -260 0 0 {name=p_rst lab=rst}
C {ipin.sym} -400 -290 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -400 -320 0 0 {name=p_vbn lab=vbn}
C {opin.sym} -100 -200 0 0 {name=p_outp lab=outp}
C {opin.sym} -100 -230 0 0 {name=p_outn lab=outn}
C {iopin.sym} 200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 200 -230 0 0 {name=p_vss lab=vss}
