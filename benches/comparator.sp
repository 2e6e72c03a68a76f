Comparator decision, hold and kickback

* Timing of one cycle
.param cycle=25n strobe=21n high=4n edge=60p read=1.0n
.param reset_on=5n reset_off=16n swing_on=1n swing_off=3n step_on=17n step_off=17.5n

* Decisions at the comparator input, and the hold swing after each
.param x0=10m x1=-100m x2=1m x3=-1m x4=150m x5=-150m swing=150m coupling=1
.param l0='x0'
.param h0='l0 - swing*sgn(x0) - x0'
.param l1='h0 + x1'
.param h1='l1 - swing*sgn(x1) - x1'
.param l2='h1 + x2'
.param h2='l2 - swing*sgn(x2) - x2'
.param l3='h2 + x3'
.param h3='l3 - swing*sgn(x3) - x3'
.param l4='h3 + x4'
.param h4='l4 - swing*sgn(x4) - x4'
.param l5='h4 + x5'
.param h5='l5 - swing*sgn(x5) - x5'

* Supplies and common mode
Vdd vdd 0 {vdd}
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 100

* Clocks through kit inverters
Vclk clk_drive 0 pulse({vdd} 0 {strobe} {edge} {edge} {high} {cycle})
Vclkb clkb_drive 0 pulse(0 {vdd} {strobe} {edge} {edge} {high} {cycle})
Vrst rst_drive 0 pwl(0 0 {reset_off} 0 {reset_off+edge} {vdd}
+ {1*cycle+reset_on} {vdd} {1*cycle+reset_on+edge} 0 {1*cycle+reset_off} 0 {1*cycle+reset_off+edge} {vdd}
+ {2*cycle+reset_on} {vdd} {2*cycle+reset_on+edge} 0 {2*cycle+reset_off} 0 {2*cycle+reset_off+edge} {vdd}
+ {3*cycle+reset_on} {vdd} {3*cycle+reset_on+edge} 0 {3*cycle+reset_off} 0 {3*cycle+reset_off+edge} {vdd}
+ {4*cycle+reset_on} {vdd} {4*cycle+reset_on+edge} 0 {4*cycle+reset_off} 0 {4*cycle+reset_off+edge} {vdd}
+ {5*cycle+reset_on} {vdd} {5*cycle+reset_on+edge} 0 {5*cycle+reset_off} 0 {5*cycle+reset_off+edge} {vdd}
+ {6*cycle+reset_on} {vdd} {6*cycle+reset_on+edge} 0 {6*cycle+reset_off} 0 {6*cycle+reset_off+edge} {vdd})
xclk clk_drive 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xclkb clkb_drive 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_2
xrst rst_drive 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2

* Preamp outputs
* Steps are divided by the measured coupling, so x0 to x5 are the inputs at the comparator pins.
Vdiff diff 0 pwl(0 0 {step_on} 0 {step_off} {l0/coupling}
+ {1*cycle+swing_on} {l0/coupling} {1*cycle+swing_off} {h0/coupling} {1*cycle+step_on} {h0/coupling} {1*cycle+step_off} {l1/coupling}
+ {2*cycle+swing_on} {l1/coupling} {2*cycle+swing_off} {h1/coupling} {2*cycle+step_on} {h1/coupling} {2*cycle+step_off} {l2/coupling}
+ {3*cycle+swing_on} {l2/coupling} {3*cycle+swing_off} {h2/coupling} {3*cycle+step_on} {h2/coupling} {3*cycle+step_off} {l3/coupling}
+ {4*cycle+swing_on} {l3/coupling} {4*cycle+swing_off} {h3/coupling} {4*cycle+step_on} {h3/coupling} {4*cycle+step_off} {l4/coupling}
+ {5*cycle+swing_on} {l4/coupling} {5*cycle+swing_off} {h4/coupling} {5*cycle+step_on} {h4/coupling} {5*cycle+step_off} {l5/coupling}
+ {6*cycle+swing_on} {l5/coupling} {6*cycle+swing_off} {h5/coupling})
Bsourcep source_p 0 v='0.9 + v(diff)/2'
Bsourcen source_n 0 v='0.9 - v(diff)/2'
Rpreampp source_p preamp_p 15k
Rpreampn source_n preamp_n 15k
Cwirepp preamp_p 0 5f
Cwirepn preamp_n 0 5f

* Coupling capacitors, two per input
xcouplingp1 preamp_p inp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xcouplingp2 preamp_p inp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xcouplingn1 preamp_n inn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xcouplingn2 preamp_n inn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
Cwireinp inp 0 2f
Cwireinn inn 0 2f

* Comparator under test
xdut inp inn clk clkb rst vcm q qb vdd 0 comparator

* Loads of the outputs
xloadq1 q 0 0 vdd vdd load_q1 sky130_fd_sc_hd__inv_1
xloadq2 q 0 0 vdd vdd load_q2 sky130_fd_sc_hd__inv_1
xloadqb1 qb 0 0 vdd vdd load_qb1 sky130_fd_sc_hd__inv_1
xloadqb2 qb 0 0 vdd vdd load_qb2 sky130_fd_sc_hd__inv_1
Cwireq q 0 5f
Cwireqb qb 0 5f

* Tighten reltol so that 1 mV resolves against nodes near 0.9 V
.options reltol=1e-4

* Timing known to the control block
.csparam cycle={cycle}
.csparam strobe={strobe}
.csparam high={high}
.csparam read={read}
.csparam reset_off={reset_off}
.csparam step_on={step_on}
.csparam vsupply={vdd}

.control
set num_threads=1
let half = vsupply/2

* Measure the coupling from one 10 mV step
tran 20p 22n
let n = length(time)
let index = vector(n)
let mark = (time ge step_on - 0.1n)
let i = vecmin(index + 1e9*(1 - mark))
let before = v(inp)[i] - v(inn)[i]
let mark = (time ge strobe - 0.1n)
let i = vecmin(index + 1e9*(1 - mark))
let after = v(inp)[i] - v(inn)[i]
let ratio = (after - before)/10m
set coupling = $&ratio
echo coupling = $coupling

* Run the six decisions with their holds
alterparam coupling = $coupling
alterparam x0 = 100m
reset
tran 20p 168n
let n = length(time)
let index = vector(n)
let errors = 0
let changes = 0
let equal = 0
let kickback = 0
let differential = 0
let residue = 0
let decision = 0
let decided = 0
let strobes = 0
let lastclock = 0
let k = 0
while k < 6
  * Find the strobe
  let mark = (time gt k*cycle + strobe - 1n) * (v(clk) gt half)
  let i = vecmin(index + 1e9*(1 - mark))
  let tstrobe = k*cycle + strobe
  if i < n
    let tstrobe = time[i-1] + (half - v(clk)[i-1])*(time[i] - time[i-1])/(v(clk)[i] - v(clk)[i-1])
    let strobes = strobes + 1
  end

  * Count latch output changes through the hold before this strobe
  if k > 0
    let window = (time gt lastclock + high - 1n) * (time lt tstrobe)
    let above = (v(q) gt half)
    let flips = above[1,n-1] - above[0,n-2]
    let changes = changes + mean(abs(flips)*window[1,n-1])*(n-1)
    let above = (v(qb) gt half)
    let flips = above[1,n-1] - above[0,n-2]
    let changes = changes + mean(abs(flips)*window[1,n-1])*(n-1)
    let sample = vector(3)
    let sample[0] = lastclock + high + 0.2n
    let sample[1] = (lastclock + high + tstrobe)/2
    let sample[2] = tstrobe - 10p
    let s = 0
    while s < 3
      let mark = (time ge sample[s])
      let m = vecmin(index + 1e9*(1 - mark))
      let equal = equal + (abs(v(q)[m] - v(qb)[m]) lt half)
      let s = s + 1
    end
  end

  * Check the decision at the read instant
  let mark = (time ge tstrobe + read)
  let m = vecmin(index + 1e9*(1 - mark))
  let polarity = 1 - 2*(k - 2*floor(k/2))
  let right_high = (v(q)[m] gt half) * (v(qb)[m] lt half)
  let right_low = (v(qb)[m] gt half) * (v(q)[m] lt half)
  if polarity > 0
    let errors = errors + 1 - right_high
  else
    let errors = errors + 1 - right_low
  end

  * Take the kickback and the decision time of the 1 mV cycles
  if k = 2 | k = 3
    let mark = (time ge tstrobe - 10p)
    let i = vecmin(index + 1e9*(1 - mark))
    let window = (time ge tstrobe) * (time le tstrobe + 1.5n)
    let peak = vecmax(abs(v(inp) - v(inp)[i])*window)
    let kickback = kickback*(kickback ge peak) + peak*(peak gt kickback)
    let peak = vecmax(abs(v(inn) - v(inn)[i])*window)
    let kickback = kickback*(kickback ge peak) + peak*(peak gt kickback)
    let peak = vecmax(abs((v(inp) - v(inn)) - (v(inp)[i] - v(inn)[i]))*window)
    let differential = differential*(differential ge peak) + peak*(peak gt differential)
    let window = (time gt tstrobe) * (time lt tstrobe + high)
    if polarity > 0
      let mark = window * (v(q) gt half)
    else
      let mark = window * (v(q) lt half)
    end
    let j = vecmin(index + 1e9*(1 - mark))
    if j < n
      let cross = time[j-1] + (half - v(q)[j-1])*(time[j] - time[j-1])/(v(q)[j] - v(q)[j-1])
      let delay = cross - tstrobe
      let decision = decision*(decision ge delay) + delay*(delay gt decision)
      let decided = decided + 1
    end
  end
  let lastclock = tstrobe
  let k = k + 1
end

* Count changes through the last hold
let window = (time gt lastclock + high - 1n)
let above = (v(q) gt half)
let flips = above[1,n-1] - above[0,n-2]
let changes = changes + mean(abs(flips)*window[1,n-1])*(n-1)
let above = (v(qb) gt half)
let flips = above[1,n-1] - above[0,n-2]
let changes = changes + mean(abs(flips)*window[1,n-1])*(n-1)
let mark = (time ge lastclock + high + 0.2n)
let m = vecmin(index + 1e9*(1 - mark))
let equal = equal + (abs(v(q)[m] - v(qb)[m]) lt half)
let equal = equal + (abs(v(q)[n-1] - v(qb)[n-1]) lt half)

* Take the residue after each reset that cleared 150 mV
let k = 1
while k < 7
  let mark = (time ge k*cycle + step_on - 0.2n)
  let i = vecmin(index + 1e9*(1 - mark))
  let left = abs(v(inp)[i] - v(inn)[i])
  let residue = residue*(residue ge left) + left*(left gt residue)
  let k = k + 1
end

* Print the figures of a complete run
if strobes = 6
  let flips = changes + equal
  echo decision_errors = $&errors
  echo hold_flips = $&flips
  let kick = kickback*1000
  echo kickback_mv = $&kick
  let kick = differential*1000
  echo kickback_differential_mv = $&kick
  let left = residue*1000
  echo reset_residue_mv = $&left
end
if strobes = 6 & decided = 2
  let ps = decision*1e12
  echo decision_ps = $&ps
end

* Find the offset by bisection over single strobes
set lower = -20m
set upper = 20m
set bracket = 0
set step = 0
repeat 13
  if $step = 0
    set trial = $lower
  end
  if $step = 1
    set trial = $upper
  end
  if $step > 1
    let middle = ($lower + $upper)/2
    set trial = $&middle
  end
  alterparam x0 = $trial
  reset
  tran 20p 24n
  let n = length(time)
  let above = v(q)[n-1] gt v(qb)[n-1]
  if $step = 0
    let count = $bracket + 1 - above
    set bracket = $&count
  end
  if $step = 1
    let count = $bracket + above
    set bracket = $&count
  end
  if $step > 1
    let bound = $trial*above + $upper*(1 - above)
    set upper = $&bound
    let bound = $trial*(1 - above) + $lower*above
    set lower = $&bound
  end
  let count = $step + 1
  set step = $&count
end
if $bracket = 2
  let threshold = ($lower + $upper)/2*1000
  echo offset_mv = $&threshold
end
* log the simulation cost
rusage time totiter traniter tranpoints
.endc
