v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 4 -80 -40 -60 -40 {}
T {inn} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
L 4 -80 -20 -60 -20 {}
T {clk} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clkb dir=in}
L 4 -80 0 -60 0 {}
T {clkb} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
L 4 -80 20 -60 20 {}
T {rst} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vcm dir=in}
L 4 -80 40 -60 40 {}
T {vcm} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=q dir=out}
L 4 60 -60 80 -60 {}
T {q} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=qb dir=out}
L 4 60 -40 80 -40 {}
T {qb} 55 -46 0 1 0.2 0.2 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd dir=inout}
L 4 -40 -100 -40 -80 {}
T {vdd} -37 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 3 64 0 0 0.2 0.2 {}
T {@symname} -55 84 0 0 0.25 0.25 {}
T {@name} -55 -100 0 0 0.25 0.25 {}
