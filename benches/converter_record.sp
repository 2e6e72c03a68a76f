* converter record
.include ../netlist/needle_interp.spice

* record: 13 cycles in 64 samples at the sample rate fs, -1 dBFS, first sample in period 4
.param period={1/fs} cycles=13 samples=64 first_period=4
.param fin={cycles/samples*fs} amplitude={0.6*pwr(10,-1/20)}
.param first_rise=0.55n edge=0.1n
.param tstop={first_rise+(first_period+samples+2.5)*period+1n}
.param window_start={first_rise+first_period*period} window_stop={window_start+samples*period}

* supply, references and common mode from the bench
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_s 0 1.2375
rrefp vrefp_s vrefp 2
vrefn vrefn_s 0 0.5625
rrefn vrefn_s vrefn 2
vcm vcm_s 0 0.9
rcm vcm_s vcm 2

* clock and reset with real edges through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {2.2*period} 0 {2.2*period+edge} {vdd})
rrst rst_s rst_n 50

* input through 50 ohm per side
vinp inp_s 0 sin(0.9 {amplitude/2} {fin})
rinp inp_s inp 50
vinn inn_s 0 sin(0.9 {-amplitude/2} {fin})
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

* Device bypass skips re-evaluating a transistor whose terminal voltages have not moved since the last
* iteration, and the 1 ns print step lets the quiet amplifying phases take longer steps; together they cut
* the run's CPU time by about a quarter while the truncation error control still sets every step.
.options klu bypass=1
.save xdut.a_ref xdut.b_ref xdut.xfine_a.sel0 xdut.xfine_a.sel1 xdut.xfine_a.sel2 xdut.xfine_a.sel3 xdut.xfine_a.sel4 xdut.xfine_a.sel5 xdut.xfine_a.sel6 xdut.xfine_a.sel7 xdut.xfine_a.sel8 xdut.xfine_a.sel9 xdut.xfine_a.sel10 xdut.xfine_a.sel11 xdut.xfine_a.sel12 xdut.xfine_a.sel13 xdut.xfine_a.sel14 xdut.xfine_a.sel15 xdut.xfine_b.sel0 xdut.xfine_b.sel1 xdut.xfine_b.sel2 xdut.xfine_b.sel3 xdut.xfine_b.sel4 xdut.xfine_b.sel5 xdut.xfine_b.sel6 xdut.xfine_b.sel7 xdut.xfine_b.sel8 xdut.xfine_b.sel9 xdut.xfine_b.sel10 xdut.xfine_b.sel11 xdut.xfine_b.sel12 xdut.xfine_b.sel13 xdut.xfine_b.sel14 xdut.xfine_b.sel15
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 fine_a6 fine_a7 fine_a8 fine_a9 fine_a10 fine_a11 fine_a12 fine_a13 fine_a14 fine_a15 fine_a16 fine_a17 fine_a18 fine_a19 fine_a20 fine_a21 fine_a22 fine_a23 fine_a24 fine_a25 fine_a26 fine_a27 fine_a28 fine_a29 fine_a30 fine_a31 fine_a32 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8 fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 fine_b15 fine_b16 fine_b17 fine_b18 fine_b19 fine_b20 fine_b21 fine_b22 fine_b23 fine_b24 fine_b25 fine_b26 fine_b27 fine_b28 fine_b29 fine_b30 fine_b31 fine_b32 chan i(vdd) i(vrefp) i(vrefn) i(vcm)
.tran 1n {tstop}

* power from the supply and reference pins over the record
.meas tran i_vdd avg i(vdd) from={window_start} to={window_stop}
.meas tran i_vrefp avg i(vrefp) from={window_start} to={window_stop}
.meas tran i_vrefn avg i(vrefn) from={window_start} to={window_stop}
.meas tran i_vcm avg i(vcm) from={window_start} to={window_stop}
.meas tran power_mw param='-1e3*(vdd*i_vdd+1.2375*i_vrefp+0.5625*i_vrefn+0.9*i_vcm)'

* timing of the record for the post script
.meas tran bench_period param='period'
.meas tran bench_first_rise param='first_rise'
.meas tran bench_first_period param='first_period'
.meas tran bench_samples param='samples'
.meas tran bench_cycles param='cycles'
.meas tran bench_amplitude param='amplitude'
.meas tran bench_vdd param='vdd'

.control
set num_threads=1
run
rusage time totiter traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata banks.dat xdut.a_ref xdut.b_ref xdut.xfine_a.sel0 xdut.xfine_a.sel1 xdut.xfine_a.sel2 xdut.xfine_a.sel3 xdut.xfine_a.sel4 xdut.xfine_a.sel5 xdut.xfine_a.sel6 xdut.xfine_a.sel7 xdut.xfine_a.sel8 xdut.xfine_a.sel9 xdut.xfine_a.sel10 xdut.xfine_a.sel11 xdut.xfine_a.sel12 xdut.xfine_a.sel13 xdut.xfine_a.sel14 xdut.xfine_a.sel15 xdut.xfine_b.sel0 xdut.xfine_b.sel1 xdut.xfine_b.sel2 xdut.xfine_b.sel3 xdut.xfine_b.sel4 xdut.xfine_b.sel5 xdut.xfine_b.sel6 xdut.xfine_b.sel7 xdut.xfine_b.sel8 xdut.xfine_b.sel9 xdut.xfine_b.sel10 xdut.xfine_b.sel11 xdut.xfine_b.sel12 xdut.xfine_b.sel13 xdut.xfine_b.sel14 xdut.xfine_b.sel15
wrdata converter.dat coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 fine_a0 fine_a1 fine_a2 fine_a3 fine_a4 fine_a5 fine_a6 fine_a7 fine_a8 fine_a9 fine_a10 fine_a11 fine_a12 fine_a13 fine_a14 fine_a15 fine_a16 fine_a17 fine_a18 fine_a19 fine_a20 fine_a21 fine_a22 fine_a23 fine_a24 fine_a25 fine_a26 fine_a27 fine_a28 fine_a29 fine_a30 fine_a31 fine_a32 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8 fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 fine_b15 fine_b16 fine_b17 fine_b18 fine_b19 fine_b20 fine_b21 fine_b22 fine_b23 fine_b24 fine_b25 fine_b26 fine_b27 fine_b28 fine_b29 fine_b30 fine_b31 fine_b32 chan
quit
.endc
