v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=in}
L 4 -80 -30 -60 -30 {}
T {a} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=in}
L 4 -80 -10 -60 -10 {}
T {en} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=enb dir=in}
L 4 -80 10 -60 10 {}
T {enb} -55 4 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=b dir=out}
L 4 60 -30 80 -30 {}
T {b} 55 -36 0 1 0.2 0.2 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
L 4 -40 -70 -40 -50 {}
T {vdd} -37 -46 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 70 0 50 {}
T {vss} 3 34 0 0 0.2 0.2 {}
T {@symname} -55 54 0 0 0.25 0.25 {}
T {@name} -55 -70 0 0 0.25 0.25 {}
