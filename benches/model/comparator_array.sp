Model comparator offset: an array of separately drawn comparators at the pins
.include HEADER
.include NETLIST

* Mismatch is on in this deck alone: the command includes a copy of the corner header with
* MC_MM_SWITCH set to 1 and the seed left at the header's fixed value, so every comparator below,
* being its own instance, takes its own draw. Each one is driven as in the fine channel: a source with
* the 15 kohm output resistance of a stage-3 preamp, two coupling capacitors a side, its input reset
* released 1.1 ns after a clock rise and its strobe at the next rise. A bisection over the differential
* level x_k of each comparator's own source finds its trip point, and a line through the pin levels of
* its steps gives its coupling. A comparator still at an end of the range after the search fails the run.
* The SR latch starts undefined at the operating point; starting every latch in either state moved the
* trips by 0.03 mV on average (ss_hot, schematic), and 1 ns print steps moved none by more than one
* bisection step against 0.1 ns.
.param edge=0.1n release=1n level_on={release+0.9n} strobe_on={release+23.9n} read={strobe_on+1.5n}
.param range=30m

* one comparator of the array with its coupling network
.subckt array_cell x window rstc clk clkb vcm pin_p pin_n q qb vdd vss
bp source_p 0 v=0.9+0.5*v(x)*v(window)
bn source_n 0 v=0.9-0.5*v(x)*v(window)
rp source_p preamp_p 15k
rn source_n preamp_n 15k
cwpp preamp_p vss 5f
cwpn preamp_n vss 5f
xcp1 pin_p preamp_p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcp2 pin_p preamp_p sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcn1 pin_n preamp_n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
xcn2 pin_n preamp_n sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
cwinp pin_p vss 2f
cwinn pin_n vss 2f
xcmp pin_p pin_n clk clkb rstc vcm q qb vdd vss comparator
cwq q vss 5f
cwqb qb vss 5f
.ends array_cell

* supply, common mode, reset and strobe with 0.1 ns edges
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm_s 0 0.9
rcm vcm_s vcm 2
vrstc rstc 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
vclk clk 0 pwl(0 0 {strobe_on} 0 {strobe_on+edge} {vdd})
vclkb clkb 0 pwl(0 {vdd} {strobe_on} {vdd} {strobe_on+edge} 0)
vwindow window 0 pwl(0 0 {level_on} 0 {level_on+edge} 1)

* the array: a level source and a cell for each comparator
vx1 x1 0 dc 0
xcell1 x1 window rstc clk clkb vcm pinp1 pinn1 q1 qb1 vdd vss array_cell
vx2 x2 0 dc 0
xcell2 x2 window rstc clk clkb vcm pinp2 pinn2 q2 qb2 vdd vss array_cell
vx3 x3 0 dc 0
xcell3 x3 window rstc clk clkb vcm pinp3 pinn3 q3 qb3 vdd vss array_cell
vx4 x4 0 dc 0
xcell4 x4 window rstc clk clkb vcm pinp4 pinn4 q4 qb4 vdd vss array_cell
vx5 x5 0 dc 0
xcell5 x5 window rstc clk clkb vcm pinp5 pinn5 q5 qb5 vdd vss array_cell
vx6 x6 0 dc 0
xcell6 x6 window rstc clk clkb vcm pinp6 pinn6 q6 qb6 vdd vss array_cell
vx7 x7 0 dc 0
xcell7 x7 window rstc clk clkb vcm pinp7 pinn7 q7 qb7 vdd vss array_cell
vx8 x8 0 dc 0
xcell8 x8 window rstc clk clkb vcm pinp8 pinn8 q8 qb8 vdd vss array_cell
vx9 x9 0 dc 0
xcell9 x9 window rstc clk clkb vcm pinp9 pinn9 q9 qb9 vdd vss array_cell
vx10 x10 0 dc 0
xcell10 x10 window rstc clk clkb vcm pinp10 pinn10 q10 qb10 vdd vss array_cell
vx11 x11 0 dc 0
xcell11 x11 window rstc clk clkb vcm pinp11 pinn11 q11 qb11 vdd vss array_cell
vx12 x12 0 dc 0
xcell12 x12 window rstc clk clkb vcm pinp12 pinn12 q12 qb12 vdd vss array_cell
vx13 x13 0 dc 0
xcell13 x13 window rstc clk clkb vcm pinp13 pinn13 q13 qb13 vdd vss array_cell
vx14 x14 0 dc 0
xcell14 x14 window rstc clk clkb vcm pinp14 pinn14 q14 qb14 vdd vss array_cell
vx15 x15 0 dc 0
xcell15 x15 window rstc clk clkb vcm pinp15 pinn15 q15 qb15 vdd vss array_cell
vx16 x16 0 dc 0
xcell16 x16 window rstc clk clkb vcm pinp16 pinn16 q16 qb16 vdd vss array_cell
vx17 x17 0 dc 0
xcell17 x17 window rstc clk clkb vcm pinp17 pinn17 q17 qb17 vdd vss array_cell
vx18 x18 0 dc 0
xcell18 x18 window rstc clk clkb vcm pinp18 pinn18 q18 qb18 vdd vss array_cell
vx19 x19 0 dc 0
xcell19 x19 window rstc clk clkb vcm pinp19 pinn19 q19 qb19 vdd vss array_cell
vx20 x20 0 dc 0
xcell20 x20 window rstc clk clkb vcm pinp20 pinn20 q20 qb20 vdd vss array_cell
vx21 x21 0 dc 0
xcell21 x21 window rstc clk clkb vcm pinp21 pinn21 q21 qb21 vdd vss array_cell
vx22 x22 0 dc 0
xcell22 x22 window rstc clk clkb vcm pinp22 pinn22 q22 qb22 vdd vss array_cell
vx23 x23 0 dc 0
xcell23 x23 window rstc clk clkb vcm pinp23 pinn23 q23 qb23 vdd vss array_cell
vx24 x24 0 dc 0
xcell24 x24 window rstc clk clkb vcm pinp24 pinn24 q24 qb24 vdd vss array_cell
vx25 x25 0 dc 0
xcell25 x25 window rstc clk clkb vcm pinp25 pinn25 q25 qb25 vdd vss array_cell
vx26 x26 0 dc 0
xcell26 x26 window rstc clk clkb vcm pinp26 pinn26 q26 qb26 vdd vss array_cell
vx27 x27 0 dc 0
xcell27 x27 window rstc clk clkb vcm pinp27 pinn27 q27 qb27 vdd vss array_cell
vx28 x28 0 dc 0
xcell28 x28 window rstc clk clkb vcm pinp28 pinn28 q28 qb28 vdd vss array_cell
vx29 x29 0 dc 0
xcell29 x29 window rstc clk clkb vcm pinp29 pinn29 q29 qb29 vdd vss array_cell
vx30 x30 0 dc 0
xcell30 x30 window rstc clk clkb vcm pinp30 pinn30 q30 qb30 vdd vss array_cell
vx31 x31 0 dc 0
xcell31 x31 window rstc clk clkb vcm pinp31 pinn31 q31 qb31 vdd vss array_cell
vx32 x32 0 dc 0
xcell32 x32 window rstc clk clkb vcm pinp32 pinn32 q32 qb32 vdd vss array_cell
vx33 x33 0 dc 0
xcell33 x33 window rstc clk clkb vcm pinp33 pinn33 q33 qb33 vdd vss array_cell
vx34 x34 0 dc 0
xcell34 x34 window rstc clk clkb vcm pinp34 pinn34 q34 qb34 vdd vss array_cell
vx35 x35 0 dc 0
xcell35 x35 window rstc clk clkb vcm pinp35 pinn35 q35 qb35 vdd vss array_cell
vx36 x36 0 dc 0
xcell36 x36 window rstc clk clkb vcm pinp36 pinn36 q36 qb36 vdd vss array_cell
vx37 x37 0 dc 0
xcell37 x37 window rstc clk clkb vcm pinp37 pinn37 q37 qb37 vdd vss array_cell
vx38 x38 0 dc 0
xcell38 x38 window rstc clk clkb vcm pinp38 pinn38 q38 qb38 vdd vss array_cell
vx39 x39 0 dc 0
xcell39 x39 window rstc clk clkb vcm pinp39 pinn39 q39 qb39 vdd vss array_cell
vx40 x40 0 dc 0
xcell40 x40 window rstc clk clkb vcm pinp40 pinn40 q40 qb40 vdd vss array_cell
vx41 x41 0 dc 0
xcell41 x41 window rstc clk clkb vcm pinp41 pinn41 q41 qb41 vdd vss array_cell
vx42 x42 0 dc 0
xcell42 x42 window rstc clk clkb vcm pinp42 pinn42 q42 qb42 vdd vss array_cell
vx43 x43 0 dc 0
xcell43 x43 window rstc clk clkb vcm pinp43 pinn43 q43 qb43 vdd vss array_cell
vx44 x44 0 dc 0
xcell44 x44 window rstc clk clkb vcm pinp44 pinn44 q44 qb44 vdd vss array_cell
vx45 x45 0 dc 0
xcell45 x45 window rstc clk clkb vcm pinp45 pinn45 q45 qb45 vdd vss array_cell
vx46 x46 0 dc 0
xcell46 x46 window rstc clk clkb vcm pinp46 pinn46 q46 qb46 vdd vss array_cell
vx47 x47 0 dc 0
xcell47 x47 window rstc clk clkb vcm pinp47 pinn47 q47 qb47 vdd vss array_cell
vx48 x48 0 dc 0
xcell48 x48 window rstc clk clkb vcm pinp48 pinn48 q48 qb48 vdd vss array_cell
vx49 x49 0 dc 0
xcell49 x49 window rstc clk clkb vcm pinp49 pinn49 q49 qb49 vdd vss array_cell
vx50 x50 0 dc 0
xcell50 x50 window rstc clk clkb vcm pinp50 pinn50 q50 qb50 vdd vss array_cell
vx51 x51 0 dc 0
xcell51 x51 window rstc clk clkb vcm pinp51 pinn51 q51 qb51 vdd vss array_cell
vx52 x52 0 dc 0
xcell52 x52 window rstc clk clkb vcm pinp52 pinn52 q52 qb52 vdd vss array_cell
vx53 x53 0 dc 0
xcell53 x53 window rstc clk clkb vcm pinp53 pinn53 q53 qb53 vdd vss array_cell
vx54 x54 0 dc 0
xcell54 x54 window rstc clk clkb vcm pinp54 pinn54 q54 qb54 vdd vss array_cell
vx55 x55 0 dc 0
xcell55 x55 window rstc clk clkb vcm pinp55 pinn55 q55 qb55 vdd vss array_cell
vx56 x56 0 dc 0
xcell56 x56 window rstc clk clkb vcm pinp56 pinn56 q56 qb56 vdd vss array_cell
vx57 x57 0 dc 0
xcell57 x57 window rstc clk clkb vcm pinp57 pinn57 q57 qb57 vdd vss array_cell
vx58 x58 0 dc 0
xcell58 x58 window rstc clk clkb vcm pinp58 pinn58 q58 qb58 vdd vss array_cell
vx59 x59 0 dc 0
xcell59 x59 window rstc clk clkb vcm pinp59 pinn59 q59 qb59 vdd vss array_cell
vx60 x60 0 dc 0
xcell60 x60 window rstc clk clkb vcm pinp60 pinn60 q60 qb60 vdd vss array_cell
vx61 x61 0 dc 0
xcell61 x61 window rstc clk clkb vcm pinp61 pinn61 q61 qb61 vdd vss array_cell
vx62 x62 0 dc 0
xcell62 x62 window rstc clk clkb vcm pinp62 pinn62 q62 qb62 vdd vss array_cell
vx63 x63 0 dc 0
xcell63 x63 window rstc clk clkb vcm pinp63 pinn63 q63 qb63 vdd vss array_cell
vx64 x64 0 dc 0
xcell64 x64 window rstc clk clkb vcm pinp64 pinn64 q64 qb64 vdd vss array_cell

.options klu
.save q1 qb1 pinp1 pinn1 q2 qb2 pinp2 pinn2 q3 qb3 pinp3 pinn3 q4 qb4 pinp4 pinn4 q5 qb5 pinp5 pinn5 q6 qb6
+ pinp6 pinn6 q7 qb7 pinp7 pinn7 q8 qb8 pinp8 pinn8 q9 qb9 pinp9 pinn9 q10 qb10 pinp10 pinn10 q11 qb11 pinp11
+ pinn11 q12 qb12 pinp12 pinn12 q13 qb13 pinp13 pinn13 q14 qb14 pinp14 pinn14 q15 qb15 pinp15 pinn15 q16 qb16
+ pinp16 pinn16 q17 qb17 pinp17 pinn17 q18 qb18 pinp18 pinn18 q19 qb19 pinp19 pinn19 q20 qb20 pinp20 pinn20
+ q21 qb21 pinp21 pinn21 q22 qb22 pinp22 pinn22 q23 qb23 pinp23 pinn23 q24 qb24 pinp24 pinn24 q25 qb25 pinp25
+ pinn25 q26 qb26 pinp26 pinn26 q27 qb27 pinp27 pinn27 q28 qb28 pinp28 pinn28 q29 qb29 pinp29 pinn29 q30 qb30
+ pinp30 pinn30 q31 qb31 pinp31 pinn31 q32 qb32 pinp32 pinn32 q33 qb33 pinp33 pinn33 q34 qb34 pinp34 pinn34
+ q35 qb35 pinp35 pinn35 q36 qb36 pinp36 pinn36 q37 qb37 pinp37 pinn37 q38 qb38 pinp38 pinn38 q39 qb39 pinp39
+ pinn39 q40 qb40 pinp40 pinn40 q41 qb41 pinp41 pinn41 q42 qb42 pinp42 pinn42 q43 qb43 pinp43 pinn43 q44 qb44
+ pinp44 pinn44 q45 qb45 pinp45 pinn45 q46 qb46 pinp46 pinn46 q47 qb47 pinp47 pinn47 q48 qb48 pinp48 pinn48
+ q49 qb49 pinp49 pinn49 q50 qb50 pinp50 pinn50 q51 qb51 pinp51 pinn51 q52 qb52 pinp52 pinn52 q53 qb53 pinp53
+ pinn53 q54 qb54 pinp54 pinn54 q55 qb55 pinp55 pinn55 q56 qb56 pinp56 pinn56 q57 qb57 pinp57 pinn57 q58 qb58
+ pinp58 pinn58 q59 qb59 pinp59 pinn59 q60 qb60 pinp60 pinn60 q61 qb61 pinp61 pinn61 q62 qb62 pinp62 pinn62
+ q63 qb63 pinp63 pinn63 q64 qb64 pinp64 pinn64
.csparam count=64
.csparam range={range}
.csparam read={read}
.csparam sense={strobe_on-0.1n}

.control
set num_threads=1

* Bisect every comparator at once over the range, and fit each coupling to the pin levels of every step
let lower = vector(count)*0 - range
let upper = vector(count)*0 + range
let sum_x = vector(count)*0
let sum_xx = vector(count)*0
let sum_p = vector(count)*0
let sum_xp = vector(count)*0
let steps = 0
repeat 8
  let k = 0
  while k < count
    let index = k + 1
    let value = (lower[k] + upper[k])/2
    alter vx$&index dc = $&value
    let k = k + 1
  end
  tran 1n $&read
  let n = length(time)
  let at = vecmin(vector(n) + 1e9*(time lt sense))
  let k = 0
  while k < count
    let index = k + 1
    let middle = (lower[k] + upper[k])/2
    let pins = v(pinp$&index)[at] - v(pinn$&index)[at]
    let sum_x[k] = sum_x[k] + middle
    let sum_xx[k] = sum_xx[k] + middle*middle
    let sum_p[k] = sum_p[k] + pins
    let sum_xp[k] = sum_xp[k] + middle*pins
    let high = v(q$&index)[n-1] gt v(qb$&index)[n-1]
    let upper[k] = high*middle + (1 - high)*upper[k]
    let lower[k] = (1 - high)*middle + high*lower[k]
    let k = k + 1
  end
  let steps = steps + 1
end

* Print each comparator's trip level, its coupling and whether it tripped at an end of the range
echo bench_count = $&count
let k = 0
while k < count
  let index = k + 1
  let trip = (lower[k] + upper[k])/2*1000
  let coupling = (steps*sum_xp[k] - sum_x[k]*sum_p[k])/(steps*sum_xx[k] - sum_x[k]*sum_x[k])
  let bad = (lower[k] le -range) + (upper[k] ge range)
  echo comparator_$&index = $&trip $&coupling $&bad
  let k = k + 1
end
rusage time totiter traniter tranpoints
.endc
