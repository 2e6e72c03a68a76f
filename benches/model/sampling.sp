Model sampling instant: fine channel A against the clock
.include HEADER
.include NETLIST
.include ROOT/netlist/fine_unit.spice
.include ROOT/netlist/fine_channel.spice
.include ROOT/netlist/coarse_unit.spice
.include ROOT/netlist/coarse_flash.spice

* Channel A samples in every period while rst_n is low, so its first sampling edge, 13 ns after the
* operating point, stands for the others (a period later it moved by 3 ps at tt). A differential ramp
* of 27 mV/ns through zero at that edge, fed through 50 ohm and the calibration switch to the input
* lines with the coarse flash and channel A on them, leaves the sampling instant as the value held on
* unit 2's bottom plates. Channel B, whose ten off switches add about 30 fF to each input line, is left
* out. Against the whole-macro sampling bench this gave 13.162 ns at ss_cold, as that bench did, and
* 12.873 instead of 12.862 ns at tt (schematic, extracted core); with only channel A's sampling units on
* the lines it gave 13.159 and 12.886 ns, and without the coarse flash 13.179 ns at ss_cold.
.param period=25n first_rise=0.55n edge=0.1n rate=27e6 span=2n
.param center={first_rise+period/2+0.6n} read_delay=2n tstop={center+span+0.5n}

* supply, references and common mode from the bench
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_s 0 1.2375
rrefp vrefp_s vrefp 2
vrefn vrefn_s 0 0.5625
rrefn vrefn_s vrefn 2
vcm vcm_s 0 0.9
rcm vcm_s vcm 2
xladder vrefp vrefn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 vss ladder
xbias vbn vdd vss bias_gm
cwvbn vbn vss 150f

* clock with real edges through 50 ohm, reset held low
vclk clk_s 0 pulse(0 {vdd} {first_rise-edge/2} {edge} {edge} {period/2-edge} {period})
rclk clk_s clk 50
vrst rst_s 0 0
rrst rst_s rst_n 50
xclk clk rst_n chan c_rst1 c_samp c_sampb c_rstc c_ref c_refb c_strobe c_strobeb a_rst1 a_samp a_sampb a_rst2
+ a_rst3 a_rstc a_ref a_refb a_strobe a_strobeb b_rst1 b_samp b_sampb b_rst2 b_rst3 b_rstc b_ref b_refb
+ b_strobe b_strobeb vdd vss clkgen

* ramp through zero at the sampling edge, through 50 ohm per side and the calibration switch
.param half={rate*span/2}
vinp inp_s 0 pwl(0 0.9 {center-span} {0.9-half} {center+span} {0.9+half})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0.9 {center-span} {0.9+half} {center+span} {0.9-half})
rinn inn_s inn 50
vcal cal_short 0 0
xcal inp inn cal_short vcm inp_i inn_i vdd vss cal_switch
cwinp inp_i vss 100f
cwinn inn_i vss 100f

* coarse flash and fine channel A at trim code 16 on the input lines
xcoarse inp_i inn_i tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33
+ c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarseb0 coarseb1
+ coarseb2 coarseb3 coarseb4 coarseb5 coarseb6 coarseb7 coarseb8 coarseb9 coarseb10 coarseb11 coarseb12
+ coarseb13 coarseb14 vdd vss coarse_flash
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 {vdd}
xfine_a vdd vss inp_i inn_i vcm vbn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9
+ coarse10 coarse11 coarse12 coarse13 coarse14 coarseb0 coarseb1 coarseb2 coarseb3 coarseb4 coarseb5 coarseb6
+ coarseb7 coarseb8 coarseb9 coarseb10 coarseb11 coarseb12 coarseb13 coarseb14 vrefn tap1 tap2 tap3 tap4 tap5
+ tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 vrefp k0 k1 k2 k3 k4 a_samp a_sampb a_rst1
+ a_rst2 a_rst3 a_rstc a_ref a_refb a_strobe a_strobeb fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine_channel

* wire estimates of the clock, tap and coarse lines; the fine outputs carry the reading logic's 5 fF
cwc_rst1 c_rst1 vss 60f
cwc_samp c_samp vss 60f
cwc_sampb c_sampb vss 60f
cwc_rstc c_rstc vss 60f
cwc_ref c_ref vss 60f
cwc_refb c_refb vss 60f
cwc_strobe c_strobe vss 60f
cwc_strobeb c_strobeb vss 60f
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
cwb_rst1 b_rst1 vss 80f
cwb_samp b_samp vss 80f
cwb_sampb b_sampb vss 80f
cwb_rst2 b_rst2 vss 80f
cwb_rst3 b_rst3 vss 80f
cwb_rstc b_rstc vss 80f
cwb_ref b_ref vss 80f
cwb_refb b_refb vss 80f
cwb_strobe b_strobe vss 80f
cwb_strobeb b_strobeb vss 80f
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
cwc0 coarse0 vss 60f
cwcb0 coarseb0 vss 60f
cwc1 coarse1 vss 60f
cwcb1 coarseb1 vss 60f
cwc2 coarse2 vss 60f
cwcb2 coarseb2 vss 60f
cwc3 coarse3 vss 60f
cwcb3 coarseb3 vss 60f
cwc4 coarse4 vss 60f
cwcb4 coarseb4 vss 60f
cwc5 coarse5 vss 60f
cwcb5 coarseb5 vss 60f
cwc6 coarse6 vss 60f
cwcb6 coarseb6 vss 60f
cwc7 coarse7 vss 60f
cwcb7 coarseb7 vss 60f
cwc8 coarse8 vss 60f
cwcb8 coarseb8 vss 60f
cwc9 coarse9 vss 60f
cwcb9 coarseb9 vss 60f
cwc10 coarse10 vss 60f
cwcb10 coarseb10 vss 60f
cwc11 coarse11 vss 60f
cwcb11 coarseb11 vss 60f
cwc12 coarse12 vss 60f
cwcb12 coarseb12 vss 60f
cwc13 coarse13 vss 60f
cwcb13 coarseb13 vss 60f
cwc14 coarse14 vss 60f
cwcb14 coarseb14 vss 60f
clfine0 fine0 vss 5f
clfine1 fine1 vss 5f
clfine2 fine2 vss 5f
clfine3 fine3 vss 5f
clfine4 fine4 vss 5f
clfine5 fine5 vss 5f
clfine6 fine6 vss 5f
clfine7 fine7 vss 5f
clfine8 fine8 vss 5f
clfine9 fine9 vss 5f
clfine10 fine10 vss 5f
clfine11 fine11 vss 5f
clfine12 fine12 vss 5f
clfine13 fine13 vss 5f
clfine14 fine14 vss 5f
clfine15 fine15 vss 5f
clfine16 fine16 vss 5f
clfine17 fine17 vss 5f
clfine18 fine18 vss 5f
clfine19 fine19 vss 5f
clfine20 fine20 vss 5f
clfine21 fine21 vss 5f
clfine22 fine22 vss 5f
clfine23 fine23 vss 5f
clfine24 fine24 vss 5f
clfine25 fine25 vss 5f
clfine26 fine26 vss 5f
clfine27 fine27 vss 5f
clfine28 fine28 vss 5f
clfine29 fine29 vss 5f
clfine30 fine30 vss 5f
clfine31 fine31 vss 5f
clfine32 fine32 vss 5f

* Go to source stepping at once: the gmin steps of the operating point failed at ff_cold and cost
* as much as the transient, for the same operating point
.options klu gminsteps=0
.csparam supply={vdd}
.csparam read_delay={read_delay}
.save a_samp xfine_a.rp2 xfine_a.rn2
.tran 0.5n {tstop}
.meas tran bench_period param='period'
.meas tran bench_first_rise param='first_rise'
.meas tran bench_center param='center'
.meas tran bench_rate param='rate'
.meas tran bench_span param='span'

.control
set num_threads=1
run
rusage time totiter traniter tranpoints

* read the held value 2 ns after channel A's input switch opens, before its bank connects
let mid = supply/2
let line = v(xfine_a.rp2) - v(xfine_a.rn2)
meas tran samp_off when v(a_samp)=$&mid fall=1
let read = samp_off + read_delay
meas tran held find line at=$&read
.endc
