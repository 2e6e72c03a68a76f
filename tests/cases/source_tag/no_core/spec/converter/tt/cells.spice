* The cells of bench converter
* comparator, extracted by Magic
.subckt comparator inp inn clk outp outn vdd vss
Cw0 clk vss 1e-16
.ends comparator
