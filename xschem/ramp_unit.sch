v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_unit.sch   one DAC unit, 16 LSB
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Unit current source and its code switch} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Msrc l=5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=dr}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {60 um2 for 0.5% current match, 6.9 uA at 0.22 V overdrive} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Msw l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 -30 0 1 {name=l6 sig_type=std_logic lab=idac}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=dr}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {switch in the drain: cuts the unit at once, small gate kick} 600 -70 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=vbn}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=idac}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vss}
