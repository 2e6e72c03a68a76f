* The cells of bench converter
* interp_core, extracted by Magic
.subckt interp_core inp inn vdd vss
Cw0 inp vss 1e-15
.ends interp_core
* comparator
.subckt comparator inp inn clk outp outn vdd vss
R1 inp inn 1k
.ends comparator
