ladder taps against the ideal division
.include build/netlist/ladder.spice
.include build/netlist/select_bank.spice

* drive supplies and references through their source resistance
vsupply vdd 0 {vdd}
vrefpsrc refp 0 1.2375
vrefnsrc refn 0 0.5625
vcmsrc cm 0 0.9
rrefp refp vrefp 2
rrefn refn vrefn 2
rcm cm vcm 2

* set thermometer levels for segment 8
rone vdd one 1k
rzero zero 0 1k

xladder vrefp vrefn vcm tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 0 ladder

* load the taps with both banks, one of them on segment 8
xbanka one one one one one one one one zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero one one one one one one one one vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 vrefp rpa0 rpa1 rpa2 rpa3 rpa4 rna0 rna1 rna2 rna3 rna4 vdd 0 select_bank
xbankb one one one one one one one one zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero one one one one one one one zero vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 vrefp rpb0 rpb1 rpb2 rpb3 rpb4 rnb0 rnb1 rnb2 rnb3 rnb4 vdd 0 select_bank

.control
set num_threads=1
op

* collect the taps, tap0 and tap36 being the ladder ends
let tap = vector(37)
let tap[0] = v(vrefn)
let tap[36] = v(vrefp)
let k = 1
while k < 36
  let tap[k] = v(tap$&k)
  let k = k + 1
end

* compare with the ideal division between the ladder ends
let lsb = 4.6875e-3
let index = vector(37)
let ideal = tap[0] + (tap[36] - tap[0]) * index / 36
let error = tap - ideal
let single = vecmax(abs(error)) / lsb
let mirror = vector(37)
let k = 0
while k < 37
  let mirror[k] = error[36 - k]
  let k = k + 1
end
let tap_error_lsb = vecmax(abs(error - mirror)) / lsb
let step_min_mv = vecmin(tap[1,36] - tap[0,35]) * 1e3
let step_max_mv = vecmax(tap[1,36] - tap[0,35]) * 1e3

* sum current and power over the three reference pins
let current = -i(vrefpsrc)
let ladder_current_ua = current * 1e6
let ladder_power_uw = (v(vrefp) * current - v(vcm) * i(vcmsrc) - v(vrefn) * i(vrefnsrc)) * 1e6
let drop_mv = (1.2375 - v(vrefp)) * 1e3
let ladder_kohm = (v(vrefp) - v(vrefn)) / current / 1e3
let midpoint_current_ua = -i(vcmsrc) * 1e6

echo "tap_error_lsb = $&tap_error_lsb"
echo "tap_error_single_lsb = $&single"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "ladder_kohm = $&ladder_kohm"
echo "ladder_current_ua = $&ladder_current_ua"
echo "ladder_power_uw = $&ladder_power_uw"
echo "reference_drop_mv = $&drop_mv"
echo "midpoint_current_ua = $&midpoint_current_ua"
.endc
.end
