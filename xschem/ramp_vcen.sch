v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_vcen.sch   top restore and centre sampler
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
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 400 0 0 {name=Mdr l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 400 0 0 {name=l21 sig_type=std_logic lab=gr}
C {lab_pin.sym} 2260 370 0 1 {name=l22 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2260 430 0 1 {name=l23 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 2260 400 0 1 {name=l24 sig_type=std_logic lab=vtop}
T {resets the divider to the top} 2280 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=Ca model=cap_cmim w=16.33u l=16.33u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l25 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2800 430 0 0 {name=l26 sig_type=std_logic lab=vdiv}
T {400 fF divider} 2840 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=Cb model=cap_cmim w=15.85u l=15.85u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l27 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 0 830 0 0 {name=l28 sig_type=std_logic lab=vss}
T {trimmed for half the ramp swing} 40 730 0 0 0.2 0.2 {}
T {Centre sampler} -60 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Ccs model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l29 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 0 1230 0 0 {name=l30 sig_type=std_logic lab=gs}
T {500 fF} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1200 0 0 {name=Rbs w=0.5u l=193u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1170 0 0 {name=l31 sig_type=std_logic lab=gs}
C {lab_pin.sym} 560 1230 0 0 {name=l32 sig_type=std_logic lab=vbr}
T {100 kohm: 30 ns bias return} 600 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1200 0 0 {name=Msp l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1200 0 0 {name=l33 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1140 1170 0 1 {name=l34 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 1140 1230 0 1 {name=l35 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 1140 1200 0 1 {name=l36 sig_type=std_logic lab=vdiv}
T {samples the divider at the flat valley} 1160 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1200 0 0 {name=Mve l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1200 0 0 {name=l37 sig_type=std_logic lab=run}
C {lab_pin.sym} 1700 1170 0 1 {name=l38 sig_type=std_logic lab=vexp}
C {lab_pin.sym} 1700 1230 0 1 {name=l39 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 1700 1200 0 1 {name=l40 sig_type=std_logic lab=vexp}
T {expected centre while run is low} 1720 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1200 0 0 {name=Ch model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1170 0 0 {name=l41 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 2240 1230 0 0 {name=l42 sig_type=std_logic lab=vss}
T {2 pF centre hold} 2280 1130 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vss}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=vbn}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=run}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=tpb}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=vpb}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=ramp}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=vtop}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=vexp}
C {opin.sym} -400 -440 0 0 {name=p8 lab=vcen}
