v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -84 -340 84 -340 {}
L 4 -84 340 84 340 {}
L 4 -84 -340 -84 340 {}
L 4 84 -340 84 340 {}
B 5 -106.5 -322.5 -101.5 -317.5 {name=c0 dir=in}
L 4 -104 -320 -84 -320 {}
T {c0} -79 -326 0 0 0.2 0.2 {}
B 5 -106.5 -302.5 -101.5 -297.5 {name=c1 dir=in}
L 4 -104 -300 -84 -300 {}
T {c1} -79 -306 0 0 0.2 0.2 {}
B 5 -106.5 -282.5 -101.5 -277.5 {name=c2 dir=in}
L 4 -104 -280 -84 -280 {}
T {c2} -79 -286 0 0 0.2 0.2 {}
B 5 -106.5 -262.5 -101.5 -257.5 {name=c3 dir=in}
L 4 -104 -260 -84 -260 {}
T {c3} -79 -266 0 0 0.2 0.2 {}
B 5 -106.5 -242.5 -101.5 -237.5 {name=c4 dir=in}
L 4 -104 -240 -84 -240 {}
T {c4} -79 -246 0 0 0.2 0.2 {}
B 5 -106.5 -222.5 -101.5 -217.5 {name=c5 dir=in}
L 4 -104 -220 -84 -220 {}
T {c5} -79 -226 0 0 0.2 0.2 {}
B 5 -106.5 -202.5 -101.5 -197.5 {name=c6 dir=in}
L 4 -104 -200 -84 -200 {}
T {c6} -79 -206 0 0 0.2 0.2 {}
B 5 -106.5 -182.5 -101.5 -177.5 {name=c7 dir=in}
L 4 -104 -180 -84 -180 {}
T {c7} -79 -186 0 0 0.2 0.2 {}
B 5 -106.5 -162.5 -101.5 -157.5 {name=c8 dir=in}
L 4 -104 -160 -84 -160 {}
T {c8} -79 -166 0 0 0.2 0.2 {}
B 5 -106.5 -142.5 -101.5 -137.5 {name=c9 dir=in}
L 4 -104 -140 -84 -140 {}
T {c9} -79 -146 0 0 0.2 0.2 {}
B 5 -106.5 -122.5 -101.5 -117.5 {name=c10 dir=in}
L 4 -104 -120 -84 -120 {}
T {c10} -79 -126 0 0 0.2 0.2 {}
B 5 -106.5 -102.5 -101.5 -97.5 {name=c11 dir=in}
L 4 -104 -100 -84 -100 {}
T {c11} -79 -106 0 0 0.2 0.2 {}
B 5 -106.5 -82.5 -101.5 -77.5 {name=c12 dir=in}
L 4 -104 -80 -84 -80 {}
T {c12} -79 -86 0 0 0.2 0.2 {}
B 5 -106.5 -62.5 -101.5 -57.5 {name=c13 dir=in}
L 4 -104 -60 -84 -60 {}
T {c13} -79 -66 0 0 0.2 0.2 {}
B 5 -106.5 -42.5 -101.5 -37.5 {name=c14 dir=in}
L 4 -104 -40 -84 -40 {}
T {c14} -79 -46 0 0 0.2 0.2 {}
B 5 -106.5 -22.5 -101.5 -17.5 {name=cb0 dir=in}
L 4 -104 -20 -84 -20 {}
T {cb0} -79 -26 0 0 0.2 0.2 {}
B 5 -106.5 -2.5 -101.5 2.5 {name=cb1 dir=in}
L 4 -104 0 -84 0 {}
T {cb1} -79 -6 0 0 0.2 0.2 {}
B 5 -106.5 17.5 -101.5 22.5 {name=cb2 dir=in}
L 4 -104 20 -84 20 {}
T {cb2} -79 14 0 0 0.2 0.2 {}
B 5 -106.5 37.5 -101.5 42.5 {name=cb3 dir=in}
L 4 -104 40 -84 40 {}
T {cb3} -79 34 0 0 0.2 0.2 {}
B 5 -106.5 57.5 -101.5 62.5 {name=cb4 dir=in}
L 4 -104 60 -84 60 {}
T {cb4} -79 54 0 0 0.2 0.2 {}
B 5 -106.5 77.5 -101.5 82.5 {name=cb5 dir=in}
L 4 -104 80 -84 80 {}
T {cb5} -79 74 0 0 0.2 0.2 {}
B 5 -106.5 97.5 -101.5 102.5 {name=cb6 dir=in}
L 4 -104 100 -84 100 {}
T {cb6} -79 94 0 0 0.2 0.2 {}
B 5 -106.5 117.5 -101.5 122.5 {name=cb7 dir=in}
L 4 -104 120 -84 120 {}
T {cb7} -79 114 0 0 0.2 0.2 {}
B 5 -106.5 137.5 -101.5 142.5 {name=cb8 dir=in}
L 4 -104 140 -84 140 {}
T {cb8} -79 134 0 0 0.2 0.2 {}
B 5 -106.5 157.5 -101.5 162.5 {name=cb9 dir=in}
L 4 -104 160 -84 160 {}
T {cb9} -79 154 0 0 0.2 0.2 {}
B 5 -106.5 177.5 -101.5 182.5 {name=cb10 dir=in}
L 4 -104 180 -84 180 {}
T {cb10} -79 174 0 0 0.2 0.2 {}
B 5 -106.5 197.5 -101.5 202.5 {name=cb11 dir=in}
L 4 -104 200 -84 200 {}
T {cb11} -79 194 0 0 0.2 0.2 {}
B 5 -106.5 217.5 -101.5 222.5 {name=cb12 dir=in}
L 4 -104 220 -84 220 {}
T {cb12} -79 214 0 0 0.2 0.2 {}
B 5 -106.5 237.5 -101.5 242.5 {name=cb13 dir=in}
L 4 -104 240 -84 240 {}
T {cb13} -79 234 0 0 0.2 0.2 {}
B 5 -106.5 257.5 -101.5 262.5 {name=cb14 dir=in}
L 4 -104 260 -84 260 {}
T {cb14} -79 254 0 0 0.2 0.2 {}
B 5 -106.5 277.5 -101.5 282.5 {name=en dir=in}
L 4 -104 280 -84 280 {}
T {en} -79 274 0 0 0.2 0.2 {}
B 5 101.5 -322.5 106.5 -317.5 {name=sel0 dir=out}
L 4 84 -320 104 -320 {}
T {sel0} 79 -326 0 1 0.2 0.2 {}
B 5 101.5 -302.5 106.5 -297.5 {name=sel1 dir=out}
L 4 84 -300 104 -300 {}
T {sel1} 79 -306 0 1 0.2 0.2 {}
B 5 101.5 -282.5 106.5 -277.5 {name=sel2 dir=out}
L 4 84 -280 104 -280 {}
T {sel2} 79 -286 0 1 0.2 0.2 {}
B 5 101.5 -262.5 106.5 -257.5 {name=sel3 dir=out}
L 4 84 -260 104 -260 {}
T {sel3} 79 -266 0 1 0.2 0.2 {}
B 5 101.5 -242.5 106.5 -237.5 {name=sel4 dir=out}
L 4 84 -240 104 -240 {}
T {sel4} 79 -246 0 1 0.2 0.2 {}
B 5 101.5 -222.5 106.5 -217.5 {name=sel5 dir=out}
L 4 84 -220 104 -220 {}
T {sel5} 79 -226 0 1 0.2 0.2 {}
B 5 101.5 -202.5 106.5 -197.5 {name=sel6 dir=out}
L 4 84 -200 104 -200 {}
T {sel6} 79 -206 0 1 0.2 0.2 {}
B 5 101.5 -182.5 106.5 -177.5 {name=sel7 dir=out}
L 4 84 -180 104 -180 {}
T {sel7} 79 -186 0 1 0.2 0.2 {}
B 5 101.5 -162.5 106.5 -157.5 {name=sel8 dir=out}
L 4 84 -160 104 -160 {}
T {sel8} 79 -166 0 1 0.2 0.2 {}
B 5 101.5 -142.5 106.5 -137.5 {name=sel9 dir=out}
L 4 84 -140 104 -140 {}
T {sel9} 79 -146 0 1 0.2 0.2 {}
B 5 101.5 -122.5 106.5 -117.5 {name=sel10 dir=out}
L 4 84 -120 104 -120 {}
T {sel10} 79 -126 0 1 0.2 0.2 {}
B 5 101.5 -102.5 106.5 -97.5 {name=sel11 dir=out}
L 4 84 -100 104 -100 {}
T {sel11} 79 -106 0 1 0.2 0.2 {}
B 5 101.5 -82.5 106.5 -77.5 {name=sel12 dir=out}
L 4 84 -80 104 -80 {}
T {sel12} 79 -86 0 1 0.2 0.2 {}
B 5 101.5 -62.5 106.5 -57.5 {name=sel13 dir=out}
L 4 84 -60 104 -60 {}
T {sel13} 79 -66 0 1 0.2 0.2 {}
B 5 101.5 -42.5 106.5 -37.5 {name=sel14 dir=out}
L 4 84 -40 104 -40 {}
T {sel14} 79 -46 0 1 0.2 0.2 {}
B 5 101.5 -22.5 106.5 -17.5 {name=sel15 dir=out}
L 4 84 -20 104 -20 {}
T {sel15} 79 -26 0 1 0.2 0.2 {}
B 5 101.5 -2.5 106.5 2.5 {name=selb0 dir=out}
L 4 84 0 104 0 {}
T {selb0} 79 -6 0 1 0.2 0.2 {}
B 5 101.5 17.5 106.5 22.5 {name=selb1 dir=out}
L 4 84 20 104 20 {}
T {selb1} 79 14 0 1 0.2 0.2 {}
B 5 101.5 37.5 106.5 42.5 {name=selb2 dir=out}
L 4 84 40 104 40 {}
T {selb2} 79 34 0 1 0.2 0.2 {}
B 5 101.5 57.5 106.5 62.5 {name=selb3 dir=out}
L 4 84 60 104 60 {}
T {selb3} 79 54 0 1 0.2 0.2 {}
B 5 101.5 77.5 106.5 82.5 {name=selb4 dir=out}
L 4 84 80 104 80 {}
T {selb4} 79 74 0 1 0.2 0.2 {}
B 5 101.5 97.5 106.5 102.5 {name=selb5 dir=out}
L 4 84 100 104 100 {}
T {selb5} 79 94 0 1 0.2 0.2 {}
B 5 101.5 117.5 106.5 122.5 {name=selb6 dir=out}
L 4 84 120 104 120 {}
T {selb6} 79 114 0 1 0.2 0.2 {}
B 5 101.5 137.5 106.5 142.5 {name=selb7 dir=out}
L 4 84 140 104 140 {}
T {selb7} 79 134 0 1 0.2 0.2 {}
B 5 101.5 157.5 106.5 162.5 {name=selb8 dir=out}
L 4 84 160 104 160 {}
T {selb8} 79 154 0 1 0.2 0.2 {}
B 5 101.5 177.5 106.5 182.5 {name=selb9 dir=out}
L 4 84 180 104 180 {}
T {selb9} 79 174 0 1 0.2 0.2 {}
B 5 101.5 197.5 106.5 202.5 {name=selb10 dir=out}
L 4 84 200 104 200 {}
T {selb10} 79 194 0 1 0.2 0.2 {}
B 5 101.5 217.5 106.5 222.5 {name=selb11 dir=out}
L 4 84 220 104 220 {}
T {selb11} 79 214 0 1 0.2 0.2 {}
B 5 101.5 237.5 106.5 242.5 {name=selb12 dir=out}
L 4 84 240 104 240 {}
T {selb12} 79 234 0 1 0.2 0.2 {}
B 5 101.5 257.5 106.5 262.5 {name=selb13 dir=out}
L 4 84 260 104 260 {}
T {selb13} 79 254 0 1 0.2 0.2 {}
B 5 101.5 277.5 106.5 282.5 {name=selb14 dir=out}
L 4 84 280 104 280 {}
T {selb14} 79 274 0 1 0.2 0.2 {}
B 5 101.5 297.5 106.5 302.5 {name=selb15 dir=out}
L 4 84 300 104 300 {}
T {selb15} 79 294 0 1 0.2 0.2 {}
B 5 -66.5 -362.5 -61.5 -357.5 {name=vdd dir=inout}
L 4 -64 -360 -64 -340 {}
T {vdd} -61 -336 0 0 0.2 0.2 {}
B 5 -26.5 357.5 -21.5 362.5 {name=vss dir=inout}
L 4 -24 360 -24 340 {}
T {vss} -21 324 0 0 0.2 0.2 {}
T {@symname} -79 344 0 0 0.25 0.25 {}
T {@name} -79 -360 0 0 0.25 0.25 {}
