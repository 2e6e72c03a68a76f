v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vbn dir=out}
L 4 60 -10 80 -10 {}
T {vbn} 55 -16 0 1 0.2 0.2 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=vdd dir=inout}
L 4 -40 -50 -40 -30 {}
T {vdd} -37 -26 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 50 0 30 {}
T {vss} 3 14 0 0 0.2 0.2 {}
T {@symname} -55 34 0 0 0.25 0.25 {}
T {@name} -55 -50 0 0 0.25 0.25 {}
