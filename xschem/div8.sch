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
