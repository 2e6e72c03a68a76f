v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=minvn L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_minvn_d sig_type=std_logic lab=calb}
C {lab_pin.sym} -20 0 0 1 {name=l_minvn_g sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 30 0 0 {name=l_minvn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_minvn_b sig_type=std_logic lab=vss}
T {W=4: holds the series gates against signal coupling} 140 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=minvp L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l_minvp_d sig_type=std_logic lab=calb}
C {lab_pin.sym} -20 160 0 1 {name=l_minvp_g sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 130 0 0 {name=l_minvp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l_minvp_b sig_type=std_logic lab=vdd}
T {W=8: holds the series gates against signal coupling} 140 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=mbufn L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_mbufn_d sig_type=std_logic lab=calon}
C {lab_pin.sym} -20 320 0 1 {name=l_mbufn_g sig_type=std_logic lab=calb}
C {lab_pin.sym} 20 350 0 0 {name=l_mbufn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l_mbufn_b sig_type=std_logic lab=vss}
T {W=4: same drive as calb} 140 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=mbufp L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l_mbufp_d sig_type=std_logic lab=calon}
C {lab_pin.sym} -20 480 0 1 {name=l_mbufp_g sig_type=std_logic lab=calb}
C {lab_pin.sym} 20 450 0 0 {name=l_mbufp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 480 0 0 {name=l_mbufp_b sig_type=std_logic lab=vdd}
T {W=8: same drive as calb} 140 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 0 0 0 {name=mseriespn L=0.5 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_mseriespn_d sig_type=std_logic lab=inp}
C {lab_pin.sym} 680 0 0 1 {name=l_mseriespn_g sig_type=std_logic lab=calb}
C {lab_pin.sym} 720 30 0 0 {name=l_mseriespn_s sig_type=std_logic lab=inp_i}
C {lab_pin.sym} 720 0 0 0 {name=l_mseriespn_b sig_type=std_logic lab=vss}
T {W=200 L=0.5: 8 to 15 ohm with the PMOS at ss_cold, 6 to 7 ohm at ff_cold} 840 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 0 0 {name=mseriespp L=0.35 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_mseriespp_d sig_type=std_logic lab=inp}
C {lab_pin.sym} 680 160 0 1 {name=l_mseriespp_g sig_type=std_logic lab=calon}
C {lab_pin.sym} 720 130 0 0 {name=l_mseriespp_s sig_type=std_logic lab=inp_i}
C {lab_pin.sym} 720 160 0 0 {name=l_mseriespp_b sig_type=std_logic lab=vdd}
T {W=100: wider adds channel charge that distorts more than it flattens} 840 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 320 0 0 {name=mseriesnn L=0.5 W=200 nf=40 mult=1 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l_mseriesnn_d sig_type=std_logic lab=inn}
C {lab_pin.sym} 680 320 0 1 {name=l_mseriesnn_g sig_type=std_logic lab=calb}
C {lab_pin.sym} 720 350 0 0 {name=l_mseriesnn_s sig_type=std_logic lab=inn_i}
C {lab_pin.sym} 720 320 0 0 {name=l_mseriesnn_b sig_type=std_logic lab=vss}
T {W=200 L=0.5: same as the plus side} 840 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=mseriesnp L=0.35 W=100 nf=20 mult=1 ad=14.5 as=15.95 pd=105.8 ps=116.38 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l_mseriesnp_d sig_type=std_logic lab=inn}
C {lab_pin.sym} 680 480 0 1 {name=l_mseriesnp_g sig_type=std_logic lab=calon}
C {lab_pin.sym} 720 450 0 0 {name=l_mseriesnp_s sig_type=std_logic lab=inn_i}
C {lab_pin.sym} 720 480 0 0 {name=l_mseriesnp_b sig_type=std_logic lab=vdd}
T {W=100: same as the plus side} 840 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 0 0 0 {name=mshortp L=0.5 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l_mshortp_d sig_type=std_logic lab=inp_i}
C {lab_pin.sym} 1380 0 0 1 {name=l_mshortp_g sig_type=std_logic lab=calon}
C {lab_pin.sym} 1420 30 0 0 {name=l_mshortp_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 0 0 0 {name=l_mshortp_b sig_type=std_logic lab=vss}
T {W=40: 60 ohm to vcm keeps the leakage residue small} 1540 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 160 0 0 {name=mshortn L=0.5 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l_mshortn_d sig_type=std_logic lab=inn_i}
C {lab_pin.sym} 1380 160 0 1 {name=l_mshortn_g sig_type=std_logic lab=calon}
C {lab_pin.sym} 1420 190 0 0 {name=l_mshortn_s sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 160 0 0 {name=l_mshortn_b sig_type=std_logic lab=vss}
T {W=40: same as the plus side} 1540 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1400 320 0 0 {name=mshortd L=0.5 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l_mshortd_d sig_type=std_logic lab=inp_i}
C {lab_pin.sym} 1380 320 0 1 {name=l_mshortd_g sig_type=std_logic lab=calon}
C {lab_pin.sym} 1420 350 0 0 {name=l_mshortd_s sig_type=std_logic lab=inn_i}
C {lab_pin.sym} 1420 320 0 0 {name=l_mshortd_b sig_type=std_logic lab=vss}
T {W=40: shorts the two lines to each other} 1540 300 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -230 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -260 0 0 {name=p_cal lab=cal}
C {ipin.sym} -400 -290 0 0 {name=p_vcm lab=vcm}
C {opin.sym} -100 -200 0 0 {name=p_inp_i lab=inp_i}
C {opin.sym} -100 -230 0 0 {name=p_inn_i lab=inn_i}
C {iopin.sym} 200 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 200 -230 0 0 {name=p_vss lab=vss}
