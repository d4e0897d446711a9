v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=rstb}
C {opin.sym} -400 -220 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l_x1_clk lab=clk}
C {lab_pin.sym} -90 0 0 0 {name=l_x1_d lab=qn1}
C {lab_pin.sym} -90 20 0 0 {name=l_x1_rb lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=l_x1_q lab=q1}
C {lab_pin.sym} 90 0 0 0 {name=l_x1_qn lab=qn1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 -20 0 0 {name=l_x2_clk lab=qn1}
C {lab_pin.sym} 210 0 0 0 {name=l_x2_d lab=qn2}
C {lab_pin.sym} 210 20 0 0 {name=l_x2_rb lab=rstb}
C {lab_pin.sym} 390 -20 0 0 {name=l_x2_q lab=q2}
C {lab_pin.sym} 390 0 0 0 {name=l_x2_qn lab=qn2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 -20 0 0 {name=l_x3_clk lab=qn2}
C {lab_pin.sym} 510 0 0 0 {name=l_x3_d lab=qn3}
C {lab_pin.sym} 510 20 0 0 {name=l_x3_rb lab=rstb}
C {lab_pin.sym} 690 -20 0 0 {name=l_x3_q lab=q}
C {lab_pin.sym} 690 0 0 0 {name=l_x3_qn lab=qn3}
T {ripple counter, each stage clocked by the previous Q_N} -100 80 0 0 0.2 0.2 {}
T {ripple delay stays inside the loop and well under a 1 GHz cycle} -100 105 0 0 0.2 0.2 {}
T {rstb low clears every stage, q low} -100 130 0 0 0.2 0.2 {}
T {estimated wire loads} -400 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 280 0 0 {name=CW_clk model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} -400 250 0 0 {name=lw_clk sig_type=std_logic lab=clk}
C {lab_pin.sym} -400 310 0 0 {name=lw_clk_vss sig_type=std_logic lab=vss}
T {clk: 3 um} -385 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 280 0 0 {name=CW_q model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} -240 250 0 0 {name=lw_q sig_type=std_logic lab=q}
C {lab_pin.sym} -240 310 0 0 {name=lw_q_vss sig_type=std_logic lab=vss}
T {q: 3 um} -225 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 280 0 0 {name=CW_q1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} -80 250 0 0 {name=lw_q1 sig_type=std_logic lab=q1}
C {lab_pin.sym} -80 310 0 0 {name=lw_q1_vss sig_type=std_logic lab=vss}
T {q1: 3 um} -65 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 280 0 0 {name=CW_q2 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 80 250 0 0 {name=lw_q2 sig_type=std_logic lab=q2}
C {lab_pin.sym} 80 310 0 0 {name=lw_q2_vss sig_type=std_logic lab=vss}
T {q2: 3 um} 95 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 280 0 0 {name=CW_qn1 model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 240 250 0 0 {name=lw_qn1 sig_type=std_logic lab=qn1}
C {lab_pin.sym} 240 310 0 0 {name=lw_qn1_vss sig_type=std_logic lab=vss}
T {qn1: 9 um} 255 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 280 0 0 {name=CW_qn2 model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 400 250 0 0 {name=lw_qn2 sig_type=std_logic lab=qn2}
C {lab_pin.sym} 400 310 0 0 {name=lw_qn2_vss sig_type=std_logic lab=vss}
T {qn2: 9 um} 415 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 280 0 0 {name=CW_qn3 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 560 250 0 0 {name=lw_qn3 sig_type=std_logic lab=qn3}
C {lab_pin.sym} 560 310 0 0 {name=lw_qn3_vss sig_type=std_logic lab=vss}
T {qn3: 6 um} 575 325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 280 0 0 {name=CW_rstb model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=lw_rstb sig_type=std_logic lab=rstb}
C {lab_pin.sym} 720 310 0 0 {name=lw_rstb_vss sig_type=std_logic lab=vss}
T {rstb: 9 um} 735 325 0 0 0.2 0.2 {}
