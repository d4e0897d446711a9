* capbank stand-in: 400 fF in series with 5 ohm between the line pins (Q 19.894 at 4 GHz)
.subckt capbank lp ln b3 b2 b1 b0 vdd vss
R1 lp mid 5
C1 mid ln 400f
.ends
