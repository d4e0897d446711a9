v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=5u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l8 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 w=14u l=0.13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 w=21u l=0.13u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=mid}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=out}
T {first stage} -40 60 0 0 0.2 0.2 {}
T {spine driver: P/N of 1.5 balances the spine edges at ss_hot, sized for 45 ps edges at tt} 360 60 0 0 0.2 0.2 {}
