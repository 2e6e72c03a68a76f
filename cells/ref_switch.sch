v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 0 0 0 {name=MNa L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MNa_d sig_type=std_logic lab=tap_a}
C {lab_pin.sym} -20 0 0 1 {name=l_MNa_g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l_MNa_s sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 0 0 0 {name=l_MNa_b sig_type=std_logic lab=vss}
T {native W=2 L=0.5: 1.3 kohm at 0.9 V at ss_cold, 50 fF settles in 1 ns} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPa L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_MPa_d sig_type=std_logic lab=tap_a}
C {lab_pin.sym} -20 160 0 1 {name=l_MPa_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 130 0 0 {name=l_MPa_s sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 160 0 0 {name=l_MPa_b sig_type=std_logic lab=vdd}
T {low-Vt PMOS carries the upper taps} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 320 0 0 {name=MNb L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_MNb_d sig_type=std_logic lab=tap_b}
C {lab_pin.sym} -20 320 0 1 {name=l_MNb_g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 350 0 0 {name=l_MNb_s sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 320 0 0 {name=l_MNb_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MPb L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l_MPb_d sig_type=std_logic lab=tap_b}
C {lab_pin.sym} -20 480 0 1 {name=l_MPb_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 450 0 0 {name=l_MPb_s sig_type=std_logic lab=bn}
C {lab_pin.sym} 20 480 0 0 {name=l_MPb_b sig_type=std_logic lab=vdd}
C {ipin.sym} -400 -200 0 0 {name=p_tap_a lab=tap_a}
C {ipin.sym} -400 -230 0 0 {name=p_tap_b lab=tap_b}
C {ipin.sym} -400 -260 0 0 {name=p_en lab=en}
C {ipin.sym} -400 -290 0 0 {name=p_enb lab=enb}
C {opin.sym} -100 -200 0 0 {name=p_bp lab=bp}
C {opin.sym} -100 -230 0 0 {name=p_bn lab=bn}
C {iopin.sym} 200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 200 -230 0 0 {name=p_vss lab=vss}
