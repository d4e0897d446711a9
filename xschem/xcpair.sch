v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=lp}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=ln}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1 w=80u l=0.13u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l5 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 -80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -110 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -50 0 0 {name=l8 sig_type=std_logic lab=ln}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1 w=48u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l9 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l11 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 110 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MP2 w=80u l=0.13u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l13 sig_type=std_logic lab=ln}
C {lab_pin.sym} 320 -80 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -110 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -50 0 0 {name=l16 sig_type=std_logic lab=lp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MN2 w=48u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l17 sig_type=std_logic lab=ln}
C {lab_pin.sym} 320 80 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l19 sig_type=std_logic lab=lp}
C {lab_pin.sym} 320 110 0 0 {name=l20 sig_type=std_logic lab=vss}
T {minimum L for the highest gm per fF, because every fF here is taken from the bank span} -200 180 0 0 0.2 0.2 {}
T {Wp/Wn = 1.67 puts the trip point at 0.595 V at tt and 0.56 V at ss_hot, within 10 mV of vdd/2, so the swing clips evenly at both rails} -200 210 0 0 0.2 0.2 {}
T {48u/80u per inverter: the widest pair that keeps code 0 above 4.10 GHz at ss_hot with the control at its high end} -200 240 0 0 0.2 0.2 {}
