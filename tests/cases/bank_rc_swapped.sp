* capbank stand-in: the same 400 fF and 5 ohm with the resistor on ln (Q 19.894 at 4 GHz)
.subckt capbank lp ln b3 b2 b1 b0 vdd vss
C1 lp mid 400f
R1 mid ln 5
.ends
