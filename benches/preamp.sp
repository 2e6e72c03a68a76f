preamp gain, headroom and common-mode loop
.include ../build/netlist/preamp.spice
.include ../build/netlist/bias_gm.spice

* large step per side, set from the measured attenuation before the second run
.param swing=0.002

* common-mode current into each output, about a tenth of a branch current
.param cm_current=1.5u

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

* Equal currents into both outputs move only the common-mode loop of the loads. They switch on at 55 ns,
* after the small step has settled, and off at 75 ns.
icmp 0 outp pwl 0 0 55n 0 55.1n {cm_current} 75n {cm_current} 75.1n 0
icmn 0 outn pwl 0 0 55n 0 55.1n {cm_current} 75n {cm_current} 75.1n 0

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
tran 10p 95n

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

* common-mode levels before, during and after the current step
let out_common = (v(outp) + v(outn)) / 2
meas tran cm_before find out_common at=54.9n
meas tran cm_on find out_common at=74.9n
meas tran cm_off find out_common at=94.9n
let cm_step_mv = (cm_on - cm_before) * 1000

* error after each edge as a share of its own step, -1 at the edge and 0 when settled
let on_window = (time gt 55n) * (time lt 74.9n)
let off_window = (time gt 75n) * (time lt 94.9n)
let on_error = (out_common - cm_on) / (cm_on - cm_before)
let off_error = (out_common - cm_off) / (cm_off - cm_on)

* find the last time outside the 1 % band
let on_settle = vecmax(on_window * (abs(on_error) gt 0.01) * time) - 55n
let off_settle = vecmax(off_window * (abs(off_error) gt 0.01) * time) - 75n

* find the largest excursion past the final level
let on_overshoot = vecmax(on_window * on_error)
let off_overshoot = vecmax(off_window * off_error)

* Take the swing after the first overshoot as a share of it. The first overshoot is large even in a
* well-damped loop, because the outputs ramp freely until the load gates at the resistor midpoint follow,
* so this ratio and not the overshoot gives the damping.
let on_peak_time = vecmax(on_window * (on_error ge on_overshoot) * time)
let off_peak_time = vecmax(off_window * (off_error ge off_overshoot) * time)
let on_decay = 0
if on_overshoot > 0.01
  let on_decay = -vecmin(on_window * (time gt on_peak_time) * on_error) / on_overshoot
end
let off_decay = 0
if off_overshoot > 0.01
  let off_decay = -vecmin(off_window * (time gt off_peak_time) * off_error) / off_overshoot
end

* Count the swings out of the 1 % band, each a crossing of its upper edge upwards or of its lower edge
* downwards. Crossings are counted rather than points inside the band, because a fast first swing can
* jump the band between two time points.
let last = length(time) - 1
let before_last = length(time) - 2
let on_above = on_error gt 0.01
let on_below = on_error lt -0.01
let off_above = off_error gt 0.01
let off_below = off_error lt -0.01
let on_pairs = on_window[0,$&before_last] * on_window[1,$&last]
let off_pairs = off_window[0,$&before_last] * off_window[1,$&last]
let on_swings = on_pairs * ((1 - on_above[0,$&before_last]) * on_above[1,$&last] + (1 - on_below[0,$&before_last]) * on_below[1,$&last])
let off_swings = off_pairs * ((1 - off_above[0,$&before_last]) * off_above[1,$&last] + (1 - off_below[0,$&before_last]) * off_below[1,$&last])
let on_count = mean(on_swings) * length(on_swings)
let off_count = mean(off_swings) * length(off_swings)

* keep the worse edge
let cm_settle_ns = 1e9 * on_settle
if off_settle > on_settle
  let cm_settle_ns = 1e9 * off_settle
end
let cm_overshoot_pct = 100 * on_overshoot
if off_overshoot > on_overshoot
  let cm_overshoot_pct = 100 * off_overshoot
end
let cm_overshoots = on_count
if off_count > on_count
  let cm_overshoots = off_count
end
let cm_decay_ratio = on_decay
if off_decay > on_decay
  let cm_decay_ratio = off_decay
end
print cm_step_mv cm_settle_ns cm_overshoot_pct cm_overshoots cm_decay_ratio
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
