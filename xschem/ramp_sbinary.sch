v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_sbinary.sch   steered binary DAC cells, 8 to 1 LSB
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Binary current sources} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Msrc3 l=10u w=2.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=ds3}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {8 LSB, two of the unit's fingers} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=Msrc2 l=10u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -30 0 1 {name=l6 sig_type=std_logic lab=ds2}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 LSB, one of the unit's fingers} 600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=Msrc1 l=20u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1140 -30 0 1 {name=l10 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 1140 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2 LSB, a finger at twice the length, within a few % (0.01% of a code)} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=Msrc0 l=40u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 -30 0 1 {name=l14 sig_type=std_logic lab=ds0}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {1 LSB, a finger at four times the length} 1720 -70 0 0 0.2 0.2 {}
T {Steering pairs} -60 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mon3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l17 sig_type=std_logic lab=lsb3}
C {lab_pin.sym} 20 570 0 1 {name=l18 sig_type=std_logic lab=idac}
C {lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=ds3}
C {lab_pin.sym} 20 600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {unit's switch current density} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=Moff3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 600 0 0 {name=l21 sig_type=std_logic lab=lsb3b}
C {lab_pin.sym} 580 570 0 1 {name=l22 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 630 0 1 {name=l23 sig_type=std_logic lab=ds3}
C {lab_pin.sym} 580 600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {copy of its Mon} 600 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=Mon2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 600 0 0 {name=l25 sig_type=std_logic lab=lsb2}
C {lab_pin.sym} 1140 570 0 1 {name=l26 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1140 630 0 1 {name=l27 sig_type=std_logic lab=ds2}
C {lab_pin.sym} 1140 600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum width} 1160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=Moff2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 600 0 0 {name=l29 sig_type=std_logic lab=lsb2b}
C {lab_pin.sym} 1700 570 0 1 {name=l30 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1700 630 0 1 {name=l31 sig_type=std_logic lab=ds2}
C {lab_pin.sym} 1700 600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {copy of its Mon} 1720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 600 0 0 {name=Mon1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 600 0 0 {name=l33 sig_type=std_logic lab=lsb1}
C {lab_pin.sym} 2260 570 0 1 {name=l34 sig_type=std_logic lab=idac}
C {lab_pin.sym} 2260 630 0 1 {name=l35 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 2260 600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum width} 2280 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=Moff1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 600 0 0 {name=l37 sig_type=std_logic lab=lsb1b}
C {lab_pin.sym} 2820 570 0 1 {name=l38 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2820 630 0 1 {name=l39 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 2820 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {copy of its Mon} 2840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 600 0 0 {name=Mon0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 600 0 0 {name=l41 sig_type=std_logic lab=lsb0}
C {lab_pin.sym} 3380 570 0 1 {name=l42 sig_type=std_logic lab=idac}
C {lab_pin.sym} 3380 630 0 1 {name=l43 sig_type=std_logic lab=ds0}
C {lab_pin.sym} 3380 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum width} 3400 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 600 0 0 {name=Moff0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 600 0 0 {name=l45 sig_type=std_logic lab=lsb0b}
C {lab_pin.sym} 3940 570 0 1 {name=l46 sig_type=std_logic lab=dump}
C {lab_pin.sym} 3940 630 0 1 {name=l47 sig_type=std_logic lab=ds0}
C {lab_pin.sym} 3940 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {copy of its Mon} 3960 530 0 0 0.2 0.2 {}
T {Complements at vdig} -60 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mip3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l49 sig_type=std_logic lab=lsb3}
C {lab_pin.sym} 20 1170 0 1 {name=l50 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 20 1230 0 1 {name=l51 sig_type=std_logic lab=lsb3b}
C {lab_pin.sym} 20 1200 0 1 {name=l52 sig_type=std_logic lab=vdig}
T {as in the unit cell} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=Min3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1200 0 0 {name=l53 sig_type=std_logic lab=lsb3}
C {lab_pin.sym} 580 1170 0 1 {name=l54 sig_type=std_logic lab=lsb3b}
C {lab_pin.sym} 580 1230 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=Mip2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1200 0 0 {name=l57 sig_type=std_logic lab=lsb2}
C {lab_pin.sym} 1140 1170 0 1 {name=l58 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1140 1230 0 1 {name=l59 sig_type=std_logic lab=lsb2b}
C {lab_pin.sym} 1140 1200 0 1 {name=l60 sig_type=std_logic lab=vdig}
T {as in the unit cell} 1160 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=Min2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1200 0 0 {name=l61 sig_type=std_logic lab=lsb2}
C {lab_pin.sym} 1700 1170 0 1 {name=l62 sig_type=std_logic lab=lsb2b}
C {lab_pin.sym} 1700 1230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1200 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1200 0 0 {name=Mip1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1200 0 0 {name=l65 sig_type=std_logic lab=lsb1}
C {lab_pin.sym} 2260 1170 0 1 {name=l66 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2260 1230 0 1 {name=l67 sig_type=std_logic lab=lsb1b}
C {lab_pin.sym} 2260 1200 0 1 {name=l68 sig_type=std_logic lab=vdig}
T {as in the unit cell} 2280 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=Min1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l69 sig_type=std_logic lab=lsb1}
C {lab_pin.sym} 2820 1170 0 1 {name=l70 sig_type=std_logic lab=lsb1b}
C {lab_pin.sym} 2820 1230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1200 0 0 {name=Mip0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3340 1200 0 0 {name=l73 sig_type=std_logic lab=lsb0}
C {lab_pin.sym} 3380 1170 0 1 {name=l74 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 3380 1230 0 1 {name=l75 sig_type=std_logic lab=lsb0b}
C {lab_pin.sym} 3380 1200 0 1 {name=l76 sig_type=std_logic lab=vdig}
T {as in the unit cell} 3400 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 1200 0 0 {name=Min0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 1200 0 0 {name=l77 sig_type=std_logic lab=lsb0}
C {lab_pin.sym} 3940 1170 0 1 {name=l78 sig_type=std_logic lab=lsb0b}
C {lab_pin.sym} 3940 1230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3940 1200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {Wiring} -60 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Wds3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l81 sig_type=std_logic lab=ds3}
C {lab_pin.sym} 0 1830 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 1800 0 0 {name=Wb3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 1770 0 0 {name=l83 sig_type=std_logic lab=lsb3b}
C {lab_pin.sym} 560 1830 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 1800 0 0 {name=Wds2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l85 sig_type=std_logic lab=ds2}
C {lab_pin.sym} 1120 1830 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1800 0 0 {name=Wb2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l87 sig_type=std_logic lab=lsb2b}
C {lab_pin.sym} 1680 1830 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1800 0 0 {name=Wds1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 1770 0 0 {name=l89 sig_type=std_logic lab=ds1}
C {lab_pin.sym} 2240 1830 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1800 0 0 {name=Wb1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l91 sig_type=std_logic lab=lsb1b}
C {lab_pin.sym} 2800 1830 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3360 1800 0 0 {name=Wds0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3360 1770 0 0 {name=l93 sig_type=std_logic lab=ds0}
C {lab_pin.sym} 3360 1830 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3920 1800 0 0 {name=Wb0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3920 1770 0 0 {name=l95 sig_type=std_logic lab=lsb0b}
C {lab_pin.sym} 3920 1830 0 0 {name=l96 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=vbn}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=lsb3}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=lsb2}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=lsb1}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=lsb0}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=idac}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=dump}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=vdig}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=vss}
