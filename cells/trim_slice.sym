v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=pp0 dir=in}
L 4 -80 -100 -60 -100 {}
T {pp0} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=pp1 dir=in}
L 4 -80 -80 -60 -80 {}
T {pp1} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pp2 dir=in}
L 4 -80 -60 -60 -60 {}
T {pp2} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pp3 dir=in}
L 4 -80 -40 -60 -40 {}
T {pp3} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pp4 dir=in}
L 4 -80 -20 -60 -20 {}
T {pp4} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pn0 dir=in}
L 4 -80 0 -60 0 {}
T {pn0} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pn1 dir=in}
L 4 -80 20 -60 20 {}
T {pn1} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pn2 dir=in}
L 4 -80 40 -60 40 {}
T {pn2} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=pn3 dir=in}
L 4 -80 60 -60 60 {}
T {pn3} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pn4 dir=in}
L 4 -80 80 -60 80 {}
T {pn4} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=rp dir=in}
L 4 -80 100 -60 100 {}
T {rp} -55 94 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=rn dir=in}
L 4 60 100 80 100 {}
T {rn} 55 94 0 1 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=gp dir=out}
L 4 60 -100 80 -100 {}
T {gp} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=gn dir=out}
L 4 60 -80 80 -80 {}
T {gn} 55 -86 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vss dir=inout}
L 4 60 -60 80 -60 {}
T {vss} 55 -66 0 1 0.2 0.2 {}
T {@symname} -55 124 0 0 0.25 0.25 {}
T {@name} -55 -140 0 0 0.25 0.25 {}
