v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=inp dir=in}
L 4 -90 -40 -70 -40 {}
T {inp} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=inn dir=in}
L 4 -90 -20 -70 -20 {}
T {inn} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=cal dir=in}
L 4 -90 0 -70 0 {}
T {cal} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=vcm dir=in}
L 4 -90 20 -70 20 {}
T {vcm} -65 14 0 0 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=inp_i dir=out}
L 4 70 -40 90 -40 {}
T {inp_i} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=inn_i dir=out}
L 4 70 -20 90 -20 {}
T {inn_i} 65 -26 0 1 0.2 0.2 {}
B 5 -52.5 -82.5 -47.5 -77.5 {name=vdd dir=inout}
L 4 -50 -80 -50 -60 {}
T {vdd} -47 -56 0 0 0.2 0.2 {}
B 5 -12.5 77.5 -7.5 82.5 {name=vss dir=inout}
L 4 -10 80 -10 60 {}
T {vss} -7 44 0 0 0.2 0.2 {}
T {@symname} -65 64 0 0 0.25 0.25 {}
T {@name} -65 -80 0 0 0.25 0.25 {}
