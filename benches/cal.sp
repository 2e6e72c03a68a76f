* needle-interp start-up calibration on the midscale paths of both fine channels
.include ../netlist/fine_unit.spice

* midscale path of one fine channel: the bank's select gates and line 2, unit 2 and its stage-1 preamp,
* preamps 4 and 8 and comparator 16, with their interpolating neighbours as loads
.subckt midscale_path vdd vss inp inn vcm vbn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 cb0 cb1 cb2 cb3
+ cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 k0 k1 k2 k3 k4 samp sampb rst1 rst2 rst3 rstc ref refb strobe
+ strobeb quiet f16
xselect c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11
+ cb12 cb13 cb14 ref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vdd vss
+ bank_select
xline2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2
+ selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 tap2 tap4 tap6 tap8 tap10
+ tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 tap32 tap34 tap32 tap30 tap28 tap26 tap24 tap22
+ tap20 tap18 tap16 tap14 tap12 tap10 tap8 tap6 tap4 rp2 rn2 vdd vss bank_line
xplates k0 k1 k2 k3 k4 ref refb tap18 tap19 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 vdd vss trim_plates
xunit2 inp inn rp2 rn2 samp sampb pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 g2p g2n rst1 vcm vdd vss fine_unit
xs1 g2n g2p rst1 vcm vbn s1p s1n vdd vss preamp
* the other units' trim slices on the plate lines
xtrim0 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 quiet quiet quiet quiet vss trim_slice
xtrim1 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 quiet quiet quiet quiet vss trim_slice
xtrim3 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 quiet quiet quiet quiet vss trim_slice
xtrim4 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 quiet quiet quiet quiet vss trim_slice
* stage 2: preamp 4 direct, preamps 3 and 5 as interpolating neighbours
xc2dp1 a2p s1p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2dp2 a2p s1p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2lp1 a2lp s1p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2lp2 a2lp quiet sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2rp1 a2rp s1p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2rp2 a2rp quiet sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2dn1 a2n s1n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2dn2 a2n s1n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2ln1 a2ln s1n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2ln2 a2ln quiet sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2rn1 a2rn s1n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2rn2 a2rn quiet sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xs2 a2p a2n rst2 vcm vbn s2p s2n vdd vss preamp
xs2l a2lp a2ln rst2 vcm vbn s2lp s2ln vdd vss preamp
xs2r a2rp a2rn rst2 vcm vbn s2rp s2rn vdd vss preamp
* stage 3: preamp 8 direct, preamps 7 and 9 as neighbours
xc3dp1 a3p s2p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3dp2 a3p s2p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3lp1 a3lp s2p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3lp2 a3lp s2lp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3rp1 a3rp s2p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3rp2 a3rp s2rp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3dn1 a3n s2n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3dn2 a3n s2n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3ln1 a3ln s2n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3ln2 a3ln s2ln sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3rn1 a3rn s2n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc3rn2 a3rn s2rn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xs3 a3p a3n rst3 vcm vbn s3p s3n vdd vss preamp
xs3l a3lp a3ln rst3 vcm vbn s3lp s3ln vdd vss preamp
xs3r a3rp a3rn rst3 vcm vbn s3rp s3rn vdd vss preamp
* comparator 16 direct, 15 and 17 as neighbours
xc4dp1 a4p s3p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4dp2 a4p s3p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4lp1 a4lp s3p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4lp2 a4lp s3lp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4rp1 a4rp s3p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4rp2 a4rp s3rp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4dn1 a4n s3n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4dn2 a4n s3n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4ln1 a4ln s3n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4ln2 a4ln s3ln sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4rn1 a4rn s3n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc4rn2 a4rn s3rn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcmp16 a4p a4n strobe strobeb rstc vcm f16 fb16 vdd vss comparator
xcmp15 a4lp a4ln strobe strobeb rstc vcm f15 fb15 vdd vss comparator
xcmp17 a4rp a4rn strobe strobeb rstc vcm f17 fb17 vdd vss comparator
* outputs of the neighbours loaded as by their own interpolation capacitors
xls2lp s2lp vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=2 m=2
xls2ln s2ln vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=2 m=2
xls2rp s2rp vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=2 m=2
xls2rn s2rn vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=2 m=2
xls3lp s3lp vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=2 m=2
xls3ln s3ln vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=2 m=2
xls3rp s3rp vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=2 m=2
xls3rn s3rn vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=2 m=2
* wire estimates as in the fine channel
cwrp2 rp2 vss 30f
cwrn2 rn2 vss 30f
cwsel0 sel0 vss 20f
cwselb0 selb0 vss 20f
cwsel1 sel1 vss 20f
cwselb1 selb1 vss 20f
cwsel2 sel2 vss 20f
cwselb2 selb2 vss 20f
cwsel3 sel3 vss 20f
cwselb3 selb3 vss 20f
cwsel4 sel4 vss 20f
cwselb4 selb4 vss 20f
cwsel5 sel5 vss 20f
cwselb5 selb5 vss 20f
cwsel6 sel6 vss 20f
cwselb6 selb6 vss 20f
cwsel7 sel7 vss 20f
cwselb7 selb7 vss 20f
cwsel8 sel8 vss 20f
cwselb8 selb8 vss 20f
cwsel9 sel9 vss 20f
cwselb9 selb9 vss 20f
cwsel10 sel10 vss 20f
cwselb10 selb10 vss 20f
cwsel11 sel11 vss 20f
cwselb11 selb11 vss 20f
cwsel12 sel12 vss 20f
cwselb12 selb12 vss 20f
cwsel13 sel13 vss 20f
cwselb13 selb13 vss 20f
cwsel14 sel14 vss 20f
cwselb14 selb14 vss 20f
cwsel15 sel15 vss 20f
cwselb15 selb15 vss 20f
cws1p s1p vss 6f
cws1n s1n vss 6f
cwa2p a2p vss 2f
cwa2n a2n vss 2f
cws2p s2p vss 5f
cws2n s2n vss 5f
cwa3p a3p vss 2f
cwa3n a3n vss 2f
cws3p s3p vss 5f
cws3n s3n vss 5f
cwa4p a4p vss 2f
cwa4n a4n vss 2f
.ends midscale_path

* Phases, in periods of 25 ns: the probe measures both transitions with the trims at midscale, the
* calibration logic then runs with a full-scale sine at the pins, and the probe measures again. The
* probe skips the first decision of each channel, which is stale, and takes seven bits of two periods.
* The logic takes its wait of 2 periods (the bench's copy), five bits of 9 periods and one to finish,
* and releases cal_short at cal_end. The second probe starts two periods earlier, while its skipped
* decisions are still those of the short.
.param period=25n edge=0.5n first_rise={0.5n+edge/2} lsb={1.2/256} read_delay=5n
.param probe1={first_rise+2*period+10n} read1={first_rise+19.5*period}
.param cal_start={first_rise+19*period+10n} cal_end={first_rise+67*period}
.param probe2={cal_end-13n} tstop={first_rise+83*period} read2={tstop-1n}
.param fin=8.125e6 amplitude=0.6 span={4*lsb} cycles=9

* supply, references and common mode from the bench; the supply ramps up from zero, so that the run starts
* from a known state with no operating point (one with the latches and the co-simulation did not converge)
vdd vdd 0 pwl(0 0 5n {vdd})
vss vss 0 0
vrefp vrefp_s 0 1.2375
rrefp vrefp_s vrefp 2
vrefn vrefn_s 0 0.5625
rrefn vrefn_s vrefn 2
vcm vcm_s 0 0.9
rcm vcm_s vcm 2

* Clock through 50 ohm, macro reset, calibration logic reset. The clock generator sharpens the 0.5 ns
* edges; edges of 0.1 ns took 5 % more Newton iterations.
vclk clk_s 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {2.2*period} 0 {2.2*period+edge} {vdd})
rrst rst_s rst_n 50
vrstcal rstcal 0 pwl(0 0 {cal_start} 0 {cal_start+edge} {vdd})
venable enable 0 pwl(0 0 {cal_start} 0 {cal_start+edge} {vdd})

* probe start
vstart start 0 pwl(0 0 {probe1} 0 {probe1+edge} 1 {probe2-2n} 1 {probe2-2n+edge} 0 {probe2} 0 {probe2+edge} 1)

* Pins through 50 ohm: a full-scale sine (0.6 V differential peak, 0 dBFS) while cal_short is high, faded
* out in the last nanosecond before the logic releases it, and the probe's level for the sampling channel
* otherwise. Windows and the blend between the channels' levels are continuous, because a hard switch on a
* node voltage flips between Newton iterations. The blend follows a copy of chan slowed to 1 ns, so that
* the pins move after the clock edges and not with them, long before the sampling instant at clk fall.
bwindow window 0 v=min(1, max(0, (time-{cal_start+2n})/1n))*min(1, max(0, ({cal_end}-time)/1n))
echan chan_copy 0 chan 0 1
rchan chan_copy chan_slow 1k
cchan chan_slow 0 1p
bblend blend 0 v=min(1, max(0, (v(chan_slow)-0.4*{vdd})/(0.2*{vdd})))
bdiff diff 0 v=v(window)*{amplitude}*sin(2*pi*{fin}*time)
+ + (1-v(window))*{span}*(v(blend)*v(level_b) + (1-v(blend))*v(level_a) - 0.5)
binp inp_s 0 v=0.9+0.5*v(diff)
binn inn_s 0 v=0.9-0.5*v(diff)
rinp inp_s inp 50
rinn inn_s inn 50

* what the search sees: the pins' difference, the inner lines' difference and common mode against vcm,
* and the inner difference times the sine in phase and in quadrature, whose integrals over whole cycles
* give the part of the inner difference that follows the sine
bpin pin_diff 0 v=v(inp)-v(inn)
binner inner_diff 0 v=abs(v(inp_i)-v(inn_i))
binner_cm inner_cm 0 v=abs(0.5*(v(inp_i)+v(inn_i))-v(vcm))
binner_i inner_i 0 v=(v(inp_i)-v(inn_i))*sin(2*pi*{fin}*time)
binner_q inner_q 0 v=(v(inp_i)-v(inn_i))*cos(2*pi*{fin}*time)

* coarse thermometer for segment 8, which a shorted or near-zero input selects
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}
vc5 c5 0 {vdd}
vc6 c6 0 {vdd}
vc7 c7 0 {vdd}
vc8 c8 0 0
vc9 c9 0 0
vc10 c10 0 0
vc11 c11 0 0
vc12 c12 0 0
vc13 c13 0 0
vc14 c14 0 0
vcb0 cb0 0 0
vcb1 cb1 0 0
vcb2 cb2 0 0
vcb3 cb3 0 0
vcb4 cb4 0 0
vcb5 cb5 0 0
vcb6 cb6 0 0
vcb7 cb7 0 0
vcb8 cb8 0 {vdd}
vcb9 cb9 0 {vdd}
vcb10 cb10 0 {vdd}
vcb11 cb11 0 {vdd}
vcb12 cb12 0 {vdd}
vcb13 cb13 0 {vdd}
vcb14 cb14 0 {vdd}

* macro blocks
xcal inp inn cal_short vcm inp_i inn_i vdd vss cal_switch
xladder vrefp vrefn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 vss ladder
xbias vbn vdd vss bias_gm
xclk clk rst_n chan c_rst1 c_samp c_sampb c_rstc c_ref c_refb c_strobe c_strobeb a_rst1 a_samp a_sampb a_rst2
+ a_rst3 a_rstc a_ref a_refb a_strobe a_strobeb b_rst1 b_samp b_sampb b_rst2 b_rst3 b_rstc b_ref b_refb
+ b_strobe b_strobeb vdd vss clkgen
xpath_a vdd vss inp_i inn_i vcm vbn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 cb0 cb1 cb2 cb3 cb4 cb5
+ cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 vrefp trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 a_samp a_sampb a_rst1 a_rst2
+ a_rst3 a_rstc a_ref a_refb a_strobe a_strobeb quiet fine_a16 midscale_path
xpath_b vdd vss inp_i inn_i vcm vbn c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 cb0 cb1 cb2 cb3 cb4 cb5
+ cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 vrefp trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 b_samp b_sampb b_rst1 b_rst2
+ b_rst3 b_rstc b_ref b_refb b_strobe b_strobeb quiet fine_b16 midscale_path
vquiet quiet 0 1.0
cwinp inp_i vss 100f
cwinn inn_i vss 100f
cwvbn vbn vss 150f
* wire estimates of the clock lines as at the top level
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
cla16 fine_a16 0 5f
clb16 fine_b16 0 5f

* calibration logic as RTL with the bench probe in one co-simulation, outputs to the macro through kit buffers.
* Its outputs become voltages through d_to_real and real_to_v: a dac_bridge driving the buffers' gates
* made ngspice take about 19 Newton iterations a time point.
abridge_in [clk rstcal chan fine_a16 fine_b16] [clk_d rstcal_d chan_d fine_a16_d fine_b16_d] to_digital
* The bridges have one threshold: between in_low and in_high an adc_bridge gives an unknown state, and
* Verilog takes 0 to x and x to 1 as two rising edges, so a time point inside that band counted a clock
* edge twice.
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aprobe_in [start] [start_d] to_digital_probe
.model to_digital_probe adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
* the probe's read strobe, the clock delayed until the latches of the strobed channel have settled
aread_in [clk] [read_d] to_digital_read
.model to_digital_read adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay={read_delay} fall_delay={read_delay}
acal [clk_d rstcal_d read_d chan_d start_d fine_a16_d fine_b16_d]
+ [short_d ta4_d ta3_d ta2_d ta1_d ta0_d tb4_d tb3_d tb2_d tb1_d tb0_d done_d
+ la6 la5 la4 la3 la2 la1 la0 lb6 lb5 lb4 lb3 lb2 lb1 lb0 probe_done] null cal_rtl
.model cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_bench.vvp"]
areal_short_r short_d null real_short_r to_real
avolt_short_r real_short_r short_r to_supply
areal_ta4_r ta4_d null real_ta4_r to_real
avolt_ta4_r real_ta4_r ta4_r to_supply
areal_ta3_r ta3_d null real_ta3_r to_real
avolt_ta3_r real_ta3_r ta3_r to_supply
areal_ta2_r ta2_d null real_ta2_r to_real
avolt_ta2_r real_ta2_r ta2_r to_supply
areal_ta1_r ta1_d null real_ta1_r to_real
avolt_ta1_r real_ta1_r ta1_r to_supply
areal_ta0_r ta0_d null real_ta0_r to_real
avolt_ta0_r real_ta0_r ta0_r to_supply
areal_tb4_r tb4_d null real_tb4_r to_real
avolt_tb4_r real_tb4_r tb4_r to_supply
areal_tb3_r tb3_d null real_tb3_r to_real
avolt_tb3_r real_tb3_r tb3_r to_supply
areal_tb2_r tb2_d null real_tb2_r to_real
avolt_tb2_r real_tb2_r tb2_r to_supply
areal_tb1_r tb1_d null real_tb1_r to_real
avolt_tb1_r real_tb1_r tb1_r to_supply
areal_tb0_r tb0_d null real_tb0_r to_real
avolt_tb0_r real_tb0_r tb0_r to_supply
areal_cal_done done_d null real_cal_done to_real
avolt_cal_done real_cal_done cal_done to_supply
.model to_real d_to_real zero=0 one=1 delay=10p
.model to_supply real_to_v gain={vdd} transition_time=0.2n
xgate short_r enable vss vss vdd vdd cal_short sky130_fd_sc_hd__and2_1
xtrim_a0 ta0_r vss vss vdd vdd trim_a0 sky130_fd_sc_hd__buf_2
xtrim_a1 ta1_r vss vss vdd vdd trim_a1 sky130_fd_sc_hd__buf_2
xtrim_a2 ta2_r vss vss vdd vdd trim_a2 sky130_fd_sc_hd__buf_2
xtrim_a3 ta3_r vss vss vdd vdd trim_a3 sky130_fd_sc_hd__buf_2
xtrim_a4 ta4_r vss vss vdd vdd trim_a4 sky130_fd_sc_hd__buf_2
xtrim_b0 tb0_r vss vss vdd vdd trim_b0 sky130_fd_sc_hd__buf_2
xtrim_b1 tb1_r vss vss vdd vdd trim_b1 sky130_fd_sc_hd__buf_2
xtrim_b2 tb2_r vss vss vdd vdd trim_b2 sky130_fd_sc_hd__buf_2
xtrim_b3 tb3_r vss vss vdd vdd trim_b3 sky130_fd_sc_hd__buf_2
xtrim_b4 tb4_r vss vss vdd vdd trim_b4 sky130_fd_sc_hd__buf_2

* probe levels as 0 to 1 V, with 2 ns ramps that settle long before the sampling instant
areal_va6 la6 null real_va6 to_real
avolt_va6 real_va6 va6 to_unit
areal_va5 la5 null real_va5 to_real
avolt_va5 real_va5 va5 to_unit
areal_va4 la4 null real_va4 to_real
avolt_va4 real_va4 va4 to_unit
areal_va3 la3 null real_va3 to_real
avolt_va3 real_va3 va3 to_unit
areal_va2 la2 null real_va2 to_real
avolt_va2 real_va2 va2 to_unit
areal_va1 la1 null real_va1 to_real
avolt_va1 real_va1 va1 to_unit
areal_va0 la0 null real_va0 to_real
avolt_va0 real_va0 va0 to_unit
areal_vb6 lb6 null real_vb6 to_real
avolt_vb6 real_vb6 vb6 to_unit
areal_vb5 lb5 null real_vb5 to_real
avolt_vb5 real_vb5 vb5 to_unit
areal_vb4 lb4 null real_vb4 to_real
avolt_vb4 real_vb4 vb4 to_unit
areal_vb3 lb3 null real_vb3 to_real
avolt_vb3 real_vb3 vb3 to_unit
areal_vb2 lb2 null real_vb2 to_real
avolt_vb2 real_vb2 vb2 to_unit
areal_vb1 lb1 null real_vb1 to_real
avolt_vb1 real_vb1 vb1 to_unit
areal_vb0 lb0 null real_vb0 to_real
avolt_vb0 real_vb0 vb0 to_unit
areal_vprobe_done probe_done null real_vprobe_done to_real
avolt_vprobe_done real_vprobe_done vprobe_done to_unit
.model to_unit real_to_v gain=1 transition_time=2n
blevel_a level_a 0 v=(64*v(va6)+32*v(va5)+16*v(va4)+8*v(va3)+4*v(va2)+2*v(va1)+v(va0)+0.5)/128
blevel_b level_b 0 v=(64*v(vb6)+32*v(vb5)+16*v(vb4)+8*v(vb3)+4*v(vb2)+2*v(vb1)+v(vb0)+0.5)/128

* Device bypass saves CPU time as in the converter bench. The edges set the time step, and the 2 ns print
* step only caps it between them. The stage-2 inputs float on their coupling capacitors after their reset,
* and at the default reltol of 1e-3 they carried up to 0.3 mV of solver error at a decision, a few probe
* steps at the channel input, so reltol is 3e-4 (trim history note).
.options klu bypass=1 reltol=3e-4
.save chan fine_a16 fine_b16 level_a level_b cal_done cal_short trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 vprobe_done pin_diff inner_diff inner_cm inner_i inner_q vbn
.tran 2n {tstop} uic

* transitions in LSB, from the probe's last level (the middle of its last step), read when its last bit,
* set 20 ns earlier or more, has settled
.meas tran level_a_before find v(level_a) at={read1}
.meas tran level_b_before find v(level_b) at={read1}
.meas tran level_a_after find v(level_a) at={read2}
.meas tran level_b_after find v(level_b) at={read2}
.meas tran probe_done_before find v(vprobe_done) at={read1}
.meas tran probe_restarted find v(vprobe_done) at={probe2+period}
.meas tran probe_done_after find v(vprobe_done) at={read2}
.meas tran calibrated find v(cal_done) at={read2}
.meas tran code_a0 find v(trim_a0) at={read2}
.meas tran code_a1 find v(trim_a1) at={read2}
.meas tran code_a2 find v(trim_a2) at={read2}
.meas tran code_a3 find v(trim_a3) at={read2}
.meas tran code_a4 find v(trim_a4) at={read2}
.meas tran code_b0 find v(trim_b0) at={read2}
.meas tran code_b1 find v(trim_b1) at={read2}
.meas tran code_b2 find v(trim_b2) at={read2}
.meas tran code_b3 find v(trim_b3) at={read2}
.meas tran code_b4 find v(trim_b4) at={read2}

* trim codes while the first probe reads, which must be midscale
.meas tran first_code_a0 find v(trim_a0) at={read1}
.meas tran first_code_a1 find v(trim_a1) at={read1}
.meas tran first_code_a2 find v(trim_a2) at={read1}
.meas tran first_code_a3 find v(trim_a3) at={read1}
.meas tran first_code_a4 find v(trim_a4) at={read1}
.meas tran first_code_b0 find v(trim_b0) at={read1}
.meas tran first_code_b1 find v(trim_b1) at={read1}
.meas tran first_code_b2 find v(trim_b2) at={read1}
.meas tran first_code_b3 find v(trim_b3) at={read1}
.meas tran first_code_b4 find v(trim_b4) at={read1}

* the sine at the pins and what reaches the inner lines while the search runs
.meas tran pin_diff_max max v(pin_diff) from={cal_start+period} to={cal_end}
.meas tran inner_diff_max max v(inner_diff) from={cal_start+period} to={cal_end}
.meas tran inner_cm_max max v(inner_cm) from={cal_start+period} to={cal_end}
.meas tran inner_i_integral integ v(inner_i) from={cal_start+period} to={cal_start+period+cycles/fin}
.meas tran inner_q_integral integ v(inner_q) from={cal_start+period} to={cal_start+period+cycles/fin}
.meas tran sine_window param='cycles/fin'

* bias at the first sample that the probe uses, against the end of the run, at the same phase
.meas tran bias_first find v(vbn) at={first_rise+3.5*period}
.meas tran bias_last find v(vbn) at={first_rise+82.5*period}

.control
set num_threads=1
* Keep the usual truncation tolerance, which ngspice otherwise lowers to 1 for the co-simulation
set xtrtol=7
run
rusage all
quit
.endc
