v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
powerstage.sch   synchronous buck power switches
========================================================} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.45u w=100u ng=10 m=90 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 -30 0 1 {name=p2 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=sw}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=pvdd}
T {9 mm as 90 units of ten 10 um fingers: about 0.6 ohm at 3.3 V} 60 -60 0 0 0.2 0.2 {}
T {Each switch is a multiple of a ten-finger unit. One instance of several hundred
fingers stalls ngspice's time step in PSP103 whenever a body diode conducts.} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN l=0.45u w=100u ng=10 m=35 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=p5 sig_type=std_logic lab=gn}
C {lab_pin.sym} 540 -30 0 1 {name=p6 sig_type=std_logic lab=sw}
C {lab_pin.sym} 540 30 0 1 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=p8 sig_type=std_logic lab=vss}
T {3.5 mm as 35 units of ten 10 um fingers: about 0.4 ohm at 3.3 V} 580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=C1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=p9 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1040 30 0 0 {name=p10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=p11 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 30 0 0 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 0 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=p13 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2080 30 0 0 {name=p14 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p15 lab=pvdd}
C {iopin.sym} -400 -540 0 0 {name=p16 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p17 lab=gp}
C {ipin.sym} -400 -500 0 0 {name=p18 lab=gn}
C {iopin.sym} -400 -480 0 0 {name=p19 lab=sw}
