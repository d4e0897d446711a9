v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 30 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 60 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 90 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 120 0 0 {name=p5 lab=hold}
C {iopin.sym} -400 150 0 0 {name=p6 lab=ipump}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vctrl}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vzero}
C {iopin.sym} -400 240 0 0 {name=p9 lab=vmid}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vss}
T {Current-steering charge pump} -400 -120 0 0 0.3 0.3 {}
T {Sign: the oscillator runs slower as vctrl rises, so up sinks Icp from vctrl and dn sources it} -400 350 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RN w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 3 0 {name=l1 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 0 -270 1 0 {name=l2 sig_type=std_logic lab=vbn}
T {20k: cascode gate 0.2 V above vbn} 20 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNREFC w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 3 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -120 1 0 {name=l4 sig_type=std_logic lab=xn0}
C {lab_pin.sym} -20 -150 0 0 {name=l5 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 20 -150 2 0 {name=l6 sig_type=std_logic lab=vss}
T {unit 8u/1u at 10.4 uA, weak inversion for headroom} 40 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNREF w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 3 0 {name=l7 sig_type=std_logic lab=xn0}
C {lab_pin.sym} 20 -20 1 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -50 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -50 2 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -150 0 0 {name=MNO1C w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -180 3 0 {name=l11 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 280 -120 1 0 {name=l12 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 240 -150 0 0 {name=l13 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 280 -150 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -50 0 0 {name=MNO1 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -80 3 0 {name=l15 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 280 -20 1 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -50 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -50 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -650 0 0 {name=MPREF w=16u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -680 3 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -620 1 0 {name=l20 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 240 -650 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -650 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {unit 16u/1u at 10.4 uA, weak inversion for headroom} 300 -695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -550 0 0 {name=MPREFC w=16u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -580 3 0 {name=l23 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 280 -520 1 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 240 -550 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 280 -550 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 260 -420 0 0 {name=RP w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -450 3 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 -390 1 0 {name=l28 sig_type=std_logic lab=vcp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 -800 0 0 {name=XHOLD VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 480 -800 0 0 {name=l29 sig_type=std_logic lab=hold}
C {lab_pin.sym} 560 -800 2 0 {name=l30 sig_type=std_logic lab=holdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -50 0 0 {name=MNGN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -80 3 0 {name=l31 sig_type=std_logic lab=vbnp}
C {lab_pin.sym} 540 -20 1 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 -50 0 0 {name=l33 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 -50 2 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 50 0 0 {name=MPGN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 20 3 0 {name=l35 sig_type=std_logic lab=vbnp}
C {lab_pin.sym} 540 80 1 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 50 0 0 {name=l37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 50 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 150 0 0 {name=MNOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 120 3 0 {name=l39 sig_type=std_logic lab=vbnp}
C {lab_pin.sym} 540 180 1 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 150 0 0 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 150 2 0 {name=l42 sig_type=std_logic lab=vss}
T {hold turns the pump sources off} 560 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -650 0 0 {name=MPGP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -680 3 0 {name=l43 sig_type=std_logic lab=vbpp}
C {lab_pin.sym} 540 -620 1 0 {name=l44 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 -650 0 0 {name=l45 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 -650 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -550 0 0 {name=MNGP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -580 3 0 {name=l47 sig_type=std_logic lab=vbpp}
C {lab_pin.sym} 540 -520 1 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 500 -550 0 0 {name=l49 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 -550 2 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -450 0 0 {name=MPOFF w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -480 3 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -420 1 0 {name=l52 sig_type=std_logic lab=vbpp}
C {lab_pin.sym} 500 -450 0 0 {name=l53 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 540 -450 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -650 0 0 {name=MPSRC w=16u l=1u ng=1 m='mratio' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -680 3 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -620 1 0 {name=l56 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 760 -650 0 0 {name=l57 sig_type=std_logic lab=vbpp}
C {lab_pin.sym} 800 -650 2 0 {name=l58 sig_type=std_logic lab=vdd}
T {m = mratio} 820 -695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -550 0 0 {name=MPCAS w=16u l=1u ng=1 m='mratio' model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -580 3 0 {name=l59 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 800 -520 1 0 {name=l60 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 760 -550 0 0 {name=l61 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 800 -550 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -400 0 0 {name=MPSW w=14u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -430 3 0 {name=l63 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 800 -370 1 0 {name=l64 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 760 -400 0 0 {name=l65 sig_type=std_logic lab=dnbg}
C {lab_pin.sym} 800 -400 2 0 {name=l66 sig_type=std_logic lab=vdd}
T {dn sources Icp into vctrl} 820 -445 0 0 0.2 0.2 {}
T {14u with its dummy for 2.5 times the current: dn stays within 1.2% of its mid value at vdd - 0.30 V. Wider switches load the PFD's inverters through the pass gates and shift the static offset (offset deck at tt: -3.9 ps with 16u and 8u, -1.0 ps with 14u and 7u).} 820 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -400 0 0 {name=MPSWD w=14u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -430 3 0 {name=l67 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1060 -370 1 0 {name=l68 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1020 -400 0 0 {name=l69 sig_type=std_logic lab=dng}
C {lab_pin.sym} 1060 -400 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -250 0 0 {name=MNSW w=7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -280 3 0 {name=l71 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 -220 1 0 {name=l72 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 760 -250 0 0 {name=l73 sig_type=std_logic lab=upg}
C {lab_pin.sym} 800 -250 2 0 {name=l74 sig_type=std_logic lab=vss}
T {up sinks Icp from vctrl because the oscillator slows as vctrl rises} 820 -295 0 0 0.2 0.2 {}
T {7u with its dummy, half the PMOS switch: up stays within 1.4% of its mid value at 0.30 V} 820 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -250 0 0 {name=MNSWD w=7u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -280 3 0 {name=l75 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1060 -220 1 0 {name=l76 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1020 -250 0 0 {name=l77 sig_type=std_logic lab=upbg}
C {lab_pin.sym} 1060 -250 2 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -150 0 0 {name=MNCAS w=8u l=1u ng=1 m='mratio' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -180 3 0 {name=l79 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 800 -120 1 0 {name=l80 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 760 -150 0 0 {name=l81 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 800 -150 2 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -50 0 0 {name=MNSRC w=8u l=1u ng=1 m='mratio' model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -80 3 0 {name=l83 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 800 -20 1 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -50 0 0 {name=l85 sig_type=std_logic lab=vbnp}
C {lab_pin.sym} 800 -50 2 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -650 0 0 {name=MPL1 w=16u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -680 3 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -620 1 0 {name=l88 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1280 -650 0 0 {name=l89 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1320 -650 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -650 0 0 {name=MPL2 w=16u l=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -680 3 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -620 1 0 {name=l92 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1540 -650 0 0 {name=l93 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1580 -650 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -400 0 0 {name=MNA1 w=4u l=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {pairs and loads doubled with the tails, so the amplifier keeps its bias point} 1340 -445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -430 3 0 {name=l95 sig_type=std_logic lab=am1}
C {lab_pin.sym} 1320 -370 1 0 {name=l96 sig_type=std_logic lab=ntl}
C {lab_pin.sym} 1280 -400 0 0 {name=l97 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1320 -400 2 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -400 0 0 {name=MNA2 w=4u l=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -430 3 0 {name=l99 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1580 -370 1 0 {name=l100 sig_type=std_logic lab=ntl}
C {lab_pin.sym} 1540 -400 0 0 {name=l101 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1580 -400 2 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -250 0 0 {name=MNT w=8u l=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -280 3 0 {name=l103 sig_type=std_logic lab=ntl}
C {lab_pin.sym} 1320 -220 1 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -250 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 -250 2 0 {name=l106 sig_type=std_logic lab=vss}
T {166 uA at tt, doubled for the larger Icp: with up or dn alone on, vrep stays within 0.12 V of vctrl over the window} 1340 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -650 0 0 {name=MPT w=16u l=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
T {doubled with MNT} 1860 -695 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -680 3 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -620 1 0 {name=l108 sig_type=std_logic lab=ptl}
C {lab_pin.sym} 1800 -650 0 0 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1840 -650 2 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -500 0 0 {name=MPB1 w=8u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -530 3 0 {name=l111 sig_type=std_logic lab=ptl}
C {lab_pin.sym} 1840 -470 1 0 {name=l112 sig_type=std_logic lab=am2}
C {lab_pin.sym} 1800 -500 0 0 {name=l113 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1840 -500 2 0 {name=l114 sig_type=std_logic lab=ptl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -500 0 0 {name=MPB2 w=8u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -530 3 0 {name=l115 sig_type=std_logic lab=ptl}
C {lab_pin.sym} 2100 -470 1 0 {name=l116 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2060 -500 0 0 {name=l117 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2100 -500 2 0 {name=l118 sig_type=std_logic lab=ptl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -250 0 0 {name=MNL1 w=8u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -280 3 0 {name=l119 sig_type=std_logic lab=am2}
C {lab_pin.sym} 1840 -220 1 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -250 0 0 {name=l121 sig_type=std_logic lab=am2}
C {lab_pin.sym} 1840 -250 2 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -250 0 0 {name=MNL2 w=8u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -280 3 0 {name=l123 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2100 -220 1 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 -250 0 0 {name=l125 sig_type=std_logic lab=am2}
C {lab_pin.sym} 2100 -250 2 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2340 -400 0 0 {name=CREP w=18e-6 l=18e-6 model=cap_cmim spiceprefix=X m=2}
C {lab_pin.sym} 2340 -430 3 0 {name=l127 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2340 -370 1 0 {name=l128 sig_type=std_logic lab=vss}
T {1 pF in two plates holds vrep through the pulses of the larger Icp} 2360 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -150 0 0 {name=MNH w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -180 3 0 {name=l129 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2360 -120 1 0 {name=l130 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2320 -150 0 0 {name=l131 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2360 -150 2 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -50 0 0 {name=MPH w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -80 3 0 {name=l133 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2360 -20 1 0 {name=l134 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2320 -50 0 0 {name=l135 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2360 -50 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {In hold the output switches are parked off and the tails steered into vrep. The long source devices leak about 1 uA at ff and 125 degC with their gates at vss, and only the short switches block it.} 2700 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -650 0 0 {name=MNTU w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -680 3 0 {name=l201 sig_type=std_logic lab=upg}
C {lab_pin.sym} 2720 -620 1 0 {name=l202 sig_type=std_logic lab=up}
C {lab_pin.sym} 2680 -650 0 0 {name=l203 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2720 -650 2 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -550 0 0 {name=MPTU w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -580 3 0 {name=l205 sig_type=std_logic lab=upg}
C {lab_pin.sym} 2720 -520 1 0 {name=l206 sig_type=std_logic lab=up}
C {lab_pin.sym} 2680 -550 0 0 {name=l207 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2720 -550 2 0 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -650 0 0 {name=MNTUB w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -680 3 0 {name=l209 sig_type=std_logic lab=upbg}
C {lab_pin.sym} 2980 -620 1 0 {name=l210 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2940 -650 0 0 {name=l211 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2980 -650 2 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -550 0 0 {name=MPTUB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -580 3 0 {name=l213 sig_type=std_logic lab=upbg}
C {lab_pin.sym} 2980 -520 1 0 {name=l214 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2940 -550 0 0 {name=l215 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2980 -550 2 0 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 -650 0 0 {name=MNTDB w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3240 -680 3 0 {name=l217 sig_type=std_logic lab=dnbg}
C {lab_pin.sym} 3240 -620 1 0 {name=l218 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3200 -650 0 0 {name=l219 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3240 -650 2 0 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -550 0 0 {name=MPTDB w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -580 3 0 {name=l221 sig_type=std_logic lab=dnbg}
C {lab_pin.sym} 3240 -520 1 0 {name=l222 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 3200 -550 0 0 {name=l223 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3240 -550 2 0 {name=l224 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -650 0 0 {name=MNTD w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -680 3 0 {name=l225 sig_type=std_logic lab=dng}
C {lab_pin.sym} 3500 -620 1 0 {name=l226 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3460 -650 0 0 {name=l227 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3500 -650 2 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -550 0 0 {name=MPTD w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 -580 3 0 {name=l229 sig_type=std_logic lab=dng}
C {lab_pin.sym} 3500 -520 1 0 {name=l230 sig_type=std_logic lab=dn}
C {lab_pin.sym} 3460 -550 0 0 {name=l231 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3500 -550 2 0 {name=l232 sig_type=std_logic lab=vdd}
T {Matched gates keep each edge pair aligned. The dn pair is twice as wide, because the PMOS switch has twice the gate area.} 2700 -695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -400 0 0 {name=MNUPK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 3 0 {name=l233 sig_type=std_logic lab=upg}
C {lab_pin.sym} 2720 -370 1 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 -400 0 0 {name=l235 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2720 -400 2 0 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -400 0 0 {name=MPUBK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -430 3 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -370 1 0 {name=l238 sig_type=std_logic lab=upbg}
C {lab_pin.sym} 2940 -400 0 0 {name=l239 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2980 -400 2 0 {name=l240 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 -400 0 0 {name=MPDBK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -430 3 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3240 -370 1 0 {name=l242 sig_type=std_logic lab=dnbg}
C {lab_pin.sym} 3200 -400 0 0 {name=l243 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 3240 -400 2 0 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -400 0 0 {name=MNDK w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 -430 3 0 {name=l245 sig_type=std_logic lab=dng}
C {lab_pin.sym} 3500 -370 1 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3460 -400 0 0 {name=l247 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3500 -400 2 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -150 0 0 {name=MNHZ w=20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -180 3 0 {name=l249 sig_type=std_logic lab=vzero}
C {lab_pin.sym} 2620 -120 1 0 {name=l250 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2580 -150 0 0 {name=l251 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2620 -150 2 0 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -50 0 0 {name=MPHZ w=20u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -80 3 0 {name=l253 sig_type=std_logic lab=vzero}
C {lab_pin.sym} 2620 -20 1 0 {name=l254 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2580 -50 0 0 {name=l255 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2620 -50 2 0 {name=l256 sig_type=std_logic lab=vdd}
T {Hold also ties the C1 node to vmid, so C1 does not charge through R. The switch is wide because both devices are barely on at mid rail at ss, 1.14 V and -40 degC.} 2620 -195 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 820 -900 0 0 {name=MRATIO only_toplevel=false value=".param mratio=10"}
T {Pump mirror ratio m: Icp = m x Iref (10.4 uA at tt), 104 uA at tt, 88.5 uA at ss_hot and 122.6 uA at ff_cold. With R halved and C1 doubled it keeps the zero and moves the third pole above 6 MHz. The model bench puts the bandwidth at 2.10, 2.07 and 2.43 MHz at the nominal lock points. Over every lock point and control end of the chosen bands it spans 1.31 to 2.96 MHz, because the band gain spans 2:1 (-205 to -409 MHz/V). m = 10 keeps every lock point and every top end inside 1.5 to 3.0 MHz, and the low end at ss_hot falls short.} 820 -940 0 0 0.2 0.2 {}
T {estimated wire loads} -400 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 500 0 0 {name=CW_am1 model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} -400 470 0 0 {name=lw_am1 sig_type=std_logic lab=am1}
C {lab_pin.sym} -400 530 0 0 {name=lw_am1_vss sig_type=std_logic lab=vss}
T {am1: 17 um} -385 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 500 0 0 {name=CW_am2 model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} -240 470 0 0 {name=lw_am2 sig_type=std_logic lab=am2}
C {lab_pin.sym} -240 530 0 0 {name=lw_am2_vss sig_type=std_logic lab=vss}
T {am2: 17 um} -225 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 500 0 0 {name=CW_dn model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} -80 470 0 0 {name=lw_dn sig_type=std_logic lab=dn}
C {lab_pin.sym} -80 530 0 0 {name=lw_dn_vss sig_type=std_logic lab=vss}
T {dn: 6 um} -65 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 500 0 0 {name=CW_dnb model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 80 470 0 0 {name=lw_dnb sig_type=std_logic lab=dnb}
C {lab_pin.sym} 80 530 0 0 {name=lw_dnb_vss sig_type=std_logic lab=vss}
T {dnb: 6 um} 95 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 500 0 0 {name=CW_dnbg model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 240 470 0 0 {name=lw_dnbg sig_type=std_logic lab=dnbg}
C {lab_pin.sym} 240 530 0 0 {name=lw_dnbg_vss sig_type=std_logic lab=vss}
T {dnbg: 12 um} 255 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CW_dng model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=lw_dng sig_type=std_logic lab=dng}
C {lab_pin.sym} 400 530 0 0 {name=lw_dng_vss sig_type=std_logic lab=vss}
T {dng: 12 um} 415 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 500 0 0 {name=CW_hold model=cparasitic C=3.6f spiceprefix=X}
C {lab_pin.sym} 560 470 0 0 {name=lw_hold sig_type=std_logic lab=hold}
C {lab_pin.sym} 560 530 0 0 {name=lw_hold_vss sig_type=std_logic lab=vss}
T {hold: 36 um} 575 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 500 0 0 {name=CW_holdb model=cparasitic C=3.6f spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=lw_holdb sig_type=std_logic lab=holdb}
C {lab_pin.sym} 720 530 0 0 {name=lw_holdb_vss sig_type=std_logic lab=vss}
T {holdb: 36 um} 735 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 500 0 0 {name=CW_ipump model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} 880 470 0 0 {name=lw_ipump sig_type=std_logic lab=ipump}
C {lab_pin.sym} 880 530 0 0 {name=lw_ipump_vss sig_type=std_logic lab=vss}
T {ipump: 17 um} 895 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 500 0 0 {name=CW_ntail model=cparasitic C=1.4f spiceprefix=X}
C {lab_pin.sym} 1040 470 0 0 {name=lw_ntail sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1040 530 0 0 {name=lw_ntail_vss sig_type=std_logic lab=vss}
T {ntail: 14 um} 1055 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=CW_ntl model=cparasitic C=2.1f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=lw_ntl sig_type=std_logic lab=ntl}
C {lab_pin.sym} 1200 530 0 0 {name=lw_ntl_vss sig_type=std_logic lab=vss}
T {ntl: 21 um} 1215 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 500 0 0 {name=CW_ptail model=cparasitic C=1.4f spiceprefix=X}
C {lab_pin.sym} 1360 470 0 0 {name=lw_ptail sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1360 530 0 0 {name=lw_ptail_vss sig_type=std_logic lab=vss}
T {ptail: 14 um} 1375 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 660 0 0 {name=CW_ptl model=cparasitic C=3.1f spiceprefix=X}
C {lab_pin.sym} -400 630 0 0 {name=lw_ptl sig_type=std_logic lab=ptl}
C {lab_pin.sym} -400 690 0 0 {name=lw_ptl_vss sig_type=std_logic lab=vss}
T {ptl: 31 um} -385 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 660 0 0 {name=CW_up model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} -240 630 0 0 {name=lw_up sig_type=std_logic lab=up}
C {lab_pin.sym} -240 690 0 0 {name=lw_up_vss sig_type=std_logic lab=vss}
T {up: 6 um} -225 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 660 0 0 {name=CW_upb model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} -80 630 0 0 {name=lw_upb sig_type=std_logic lab=upb}
C {lab_pin.sym} -80 690 0 0 {name=lw_upb_vss sig_type=std_logic lab=vss}
T {upb: 6 um} -65 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 660 0 0 {name=CW_upbg model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 80 630 0 0 {name=lw_upbg sig_type=std_logic lab=upbg}
C {lab_pin.sym} 80 690 0 0 {name=lw_upbg_vss sig_type=std_logic lab=vss}
T {upbg: 12 um} 95 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 660 0 0 {name=CW_upg model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=lw_upg sig_type=std_logic lab=upg}
C {lab_pin.sym} 240 690 0 0 {name=lw_upg_vss sig_type=std_logic lab=vss}
T {upg: 12 um} 255 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 660 0 0 {name=CW_vbn model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} 400 630 0 0 {name=lw_vbn sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 690 0 0 {name=lw_vbn_vss sig_type=std_logic lab=vss}
T {vbn: 29 um} 415 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 660 0 0 {name=CW_vbnp model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} 560 630 0 0 {name=lw_vbnp sig_type=std_logic lab=vbnp}
C {lab_pin.sym} 560 690 0 0 {name=lw_vbnp_vss sig_type=std_logic lab=vss}
T {vbnp: 17 um} 575 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 660 0 0 {name=CW_vbp model=cparasitic C=2.6f spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=lw_vbp sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 690 0 0 {name=lw_vbp_vss sig_type=std_logic lab=vss}
T {vbp: 26 um} 735 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 660 0 0 {name=CW_vbpp model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} 880 630 0 0 {name=lw_vbpp sig_type=std_logic lab=vbpp}
C {lab_pin.sym} 880 690 0 0 {name=lw_vbpp_vss sig_type=std_logic lab=vss}
T {vbpp: 17 um} 895 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 660 0 0 {name=CW_vcp model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=lw_vcp sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1040 690 0 0 {name=lw_vcp_vss sig_type=std_logic lab=vss}
T {vcp: 17 um} 1055 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 660 0 0 {name=CW_vctrl model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=lw_vctrl sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1200 690 0 0 {name=lw_vctrl_vss sig_type=std_logic lab=vss}
T {vctrl: 22 um} 1215 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 660 0 0 {name=CW_vmid model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 1360 630 0 0 {name=lw_vmid sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1360 690 0 0 {name=lw_vmid_vss sig_type=std_logic lab=vss}
T {vmid: 12 um} 1375 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 820 0 0 {name=CW_vrep model=cparasitic C=7.6f spiceprefix=X}
C {lab_pin.sym} -400 790 0 0 {name=lw_vrep sig_type=std_logic lab=vrep}
C {lab_pin.sym} -400 850 0 0 {name=lw_vrep_vss sig_type=std_logic lab=vss}
T {vrep: 76 um} -385 865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 820 0 0 {name=CW_vzero model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} -240 790 0 0 {name=lw_vzero sig_type=std_logic lab=vzero}
C {lab_pin.sym} -240 850 0 0 {name=lw_vzero_vss sig_type=std_logic lab=vss}
T {vzero: 6 um} -225 865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 820 0 0 {name=CW_xn0 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} -80 790 0 0 {name=lw_xn0 sig_type=std_logic lab=xn0}
C {lab_pin.sym} -80 850 0 0 {name=lw_xn0_vss sig_type=std_logic lab=vss}
T {xn0: 6 um} -65 865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 820 0 0 {name=CW_xn1 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 80 790 0 0 {name=lw_xn1 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 80 850 0 0 {name=lw_xn1_vss sig_type=std_logic lab=vss}
T {xn1: 6 um} 95 865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 820 0 0 {name=CW_xn2 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 240 790 0 0 {name=lw_xn2 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 240 850 0 0 {name=lw_xn2_vss sig_type=std_logic lab=vss}
T {xn2: 16 um} 255 865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 820 0 0 {name=CW_xp0 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 400 790 0 0 {name=lw_xp0 sig_type=std_logic lab=xp0}
C {lab_pin.sym} 400 850 0 0 {name=lw_xp0_vss sig_type=std_logic lab=vss}
T {xp0: 6 um} 415 865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 820 0 0 {name=CW_xp2 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 560 790 0 0 {name=lw_xp2 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 560 850 0 0 {name=lw_xp2_vss sig_type=std_logic lab=vss}
T {xp2: 16 um} 575 865 0 0 0.2 0.2 {}
