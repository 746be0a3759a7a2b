v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_binary.sch   binary DAC cells of 8, 4, 2 and 1 LSB
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Binary current sources, width scaled from the unit} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Msrc3 l=5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {8 LSB, unit length} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=Msrc2 l=5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -30 0 1 {name=l6 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 LSB, unit length} 600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=Msrc1 l=5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1140 -30 0 1 {name=l10 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 1140 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 LSB, unit length} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=Msrc0 l=5u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 -30 0 1 {name=l14 sig_type=std_logic lab=dr0}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 LSB, unit length} 1720 -70 0 0 0.2 0.2 {}
T {Code switches at vdig} -60 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Msw3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=lsb3}
C {lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=idac}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=dr3}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {drain switches like the unit's, at the bit's current} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=Msw2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 400 0 0 {name=l21 sig_type=std_logic lab=lsb2}
C {lab_pin.sym} 580 370 0 1 {name=l22 sig_type=std_logic lab=idac}
C {lab_pin.sym} 580 430 0 1 {name=l23 sig_type=std_logic lab=dr2}
C {lab_pin.sym} 580 400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {minimum width is enough below 4 uA} 600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=Msw1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 400 0 0 {name=l25 sig_type=std_logic lab=lsb1}
C {lab_pin.sym} 1140 370 0 1 {name=l26 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1140 430 0 1 {name=l27 sig_type=std_logic lab=dr1}
C {lab_pin.sym} 1140 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum width is enough below 4 uA} 1160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=Msw0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 400 0 0 {name=l29 sig_type=std_logic lab=lsb0}
C {lab_pin.sym} 1700 370 0 1 {name=l30 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1700 430 0 1 {name=l31 sig_type=std_logic lab=dr0}
C {lab_pin.sym} 1700 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum width is enough below 4 uA} 1720 330 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=vbn}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=lsb3}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=lsb2}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=lsb1}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=lsb0}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=idac}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=vss}
