Model noise estimates: comparator input noise and the sampling capacitance
.include HEADER
.include NETLIST
.include ROOT/netlist/fine_unit.spice

* ngspice has no periodic noise analysis, so both figures are estimates. The comparator's first stage
* integrates its input-referred noise for a time T before the latch takes over, which weights the
* density by sinc(pi f T) squared; its input reset leaves kT/C on each input. The sampling noise is
* kT/C of the capacitance between a fine unit's top and bottom plates, found here with an AC source.
.param hold=1.2 common=0.8 choke=1n strobe=6n

* supplies and common mode
vdd vdd 0 {vdd}
vcm vcm_s 0 0.9
rcm vcm_s vcm 100

* timing copy: one 10 mV decision through the coupling network with 60 ps edges
vclk clk_s 0 pulse(0 {vdd} {strobe} 60p 60p 3n 20n)
rclk clk_s clk 1k
cclk clk 0 20f
vclkb clkb_s 0 pulse({vdd} 0 {strobe} 60p 60p 3n 20n)
rclkb clkb_s clkb 1k
cclkb clkb 0 20f
vrst rst_s 0 pwl(0 {vdd} 4n {vdd} 4.06n 0)
rrst rst_s rst 1k
crst rst 0 20f
vstep step 0 pwl(0 0 4.5n 0 5n 10m)
bsourcep source_p 0 v=0.9+v(step)/2
bsourcen source_n 0 v=0.9-v(step)/2
rpreampp source_p preamp_p 15k
rpreampn source_n preamp_n 15k
cwpp preamp_p 0 5f
cwpn preamp_n 0 5f
xcp1 inp preamp_p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcp2 inp preamp_p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcn1 inn preamp_n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcn2 inn preamp_n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
cwinp inp 0 2f
cwinn inn 0 2f
xtiming inp inn clk clkb rst vcm q qb vdd 0 comparator
cq q 0 10f
cqb qb 0 10f

* noise copy: first stage evaluating, its drains held at the handover level through chokes
vnoisen noise_source_n 0 0.9
vdiffnoise noise_source_p noise_source_n dc 0 ac 1
xnp1 noise_p noise_source_p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xnp2 noise_p noise_source_p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xnn1 noise_n noise_source_n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xnn2 noise_n noise_source_n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
cwnp noise_p 0 2f
cwnn noise_n 0 2f
vcommon common_level 0 {common}
rbiasp noise_p common_level 1g
rbiasn noise_n common_level 1g
xnoise noise_p noise_n vdd vdd 0 vcm noise_q noise_qb vdd 0 comparator
vhold hold_level 0 {hold}
lholdp hold_level xnoise.drain_p {choke}
lholdn hold_level xnoise.drain_n {choke}
cnq noise_q 0 10f
cnqb noise_qb 0 10f

* reset copy: inputs on their coupling capacitors to an AC ground, reset switches on
vquiet quiet 0 dc 0.9 ac 1
xrp1 reset_p quiet sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xrp2 reset_p quiet sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xrn1 reset_n quiet sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xrn2 reset_n quiet sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
cwrp reset_p 0 2f
cwrn reset_n 0 2f
xreset reset_p reset_n 0 vdd vdd vcm reset_q reset_qb vdd 0 comparator
crq reset_q 0 10f
crqb reset_qb 0 10f

* sampling copy: a fine unit with its switches and reset off, its top plate held through a 0 V source
* and its bottom plate driven by the AC source, so that the source's current gives the capacitance
vplates plates 0 0.9
vbottom bottom 0 dc 0.9 ac 1
vtop top_s 0 0.9
vsense top_s top 0
xunit vcm vcm bottom bottom_n 0 vdd plates plates plates plates plates plates plates plates plates plates
+ top top_n 0 vcm vdd 0 fine_unit
rbottom_n bottom_n vcm 1k
rtop_n top_n vcm 1g

.csparam strobe={strobe}
.csparam supply={vdd}

.control
set num_threads=1

* Find the integration time, the drain level at the handover, the input level and the coupling
tran 5p 9n
let n = length(time)
let index = vector(n)
let half = supply/2
let start = time[vecmin(index + 1e9*(1 - (time gt strobe - 0.5n)*(v(clk) gt half)))]
let latch = (v(xtiming.latch_p) + v(xtiming.latch_n))/2
let j = vecmin(index + 1e9*(1 - (time gt start)*(latch gt supply/4)))
let span = time[j] - start
let handover = (v(xtiming.drain_p)[j] + v(xtiming.drain_n)[j])/2
let middle = vecmin(index + 1e9*(1 - (time ge start + span/2)))
let level = (v(inp)[middle] + v(inn)[middle])/2
let bias = (supply + handover)/2
let before = vecmin(index + 1e9*(1 - (time ge 4.4n)))
let after = vecmin(index + 1e9*(1 - (time ge strobe - 0.1n)))
let ratio = ((v(inp)[after] - v(inn)[after]) - (v(inp)[before] - v(inn)[before]))/10m
set span = $&span
set bias = $&bias
set level = $&level
set ratio = $&ratio
let ps = span*1e12
echo integration_ps = $&ps
echo coupling = $ratio

* Take the first stage's input-referred noise at that bias; KLU breaks .noise, so use the sparse solver
alterparam hold = $bias
alterparam common = $level
alterparam choke = 1G
reset
option sparse
noise v(xnoise.drain_p, xnoise.drain_n) vdiffnoise lin 4000 5meg 20g
setplot noise1
let f = frequency
let x = pi*f*$span
let weight = (sin(x)/x)^2
let variance = mean(inoise_spectrum^2*weight)*length(f)*(f[1] - f[0])
let stage = sqrt(variance)*$ratio*1e6
echo stage_noise_uv = $&stage
set stage = $&stage

* Take the noise that the input reset leaves on one input
noise v(reset_p) vquiet dec 20 1k 1t 1
setplot noise4
let sampled = sqrt(2)*onoise_total*1e6
echo reset_noise_uv = $&sampled

* Add the two as independent differential noise
let total = sqrt($stage^2 + sampled^2)
echo comparator_noise_uv = $&total

* Measure the sampling capacitance at 1 MHz
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vsense)))/(2*pi*1meg)*1e15
echo sampling_capacitance_ff = $&capacitance
rusage time totiter traniter tranpoints
.endc
