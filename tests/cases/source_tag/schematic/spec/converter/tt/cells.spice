* The cells of bench converter
* comparator
.subckt comparator inp inn clk outp outn vdd vss
R1 inp inn 1k
.ends comparator
