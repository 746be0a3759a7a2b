v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_sbase.sch   fixed DAC base, 42 units
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Base current source} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Msrc l=10u w=201.6u ng=168 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=ds}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {42 units of four 1.2/10 um fingers, the 672 LSB that every code holds} 40 -70 0 0 0.2 0.2 {}
T {Steering pair, tied} -60 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mon l=0.13u w=16.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l5 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 20 570 0 1 {name=l6 sig_type=std_logic lab=idac}
C {lab_pin.sym} 20 630 0 1 {name=l7 sig_type=std_logic lab=ds}
C {lab_pin.sym} 20 600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {42 unit switches, gate at vdig} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=Moff l=0.13u w=16.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 600 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 570 0 1 {name=l10 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 630 0 1 {name=l11 sig_type=std_logic lab=ds}
C {lab_pin.sym} 580 600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {held off, so ds sees the units' load} 600 530 0 0 0.2 0.2 {}
T {Wiring} -60 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Wds model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l21 sig_type=std_logic lab=ds}
C {lab_pin.sym} 0 1830 0 0 {name=l22 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=vbn}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=idac}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=dump}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vdig}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=vss}
