v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_vcen.sch   top restore and ramp centre filter
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Gate bias} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mrp l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vtop}
T {gate bias just off for PMOS switches at vtop} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=Mrn l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -30 0 1 {name=l6 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {70 nA sink} 600 -70 0 0 0.2 0.2 {}
T {Top restore and divider reset} -60 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=Ccr model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9 sig_type=std_logic lab=tpb}
C {lab_pin.sym} 0 430 0 0 {name=l10 sig_type=std_logic lab=gr}
T {300 fF: about 1 V of gate pulse} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 400 0 0 {name=Rbr w=0.5u l=193u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 370 0 0 {name=l11 sig_type=std_logic lab=gr}
C {lab_pin.sym} 560 430 0 0 {name=l12 sig_type=std_logic lab=vbr}
T {100 kohm: 30 ns bias return} 600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 400 0 0 {name=Mrs l=0.45u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 400 0 0 {name=l13 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1140 370 0 1 {name=l14 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1140 430 0 1 {name=l15 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1140 400 0 1 {name=l16 sig_type=std_logic lab=vtop}
T {two-sided restore to vtop in the top plateau} 1160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=Mrh l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 400 0 0 {name=l17 sig_type=std_logic lab=run}
C {lab_pin.sym} 1700 370 0 1 {name=l18 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1700 430 0 1 {name=l19 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1700 400 0 1 {name=l20 sig_type=std_logic lab=vtop}
T {holds the top while run is low} 1720 330 0 0 0.2 0.2 {}
T {Centre: three-pole low-pass of the ramp} -60 700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rl1 w=0.5u l=485u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l21 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 0 830 0 0 {name=l22 sig_type=std_logic lab=vl1}
C {sg13g2_pr/cap_cmim.sym} 560 800 0 0 {name=Cl1 model=cap_cmim w=15.5u l=15.5u m=1 spiceprefix=X}
C {lab_pin.sym} 560 770 0 0 {name=l23 sig_type=std_logic lab=vl1}
C {lab_pin.sym} 560 830 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1120 800 0 0 {name=Rl2 w=0.5u l=291u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 770 0 0 {name=l25 sig_type=std_logic lab=vl1}
C {lab_pin.sym} 1120 830 0 0 {name=l26 sig_type=std_logic lab=vl2}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=Cl2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l27 sig_type=std_logic lab=vl2}
C {lab_pin.sym} 1680 830 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2240 800 0 0 {name=Rl3 w=0.5u l=291u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 770 0 0 {name=l29 sig_type=std_logic lab=vl2}
C {lab_pin.sym} 2240 830 0 0 {name=l30 sig_type=std_logic lab=vcen}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=Cl3 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l31 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 2800 830 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Preset to the expected centre while run is low} -60 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mve1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l33 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 1170 0 1 {name=l34 sig_type=std_logic lab=vexp}
C {lab_pin.sym} 20 1230 0 1 {name=l35 sig_type=std_logic lab=vl1}
C {lab_pin.sym} 20 1200 0 1 {name=l36 sig_type=std_logic lab=vexp}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1200 0 0 {name=Mve2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1200 0 0 {name=l37 sig_type=std_logic lab=run}
C {lab_pin.sym} 580 1170 0 1 {name=l38 sig_type=std_logic lab=vexp}
C {lab_pin.sym} 580 1230 0 1 {name=l39 sig_type=std_logic lab=vl2}
C {lab_pin.sym} 580 1200 0 1 {name=l40 sig_type=std_logic lab=vexp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1200 0 0 {name=Mve l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1200 0 0 {name=l41 sig_type=std_logic lab=run}
C {lab_pin.sym} 1140 1170 0 1 {name=l42 sig_type=std_logic lab=vexp}
C {lab_pin.sym} 1140 1230 0 1 {name=l43 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 1140 1200 0 1 {name=l44 sig_type=std_logic lab=vexp}
T {expected centre while run is low} 1160 1130 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vss}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=vbn}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=run}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=tpb}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=ramp}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=vtop}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=vexp}
C {opin.sym} -400 -460 0 0 {name=p7 lab=vcen}
