v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=lp}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=ln}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vctrl}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CP model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l5 sig_type=std_logic lab=lp}
C {lab_pin.sym} 0 -170 0 0 {name=l6 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=CN model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l7 sig_type=std_logic lab=ln}
C {lab_pin.sym} 300 -170 0 0 {name=l8 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 0 0 0 0 {name=MVP w=1u l=0.7u ng=1 m=33 model=sg13_lv_pmos spiceprefix=X rfmode=1}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=vctrl}
C {sg13g2_pr/sg13_lv_rf_pmos.sym} 300 0 0 0 {name=MVN w=1u l=0.7u ng=1 m=33 model=sg13_lv_pmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 -30 0 0 {name=l15 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 320 30 0 0 {name=l16 sig_type=std_logic lab=vctrl}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RGP w=0.5u l=3.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=vbias}
C {sg13g2_pr/rhigh.sym} 300 200 0 0 {name=RGN w=0.5u l=3.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l19 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 300 230 0 0 {name=l20 sig_type=std_logic lab=vbias}
C {sg13g2_pr/rhigh.sym} 600 -200 0 0 {name=RSP w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l21 sig_type=std_logic lab=lp}
C {lab_pin.sym} 600 -170 0 0 {name=l22 sig_type=std_logic lab=vbias}
C {sg13g2_pr/rhigh.sym} 700 -200 0 0 {name=RSN w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l23 sig_type=std_logic lab=ln}
C {lab_pin.sym} 700 -170 0 0 {name=l24 sig_type=std_logic lab=vbias}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=RSB w=0.5u l=1u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l25 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 600 130 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CS model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l27 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 800 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 100 0 0 {name=CW model=cparasitic C=90f spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l29 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 900 130 0 0 {name=l30 sig_type=std_logic lab=vss}
T {inversion-mode pmos pair: source, drain and n-well on vctrl, gates AC coupled to the line, so a rising vctrl inverts the channel and lowers the frequency} -300 300 0 0 0.2 0.2 {}
T {the two halves' odd-order currents cancel at vctrl and their even orders add, so vctrl carries the second harmonic: about 53 mV peak to peak at 8 GHz at tt and 35 mV at ss_hot in the whole core (loop bench settling runs, schematic), shunted only by C2 and the well. It lies far above the loop bandwidth and sets no reference spur, but it moves the frequency against a control held on an ideal source, so the loop bench corrects its preset from the core's own frequency. At low frequency vctrl sees the two gate capacitances in series with the coupling caps, and the well} -300 330 0 0 0.2 0.2 {}
T {gates held near 0.13 V, about 0.2 of the ring DC level from the rhigh divider, which centres the large-signal C-V step in the control window. The divider is about 2.4 kohm at its tap so that the gates settle in about 40 ns; it loads the line with 24 kohm a side} -300 360 0 0 0.2 0.2 {}
T {gate feeds of about 10k settle the rectified gate level in about 25 ns, for about 3% more tank loss; with 300k that took 0.7 us and drew several uA from vctrl through the loop. Gates swing below vss, which is safe because no junction touches them} -300 390 0 0 0.2 0.2 {}
T {33 fingers of 1u x 0.7u: the longer channel lowers the overlap share of the minimum capacitance, separate fingers keep the gate resistance low} -300 420 0 0 0.2 0.2 {}
T {CW: n-well to substrate, estimated at 150 um2 and 60 um of well edge per side} -300 450 0 0 0.2 0.2 {}
T {estimated wire loads} -300 520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 600 0 0 {name=CW_gate_n model=cparasitic C=6.6f spiceprefix=X}
C {lab_pin.sym} -300 570 0 0 {name=lw_gate_n sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -300 630 0 0 {name=lw_gate_n_vss sig_type=std_logic lab=vss}
T {gate_n: 65.5 um} -285 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -140 600 0 0 {name=CW_gate_p model=cparasitic C=6.6f spiceprefix=X}
C {lab_pin.sym} -140 570 0 0 {name=lw_gate_p sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -140 630 0 0 {name=lw_gate_p_vss sig_type=std_logic lab=vss}
T {gate_p: 65.5 um} -125 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 20 600 0 0 {name=CW_ln model=cparasitic C=4.6f spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=lw_ln sig_type=std_logic lab=ln}
C {lab_pin.sym} 20 630 0 0 {name=lw_ln_vss sig_type=std_logic lab=vss}
T {ln: 46 um} 35 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 180 600 0 0 {name=CW_lp model=cparasitic C=4.6f spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=lw_lp sig_type=std_logic lab=lp}
C {lab_pin.sym} 180 630 0 0 {name=lw_lp_vss sig_type=std_logic lab=vss}
T {lp: 46 um} 195 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 600 0 0 {name=CW_vbias model=cparasitic C=3.8f spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=lw_vbias sig_type=std_logic lab=vbias}
C {lab_pin.sym} 340 630 0 0 {name=lw_vbias_vss sig_type=std_logic lab=vss}
T {vbias: 38 um} 355 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=CW_vctrl model=cparasitic C=11.7f spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=lw_vctrl sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 500 630 0 0 {name=lw_vctrl_vss sig_type=std_logic lab=vss}
T {vctrl: 117 um} 515 645 0 0 0.2 0.2 {}
