v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=lp}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=ln}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=b3}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=b2}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=b1}
C {iopin.sym} -300 0 0 0 {name=p6 lab=b0}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CP0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l9 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 -170 0 0 {name=l10 sig_type=std_logic lab=plate_p0}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=CN0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 250 -230 0 0 {name=l11 sig_type=std_logic lab=ln}
C {lab_pin.sym} 250 -170 0 0 {name=l12 sig_type=std_logic lab=plate_n0}
T {1 unit(s) a side: 5.72u square cmim, about 50 fF, binary steps} 30 -160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS0 w=10.5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=plate_n0}
T {10.5u per unit, minimum length: on-state Q 17.8 at ss_hot, off C 39 fF in all} 40 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MUP0 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 200 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l20 sig_type=std_logic lab=plate_p0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MDP0 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l21 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 340 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 310 0 0 {name=l23 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} 20 370 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 200 0 0 {name=MUN0 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 200 0 0 {name=l25 sig_type=std_logic lab=b0}
C {lab_pin.sym} 270 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 270 230 0 0 {name=l28 sig_type=std_logic lab=plate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 340 0 0 {name=MDN0 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 340 0 0 {name=l29 sig_type=std_logic lab=b0}
C {lab_pin.sym} 270 340 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 310 0 0 {name=l31 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 270 370 0 0 {name=l32 sig_type=std_logic lab=vss}
T {weak pull-up, 0.15u/2u: plate to vdd when off, cuts junction C; some 100k keeps the off-state Q near 80} 40 240 0 0 0 0.15 0.15 {}
T {weak pull-down, 0.15u/2u: plate to 0 V when on, for full gate drive} 40 380 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CP1 model=cap_cmim w=5.72u l=5.72u m=2 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l33 sig_type=std_logic lab=lp}
C {lab_pin.sym} 700 -170 0 0 {name=l34 sig_type=std_logic lab=plate_p1}
C {sg13g2_pr/cap_cmim.sym} 950 -200 0 0 {name=CN1 model=cap_cmim w=5.72u l=5.72u m=2 spiceprefix=X}
C {lab_pin.sym} 950 -230 0 0 {name=l35 sig_type=std_logic lab=ln}
C {lab_pin.sym} 950 -170 0 0 {name=l36 sig_type=std_logic lab=plate_n1}
T {2 unit(s) a side: 5.72u square cmim, about 50 fF, binary steps} 730 -160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MS1 w=21u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l37 sig_type=std_logic lab=b1}
C {lab_pin.sym} 720 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -30 0 0 {name=l39 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 720 30 0 0 {name=l40 sig_type=std_logic lab=plate_n1}
T {10.5u per unit, minimum length: on-state Q 17.8 at ss_hot, off C 39 fF in all} 740 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MUP1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} 720 200 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 170 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 230 0 0 {name=l44 sig_type=std_logic lab=plate_p1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=MDP1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 340 0 0 {name=l45 sig_type=std_logic lab=b1}
C {lab_pin.sym} 720 340 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 310 0 0 {name=l47 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 720 370 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 200 0 0 {name=MUN1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 930 200 0 0 {name=l49 sig_type=std_logic lab=b1}
C {lab_pin.sym} 970 200 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 230 0 0 {name=l52 sig_type=std_logic lab=plate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 340 0 0 {name=MDN1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 340 0 0 {name=l53 sig_type=std_logic lab=b1}
C {lab_pin.sym} 970 340 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 310 0 0 {name=l55 sig_type=std_logic lab=plate_n1}
C {lab_pin.sym} 970 370 0 0 {name=l56 sig_type=std_logic lab=vss}
T {weak pull-up, 0.15u/2u: plate to vdd when off, cuts junction C; some 100k keeps the off-state Q near 80} 740 240 0 0 0 0.15 0.15 {}
T {weak pull-down, 0.15u/2u: plate to 0 V when on, for full gate drive} 740 380 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=CP2 model=cap_cmim w=5.72u l=5.72u m=4 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l57 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1400 -170 0 0 {name=l58 sig_type=std_logic lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 1650 -200 0 0 {name=CN2 model=cap_cmim w=5.72u l=5.72u m=4 spiceprefix=X}
C {lab_pin.sym} 1650 -230 0 0 {name=l59 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1650 -170 0 0 {name=l60 sig_type=std_logic lab=plate_n2}
T {4 unit(s) a side: 5.72u square cmim, about 50 fF, binary steps} 1430 -160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MS2 w=42u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 0 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -30 0 0 {name=l63 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 1420 30 0 0 {name=l64 sig_type=std_logic lab=plate_n2}
T {10.5u per unit, minimum length: on-state Q 17.8 at ss_hot, off C 39 fF in all} 1440 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MUP2 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 200 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 170 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 230 0 0 {name=l68 sig_type=std_logic lab=plate_p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=MDP2 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 340 0 0 {name=l69 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 340 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 310 0 0 {name=l71 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 1420 370 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 200 0 0 {name=MUN2 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 200 0 0 {name=l73 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1670 200 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1670 230 0 0 {name=l76 sig_type=std_logic lab=plate_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 340 0 0 {name=MDN2 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 340 0 0 {name=l77 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1670 340 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 310 0 0 {name=l79 sig_type=std_logic lab=plate_n2}
C {lab_pin.sym} 1670 370 0 0 {name=l80 sig_type=std_logic lab=vss}
T {weak pull-up, 0.15u/2u: plate to vdd when off, cuts junction C; some 100k keeps the off-state Q near 80} 1440 240 0 0 0 0.15 0.15 {}
T {weak pull-down, 0.15u/2u: plate to 0 V when on, for full gate drive} 1440 380 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -200 0 0 {name=CP3 model=cap_cmim w=5.72u l=5.72u m=8 spiceprefix=X}
C {lab_pin.sym} 2100 -230 0 0 {name=l81 sig_type=std_logic lab=lp}
C {lab_pin.sym} 2100 -170 0 0 {name=l82 sig_type=std_logic lab=plate_p3}
C {sg13g2_pr/cap_cmim.sym} 2350 -200 0 0 {name=CN3 model=cap_cmim w=5.72u l=5.72u m=8 spiceprefix=X}
C {lab_pin.sym} 2350 -230 0 0 {name=l83 sig_type=std_logic lab=ln}
C {lab_pin.sym} 2350 -170 0 0 {name=l84 sig_type=std_logic lab=plate_n3}
T {8 unit(s) a side: 5.72u square cmim, about 50 fF, binary steps} 2130 -160 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MS3 w=84u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l85 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2120 0 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -30 0 0 {name=l87 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 2120 30 0 0 {name=l88 sig_type=std_logic lab=plate_n3}
T {10.5u per unit, minimum length: on-state Q 17.8 at ss_hot, off C 39 fF in all} 2140 40 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MUP3 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l89 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2120 200 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 230 0 0 {name=l92 sig_type=std_logic lab=plate_p3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 340 0 0 {name=MDP3 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 340 0 0 {name=l93 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2120 340 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 310 0 0 {name=l95 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 2120 370 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 200 0 0 {name=MUN3 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 200 0 0 {name=l97 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2370 200 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 170 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2370 230 0 0 {name=l100 sig_type=std_logic lab=plate_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 340 0 0 {name=MDN3 w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 340 0 0 {name=l101 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2370 340 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2370 310 0 0 {name=l103 sig_type=std_logic lab=plate_n3}
C {lab_pin.sym} 2370 370 0 0 {name=l104 sig_type=std_logic lab=vss}
T {weak pull-up, 0.15u/2u: plate to vdd when off, cuts junction C; some 100k keeps the off-state Q near 80} 2140 240 0 0 0 0.15 0.15 {}
T {weak pull-down, 0.15u/2u: plate to 0 V when on, for full gate drive} 2140 380 0 0 0 0.15 0.15 {}
