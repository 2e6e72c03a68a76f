* The cells of bench converter
* interp_core, extracted by Magic
.subckt interp_core inp inn vdd vss
Cw0 inp vss 1e-15
.ends interp_core
* comparator, extracted by Magic
.subckt comparator inp inn clk outp outn vdd vss
Cw0 clk vss 1e-16
.ends comparator
