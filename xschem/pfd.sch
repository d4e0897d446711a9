v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 30 0 0 {name=p2 lab=fb}
C {opin.sym} -400 60 0 0 {name=p3 lab=up}
C {opin.sym} -400 90 0 0 {name=p4 lab=upb}
C {opin.sym} -400 120 0 0 {name=p5 lab=dn}
C {opin.sym} -400 150 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 210 0 0 {name=p8 lab=vss}
T {Tristate PFD} -400 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=XFUP VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 90 -20 2 0 {name=l4 sig_type=std_logic lab=qup}
C {lab_pin.sym} 90 0 2 0 {name=l5 sig_type=std_logic lab=qupb}
T {ref edge sets up} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 300 0 0 {name=XFDN VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 280 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} -90 300 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 320 0 0 {name=l8 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 90 280 2 0 {name=l9 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 90 300 2 0 {name=l10 sig_type=std_logic lab=qdnb}
T {fb edge sets dn} -60 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 600 0 0 {name=XAND VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l11 sig_type=std_logic lab=qup}
C {lab_pin.sym} -60 620 0 0 {name=l12 sig_type=std_logic lab=qdn}
C {lab_pin.sym} 60 600 2 0 {name=l13 sig_type=std_logic lab=both}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 600 0 0 {name=XDLY1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 600 0 0 {name=l14 sig_type=std_logic lab=both}
C {lab_pin.sym} 240 600 2 0 {name=l15 sig_type=std_logic lab=dly1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 350 600 0 0 {name=XDLY2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 600 0 0 {name=l16 sig_type=std_logic lab=dly1}
C {lab_pin.sym} 390 600 2 0 {name=l17 sig_type=std_logic lab=dly2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 600 0 0 {name=XDLY3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 600 0 0 {name=l18 sig_type=std_logic lab=dly2}
C {lab_pin.sym} 540 600 2 0 {name=l19 sig_type=std_logic lab=rstb}
T {Three inverters stretch the reset so both outputs overlap and the pump has no dead zone} 150 660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -60 0 0 {name=XIUPA VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 -60 0 0 {name=l20 sig_type=std_logic lab=qupb}
C {lab_pin.sym} 440 -60 2 0 {name=l21 sig_type=std_logic lab=mup}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -60 0 0 {name=XIUPB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 -60 0 0 {name=l22 sig_type=std_logic lab=mup}
C {lab_pin.sym} 640 -60 2 0 {name=l23 sig_type=std_logic lab=upb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MTUPN w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 3 0 {name=l24 sig_type=std_logic lab=tup}
C {lab_pin.sym} 420 110 1 0 {name=l25 sig_type=std_logic lab=qupb}
C {lab_pin.sym} 380 80 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 80 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=MTUPP w=1.12u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 150 3 0 {name=l28 sig_type=std_logic lab=tup}
C {lab_pin.sym} 420 210 1 0 {name=l29 sig_type=std_logic lab=qupb}
C {lab_pin.sym} 380 180 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 180 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 80 0 0 {name=XIUPC VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 80 0 0 {name=l32 sig_type=std_logic lab=tup}
C {lab_pin.sym} 640 80 2 0 {name=l33 sig_type=std_logic lab=up}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 240 0 0 {name=XIDNA VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 240 0 0 {name=l34 sig_type=std_logic lab=qdnb}
C {lab_pin.sym} 440 240 2 0 {name=l35 sig_type=std_logic lab=mdn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 240 0 0 {name=XIDNB VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 240 0 0 {name=l36 sig_type=std_logic lab=mdn}
C {lab_pin.sym} 640 240 2 0 {name=l37 sig_type=std_logic lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=MTDNN w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 350 3 0 {name=l38 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 420 410 1 0 {name=l39 sig_type=std_logic lab=qdnb}
C {lab_pin.sym} 380 380 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 380 2 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=MTDNP w=1.12u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 450 3 0 {name=l42 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 420 510 1 0 {name=l43 sig_type=std_logic lab=qdnb}
C {lab_pin.sym} 380 480 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 480 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 380 0 0 {name=XIDNC VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 380 0 0 {name=l46 sig_type=std_logic lab=tdn}
C {lab_pin.sym} 640 380 2 0 {name=l47 sig_type=std_logic lab=dn}
T {Pass gate sized as inv_1 stands in for one inverter delay, so up and upb (dn and dnb) cross together} 350 -140 0 0 0.2 0.2 {}
T {estimated wire loads} -400 730 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -400 810 0 0 {name=CW_both model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} -400 780 0 0 {name=lw_both sig_type=std_logic lab=both}
C {lab_pin.sym} -400 840 0 0 {name=lw_both_vss sig_type=std_logic lab=vss}
T {both: 6 um} -385 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 810 0 0 {name=CW_dly1 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} -240 780 0 0 {name=lw_dly1 sig_type=std_logic lab=dly1}
C {lab_pin.sym} -240 840 0 0 {name=lw_dly1_vss sig_type=std_logic lab=vss}
T {dly1: 6 um} -225 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 810 0 0 {name=CW_dly2 model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} -80 780 0 0 {name=lw_dly2 sig_type=std_logic lab=dly2}
C {lab_pin.sym} -80 840 0 0 {name=lw_dly2_vss sig_type=std_logic lab=vss}
T {dly2: 6 um} -65 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 810 0 0 {name=CW_dn model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 80 780 0 0 {name=lw_dn sig_type=std_logic lab=dn}
C {lab_pin.sym} 80 840 0 0 {name=lw_dn_vss sig_type=std_logic lab=vss}
T {dn: 3 um} 95 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 810 0 0 {name=CW_dnb model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 240 780 0 0 {name=lw_dnb sig_type=std_logic lab=dnb}
C {lab_pin.sym} 240 840 0 0 {name=lw_dnb_vss sig_type=std_logic lab=vss}
T {dnb: 3 um} 255 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 810 0 0 {name=CW_fb model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 400 780 0 0 {name=lw_fb sig_type=std_logic lab=fb}
C {lab_pin.sym} 400 840 0 0 {name=lw_fb_vss sig_type=std_logic lab=vss}
T {fb: 3 um} 415 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 810 0 0 {name=CW_mdn model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 560 780 0 0 {name=lw_mdn sig_type=std_logic lab=mdn}
C {lab_pin.sym} 560 840 0 0 {name=lw_mdn_vss sig_type=std_logic lab=vss}
T {mdn: 6 um} 575 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 810 0 0 {name=CW_mup model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 720 780 0 0 {name=lw_mup sig_type=std_logic lab=mup}
C {lab_pin.sym} 720 840 0 0 {name=lw_mup_vss sig_type=std_logic lab=vss}
T {mup: 6 um} 735 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 810 0 0 {name=CW_qdn model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 880 780 0 0 {name=lw_qdn sig_type=std_logic lab=qdn}
C {lab_pin.sym} 880 840 0 0 {name=lw_qdn_vss sig_type=std_logic lab=vss}
T {qdn: 6 um} 895 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 810 0 0 {name=CW_qdnb model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 1040 780 0 0 {name=lw_qdnb sig_type=std_logic lab=qdnb}
C {lab_pin.sym} 1040 840 0 0 {name=lw_qdnb_vss sig_type=std_logic lab=vss}
T {qdnb: 12 um} 1055 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 810 0 0 {name=CW_qup model=cparasitic C=0.6f spiceprefix=X}
C {lab_pin.sym} 1200 780 0 0 {name=lw_qup sig_type=std_logic lab=qup}
C {lab_pin.sym} 1200 840 0 0 {name=lw_qup_vss sig_type=std_logic lab=vss}
T {qup: 6 um} 1215 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 810 0 0 {name=CW_qupb model=cparasitic C=1.2f spiceprefix=X}
C {lab_pin.sym} 1360 780 0 0 {name=lw_qupb sig_type=std_logic lab=qupb}
C {lab_pin.sym} 1360 840 0 0 {name=lw_qupb_vss sig_type=std_logic lab=vss}
T {qupb: 12 um} 1375 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 970 0 0 {name=CW_ref model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} -400 940 0 0 {name=lw_ref sig_type=std_logic lab=ref}
C {lab_pin.sym} -400 1000 0 0 {name=lw_ref_vss sig_type=std_logic lab=vss}
T {ref: 3 um} -385 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 970 0 0 {name=CW_rstb model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} -240 940 0 0 {name=lw_rstb sig_type=std_logic lab=rstb}
C {lab_pin.sym} -240 1000 0 0 {name=lw_rstb_vss sig_type=std_logic lab=vss}
T {rstb: 9 um} -225 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 970 0 0 {name=CW_tdn model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} -80 940 0 0 {name=lw_tdn sig_type=std_logic lab=tdn}
C {lab_pin.sym} -80 1000 0 0 {name=lw_tdn_vss sig_type=std_logic lab=vss}
T {tdn: 9 um} -65 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 80 970 0 0 {name=CW_tup model=cparasitic C=0.9f spiceprefix=X}
C {lab_pin.sym} 80 940 0 0 {name=lw_tup sig_type=std_logic lab=tup}
C {lab_pin.sym} 80 1000 0 0 {name=lw_tup_vss sig_type=std_logic lab=vss}
T {tup: 9 um} 95 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 240 970 0 0 {name=CW_up model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 240 940 0 0 {name=lw_up sig_type=std_logic lab=up}
C {lab_pin.sym} 240 1000 0 0 {name=lw_up_vss sig_type=std_logic lab=vss}
T {up: 3 um} 255 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 970 0 0 {name=CW_upb model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 400 940 0 0 {name=lw_upb sig_type=std_logic lab=upb}
C {lab_pin.sym} 400 1000 0 0 {name=lw_upb_vss sig_type=std_logic lab=vss}
T {upb: 3 um} 415 1015 0 0 0.2 0.2 {}
