* capbank stand-in with no loss: 400 fF alone between the line pins
.subckt capbank lp ln b3 b2 b1 b0 vdd vss
C1 lp ln 400f
.ends
