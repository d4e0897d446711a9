v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -80 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RI1 w=1u l=8u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=fp}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=RI2 w=1u l=8u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -830 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 -770 0 0 {name=l4 sig_type=std_logic lab=fn}
T {input filter: 2 kohm into the preamplifier input through CS. It filters the third harmonic less than 3 kohm did, but the weak taps then lose less amplitude, and the delay between tap 1 and tap 4 is 1 ps smaller at ss_hot} -40 -740 0 0 0.2 0.2 {}
T {The third harmonic moves the line crossing by up to 14 ps on the outer taps. The filter has no capacitor of its own, to keep the loss it puts on the line low} -40 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CS1 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l5 sig_type=std_logic lab=fp}
C {lab_pin.sym} 0 -570 0 0 {name=l6 sig_type=std_logic lab=ap}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=CS2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -630 0 0 {name=l7 sig_type=std_logic lab=fn}
C {lab_pin.sym} 200 -570 0 0 {name=l8 sig_type=std_logic lab=an}
C {sg13g2_pr/rhigh.sym} 400 -600 0 0 {name=RG1 w=0.5u l=8u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 400 -570 0 0 {name=l10 sig_type=std_logic lab=gate}
C {sg13g2_pr/rhigh.sym} 600 -600 0 0 {name=RG2 w=0.5u l=8u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l11 sig_type=std_logic lab=an}
C {lab_pin.sym} 600 -570 0 0 {name=l12 sig_type=std_logic lab=gate}
C {sg13g2_pr/rhigh.sym} 800 -600 0 0 {name=RT w=0.5u l=10.8u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -570 0 0 {name=l14 sig_type=std_logic lab=gate}
C {sg13g2_pr/rhigh.sym} 1000 -600 0 0 {name=RB w=0.5u l=29.7u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1000 -570 0 0 {name=l16 sig_type=std_logic lab=vss}
T {input coupling: the preamplifier never sees the line level} -40 -540 0 0 0.2 0.2 {}
T {gate bias 0.73 vdd. RG about 22 kohm settles the coupling within 2 ns of the ring starting} 360 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MA1 w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 -300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -330 0 0 {name=l19 sig_type=std_logic lab=gn}
C {lab_pin.sym} 20 -270 0 0 {name=l20 sig_type=std_logic lab=atail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MA2 w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 220 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -330 0 0 {name=l23 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 -270 0 0 {name=l24 sig_type=std_logic lab=atail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MTA w=2u l=0.5u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -330 0 0 {name=l27 sig_type=std_logic lab=atail}
C {lab_pin.sym} 420 -270 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RL1 w=1u l=8u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -270 0 0 {name=l30 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RL2 w=1u l=8u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -270 0 0 {name=l32 sig_type=std_logic lab=gp}
T {preamplifier: gain about 1.8 at 4 GHz, so the pair below switches fully on the weakest tap} -40 -240 0 0 0.2 0.2 {}
T {L=0.13u halves the input capacitance seen by the filter. The offset of this pair adds about 0.6 ps to the delay sigma at ss_hot} -40 -215 0 0 0.2 0.2 {}
T {tail: bias device m=12, about 390 uA at tt} 360 -240 0 0 0.2 0.2 {}
T {loads about 2.1 kohm: output level about 0.77 V at tt and 0.65 V at ss_hot. At ss_hot the pair's tail then sits near 0.09 V, so MT runs in triode there} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l33 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l35 sig_type=std_logic lab=diode}
C {lab_pin.sym} 20 30 0 0 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l37 sig_type=std_logic lab=gn}
C {lab_pin.sym} 220 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l39 sig_type=std_logic lab=pair}
C {lab_pin.sym} 220 30 0 0 {name=l40 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT w=2u l=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l45 sig_type=std_logic lab=diode}
C {lab_pin.sym} 620 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l48 sig_type=std_logic lab=diode}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l49 sig_type=std_logic lab=diode}
C {lab_pin.sym} 820 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l52 sig_type=std_logic lab=pair}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l53 sig_type=std_logic lab=pair}
C {lab_pin.sym} 1000 30 0 0 {name=l54 sig_type=std_logic lab=slice}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RF w=0.5u l=6u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l55 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 1200 30 0 0 {name=l56 sig_type=std_logic lab=slice}
T {input pair, DC-coupled to the preamplifier} -40 60 0 0 0.2 0.2 {}
T {tail: bias device m=16, about 520 uA at tt. The tail slews the pair output, whose slope sets how much the slicer's mismatch moves the edge} 360 60 0 0 0.2 0.2 {}
T {mirror load, 4u for the 520 uA tail} 560 110 0 0 0.2 0.2 {}
T {output coupling: 74 fF, about five times the slicer's gate} 960 60 0 0 0.2 0.2 {}
T {RF self-biases MN3/MP3 at their own trip point. About 18 kohm, to settle with CC within the 10 ns after the ring starts; a lower value loads the stage and costs its gain at ss, 1.14 V, -40 C} 960 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN3 w=6u l=0.13u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l57 sig_type=std_logic lab=slice}
C {lab_pin.sym} 20 250 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l59 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 20 280 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MP3 w=9u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l61 sig_type=std_logic lab=slice}
C {lab_pin.sym} 220 250 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 220 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l64 sig_type=std_logic lab=sharp}
T {slicer: 6u/9u, because its current mismatch moves the delay. Every inverter of the path keeps P/N at 1.5, so each trip point sits where the next stage slices} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 250 0 0 {name=CC2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l65 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 400 280 0 0 {name=l66 sig_type=std_logic lab=edge}
C {sg13g2_pr/rhigh.sym} 600 250 0 0 {name=RF2 w=0.5u l=6u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 0 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 280 0 0 {name=l68 sig_type=std_logic lab=edge}
T {second self-biased stage: the edge is sliced again at its own mean, so no fixed threshold meets the slicer's slow output} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MN4 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l69 sig_type=std_logic lab=edge}
C {lab_pin.sym} 820 250 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 220 0 0 {name=l71 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 280 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MP4 w=12u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l73 sig_type=std_logic lab=edge}
C {lab_pin.sym} 1020 250 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 220 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 280 0 0 {name=l76 sig_type=std_logic lab=out}
T {output stage 8u/12u: drives the buffer's coupling at fan-out 1} 760 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW_inp model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l77 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 630 0 0 {name=l78 sig_type=std_logic lab=vss}
T {inp: 3 um} 20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 600 0 0 {name=CW_inn model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=l79 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 630 0 0 {name=l80 sig_type=std_logic lab=vss}
T {inn: 3 um} 170 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CW_fp model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l81 sig_type=std_logic lab=fp}
C {lab_pin.sym} 300 630 0 0 {name=l82 sig_type=std_logic lab=vss}
T {fp: 10 um} 320 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 600 0 0 {name=CW_fn model=cparasitic C=1.0f spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=l83 sig_type=std_logic lab=fn}
C {lab_pin.sym} 450 630 0 0 {name=l84 sig_type=std_logic lab=vss}
T {fn: 10 um} 470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW_ap model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l85 sig_type=std_logic lab=ap}
C {lab_pin.sym} 600 630 0 0 {name=l86 sig_type=std_logic lab=vss}
T {ap: 16 um} 620 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 600 0 0 {name=CW_an model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 750 570 0 0 {name=l87 sig_type=std_logic lab=an}
C {lab_pin.sym} 750 630 0 0 {name=l88 sig_type=std_logic lab=vss}
T {an: 16 um} 770 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CW_gate model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l89 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 630 0 0 {name=l90 sig_type=std_logic lab=vss}
T {gate: 12 um} 920 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 600 0 0 {name=CW_gn model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1050 570 0 0 {name=l91 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1050 630 0 0 {name=l92 sig_type=std_logic lab=vss}
T {gn: 14.5 um} 1070 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CW_gp model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l93 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1200 630 0 0 {name=l94 sig_type=std_logic lab=vss}
T {gp: 14.5 um} 1220 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW_atail model=cparasitic C=2.1f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l95 sig_type=std_logic lab=atail}
C {lab_pin.sym} 0 830 0 0 {name=l96 sig_type=std_logic lab=vss}
T {atail: 21 um} 20 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 800 0 0 {name=CW_vbn model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=l97 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 150 830 0 0 {name=l98 sig_type=std_logic lab=vss}
T {vbn: 20 um} 170 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW_diode model=cparasitic C=1.8f spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l99 sig_type=std_logic lab=diode}
C {lab_pin.sym} 300 830 0 0 {name=l100 sig_type=std_logic lab=vss}
T {diode: 17.5 um} 320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 800 0 0 {name=CW_pair model=cparasitic C=2.0f spiceprefix=X}
C {lab_pin.sym} 450 770 0 0 {name=l101 sig_type=std_logic lab=pair}
C {lab_pin.sym} 450 830 0 0 {name=l102 sig_type=std_logic lab=vss}
T {pair: 19.5 um} 470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW_tail model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l103 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 830 0 0 {name=l104 sig_type=std_logic lab=vss}
T {tail: 22 um} 620 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 800 0 0 {name=CW_slice model=cparasitic C=2.3f spiceprefix=X}
C {lab_pin.sym} 750 770 0 0 {name=l105 sig_type=std_logic lab=slice}
C {lab_pin.sym} 750 830 0 0 {name=l106 sig_type=std_logic lab=vss}
T {slice: 22.5 um} 770 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 800 0 0 {name=CW_sharp model=cparasitic C=2.4f spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l107 sig_type=std_logic lab=sharp}
C {lab_pin.sym} 900 830 0 0 {name=l108 sig_type=std_logic lab=vss}
T {sharp: 23.5 um} 920 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 800 0 0 {name=CW_edge model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1050 770 0 0 {name=l109 sig_type=std_logic lab=edge}
C {lab_pin.sym} 1050 830 0 0 {name=l110 sig_type=std_logic lab=vss}
T {edge: 25 um} 1070 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CW_out model=cparasitic C=1.4f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l111 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 830 0 0 {name=l112 sig_type=std_logic lab=vss}
T {out: 14 um} 1220 840 0 0 0.2 0.2 {}
T {estimated wire loads: 0.1 fF per um of estimated net length} -40 520 0 0 0.2 0.2 {}
