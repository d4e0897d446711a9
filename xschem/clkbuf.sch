v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -160 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=vdds}
C {iopin.sym} -300 -40 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -200 30 0 0 {name=l2 sig_type=std_logic lab=slice}
C {sg13g2_pr/rhigh.sym} -100 0 0 0 {name=RF w=0.5u l=4u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -30 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} -100 30 0 0 {name=l4 sig_type=std_logic lab=slice}
T {input coupling: 58 fF against about 13 fF of gate. RF self-biases the first stage at its own trip point, so the duty follows the tap's mean. CB and RF (about 12 kohm) settle to 2 mV within the 10 ns after the ring starts, cold included} -240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=slice}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 w=6u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=slice}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l12 sig_type=std_logic lab=mid}
T {first stage 4u/6u at fan-out 1: biased at its trip point it is a linear amplifier, and at ss, 1.14 V, -40 C it gains enough at 4 GHz only lightly loaded. It burns class-A current, so it is kept small} -40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l21 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l23 sig_type=std_logic lab=gain}
C {lab_pin.sym} 820 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP2 w=6u l=0.13u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l25 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l28 sig_type=std_logic lab=gain}
T {second stage, same size: the first DC-coupled threshold} 760 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 w=16u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1220 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 30 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP4 w=23u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l33 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1420 0 0 0 {name=l34 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1420 -30 0 0 {name=l35 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 1420 30 0 0 {name=l36 sig_type=std_logic lab=out}
T {spine driver 16u/23u: full swing on 154 fF at 4 GHz at every corner, 12u/18u is short of it at ss_hot. Most of its current is the spine's own 0.74 mA at tt. P/N is 1.44 here, because at 25u the duty sat 3% high at ss_hot} 1160 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CW_in model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l37 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 330 0 0 {name=l38 sig_type=std_logic lab=vss}
T {in: 9 um} 20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 300 0 0 {name=CW_slice model=cparasitic C=2.1f spiceprefix=X}
C {lab_pin.sym} 150 270 0 0 {name=l39 sig_type=std_logic lab=slice}
C {lab_pin.sym} 150 330 0 0 {name=l40 sig_type=std_logic lab=vss}
T {slice: 20.5 um} 170 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CW_mid model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l41 sig_type=std_logic lab=mid}
C {lab_pin.sym} 300 330 0 0 {name=l42 sig_type=std_logic lab=vss}
T {mid: 20 um} 320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CW_drive model=cparasitic C=2.6f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l45 sig_type=std_logic lab=drive}
C {lab_pin.sym} 600 330 0 0 {name=l46 sig_type=std_logic lab=vss}
T {drive: 25.5 um} 620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 300 0 0 {name=CW_out model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 750 270 0 0 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 750 330 0 0 {name=l48 sig_type=std_logic lab=vss}
T {out: 16 um} 770 340 0 0 0.2 0.2 {}
T {estimated wire loads: 0.1 fF per um of estimated net length} -40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN3 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l51 sig_type=std_logic lab=gain}
C {lab_pin.sym} 420 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 170 0 0 {name=l53 sig_type=std_logic lab=drive}
C {lab_pin.sym} 420 230 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP3 w=9u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l55 sig_type=std_logic lab=gain}
C {lab_pin.sym} 620 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 170 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l58 sig_type=std_logic lab=drive}
T {third stage 6u/9u, drives the spine driver at fan-out 2.7. With one stage fewer the spine swung past 10% and 90% of vdd by only 9 mV at ss, 1.14 V, -40 C} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=CW_gain model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l59 sig_type=std_logic lab=gain}
C {lab_pin.sym} 900 330 0 0 {name=l60 sig_type=std_logic lab=vss}
T {gain: 18 um} 920 340 0 0 0.2 0.2 {}
