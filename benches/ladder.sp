ladder taps against the ideal division
.include build/netlist/ladder.spice
.include build/netlist/bank_select.spice
.include build/netlist/bank_line.spice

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
xselecta one one one one one one one one zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero one one one one one one one one sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selba0 selba1 selba2 selba3 selba4 selba5 selba6 selba7 selba8 selba9 selba10 selba11 selba12 selba13 selba14 selba15 vdd 0 bank_select
xlinea0 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selba0 selba1 selba2 selba3 selba4 selba5 selba6 selba7 selba8 selba9 selba10 selba11 selba12 selba13 selba14 selba15 vrefn tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 vrefp tap34 tap32 tap30 tap28 tap26 tap24 tap22 tap20 tap18 tap16 tap14 tap12 tap10 tap8 tap6 rpa0 rna0 vdd 0 bank_line
xlinea1 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selba0 selba1 selba2 selba3 selba4 selba5 selba6 selba7 selba8 selba9 selba10 selba11 selba12 selba13 selba14 selba15 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap35 tap33 tap31 tap29 tap27 tap25 tap23 tap21 tap19 tap17 tap15 tap13 tap11 tap9 tap7 tap5 rpa1 rna1 vdd 0 bank_line
xlinea2 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selba0 selba1 selba2 selba3 selba4 selba5 selba6 selba7 selba8 selba9 selba10 selba11 selba12 selba13 selba14 selba15 tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 tap32 tap34 tap32 tap30 tap28 tap26 tap24 tap22 tap20 tap18 tap16 tap14 tap12 tap10 tap8 tap6 tap4 rpa2 rna2 vdd 0 bank_line
xlinea3 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selba0 selba1 selba2 selba3 selba4 selba5 selba6 selba7 selba8 selba9 selba10 selba11 selba12 selba13 selba14 selba15 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap33 tap31 tap29 tap27 tap25 tap23 tap21 tap19 tap17 tap15 tap13 tap11 tap9 tap7 tap5 tap3 rpa3 rna3 vdd 0 bank_line
xlinea4 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 sela8 sela9 sela10 sela11 sela12 sela13 sela14 sela15 selba0 selba1 selba2 selba3 selba4 selba5 selba6 selba7 selba8 selba9 selba10 selba11 selba12 selba13 selba14 selba15 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 tap32 tap34 tap32 tap30 tap28 tap26 tap24 tap22 tap20 tap18 tap16 tap14 tap12 tap10 tap8 tap6 tap4 tap2 rpa4 rna4 vdd 0 bank_line
xselectb one one one one one one one one zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero one one one one one one one zero selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selbb0 selbb1 selbb2 selbb3 selbb4 selbb5 selbb6 selbb7 selbb8 selbb9 selbb10 selbb11 selbb12 selbb13 selbb14 selbb15 vdd 0 bank_select
xlineb0 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selbb0 selbb1 selbb2 selbb3 selbb4 selbb5 selbb6 selbb7 selbb8 selbb9 selbb10 selbb11 selbb12 selbb13 selbb14 selbb15 vrefn tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 vrefp tap34 tap32 tap30 tap28 tap26 tap24 tap22 tap20 tap18 tap16 tap14 tap12 tap10 tap8 tap6 rpb0 rnb0 vdd 0 bank_line
xlineb1 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selbb0 selbb1 selbb2 selbb3 selbb4 selbb5 selbb6 selbb7 selbb8 selbb9 selbb10 selbb11 selbb12 selbb13 selbb14 selbb15 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap35 tap33 tap31 tap29 tap27 tap25 tap23 tap21 tap19 tap17 tap15 tap13 tap11 tap9 tap7 tap5 rpb1 rnb1 vdd 0 bank_line
xlineb2 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selbb0 selbb1 selbb2 selbb3 selbb4 selbb5 selbb6 selbb7 selbb8 selbb9 selbb10 selbb11 selbb12 selbb13 selbb14 selbb15 tap2 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 tap32 tap34 tap32 tap30 tap28 tap26 tap24 tap22 tap20 tap18 tap16 tap14 tap12 tap10 tap8 tap6 tap4 rpb2 rnb2 vdd 0 bank_line
xlineb3 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selbb0 selbb1 selbb2 selbb3 selbb4 selbb5 selbb6 selbb7 selbb8 selbb9 selbb10 selbb11 selbb12 selbb13 selbb14 selbb15 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap33 tap31 tap29 tap27 tap25 tap23 tap21 tap19 tap17 tap15 tap13 tap11 tap9 tap7 tap5 tap3 rpb3 rnb3 vdd 0 bank_line
xlineb4 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selbb0 selbb1 selbb2 selbb3 selbb4 selbb5 selbb6 selbb7 selbb8 selbb9 selbb10 selbb11 selbb12 selbb13 selbb14 selbb15 tap4 tap6 tap8 tap10 tap12 tap14 tap16 tap18 tap20 tap22 tap24 tap26 tap28 tap30 tap32 tap34 tap32 tap30 tap28 tap26 tap24 tap22 tap20 tap18 tap16 tap14 tap12 tap10 tap8 tap6 tap4 tap2 rpb4 rnb4 vdd 0 bank_line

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
* log the simulation cost
rusage time totiter traniter tranpoints
.endc
.end
