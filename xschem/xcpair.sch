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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1 w=112u l=0.13u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l5 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 -80 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -110 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -50 0 0 {name=l8 sig_type=std_logic lab=ln}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1 w=64u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l9 sig_type=std_logic lab=lp}
C {lab_pin.sym} 20 80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l11 sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 110 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MP2 w=112u l=0.13u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l13 sig_type=std_logic lab=ln}
C {lab_pin.sym} 320 -80 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -110 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -50 0 0 {name=l16 sig_type=std_logic lab=lp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MN2 w=64u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l17 sig_type=std_logic lab=ln}
C {lab_pin.sym} 320 80 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l19 sig_type=std_logic lab=lp}
C {lab_pin.sym} 320 110 0 0 {name=l20 sig_type=std_logic lab=vss}
T {112u as 14 fingers of 8u, 1.75 times the NMOS: the trip point sits 6 to 16 mV below vdd/2 over the corners} 60 -150 0 0 0.2 0.2 {}
T {64u as 8 fingers of 8u: 9.4 mS alone at ss_hot, which leaves room for the layout over the 8 mS row} 60 130 0 0 0.2 0.2 {}
T {8u fingers give 4% more gm per fF than 4u ones, and every fF here moves the bands down} 60 160 0 0 0.2 0.2 {}
T {minimum L for the highest gm per fF} 60 190 0 0 0.2 0.2 {}
