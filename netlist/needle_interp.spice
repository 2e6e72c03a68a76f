* needle-interp top level
.include fine_unit.spice
.include interp_core.spice
.include fine_channel.spice
.include coarse_unit.spice
.include coarse_flash.spice

.subckt needle_interp vdd vss inp inn vrefp vrefn vcm clk rst_n cal_short trim_a0 trim_a1 trim_a2 trim_a3
+ trim_a4 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 fine_a0 fine_a1 fine_a2 fine_a3 fine_a4
+ fine_a5 fine_a6 fine_a7 fine_a8 fine_a9 fine_a10 fine_a11 fine_a12 fine_a13 fine_a14 fine_a15 fine_a16
+ fine_a17 fine_a18 fine_a19 fine_a20 fine_a21 fine_a22 fine_a23 fine_a24 fine_a25 fine_a26 fine_a27 fine_a28
+ fine_a29 fine_a30 fine_a31 fine_a32 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8
+ fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 fine_b15 fine_b16 fine_b17 fine_b18 fine_b19 fine_b20
+ fine_b21 fine_b22 fine_b23 fine_b24 fine_b25 fine_b26 fine_b27 fine_b28 fine_b29 fine_b30 fine_b31 fine_b32
+ chan

* input lines behind the calibration switch
xcal inp inn cal_short vcm inp_i inn_i vdd vss cal_switch

* reference ladder, bias and clocks
xladder vrefp vrefn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 vss ladder
xbias vbn vdd vss bias_gm
xclk clk rst_n chan c_rst1 c_samp c_sampb c_rstc c_ref c_refb c_strobe c_strobeb a_rst1 a_samp a_sampb a_rst2
+ a_rst3 a_rstc a_ref a_refb a_strobe a_strobeb b_rst1 b_samp b_sampb b_rst2 b_rst3 b_rstc b_ref b_refb
+ b_strobe b_strobeb vdd vss clkgen

* coarse flash
xcoarse inp_i inn_i tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33
+ c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn coarse0 coarse1 coarse2 coarse3 coarse4
+ coarse5 coarse6 coarse7 coarse8 coarse9 coarse10 coarse11 coarse12 coarse13 coarse14 coarseb0 coarseb1
+ coarseb2 coarseb3 coarseb4 coarseb5 coarseb6 coarseb7 coarseb8 coarseb9 coarseb10 coarseb11 coarseb12
+ coarseb13 coarseb14 vdd vss coarse_flash

* fine channel A
xfine_a vdd vss inp_i inn_i vcm vbn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9
+ coarse10 coarse11 coarse12 coarse13 coarse14 coarseb0 coarseb1 coarseb2 coarseb3 coarseb4 coarseb5 coarseb6
+ coarseb7 coarseb8 coarseb9 coarseb10 coarseb11 coarseb12 coarseb13 coarseb14 vrefn tap1 tap2 tap3 tap4 tap5
+ tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 vrefp trim_a0 trim_a1 trim_a2 trim_a3
+ trim_a4 a_samp a_sampb a_rst1 a_rst2 a_rst3 a_rstc a_ref a_refb a_strobe a_strobeb fine_a0 fine_a1 fine_a2
+ fine_a3 fine_a4 fine_a5 fine_a6 fine_a7 fine_a8 fine_a9 fine_a10 fine_a11 fine_a12 fine_a13 fine_a14 fine_a15
+ fine_a16 fine_a17 fine_a18 fine_a19 fine_a20 fine_a21 fine_a22 fine_a23 fine_a24 fine_a25 fine_a26 fine_a27
+ fine_a28 fine_a29 fine_a30 fine_a31 fine_a32 fine_channel

* fine channel B
xfine_b vdd vss inp_i inn_i vcm vbn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 coarse8 coarse9
+ coarse10 coarse11 coarse12 coarse13 coarse14 coarseb0 coarseb1 coarseb2 coarseb3 coarseb4 coarseb5 coarseb6
+ coarseb7 coarseb8 coarseb9 coarseb10 coarseb11 coarseb12 coarseb13 coarseb14 vrefn tap1 tap2 tap3 tap4 tap5
+ tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24
+ tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 vrefp trim_b0 trim_b1 trim_b2 trim_b3
+ trim_b4 b_samp b_sampb b_rst1 b_rst2 b_rst3 b_rstc b_ref b_refb b_strobe b_strobeb fine_b0 fine_b1 fine_b2
+ fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8 fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 fine_b15
+ fine_b16 fine_b17 fine_b18 fine_b19 fine_b20 fine_b21 fine_b22 fine_b23 fine_b24 fine_b25 fine_b26 fine_b27
+ fine_b28 fine_b29 fine_b30 fine_b31 fine_b32 fine_channel

* wire estimates: input lines to 50 switches, taps to both banks and the coarse flash, clock lines across the channels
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
.ends needle_interp
