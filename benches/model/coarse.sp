Model coarse thresholds: transition errors and gain of the 15 coarse comparators
.include HEADER
.include NETLIST
.include ROOT/netlist/coarse_unit.spice

* The clock generator runs with rst_n low and drives the 15 units as in the coarse flash. Each unit has
* its own input pair, 4 LSB below its threshold 16k + 8 for the samples of periods 0 and 1 and 4 LSB above
* it for that of period 2. The comparator inputs are read 0.2 ns before the strobes that follow periods 1
* and 2, and the two readings give each unit's zero crossing and its gain. The sample of period 0 only
* warms the units up: taken straight after the operating point it read up to 1.8 mV apart at the pins
* from the same level a period later (ss_cold, schematic), against 0.15 mV between later periods.
* Readings 1 LSB either side put the crossings within 0.07 LSB of these, but miss the ones beyond 1 LSB.
.param period=25n first_rise=0.55n edge=0.1n lsb={1.2/256} step=4 before=0.2n
.param change={2*period+3n} tstop={first_rise+3*period+2n}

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

* distance from each threshold in LSB: -step, then +step from the track phase of period 2
vdelta delta 0 pwl(0 {-step} {change} {-step} {change+1n} {step})

* units k = 0..14 on taps 2k+3 and 33-2k, inputs through 50 ohm per side
bp0 inp0_s 0 v=0.9+0.5*{lsb}*(-120+v(delta))
bn0 inn0_s 0 v=0.9-0.5*{lsb}*(-120+v(delta))
rp0 inp0_s inp0 50
rn0 inn0_s inn0 50
xunit0 inp0 inn0 tap3 tap33 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q0 qb0 vdd vss coarse_unit
bp1 inp1_s 0 v=0.9+0.5*{lsb}*(-104+v(delta))
bn1 inn1_s 0 v=0.9-0.5*{lsb}*(-104+v(delta))
rp1 inp1_s inp1 50
rn1 inn1_s inn1 50
xunit1 inp1 inn1 tap5 tap31 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q1 qb1 vdd vss coarse_unit
bp2 inp2_s 0 v=0.9+0.5*{lsb}*(-88+v(delta))
bn2 inn2_s 0 v=0.9-0.5*{lsb}*(-88+v(delta))
rp2 inp2_s inp2 50
rn2 inn2_s inn2 50
xunit2 inp2 inn2 tap7 tap29 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q2 qb2 vdd vss coarse_unit
bp3 inp3_s 0 v=0.9+0.5*{lsb}*(-72+v(delta))
bn3 inn3_s 0 v=0.9-0.5*{lsb}*(-72+v(delta))
rp3 inp3_s inp3 50
rn3 inn3_s inn3 50
xunit3 inp3 inn3 tap9 tap27 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q3 qb3 vdd vss coarse_unit
bp4 inp4_s 0 v=0.9+0.5*{lsb}*(-56+v(delta))
bn4 inn4_s 0 v=0.9-0.5*{lsb}*(-56+v(delta))
rp4 inp4_s inp4 50
rn4 inn4_s inn4 50
xunit4 inp4 inn4 tap11 tap25 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q4 qb4 vdd vss coarse_unit
bp5 inp5_s 0 v=0.9+0.5*{lsb}*(-40+v(delta))
bn5 inn5_s 0 v=0.9-0.5*{lsb}*(-40+v(delta))
rp5 inp5_s inp5 50
rn5 inn5_s inn5 50
xunit5 inp5 inn5 tap13 tap23 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q5 qb5 vdd vss coarse_unit
bp6 inp6_s 0 v=0.9+0.5*{lsb}*(-24+v(delta))
bn6 inn6_s 0 v=0.9-0.5*{lsb}*(-24+v(delta))
rp6 inp6_s inp6 50
rn6 inn6_s inn6 50
xunit6 inp6 inn6 tap15 tap21 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q6 qb6 vdd vss coarse_unit
bp7 inp7_s 0 v=0.9+0.5*{lsb}*(-8+v(delta))
bn7 inn7_s 0 v=0.9-0.5*{lsb}*(-8+v(delta))
rp7 inp7_s inp7 50
rn7 inn7_s inn7 50
xunit7 inp7 inn7 tap17 tap19 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q7 qb7 vdd vss coarse_unit
bp8 inp8_s 0 v=0.9+0.5*{lsb}*(8+v(delta))
bn8 inn8_s 0 v=0.9-0.5*{lsb}*(8+v(delta))
rp8 inp8_s inp8 50
rn8 inn8_s inn8 50
xunit8 inp8 inn8 tap19 tap17 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q8 qb8 vdd vss coarse_unit
bp9 inp9_s 0 v=0.9+0.5*{lsb}*(24+v(delta))
bn9 inn9_s 0 v=0.9-0.5*{lsb}*(24+v(delta))
rp9 inp9_s inp9 50
rn9 inn9_s inn9 50
xunit9 inp9 inn9 tap21 tap15 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q9 qb9 vdd vss coarse_unit
bp10 inp10_s 0 v=0.9+0.5*{lsb}*(40+v(delta))
bn10 inn10_s 0 v=0.9-0.5*{lsb}*(40+v(delta))
rp10 inp10_s inp10 50
rn10 inn10_s inn10 50
xunit10 inp10 inn10 tap23 tap13 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q10 qb10 vdd vss coarse_unit
bp11 inp11_s 0 v=0.9+0.5*{lsb}*(56+v(delta))
bn11 inn11_s 0 v=0.9-0.5*{lsb}*(56+v(delta))
rp11 inp11_s inp11 50
rn11 inn11_s inn11 50
xunit11 inp11 inn11 tap25 tap11 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q11 qb11 vdd vss coarse_unit
bp12 inp12_s 0 v=0.9+0.5*{lsb}*(72+v(delta))
bn12 inn12_s 0 v=0.9-0.5*{lsb}*(72+v(delta))
rp12 inp12_s inp12 50
rn12 inn12_s inn12 50
xunit12 inp12 inn12 tap27 tap9 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q12 qb12 vdd vss coarse_unit
bp13 inp13_s 0 v=0.9+0.5*{lsb}*(88+v(delta))
bn13 inn13_s 0 v=0.9-0.5*{lsb}*(88+v(delta))
rp13 inp13_s inp13 50
rn13 inn13_s inn13 50
xunit13 inp13 inn13 tap29 tap7 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q13 qb13 vdd vss coarse_unit
bp14 inp14_s 0 v=0.9+0.5*{lsb}*(104+v(delta))
bn14 inn14_s 0 v=0.9-0.5*{lsb}*(104+v(delta))
rp14 inp14_s inp14 50
rn14 inn14_s inn14 50
xunit14 inp14 inn14 tap31 tap5 c_samp c_sampb c_rst1 c_rstc c_ref c_refb c_strobe c_strobeb vcm vbn
+ q14 qb14 vdd vss coarse_unit

* wire estimates of the clock lines and the outputs; channel A and B lines carry no channel here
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
cwq0 q0 vss 60f
cwqb0 qb0 vss 60f
cwq1 q1 vss 60f
cwqb1 qb1 vss 60f
cwq2 q2 vss 60f
cwqb2 qb2 vss 60f
cwq3 q3 vss 60f
cwqb3 qb3 vss 60f
cwq4 q4 vss 60f
cwqb4 qb4 vss 60f
cwq5 q5 vss 60f
cwqb5 qb5 vss 60f
cwq6 q6 vss 60f
cwqb6 qb6 vss 60f
cwq7 q7 vss 60f
cwqb7 qb7 vss 60f
cwq8 q8 vss 60f
cwqb8 qb8 vss 60f
cwq9 q9 vss 60f
cwqb9 qb9 vss 60f
cwq10 q10 vss 60f
cwqb10 qb10 vss 60f
cwq11 q11 vss 60f
cwqb11 qb11 vss 60f
cwq12 q12 vss 60f
cwqb12 qb12 vss 60f
cwq13 q13 vss 60f
cwqb13 qb13 vss 60f
cwq14 q14 vss 60f
cwqb14 qb14 vss 60f

* Go to source stepping at once: the gmin steps of the operating point failed at ff_cold and cost
* as much as the transient, for the same operating point
.options klu gminsteps=0
.save c_strobe xunit0.cp xunit0.cn xunit1.cp xunit1.cn xunit2.cp xunit2.cn xunit3.cp xunit3.cn xunit4.cp xunit4.cn xunit5.cp xunit5.cn xunit6.cp xunit6.cn xunit7.cp xunit7.cn xunit8.cp xunit8.cn xunit9.cp xunit9.cn xunit10.cp xunit10.cn xunit11.cp xunit11.cn xunit12.cp xunit12.cn xunit13.cp xunit13.cn xunit14.cp xunit14.cn
.tran 0.5n {tstop}
.meas tran bench_period param='period'
.meas tran bench_first_rise param='first_rise'
.meas tran bench_step param='step'
.meas tran bench_lsb param='lsb'
.meas tran bench_before param='before'

.control
set num_threads=1
run
rusage time totiter traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata coarse.dat c_strobe xunit0.cp xunit0.cn xunit1.cp xunit1.cn xunit2.cp xunit2.cn xunit3.cp xunit3.cn xunit4.cp xunit4.cn xunit5.cp xunit5.cn xunit6.cp xunit6.cn xunit7.cp xunit7.cn xunit8.cp xunit8.cn xunit9.cp xunit9.cn xunit10.cp xunit10.cn xunit11.cp xunit11.cn xunit12.cp xunit12.cn xunit13.cp xunit13.cn xunit14.cp xunit14.cn
.endc
