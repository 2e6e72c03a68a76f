bias start-up on a supply ramp
.include ../build/netlist/bias_gm.spice

* supply ramp of 10 us, then hold
vramp supply_src 0 pwl 0 0 10u {vdd} 20u {vdd}
rsupply supply_src vdd 1

* bias block
xbias vbn vdd 0 bias_gm

* tails of all 77 preamps, drains near their operating point
xtails tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024167
+ nrs=0.024167 sa=0 sb=0 sd=0 mult=77 m=77
vtails tail 0 0.25

* estimated wire load of vbn across the macro
cwire vbn 0 200f

.control
set num_threads=1
save v(vdd) v(vbn) i(vramp) i(vtails)
tran 10n 20u 0 20n

* current of one preamp tail and of the bias block
let tail_current = -i(vtails) / 77
let block_current = -i(vramp)
meas tran final_tail find tail_current at=19.9u
meas tran before_final_tail find tail_current at=18u
meas tran final_block find block_current at=19.9u
meas tran supply_end find v(vdd) at=10u

* find the last time the tail current is outside 10 % of its final value
let tail_error = abs(tail_current / final_tail - 1)
meas tran last_outside when tail_error=0.1 cross=last
let startup_us = (last_outside - 10u) * 1e6
if startup_us < 0
  let startup_us = 0
end

* report a bias that never started as the whole hold time
if final_tail < 1u
  let startup_us = 10
end
let bias_ua = final_tail * 1e6
let drift_pct = (final_tail / before_final_tail - 1) * 100
let bias_block_ua = final_block * 1e6
let bias_block_uw = final_block * supply_end * 1e6
print startup_us bias_ua bias_block_ua bias_block_uw drift_pct
* log the simulation cost
rusage time totiter traniter tranpoints
.endc
.end
