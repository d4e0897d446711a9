v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=en}
C {ipin.sym} -400 40 0 0 {name=p1 lab=hold}
C {opin.sym} -400 80 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 120 0 0 {name=p3 lab=ipump}
C {opin.sym} -400 160 0 0 {name=p4 lab=vmid}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=1u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {core mirror, 25 uA a side. L=0.5u keeps vpb light, so the core settles within 20 ns of the supply} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 w=1u l=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=core}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN2 w=2u l=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l9 sig_type=std_logic lab=vpb}
C {lab_pin.sym} -20 150 0 0 {name=l10 sig_type=std_logic lab=core}
C {lab_pin.sym} 20 180 0 0 {name=l11 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 20 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {K = 4} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l13 sig_type=std_logic lab=core}
C {lab_pin.sym} 180 150 0 0 {name=l14 sig_type=std_logic lab=core}
C {lab_pin.sym} 220 180 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {core diode, the recoverer tail unit} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=RC w=1u l=16.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 20 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {sets Ib = 25 uA at tt} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MS1 w=0.5u l=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 520 30 0 0 {name=l21 sig_type=std_logic lab=kick}
C {lab_pin.sym} 520 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MS2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 480 150 0 0 {name=l24 sig_type=std_logic lab=core}
C {lab_pin.sym} 520 180 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 150 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MS3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l27 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 680 150 0 0 {name=l28 sig_type=std_logic lab=kick}
C {lab_pin.sym} 720 180 0 0 {name=l29 sig_type=std_logic lab=core}
C {lab_pin.sym} 720 150 0 0 {name=l30 sig_type=std_logic lab=vss}
T {injects vpb into the core until it runs} 740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MS4 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l31 sig_type=std_logic lab=kick}
C {lab_pin.sym} 680 300 0 0 {name=l32 sig_type=std_logic lab=enb}
C {lab_pin.sym} 720 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MI1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 30 0 0 {name=l37 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1020 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MI2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} 980 150 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 180 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 150 0 0 {name=l42 sig_type=std_logic lab=vss}
T {enable inverter} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=ME1 w=1u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l43 sig_type=std_logic lab=core}
C {lab_pin.sym} 1180 150 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 180 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l46 sig_type=std_logic lab=vss}
T {hold the core and vbn at vss when disabled} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=ME2 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l48 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 30 0 0 {name=l49 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1220 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=ME3 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 30 0 0 {name=l53 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1420 0 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {turns the pump reference off} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RM1 w=0.5u l=467u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l56 sig_type=std_logic lab=vdiv}
T {vmid divider, 2.5 uA} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 150 0 0 {name=RM2 w=0.5u l=467u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 120 0 0 {name=l57 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 1700 180 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=RR1 w=0.5u l=467u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 30 0 0 {name=l60 sig_type=std_logic lab=vhalf}
T {pump reference divider} 1940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 150 0 0 {name=RR2 w=0.5u l=467u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 120 0 0 {name=l61 sig_type=std_logic lab=vhalf}
C {lab_pin.sym} 1900 180 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 150 0 0 {name=CR model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 120 0 0 {name=l63 sig_type=std_logic lab=vhalf}
C {lab_pin.sym} 2100 180 0 0 {name=l64 sig_type=std_logic lab=vss}
T {filters the reference tap} 2140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MA3 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l66 sig_type=std_logic lab=nota}
C {lab_pin.sym} 2320 30 0 0 {name=l67 sig_type=std_logic lab=nota}
C {lab_pin.sym} 2320 0 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {amplifier load} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=MA4 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l70 sig_type=std_logic lab=nota}
C {lab_pin.sym} 2520 30 0 0 {name=l71 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2520 0 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=MA1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 120 0 0 {name=l73 sig_type=std_logic lab=nota}
C {lab_pin.sym} 2280 150 0 0 {name=l74 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2320 180 0 0 {name=l75 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2320 150 0 0 {name=l76 sig_type=std_logic lab=vss}
T {nmos pair, inputs at vdd/2} 2340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 150 0 0 {name=MA2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 120 0 0 {name=l77 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2480 150 0 0 {name=l78 sig_type=std_logic lab=vhalf}
C {lab_pin.sym} 2520 180 0 0 {name=l79 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2520 150 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MA5 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l81 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2380 300 0 0 {name=l82 sig_type=std_logic lab=core}
C {lab_pin.sym} 2420 330 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l84 sig_type=std_logic lab=vss}
T {tail from the core, about 8 uA} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MR1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l86 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2820 30 0 0 {name=l87 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2820 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {pass device, L=2u to match MR2} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MR2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l90 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 3020 30 0 0 {name=l91 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 3020 0 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {sources Iref into the pump} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2820 150 0 0 {name=RR w=1u l=226u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 120 0 0 {name=l93 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2820 180 0 0 {name=l94 sig_type=std_logic lab=vss}
T {same width as the loop filter resistor; its length sets Iref near 10.3 uA, which centres the bandwidth on the measured gain} 2860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 300 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 270 0 0 {name=l95 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2700 330 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {loop compensation} 2740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MB3 w=4u l=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l98 sig_type=std_logic lab=nbuf}
C {lab_pin.sym} 3320 30 0 0 {name=l99 sig_type=std_logic lab=nbuf}
C {lab_pin.sym} 3320 0 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {buffer load} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MB4 w=4u l=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l102 sig_type=std_logic lab=nbuf}
C {lab_pin.sym} 3520 30 0 0 {name=l103 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3520 0 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 150 0 0 {name=MB1 w=8u l=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 120 0 0 {name=l105 sig_type=std_logic lab=nbuf}
C {lab_pin.sym} 3280 150 0 0 {name=l106 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 3320 180 0 0 {name=l107 sig_type=std_logic lab=btail}
C {lab_pin.sym} 3320 150 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wide long pair: weak inversion leaves the tail headroom at vdd/2 and keeps the offset low} 3340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 150 0 0 {name=MB2 w=8u l=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 120 0 0 {name=l109 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3480 150 0 0 {name=l110 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3520 180 0 0 {name=l111 sig_type=std_logic lab=btail}
C {lab_pin.sym} 3520 150 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MB5 w=2u l=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 270 0 0 {name=l113 sig_type=std_logic lab=btail}
C {lab_pin.sym} 3380 300 0 0 {name=l114 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 3420 330 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 300 0 0 {name=l116 sig_type=std_logic lab=vss}
T {eight core units through the hold switch, 200 uA at tt: slews the 90 pF hold load at 2 V/us, and the output resistance is about 0.7 kohm} 3440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 150 0 0 {name=CB model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 120 0 0 {name=l117 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 3800 180 0 0 {name=l118 sig_type=std_logic lab=vss}
T {6 pF damps the follower while the hold switches are open} 3840 190 0 0 0.2 0.2 {}
T {vmid follower, sources and sinks the hold current, on only in hold} 3300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=MN3 w=8u l=0.5u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 0 {name=l123 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 650 0 0 {name=l124 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 680 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 650 0 0 {name=l126 sig_type=std_logic lab=vss}
T {vbn diode, two tail units (8u/0.5u, two fingers) at about 27 uA each from MT2. A tail unit with its drain at 0.3 V carries 26.2 uA at tt, 24.9 uA at ss_hot and 27.4 uA at ff_cold} 240 690 0 0 0.2 0.2 {}
T {The recoverer tails put about 2 pF on vbn. They hang on this diode outside the reference's loop, which would otherwise ring with them} 240 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=ME4 w=1u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l127 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 150 0 0 {name=l128 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 180 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 150 0 0 {name=l130 sig_type=std_logic lab=vss}
T {tail reference, a diode's voltage over an rppd} 4100 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 0 0 0 {name=MT1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 -30 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4080 0 0 0 {name=l302 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 4120 30 0 0 {name=l303 sig_type=std_logic lab=vy}
C {lab_pin.sym} 4120 0 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {pass device, L=2u to match MT2} 4140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MT2 w=4u l=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 0 {name=l305 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4280 0 0 0 {name=l306 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 4320 30 0 0 {name=l307 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4320 0 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {four pass devices: about 55 uA into the vbn diode, outside the loop} 4340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4120 150 0 0 {name=RT w=1u l=162u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4120 120 0 0 {name=l309 sig_type=std_logic lab=vy}
C {lab_pin.sym} 4120 180 0 0 {name=l310 sig_type=std_logic lab=vss}
T {sets about 13.6 uA from vref; its length centres the tail unit on 25 uA at tt} 4160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MT3 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4580 0 0 0 {name=l312 sig_type=std_logic lab=notb}
C {lab_pin.sym} 4620 30 0 0 {name=l313 sig_type=std_logic lab=notb}
C {lab_pin.sym} 4620 0 0 0 {name=l314 sig_type=std_logic lab=vdd}
T {amplifier load, as the pump reference's} 4640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MT4 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l316 sig_type=std_logic lab=notb}
C {lab_pin.sym} 4820 30 0 0 {name=l317 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 4820 0 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 150 0 0 {name=MT5 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4620 120 0 0 {name=l319 sig_type=std_logic lab=notb}
C {lab_pin.sym} 4580 150 0 0 {name=l320 sig_type=std_logic lab=vy}
C {lab_pin.sym} 4620 180 0 0 {name=l321 sig_type=std_logic lab=ttail}
C {lab_pin.sym} 4620 150 0 0 {name=l322 sig_type=std_logic lab=vss}
T {nmos pair, inputs at vref} 4640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 150 0 0 {name=MT6 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 120 0 0 {name=l323 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 4780 150 0 0 {name=l324 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4820 180 0 0 {name=l325 sig_type=std_logic lab=ttail}
C {lab_pin.sym} 4820 150 0 0 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 300 0 0 {name=MT7 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 270 0 0 {name=l327 sig_type=std_logic lab=ttail}
C {lab_pin.sym} 4680 300 0 0 {name=l328 sig_type=std_logic lab=core}
C {lab_pin.sym} 4720 330 0 0 {name=l329 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 300 0 0 {name=l330 sig_type=std_logic lab=vss}
T {tail from the core, about 8 uA} 4740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5000 150 0 0 {name=CT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 5000 120 0 0 {name=l331 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 5000 180 0 0 {name=l332 sig_type=std_logic lab=vdd}
T {loop compensation} 5040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=ME5 w=1u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -30 0 0 {name=l333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 0 0 0 {name=l334 sig_type=std_logic lab=en}
C {lab_pin.sym} 5220 30 0 0 {name=l335 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 5220 0 0 0 {name=l336 sig_type=std_logic lab=vdd}
T {turns the tail reference off} 5240 40 0 0 0.2 0.2 {}
T {hold switch of the follower's tail} 5500 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 0 0 0 {name=MH2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -30 0 0 {name=l337 sig_type=std_logic lab=core}
C {lab_pin.sym} 5480 0 0 0 {name=l338 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 5520 30 0 0 {name=l339 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 5520 0 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 150 0 0 {name=MH1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 120 0 0 {name=l341 sig_type=std_logic lab=core}
C {lab_pin.sym} 5480 150 0 0 {name=l342 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5520 180 0 0 {name=l343 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 5520 150 0 0 {name=l344 sig_type=std_logic lab=vss}
T {passes core onto the follower's tail in hold} 5540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 150 0 0 {name=MH3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 120 0 0 {name=l345 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 5680 150 0 0 {name=l346 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 5720 180 0 0 {name=l347 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5720 150 0 0 {name=l348 sig_type=std_logic lab=vss}
T {holds the tail off outside hold} 5740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 0 0 0 {name=MH4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5920 -30 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5880 0 0 0 {name=l350 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5920 30 0 0 {name=l351 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 5920 0 0 0 {name=l352 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5900 150 0 0 {name=MH5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5920 120 0 0 {name=l353 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 5880 150 0 0 {name=l354 sig_type=std_logic lab=hold}
C {lab_pin.sym} 5920 180 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5920 150 0 0 {name=l356 sig_type=std_logic lab=vss}
T {hold inverter} 5940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 500 0 0 {name=ME6 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 470 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3680 500 0 0 {name=l402 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3720 530 0 0 {name=l403 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 3720 500 0 0 {name=l404 sig_type=std_logic lab=vdd}
T {turns the diode's feed off} 3740 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3720 650 0 0 {name=RD w=1u l=520u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3720 620 0 0 {name=l405 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 3720 680 0 0 {name=l406 sig_type=std_logic lab=vref}
T {starts the reference and feeds MD about 5 uA} 3760 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 800 0 0 {name=MD w=1.25u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 770 0 0 {name=l407 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3680 800 0 0 {name=l408 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3720 830 0 0 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3720 800 0 0 {name=l410 sig_type=std_logic lab=vss}
T {At about 26 uA per um this diode sits near its zero-temperature-coefficient point, so vref moves with the process corner alone. It rises about as much as the rppd at ss and wcs and falls with it at ff and bcs, where a share of vdd over the rppd moved the tail current by -16 and +19%} 3740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 500 0 0 {name=MT8 w=4u l=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 470 0 0 {name=l451 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 500 0 0 {name=l452 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 3920 530 0 0 {name=l453 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3920 500 0 0 {name=l454 sig_type=std_logic lab=vdd}
T {feeds MD about 27 uA from the reference itself, so its current holds over the corners} 3940 540 0 0 0.2 0.2 {}
T {estimated wire loads: 0.1 fF per um of estimated net length} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CW_btail model=cparasitic C=1.9f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l131 sig_type=std_logic lab=btail}
C {lab_pin.sym} 1000 930 0 0 {name=l132 sig_type=std_logic lab=vss}
T {btail: 19 um} 1020 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 900 0 0 {name=CW_core model=cparasitic C=3.7f spiceprefix=X}
C {lab_pin.sym} 1150 870 0 0 {name=l133 sig_type=std_logic lab=core}
C {lab_pin.sym} 1150 930 0 0 {name=l134 sig_type=std_logic lab=vss}
T {core: 37 um} 1170 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 900 0 0 {name=CW_en model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l135 sig_type=std_logic lab=en}
C {lab_pin.sym} 1300 930 0 0 {name=l136 sig_type=std_logic lab=vss}
T {en: 15 um} 1320 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 900 0 0 {name=CW_enb model=cparasitic C=2.1f spiceprefix=X}
C {lab_pin.sym} 1450 870 0 0 {name=l137 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1450 930 0 0 {name=l138 sig_type=std_logic lab=vss}
T {enb: 21 um} 1470 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=CW_fgate model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l139 sig_type=std_logic lab=fgate}
C {lab_pin.sym} 1600 930 0 0 {name=l140 sig_type=std_logic lab=vss}
T {fgate: 16 um} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 900 0 0 {name=CW_hold model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 1750 870 0 0 {name=l141 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1750 930 0 0 {name=l142 sig_type=std_logic lab=vss}
T {hold: 9 um} 1770 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 900 0 0 {name=CW_holdb model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 1900 870 0 0 {name=l143 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1900 930 0 0 {name=l144 sig_type=std_logic lab=vss}
T {holdb: 12 um} 1920 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2050 900 0 0 {name=CW_ipump model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 2050 870 0 0 {name=l145 sig_type=std_logic lab=ipump}
C {lab_pin.sym} 2050 930 0 0 {name=l146 sig_type=std_logic lab=vss}
T {ipump: 3 um} 2070 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 900 0 0 {name=CW_kick model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=l147 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2200 930 0 0 {name=l148 sig_type=std_logic lab=vss}
T {kick: 12 um} 2220 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1100 0 0 {name=CW_nbuf model=cparasitic C=2.7f spiceprefix=X}
C {lab_pin.sym} 1000 1070 0 0 {name=l149 sig_type=std_logic lab=nbuf}
C {lab_pin.sym} 1000 1130 0 0 {name=l150 sig_type=std_logic lab=vss}
T {nbuf: 27 um} 1020 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 1100 0 0 {name=CW_nota model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 1150 1070 0 0 {name=l151 sig_type=std_logic lab=nota}
C {lab_pin.sym} 1150 1130 0 0 {name=l152 sig_type=std_logic lab=vss}
T {nota: 12 um} 1170 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1100 0 0 {name=CW_notb model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l153 sig_type=std_logic lab=notb}
C {lab_pin.sym} 1300 1130 0 0 {name=l154 sig_type=std_logic lab=vss}
T {notb: 12 um} 1320 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1100 0 0 {name=CW_nsrc model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 1450 1070 0 0 {name=l155 sig_type=std_logic lab=nsrc}
C {lab_pin.sym} 1450 1130 0 0 {name=l156 sig_type=std_logic lab=vss}
T {nsrc: 8 um} 1470 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1100 0 0 {name=CW_ntail model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l157 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1600 1130 0 0 {name=l158 sig_type=std_logic lab=vss}
T {ntail: 9 um} 1620 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 1100 0 0 {name=CW_rtop model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1750 1070 0 0 {name=l159 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1750 1130 0 0 {name=l160 sig_type=std_logic lab=vss}
T {rtop: 6 um} 1770 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1100 0 0 {name=CW_ttail model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 1900 1070 0 0 {name=l161 sig_type=std_logic lab=ttail}
C {lab_pin.sym} 1900 1130 0 0 {name=l162 sig_type=std_logic lab=vss}
T {ttail: 9 um} 1920 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2050 1100 0 0 {name=CW_vbn model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} 2050 1070 0 0 {name=l163 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2050 1130 0 0 {name=l164 sig_type=std_logic lab=vss}
T {vbn: 18 um} 2070 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 1100 0 0 {name=CW_vdiv model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 2200 1070 0 0 {name=l165 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 2200 1130 0 0 {name=l166 sig_type=std_logic lab=vss}
T {vdiv: 12 um} 2220 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1300 0 0 {name=CW_vgp model=cparasitic C=3.8f spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 0 {name=l167 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 1000 1330 0 0 {name=l168 sig_type=std_logic lab=vss}
T {vgp: 38 um} 1020 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 1300 0 0 {name=CW_vgt model=cparasitic C=4.4f spiceprefix=X}
C {lab_pin.sym} 1150 1270 0 0 {name=l169 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1150 1330 0 0 {name=l170 sig_type=std_logic lab=vss}
T {vgt: 44 um} 1170 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1300 0 0 {name=CW_vhalf model=cparasitic C=3.2f spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l171 sig_type=std_logic lab=vhalf}
C {lab_pin.sym} 1300 1330 0 0 {name=l172 sig_type=std_logic lab=vss}
T {vhalf: 32 um} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 1300 0 0 {name=CW_vmid model=cparasitic C=8.5f spiceprefix=X}
C {lab_pin.sym} 1450 1270 0 0 {name=l173 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1450 1330 0 0 {name=l174 sig_type=std_logic lab=vss}
T {vmid: 85 um} 1470 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1300 0 0 {name=CW_vpb model=cparasitic C=2.6f spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l175 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1600 1330 0 0 {name=l176 sig_type=std_logic lab=vss}
T {vpb: 26 um} 1620 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1750 1300 0 0 {name=CW_vref model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 1750 1270 0 0 {name=l177 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1750 1330 0 0 {name=l178 sig_type=std_logic lab=vss}
T {vref: 16 um} 1770 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 1300 0 0 {name=CW_vx model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 0 {name=l179 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1900 1330 0 0 {name=l180 sig_type=std_logic lab=vss}
T {vx: 9 um} 1920 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2050 1300 0 0 {name=CW_vy model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 2050 1270 0 0 {name=l181 sig_type=std_logic lab=vy}
C {lab_pin.sym} 2050 1330 0 0 {name=l182 sig_type=std_logic lab=vss}
T {vy: 9 um} 2070 1340 0 0 0.2 0.2 {}
