preamp gain and headroom
.include ../build/netlist/preamp.spice
.include ../build/netlist/bias_gm.spice

* large step per side, set from the measured attenuation before the second run
.param swing=0.002

* supplies and common mode
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vcommon vcm_src 0 0.9
rcommon vcm_src vcm 100

* bias and the tails of the other 74 preamps
xbias vbn vdd 0 bias_gm
xtails tail_rest vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167
+ nrs=0.024167 sa=0 sb=0 sd=0 mult=74 m=74
vtails tail_rest 0 0.25

* reset phases, stage under test first
vrst rst_src 0 pwl 0 {vdd} 10n {vdd} 10.1n 0
rrst rst_src rst 200
vrstnext rstnext_src 0 pwl 0 {vdd} 11n {vdd} 11.1n 0
rrstnext rstnext_src rstnext 200

* drive through a preamp output resistance and two interpolation capacitors per side
vdrivep drivep_src 0 pwl 0 1.0 15n 1.0 15.1n 1.002 35n 1.002 35.1n {1.0+swing}
vdriven driven_src 0 pwl 0 1.0 15n 1.0 15.1n 0.998 35n 0.998 35.1n {1.0-swing}
rdrivep drivep_src drivep 17k
rdriven driven_src driven 17k
xcdp1 drivep inp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcdp2 drivep inp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcdn1 driven inn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcdn2 driven inn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1

* stage under test
xdut inp inn rst vcm vbn outp outn vdd_dut 0 preamp

* next stage, four interpolation capacitors per output into two preamps
xc1p1 outp in1p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc1p2 outp in1p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2p1 outp in2p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2p2 outp in2p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc1n1 outn in1n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc1n2 outn in1n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2n1 outn in2n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xc2n2 outn in2n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xnext1 in1p in1n rstnext vcm vbn out1p out1n vdd 0 preamp
xnext2 in2p in2n rstnext vcm vbn out2p out2n vdd 0 preamp

* third stage inputs as two interpolation capacitors per output
xl1p out1p vcm sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=2
xl1n out1n vcm sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=2
xl2p out2p vcm sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=2
xl2n out2n vcm sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=2

* estimated wire load between cells
cwoutp outp 0 3f
cwoutn outn 0 3f
cwinp inp 0 2f
cwinn inn 0 2f
cw1p in1p 0 2f
cw1n in1n 0 2f
cw2p in2p 0 2f
cw2n in2n 0 2f

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.tail) i(vdut)
+ @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 10p 55n

* take the settled small step and its attenuation
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran vin_before find vin at=14.9n
meas tran vin_after find vin at=34.9n
meas tran vout_before find vout at=14.9n
meas tran vout_after find vout at=34.9n
let din = vin_after - vin_before
let dout = vout_after - vout_before
let gain = dout / din
let attenuation = din / 0.004

* time constant from the first moments of output and input
let in_error = 1 - (vin - vin_before) / din
let out_error = 1 - (vout - vout_before) / dout
meas tran in_moment integ in_error from=15n to=34.9n
meas tran out_moment integ out_error from=15n to=34.9n
let tau_ns = (out_moment - in_moment) * 1e9

* operating point after reset, inputs at 0.9 V
meas tran tail_vds find v(xdut.tail) at=14.9n
meas tran tail_vdsat find @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vdsat] at=14.9n
meas tran outp_cm find v(outp) at=14.9n
meas tran outn_cm find v(outn) at=14.9n
meas tran pairp_vdsat find @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=14.9n
meas tran pairn_vdsat find @m.xdut.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=14.9n
meas tran supply_current find i(vdut) at=14.9n
let tail_ua = -supply_current * 1e6
let out_cm = (outp_cm + outn_cm) / 2
let tail_margin_reset = tail_vds - tail_vdsat
let pair_margin_reset = outn_cm - tail_vds - pairp_vdsat
if outp_cm - tail_vds - pairn_vdsat < pair_margin_reset
  let pair_margin_reset = outp_cm - tail_vds - pairn_vdsat
end
print gain tau_ns tail_ua out_cm attenuation
set tail_margin_reset = $&tail_margin_reset
set pair_margin_reset = $&pair_margin_reset

* rerun with the large step scaled to 100 mV differential at the inputs
let swing_needed = 0.05 / attenuation
alterparam swing = $&swing_needed
reset
save v(inp) v(inn) v(outp) v(outn) v(xdut.tail) i(vdut)
+ @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 10p 55n
let vin_large = v(inp) - v(inn)
meas tran large_in find vin_large at=54.9n
meas tran large_tail_vds find v(xdut.tail) at=54.9n
meas tran large_tail_vdsat find @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vdsat] at=54.9n
meas tran large_outp find v(outp) at=54.9n
meas tran large_outn find v(outn) at=54.9n
meas tran large_pairp_vdsat find @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=54.9n
meas tran large_pairn_vdsat find @m.xdut.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=54.9n
let large_in_mv = large_in * 1000
let tail_margin_large = large_tail_vds - large_tail_vdsat
let pair_margin_large = large_outn - large_tail_vds - large_pairp_vdsat
if large_outp - large_tail_vds - large_pairn_vdsat < pair_margin_large
  let pair_margin_large = large_outp - large_tail_vds - large_pairn_vdsat
end

* keep the smaller margin of the two operating points
let tail_vds_margin_mv = $tail_margin_reset * 1000
if tail_margin_large < $tail_margin_reset
  let tail_vds_margin_mv = tail_margin_large * 1000
end
let pair_vds_margin_mv = $pair_margin_reset * 1000
if pair_margin_large < $pair_margin_reset
  let pair_vds_margin_mv = pair_margin_large * 1000
end
print tail_vds_margin_mv pair_vds_margin_mv large_in_mv
* log the simulation cost
rusage time totiter traniter tranpoints
.endc
.end
