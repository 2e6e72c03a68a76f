reference switches, bootstrap switch and cal switch
.include build/netlist/bootstrap_switch.spice
.include build/netlist/cal_switch.spice
.include build/netlist/bank_select.spice
.include build/netlist/bank_line.spice
.include build/netlist/ladder.spice

* step gmin the classic way, the dynamic stepping stalls on the idle bank
.options gminsteps=10

* A 1 Tohm shunt on every node gives the bootstrap switches' boosted gates a DC path: without it an
* operating point at ff_cold fell back to a pseudo-transient that did not finish within the time-out.
.options rshunt=1e12

* drive supplies, references and the far plates of the sampling capacitors
vsupply vdd 0 {vdd}
vcmsrc cmsrc 0 0.9
rcm cmsrc vcm 10
vplate plate 0 0.9
vrefpsrc refpsrc 0 1.2375
vrefnsrc refnsrc 0 0.5625
rrefp refpsrc t36 2
rrefn refnsrc t0 2
xladder t36 t0 vcm t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 0 ladder

* step the thermometer code while the bank is off
vclow clow 0 pwl(0 {vdd} 80.5n {vdd} 80.6n 0)
vchigh chigh 0 pwl(0 0 40.5n 0 40.6n {vdd} 80.5n {vdd} 80.6n 0)
vcblow cblow 0 pwl(0 0 80.5n 0 80.6n {vdd})
vcbhigh cbhigh 0 pwl(0 {vdd} 40.5n {vdd} 40.6n 0 80.5n 0 80.6n {vdd})
rc0 clow c0 1k
rcb0 cblow cb0 1k
rc1 clow c1 1k
rcb1 cblow cb1 1k
rc2 clow c2 1k
rcb2 cblow cb2 1k
rc3 clow c3 1k
rcb3 cblow cb3 1k
rc4 clow c4 1k
rcb4 cblow cb4 1k
rc5 clow c5 1k
rcb5 cblow cb5 1k
rc6 clow c6 1k
rcb6 cblow cb6 1k
rc7 clow c7 1k
rcb7 cblow cb7 1k
rc8 chigh c8 1k
rcb8 cbhigh cb8 1k
rc9 chigh c9 1k
rcb9 cbhigh cb9 1k
rc10 chigh c10 1k
rcb10 cbhigh cb10 1k
rc11 chigh c11 1k
rcb11 cbhigh cb11 1k
rc12 chigh c12 1k
rcb12 cbhigh cb12 1k
rc13 chigh c13 1k
rcb13 cbhigh cb13 1k
rc14 chigh c14 1k
rcb14 cbhigh cb14 1k

* enable the bank after each sampling edge, or hold it on for the resistance test
venbank enbank0 0 pwl(0 0 15n 0 15.1n {vdd} 38n {vdd} 38.1n 0 55n 0 55.1n {vdd} 78n {vdd} 78.1n 0 95n 0 95.1n {vdd} 118n {vdd} 118.1n 0)
venbias enbank1 enbank0 dc 0
renbank enbank1 enbank 200

* track the opposite extreme before each event
vtrack track0 0 pwl(0 0.6 80.2n 0.6 81.2n 1.2)
rtrack track0 track 50
vens ens0 0 pwl(0 0 1n 0 1.08n {vdd} 12.62n {vdd} 12.7n 0 41n 0 41.08n {vdd} 52.62n {vdd} 52.7n 0 81n 0 81.08n {vdd} 92.62n {vdd} 92.7n 0)
venbs enbs0 0 pwl(0 {vdd} 1n {vdd} 1.08n 0 12.62n 0 12.7n {vdd} 41n {vdd} 41.08n 0 52.62n 0 52.7n {vdd} 81n {vdd} 81.08n 0 92.62n 0 92.7n {vdd})
rens ens0 ens 100
renbs enbs0 enbs 100

* load line rp4 with a 180 fF sampling capacitor and its input switch
xselect c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 enbank sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vdd 0 bank_select
xline0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 t0 t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t36 t34 t32 t30 t28 t26 t24 t22 t20 t18 t16 t14 t12 t10 t8 t6 rp0b rn0b vdd 0 bank_line
xline1 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 t35 t33 t31 t29 t27 t25 t23 t21 t19 t17 t15 t13 t11 t9 t7 t5 rp1b rn1b vdd 0 bank_line
xline2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32 t34 t32 t30 t28 t26 t24 t22 t20 t18 t16 t14 t12 t10 t8 t6 t4 rp2b rn2b vdd 0 bank_line
xline3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 t33 t33 t31 t29 t27 t25 t23 t21 t19 t17 t15 t13 t11 t9 t7 t5 t3 rp3b rn3b vdd 0 bank_line
xline4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 t32 t34 t32 t30 t28 t26 t24 t22 t20 t18 t16 t14 t12 t10 t8 t6 t4 t2 rp4b rn4b vdd 0 bank_line
xcsrp4 plate rp4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=67 m=67
xbsrp4 track ens enbs rp4 vdd 0 bootstrap_switch

* sense, load and force each line for the static tests
vsenserp0 rp0 rp0b 0
itestrp0 0 rp0 dc 0
vforcerp0 forcerp0 0 dc 0.9
rforcerp0 forcerp0 rp0 1e9
vsenserp1 rp1 rp1b 0
itestrp1 0 rp1 dc 0
vforcerp1 forcerp1 0 dc 0.9
rforcerp1 forcerp1 rp1 1e9
vsenserp2 rp2 rp2b 0
itestrp2 0 rp2 dc 0
vforcerp2 forcerp2 0 dc 0.9
rforcerp2 forcerp2 rp2 1e9
vsenserp3 rp3 rp3b 0
itestrp3 0 rp3 dc 0
vforcerp3 forcerp3 0 dc 0.9
rforcerp3 forcerp3 rp3 1e9
vsenserp4 rp4 rp4b 0
itestrp4 0 rp4 dc 0
vforcerp4 forcerp4 0 dc 0.9
rforcerp4 forcerp4 rp4 1e9
vsensern0 rn0 rn0b 0
itestrn0 0 rn0 dc 0
vforcern0 forcern0 0 dc 0.9
rforcern0 forcern0 rn0 1e9
vsensern1 rn1 rn1b 0
itestrn1 0 rn1 dc 0
vforcern1 forcern1 0 dc 0.9
rforcern1 forcern1 rn1 1e9
vsensern2 rn2 rn2b 0
itestrn2 0 rn2 dc 0
vforcern2 forcern2 0 dc 0.9
rforcern2 forcern2 rn2 1e9
vsensern3 rn3 rn3b 0
itestrn3 0 rn3 dc 0
vforcern3 forcern3 0 dc 0.9
rforcern3 forcern3 rn3 1e9
vsensern4 rn4 rn4b 0
itestrn4 0 rn4 dc 0
vforcern4 forcern4 0 dc 0.9
rforcern4 forcern4 rn4 1e9

* drive a full-scale sine through 50 ohm a side
vsinepdc sinepdc 0 dc 0.9
vsinendc sinendc 0 dc 0.9
vsinep sinep sinepdc sin(0 0.3 8.125e+06)
vsinen sinen sinendc sin(0 -0.3 8.125e+06)

* short the lines of one cal switch, loaded as by the sampling network
rcalp sinep calresp 50
rcaln sinen calresn 50
rcalhigh vdd calhigh 1k
xcalres calresp calresn calhigh vcm calresip calresin vdd 0 cal_switch
xcalresloadp calresip 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2 m=2
xcalresloadn calresin 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2 m=2

* pass the sine through the other cal switch to the sampling switches
rsigp sinep sigp 50
rsign sinen sign 50
rcallow callow 0 1k
xcalsig sigp sign callow vcm sigip sigin vdd 0 cal_switch
itestcalp 0 sigip dc 0
itestcaln 0 sigin dc 0
xsigloadp sigip 0 sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=2 m=2
xsigloadn sigin 0 sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=2 m=2

* clock the sampling switches so 16 samples hold 3 input periods
vclocken clocken0 0 pulse(0 {vdd} 1.2n 80p 80p 10.4585n 23.0769n)
vclockenb clockenb0 0 pulse({vdd} 0 1.2n 80p 80p 10.4585n 23.0769n)
rclocken clocken0 clocken 100
rclockenb clockenb0 clockenb 100
xbdp sigip clocken clockenb bdp vdd 0 bootstrap_switch
xbdn sigin clocken clockenb bdn vdd 0 bootstrap_switch
xcsdp plate bdp sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=67 m=67
xcsdn plate bdn sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=67 m=67
xbdc sigip clocken clockenb bdc vdd 0 bootstrap_switch
xcsdc plate bdc sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=18 m=18

* give the held nodes an operating point, 1 Gohm droops 10 uV in a hold
rbleedbdp bdp plate 1e9
rbleedbdn bdn plate 1e9
rbleedbdc bdc plate 1e9

* hold two sampling switches on fixed levels for the on-resistance
vronlow ronlowsrc 0 0.6
rronlow ronlowsrc ronlowa 50
xbronlow ronlowa clocken clockenb ronlowb vdd 0 bootstrap_switch
xcsronlow plate ronlowb sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=67 m=67
rronloadlow ronlowb 0 10k
vronhigh ronhighsrc 0 1.2
rronhigh ronhighsrc ronhigha 50
xbronhigh ronhigha clocken clockenb ronhighb vdd 0 bootstrap_switch
xcsronhigh plate ronhighb sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=67 m=67
rronloadhigh ronhighb 0 10k

.control
set num_threads=1
let failures = 0
let vddval = @vsupply[dc]
let halfvdd = vddval / 2
let ronmax = 0
let leakmax = 0
let calron0p6 = 0
let calron0p9 = 0
let calron1p2 = 0

* measure bank on-resistance with every tap at one level, first segment selected
alter venbias dc = vddval
alter itestrp0 dc = 1u
alter itestrp1 dc = 1u
alter itestrp2 dc = 1u
alter itestrp3 dc = 1u
alter itestrp4 dc = 1u
alter itestrn0 dc = 1u
alter itestrn1 dc = 1u
alter itestrn2 dc = 1u
alter itestrn3 dc = 1u
alter itestrn4 dc = 1u
alter vrefpsrc dc = 0.5
alter vrefnsrc dc = 0.5
alter vcmsrc dc = 0.5
op
let ron = (v(rp0) - v(t16)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn0) - v(t20)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp1) - v(t17)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn1) - v(t19)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp2) - v(t18)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn2) - v(t18)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp3) - v(t19)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn3) - v(t17)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp4) - v(t20)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn4) - v(t16)) / 1u
if ron > ronmax
  let ronmax = ron
end
destroy all
alter vrefpsrc dc = 0.9
alter vrefnsrc dc = 0.9
alter vcmsrc dc = 0.9
op
let ron = (v(rp0) - v(t16)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn0) - v(t20)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp1) - v(t17)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn1) - v(t19)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp2) - v(t18)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn2) - v(t18)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp3) - v(t19)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn3) - v(t17)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp4) - v(t20)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn4) - v(t16)) / 1u
if ron > ronmax
  let ronmax = ron
end
destroy all
alter vrefpsrc dc = 1.25
alter vrefnsrc dc = 1.25
alter vcmsrc dc = 1.25
op
let ron = (v(rp0) - v(t16)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn0) - v(t20)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp1) - v(t17)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn1) - v(t19)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp2) - v(t18)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn2) - v(t18)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp3) - v(t19)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn3) - v(t17)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rp4) - v(t20)) / 1u
if ron > ronmax
  let ronmax = ron
end
let ron = (v(rn4) - v(t16)) / 1u
if ron > ronmax
  let ronmax = ron
end
destroy all
alter venbias dc = 0
alter itestrp0 dc = 0
alter itestrp1 dc = 0
alter itestrp2 dc = 0
alter itestrp3 dc = 0
alter itestrp4 dc = 0
alter itestrn0 dc = 0
alter itestrn1 dc = 0
alter itestrn2 dc = 0
alter itestrn3 dc = 0
alter itestrn4 dc = 0
alter vrefpsrc dc = 1.2375
alter vrefnsrc dc = 0.5625
alter vcmsrc dc = 0.9

* measure bank leakage with the lines held at the input extremes
alter rforcerp0 = 1
alter rforcerp1 = 1
alter rforcerp2 = 1
alter rforcerp3 = 1
alter rforcerp4 = 1
alter rforcern0 = 1
alter rforcern1 = 1
alter rforcern2 = 1
alter rforcern3 = 1
alter rforcern4 = 1
alter vforcerp0 dc = 1.2
alter vforcerp1 dc = 1.2
alter vforcerp2 dc = 1.2
alter vforcerp3 dc = 1.2
alter vforcerp4 dc = 1.2
alter vforcern0 dc = 0.6
alter vforcern1 dc = 0.6
alter vforcern2 dc = 0.6
alter vforcern3 dc = 0.6
alter vforcern4 dc = 0.6
op
let leak = abs(i(vsenserp0))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsenserp1))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsenserp2))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsenserp3))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsenserp4))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern0))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern1))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern2))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern3))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern4))
if leak > leakmax
  let leakmax = leak
end
destroy all
alter vforcerp0 dc = 0.6
alter vforcerp1 dc = 0.6
alter vforcerp2 dc = 0.6
alter vforcerp3 dc = 0.6
alter vforcerp4 dc = 0.6
alter vforcern0 dc = 1.2
alter vforcern1 dc = 1.2
alter vforcern2 dc = 1.2
alter vforcern3 dc = 1.2
alter vforcern4 dc = 1.2
op
let leak = abs(i(vsenserp0))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsenserp1))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsenserp2))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsenserp3))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsenserp4))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern0))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern1))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern2))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern3))
if leak > leakmax
  let leakmax = leak
end
let leak = abs(i(vsensern4))
if leak > leakmax
  let leakmax = leak
end
destroy all
alter rforcerp0 = 1e9
alter rforcerp1 = 1e9
alter rforcerp2 = 1e9
alter rforcerp3 = 1e9
alter rforcerp4 = 1e9
alter rforcern0 = 1e9
alter rforcern1 = 1e9
alter rforcern2 = 1e9
alter rforcern3 = 1e9
alter rforcern4 = 1e9

* measure cal series resistance, 100 uA drawn from each side
alter itestcalp dc = -100u
alter itestcaln dc = -100u
alter vsinepdc dc = 0.6
alter vsinendc dc = 0.6
op
let calronp = abs(v(sigp) - v(sigip)) / 100u
let calronn = abs(v(sign) - v(sigin)) / 100u
if calronp > calron0p6
  let calron0p6 = calronp
end
if calronn > calron0p6
  let calron0p6 = calronn
end
destroy all
alter vsinepdc dc = 0.9
alter vsinendc dc = 0.9
op
let calronp = abs(v(sigp) - v(sigip)) / 100u
let calronn = abs(v(sign) - v(sigin)) / 100u
if calronp > calron0p9
  let calron0p9 = calronp
end
if calronn > calron0p9
  let calron0p9 = calronn
end
destroy all
alter vsinepdc dc = 1.2
alter vsinendc dc = 1.2
op
let calronp = abs(v(sigp) - v(sigip)) / 100u
let calronn = abs(v(sign) - v(sigin)) / 100u
if calronp > calron1p2
  let calron1p2 = calronp
end
if calronn > calron1p2
  let calron1p2 = calronn
end
destroy all
alter itestcalp dc = 0
alter itestcaln dc = 0
alter vsinepdc dc = 0.9
alter vsinendc dc = 0.9

* run with a tolerance fine enough for harmonics near -90 dBc
option reltol=1e-5
tran 0.5n 416.385n
if length(time) < 100
  let failures = failures + 1
end

* settle the line after each bank enable, against its own final value
let settlemax = 0
let taperrmax = 0
let tenable = -1
meas tran tenable when v(enbank)=$&halfvdd rise=1 from=0n to=20n
if tenable < 0
  let failures = failures + 1
end
let final = 1e30
meas tran final find v(rp4) at=37.5n
if final > 1e29
  let failures = failures + 1
end
let tapnow = 1e30
meas tran tapnow find v(t20) at=37.5n
if tapnow > 1e29
  let failures = failures + 1
end
let gap = abs(final - tapnow)
if gap > taperrmax
  let taperrmax = gap
end
let distance = abs(v(rp4) - final)
let tlast = -1
meas tran tlast when distance=0.00047 cross=last from=15n to=37.5n
if tlast < 0
  let failures = failures + 1
end
let settle = tlast - tenable
if settle > settlemax
  let settlemax = settle
end
let tenable = -1
meas tran tenable when v(enbank)=$&halfvdd rise=1 from=40n to=60n
if tenable < 0
  let failures = failures + 1
end
let final = 1e30
meas tran final find v(rp4) at=77.5n
if final > 1e29
  let failures = failures + 1
end
let tapnow = 1e30
meas tran tapnow find v(t34) at=77.5n
if tapnow > 1e29
  let failures = failures + 1
end
let gap = abs(final - tapnow)
if gap > taperrmax
  let taperrmax = gap
end
let distance = abs(v(rp4) - final)
let tlast = -1
meas tran tlast when distance=0.00047 cross=last from=55n to=77.5n
if tlast < 0
  let failures = failures + 1
end
let settle = tlast - tenable
if settle > settlemax
  let settlemax = settle
end
let tenable = -1
meas tran tenable when v(enbank)=$&halfvdd rise=1 from=80n to=100n
if tenable < 0
  let failures = failures + 1
end
let final = 1e30
meas tran final find v(rp4) at=117.5n
if final > 1e29
  let failures = failures + 1
end
let tapnow = 1e30
meas tran tapnow find v(t4) at=117.5n
if tapnow > 1e29
  let failures = failures + 1
end
let gap = abs(final - tapnow)
if gap > taperrmax
  let taperrmax = gap
end
let distance = abs(v(rp4) - final)
let tlast = -1
meas tran tlast when distance=0.00047 cross=last from=95n to=117.5n
if tlast < 0
  let failures = failures + 1
end
let settle = tlast - tenable
if settle > settlemax
  let settlemax = settle
end

* time the bank turn-off of the first event, from en to the later of sel and selb
let tdisable = -1
let tselfall = -1
let tselbrise = -1
meas tran tdisable when v(enbank)=$&halfvdd fall=1 from=30n to=40n
meas tran tselfall when v(sel8)=$&halfvdd fall=1 from=30n to=40n
meas tran tselbrise when v(selb8)=$&halfvdd rise=1 from=30n to=40n
if tdisable < 0 | tselfall < 0 | tselbrise < 0
  let failures = failures + 1
end
let bankoff = tselfall - tdisable
let bankoffb = tselbrise - tdisable
if bankoffb > bankoff
  let bankoff = bankoffb
end

* read the sampling switch on-resistance near the end of a track phase
let levellowa = 1e30
meas tran levellowa find v(ronlowa) at=34.315n
if levellowa > 1e29
  let failures = failures + 1
end
let levellowb = 1e30
meas tran levellowb find v(ronlowb) at=34.315n
if levellowb > 1e29
  let failures = failures + 1
end
let levelhigha = 1e30
meas tran levelhigha find v(ronhigha) at=34.315n
if levelhigha > 1e29
  let failures = failures + 1
end
let levelhighb = 1e30
meas tran levelhighb find v(ronhighb) at=34.315n
if levelhighb > 1e29
  let failures = failures + 1
end
let bootronlow = (levellowa - levellowb) / (levellowb / 10k)
let bootronhigh = (levelhigha - levelhighb) / (levelhighb / 10k)
let bootronmax = bootronlow
if bootronhigh > bootronmax
  let bootronmax = bootronhigh
end
let leakerror = leakmax * (bootronmax + 250)

* split time into settled on and off phases and the 0.5 ns after each clock edge
let phase = time - 23.0769n * floor(time / 23.0769n)
let edge = (phase lt 1.78n) + (phase gt 11.7385n) * (phase lt 12.2385n)
let settled = 1 - edge

* find the largest gate-source and gate-drain voltage of each sampling switch device
let vgsmax = 0
let vgdmax = 0
let vgsedge = 0
let vgdedge = 0
let vgs = abs(v(xbdp.gate) - v(bdp))
let vgd = abs(v(xbdp.gate) - v(sigip))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbdp.gate) - v(xbdp.bottom))
let vgd = abs(v(xbdp.gate) - v(sigip))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(vdd) - v(xbdp.stack))
let vgd = abs(v(vdd) - v(xbdp.gate))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clockenb) - 0)
let vgd = abs(v(clockenb) - v(xbdp.stack))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clockenb) - 0)
let vgd = abs(v(clockenb) - v(xbdp.bottom))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbdp.gate) - v(xbdp.top))
let vgd = abs(v(xbdp.gate) - v(vdd))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbdp.drive) - v(xbdp.top))
let vgd = abs(v(xbdp.drive) - v(xbdp.gate))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clocken) - v(vdd))
let vgd = abs(v(clocken) - v(xbdp.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbdp.gate) - v(xbdp.bottom))
let vgd = abs(v(xbdp.gate) - v(xbdp.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clocken) - v(xbdp.bottom))
let vgd = abs(v(clocken) - v(xbdp.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronhigh.gate) - v(ronhighb))
let vgd = abs(v(xbronhigh.gate) - v(ronhigha))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronhigh.gate) - v(xbronhigh.bottom))
let vgd = abs(v(xbronhigh.gate) - v(ronhigha))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(vdd) - v(xbronhigh.stack))
let vgd = abs(v(vdd) - v(xbronhigh.gate))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clockenb) - 0)
let vgd = abs(v(clockenb) - v(xbronhigh.stack))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clockenb) - 0)
let vgd = abs(v(clockenb) - v(xbronhigh.bottom))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronhigh.gate) - v(xbronhigh.top))
let vgd = abs(v(xbronhigh.gate) - v(vdd))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronhigh.drive) - v(xbronhigh.top))
let vgd = abs(v(xbronhigh.drive) - v(xbronhigh.gate))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clocken) - v(vdd))
let vgd = abs(v(clocken) - v(xbronhigh.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronhigh.gate) - v(xbronhigh.bottom))
let vgd = abs(v(xbronhigh.gate) - v(xbronhigh.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clocken) - v(xbronhigh.bottom))
let vgd = abs(v(clocken) - v(xbronhigh.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronlow.gate) - v(ronlowb))
let vgd = abs(v(xbronlow.gate) - v(ronlowa))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronlow.gate) - v(xbronlow.bottom))
let vgd = abs(v(xbronlow.gate) - v(ronlowa))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(vdd) - v(xbronlow.stack))
let vgd = abs(v(vdd) - v(xbronlow.gate))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clockenb) - 0)
let vgd = abs(v(clockenb) - v(xbronlow.stack))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clockenb) - 0)
let vgd = abs(v(clockenb) - v(xbronlow.bottom))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronlow.gate) - v(xbronlow.top))
let vgd = abs(v(xbronlow.gate) - v(vdd))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronlow.drive) - v(xbronlow.top))
let vgd = abs(v(xbronlow.drive) - v(xbronlow.gate))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clocken) - v(vdd))
let vgd = abs(v(clocken) - v(xbronlow.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(xbronlow.gate) - v(xbronlow.bottom))
let vgd = abs(v(xbronlow.gate) - v(xbronlow.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end
let vgs = abs(v(clocken) - v(xbronlow.bottom))
let vgd = abs(v(clocken) - v(xbronlow.drive))
let worst = vecmax(vgs * settled)
if worst > vgsmax
  let vgsmax = worst
end
let worst = vecmax(vgd * settled)
if worst > vgdmax
  let vgdmax = worst
end
let worst = vecmax(vgs)
if worst > vgsedge
  let vgsedge = worst
end
let worst = vecmax(vgd)
if worst > vgdedge
  let vgdedge = worst
end

* take the cal short residue after the first 20 ns, differential against the sine and common mode against vcm
let residue = abs(v(calresip) - v(calresin))
let residuecm = abs((v(calresip) + v(calresin)) / 2 - v(vcm))
let calresidue = 1e30
meas tran calresidue max residue from=20n to=416.385n
if calresidue > 1e29
  let failures = failures + 1
end
let calresiduecm = 1e30
meas tran calresiduecm max residuecm from=20n to=416.385n
if calresiduecm > 1e29
  let failures = failures + 1
end

* take 16 held differential samples, three input periods, and their spectrum
let held = v(bdp) - v(bdn)
let samples = vector(16)
let k = 0
while k < 16
  let tk = 23.0769n * (k + 2) + 17.7385n
  let value = 1e30
  meas tran value find held at=$&tk
  if value > 1e29
    let failures = failures + 1
  end
  let samples[k] = value
  let k = k + 1
end
let index = vector(16)
let angle = 2 * pi * 3 * index / 16
let fundamental = mean(samples * cos(angle))^2 + mean(samples * sin(angle))^2
let harmonics = 0
foreach h 2 3 4 5 6 7 8
  let harmonics = harmonics + mean(samples * cos($h * angle))^2 + mean(samples * sin($h * angle))^2
end
let thd = 10 * log10(harmonics / fundamental)
let amplitude = 2 * sqrt(fundamental)
if amplitude < 0.5
  let failures = failures + 1
end

* compare the turn-off of the 180 fF and 50 fF loads on one input line
let overdrivefine = v(xbdp.gate) - v(sigip)
let overdrivecoarse = v(xbdc.gate) - v(sigip)
let skewmax = 0
let k = 2
while k < 18
  let from = 23.0769n * k + 11.2385n
  let to = 23.0769n * k + 12.2385n
  let offfine = -1
  let offcoarse = -1
  meas tran offfine when overdrivefine=0.5 fall=1 from=$&from to=$&to
  meas tran offcoarse when overdrivecoarse=0.5 fall=1 from=$&from to=$&to
  if offfine < 0 | offcoarse < 0
    let failures = failures + 1
  end
  let skew = abs(offfine - offcoarse)
  if skew > skewmax
    let skewmax = skew
  end
  let k = k + 1
end

* scale the figures and print only what was measured
let ron_max_kohm = ronmax / 1000
let line_settle_ns = settlemax * 1e9
let line_tap_error_uv = taperrmax * 1e6
let bank_leak_na = leakmax * 1e9
let bank_leak_error_uv = leakerror * 1e6
let boot_turnoff_skew_ps = skewmax * 1e12
let bank_off_ns = bankoff * 1e9
let cal_residue_mv = calresidue * 1e3
let cal_residue_cm_mv = calresiduecm * 1e3
if failures > 0
  echo "measurement failures: $&failures"
else
  echo "ron_max_kohm = $&ron_max_kohm"
  echo "line_settle_ns = $&line_settle_ns"
  echo "line_tap_error_uv = $&line_tap_error_uv"
  echo "bank_leak_na = $&bank_leak_na"
  echo "bank_leak_error_uv = $&bank_leak_error_uv"
  echo "bank_off_ns = $&bank_off_ns"
  echo "boot_ron_0p6_ohm = $&bootronlow"
  echo "boot_ron_1p2_ohm = $&bootronhigh"
  echo "boot_vgs_max = $&vgsmax"
  echo "boot_vgd_max = $&vgdmax"
  echo "boot_vgs_edge_max = $&vgsedge"
  echo "boot_vgd_edge_max = $&vgdedge"
  echo "boot_thd_dbc = $&thd"
  echo "boot_turnoff_skew_ps = $&boot_turnoff_skew_ps"
  echo "cal_ron_0p6_ohm = $&calron0p6"
  echo "cal_ron_0p9_ohm = $&calron0p9"
  echo "cal_ron_1p2_ohm = $&calron1p2"
  echo "cal_residue_mv = $&cal_residue_mv"
  echo "cal_residue_cm_mv = $&cal_residue_cm_mv"
  echo "supply_v = $&vddval"
end
* log the simulation cost
rusage time totiter traniter tranpoints
.endc
.end
