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
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CN0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l11 sig_type=std_logic lab=ln}
C {lab_pin.sym} 200 -170 0 0 {name=l12 sig_type=std_logic lab=plate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS0 w=7u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=plate_n0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MBP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l17 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 200 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l20 sig_type=std_logic lab=bitb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MBN0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l21 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 320 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 20 350 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RP0 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l25 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} 200 230 0 0 {name=l26 sig_type=std_logic lab=bitb0}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=RN0 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l27 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 300 230 0 0 {name=l28 sig_type=std_logic lab=bitb0}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CP1 model=cap_cmim w=5.72u l=5.72u m=2 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l29 sig_type=std_logic lab=lp}
C {lab_pin.sym} 500 -170 0 0 {name=l30 sig_type=std_logic lab=plate_p1}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CN1 model=cap_cmim w=5.72u l=5.72u m=2 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l31 sig_type=std_logic lab=ln}
C {lab_pin.sym} 700 -170 0 0 {name=l32 sig_type=std_logic lab=plate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MS1 w=14u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l33 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l35 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 520 30 0 0 {name=l36 sig_type=std_logic lab=plate_n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MBP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l37 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 200 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 230 0 0 {name=l40 sig_type=std_logic lab=bitb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 320 0 0 {name=MBN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 320 0 0 {name=l41 sig_type=std_logic lab=b1}
C {lab_pin.sym} 520 320 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 290 0 0 {name=l43 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 520 350 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 700 200 0 0 {name=RP1 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=l45 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 700 230 0 0 {name=l46 sig_type=std_logic lab=bitb1}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RN1 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l47 sig_type=std_logic lab=plate_n1}
C {lab_pin.sym} 800 230 0 0 {name=l48 sig_type=std_logic lab=bitb1}
C {sg13g2_pr/cap_cmim.sym} 1000 -200 0 0 {name=CP2 model=cap_cmim w=5.72u l=5.72u m=4 spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l49 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1000 -170 0 0 {name=l50 sig_type=std_logic lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=CN2 model=cap_cmim w=5.72u l=5.72u m=4 spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l51 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1200 -170 0 0 {name=l52 sig_type=std_logic lab=plate_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS2 w=28u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l53 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 0 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -30 0 0 {name=l55 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 1020 30 0 0 {name=l56 sig_type=std_logic lab=plate_n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MBP2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l57 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 200 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 170 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l60 sig_type=std_logic lab=bitb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MBN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1020 320 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 290 0 0 {name=l63 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 1020 350 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=RP2 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l65 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 1200 230 0 0 {name=l66 sig_type=std_logic lab=bitb2}
C {sg13g2_pr/rhigh.sym} 1300 200 0 0 {name=RN2 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l67 sig_type=std_logic lab=plate_n2}
C {lab_pin.sym} 1300 230 0 0 {name=l68 sig_type=std_logic lab=bitb2}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=CP3 model=cap_cmim w=5.72u l=5.72u m=8 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=l69 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1500 -170 0 0 {name=l70 sig_type=std_logic lab=plate_p3}
C {sg13g2_pr/cap_cmim.sym} 1700 -200 0 0 {name=CN3 model=cap_cmim w=5.72u l=5.72u m=8 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l71 sig_type=std_logic lab=ln}
C {lab_pin.sym} 1700 -170 0 0 {name=l72 sig_type=std_logic lab=plate_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MS3 w=56u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l73 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1520 0 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l75 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 1520 30 0 0 {name=l76 sig_type=std_logic lab=plate_n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MBP3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l77 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1520 200 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 170 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 230 0 0 {name=l80 sig_type=std_logic lab=bitb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=MBN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 320 0 0 {name=l81 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1520 320 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 290 0 0 {name=l83 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 1520 350 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1700 200 0 0 {name=RP3 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l85 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 1700 230 0 0 {name=l86 sig_type=std_logic lab=bitb3}
C {sg13g2_pr/rhigh.sym} 1800 200 0 0 {name=RN3 w=0.5u l=14u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l87 sig_type=std_logic lab=plate_n3}
C {lab_pin.sym} 1800 230 0 0 {name=l88 sig_type=std_logic lab=bitb3}
T {unit 5.72u x 5.72u cmim, about 50 fF, m = 2^k per bit, so the steps are binary} -300 450 0 0 0.2 0.2 {}
T {switch 7u per unit: its off-state capacitance is most of the fixed load at code 0, and narrower switches pay for the wider pair at a small cost in on-state Q} -300 480 0 0 0.2 0.2 {}
T {plates go to the inverse bit through 41k rhigh: 0 V when the switch is on, vdd when off to cut junction C} -300 510 0 0 0.2 0.2 {}
