v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -126 -310 126 -310 {}
L 4 -126 310 126 310 {}
L 4 -126 -310 -126 310 {}
L 4 126 -310 126 310 {}
B 5 -148.5 -292.5 -143.5 -287.5 {name=clk dir=in}
L 4 -146 -290 -126 -290 {}
T {clk} -121 -296 0 0 0.2 0.2 {}
B 5 -148.5 -272.5 -143.5 -267.5 {name=rst_n dir=in}
L 4 -146 -270 -126 -270 {}
T {rst_n} -121 -276 0 0 0.2 0.2 {}
B 5 143.5 -292.5 148.5 -287.5 {name=chan dir=out}
L 4 126 -290 146 -290 {}
T {chan} 121 -296 0 1 0.2 0.2 {}
B 5 143.5 -272.5 148.5 -267.5 {name=c_rst1 dir=out}
L 4 126 -270 146 -270 {}
T {c_rst1} 121 -276 0 1 0.2 0.2 {}
B 5 143.5 -252.5 148.5 -247.5 {name=c_samp dir=out}
L 4 126 -250 146 -250 {}
T {c_samp} 121 -256 0 1 0.2 0.2 {}
B 5 143.5 -232.5 148.5 -227.5 {name=c_sampb dir=out}
L 4 126 -230 146 -230 {}
T {c_sampb} 121 -236 0 1 0.2 0.2 {}
B 5 143.5 -212.5 148.5 -207.5 {name=c_rstc dir=out}
L 4 126 -210 146 -210 {}
T {c_rstc} 121 -216 0 1 0.2 0.2 {}
B 5 143.5 -192.5 148.5 -187.5 {name=c_ref dir=out}
L 4 126 -190 146 -190 {}
T {c_ref} 121 -196 0 1 0.2 0.2 {}
B 5 143.5 -172.5 148.5 -167.5 {name=c_refb dir=out}
L 4 126 -170 146 -170 {}
T {c_refb} 121 -176 0 1 0.2 0.2 {}
B 5 143.5 -152.5 148.5 -147.5 {name=c_strobe dir=out}
L 4 126 -150 146 -150 {}
T {c_strobe} 121 -156 0 1 0.2 0.2 {}
B 5 143.5 -132.5 148.5 -127.5 {name=c_strobeb dir=out}
L 4 126 -130 146 -130 {}
T {c_strobeb} 121 -136 0 1 0.2 0.2 {}
B 5 143.5 -112.5 148.5 -107.5 {name=a_rst1 dir=out}
L 4 126 -110 146 -110 {}
T {a_rst1} 121 -116 0 1 0.2 0.2 {}
B 5 143.5 -92.5 148.5 -87.5 {name=a_samp dir=out}
L 4 126 -90 146 -90 {}
T {a_samp} 121 -96 0 1 0.2 0.2 {}
B 5 143.5 -72.5 148.5 -67.5 {name=a_sampb dir=out}
L 4 126 -70 146 -70 {}
T {a_sampb} 121 -76 0 1 0.2 0.2 {}
B 5 143.5 -52.5 148.5 -47.5 {name=a_rst2 dir=out}
L 4 126 -50 146 -50 {}
T {a_rst2} 121 -56 0 1 0.2 0.2 {}
B 5 143.5 -32.5 148.5 -27.5 {name=a_rst3 dir=out}
L 4 126 -30 146 -30 {}
T {a_rst3} 121 -36 0 1 0.2 0.2 {}
B 5 143.5 -12.5 148.5 -7.5 {name=a_rstc dir=out}
L 4 126 -10 146 -10 {}
T {a_rstc} 121 -16 0 1 0.2 0.2 {}
B 5 143.5 7.5 148.5 12.5 {name=a_ref dir=out}
L 4 126 10 146 10 {}
T {a_ref} 121 4 0 1 0.2 0.2 {}
B 5 143.5 27.5 148.5 32.5 {name=a_refb dir=out}
L 4 126 30 146 30 {}
T {a_refb} 121 24 0 1 0.2 0.2 {}
B 5 143.5 47.5 148.5 52.5 {name=a_strobe dir=out}
L 4 126 50 146 50 {}
T {a_strobe} 121 44 0 1 0.2 0.2 {}
B 5 143.5 67.5 148.5 72.5 {name=a_strobeb dir=out}
L 4 126 70 146 70 {}
T {a_strobeb} 121 64 0 1 0.2 0.2 {}
B 5 143.5 87.5 148.5 92.5 {name=b_rst1 dir=out}
L 4 126 90 146 90 {}
T {b_rst1} 121 84 0 1 0.2 0.2 {}
B 5 143.5 107.5 148.5 112.5 {name=b_samp dir=out}
L 4 126 110 146 110 {}
T {b_samp} 121 104 0 1 0.2 0.2 {}
B 5 143.5 127.5 148.5 132.5 {name=b_sampb dir=out}
L 4 126 130 146 130 {}
T {b_sampb} 121 124 0 1 0.2 0.2 {}
B 5 143.5 147.5 148.5 152.5 {name=b_rst2 dir=out}
L 4 126 150 146 150 {}
T {b_rst2} 121 144 0 1 0.2 0.2 {}
B 5 143.5 167.5 148.5 172.5 {name=b_rst3 dir=out}
L 4 126 170 146 170 {}
T {b_rst3} 121 164 0 1 0.2 0.2 {}
B 5 143.5 187.5 148.5 192.5 {name=b_rstc dir=out}
L 4 126 190 146 190 {}
T {b_rstc} 121 184 0 1 0.2 0.2 {}
B 5 143.5 207.5 148.5 212.5 {name=b_ref dir=out}
L 4 126 210 146 210 {}
T {b_ref} 121 204 0 1 0.2 0.2 {}
B 5 143.5 227.5 148.5 232.5 {name=b_refb dir=out}
L 4 126 230 146 230 {}
T {b_refb} 121 224 0 1 0.2 0.2 {}
B 5 143.5 247.5 148.5 252.5 {name=b_strobe dir=out}
L 4 126 250 146 250 {}
T {b_strobe} 121 244 0 1 0.2 0.2 {}
B 5 143.5 267.5 148.5 272.5 {name=b_strobeb dir=out}
L 4 126 270 146 270 {}
T {b_strobeb} 121 264 0 1 0.2 0.2 {}
B 5 -108.5 -332.5 -103.5 -327.5 {name=vdd dir=inout}
L 4 -106 -330 -106 -310 {}
T {vdd} -103 -306 0 0 0.2 0.2 {}
B 5 -68.5 327.5 -63.5 332.5 {name=vss dir=inout}
L 4 -66 330 -66 310 {}
T {vss} -63 294 0 0 0.2 0.2 {}
T {@symname} -121 314 0 0 0.25 0.25 {}
T {@name} -121 -330 0 0 0.25 0.25 {}
