v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -120 70 -120 {}
L 4 -70 120 70 120 {}
L 4 -70 -120 -70 120 {}
L 4 70 -120 70 120 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=k0 dir=in}
L 4 -90 -100 -70 -100 {}
T {k0} -65 -106 0 0 0.2 0.2 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=k1 dir=in}
L 4 -90 -80 -70 -80 {}
T {k1} -65 -86 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=k2 dir=in}
L 4 -90 -60 -70 -60 {}
T {k2} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=k3 dir=in}
L 4 -90 -40 -70 -40 {}
T {k3} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=k4 dir=in}
L 4 -90 -20 -70 -20 {}
T {k4} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=ref dir=in}
L 4 -90 0 -70 0 {}
T {ref} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=refb dir=in}
L 4 -90 20 -70 20 {}
T {refb} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=tap18 dir=in}
L 4 -90 40 -70 40 {}
T {tap18} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=tap19 dir=in}
L 4 -90 60 -70 60 {}
T {tap19} -65 54 0 0 0.2 0.2 {}
B 5 87.5 -102.5 92.5 -97.5 {name=pp0 dir=out}
L 4 70 -100 90 -100 {}
T {pp0} 65 -106 0 1 0.2 0.2 {}
B 5 87.5 -82.5 92.5 -77.5 {name=pp1 dir=out}
L 4 70 -80 90 -80 {}
T {pp1} 65 -86 0 1 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=pp2 dir=out}
L 4 70 -60 90 -60 {}
T {pp2} 65 -66 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=pp3 dir=out}
L 4 70 -40 90 -40 {}
T {pp3} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=pp4 dir=out}
L 4 70 -20 90 -20 {}
T {pp4} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=pn0 dir=out}
L 4 70 0 90 0 {}
T {pn0} 65 -6 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=pn1 dir=out}
L 4 70 20 90 20 {}
T {pn1} 65 14 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=pn2 dir=out}
L 4 70 40 90 40 {}
T {pn2} 65 34 0 1 0.2 0.2 {}
B 5 87.5 57.5 92.5 62.5 {name=pn3 dir=out}
L 4 70 60 90 60 {}
T {pn3} 65 54 0 1 0.2 0.2 {}
B 5 87.5 77.5 92.5 82.5 {name=pn4 dir=out}
L 4 70 80 90 80 {}
T {pn4} 65 74 0 1 0.2 0.2 {}
B 5 -52.5 -142.5 -47.5 -137.5 {name=vdd dir=inout}
L 4 -50 -140 -50 -120 {}
T {vdd} -47 -116 0 0 0.2 0.2 {}
B 5 -12.5 137.5 -7.5 142.5 {name=vss dir=inout}
L 4 -10 140 -10 120 {}
T {vss} -7 104 0 0 0.2 0.2 {}
T {@symname} -65 124 0 0 0.25 0.25 {}
T {@name} -65 -140 0 0 0.25 0.25 {}
