v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {.param rin_l=8u
.param cin_w=5u}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=vbn}
C {opin.sym} -300 -80 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RI1 w=1u l='rin_l' model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=fp}
C {sg13g2_pr/rppd.sym} 200 -800 0 0 {name=RI2 w=1u l='rin_l' model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -830 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 -770 0 0 {name=l4 sig_type=std_logic lab=fn}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=CS1 model=cap_cmim w='cin_w' l='cin_w' m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l5 sig_type=std_logic lab=fp}
C {lab_pin.sym} 0 -570 0 0 {name=l6 sig_type=std_logic lab=ap}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=CS2 model=cap_cmim w='cin_w' l='cin_w' m=1 spiceprefix=X}
C {lab_pin.sym} 200 -630 0 0 {name=l7 sig_type=std_logic lab=fn}
C {lab_pin.sym} 200 -570 0 0 {name=l8 sig_type=std_logic lab=an}
C {sg13g2_pr/rhigh.sym} 400 -600 0 0 {name=RG1 w=0.5u l=4u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 0 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 400 -570 0 0 {name=l10 sig_type=std_logic lab=gate}
C {sg13g2_pr/rhigh.sym} 600 -600 0 0 {name=RG2 w=0.5u l=4u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l11 sig_type=std_logic lab=an}
C {lab_pin.sym} 600 -570 0 0 {name=l12 sig_type=std_logic lab=gate}
C {sg13g2_pr/rhigh.sym} 800 -600 0 0 {name=RT w=0.5u l=5u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -570 0 0 {name=l14 sig_type=std_logic lab=gate}
C {sg13g2_pr/rhigh.sym} 1000 -600 0 0 {name=RB w=0.5u l=29.7u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l15 sig_type=std_logic lab=gate}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=CBYP model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l90 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 -570 0 0 {name=l91 sig_type=std_logic lab=vss}
T {bypass 0.38 pF: the line's mean falls about 18 mV as the ring starts, and without it the gate node followed through the couplings and relaxed over several ns, which moved the pair's input capacitance and the ring's frequency by up to 19 ppm across a tuning window at ss_hot} 1160 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -570 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=an}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l19 sig_type=std_logic lab=diode}
C {lab_pin.sym} 20 30 0 0 {name=l20 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 w=10u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l21 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -30 0 0 {name=l23 sig_type=std_logic lab=pair}
C {lab_pin.sym} 220 30 0 0 {name=l24 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT w=8u l=0.5u ng=2 m=26 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 w=20u l=0.13u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l29 sig_type=std_logic lab=diode}
C {lab_pin.sym} 620 0 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l32 sig_type=std_logic lab=diode}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 w=20u l=0.13u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l33 sig_type=std_logic lab=diode}
C {lab_pin.sym} 820 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l36 sig_type=std_logic lab=pair}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l37 sig_type=std_logic lab=pair}
C {lab_pin.sym} 1000 30 0 0 {name=l38 sig_type=std_logic lab=slice}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RF w=0.5u l=6u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 30 0 0 {name=l40 sig_type=std_logic lab=slice}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN3 w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l41 sig_type=std_logic lab=slice}
C {lab_pin.sym} 20 250 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 280 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 250 0 0 {name=MP3 w=12u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l45 sig_type=std_logic lab=slice}
C {lab_pin.sym} 220 250 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 220 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l48 sig_type=std_logic lab=out}
T {input network, set per tap position on the instance: rin_l sets the series rppd and cin_w the side of the coupling cap. The strong taps get a longer resistor and a smaller cap, so every position reaches the pair with the same amplitude and delay} -40 -740 0 0 0.2 0.2 {}
T {The RC also removes the third harmonic that node 4 carries before the decision} -40 -710 0 0 0.2 0.2 {}
T {gate bias 0.86 vdd: lifts the tail node to about 0.27 V at ss_hot, 50 mV and more above the tail's saturation voltage in every sample. The shorter RT also settles the couplings sooner} 360 -540 0 0 0.2 0.2 {}
T {pair 10u: fully switched by the weakest tap through its network, with less gate drive than 8u needs, so the tail node sits higher. No pre-amplifier} -40 60 0 0 0.2 0.2 {}
T {tail m=26 units of 25 uA, 650 uA: the mirror output must still slew rail to rail at 4 GHz at ss_hot and at slow and cold. The unit is 8u/0.5u in two fingers, whose saturation voltage is 0.18 V at ss_hot against 0.255 V for a 2u unit. The bias's vbn diode is built of the same unit} 360 60 0 0 0.2 0.2 {}
T {mirror 20u: holds the diode near 0.50 V at ss_hot, so the pair keeps its drain above the raised gate bias less a threshold} 560 110 0 0 0.2 0.2 {}
T {MN1 takes the inn side, so that the slicer's one inversion leaves out in phase with the tap} 560 140 0 0 0.2 0.2 {}
T {output coupling 108 fF against the slicer's gate, so the slicer sees more of the pair's swing at 650 uA. RF about 18 kohm holds the slicer at its own trip point and settles by 8.5 ns at slow and cold} 960 60 0 0 0.2 0.2 {}
T {slicer 8u/12u: self-biased, so its threshold follows the pair output's mean. It drives the buffer's 150 fF coupling directly} -40 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW_inp model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 630 0 0 {name=l50 sig_type=std_logic lab=vss}
T {inp: 3 um} 20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 600 0 0 {name=CW_inn model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 150 570 0 0 {name=l51 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 630 0 0 {name=l52 sig_type=std_logic lab=vss}
T {inn: 3 um} 170 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CW_fp model=cparasitic C=1.1f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l53 sig_type=std_logic lab=fp}
C {lab_pin.sym} 300 630 0 0 {name=l54 sig_type=std_logic lab=vss}
T {fp: 11 um} 320 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 600 0 0 {name=CW_fn model=cparasitic C=1.1f spiceprefix=X}
C {lab_pin.sym} 450 570 0 0 {name=l55 sig_type=std_logic lab=fn}
C {lab_pin.sym} 450 630 0 0 {name=l56 sig_type=std_logic lab=vss}
T {fn: 11 um} 470 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW_ap model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l57 sig_type=std_logic lab=ap}
C {lab_pin.sym} 600 630 0 0 {name=l58 sig_type=std_logic lab=vss}
T {ap: 16.5 um} 620 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 600 0 0 {name=CW_an model=cparasitic C=1.7f spiceprefix=X}
C {lab_pin.sym} 750 570 0 0 {name=l59 sig_type=std_logic lab=an}
C {lab_pin.sym} 750 630 0 0 {name=l60 sig_type=std_logic lab=vss}
T {an: 16.5 um} 770 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CW_gate model=cparasitic C=3.1f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l61 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 630 0 0 {name=l62 sig_type=std_logic lab=vss}
T {gate: 31 um} 920 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 600 0 0 {name=CW_vbn model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} 1050 570 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1050 630 0 0 {name=l64 sig_type=std_logic lab=vss}
T {vbn: 29 um} 1070 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW_diode model=cparasitic C=3.0f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l65 sig_type=std_logic lab=diode}
C {lab_pin.sym} 0 830 0 0 {name=l66 sig_type=std_logic lab=vss}
T {diode: 29.5 um} 20 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 800 0 0 {name=CW_pair model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=l67 sig_type=std_logic lab=pair}
C {lab_pin.sym} 150 830 0 0 {name=l68 sig_type=std_logic lab=vss}
T {pair: 25 um} 170 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=CW_tail model=cparasitic C=4.0f spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 830 0 0 {name=l70 sig_type=std_logic lab=vss}
T {tail: 40 um} 320 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 800 0 0 {name=CW_slice model=cparasitic C=2.6f spiceprefix=X}
C {lab_pin.sym} 450 770 0 0 {name=l71 sig_type=std_logic lab=slice}
C {lab_pin.sym} 450 830 0 0 {name=l72 sig_type=std_logic lab=vss}
T {slice: 25.5 um} 470 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW_out model=cparasitic C=1.4f spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 830 0 0 {name=l74 sig_type=std_logic lab=vss}
T {out: 14 um} 620 840 0 0 0.2 0.2 {}
T {estimated wire loads: 0.1 fF per um of estimated net length} -40 520 0 0 0.2 0.2 {}
