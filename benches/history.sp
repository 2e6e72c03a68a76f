* needle-interp conversion history of one fine channel
.include ../netlist/fine_unit.spice
.include ../netlist/interp_core.spice
.include ../netlist/fine_channel.spice

* Channel A converts +4 LSB twice, once after a sample at -100 LSB and once after +100 LSB. The bank
* lines still hold the taps of the previous conversion when the channel starts to track, so every
* track start is a step of about 100 LSB onto the sampling capacitors. The converted value of the
* second and fourth samples comes from the direct comparators 8 and 24 before their strobe.
.param period=25n first_rise=0.55n edge=0.1n lsb={1.2/256}
.param tstop={first_rise+12*period+0.5n}

* supply, references and common mode from the bench
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_s 0 1.2375
rrefp vrefp_s vrefp 2
vrefn vrefn_s 0 0.5625
rrefn vrefn_s vrefn 2
vcm vcm_s 0 0.9
rcm vcm_s vcm 2

* clock and reset with real edges through 50 ohm; channel A samples in the even periods from period 4
vclk clk_s 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {2.2*period} 0 {2.2*period+edge} {vdd})
rrst rst_s rst_n 50

* input levels -100, +4, +100, +4 LSB in periods 4, 6, 8, 10, held through the next period
vinp inp_s 0 pwl(0 0.9 101.05n 0.9 101.55n {0.9-50*lsb} 151.05n {0.9-50*lsb}
+ 151.55n {0.9+2*lsb} 201.05n {0.9+2*lsb} 201.55n {0.9+50*lsb} 251.05n {0.9+50*lsb}
+ 251.55n {0.9+2*lsb} 301.05n {0.9+2*lsb} 301.55n 0.9)
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0.9 101.05n 0.9 101.55n {0.9+50*lsb} 151.05n {0.9+50*lsb}
+ 151.55n {0.9-2*lsb} 201.05n {0.9-2*lsb} 201.55n {0.9-50*lsb} 251.05n {0.9-50*lsb}
+ 251.55n {0.9-2*lsb} 301.05n {0.9-2*lsb} 301.55n 0.9)
rinn inn_s inn 50

* coarse thermometer of the sample taken in the period before, as the SR latches set it
vc0 c0_s 0 pwl(0 {vdd})
rc0 c0_s c0 100
cwc0 c0 vss 60f
vcb0 cb0_s 0 pwl(0 0)
rcb0 cb0_s cb0 100
cwcb0 cb0 vss 60f
vc1 c1_s 0 pwl(0 {vdd})
rc1 c1_s c1 100
cwc1 c1 vss 60f
vcb1 cb1_s 0 pwl(0 0)
rcb1 cb1_s cb1 100
cwcb1 cb1 vss 60f
vc2 c2_s 0 pwl(0 {vdd} 126.25n {vdd} 126.35n 0 176.25n 0 176.35n {vdd})
rc2 c2_s c2 100
cwc2 c2 vss 60f
vcb2 cb2_s 0 pwl(0 0 126.25n 0 126.35n {vdd} 176.25n {vdd} 176.35n 0)
rcb2 cb2_s cb2 100
cwcb2 cb2 vss 60f
vc3 c3_s 0 pwl(0 {vdd} 126.25n {vdd} 126.35n 0 176.25n 0 176.35n {vdd})
rc3 c3_s c3 100
cwc3 c3 vss 60f
vcb3 cb3_s 0 pwl(0 0 126.25n 0 126.35n {vdd} 176.25n {vdd} 176.35n 0)
rcb3 cb3_s cb3 100
cwcb3 cb3 vss 60f
vc4 c4_s 0 pwl(0 {vdd} 126.25n {vdd} 126.35n 0 176.25n 0 176.35n {vdd})
rc4 c4_s c4 100
cwc4 c4 vss 60f
vcb4 cb4_s 0 pwl(0 0 126.25n 0 126.35n {vdd} 176.25n {vdd} 176.35n 0)
rcb4 cb4_s cb4 100
cwcb4 cb4 vss 60f
vc5 c5_s 0 pwl(0 {vdd} 126.25n {vdd} 126.35n 0 176.25n 0 176.35n {vdd})
rc5 c5_s c5 100
cwc5 c5 vss 60f
vcb5 cb5_s 0 pwl(0 0 126.25n 0 126.35n {vdd} 176.25n {vdd} 176.35n 0)
rcb5 cb5_s cb5 100
cwcb5 cb5 vss 60f
vc6 c6_s 0 pwl(0 {vdd} 126.25n {vdd} 126.35n 0 176.25n 0 176.35n {vdd})
rc6 c6_s c6 100
cwc6 c6 vss 60f
vcb6 cb6_s 0 pwl(0 0 126.25n 0 126.35n {vdd} 176.25n {vdd} 176.35n 0)
rcb6 cb6_s cb6 100
cwcb6 cb6 vss 60f
vc7 c7_s 0 pwl(0 {vdd} 126.25n {vdd} 126.35n 0 176.25n 0 176.35n {vdd})
rc7 c7_s c7 100
cwc7 c7 vss 60f
vcb7 cb7_s 0 pwl(0 0 126.25n 0 126.35n {vdd} 176.25n {vdd} 176.35n 0)
rcb7 cb7_s cb7 100
cwcb7 cb7 vss 60f
vc8 c8_s 0 pwl(0 0 226.25n 0 226.35n {vdd} 276.25n {vdd} 276.35n 0)
rc8 c8_s c8 100
cwc8 c8 vss 60f
vcb8 cb8_s 0 pwl(0 {vdd} 226.25n {vdd} 226.35n 0 276.25n 0 276.35n {vdd})
rcb8 cb8_s cb8 100
cwcb8 cb8 vss 60f
vc9 c9_s 0 pwl(0 0 226.25n 0 226.35n {vdd} 276.25n {vdd} 276.35n 0)
rc9 c9_s c9 100
cwc9 c9 vss 60f
vcb9 cb9_s 0 pwl(0 {vdd} 226.25n {vdd} 226.35n 0 276.25n 0 276.35n {vdd})
rcb9 cb9_s cb9 100
cwcb9 cb9 vss 60f
vc10 c10_s 0 pwl(0 0 226.25n 0 226.35n {vdd} 276.25n {vdd} 276.35n 0)
rc10 c10_s c10 100
cwc10 c10 vss 60f
vcb10 cb10_s 0 pwl(0 {vdd} 226.25n {vdd} 226.35n 0 276.25n 0 276.35n {vdd})
rcb10 cb10_s cb10 100
cwcb10 cb10 vss 60f
vc11 c11_s 0 pwl(0 0 226.25n 0 226.35n {vdd} 276.25n {vdd} 276.35n 0)
rc11 c11_s c11 100
cwc11 c11 vss 60f
vcb11 cb11_s 0 pwl(0 {vdd} 226.25n {vdd} 226.35n 0 276.25n 0 276.35n {vdd})
rcb11 cb11_s cb11 100
cwcb11 cb11 vss 60f
vc12 c12_s 0 pwl(0 0 226.25n 0 226.35n {vdd} 276.25n {vdd} 276.35n 0)
rc12 c12_s c12 100
cwc12 c12 vss 60f
vcb12 cb12_s 0 pwl(0 {vdd} 226.25n {vdd} 226.35n 0 276.25n 0 276.35n {vdd})
rcb12 cb12_s cb12 100
cwcb12 cb12 vss 60f
vc13 c13_s 0 pwl(0 0 226.25n 0 226.35n {vdd} 276.25n {vdd} 276.35n 0)
rc13 c13_s c13 100
cwc13 c13 vss 60f
vcb13 cb13_s 0 pwl(0 {vdd} 226.25n {vdd} 226.35n 0 276.25n 0 276.35n {vdd})
rcb13 cb13_s cb13 100
cwcb13 cb13 vss 60f
vc14 c14_s 0 pwl(0 0)
rc14 c14_s c14 100
cwc14 c14 vss 60f
vcb14 cb14_s 0 pwl(0 {vdd})
rcb14 cb14_s cb14 100
cwcb14 cb14 vss 60f

* calibration held: short off, trim code 16
vcal cal_short 0 0
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 {vdd}

* input path, ladder, bias, clocks and channel A
xcal inp inn cal_short vcm inp_i inn_i vdd vss cal_switch
xladder vrefp vrefn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 vss ladder
xbias vbn vdd vss bias_gm
xclk clk rst_n chan c_rst1 c_samp c_sampb c_rstc c_ref c_refb c_strobe c_strobeb a_rst1 a_samp a_sampb a_rst2
+ a_rst3 a_rstc a_ref a_refb a_strobe a_strobeb b_rst1 b_samp b_sampb b_rst2 b_rst3 b_rstc b_ref b_refb
+ b_strobe b_strobeb vdd vss clkgen
xfine vdd vss inp_i inn_i vcm vbn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 vrefp k0 k1 k2 k3 k4 a_samp a_sampb a_rst1 a_rst2 a_rst3 a_rstc a_ref a_refb a_strobe
+ a_strobeb f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 fine_channel

* wire estimates as in the converter
cwinp inp_i vss 100f
cwinn inn_i vss 100f
cwvbn vbn vss 150f
cwtap1 tap1 vss 40f
cwtap2 tap2 vss 40f
cwtap3 tap3 vss 40f
cwtap4 tap4 vss 40f
cwtap5 tap5 vss 40f
cwtap6 tap6 vss 40f
cwtap7 tap7 vss 40f
cwtap8 tap8 vss 40f
cwtap9 tap9 vss 40f
cwtap10 tap10 vss 40f
cwtap11 tap11 vss 40f
cwtap12 tap12 vss 40f
cwtap13 tap13 vss 40f
cwtap14 tap14 vss 40f
cwtap15 tap15 vss 40f
cwtap16 tap16 vss 40f
cwtap17 tap17 vss 40f
cwtap18 tap18 vss 40f
cwtap19 tap19 vss 40f
cwtap20 tap20 vss 40f
cwtap21 tap21 vss 40f
cwtap22 tap22 vss 40f
cwtap23 tap23 vss 40f
cwtap24 tap24 vss 40f
cwtap25 tap25 vss 40f
cwtap26 tap26 vss 40f
cwtap27 tap27 vss 40f
cwtap28 tap28 vss 40f
cwtap29 tap29 vss 40f
cwtap30 tap30 vss 40f
cwtap31 tap31 vss 40f
cwtap32 tap32 vss 40f
cwtap33 tap33 vss 40f
cwtap34 tap34 vss 40f
cwtap35 tap35 vss 40f
cwa_rst1 a_rst1 vss 80f
cwa_samp a_samp vss 80f
cwa_sampb a_sampb vss 80f
cwa_rst2 a_rst2 vss 80f
cwa_rst3 a_rst3 vss 80f
cwa_rstc a_rstc vss 80f
cwa_ref a_ref vss 80f
cwa_refb a_refb vss 80f
cwa_strobe a_strobe vss 80f
cwa_strobeb a_strobeb vss 80f
clf0 f0 0 5f
clf1 f1 0 5f
clf2 f2 0 5f
clf3 f3 0 5f
clf4 f4 0 5f
clf5 f5 0 5f
clf6 f6 0 5f
clf7 f7 0 5f
clf8 f8 0 5f
clf9 f9 0 5f
clf10 f10 0 5f
clf11 f11 0 5f
clf12 f12 0 5f
clf13 f13 0 5f
clf14 f14 0 5f
clf15 f15 0 5f
clf16 f16 0 5f
clf17 f17 0 5f
clf18 f18 0 5f
clf19 f19 0 5f
clf20 f20 0 5f
clf21 f21 0 5f
clf22 f22 0 5f
clf23 f23 0 5f
clf24 f24 0 5f
clf25 f25 0 5f
clf26 f26 0 5f
clf27 f27 0 5f
clf28 f28 0 5f
clf29 f29 0 5f
clf30 f30 0 5f
clf31 f31 0 5f
clf32 f32 0 5f

.options klu bypass=1
.save vdd xfine.a4p8 xfine.a4n8 xfine.a4p24 xfine.a4n24 chan inp_s inn_s
.tran 1n {tstop}

.control
set num_threads=1
run
rusage time totiter traniter tranpoints

* read the direct comparators 8 and 24 before each strobe (thresholds -8 and +8 LSB in segment 8,
* -104 and -88 in segment 2, +88 and +104 in segment 14)
let d8 = v(xfine.a4p8) - v(xfine.a4n8)
let d24 = v(xfine.a4p24) - v(xfine.a4n24)
meas tran low8 find d8 at=150.25n
meas tran low24 find d24 at=150.25n
meas tran first8 find d8 at=200.25n
meas tran first24 find d24 at=200.25n
meas tran second8 find d8 at=300.25n
meas tran second24 find d24 at=300.25n
meas tran high8 find d8 at=250.25n
meas tran high24 find d24 at=250.25n
meas tran supply find v(vdd) at=1n
meas tran chan_first find v(chan) at=163.05n
meas tran chan_second find v(chan) at=263.05n

* place the zero crossing between the two comparators, and check that channel A took both samples
let after_low = -8 - 16 * first8 / (first24 - first8)
let after_high = -8 - 16 * second8 / (second24 - second8)
let history_error_lsb = abs(after_high - after_low)
let converted_low = -104 - 16 * low8 / (low24 - low8)
let converted_high = 88 - 16 * high8 / (high24 - high8)
let sampling_gain = (converted_high - converted_low) / 200
let order_errors = (chan_first gt supply / 2) + (chan_second gt supply / 2)
echo "converted_after_low_lsb = $&after_low"
echo "converted_after_high_lsb = $&after_high"
echo "history_error_lsb = $&history_error_lsb"
echo "order_errors = $&order_errors"
echo "sampling_gain = $&sampling_gain"
.endc
