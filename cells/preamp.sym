v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=inp dir=in}
L 4 -80 -50 -60 -50 {}
T {inp} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inn dir=in}
L 4 -80 -30 -60 -30 {}
T {inn} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rst dir=in}
L 4 -80 -10 -60 -10 {}
T {rst} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vcm dir=in}
L 4 -80 10 -60 10 {}
T {vcm} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vbn dir=in}
L 4 -80 30 -60 30 {}
T {vbn} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=outp dir=out}
L 4 60 -50 80 -50 {}
T {outp} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=outn dir=out}
L 4 60 -30 80 -30 {}
T {outn} 55 -36 0 1 0.2 0.2 {}
B 5 -42.5 -92.5 -37.5 -87.5 {name=vdd dir=inout}
L 4 -40 -90 -40 -70 {}
T {vdd} -37 -66 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
L 4 0 90 0 70 {}
T {vss} 3 54 0 0 0.2 0.2 {}
T {@symname} -55 74 0 0 0.25 0.25 {}
T {@name} -55 -90 0 0 0.25 0.25 {}
