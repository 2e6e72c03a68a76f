v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -84 -660 84 -660 {}
L 4 -84 660 84 660 {}
L 4 -84 -660 -84 660 {}
L 4 84 -660 84 660 {}
B 5 -106.5 -642.5 -101.5 -637.5 {name=sel0 dir=in}
L 4 -104 -640 -84 -640 {}
T {sel0} -79 -646 0 0 0.2 0.2 {}
B 5 -106.5 -622.5 -101.5 -617.5 {name=sel1 dir=in}
L 4 -104 -620 -84 -620 {}
T {sel1} -79 -626 0 0 0.2 0.2 {}
B 5 -106.5 -602.5 -101.5 -597.5 {name=sel2 dir=in}
L 4 -104 -600 -84 -600 {}
T {sel2} -79 -606 0 0 0.2 0.2 {}
B 5 -106.5 -582.5 -101.5 -577.5 {name=sel3 dir=in}
L 4 -104 -580 -84 -580 {}
T {sel3} -79 -586 0 0 0.2 0.2 {}
B 5 -106.5 -562.5 -101.5 -557.5 {name=sel4 dir=in}
L 4 -104 -560 -84 -560 {}
T {sel4} -79 -566 0 0 0.2 0.2 {}
B 5 -106.5 -542.5 -101.5 -537.5 {name=sel5 dir=in}
L 4 -104 -540 -84 -540 {}
T {sel5} -79 -546 0 0 0.2 0.2 {}
B 5 -106.5 -522.5 -101.5 -517.5 {name=sel6 dir=in}
L 4 -104 -520 -84 -520 {}
T {sel6} -79 -526 0 0 0.2 0.2 {}
B 5 -106.5 -502.5 -101.5 -497.5 {name=sel7 dir=in}
L 4 -104 -500 -84 -500 {}
T {sel7} -79 -506 0 0 0.2 0.2 {}
B 5 -106.5 -482.5 -101.5 -477.5 {name=sel8 dir=in}
L 4 -104 -480 -84 -480 {}
T {sel8} -79 -486 0 0 0.2 0.2 {}
B 5 -106.5 -462.5 -101.5 -457.5 {name=sel9 dir=in}
L 4 -104 -460 -84 -460 {}
T {sel9} -79 -466 0 0 0.2 0.2 {}
B 5 -106.5 -442.5 -101.5 -437.5 {name=sel10 dir=in}
L 4 -104 -440 -84 -440 {}
T {sel10} -79 -446 0 0 0.2 0.2 {}
B 5 -106.5 -422.5 -101.5 -417.5 {name=sel11 dir=in}
L 4 -104 -420 -84 -420 {}
T {sel11} -79 -426 0 0 0.2 0.2 {}
B 5 -106.5 -402.5 -101.5 -397.5 {name=sel12 dir=in}
L 4 -104 -400 -84 -400 {}
T {sel12} -79 -406 0 0 0.2 0.2 {}
B 5 -106.5 -382.5 -101.5 -377.5 {name=sel13 dir=in}
L 4 -104 -380 -84 -380 {}
T {sel13} -79 -386 0 0 0.2 0.2 {}
B 5 -106.5 -362.5 -101.5 -357.5 {name=sel14 dir=in}
L 4 -104 -360 -84 -360 {}
T {sel14} -79 -366 0 0 0.2 0.2 {}
B 5 -106.5 -342.5 -101.5 -337.5 {name=sel15 dir=in}
L 4 -104 -340 -84 -340 {}
T {sel15} -79 -346 0 0 0.2 0.2 {}
B 5 -106.5 -322.5 -101.5 -317.5 {name=selb0 dir=in}
L 4 -104 -320 -84 -320 {}
T {selb0} -79 -326 0 0 0.2 0.2 {}
B 5 -106.5 -302.5 -101.5 -297.5 {name=selb1 dir=in}
L 4 -104 -300 -84 -300 {}
T {selb1} -79 -306 0 0 0.2 0.2 {}
B 5 -106.5 -282.5 -101.5 -277.5 {name=selb2 dir=in}
L 4 -104 -280 -84 -280 {}
T {selb2} -79 -286 0 0 0.2 0.2 {}
B 5 -106.5 -262.5 -101.5 -257.5 {name=selb3 dir=in}
L 4 -104 -260 -84 -260 {}
T {selb3} -79 -266 0 0 0.2 0.2 {}
B 5 -106.5 -242.5 -101.5 -237.5 {name=selb4 dir=in}
L 4 -104 -240 -84 -240 {}
T {selb4} -79 -246 0 0 0.2 0.2 {}
B 5 -106.5 -222.5 -101.5 -217.5 {name=selb5 dir=in}
L 4 -104 -220 -84 -220 {}
T {selb5} -79 -226 0 0 0.2 0.2 {}
B 5 -106.5 -202.5 -101.5 -197.5 {name=selb6 dir=in}
L 4 -104 -200 -84 -200 {}
T {selb6} -79 -206 0 0 0.2 0.2 {}
B 5 -106.5 -182.5 -101.5 -177.5 {name=selb7 dir=in}
L 4 -104 -180 -84 -180 {}
T {selb7} -79 -186 0 0 0.2 0.2 {}
B 5 -106.5 -162.5 -101.5 -157.5 {name=selb8 dir=in}
L 4 -104 -160 -84 -160 {}
T {selb8} -79 -166 0 0 0.2 0.2 {}
B 5 -106.5 -142.5 -101.5 -137.5 {name=selb9 dir=in}
L 4 -104 -140 -84 -140 {}
T {selb9} -79 -146 0 0 0.2 0.2 {}
B 5 -106.5 -122.5 -101.5 -117.5 {name=selb10 dir=in}
L 4 -104 -120 -84 -120 {}
T {selb10} -79 -126 0 0 0.2 0.2 {}
B 5 -106.5 -102.5 -101.5 -97.5 {name=selb11 dir=in}
L 4 -104 -100 -84 -100 {}
T {selb11} -79 -106 0 0 0.2 0.2 {}
B 5 -106.5 -82.5 -101.5 -77.5 {name=selb12 dir=in}
L 4 -104 -80 -84 -80 {}
T {selb12} -79 -86 0 0 0.2 0.2 {}
B 5 -106.5 -62.5 -101.5 -57.5 {name=selb13 dir=in}
L 4 -104 -60 -84 -60 {}
T {selb13} -79 -66 0 0 0.2 0.2 {}
B 5 -106.5 -42.5 -101.5 -37.5 {name=selb14 dir=in}
L 4 -104 -40 -84 -40 {}
T {selb14} -79 -46 0 0 0.2 0.2 {}
B 5 -106.5 -22.5 -101.5 -17.5 {name=selb15 dir=in}
L 4 -104 -20 -84 -20 {}
T {selb15} -79 -26 0 0 0.2 0.2 {}
B 5 -106.5 -2.5 -101.5 2.5 {name=tp0 dir=in}
L 4 -104 0 -84 0 {}
T {tp0} -79 -6 0 0 0.2 0.2 {}
B 5 -106.5 17.5 -101.5 22.5 {name=tp1 dir=in}
L 4 -104 20 -84 20 {}
T {tp1} -79 14 0 0 0.2 0.2 {}
B 5 -106.5 37.5 -101.5 42.5 {name=tp2 dir=in}
L 4 -104 40 -84 40 {}
T {tp2} -79 34 0 0 0.2 0.2 {}
B 5 -106.5 57.5 -101.5 62.5 {name=tp3 dir=in}
L 4 -104 60 -84 60 {}
T {tp3} -79 54 0 0 0.2 0.2 {}
B 5 -106.5 77.5 -101.5 82.5 {name=tp4 dir=in}
L 4 -104 80 -84 80 {}
T {tp4} -79 74 0 0 0.2 0.2 {}
B 5 -106.5 97.5 -101.5 102.5 {name=tp5 dir=in}
L 4 -104 100 -84 100 {}
T {tp5} -79 94 0 0 0.2 0.2 {}
B 5 -106.5 117.5 -101.5 122.5 {name=tp6 dir=in}
L 4 -104 120 -84 120 {}
T {tp6} -79 114 0 0 0.2 0.2 {}
B 5 -106.5 137.5 -101.5 142.5 {name=tp7 dir=in}
L 4 -104 140 -84 140 {}
T {tp7} -79 134 0 0 0.2 0.2 {}
B 5 -106.5 157.5 -101.5 162.5 {name=tp8 dir=in}
L 4 -104 160 -84 160 {}
T {tp8} -79 154 0 0 0.2 0.2 {}
B 5 -106.5 177.5 -101.5 182.5 {name=tp9 dir=in}
L 4 -104 180 -84 180 {}
T {tp9} -79 174 0 0 0.2 0.2 {}
B 5 -106.5 197.5 -101.5 202.5 {name=tp10 dir=in}
L 4 -104 200 -84 200 {}
T {tp10} -79 194 0 0 0.2 0.2 {}
B 5 -106.5 217.5 -101.5 222.5 {name=tp11 dir=in}
L 4 -104 220 -84 220 {}
T {tp11} -79 214 0 0 0.2 0.2 {}
B 5 -106.5 237.5 -101.5 242.5 {name=tp12 dir=in}
L 4 -104 240 -84 240 {}
T {tp12} -79 234 0 0 0.2 0.2 {}
B 5 -106.5 257.5 -101.5 262.5 {name=tp13 dir=in}
L 4 -104 260 -84 260 {}
T {tp13} -79 254 0 0 0.2 0.2 {}
B 5 -106.5 277.5 -101.5 282.5 {name=tp14 dir=in}
L 4 -104 280 -84 280 {}
T {tp14} -79 274 0 0 0.2 0.2 {}
B 5 -106.5 297.5 -101.5 302.5 {name=tp15 dir=in}
L 4 -104 300 -84 300 {}
T {tp15} -79 294 0 0 0.2 0.2 {}
B 5 -106.5 317.5 -101.5 322.5 {name=tn0 dir=in}
L 4 -104 320 -84 320 {}
T {tn0} -79 314 0 0 0.2 0.2 {}
B 5 -106.5 337.5 -101.5 342.5 {name=tn1 dir=in}
L 4 -104 340 -84 340 {}
T {tn1} -79 334 0 0 0.2 0.2 {}
B 5 -106.5 357.5 -101.5 362.5 {name=tn2 dir=in}
L 4 -104 360 -84 360 {}
T {tn2} -79 354 0 0 0.2 0.2 {}
B 5 -106.5 377.5 -101.5 382.5 {name=tn3 dir=in}
L 4 -104 380 -84 380 {}
T {tn3} -79 374 0 0 0.2 0.2 {}
B 5 -106.5 397.5 -101.5 402.5 {name=tn4 dir=in}
L 4 -104 400 -84 400 {}
T {tn4} -79 394 0 0 0.2 0.2 {}
B 5 -106.5 417.5 -101.5 422.5 {name=tn5 dir=in}
L 4 -104 420 -84 420 {}
T {tn5} -79 414 0 0 0.2 0.2 {}
B 5 -106.5 437.5 -101.5 442.5 {name=tn6 dir=in}
L 4 -104 440 -84 440 {}
T {tn6} -79 434 0 0 0.2 0.2 {}
B 5 -106.5 457.5 -101.5 462.5 {name=tn7 dir=in}
L 4 -104 460 -84 460 {}
T {tn7} -79 454 0 0 0.2 0.2 {}
B 5 -106.5 477.5 -101.5 482.5 {name=tn8 dir=in}
L 4 -104 480 -84 480 {}
T {tn8} -79 474 0 0 0.2 0.2 {}
B 5 -106.5 497.5 -101.5 502.5 {name=tn9 dir=in}
L 4 -104 500 -84 500 {}
T {tn9} -79 494 0 0 0.2 0.2 {}
B 5 -106.5 517.5 -101.5 522.5 {name=tn10 dir=in}
L 4 -104 520 -84 520 {}
T {tn10} -79 514 0 0 0.2 0.2 {}
B 5 -106.5 537.5 -101.5 542.5 {name=tn11 dir=in}
L 4 -104 540 -84 540 {}
T {tn11} -79 534 0 0 0.2 0.2 {}
B 5 -106.5 557.5 -101.5 562.5 {name=tn12 dir=in}
L 4 -104 560 -84 560 {}
T {tn12} -79 554 0 0 0.2 0.2 {}
B 5 -106.5 577.5 -101.5 582.5 {name=tn13 dir=in}
L 4 -104 580 -84 580 {}
T {tn13} -79 574 0 0 0.2 0.2 {}
B 5 -106.5 597.5 -101.5 602.5 {name=tn14 dir=in}
L 4 -104 600 -84 600 {}
T {tn14} -79 594 0 0 0.2 0.2 {}
B 5 -106.5 617.5 -101.5 622.5 {name=tn15 dir=in}
L 4 -104 620 -84 620 {}
T {tn15} -79 614 0 0 0.2 0.2 {}
B 5 101.5 -642.5 106.5 -637.5 {name=rp dir=out}
L 4 84 -640 104 -640 {}
T {rp} 79 -646 0 1 0.2 0.2 {}
B 5 101.5 -622.5 106.5 -617.5 {name=rn dir=out}
L 4 84 -620 104 -620 {}
T {rn} 79 -626 0 1 0.2 0.2 {}
B 5 -66.5 -682.5 -61.5 -677.5 {name=vdd dir=inout}
L 4 -64 -680 -64 -660 {}
T {vdd} -61 -656 0 0 0.2 0.2 {}
B 5 -26.5 677.5 -21.5 682.5 {name=vss dir=inout}
L 4 -24 680 -24 660 {}
T {vss} -21 644 0 0 0.2 0.2 {}
T {@symname} -79 664 0 0 0.25 0.25 {}
T {@name} -79 -680 0 0 0.25 0.25 {}
