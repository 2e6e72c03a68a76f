v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -370 70 -370 {}
L 4 -70 370 70 370 {}
L 4 -70 -370 -70 370 {}
L 4 70 -370 70 370 {}
B 5 -92.5 -352.5 -87.5 -347.5 {name=vrefp dir=in}
L 4 -90 -350 -70 -350 {}
T {vrefp} -65 -356 0 0 0.2 0.2 {}
B 5 -92.5 -332.5 -87.5 -327.5 {name=vrefn dir=in}
L 4 -90 -330 -70 -330 {}
T {vrefn} -65 -336 0 0 0.2 0.2 {}
B 5 -92.5 -312.5 -87.5 -307.5 {name=vcm dir=in}
L 4 -90 -310 -70 -310 {}
T {vcm} -65 -316 0 0 0.2 0.2 {}
B 5 87.5 -352.5 92.5 -347.5 {name=tap1 dir=out}
L 4 70 -350 90 -350 {}
T {tap1} 65 -356 0 1 0.2 0.2 {}
B 5 87.5 -332.5 92.5 -327.5 {name=tap2 dir=out}
L 4 70 -330 90 -330 {}
T {tap2} 65 -336 0 1 0.2 0.2 {}
B 5 87.5 -312.5 92.5 -307.5 {name=tap3 dir=out}
L 4 70 -310 90 -310 {}
T {tap3} 65 -316 0 1 0.2 0.2 {}
B 5 87.5 -292.5 92.5 -287.5 {name=tap4 dir=out}
L 4 70 -290 90 -290 {}
T {tap4} 65 -296 0 1 0.2 0.2 {}
B 5 87.5 -272.5 92.5 -267.5 {name=tap5 dir=out}
L 4 70 -270 90 -270 {}
T {tap5} 65 -276 0 1 0.2 0.2 {}
B 5 87.5 -252.5 92.5 -247.5 {name=tap6 dir=out}
L 4 70 -250 90 -250 {}
T {tap6} 65 -256 0 1 0.2 0.2 {}
B 5 87.5 -232.5 92.5 -227.5 {name=tap7 dir=out}
L 4 70 -230 90 -230 {}
T {tap7} 65 -236 0 1 0.2 0.2 {}
B 5 87.5 -212.5 92.5 -207.5 {name=tap8 dir=out}
L 4 70 -210 90 -210 {}
T {tap8} 65 -216 0 1 0.2 0.2 {}
B 5 87.5 -192.5 92.5 -187.5 {name=tap9 dir=out}
L 4 70 -190 90 -190 {}
T {tap9} 65 -196 0 1 0.2 0.2 {}
B 5 87.5 -172.5 92.5 -167.5 {name=tap10 dir=out}
L 4 70 -170 90 -170 {}
T {tap10} 65 -176 0 1 0.2 0.2 {}
B 5 87.5 -152.5 92.5 -147.5 {name=tap11 dir=out}
L 4 70 -150 90 -150 {}
T {tap11} 65 -156 0 1 0.2 0.2 {}
B 5 87.5 -132.5 92.5 -127.5 {name=tap12 dir=out}
L 4 70 -130 90 -130 {}
T {tap12} 65 -136 0 1 0.2 0.2 {}
B 5 87.5 -112.5 92.5 -107.5 {name=tap13 dir=out}
L 4 70 -110 90 -110 {}
T {tap13} 65 -116 0 1 0.2 0.2 {}
B 5 87.5 -92.5 92.5 -87.5 {name=tap14 dir=out}
L 4 70 -90 90 -90 {}
T {tap14} 65 -96 0 1 0.2 0.2 {}
B 5 87.5 -72.5 92.5 -67.5 {name=tap15 dir=out}
L 4 70 -70 90 -70 {}
T {tap15} 65 -76 0 1 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=tap16 dir=out}
L 4 70 -50 90 -50 {}
T {tap16} 65 -56 0 1 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=tap17 dir=out}
L 4 70 -30 90 -30 {}
T {tap17} 65 -36 0 1 0.2 0.2 {}
B 5 87.5 -12.5 92.5 -7.5 {name=tap18 dir=out}
L 4 70 -10 90 -10 {}
T {tap18} 65 -16 0 1 0.2 0.2 {}
B 5 87.5 7.5 92.5 12.5 {name=tap19 dir=out}
L 4 70 10 90 10 {}
T {tap19} 65 4 0 1 0.2 0.2 {}
B 5 87.5 27.5 92.5 32.5 {name=tap20 dir=out}
L 4 70 30 90 30 {}
T {tap20} 65 24 0 1 0.2 0.2 {}
B 5 87.5 47.5 92.5 52.5 {name=tap21 dir=out}
L 4 70 50 90 50 {}
T {tap21} 65 44 0 1 0.2 0.2 {}
B 5 87.5 67.5 92.5 72.5 {name=tap22 dir=out}
L 4 70 70 90 70 {}
T {tap22} 65 64 0 1 0.2 0.2 {}
B 5 87.5 87.5 92.5 92.5 {name=tap23 dir=out}
L 4 70 90 90 90 {}
T {tap23} 65 84 0 1 0.2 0.2 {}
B 5 87.5 107.5 92.5 112.5 {name=tap24 dir=out}
L 4 70 110 90 110 {}
T {tap24} 65 104 0 1 0.2 0.2 {}
B 5 87.5 127.5 92.5 132.5 {name=tap25 dir=out}
L 4 70 130 90 130 {}
T {tap25} 65 124 0 1 0.2 0.2 {}
B 5 87.5 147.5 92.5 152.5 {name=tap26 dir=out}
L 4 70 150 90 150 {}
T {tap26} 65 144 0 1 0.2 0.2 {}
B 5 87.5 167.5 92.5 172.5 {name=tap27 dir=out}
L 4 70 170 90 170 {}
T {tap27} 65 164 0 1 0.2 0.2 {}
B 5 87.5 187.5 92.5 192.5 {name=tap28 dir=out}
L 4 70 190 90 190 {}
T {tap28} 65 184 0 1 0.2 0.2 {}
B 5 87.5 207.5 92.5 212.5 {name=tap29 dir=out}
L 4 70 210 90 210 {}
T {tap29} 65 204 0 1 0.2 0.2 {}
B 5 87.5 227.5 92.5 232.5 {name=tap30 dir=out}
L 4 70 230 90 230 {}
T {tap30} 65 224 0 1 0.2 0.2 {}
B 5 87.5 247.5 92.5 252.5 {name=tap31 dir=out}
L 4 70 250 90 250 {}
T {tap31} 65 244 0 1 0.2 0.2 {}
B 5 87.5 267.5 92.5 272.5 {name=tap32 dir=out}
L 4 70 270 90 270 {}
T {tap32} 65 264 0 1 0.2 0.2 {}
B 5 87.5 287.5 92.5 292.5 {name=tap33 dir=out}
L 4 70 290 90 290 {}
T {tap33} 65 284 0 1 0.2 0.2 {}
B 5 87.5 307.5 92.5 312.5 {name=tap34 dir=out}
L 4 70 310 90 310 {}
T {tap34} 65 304 0 1 0.2 0.2 {}
B 5 87.5 327.5 92.5 332.5 {name=tap35 dir=out}
L 4 70 330 90 330 {}
T {tap35} 65 324 0 1 0.2 0.2 {}
B 5 -52.5 -392.5 -47.5 -387.5 {name=vss dir=inout}
L 4 -50 -390 -50 -370 {}
T {vss} -47 -366 0 0 0.2 0.2 {}
T {@symname} -65 374 0 0 0.25 0.25 {}
T {@name} -65 -390 0 0 0.25 0.25 {}
