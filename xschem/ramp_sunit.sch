v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_sunit.sch   steered DAC unit, 16 LSB
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Unit current source} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Msrc l=10u w=4.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=ds}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {48 um2, four of the 1.2/10 um fingers that every DAC cell is built from; the length holds the code-to-code current error to 0.02%} 40 -70 0 0 0.2 0.2 {}
T {Steering pair} -60 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mon l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 570 0 1 {name=l6 sig_type=std_logic lab=idac}
C {lab_pin.sym} 20 630 0 1 {name=l7 sig_type=std_logic lab=ds}
C {lab_pin.sym} 20 600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same current density as the reference's switch, so ds copies its drain} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=Moff l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 600 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 570 0 1 {name=l10 sig_type=std_logic lab=dump}
C {lab_pin.sym} 580 630 0 1 {name=l11 sig_type=std_logic lab=ds}
C {lab_pin.sym} 580 600 0 1 {name=l12 sig_type=std_logic lab=vss}
T {copy of Mon, so ds stays put when the unit is steered} 600 530 0 0 0.2 0.2 {}
T {Complement at vdig} -60 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l13 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1170 0 1 {name=l14 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 20 1230 0 1 {name=l15 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1200 0 1 {name=l16 sig_type=std_logic lab=vdig}
T {small and fast, the turn-off gap drops ds only a few mV} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=Min l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1200 0 0 {name=l17 sig_type=std_logic lab=en}
C {lab_pin.sym} 580 1170 0 1 {name=l18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 1230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Wiring} -60 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Wds model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l21 sig_type=std_logic lab=ds}
C {lab_pin.sym} 0 1830 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 1800 0 0 {name=Wenb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 1770 0 0 {name=l23 sig_type=std_logic lab=enb}
C {lab_pin.sym} 560 1830 0 0 {name=l24 sig_type=std_logic lab=vss}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=vbn}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=en}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=idac}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=dump}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vdig}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=vss}
