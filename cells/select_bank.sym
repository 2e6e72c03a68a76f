v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -700 70 -700 {}
L 4 -70 700 70 700 {}
L 4 -70 -700 -70 700 {}
L 4 70 -700 70 700 {}
B 5 -92.5 -682.5 -87.5 -677.5 {name=c0 dir=in}
L 4 -90 -680 -70 -680 {}
T {c0} -65 -686 0 0 0.2 0.2 {}
B 5 -92.5 -662.5 -87.5 -657.5 {name=c1 dir=in}
L 4 -90 -660 -70 -660 {}
T {c1} -65 -666 0 0 0.2 0.2 {}
B 5 -92.5 -642.5 -87.5 -637.5 {name=c2 dir=in}
L 4 -90 -640 -70 -640 {}
T {c2} -65 -646 0 0 0.2 0.2 {}
B 5 -92.5 -622.5 -87.5 -617.5 {name=c3 dir=in}
L 4 -90 -620 -70 -620 {}
T {c3} -65 -626 0 0 0.2 0.2 {}
B 5 -92.5 -602.5 -87.5 -597.5 {name=c4 dir=in}
L 4 -90 -600 -70 -600 {}
T {c4} -65 -606 0 0 0.2 0.2 {}
B 5 -92.5 -582.5 -87.5 -577.5 {name=c5 dir=in}
L 4 -90 -580 -70 -580 {}
T {c5} -65 -586 0 0 0.2 0.2 {}
B 5 -92.5 -562.5 -87.5 -557.5 {name=c6 dir=in}
L 4 -90 -560 -70 -560 {}
T {c6} -65 -566 0 0 0.2 0.2 {}
B 5 -92.5 -542.5 -87.5 -537.5 {name=c7 dir=in}
L 4 -90 -540 -70 -540 {}
T {c7} -65 -546 0 0 0.2 0.2 {}
B 5 -92.5 -522.5 -87.5 -517.5 {name=c8 dir=in}
L 4 -90 -520 -70 -520 {}
T {c8} -65 -526 0 0 0.2 0.2 {}
B 5 -92.5 -502.5 -87.5 -497.5 {name=c9 dir=in}
L 4 -90 -500 -70 -500 {}
T {c9} -65 -506 0 0 0.2 0.2 {}
B 5 -92.5 -482.5 -87.5 -477.5 {name=c10 dir=in}
L 4 -90 -480 -70 -480 {}
T {c10} -65 -486 0 0 0.2 0.2 {}
B 5 -92.5 -462.5 -87.5 -457.5 {name=c11 dir=in}
L 4 -90 -460 -70 -460 {}
T {c11} -65 -466 0 0 0.2 0.2 {}
B 5 -92.5 -442.5 -87.5 -437.5 {name=c12 dir=in}
L 4 -90 -440 -70 -440 {}
T {c12} -65 -446 0 0 0.2 0.2 {}
B 5 -92.5 -422.5 -87.5 -417.5 {name=c13 dir=in}
L 4 -90 -420 -70 -420 {}
T {c13} -65 -426 0 0 0.2 0.2 {}
B 5 -92.5 -402.5 -87.5 -397.5 {name=c14 dir=in}
L 4 -90 -400 -70 -400 {}
T {c14} -65 -406 0 0 0.2 0.2 {}
B 5 -92.5 -382.5 -87.5 -377.5 {name=cb0 dir=in}
L 4 -90 -380 -70 -380 {}
T {cb0} -65 -386 0 0 0.2 0.2 {}
B 5 -92.5 -362.5 -87.5 -357.5 {name=cb1 dir=in}
L 4 -90 -360 -70 -360 {}
T {cb1} -65 -366 0 0 0.2 0.2 {}
B 5 -92.5 -342.5 -87.5 -337.5 {name=cb2 dir=in}
L 4 -90 -340 -70 -340 {}
T {cb2} -65 -346 0 0 0.2 0.2 {}
B 5 -92.5 -322.5 -87.5 -317.5 {name=cb3 dir=in}
L 4 -90 -320 -70 -320 {}
T {cb3} -65 -326 0 0 0.2 0.2 {}
B 5 -92.5 -302.5 -87.5 -297.5 {name=cb4 dir=in}
L 4 -90 -300 -70 -300 {}
T {cb4} -65 -306 0 0 0.2 0.2 {}
B 5 -92.5 -282.5 -87.5 -277.5 {name=cb5 dir=in}
L 4 -90 -280 -70 -280 {}
T {cb5} -65 -286 0 0 0.2 0.2 {}
B 5 -92.5 -262.5 -87.5 -257.5 {name=cb6 dir=in}
L 4 -90 -260 -70 -260 {}
T {cb6} -65 -266 0 0 0.2 0.2 {}
B 5 -92.5 -242.5 -87.5 -237.5 {name=cb7 dir=in}
L 4 -90 -240 -70 -240 {}
T {cb7} -65 -246 0 0 0.2 0.2 {}
B 5 -92.5 -222.5 -87.5 -217.5 {name=cb8 dir=in}
L 4 -90 -220 -70 -220 {}
T {cb8} -65 -226 0 0 0.2 0.2 {}
B 5 -92.5 -202.5 -87.5 -197.5 {name=cb9 dir=in}
L 4 -90 -200 -70 -200 {}
T {cb9} -65 -206 0 0 0.2 0.2 {}
B 5 -92.5 -182.5 -87.5 -177.5 {name=cb10 dir=in}
L 4 -90 -180 -70 -180 {}
T {cb10} -65 -186 0 0 0.2 0.2 {}
B 5 -92.5 -162.5 -87.5 -157.5 {name=cb11 dir=in}
L 4 -90 -160 -70 -160 {}
T {cb11} -65 -166 0 0 0.2 0.2 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=cb12 dir=in}
L 4 -90 -140 -70 -140 {}
T {cb12} -65 -146 0 0 0.2 0.2 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=cb13 dir=in}
L 4 -90 -120 -70 -120 {}
T {cb13} -65 -126 0 0 0.2 0.2 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=cb14 dir=in}
L 4 -90 -100 -70 -100 {}
T {cb14} -65 -106 0 0 0.2 0.2 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=en dir=in}
L 4 -90 -80 -70 -80 {}
T {en} -65 -86 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=tap0 dir=in}
L 4 -90 -60 -70 -60 {}
T {tap0} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=tap1 dir=in}
L 4 -90 -40 -70 -40 {}
T {tap1} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=tap2 dir=in}
L 4 -90 -20 -70 -20 {}
T {tap2} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=tap3 dir=in}
L 4 -90 0 -70 0 {}
T {tap3} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=tap4 dir=in}
L 4 -90 20 -70 20 {}
T {tap4} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=tap5 dir=in}
L 4 -90 40 -70 40 {}
T {tap5} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=tap6 dir=in}
L 4 -90 60 -70 60 {}
T {tap6} -65 54 0 0 0.2 0.2 {}
B 5 -92.5 77.5 -87.5 82.5 {name=tap7 dir=in}
L 4 -90 80 -70 80 {}
T {tap7} -65 74 0 0 0.2 0.2 {}
B 5 -92.5 97.5 -87.5 102.5 {name=tap8 dir=in}
L 4 -90 100 -70 100 {}
T {tap8} -65 94 0 0 0.2 0.2 {}
B 5 -92.5 117.5 -87.5 122.5 {name=tap9 dir=in}
L 4 -90 120 -70 120 {}
T {tap9} -65 114 0 0 0.2 0.2 {}
B 5 -92.5 137.5 -87.5 142.5 {name=tap10 dir=in}
L 4 -90 140 -70 140 {}
T {tap10} -65 134 0 0 0.2 0.2 {}
B 5 -92.5 157.5 -87.5 162.5 {name=tap11 dir=in}
L 4 -90 160 -70 160 {}
T {tap11} -65 154 0 0 0.2 0.2 {}
B 5 -92.5 177.5 -87.5 182.5 {name=tap12 dir=in}
L 4 -90 180 -70 180 {}
T {tap12} -65 174 0 0 0.2 0.2 {}
B 5 -92.5 197.5 -87.5 202.5 {name=tap13 dir=in}
L 4 -90 200 -70 200 {}
T {tap13} -65 194 0 0 0.2 0.2 {}
B 5 -92.5 217.5 -87.5 222.5 {name=tap14 dir=in}
L 4 -90 220 -70 220 {}
T {tap14} -65 214 0 0 0.2 0.2 {}
B 5 -92.5 237.5 -87.5 242.5 {name=tap15 dir=in}
L 4 -90 240 -70 240 {}
T {tap15} -65 234 0 0 0.2 0.2 {}
B 5 -92.5 257.5 -87.5 262.5 {name=tap16 dir=in}
L 4 -90 260 -70 260 {}
T {tap16} -65 254 0 0 0.2 0.2 {}
B 5 -92.5 277.5 -87.5 282.5 {name=tap17 dir=in}
L 4 -90 280 -70 280 {}
T {tap17} -65 274 0 0 0.2 0.2 {}
B 5 -92.5 297.5 -87.5 302.5 {name=tap18 dir=in}
L 4 -90 300 -70 300 {}
T {tap18} -65 294 0 0 0.2 0.2 {}
B 5 -92.5 317.5 -87.5 322.5 {name=tap19 dir=in}
L 4 -90 320 -70 320 {}
T {tap19} -65 314 0 0 0.2 0.2 {}
B 5 -92.5 337.5 -87.5 342.5 {name=tap20 dir=in}
L 4 -90 340 -70 340 {}
T {tap20} -65 334 0 0 0.2 0.2 {}
B 5 -92.5 357.5 -87.5 362.5 {name=tap21 dir=in}
L 4 -90 360 -70 360 {}
T {tap21} -65 354 0 0 0.2 0.2 {}
B 5 -92.5 377.5 -87.5 382.5 {name=tap22 dir=in}
L 4 -90 380 -70 380 {}
T {tap22} -65 374 0 0 0.2 0.2 {}
B 5 -92.5 397.5 -87.5 402.5 {name=tap23 dir=in}
L 4 -90 400 -70 400 {}
T {tap23} -65 394 0 0 0.2 0.2 {}
B 5 -92.5 417.5 -87.5 422.5 {name=tap24 dir=in}
L 4 -90 420 -70 420 {}
T {tap24} -65 414 0 0 0.2 0.2 {}
B 5 -92.5 437.5 -87.5 442.5 {name=tap25 dir=in}
L 4 -90 440 -70 440 {}
T {tap25} -65 434 0 0 0.2 0.2 {}
B 5 -92.5 457.5 -87.5 462.5 {name=tap26 dir=in}
L 4 -90 460 -70 460 {}
T {tap26} -65 454 0 0 0.2 0.2 {}
B 5 -92.5 477.5 -87.5 482.5 {name=tap27 dir=in}
L 4 -90 480 -70 480 {}
T {tap27} -65 474 0 0 0.2 0.2 {}
B 5 -92.5 497.5 -87.5 502.5 {name=tap28 dir=in}
L 4 -90 500 -70 500 {}
T {tap28} -65 494 0 0 0.2 0.2 {}
B 5 -92.5 517.5 -87.5 522.5 {name=tap29 dir=in}
L 4 -90 520 -70 520 {}
T {tap29} -65 514 0 0 0.2 0.2 {}
B 5 -92.5 537.5 -87.5 542.5 {name=tap30 dir=in}
L 4 -90 540 -70 540 {}
T {tap30} -65 534 0 0 0.2 0.2 {}
B 5 -92.5 557.5 -87.5 562.5 {name=tap31 dir=in}
L 4 -90 560 -70 560 {}
T {tap31} -65 554 0 0 0.2 0.2 {}
B 5 -92.5 577.5 -87.5 582.5 {name=tap32 dir=in}
L 4 -90 580 -70 580 {}
T {tap32} -65 574 0 0 0.2 0.2 {}
B 5 -92.5 597.5 -87.5 602.5 {name=tap33 dir=in}
L 4 -90 600 -70 600 {}
T {tap33} -65 594 0 0 0.2 0.2 {}
B 5 -92.5 617.5 -87.5 622.5 {name=tap34 dir=in}
L 4 -90 620 -70 620 {}
T {tap34} -65 614 0 0 0.2 0.2 {}
B 5 -92.5 637.5 -87.5 642.5 {name=tap35 dir=in}
L 4 -90 640 -70 640 {}
T {tap35} -65 634 0 0 0.2 0.2 {}
B 5 -92.5 657.5 -87.5 662.5 {name=tap36 dir=in}
L 4 -90 660 -70 660 {}
T {tap36} -65 654 0 0 0.2 0.2 {}
B 5 87.5 -682.5 92.5 -677.5 {name=rp0 dir=out}
L 4 70 -680 90 -680 {}
T {rp0} 65 -686 0 1 0.2 0.2 {}
B 5 87.5 -662.5 92.5 -657.5 {name=rp1 dir=out}
L 4 70 -660 90 -660 {}
T {rp1} 65 -666 0 1 0.2 0.2 {}
B 5 87.5 -642.5 92.5 -637.5 {name=rp2 dir=out}
L 4 70 -640 90 -640 {}
T {rp2} 65 -646 0 1 0.2 0.2 {}
B 5 87.5 -622.5 92.5 -617.5 {name=rp3 dir=out}
L 4 70 -620 90 -620 {}
T {rp3} 65 -626 0 1 0.2 0.2 {}
B 5 87.5 -602.5 92.5 -597.5 {name=rp4 dir=out}
L 4 70 -600 90 -600 {}
T {rp4} 65 -606 0 1 0.2 0.2 {}
B 5 87.5 -582.5 92.5 -577.5 {name=rn0 dir=out}
L 4 70 -580 90 -580 {}
T {rn0} 65 -586 0 1 0.2 0.2 {}
B 5 87.5 -562.5 92.5 -557.5 {name=rn1 dir=out}
L 4 70 -560 90 -560 {}
T {rn1} 65 -566 0 1 0.2 0.2 {}
B 5 87.5 -542.5 92.5 -537.5 {name=rn2 dir=out}
L 4 70 -540 90 -540 {}
T {rn2} 65 -546 0 1 0.2 0.2 {}
B 5 87.5 -522.5 92.5 -517.5 {name=rn3 dir=out}
L 4 70 -520 90 -520 {}
T {rn3} 65 -526 0 1 0.2 0.2 {}
B 5 87.5 -502.5 92.5 -497.5 {name=rn4 dir=out}
L 4 70 -500 90 -500 {}
T {rn4} 65 -506 0 1 0.2 0.2 {}
B 5 -52.5 -722.5 -47.5 -717.5 {name=vdd dir=inout}
L 4 -50 -720 -50 -700 {}
T {vdd} -47 -696 0 0 0.2 0.2 {}
B 5 -12.5 717.5 -7.5 722.5 {name=vss dir=inout}
L 4 -10 720 -10 700 {}
T {vss} -7 684 0 0 0.2 0.2 {}
T {@symname} -65 704 0 0 0.25 0.25 {}
T {@name} -65 -720 0 0 0.25 0.25 {}
