Model channel mismatch: sampling instant and gain of separately drawn channel fronts
.include HEADER
.include NETLIST
.include ROOT/netlist/fine_unit.spice

* Mismatch is on in this deck, as in the comparator array: every front below is its own set of instances
* and takes its own draw at the header's fixed seed. A front is what one fine channel samples through:
* the last inverters of its samp, sampb and rst1 phases as sized in the clock generator, with the wire
* estimates of the channel's clock lines, and its five fine units at trim code 16 (switches, Cs, trim slice
* and top-plate resets). Each front has its own 50 ohm per side from one differential source and the
* 100 fF of an input line. The held value is read on the bottom plates 2 ns after the switches open, as the
* model's sampling deck does. Four sampling edges follow a start-up edge: a zero input (the offset), a
* 27 mV/ns ramp through zero just after the edge (the instant), then +0.3 and -0.3 V settled (the gain).
.param period=25n fall=14.5n edge=0.1n rate=27e6 center_delay=0.5n level=0.3 lead=5n
.param e1={fall+period} e2={fall+2*period} e3={fall+3*period} e4={fall+4*period}
.param center={e2+center_delay} read_delay=2n tstop={e4+read_delay+0.5n}

* one channel front: clock-generator output stage and five sampling units
.subckt channel_front inp_s inn_s samp_n rst1_n vcm plate vdd vss
rinp inp_s inp 50
rinn inn_s inn 50
cwinp inp vss 100f
cwinn inn vss 100f
xmnsamp samp samp_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpsamp samp samp_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnsampi sampi samp_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpsampi sampi samp_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnsampb sampb sampi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpsampb sampb sampi vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnrst1 rst1 rst1_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmprst1 rst1 rst1_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
cwsamp samp vss 80f
cwsampb sampb vss 80f
cwrst1 rst1 vss 80f
xunit0 inp inn rp0 rn0 samp sampb plate plate plate plate plate plate plate plate plate plate gp0 gn0 rst1 vcm vdd vss fine_unit
xunit1 inp inn rp1 rn1 samp sampb plate plate plate plate plate plate plate plate plate plate gp1 gn1 rst1 vcm vdd vss fine_unit
xunit2 inp inn rp2 rn2 samp sampb plate plate plate plate plate plate plate plate plate plate gp2 gn2 rst1 vcm vdd vss fine_unit
xunit3 inp inn rp3 rn3 samp sampb plate plate plate plate plate plate plate plate plate plate gp3 gn3 rst1 vcm vdd vss fine_unit
xunit4 inp inn rp4 rn4 samp sampb plate plate plate plate plate plate plate plate plate plate gp4 gn4 rst1 vcm vdd vss fine_unit
* off bank switches on each bottom plate and a preamp's input pair on each top plate, estimates
cwrp0 rp0 vss 40f
cwrn0 rn0 vss 40f
cwgp0 gp0 vss 15f
cwgn0 gn0 vss 15f
cwrp1 rp1 vss 40f
cwrn1 rn1 vss 40f
cwgp1 gp1 vss 15f
cwgn1 gn1 vss 15f
cwrp2 rp2 vss 40f
cwrn2 rn2 vss 40f
cwgp2 gp2 vss 15f
cwgn2 gn2 vss 15f
cwrp3 rp3 vss 40f
cwrn3 rn3 vss 40f
cwgp3 gp3 vss 15f
cwgn3 gn3 vss 15f
cwrp4 rp4 vss 40f
cwrn4 rn4 vss 40f
cwgp4 gp4 vss 15f
cwgn4 gn4 vss 15f
.ends channel_front

* supply, common mode and the trim plates' level
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_s 0 0.9
rcm vcm_s vcm 2
vplate plate_s 0 0.9
rplate plate_s plate 2

* samp_n and rst1_n through inverters: track from 2 ns in each period, open at fall
vsamp samp_s 0 pulse(0 {vdd} 2n {edge} {edge} {fall-2n-edge} {period})
rsamp samp_s samp_d 100
xmnsampn samp_n samp_d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpsampn samp_n samp_d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnrst1n rst1_n samp_d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprst1n rst1_n samp_d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* differential input: zero, then the ramp through zero at the second edge, then plus and minus level
bdiff diff 0 v=(time < {e2-lead}) ? 0 : ((time < {e2+4n}) ? {rate}*(time-{center}) : ((time < {e3+4n}) ? {level} : -{level}))
binp inp_s 0 v=0.9+0.5*v(diff)
binn inn_s 0 v=0.9-0.5*v(diff)

xfront1 inp_s inn_s samp_n rst1_n vcm plate vdd vss channel_front
xfront2 inp_s inn_s samp_n rst1_n vcm plate vdd vss channel_front
xfront3 inp_s inn_s samp_n rst1_n vcm plate vdd vss channel_front
xfront4 inp_s inn_s samp_n rst1_n vcm plate vdd vss channel_front
xfront5 inp_s inn_s samp_n rst1_n vcm plate vdd vss channel_front
xfront6 inp_s inn_s samp_n rst1_n vcm plate vdd vss channel_front
xfront7 inp_s inn_s samp_n rst1_n vcm plate vdd vss channel_front
xfront8 inp_s inn_s samp_n rst1_n vcm plate vdd vss channel_front

.options klu
.csparam read_delay={read_delay}
.csparam e1={e1}
.csparam e2={e2}
.csparam e3={e3}
.csparam e4={e4}
.tran 0.2n {tstop}
.meas tran bench_fronts param='8'
.meas tran bench_rate param='rate'
.meas tran bench_center param='center'
.meas tran bench_level param='level'
.meas tran bench_edge param='e2'

.control
set num_threads=1
run
rusage time totiter traniter tranpoints

* read 2 ns after each edge
let read1 = e1 + read_delay
let read2 = e2 + read_delay
let read3 = e3 + read_delay
let read4 = e4 + read_delay

* each front's held value, the mean over its five units
let held1 = (v(xfront1.rp0) - v(xfront1.rn0) + v(xfront1.rp1) - v(xfront1.rn1) + v(xfront1.rp2) - v(xfront1.rn2) + v(xfront1.rp3) - v(xfront1.rn3) + v(xfront1.rp4) - v(xfront1.rn4))/5
let held2 = (v(xfront2.rp0) - v(xfront2.rn0) + v(xfront2.rp1) - v(xfront2.rn1) + v(xfront2.rp2) - v(xfront2.rn2) + v(xfront2.rp3) - v(xfront2.rn3) + v(xfront2.rp4) - v(xfront2.rn4))/5
let held3 = (v(xfront3.rp0) - v(xfront3.rn0) + v(xfront3.rp1) - v(xfront3.rn1) + v(xfront3.rp2) - v(xfront3.rn2) + v(xfront3.rp3) - v(xfront3.rn3) + v(xfront3.rp4) - v(xfront3.rn4))/5
let held4 = (v(xfront4.rp0) - v(xfront4.rn0) + v(xfront4.rp1) - v(xfront4.rn1) + v(xfront4.rp2) - v(xfront4.rn2) + v(xfront4.rp3) - v(xfront4.rn3) + v(xfront4.rp4) - v(xfront4.rn4))/5
let held5 = (v(xfront5.rp0) - v(xfront5.rn0) + v(xfront5.rp1) - v(xfront5.rn1) + v(xfront5.rp2) - v(xfront5.rn2) + v(xfront5.rp3) - v(xfront5.rn3) + v(xfront5.rp4) - v(xfront5.rn4))/5
let held6 = (v(xfront6.rp0) - v(xfront6.rn0) + v(xfront6.rp1) - v(xfront6.rn1) + v(xfront6.rp2) - v(xfront6.rn2) + v(xfront6.rp3) - v(xfront6.rn3) + v(xfront6.rp4) - v(xfront6.rn4))/5
let held7 = (v(xfront7.rp0) - v(xfront7.rn0) + v(xfront7.rp1) - v(xfront7.rn1) + v(xfront7.rp2) - v(xfront7.rn2) + v(xfront7.rp3) - v(xfront7.rn3) + v(xfront7.rp4) - v(xfront7.rn4))/5
let held8 = (v(xfront8.rp0) - v(xfront8.rn0) + v(xfront8.rp1) - v(xfront8.rn1) + v(xfront8.rp2) - v(xfront8.rn2) + v(xfront8.rp3) - v(xfront8.rn3) + v(xfront8.rp4) - v(xfront8.rn4))/5

* held values at the offset edge
meas tran front1_offset find held1 at=$&read1
meas tran front2_offset find held2 at=$&read1
meas tran front3_offset find held3 at=$&read1
meas tran front4_offset find held4 at=$&read1
meas tran front5_offset find held5 at=$&read1
meas tran front6_offset find held6 at=$&read1
meas tran front7_offset find held7 at=$&read1
meas tran front8_offset find held8 at=$&read1
* held values at the ramp edge
meas tran front1_ramp find held1 at=$&read2
meas tran front2_ramp find held2 at=$&read2
meas tran front3_ramp find held3 at=$&read2
meas tran front4_ramp find held4 at=$&read2
meas tran front5_ramp find held5 at=$&read2
meas tran front6_ramp find held6 at=$&read2
meas tran front7_ramp find held7 at=$&read2
meas tran front8_ramp find held8 at=$&read2
* held values at the plus edge
meas tran front1_plus find held1 at=$&read3
meas tran front2_plus find held2 at=$&read3
meas tran front3_plus find held3 at=$&read3
meas tran front4_plus find held4 at=$&read3
meas tran front5_plus find held5 at=$&read3
meas tran front6_plus find held6 at=$&read3
meas tran front7_plus find held7 at=$&read3
meas tran front8_plus find held8 at=$&read3
* held values at the minus edge
meas tran front1_minus find held1 at=$&read4
meas tran front2_minus find held2 at=$&read4
meas tran front3_minus find held3 at=$&read4
meas tran front4_minus find held4 at=$&read4
meas tran front5_minus find held5 at=$&read4
meas tran front6_minus find held6 at=$&read4
meas tran front7_minus find held7 at=$&read4
meas tran front8_minus find held8 at=$&read4
.endc
