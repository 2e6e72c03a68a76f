Comparator noise estimate

.include ../build/netlist/comparator.spice

* Bias of the first stage, set from the transient below
.param hold=1.2 common=0.8 choke=1n

* Supplies and common mode
Vdd vdd 0 {vdd}
Vcm vcm_source 0 0.9
Rcm vcm_source vcm 100

* Timing copy: one 10 mV decision through the coupling network
.param strobe=6n
Vclk clk_drive 0 pulse(0 {vdd} {strobe} 60p 60p 3n 20n)
Rclk clk_drive clk 1k
Cclk clk 0 20f
Vclkb clkb_drive 0 pulse({vdd} 0 {strobe} 60p 60p 3n 20n)
Rclkb clkb_drive clkb 1k
Cclkb clkb 0 20f
Vrst rst_drive 0 pwl(0 {vdd} 4n {vdd} 4.06n 0)
Rrst rst_drive rst 1k
Crst rst 0 20f
Vstep diff 0 pwl(0 0 4.5n 0 5n 10m)
Bsourcep source_p 0 v='0.9 + v(diff)/2'
Bsourcen source_n 0 v='0.9 - v(diff)/2'
Rpreampp source_p preamp_p 15k
Rpreampn source_n preamp_n 15k
Cwirepp preamp_p 0 5f
Cwirepn preamp_n 0 5f
xcouplingp1 preamp_p inp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xcouplingp2 preamp_p inp sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xcouplingn1 preamp_n inn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xcouplingn2 preamp_n inn sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
Cwireinp inp 0 2f
Cwireinn inn 0 2f
xtiming inp inn clk clkb rst vcm q qb vdd 0 comparator
Cloadq q 0 10f
Cloadqb qb 0 10f

* Noise copy: evaluation phase, drains held at the bias through chokes, inputs on their coupling capacitors
Vnoisen noise_source_n 0 0.9
Vdiffnoise noise_source_p noise_source_n dc 0 ac 1
xnoisep1 noise_source_p noise_p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xnoisep2 noise_source_p noise_p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xnoisen1 noise_source_n noise_n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xnoisen2 noise_source_n noise_n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
Cwirenp noise_p 0 2f
Cwirenn noise_n 0 2f
Vcommon common_level 0 {common}
Rbiasp noise_p common_level 1g
Rbiasn noise_n common_level 1g
xnoise noise_p noise_n vdd vdd 0 vcm noise_q noise_qb vdd 0 comparator
Vhold hold_node 0 {hold}
Lholdp hold_node xnoise.drain_p {choke}
Lholdn hold_node xnoise.drain_n {choke}
Cloadnq noise_q 0 10f
Cloadnqb noise_qb 0 10f

* Reset copy: inputs on their coupling capacitors to an AC ground, reset switches on
Vquiet quiet 0 dc 0.9 ac 1
xresetp1 quiet reset_p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xresetp2 quiet reset_p sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
Cwirerp reset_p 0 2f
xresetn1 quiet reset_n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
xresetn2 quiet reset_n sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1
Cwirern reset_n 0 2f
xreset reset_p reset_n 0 vdd vdd vcm reset_q reset_qb vdd 0 comparator
Cloadrq reset_q 0 10f
Cloadrqb reset_qb 0 10f

.csparam strobe={strobe}
.csparam vsupply={vdd}

.control
set num_threads=1

* ngspice has no periodic noise analysis, so the figures below are an estimate. The first stage
* integrates its input-referred noise until the latch takes over after a time T, which weights the
* density by sinc(pi f T) squared. The reset switches leave kT/C on each input independently.

* Find the integration time, the drain level where the latch takes over, and the coupling
tran 5p 9n
let n = length(time)
let index = vector(n)
let half = vsupply/2
let mark = (time gt strobe - 0.5n) * (v(clk) gt half)
let i = vecmin(index + 1e9*(1 - mark))
let start = time[i]
let latch = (v(xtiming.latch_p) + v(xtiming.latch_n))/2
let mark = (time gt start) * (latch gt vsupply/4)
let j = vecmin(index + 1e9*(1 - mark))
let span = time[j] - start
let handover = (v(xtiming.drain_p)[j] + v(xtiming.drain_n)[j])/2
let middle = vecmin(index + 1e9*(1 - (time ge start + span/2)))
let level = (v(inp)[middle] + v(inn)[middle])/2
let bias = (vsupply + handover)/2
let before = vecmin(index + 1e9*(1 - (time ge 4.4n)))
let after = vecmin(index + 1e9*(1 - (time ge strobe - 0.1n)))
let ratio = ((v(inp)[after] - v(inn)[after]) - (v(inp)[before] - v(inn)[before]))/10m
set span = $&span
set bias = $&bias
set level = $&level
set ratio = $&ratio
let ps = span*1e12
echo integration_ps = $&ps
echo bias_drain_v = $bias
echo bias_input_v = $level
echo coupling = $ratio

* Take the input-referred density of the first stage at that bias
alterparam hold = $bias
alterparam common = $level
alterparam choke = 1G
reset

* Switch to the sparse solver, because noise does not run under KLU
option sparse
noise v(xnoise.drain_p, xnoise.drain_n) Vdiffnoise lin 4000 5meg 20g
setplot noise1
let f = frequency
let x = pi*f*$span
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2
let step = f[1] - f[0]
let variance = mean(density*weight)*length(f)*step
let stage = sqrt(variance)*$ratio*1e6
let white = inoise_spectrum[length(f)/2]*$ratio*1e9
echo stage_density_nv = $&white
echo stage_noise_uv_rms = $&stage
set stage = $&stage

* Take the noise that the input reset leaves on one input
noise v(reset_p) Vquiet dec 20 1k 1t 1
setplot noise4
let single = onoise_total
let sampled = sqrt(2)*single*1e6
echo reset_noise_uv_rms = $&sampled

* Add the two as independent differential noise
let total = sqrt($stage^2 + sampled^2)
echo noise_uv_rms = $&total
* log the simulation cost
rusage time totiter traniter tranpoints
.endc
.end
