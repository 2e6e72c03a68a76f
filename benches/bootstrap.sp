* needle-interp bootstrapped sampling switch alone
.include ../build/netlist/bootstrap_switch.spice
.include ../build/netlist/cal_switch.spice
.include ../build/netlist/bank_line.spice

* Five tracking periods at 0.5 to 1.3 V, each with a 100 uA step drawn from b for the on-resistance,
* then two hold periods in which a swings over the full scale, up and then down, after sampling 0.9 V.
* The switch is on from 1.2 ns after each period starts to 12.7 ns, as the clock generator drives it.
.param period=25n edge=0.1n on=1.2n off=12.7n probe=100u

* A 1 Tohm shunt on every node gives the boosted gate a DC path for the operating point
.options rshunt=1e12 reltol=1e-4

* drive the supply and common mode
vsupply vdd 0 {vdd}
vcmsrc cmsrc 0 0.9
rcm cmsrc vcm 10

* drive a through 50 ohm and the cal switch in series, as at the macro's input pins
vin insrc 0 pwl(0 0.9 {period+0.5n} 0.9 {period+1n} 0.5 {2*period+0.5n} 0.5 {2*period+1n} 0.7
+ {3*period+0.5n} 0.7 {3*period+1n} 0.9 {4*period+0.5n} 0.9 {4*period+1n} 1.1 {5*period+0.5n} 1.1
+ {5*period+1n} 1.3 {6*period+0.5n} 1.3 {6*period+1n} 0.9
+ {6*period+14n} 0.9 {6*period+15n} 0.6 {6*period+19n} 0.6 {6*period+20n} 1.2
+ {7*period+0.5n} 1.2 {7*period+1n} 0.9
+ {7*period+14n} 0.9 {7*period+15n} 1.2 {7*period+19n} 1.2 {7*period+20n} 0.6)
rin insrc inp 50
vinn innsrc 0 0.9
rinn innsrc inn 50
xcal inp inn 0 vcm a ain vdd 0 cal_switch
cwa a 0 100f
cwain ain 0 100f

* Clock drivers sized as the clock generator's last stage, from inputs with 0.1 ns edges. Each line
* carries its 80 fF of wire and about 4 fF (en) or 10 fF (enb) of gate for each of nine more switches.
vclk clk 0 pulse(0 {vdd} {on} {edge} {edge} {off-on-edge} {period})
vclkb clkb 0 pulse({vdd} 0 {on} {edge} {edge} {off-on-edge} {period})
xdrvenn en clkb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.064 nrs=0.064 sa=0 sb=0 sd=0
xdrvenp en clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.032 nrs=0.032 sa=0 sb=0 sd=0
xdrvenbn enb clk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.064 nrs=0.064 sa=0 sb=0 sd=0
xdrvenbp enb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.032 nrs=0.032 sa=0 sb=0 sd=0
cwen en 0 116f
cwenb enb 0 170f

* place the switch under test
xdut a en enb b vdd 0 bootstrap_switch

* Load b as in a fine unit with 67 units of Cs, the 30 fF line and the bank's 16 gates on that line, all
* off. The stage-1 reset holds the top plate at vcm while tracking and lets go at the clock's fall, 0.2 ns
* before the switch opens, as in the clock generator. The rest of the top plate's 270 fF (preamp
* gates, resets, trim slice and wire) is the 93 fF estimate beside it.
xcs plate b sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=67 m=67
vrst rstsrc 0 pulse(0 {vdd} {on} {edge} {edge} {off-on-edge-0.2n} {period})
rrst rstsrc rst 100
xreset plate rst vcm 0 sky130_fd_pr__nfet_03v3_nvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0
cplate plate 0 93f
cwb b 0 30f
xline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm
+ b rnline vdd 0 bank_line
cwrn rnline 0 30f
rrn rnline vcm 1g

* draw 100 uA from b in the second half of each tracking period
iprobe b 0 pwl(0 0 {period+7n} 0 {period+7.1n} {probe} {period+12n} {probe} {period+12.1n} 0
+ {2*period+7n} 0 {2*period+7.1n} {probe} {2*period+12n} {probe} {2*period+12.1n} 0
+ {3*period+7n} 0 {3*period+7.1n} {probe} {3*period+12n} {probe} {3*period+12.1n} 0
+ {4*period+7n} 0 {4*period+7.1n} {probe} {4*period+12n} {probe} {4*period+12.1n} 0
+ {5*period+7n} 0 {5*period+7.1n} {probe} {5*period+12n} {probe} {5*period+12.1n} 0)

.control
set num_threads=1
save a b en plate xdut.gate xdut.top xdut.bottom
tran 20p 200n
let drop = v(a) - v(b)
let failures = 0
let vddval = @vsupply[dc]
let periodval = 25n

* measure on-resistance from the drop across the switch without and with the probe current
let ronmax = 0
let level = 1
while level < 6
  let quiet = level * periodval + 6.9n
  let loaded = level * periodval + 11.9n
  let dropquiet = 1e30
  let droploaded = 1e30
  meas tran dropquiet find drop at=$&quiet
  meas tran droploaded find drop at=$&loaded
  if dropquiet > 1e29 | droploaded > 1e29
    let failures = failures + 1
  end
  let ron = (droploaded - dropquiet) / 100u
  let inputlevel = 0.3 + 0.2 * level
  echo "ron at $&inputlevel V: $&ron ohm"
  if ron > ronmax
    let ronmax = ron
  end
  let level = level + 1
end

* Split time by the channel. The switch counts as on while the gate stands above the lower of a and b,
* where the channel or its depletion layer takes the gate-to-substrate voltage off the oxide, and as
* off otherwise. Edges count in whichever state the gate is in, so their overshoot is judged too.
let gate = v(xdut.gate)
let lower = (v(a) lt v(b)) * v(a) + (v(a) ge v(b)) * v(b)
let on = gate gt lower
let off = 1 - on
let stress = abs(gate - v(a))
let gate_a_on = vecmax(stress * on)
let gate_a_off = vecmax(stress * off)
let stress = abs(gate - v(b))
let gate_b_on = vecmax(stress * on)
let gate_b_off = vecmax(stress * off)
let stress = abs(gate - v(xdut.bottom))
let gate_bottom_on = vecmax(stress * on)
let gate_bottom_off = vecmax(stress * off)
let stress = abs(gate - v(xdut.top))
let gate_top_on = vecmax(stress * on)
let gate_top_off = vecmax(stress * off)
let stress = abs(gate)
let gate_sub_on = vecmax(stress * on)
let gate_sub_off = vecmax(stress * off)

* check the split in the middle of a track and of a hold
let onmid = -1
let offmid = -1
meas tran onmid find on at=131n
meas tran offmid find on at=144n
if onmid < 0.5 | offmid > 0.5 | offmid < 0
  let failures = failures + 1
end

* take the largest over the supply in each state, leaving out the substrate while on
let worst = vector(4)
let worst[0] = gate_a_on
let worst[1] = gate_b_on
let worst[2] = gate_bottom_on
let worst[3] = gate_top_on
let gate_on_over_supply = vecmax(worst) - vddval
let worst = vector(5)
let worst[0] = gate_a_off
let worst[1] = gate_b_off
let worst[2] = gate_bottom_off
let worst[3] = gate_top_off
let worst[4] = gate_sub_off
let gate_off_over_supply = vecmax(worst) - vddval

* take the feed-through of each full-scale swing of a onto the held b
let feedmax = 0
foreach start 6 7
  let before = $start * periodval + 18.5n
  let after = $start * periodval + 24.5n
  let abefore = 1e30
  let aafter = 1e30
  let bbefore = 1e30
  let bafter = 1e30
  meas tran abefore find v(a) at=$&before
  meas tran aafter find v(a) at=$&after
  meas tran bbefore find v(b) at=$&before
  meas tran bafter find v(b) at=$&after
  if abefore > 1e29 | aafter > 1e29 | bbefore > 1e29 | bafter > 1e29
    let failures = failures + 1
  end
  let feed = abs((bafter - bbefore) / (aafter - abefore))
  echo "swing $&abefore to $&aafter V: b moves $&bbefore to $&bafter V"
  if feed > feedmax
    let feedmax = feed
  end
end

* scale the figures and print them
let ron_max_kohm = ronmax / 1000
let feedthrough_db = 20 * log10(feedmax)
let feedthrough_lsb = 2 * 0.6 * feedmax / (1.2 / 256)
if failures > 0
  echo "measurement failures: $&failures"
else
  echo "ron_max_kohm = $&ron_max_kohm"
  echo "gate_a_on_v = $&gate_a_on"
  echo "gate_a_off_v = $&gate_a_off"
  echo "gate_b_on_v = $&gate_b_on"
  echo "gate_b_off_v = $&gate_b_off"
  echo "gate_bottom_on_v = $&gate_bottom_on"
  echo "gate_bottom_off_v = $&gate_bottom_off"
  echo "gate_top_on_v = $&gate_top_on"
  echo "gate_top_off_v = $&gate_top_off"
  echo "gate_sub_on_v = $&gate_sub_on"
  echo "gate_sub_off_v = $&gate_sub_off"
  echo "gate_on_over_supply_v = $&gate_on_over_supply"
  echo "gate_off_over_supply_v = $&gate_off_over_supply"
  echo "feedthrough_db = $&feedthrough_db"
  echo "feedthrough_lsb = $&feedthrough_lsb"
  echo "supply_v = $&vddval"
end

* log the simulation cost
rusage time totiter traniter tranpoints
quit
.endc
.end
