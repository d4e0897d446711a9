v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vdds}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=slice}
C {sg13g2_pr/rhigh.sym} -100 0 0 0 {name=RF w=0.5u l=3u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=drive}
C {lab_pin.sym} -100 30 0 0 {name=l4 sig_type=std_logic lab=slice}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=slice}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 w=18u l=0.13u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=slice}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l12 sig_type=std_logic lab=drive}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l13 sig_type=std_logic lab=drive}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 w=42u l=0.13u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1020 30 0 0 {name=l20 sig_type=std_logic lab=out}
T {input coupling 150 fF: RF holds the pre-driver at its own trip point, so no DC threshold sits between the slicer and the driver. RF is about 9 kohm so that the stage settles within the window at slow and cold} -240 60 0 0 0.2 0.2 {}
T {pre-driver 12u/18u at a fanout of about 3.5: a DC-coupled stage here moved the delay sigma by 1 ps at ss_hot} -40 120 0 0 0.2 0.2 {}
T {spine driver 24u/42u: the spine peaks above 97% of vdd at ss_hot. P/N is 1.75, which centres the duty into the spine at ss_hot and keeps the low level under 10% of vdd at slow and cold} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW_in model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 630 0 0 {name=l22 sig_type=std_logic lab=vss}
T {in: 13 um} 20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 600 0 0 {name=CW_slice model=cparasitic C=3.0f spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=l23 sig_type=std_logic lab=slice}
C {lab_pin.sym} 150 630 0 0 {name=l24 sig_type=std_logic lab=vss}
T {slice: 29.5 um} 170 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CW_drive model=cparasitic C=3.9f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l25 sig_type=std_logic lab=drive}
C {lab_pin.sym} 300 630 0 0 {name=l26 sig_type=std_logic lab=vss}
T {drive: 39 um} 320 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 600 0 0 {name=CW_out model=cparasitic C=2.3f spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 450 630 0 0 {name=l28 sig_type=std_logic lab=vss}
T {out: 22.5 um} 470 640 0 0 0.2 0.2 {}
T {estimated wire loads: 0.1 fF per um of estimated net length} -40 520 0 0 0.2 0.2 {}
