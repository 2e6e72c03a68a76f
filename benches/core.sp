* needle-interp interpolation core: zero crossings of the 33 comparator inputs
.include ../netlist/fine_unit.spice
.include ../netlist/interp_core.spice

* Each period is one conversion: the resets open in the converter's order, then every unit's bottom plate
* steps from vcm by the distance of the level x (in LSB) from its reference 8r, as a bank line would.
* Levels run from -0.5 to 32.5 LSB, so comparator j crosses zero between two neighbouring levels.
.param period=37.5n tstart=50n lsb={1.2/256} first_level=-0.5 levels=34
.param read={period-0.5n} tstop={tstart+levels*period}

* supply, common mode and bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_s 0 0.9
rcm vcm_s vcm 2
vtap tap18 0 0.9
xbias vbn vdd vss bias_gm
cwvbn vbn vss 150f

* Phase within the conversion, its level, and the resets with 0.1 ns edges. As in the clock generator,
* the stage-1 reset opens at the sampling edge (6 ns here) and the stage-2, stage-3 and comparator input
* resets half a period later at the next rise plus 0.6, 0.9 and 1.1 ns; the bank follows 0.9 ns after the
* last, and the comparator inputs are read 16.5 ns after that.
bphase phase 0 v=(time < {tstart}) ? 0 : (time-{tstart}) - {period}*floor((time-{tstart})/{period})
blevel level 0 v=(time < {tstart}) ? {first_level} : {first_level} + floor((time-{tstart})/{period})
bwindow window 0 v=(time < {tstart}) ? 0 : min(1, max(0, (v(phase)-20.5n)/0.1n))
brst1 rst1 0 v={vdd}*min(1, max(0, (6.0n-v(phase))/0.1n))
brst2 rst2 0 v={vdd}*min(1, max(0, (19.1n-v(phase))/0.1n))
brst3 rst3 0 v={vdd}*min(1, max(0, (19.4n-v(phase))/0.1n))
brstc rstc 0 v={vdd}*min(1, max(0, (19.6n-v(phase))/0.1n))

* five units with their input switches off, bottom plates driven through 2 kohm
bp0 bp0_s 0 v=0.9-0.5*{lsb}*(v(level)-0)*v(window)
bn0 bn0_s 0 v=0.9+0.5*{lsb}*(v(level)-0)*v(window)
rbp0 bp0_s rp0 2k
rbn0 bn0_s rn0 2k
xunit0 vcm vcm rp0 rn0 vss vdd tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 gp0 gn0 rst1 vcm vdd vss
+ fine_unit
bp1 bp1_s 0 v=0.9-0.5*{lsb}*(v(level)-8)*v(window)
bn1 bn1_s 0 v=0.9+0.5*{lsb}*(v(level)-8)*v(window)
rbp1 bp1_s rp1 2k
rbn1 bn1_s rn1 2k
xunit1 vcm vcm rp1 rn1 vss vdd tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 gp1 gn1 rst1 vcm vdd vss
+ fine_unit
bp2 bp2_s 0 v=0.9-0.5*{lsb}*(v(level)-16)*v(window)
bn2 bn2_s 0 v=0.9+0.5*{lsb}*(v(level)-16)*v(window)
rbp2 bp2_s rp2 2k
rbn2 bn2_s rn2 2k
xunit2 vcm vcm rp2 rn2 vss vdd tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 gp2 gn2 rst1 vcm vdd vss
+ fine_unit
bp3 bp3_s 0 v=0.9-0.5*{lsb}*(v(level)-24)*v(window)
bn3 bn3_s 0 v=0.9+0.5*{lsb}*(v(level)-24)*v(window)
rbp3 bp3_s rp3 2k
rbn3 bn3_s rn3 2k
xunit3 vcm vcm rp3 rn3 vss vdd tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 gp3 gn3 rst1 vcm vdd vss
+ fine_unit
bp4 bp4_s 0 v=0.9-0.5*{lsb}*(v(level)-32)*v(window)
bn4 bn4_s 0 v=0.9+0.5*{lsb}*(v(level)-32)*v(window)
rbp4 bp4_s rp4 2k
rbn4 bn4_s rn4 2k
xunit4 vcm vcm rp4 rn4 vss vdd tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 tap18 gp4 gn4 rst1 vcm vdd vss
+ fine_unit

* core under test, loaded by the 33 comparators held in reset
xcore vdd vss vcm vbn rst1 rst2 rst3 gp0 gp1 gp2 gp3 gp4 gn0 gn1 gn2 gn3 gn4 a4p0 a4p1 a4p2 a4p3 a4p4 a4p5 a4p6
+ a4p7 a4p8 a4p9 a4p10 a4p11 a4p12 a4p13 a4p14 a4p15 a4p16 a4p17 a4p18 a4p19 a4p20 a4p21 a4p22 a4p23 a4p24
+ a4p25 a4p26 a4p27 a4p28 a4p29 a4p30 a4p31 a4p32 a4n0 a4n1 a4n2 a4n3 a4n4 a4n5 a4n6 a4n7 a4n8 a4n9 a4n10 a4n11
+ a4n12 a4n13 a4n14 a4n15 a4n16 a4n17 a4n18 a4n19 a4n20 a4n21 a4n22 a4n23 a4n24 a4n25 a4n26 a4n27 a4n28 a4n29
+ a4n30 a4n31 a4n32 interp_core
xcmp0 a4p0 a4n0 vss vdd rstc vcm f0 fb0 vdd vss comparator
xcmp1 a4p1 a4n1 vss vdd rstc vcm f1 fb1 vdd vss comparator
xcmp2 a4p2 a4n2 vss vdd rstc vcm f2 fb2 vdd vss comparator
xcmp3 a4p3 a4n3 vss vdd rstc vcm f3 fb3 vdd vss comparator
xcmp4 a4p4 a4n4 vss vdd rstc vcm f4 fb4 vdd vss comparator
xcmp5 a4p5 a4n5 vss vdd rstc vcm f5 fb5 vdd vss comparator
xcmp6 a4p6 a4n6 vss vdd rstc vcm f6 fb6 vdd vss comparator
xcmp7 a4p7 a4n7 vss vdd rstc vcm f7 fb7 vdd vss comparator
xcmp8 a4p8 a4n8 vss vdd rstc vcm f8 fb8 vdd vss comparator
xcmp9 a4p9 a4n9 vss vdd rstc vcm f9 fb9 vdd vss comparator
xcmp10 a4p10 a4n10 vss vdd rstc vcm f10 fb10 vdd vss comparator
xcmp11 a4p11 a4n11 vss vdd rstc vcm f11 fb11 vdd vss comparator
xcmp12 a4p12 a4n12 vss vdd rstc vcm f12 fb12 vdd vss comparator
xcmp13 a4p13 a4n13 vss vdd rstc vcm f13 fb13 vdd vss comparator
xcmp14 a4p14 a4n14 vss vdd rstc vcm f14 fb14 vdd vss comparator
xcmp15 a4p15 a4n15 vss vdd rstc vcm f15 fb15 vdd vss comparator
xcmp16 a4p16 a4n16 vss vdd rstc vcm f16 fb16 vdd vss comparator
xcmp17 a4p17 a4n17 vss vdd rstc vcm f17 fb17 vdd vss comparator
xcmp18 a4p18 a4n18 vss vdd rstc vcm f18 fb18 vdd vss comparator
xcmp19 a4p19 a4n19 vss vdd rstc vcm f19 fb19 vdd vss comparator
xcmp20 a4p20 a4n20 vss vdd rstc vcm f20 fb20 vdd vss comparator
xcmp21 a4p21 a4n21 vss vdd rstc vcm f21 fb21 vdd vss comparator
xcmp22 a4p22 a4n22 vss vdd rstc vcm f22 fb22 vdd vss comparator
xcmp23 a4p23 a4n23 vss vdd rstc vcm f23 fb23 vdd vss comparator
xcmp24 a4p24 a4n24 vss vdd rstc vcm f24 fb24 vdd vss comparator
xcmp25 a4p25 a4n25 vss vdd rstc vcm f25 fb25 vdd vss comparator
xcmp26 a4p26 a4n26 vss vdd rstc vcm f26 fb26 vdd vss comparator
xcmp27 a4p27 a4n27 vss vdd rstc vcm f27 fb27 vdd vss comparator
xcmp28 a4p28 a4n28 vss vdd rstc vcm f28 fb28 vdd vss comparator
xcmp29 a4p29 a4n29 vss vdd rstc vcm f29 fb29 vdd vss comparator
xcmp30 a4p30 a4n30 vss vdd rstc vcm f30 fb30 vdd vss comparator
xcmp31 a4p31 a4n31 vss vdd rstc vcm f31 fb31 vdd vss comparator
xcmp32 a4p32 a4n32 vss vdd rstc vcm f32 fb32 vdd vss comparator
cwa4p0 a4p0 vss 2f
cwa4n0 a4n0 vss 2f
cwa4p1 a4p1 vss 2f
cwa4n1 a4n1 vss 2f
cwa4p2 a4p2 vss 2f
cwa4n2 a4n2 vss 2f
cwa4p3 a4p3 vss 2f
cwa4n3 a4n3 vss 2f
cwa4p4 a4p4 vss 2f
cwa4n4 a4n4 vss 2f
cwa4p5 a4p5 vss 2f
cwa4n5 a4n5 vss 2f
cwa4p6 a4p6 vss 2f
cwa4n6 a4n6 vss 2f
cwa4p7 a4p7 vss 2f
cwa4n7 a4n7 vss 2f
cwa4p8 a4p8 vss 2f
cwa4n8 a4n8 vss 2f
cwa4p9 a4p9 vss 2f
cwa4n9 a4n9 vss 2f
cwa4p10 a4p10 vss 2f
cwa4n10 a4n10 vss 2f
cwa4p11 a4p11 vss 2f
cwa4n11 a4n11 vss 2f
cwa4p12 a4p12 vss 2f
cwa4n12 a4n12 vss 2f
cwa4p13 a4p13 vss 2f
cwa4n13 a4n13 vss 2f
cwa4p14 a4p14 vss 2f
cwa4n14 a4n14 vss 2f
cwa4p15 a4p15 vss 2f
cwa4n15 a4n15 vss 2f
cwa4p16 a4p16 vss 2f
cwa4n16 a4n16 vss 2f
cwa4p17 a4p17 vss 2f
cwa4n17 a4n17 vss 2f
cwa4p18 a4p18 vss 2f
cwa4n18 a4n18 vss 2f
cwa4p19 a4p19 vss 2f
cwa4n19 a4n19 vss 2f
cwa4p20 a4p20 vss 2f
cwa4n20 a4n20 vss 2f
cwa4p21 a4p21 vss 2f
cwa4n21 a4n21 vss 2f
cwa4p22 a4p22 vss 2f
cwa4n22 a4n22 vss 2f
cwa4p23 a4p23 vss 2f
cwa4n23 a4n23 vss 2f
cwa4p24 a4p24 vss 2f
cwa4n24 a4n24 vss 2f
cwa4p25 a4p25 vss 2f
cwa4n25 a4n25 vss 2f
cwa4p26 a4p26 vss 2f
cwa4n26 a4n26 vss 2f
cwa4p27 a4p27 vss 2f
cwa4n27 a4n27 vss 2f
cwa4p28 a4p28 vss 2f
cwa4n28 a4n28 vss 2f
cwa4p29 a4p29 vss 2f
cwa4n29 a4n29 vss 2f
cwa4p30 a4p30 vss 2f
cwa4n30 a4n30 vss 2f
cwa4p31 a4p31 vss 2f
cwa4n31 a4n31 vss 2f
cwa4p32 a4p32 vss 2f
cwa4n32 a4n32 vss 2f

* The stage-2 inputs float between their resets, as in the calibration bench. At the default reltol one
* crossing moved by 0.019 LSB and the gain by 0.9 % against 3e-4 (ss_cold, extracted core), so 3e-4.
.options klu reltol=3e-4
.save a4p0 a4n0 a4p1 a4n1 a4p2 a4n2 a4p3 a4n3 a4p4 a4n4 a4p5 a4n5 a4p6 a4n6 a4p7 a4n7 a4p8 a4n8 a4p9 a4n9 a4p10 a4n10 a4p11 a4n11 a4p12 a4n12 a4p13 a4n13 a4p14 a4n14 a4p15 a4n15 a4p16 a4n16 a4p17 a4n17 a4p18 a4n18 a4p19 a4n19 a4p20 a4n20 a4p21 a4n21 a4p22 a4n22 a4p23 a4n23 a4p24 a4n24 a4p25 a4n25 a4p26 a4n26 a4p27 a4n27 a4p28 a4n28 a4p29 a4n29 a4p30 a4n30 a4p31 a4n31 a4p32 a4n32
.tran 0.5n {tstop}
.meas tran bench_period param='period'
.meas tran bench_tstart param='tstart'
.meas tran bench_read param='read'
.meas tran bench_first_level param='first_level'
.meas tran bench_levels param='levels'
.meas tran bench_lsb param='lsb'

.control
set num_threads=1
run
rusage time totiter traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata core.dat a4p0 a4n0 a4p1 a4n1 a4p2 a4n2 a4p3 a4n3 a4p4 a4n4 a4p5 a4n5 a4p6 a4n6 a4p7 a4n7 a4p8 a4n8 a4p9 a4n9 a4p10 a4n10 a4p11 a4n11 a4p12 a4n12 a4p13 a4n13 a4p14 a4n14 a4p15 a4n15 a4p16 a4n16 a4p17 a4n17 a4p18 a4n18 a4p19 a4n19 a4p20 a4n20 a4p21 a4n21 a4p22 a4n22 a4p23 a4n23 a4p24 a4n24 a4p25 a4n25 a4p26 a4n26 a4p27 a4n27 a4p28 a4n28 a4p29 a4n29 a4p30 a4n30 a4p31 a4n31 a4p32 a4n32
quit
.endc
