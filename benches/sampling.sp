* needle-interp sampling instants of the coarse flash and both fine channels
.include ../netlist/needle_interp.spice

* The value a path converts is its bottom-plate voltage held between its input switch opening and its
* reference connection, because every later reset stores the input's movement up to then. A differential
* ramp of 27 mV/ns through zero near each sampling edge turns the held values into sampling instants.
.param period=25n first_rise=0.55n edge=0.1n rate=27e6 span=2n
.param center_a={first_rise+2.5*period+0.6n} center_b={center_a+period}
.param tstop={center_b+3n}

* supply, references and common mode from the bench
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_s 0 1.2375
rrefp vrefp_s vrefp 2
vrefn vrefn_s 0 0.5625
rrefn vrefn_s vrefn 2
vcm vcm_s 0 0.9
rcm vcm_s vcm 2

* clock and reset with real edges through 50 ohm; channel A samples in period 2, B in period 3
vclk clk_s 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {2.2*period} 0 {2.2*period+edge} {vdd})
rrst rst_s rst_n 50

* differential ramps through zero at each sampling edge, through 50 ohm per side
.param half={rate*span/2}
vinp inp_s 0 pwl(0 0.9 {center_a-span} {0.9-half} {center_a+span} {0.9+half} {center_b-span} {0.9-half}
+ {center_b+span} {0.9+half})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0.9 {center_a-span} {0.9+half} {center_a+span} {0.9-half} {center_b-span} {0.9+half}
+ {center_b+span} {0.9-half})
rinn inn_s inn 50

* calibration held: short off, both channels at trim code 16
vcal cal_short 0 0
vta0 trim_a0 0 0
vta1 trim_a1 0 0
vta2 trim_a2 0 0
vta3 trim_a3 0 0
vta4 trim_a4 0 {vdd}
vtb0 trim_b0 0 0
vtb1 trim_b1 0 0
vtb2 trim_b2 0 0
vtb3 trim_b3 0 0
vtb4 trim_b4 0 {vdd}

xdut vdd vss inp inn vrefp vrefn vcm clk rst_n cal_short trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_b0
+ trim_b1 trim_b2 trim_b3 trim_b4 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8
+ coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 fine_a6
+ fine_a7 fine_a8 fine_a9 fine_a10 fine_a11 fine_a12 fine_a13 fine_a14 fine_a15 fine_a16 fine_a17 fine_a18
+ fine_a19 fine_a20 fine_a21 fine_a22 fine_a23 fine_a24 fine_a25 fine_a26 fine_a27 fine_a28 fine_a29 fine_a30
+ fine_a31 fine_a32 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8 fine_b9 fine_b10
+ fine_b11 fine_b12 fine_b13 fine_b14 fine_b15 fine_b16 fine_b17 fine_b18 fine_b19 fine_b20 fine_b21 fine_b22
+ fine_b23 fine_b24 fine_b25 fine_b26 fine_b27 fine_b28 fine_b29 fine_b30 fine_b31 fine_b32 chan needle_interp

* output loads of the reading logic
clcoarse0 coarse0 0 5f
clcoarse1 coarse1 0 5f
clcoarse2 coarse2 0 5f
clcoarse3 coarse3 0 5f
clcoarse4 coarse4 0 5f
clcoarse5 coarse5 0 5f
clcoarse6 coarse6 0 5f
clcoarse7 coarse7 0 5f
clcoarse8 coarse8 0 5f
clcoarse9 coarse9 0 5f
clcoarse10 coarse10 0 5f
clcoarse11 coarse11 0 5f
clcoarse12 coarse12 0 5f
clcoarse13 coarse13 0 5f
clcoarse14 coarse14 0 5f
clfine_a0 fine_a0 0 5f
clfine_a1 fine_a1 0 5f
clfine_a2 fine_a2 0 5f
clfine_a3 fine_a3 0 5f
clfine_a4 fine_a4 0 5f
clfine_a5 fine_a5 0 5f
clfine_a6 fine_a6 0 5f
clfine_a7 fine_a7 0 5f
clfine_a8 fine_a8 0 5f
clfine_a9 fine_a9 0 5f
clfine_a10 fine_a10 0 5f
clfine_a11 fine_a11 0 5f
clfine_a12 fine_a12 0 5f
clfine_a13 fine_a13 0 5f
clfine_a14 fine_a14 0 5f
clfine_a15 fine_a15 0 5f
clfine_a16 fine_a16 0 5f
clfine_a17 fine_a17 0 5f
clfine_a18 fine_a18 0 5f
clfine_a19 fine_a19 0 5f
clfine_a20 fine_a20 0 5f
clfine_a21 fine_a21 0 5f
clfine_a22 fine_a22 0 5f
clfine_a23 fine_a23 0 5f
clfine_a24 fine_a24 0 5f
clfine_a25 fine_a25 0 5f
clfine_a26 fine_a26 0 5f
clfine_a27 fine_a27 0 5f
clfine_a28 fine_a28 0 5f
clfine_a29 fine_a29 0 5f
clfine_a30 fine_a30 0 5f
clfine_a31 fine_a31 0 5f
clfine_a32 fine_a32 0 5f
clfine_b0 fine_b0 0 5f
clfine_b1 fine_b1 0 5f
clfine_b2 fine_b2 0 5f
clfine_b3 fine_b3 0 5f
clfine_b4 fine_b4 0 5f
clfine_b5 fine_b5 0 5f
clfine_b6 fine_b6 0 5f
clfine_b7 fine_b7 0 5f
clfine_b8 fine_b8 0 5f
clfine_b9 fine_b9 0 5f
clfine_b10 fine_b10 0 5f
clfine_b11 fine_b11 0 5f
clfine_b12 fine_b12 0 5f
clfine_b13 fine_b13 0 5f
clfine_b14 fine_b14 0 5f
clfine_b15 fine_b15 0 5f
clfine_b16 fine_b16 0 5f
clfine_b17 fine_b17 0 5f
clfine_b18 fine_b18 0 5f
clfine_b19 fine_b19 0 5f
clfine_b20 fine_b20 0 5f
clfine_b21 fine_b21 0 5f
clfine_b22 fine_b22 0 5f
clfine_b23 fine_b23 0 5f
clfine_b24 fine_b24 0 5f
clfine_b25 fine_b25 0 5f
clfine_b26 fine_b26 0 5f
clfine_b27 fine_b27 0 5f
clfine_b28 fine_b28 0 5f
clfine_b29 fine_b29 0 5f
clfine_b30 fine_b30 0 5f
clfine_b31 fine_b31 0 5f
clfine_b32 fine_b32 0 5f
clchan chan 0 5f

.options klu
.save vdd xdut.c_ref xdut.a_ref xdut.b_ref xdut.a_samp xdut.b_samp xdut.c_samp
+ xdut.xcoarse.xunit7.bp xdut.xcoarse.xunit7.bn xdut.xcoarse.xunit8.bp xdut.xcoarse.xunit8.bn
+ xdut.xfine_a.rp2 xdut.xfine_a.rn2 xdut.xfine_b.rp2 xdut.xfine_b.rn2
.tran 0.5n {tstop}

.control
set num_threads=1
run
rusage time totiter traniter tranpoints

* read each held value just before its reference connects
let mid = 0.5 * v(vdd)[0]
let coarse7 = v(xdut.xcoarse.xunit7.bp) - v(xdut.xcoarse.xunit7.bn)
let coarse8 = v(xdut.xcoarse.xunit8.bp) - v(xdut.xcoarse.xunit8.bn)
let line_a = v(xdut.xfine_a.rp2) - v(xdut.xfine_a.rn2)
let line_b = v(xdut.xfine_b.rp2) - v(xdut.xfine_b.rn2)
meas tran samp_a_off when v(xdut.a_samp)=$&mid fall=last
meas tran samp_b_off when v(xdut.b_samp)=$&mid fall=last
meas tran ref_c_a when v(xdut.c_ref)=$&mid rise=3
meas tran ref_c_b when v(xdut.c_ref)=$&mid rise=4
let read_c_a = ref_c_a - 100p
let read_c_b = ref_c_b - 100p
let read_a = samp_a_off + 2n
let read_b = samp_b_off + 2n
meas tran held_c7_a find coarse7 at=$&read_c_a
meas tran held_c8_a find coarse8 at=$&read_c_a
meas tran held_c7_b find coarse7 at=$&read_c_b
meas tran held_c8_b find coarse8 at=$&read_c_b
meas tran held_a find line_a at=$&read_a
meas tran held_b find line_b at=$&read_b

* instants against each ramp's zero crossing, in ns
let rate = 27e6
let instant_a = held_a / rate * 1e9
let instant_b = held_b / rate * 1e9
let skews = vector(4)
let skews[0] = abs(held_c7_a - held_a) / rate * 1e9
let skews[1] = abs(held_c8_a - held_a) / rate * 1e9
let skews[2] = abs(held_c7_b - held_b) / rate * 1e9
let skews[3] = abs(held_c8_b - held_b) / rate * 1e9
let coarse_fine_skew_ns = vecmax(skews)
let ab_skew_ps = abs(instant_a - instant_b) * 1e3
print instant_a instant_b coarse_fine_skew_ns ab_skew_ps
quit
.endc
