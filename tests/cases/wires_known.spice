** estimated wire-load rule, known answer
.subckt known a b c vdd vss
XM1 a b c c sg13_lv_nmos w=2u l=0.13u ng=2 m=3
XM2 a b vss vss sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XC1 c vss cap_cmim w=10u l=10u m=2
XR1 a b vss rppd w=1u l=10u m=1 b=0
x1 b a vdd vss sg13g2_inv_1
XCW_a a vss cparasitic C=1.5f
XCW_b b vss cparasitic C=1.5f
XCW_c c vss cparasitic C=3.8f
.ends
