v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=rseg0 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l_rseg0_p sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 30 0 0 {name=l_rseg0_m sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -20 0 0 1 {name=l_rseg0_b sig_type=std_logic lab=vss}
T {W=5.73 L=1.05: 132 ohm a segment, 4.77 kohm in all, 4.0 kohm at ff_cold} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=rseg1 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l_rseg1_p sig_type=std_logic lab=tap2}
C {lab_pin.sym} 0 190 0 0 {name=l_rseg1_m sig_type=std_logic lab=tap1}
C {lab_pin.sym} -20 160 0 1 {name=l_rseg1_b sig_type=std_logic lab=vss}
T {as rseg0} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=rseg2 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l_rseg2_p sig_type=std_logic lab=tap3}
C {lab_pin.sym} 0 350 0 0 {name=l_rseg2_m sig_type=std_logic lab=tap2}
C {lab_pin.sym} -20 320 0 1 {name=l_rseg2_b sig_type=std_logic lab=vss}
T {as rseg0} 140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=rseg3 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 0 {name=l_rseg3_p sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 510 0 0 {name=l_rseg3_m sig_type=std_logic lab=tap3}
C {lab_pin.sym} -20 480 0 1 {name=l_rseg3_b sig_type=std_logic lab=vss}
T {as rseg0} 140 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=rseg4 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l_rseg4_p sig_type=std_logic lab=tap5}
C {lab_pin.sym} 0 670 0 0 {name=l_rseg4_m sig_type=std_logic lab=tap4}
C {lab_pin.sym} -20 640 0 1 {name=l_rseg4_b sig_type=std_logic lab=vss}
T {as rseg0} 140 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=rseg5 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l_rseg5_p sig_type=std_logic lab=tap6}
C {lab_pin.sym} 0 830 0 0 {name=l_rseg5_m sig_type=std_logic lab=tap5}
C {lab_pin.sym} -20 800 0 1 {name=l_rseg5_b sig_type=std_logic lab=vss}
T {as rseg0} 140 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=rseg6 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l_rseg6_p sig_type=std_logic lab=tap7}
C {lab_pin.sym} 0 990 0 0 {name=l_rseg6_m sig_type=std_logic lab=tap6}
C {lab_pin.sym} -20 960 0 1 {name=l_rseg6_b sig_type=std_logic lab=vss}
T {as rseg0} 140 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=rseg7 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 0 {name=l_rseg7_p sig_type=std_logic lab=tap8}
C {lab_pin.sym} 0 1150 0 0 {name=l_rseg7_m sig_type=std_logic lab=tap7}
C {lab_pin.sym} -20 1120 0 1 {name=l_rseg7_b sig_type=std_logic lab=vss}
T {as rseg0} 140 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1280 0 0 {name=rseg8 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1250 0 0 {name=l_rseg8_p sig_type=std_logic lab=tap9}
C {lab_pin.sym} 0 1310 0 0 {name=l_rseg8_m sig_type=std_logic lab=tap8}
C {lab_pin.sym} -20 1280 0 1 {name=l_rseg8_b sig_type=std_logic lab=vss}
T {as rseg0} 140 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=rseg9 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 0 {name=l_rseg9_p sig_type=std_logic lab=tap10}
C {lab_pin.sym} 0 1470 0 0 {name=l_rseg9_m sig_type=std_logic lab=tap9}
C {lab_pin.sym} -20 1440 0 1 {name=l_rseg9_b sig_type=std_logic lab=vss}
T {as rseg0} 140 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=rseg10 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 0 {name=l_rseg10_p sig_type=std_logic lab=tap11}
C {lab_pin.sym} 0 1630 0 0 {name=l_rseg10_m sig_type=std_logic lab=tap10}
C {lab_pin.sym} -20 1600 0 1 {name=l_rseg10_b sig_type=std_logic lab=vss}
T {as rseg0} 140 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=rseg11 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1730 0 0 {name=l_rseg11_p sig_type=std_logic lab=tap12}
C {lab_pin.sym} 0 1790 0 0 {name=l_rseg11_m sig_type=std_logic lab=tap11}
C {lab_pin.sym} -20 1760 0 1 {name=l_rseg11_b sig_type=std_logic lab=vss}
T {as rseg0} 140 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=rseg12 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l_rseg12_p sig_type=std_logic lab=tap13}
C {lab_pin.sym} 700 30 0 0 {name=l_rseg12_m sig_type=std_logic lab=tap12}
C {lab_pin.sym} 680 0 0 1 {name=l_rseg12_b sig_type=std_logic lab=vss}
T {as rseg0} 840 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=rseg13 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 130 0 0 {name=l_rseg13_p sig_type=std_logic lab=tap14}
C {lab_pin.sym} 700 190 0 0 {name=l_rseg13_m sig_type=std_logic lab=tap13}
C {lab_pin.sym} 680 160 0 1 {name=l_rseg13_b sig_type=std_logic lab=vss}
T {as rseg0} 840 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=rseg14 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 290 0 0 {name=l_rseg14_p sig_type=std_logic lab=tap15}
C {lab_pin.sym} 700 350 0 0 {name=l_rseg14_m sig_type=std_logic lab=tap14}
C {lab_pin.sym} 680 320 0 1 {name=l_rseg14_b sig_type=std_logic lab=vss}
T {as rseg0} 840 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 480 0 0 {name=rseg15 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 450 0 0 {name=l_rseg15_p sig_type=std_logic lab=tap16}
C {lab_pin.sym} 700 510 0 0 {name=l_rseg15_m sig_type=std_logic lab=tap15}
C {lab_pin.sym} 680 480 0 1 {name=l_rseg15_b sig_type=std_logic lab=vss}
T {as rseg0} 840 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 640 0 0 {name=rseg16 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 610 0 0 {name=l_rseg16_p sig_type=std_logic lab=tap17}
C {lab_pin.sym} 700 670 0 0 {name=l_rseg16_m sig_type=std_logic lab=tap16}
C {lab_pin.sym} 680 640 0 1 {name=l_rseg16_b sig_type=std_logic lab=vss}
T {as rseg0} 840 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 800 0 0 {name=rseg17 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 770 0 0 {name=l_rseg17_p sig_type=std_logic lab=tap18}
C {lab_pin.sym} 700 830 0 0 {name=l_rseg17_m sig_type=std_logic lab=tap17}
C {lab_pin.sym} 680 800 0 1 {name=l_rseg17_b sig_type=std_logic lab=vss}
T {as rseg0} 840 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 960 0 0 {name=rseg18 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 930 0 0 {name=l_rseg18_p sig_type=std_logic lab=tap19}
C {lab_pin.sym} 700 990 0 0 {name=l_rseg18_m sig_type=std_logic lab=tap18}
C {lab_pin.sym} 680 960 0 1 {name=l_rseg18_b sig_type=std_logic lab=vss}
T {as rseg0} 840 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 1120 0 0 {name=rseg19 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1090 0 0 {name=l_rseg19_p sig_type=std_logic lab=tap20}
C {lab_pin.sym} 700 1150 0 0 {name=l_rseg19_m sig_type=std_logic lab=tap19}
C {lab_pin.sym} 680 1120 0 1 {name=l_rseg19_b sig_type=std_logic lab=vss}
T {as rseg0} 840 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 1280 0 0 {name=rseg20 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1250 0 0 {name=l_rseg20_p sig_type=std_logic lab=tap21}
C {lab_pin.sym} 700 1310 0 0 {name=l_rseg20_m sig_type=std_logic lab=tap20}
C {lab_pin.sym} 680 1280 0 1 {name=l_rseg20_b sig_type=std_logic lab=vss}
T {as rseg0} 840 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 1440 0 0 {name=rseg21 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1410 0 0 {name=l_rseg21_p sig_type=std_logic lab=tap22}
C {lab_pin.sym} 700 1470 0 0 {name=l_rseg21_m sig_type=std_logic lab=tap21}
C {lab_pin.sym} 680 1440 0 1 {name=l_rseg21_b sig_type=std_logic lab=vss}
T {as rseg0} 840 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 1600 0 0 {name=rseg22 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1570 0 0 {name=l_rseg22_p sig_type=std_logic lab=tap23}
C {lab_pin.sym} 700 1630 0 0 {name=l_rseg22_m sig_type=std_logic lab=tap22}
C {lab_pin.sym} 680 1600 0 1 {name=l_rseg22_b sig_type=std_logic lab=vss}
T {as rseg0} 840 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 1760 0 0 {name=rseg23 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1730 0 0 {name=l_rseg23_p sig_type=std_logic lab=tap24}
C {lab_pin.sym} 700 1790 0 0 {name=l_rseg23_m sig_type=std_logic lab=tap23}
C {lab_pin.sym} 680 1760 0 1 {name=l_rseg23_b sig_type=std_logic lab=vss}
T {as rseg0} 840 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=rseg24 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l_rseg24_p sig_type=std_logic lab=tap25}
C {lab_pin.sym} 1400 30 0 0 {name=l_rseg24_m sig_type=std_logic lab=tap24}
C {lab_pin.sym} 1380 0 0 1 {name=l_rseg24_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 160 0 0 {name=rseg25 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 130 0 0 {name=l_rseg25_p sig_type=std_logic lab=tap26}
C {lab_pin.sym} 1400 190 0 0 {name=l_rseg25_m sig_type=std_logic lab=tap25}
C {lab_pin.sym} 1380 160 0 1 {name=l_rseg25_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 320 0 0 {name=rseg26 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 290 0 0 {name=l_rseg26_p sig_type=std_logic lab=tap27}
C {lab_pin.sym} 1400 350 0 0 {name=l_rseg26_m sig_type=std_logic lab=tap26}
C {lab_pin.sym} 1380 320 0 1 {name=l_rseg26_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 480 0 0 {name=rseg27 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 450 0 0 {name=l_rseg27_p sig_type=std_logic lab=tap28}
C {lab_pin.sym} 1400 510 0 0 {name=l_rseg27_m sig_type=std_logic lab=tap27}
C {lab_pin.sym} 1380 480 0 1 {name=l_rseg27_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 640 0 0 {name=rseg28 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 610 0 0 {name=l_rseg28_p sig_type=std_logic lab=tap29}
C {lab_pin.sym} 1400 670 0 0 {name=l_rseg28_m sig_type=std_logic lab=tap28}
C {lab_pin.sym} 1380 640 0 1 {name=l_rseg28_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 800 0 0 {name=rseg29 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 770 0 0 {name=l_rseg29_p sig_type=std_logic lab=tap30}
C {lab_pin.sym} 1400 830 0 0 {name=l_rseg29_m sig_type=std_logic lab=tap29}
C {lab_pin.sym} 1380 800 0 1 {name=l_rseg29_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 960 0 0 {name=rseg30 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 930 0 0 {name=l_rseg30_p sig_type=std_logic lab=tap31}
C {lab_pin.sym} 1400 990 0 0 {name=l_rseg30_m sig_type=std_logic lab=tap30}
C {lab_pin.sym} 1380 960 0 1 {name=l_rseg30_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1120 0 0 {name=rseg31 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1090 0 0 {name=l_rseg31_p sig_type=std_logic lab=tap32}
C {lab_pin.sym} 1400 1150 0 0 {name=l_rseg31_m sig_type=std_logic lab=tap31}
C {lab_pin.sym} 1380 1120 0 1 {name=l_rseg31_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1280 0 0 {name=rseg32 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1250 0 0 {name=l_rseg32_p sig_type=std_logic lab=tap33}
C {lab_pin.sym} 1400 1310 0 0 {name=l_rseg32_m sig_type=std_logic lab=tap32}
C {lab_pin.sym} 1380 1280 0 1 {name=l_rseg32_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 1260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1440 0 0 {name=rseg33 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1410 0 0 {name=l_rseg33_p sig_type=std_logic lab=tap34}
C {lab_pin.sym} 1400 1470 0 0 {name=l_rseg33_m sig_type=std_logic lab=tap33}
C {lab_pin.sym} 1380 1440 0 1 {name=l_rseg33_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1600 0 0 {name=rseg34 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1570 0 0 {name=l_rseg34_p sig_type=std_logic lab=tap35}
C {lab_pin.sym} 1400 1630 0 0 {name=l_rseg34_m sig_type=std_logic lab=tap34}
C {lab_pin.sym} 1380 1600 0 1 {name=l_rseg34_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 1580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1760 0 0 {name=rseg35 W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1730 0 0 {name=l_rseg35_p sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1400 1790 0 0 {name=l_rseg35_m sig_type=std_logic lab=tap35}
C {lab_pin.sym} 1380 1760 0 1 {name=l_rseg35_b sig_type=std_logic lab=vss}
T {as rseg0} 1540 1740 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1920 0 0 {name=rtie W=5.73 L=1.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1890 0 0 {name=l_rtie_p sig_type=std_logic lab=tap18}
C {lab_pin.sym} 1400 1950 0 0 {name=l_rtie_m sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1380 1920 0 1 {name=l_rtie_b sig_type=std_logic lab=vss}
T {ties the midpoint to vcm, halving the tap impedance of the middle taps} 1540 1900 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=cdecp model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l_cdecp_c0 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2100 30 0 0 {name=l_cdecp_c1 sig_type=std_logic lab=vss}
T {W=L=22 MF=2: 2 pF holds vrefp against line kicks} 2240 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 160 0 0 {name=cdecn model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 130 0 0 {name=l_cdecn_c0 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2100 190 0 0 {name=l_cdecn_c1 sig_type=std_logic lab=vss}
T {W=L=22 MF=2: 2 pF holds vrefn against line kicks} 2240 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 320 0 0 {name=cdecm model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l_cdecm_c0 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2100 350 0 0 {name=l_cdecm_c1 sig_type=std_logic lab=vss}
T {W=L=22 MF=2: 2 pF holds vcm against reset kicks} 2240 300 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p_vrefp lab=vrefp}
C {ipin.sym} -400 -230 0 0 {name=p_vrefn lab=vrefn}
C {ipin.sym} -400 -260 0 0 {name=p_vcm lab=vcm}
C {opin.sym} -100 -200 0 0 {name=p_tap1 lab=tap1}
C {opin.sym} -100 -230 0 0 {name=p_tap2 lab=tap2}
C {opin.sym} -100 -260 0 0 {name=p_tap3 lab=tap3}
C {opin.sym} -100 -290 0 0 {name=p_tap4 lab=tap4}
C {opin.sym} -100 -320 0 0 {name=p_tap5 lab=tap5}
C {opin.sym} -100 -350 0 0 {name=p_tap6 lab=tap6}
C {opin.sym} -100 -380 0 0 {name=p_tap7 lab=tap7}
C {opin.sym} -100 -410 0 0 {name=p_tap8 lab=tap8}
C {opin.sym} -100 -440 0 0 {name=p_tap9 lab=tap9}
C {opin.sym} -100 -470 0 0 {name=p_tap10 lab=tap10}
C {opin.sym} -100 -500 0 0 {name=p_tap11 lab=tap11}
C {opin.sym} -100 -530 0 0 {name=p_tap12 lab=tap12}
C {opin.sym} -100 -560 0 0 {name=p_tap13 lab=tap13}
C {opin.sym} -100 -590 0 0 {name=p_tap14 lab=tap14}
C {opin.sym} -100 -620 0 0 {name=p_tap15 lab=tap15}
C {opin.sym} -100 -650 0 0 {name=p_tap16 lab=tap16}
C {opin.sym} -100 -680 0 0 {name=p_tap17 lab=tap17}
C {opin.sym} -100 -710 0 0 {name=p_tap18 lab=tap18}
C {opin.sym} -100 -740 0 0 {name=p_tap19 lab=tap19}
C {opin.sym} -100 -770 0 0 {name=p_tap20 lab=tap20}
C {opin.sym} -100 -800 0 0 {name=p_tap21 lab=tap21}
C {opin.sym} -100 -830 0 0 {name=p_tap22 lab=tap22}
C {opin.sym} -100 -860 0 0 {name=p_tap23 lab=tap23}
C {opin.sym} -100 -890 0 0 {name=p_tap24 lab=tap24}
C {opin.sym} -100 -920 0 0 {name=p_tap25 lab=tap25}
C {opin.sym} -100 -950 0 0 {name=p_tap26 lab=tap26}
C {opin.sym} -100 -980 0 0 {name=p_tap27 lab=tap27}
C {opin.sym} -100 -1010 0 0 {name=p_tap28 lab=tap28}
C {opin.sym} -100 -1040 0 0 {name=p_tap29 lab=tap29}
C {opin.sym} -100 -1070 0 0 {name=p_tap30 lab=tap30}
C {opin.sym} -100 -1100 0 0 {name=p_tap31 lab=tap31}
C {opin.sym} -100 -1130 0 0 {name=p_tap32 lab=tap32}
C {opin.sym} -100 -1160 0 0 {name=p_tap33 lab=tap33}
C {opin.sym} -100 -1190 0 0 {name=p_tap34 lab=tap34}
C {opin.sym} -100 -1220 0 0 {name=p_tap35 lab=tap35}
C {iopin.sym} 200 -200 0 0 {name=p_vss lab=vss}
