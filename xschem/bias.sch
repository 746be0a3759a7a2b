v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
bias.sch   bias current mirrors from ibias
========================================================} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=p2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=vss}
T {W/L 4/4: 10 uA at about 1.05 V gate, long L for mirror accuracy} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=p5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 -30 0 1 {name=p6 sig_type=std_logic lab=ibp_ramp}
C {lab_pin.sym} 540 30 0 1 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=p8 sig_type=std_logic lab=vss}
T {copy of M0: sinks 10 uA} 580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=p9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 -30 0 1 {name=p10 sig_type=std_logic lab=ibp_err}
C {lab_pin.sym} 1060 30 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=p12 sig_type=std_logic lab=vss}
T {copy of M0: sinks 10 uA} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=p13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 -30 0 1 {name=p14 sig_type=std_logic lab=ibp_comp}
C {lab_pin.sym} 1580 30 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=p16 sig_type=std_logic lab=vss}
T {copy of M0: sinks 10 uA} 1620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=p17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2080 30 0 0 {name=p18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=p19 sig_type=std_logic lab=ibp_ramp}
C {lab_pin.sym} 2600 30 0 0 {name=p20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 360 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 330 0 0 {name=p21 sig_type=std_logic lab=ibp_err}
C {lab_pin.sym} 0 390 0 0 {name=p22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 360 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 520 330 0 0 {name=p23 sig_type=std_logic lab=ibp_comp}
C {lab_pin.sym} 520 390 0 0 {name=p24 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p25 lab=avdd}
C {iopin.sym} -400 -540 0 0 {name=p26 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p27 lab=ibias}
C {iopin.sym} -400 -500 0 0 {name=p28 lab=ibp_ramp}
C {iopin.sym} -400 -480 0 0 {name=p29 lab=ibp_err}
C {iopin.sym} -400 -460 0 0 {name=p30 lab=ibp_comp}
