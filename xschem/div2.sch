v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -260 0 0 {name=p2 lab=q}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l_MP1_g lab=fb}
C {lab_pin.sym} 20 -70 0 0 {name=l_MP1_d lab=s1}
C {lab_pin.sym} 20 -130 0 0 {name=l_MP1_s lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l_MP1_b lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l_MP2_g lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l_MP2_d lab=n1}
C {lab_pin.sym} 20 -30 0 0 {name=l_MP2_s lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l_MP2_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l_MN1_g lab=fb}
C {lab_pin.sym} 20 70 0 0 {name=l_MN1_d lab=n1}
C {lab_pin.sym} 20 130 0 0 {name=l_MN1_s lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l_MN1_b lab=vss}
T {input latch, n1 follows not fb while clk is low} -100 160 0 0 0.2 0.2 {}
T {series pmos 3x the nmos so n1 charges as fast as it discharges} -100 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 w=1.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l_MP3_g lab=clk}
C {lab_pin.sym} 320 -70 0 0 {name=l_MP3_d lab=n2}
C {lab_pin.sym} 320 -130 0 0 {name=l_MP3_s lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l_MP3_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l_MN2_g lab=n1}
C {lab_pin.sym} 320 -30 0 0 {name=l_MN2_d lab=n2}
C {lab_pin.sym} 320 30 0 0 {name=l_MN2_s lab=s2}
C {lab_pin.sym} 320 0 0 0 {name=l_MN2_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l_MN3_g lab=clk}
C {lab_pin.sym} 320 70 0 0 {name=l_MN3_d lab=s2}
C {lab_pin.sym} 320 130 0 0 {name=l_MN3_s lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l_MN3_b lab=vss}
T {precharge stage, evaluates while clk is high} 200 210 0 0 0.2 0.2 {}
T {precharge pmos kept below the evaluate nmos to hold the clk load down} 200 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l_MP4_g lab=n2}
C {lab_pin.sym} 620 -70 0 0 {name=l_MP4_d lab=fb}
C {lab_pin.sym} 620 -130 0 0 {name=l_MP4_s lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l_MP4_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l_MN4_g lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l_MN4_d lab=fb}
C {lab_pin.sym} 620 30 0 0 {name=l_MN4_s lab=s3}
C {lab_pin.sym} 620 0 0 0 {name=l_MN4_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN5 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l_MN5_g lab=n2}
C {lab_pin.sym} 620 70 0 0 {name=l_MN5_d lab=s3}
C {lab_pin.sym} 620 130 0 0 {name=l_MN5_s lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l_MN5_b lab=vss}
T {output stage, fb toggles on each rising clk} 500 160 0 0 0.2 0.2 {}
T {Widths doubled to carry the estimated wire loads. At half these widths the stage divided 5.25 GHz by about 3 at ss_hot, because fb rose too late to turn n1 over in the short clk low phase.} 500 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -50 0 0 {name=MP6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -50 0 0 {name=l_MP6_g lab=fb}
C {lab_pin.sym} 920 -20 0 0 {name=l_MP6_d lab=q}
C {lab_pin.sym} 920 -80 0 0 {name=l_MP6_s lab=vdd}
C {lab_pin.sym} 920 -50 0 0 {name=l_MP6_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MN6 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 50 0 0 {name=l_MN6_g lab=fb}
C {lab_pin.sym} 920 20 0 0 {name=l_MN6_d lab=q}
C {lab_pin.sym} 920 80 0 0 {name=l_MN6_s lab=vss}
C {lab_pin.sym} 920 50 0 0 {name=l_MN6_b lab=vss}
T {buffer keeps the next clock load off fb} 800 160 0 0 0.2 0.2 {}
T {MN6 at 3/4 of MP6 lengthens the low pulse of q, which the next stage needs at 5.25 GHz at ss_hot} 800 185 0 0 0.2 0.2 {}
T {estimated wire loads} -400 305 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 385 0 0 {name=CW_clk model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} -400 355 0 0 {name=lw_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -400 415 0 0 {name=lw_clk_vss sig_type=std_logic lab=vss}
T {clk: 12 um} -385 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 385 0 0 {name=CW_fb model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} -240 355 0 0 {name=lw_fb sig_type=std_logic lab=fb}
C {lab_pin.sym} -240 415 0 0 {name=lw_fb_vss sig_type=std_logic lab=vss}
T {fb: 18 um} -225 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 385 0 0 {name=CW_n1 model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} -80 355 0 0 {name=lw_n1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -80 415 0 0 {name=lw_n1_vss sig_type=std_logic lab=vss}
T {n1: 9 um} -65 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 385 0 0 {name=CW_n2 model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 80 355 0 0 {name=lw_n2 sig_type=std_logic lab=n2}
C {lab_pin.sym} 80 415 0 0 {name=lw_n2_vss sig_type=std_logic lab=vss}
T {n2: 12 um} 95 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 385 0 0 {name=CW_q model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 240 355 0 0 {name=lw_q sig_type=std_logic lab=q}
C {lab_pin.sym} 240 415 0 0 {name=lw_q_vss sig_type=std_logic lab=vss}
T {q: 6 um} 255 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 385 0 0 {name=CW_s1 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 400 355 0 0 {name=lw_s1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 415 0 0 {name=lw_s1_vss sig_type=std_logic lab=vss}
T {s1: 6 um} 415 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 385 0 0 {name=CW_s2 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 560 355 0 0 {name=lw_s2 sig_type=std_logic lab=s2}
C {lab_pin.sym} 560 415 0 0 {name=lw_s2_vss sig_type=std_logic lab=vss}
T {s2: 6 um} 575 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 385 0 0 {name=CW_s3 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 720 355 0 0 {name=lw_s3 sig_type=std_logic lab=s3}
C {lab_pin.sym} 720 415 0 0 {name=lw_s3_vss sig_type=std_logic lab=vss}
T {s3: 6 um} 735 430 0 0 0.2 0.2 {}
