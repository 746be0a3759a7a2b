v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
comp3.sch   type-III compensation network
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Divider and input branch} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=773.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=inn}
T {200 kohm: keeps C1 to C3 at a few pF} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R4 w=1u l=773.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l4 sig_type=std_logic lab=vss}
T {equal to R1: fb at 1.5 V puts inn at 0.75 V} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=1u l=5.74u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=fb}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=z3}
T {1.51 kohm: second pole 16 MHz, above the 2 MHz sensitivity peak} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C3 model=cap_cmim w=65.57u l=65.57u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 230 0 0 {name=l8 sig_type=std_logic lab=z3}
T {6.45 pF: second zero 121 kHz} 440 190 0 0 0.2 0.2 {}
T {Feedback branch} 740 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2 w=1u l=262.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=vc}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=z2}
T {67.8 kohm: crossover 1.1 MHz at tt} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C1 model=cap_cmim w=55.98u l=55.98u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l11 sig_type=std_logic lab=z2}
C {lab_pin.sym} 800 230 0 0 {name=l12 sig_type=std_logic lab=inn}
T {4.7 pF: first zero 500 kHz, integrator unity near 560 kHz, so the soft-start lag settles in about 2 us (DR13)} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C2 model=cap_cmim w=10.75u l=10.75u m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 430 0 0 {name=l14 sig_type=std_logic lab=vc}
T {0.17 pF: first pole 13.5 MHz, above the 2 MHz sensitivity peak} 840 390 0 0 0.2 0.2 {}
T {Discharge while run is low} 1440 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l15 sig_type=std_logic lab=run}
C {lab_pin.sym} 1520 -30 0 1 {name=l16 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1520 30 0 1 {name=l17 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1520 0 0 1 {name=l18 sig_type=std_logic lab=avdd}
T {minimum inverter} 1560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l19 sig_type=std_logic lab=run}
C {lab_pin.sym} 1520 120 0 1 {name=l20 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1520 180 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 300 0 0 {name=l23 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1520 270 0 1 {name=l24 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1520 330 0 1 {name=l25 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 300 0 1 {name=l26 sig_type=std_logic lab=vss}
T {shorts C2 and the R2 branch} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 450 0 0 {name=M4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l27 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1520 420 0 1 {name=l28 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1520 480 0 1 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 450 0 1 {name=l30 sig_type=std_logic lab=vss}
T {empties C1 without waiting on R2} 1560 440 0 0 0.2 0.2 {}
T {Wire loads} 1940 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l31 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2000 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {from the fb pin} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 150 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 120 0 0 {name=l33 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2000 180 0 0 {name=l34 sig_type=std_logic lab=vss}
T {to the comparator} 2040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l35 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2000 330 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 450 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 420 0 0 {name=l37 sig_type=std_logic lab=z2}
C {lab_pin.sym} 2000 480 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l39 sig_type=std_logic lab=z3}
C {lab_pin.sym} 2000 630 0 0 {name=l40 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p41 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p42 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p43 lab=run}
C {ipin.sym} -400 -540 0 0 {name=p44 lab=fb}
C {iopin.sym} -400 -520 0 0 {name=p45 lab=inn}
C {iopin.sym} -400 -500 0 0 {name=p46 lab=vc}
