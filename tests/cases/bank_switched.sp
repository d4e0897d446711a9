* capbank stand-in: 100 fF fixed, and 600 fF more through a near-ideal level-1 switch on b0
.subckt capbank lp ln b3 b2 b1 b0 vdd vss
C1 lp ln 100f
C2 lp mid 600f
M1 mid b0 ln vss bitswitch w=100u l=1u
.model bitswitch nmos level=1 vto=0.3 kp=1
.ends
