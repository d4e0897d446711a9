v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {opin.sym} -400 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 0 0 0 {name=CC model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 0 {name=l_CC_p lab=in}
C {lab_pin.sym} -300 30 0 0 {name=l_CC_m lab=ac}
C {sg13g2_pr/rhigh.sym} -100 0 0 0 {name=RF w=0.5u l=8u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l_RF_p lab=sl}
C {lab_pin.sym} -100 30 0 0 {name=l_RF_m lab=ac}
T {input coupling: the spine's DC level and swing vary with corner and band} -340 80 0 0 0.2 0.2 {}
T {RF self-biases MNA/MPA at their trip point, so the stage slices the spine at its own mean} -340 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=MPA w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -50 0 0 {name=l_MPA_g lab=ac}
C {lab_pin.sym} 120 -20 0 0 {name=l_MPA_d lab=sl}
C {lab_pin.sym} 120 -80 0 0 {name=l_MPA_s lab=vdd}
C {lab_pin.sym} 120 -50 0 0 {name=l_MPA_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MNA w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l_MNA_g lab=ac}
C {lab_pin.sym} 120 20 0 0 {name=l_MNA_d lab=sl}
C {lab_pin.sym} 120 80 0 0 {name=l_MNA_s lab=vss}
C {lab_pin.sym} 120 50 0 0 {name=l_MNA_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=MPB w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -50 0 0 {name=l_MPB_g lab=sl}
C {lab_pin.sym} 320 -20 0 0 {name=l_MPB_d lab=sb}
C {lab_pin.sym} 320 -80 0 0 {name=l_MPB_s lab=vdd}
C {lab_pin.sym} 320 -50 0 0 {name=l_MPB_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MNB w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l_MNB_g lab=sl}
C {lab_pin.sym} 320 20 0 0 {name=l_MNB_d lab=sb}
C {lab_pin.sym} 320 80 0 0 {name=l_MNB_s lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l_MNB_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -50 0 0 {name=MPC w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -50 0 0 {name=l_MPC_g lab=sb}
C {lab_pin.sym} 520 -20 0 0 {name=l_MPC_d lab=out}
C {lab_pin.sym} 520 -80 0 0 {name=l_MPC_s lab=vdd}
C {lab_pin.sym} 520 -50 0 0 {name=l_MPC_b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=MNC w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 50 0 0 {name=l_MNC_g lab=sb}
C {lab_pin.sym} 520 20 0 0 {name=l_MNC_d lab=out}
C {lab_pin.sym} 520 80 0 0 {name=l_MNC_s lab=vss}
C {lab_pin.sym} 520 50 0 0 {name=l_MNC_b lab=vss}
T {three inverters: each gains only about 1.2 to 1.4 at 4.7 GHz at ss_hot, so a 0.5 V spine swing needs all three} 60 130 0 0 0.2 0.2 {}
T {with 1u stages the clock fell short of full swing there. The inverters doubled with div2, because the doubled div2 needs a clk of the same edges and duty} 60 155 0 0 0.2 0.2 {}
T {MNC 2u against MPC 6u holds ck high for about 59% of the cycle at 5.25 GHz at ss_hot. At 53% div2a's low output pulse was too short for div2b at 5.25 GHz} 60 180 0 0 0.2 0.2 {}
T {odd stage count: div2a counts the spine's falling edges} 60 205 0 0 0.2 0.2 {}
T {estimated wire loads} -400 275 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 355 0 0 {name=CW_ac model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} -400 325 0 0 {name=lw_ac sig_type=std_logic lab=ac}
C {lab_pin.sym} -400 385 0 0 {name=lw_ac_vss sig_type=std_logic lab=vss}
T {ac: 18 um} -385 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 355 0 0 {name=CW_in model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} -240 325 0 0 {name=lw_in sig_type=std_logic lab=in}
C {lab_pin.sym} -240 385 0 0 {name=lw_in_vss sig_type=std_logic lab=vss}
T {in: 8 um} -225 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 355 0 0 {name=CW_out model=cparasitic C=0.7f spiceprefix=X}
C {lab_pin.sym} -80 325 0 0 {name=lw_out sig_type=std_logic lab=out}
C {lab_pin.sym} -80 385 0 0 {name=lw_out_vss sig_type=std_logic lab=vss}
T {out: 7 um} -65 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 355 0 0 {name=CW_sb model=cparasitic C=1.4f spiceprefix=X}
C {lab_pin.sym} 80 325 0 0 {name=lw_sb sig_type=std_logic lab=sb}
C {lab_pin.sym} 80 385 0 0 {name=lw_sb_vss sig_type=std_logic lab=vss}
T {sb: 14 um} 95 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 355 0 0 {name=CW_sl model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} 240 325 0 0 {name=lw_sl sig_type=std_logic lab=sl}
C {lab_pin.sym} 240 385 0 0 {name=lw_sl_vss sig_type=std_logic lab=vss}
T {sl: 17 um} 255 400 0 0 0.2 0.2 {}
