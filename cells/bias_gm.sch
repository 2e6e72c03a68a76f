v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MCORE L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MCORE_d sig_type=std_logic lab=core}
C {lab_pin.sym} -20 0 0 1 {name=l_MCORE_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 30 0 0 {name=l_MCORE_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MCORE_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 same device as one preamp input at the same current} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 160 0 0 {name=MDEGA L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l_MDEGA_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 160 0 1 {name=l_MDEGA_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 190 0 0 {name=l_MDEGA_s sig_type=std_logic lab=source}
C {lab_pin.sym} 20 160 0 0 {name=l_MDEGA_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 one of eight, K=8 beta multiplier} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MDEGB L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_MDEGB_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 320 0 1 {name=l_MDEGB_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 350 0 0 {name=l_MDEGB_s sig_type=std_logic lab=source}
C {lab_pin.sym} 20 320 0 0 {name=l_MDEGB_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 one of eight} 140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MDEGC L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l_MDEGC_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 480 0 1 {name=l_MDEGC_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 510 0 0 {name=l_MDEGC_s sig_type=std_logic lab=source}
C {lab_pin.sym} 20 480 0 0 {name=l_MDEGC_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 one of eight} 140 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MDEGD L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l_MDEGD_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 640 0 1 {name=l_MDEGD_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 670 0 0 {name=l_MDEGD_s sig_type=std_logic lab=source}
C {lab_pin.sym} 20 640 0 0 {name=l_MDEGD_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 one of eight} 140 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MDEGE L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l_MDEGE_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 800 0 1 {name=l_MDEGE_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 830 0 0 {name=l_MDEGE_s sig_type=std_logic lab=source}
C {lab_pin.sym} 20 800 0 0 {name=l_MDEGE_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 one of eight} 140 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MDEGF L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l_MDEGF_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 960 0 1 {name=l_MDEGF_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 990 0 0 {name=l_MDEGF_s sig_type=std_logic lab=source}
C {lab_pin.sym} 20 960 0 0 {name=l_MDEGF_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 one of eight} 140 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=MDEGG L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l_MDEGG_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1120 0 1 {name=l_MDEGG_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 1150 0 0 {name=l_MDEGG_s sig_type=std_logic lab=source}
C {lab_pin.sym} 20 1120 0 0 {name=l_MDEGG_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 one of eight} 140 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MDEGH L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l_MDEGH_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} -20 1280 0 1 {name=l_MDEGH_g sig_type=std_logic lab=core}
C {lab_pin.sym} 20 1310 0 0 {name=l_MDEGH_s sig_type=std_logic lab=source}
C {lab_pin.sym} 20 1280 0 0 {name=l_MDEGH_b sig_type=std_logic lab=vss}
T {W=4 L=0.5 one of eight} 140 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=RBIASA W=0.5 L=26 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 0 1410 0 0 {name=l_RBIASA_p sig_type=std_logic lab=source}
C {lab_pin.sym} 0 1470 0 0 {name=l_RBIASA_m sig_type=std_logic lab=half}
C {lab_pin.sym} -20 1440 0 1 {name=l_RBIASA_b sig_type=std_logic lab=vss}
T {W=0.5 L=26 five in parallel, the preamp load is the same strip at L=31} 140 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=RBIASB W=0.5 L=26 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 0 1570 0 0 {name=l_RBIASB_p sig_type=std_logic lab=half}
C {lab_pin.sym} 0 1630 0 0 {name=l_RBIASB_m sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1600 0 1 {name=l_RBIASB_b sig_type=std_logic lab=vss}
T {W=0.5 L=26 five in parallel, R is 2/5 of a 26 um strip so gm R tracks} 140 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MMIRC L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l_MMIRC_d sig_type=std_logic lab=core}
C {lab_pin.sym} 680 0 0 1 {name=l_MMIRC_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 -30 0 0 {name=l_MMIRC_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l_MMIRC_b sig_type=std_logic lab=vdd}
T {W=16 L=2 low Vt, 1 to 1 core mirror} 840 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 0 0 {name=MMIRD L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_MMIRD_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 680 160 0 1 {name=l_MMIRD_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 130 0 0 {name=l_MMIRD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 160 0 0 {name=l_MMIRD_b sig_type=std_logic lab=vdd}
T {W=16 L=2 low Vt, mirror diode} 840 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=MOUT L=2 W=34 nf=1 mult=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 nrd=0.008529 nrs=0.008529 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l_MOUT_d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 320 0 1 {name=l_MOUT_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 290 0 0 {name=l_MOUT_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 320 0 0 {name=l_MOUT_b sig_type=std_logic lab=vdd}
T {W=34 L=2 twice the core current plus the tail Vds loss} 840 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=MDIODE L=1 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167 nrs=0.024167 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l_MDIODE_d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 480 0 1 {name=l_MDIODE_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 510 0 0 {name=l_MDIODE_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 480 0 0 {name=l_MDIODE_b sig_type=std_logic lab=vss}
T {W=12 L=1 same as the preamp tail} 840 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MSTPULL L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l_MSTPULL_d sig_type=std_logic lab=sense}
C {lab_pin.sym} 1380 0 0 1 {name=l_MSTPULL_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MSTPULL_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l_MSTPULL_b sig_type=std_logic lab=vdd}
T {W=0.42 L=10 weak pull-up, 0.6 to 1.9 uA. L=20 has no valid ss model} 1540 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 160 0 0 {name=MSTSENSE L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l_MSTSENSE_d sig_type=std_logic lab=sense}
C {lab_pin.sym} 1380 160 0 1 {name=l_MSTSENSE_g sig_type=std_logic lab=core}
C {lab_pin.sym} 1420 190 0 0 {name=l_MSTSENSE_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 160 0 0 {name=l_MSTSENSE_b sig_type=std_logic lab=vss}
T {W=2 L=0.5 half the core device, pulls sense low once running} 1540 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MSTKICK L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l_MSTKICK_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1380 320 0 1 {name=l_MSTKICK_g sig_type=std_logic lab=sense}
C {lab_pin.sym} 1420 350 0 0 {name=l_MSTKICK_s sig_type=std_logic lab=core}
C {lab_pin.sym} 1420 320 0 0 {name=l_MSTKICK_b sig_type=std_logic lab=vss}
T {W=1 L=0.5 pulls pgate down while the core is off} 1540 300 0 0 0.25 0.25 {}
C {opin.sym} -100 -200 0 0 {name=p_vbn lab=vbn}
C {iopin.sym} 200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 200 -230 0 0 {name=p_vss lab=vss}
