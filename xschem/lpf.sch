v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vzero}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=77.6u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vzero}
T {10 kohm as two 20 kohm units in parallel, each as wide as the pump reference resistor, so Icp x R still follows only the supply} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=40u l=40u m=34 spiceprefix=X}
C {lab_pin.sym} 0 120 0 0 {name=l3 sig_type=std_logic lab=vzero}
C {lab_pin.sym} 0 180 0 0 {name=l4 sig_type=std_logic lab=vss}
T {82 pF in 34 plates: doubled as R is halved, so the zero stays at 195 kHz at tt} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=28.2u l=28.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {1.2 pF, kept because it holds down the varactors' 8 GHz ripple on vctrl. With one varactor pin in parallel the third pole lies at 6.3 to 11.7 MHz over the control window at the three corners, and a second pin brings it to 4.6 MHz at the top.} 340 40 0 0 0.2 0.2 {}
T {estimated wire loads} -400 260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 340 0 0 {name=CW_vctrl model=cparasitic C=3.4f spiceprefix=X}
C {lab_pin.sym} -400 310 0 0 {name=lw_vctrl sig_type=std_logic lab=vctrl}
C {lab_pin.sym} -400 370 0 0 {name=lw_vctrl_vss sig_type=std_logic lab=vss}
T {vctrl: 34.2 um} -385 385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 340 0 0 {name=CW_vzero model=cparasitic C=146.5f spiceprefix=X}
C {lab_pin.sym} -240 310 0 0 {name=lw_vzero sig_type=std_logic lab=vzero}
C {lab_pin.sym} -240 370 0 0 {name=lw_vzero_vss sig_type=std_logic lab=vss}
T {vzero: 1465 um} -225 385 0 0 0.2 0.2 {}
