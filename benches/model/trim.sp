Model trim: input-referred shift of one fine unit for every code
.include HEADER
.include NETLIST
.include ROOT/netlist/fine_unit.spice

* One conversion every 50 ns: track and sample, then 26 ns with the reference connected and the trim
* plates switched, then the next code. Conversions 0 and 1 take +2 and -2 LSB at code 16 for the
* attenuation from the input to the preamp inputs, conversions 2 to 33 take codes 0 to 31 at zero input.
* The trim bench's 100 ns conversions gave the same shifts within 0.001 LSB at ss_cold (schematic).
.param period=50n tstart=20n lsb={1.2/256} delta={2*lsb} conversions=34
.param read={period-3n} tstop={tstart+conversions*period}

* supply, references and common mode from the bench
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp_s 0 1.2375
rrefp vrefp_s vrefp 2
vrefn vrefn_s 0 0.5625
rrefn vrefn_s vrefn 2
vcm vcm_s 0 0.9
rcm vcm_s vcm 2
vquiet quiet 0 0.9
xladder vrefp vrefn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34
+ tap35 vss ladder
xbias vbn vdd vss bias_gm

* conversion index, phase, code and input; the code node sits half a unit above its integer so that
* the bits, taken by floor(), do not flip between Newton iterations. Before the first conversion the
* unit tracks, so that no node floats at the operating point.
bindex index 0 v=(time < {tstart}) ? 0 : floor((time-{tstart})/{period})
bphase phase 0 v=(time < {tstart}) ? 10n : (time-{tstart}) - {period}*floor((time-{tstart})/{period})
bcode code 0 v=((v(index) < 1.5) ? 16 : v(index)-2) + 0.5
bk0 k0_s 0 v={vdd}*(floor(v(code)/1) - 2*floor(v(code)/2))
rk0 k0_s k0 100
bk1 k1_s 0 v={vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
rk1 k1_s k1 100
bk2 k2_s 0 v={vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
rk2 k2_s k2 100
bk3 k3_s 0 v={vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
rk3 k3_s k3 100
bk4 k4_s 0 v={vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
rk4 k4_s k4 100
bdiff diff 0 v=(v(index) < 0.5) ? {delta} : ((v(index) < 1.5) ? -{delta} : 0)
binp inp_s 0 v=0.9+0.5*v(diff)
binn inn_s 0 v=0.9-0.5*v(diff)
rinp inp_s inp 50
rinn inn_s inn 50

* phases with 0.1 ns edges through 100 ohm: track from 3 to 20 ns, reference from 22 to 48 ns
bsamp samp_s 0 v={vdd}*min(1, max(0, min((v(phase)-3n)/0.1n, (20n-v(phase))/0.1n)))
bsampb sampb_s 0 v={vdd}-v(samp_s)
brst1 rst1_s 0 v={vdd}*min(1, max(0, min((v(phase)-3n)/0.1n, (19.9n-v(phase))/0.1n)))
bref ref_s 0 v={vdd}*min(1, max(0, min((v(phase)-22n)/0.1n, (48n-v(phase))/0.1n)))
brefb refb_s 0 v={vdd}-v(ref_s)
rsamp samp_s samp 100
rsampb sampb_s sampb 100
rrst1 rst1_s rst1 100
rref ref_s ref 100
rrefb refb_s refb 100

* unit under test with the shared plate switches, its line connected to tap 18 as by the bank
xunit inp inn rp rn samp sampb pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 gp gn rst1 vcm vdd vss fine_unit
xline tap18 tap18 ref refb rp rn vdd vss ref_switch
xplates k0 k1 k2 k3 k4 ref refb tap18 tap19 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 vdd vss trim_plates
xamp gn gp rst1 vcm vbn s1p s1n vdd vss preamp

* the other four units' slices on the plate lines, the stage-2 capacitors on the preamp
xslice0 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 quiet quiet quiet quiet vss trim_slice
xslice1 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 quiet quiet quiet quiet vss trim_slice
xslice2 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 quiet quiet quiet quiet vss trim_slice
xslice3 pp0 pp1 pp2 pp3 pp4 pn0 pn1 pn2 pn3 pn4 quiet quiet quiet quiet vss trim_slice
xlp s1p vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=4 m=4
xln s1n vss sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=4 m=4
cwrp rp vss 30f
cwrn rn vss 30f
cwpp0 pp0 vss 25f
cwpn0 pn0 vss 25f
cwpp1 pp1 vss 25f
cwpn1 pn1 vss 25f
cwpp2 pp2 vss 25f
cwpn2 pn2 vss 25f
cwpp3 pp3 vss 25f
cwpn3 pn3 vss 25f
cwpp4 pp4 vss 25f
cwpn4 pn4 vss 25f

* A step moves the preamp inputs by about 0.7 mV, so resolve them to tens of microvolts. A 1 Tohm shunt
* on every node gives the operating point a path where gmin and source stepping failed at ss_cold
* (about 1 pA, against the 0.7 mV steps on 270 fF it moves a node by under 1 uV in a conversion).
.options klu reltol=1e-4 rshunt=1e12
.save gp gn
.tran 0.5n {tstop}
.meas tran bench_period param='period'
.meas tran bench_tstart param='tstart'
.meas tran bench_read param='read'
.meas tran bench_delta param='delta'
.meas tran bench_conversions param='conversions'
.meas tran bench_lsb param='lsb'

.control
set num_threads=1
run
rusage time totiter traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata trim.dat gp gn
quit
.endc
