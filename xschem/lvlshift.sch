v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
lvlshift.sch   1.2 V to avdd cross-coupled level shifter
========================================================} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=p2 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=vdig}
T {local inverse of in, drives M4} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=p5 sig_type=std_logic lab=in}
C {lab_pin.sym} 540 -30 0 1 {name=p6 sig_type=std_logic lab=inb}
C {lab_pin.sym} 540 30 0 1 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=p9 sig_type=std_logic lab=in}
C {lab_pin.sym} 1060 -30 0 1 {name=p10 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1060 30 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=p12 sig_type=std_logic lab=vss}
T {10 um: flips the keeper at 1.08 V gate drive, ss -40 C} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=M4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=p13 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1580 -30 0 1 {name=p14 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 30 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=M5 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=p17 sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 -30 0 1 {name=p18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2100 30 0 1 {name=p19 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2100 0 0 1 {name=p20 sig_type=std_logic lab=avdd}
T {weak keeper, holds the state} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=M6 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=p21 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2620 -30 0 1 {name=p22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2620 30 0 1 {name=p23 sig_type=std_logic lab=x}
C {lab_pin.sym} 2620 0 0 1 {name=p24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=p25 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 330 0 1 {name=p26 sig_type=std_logic lab=ya}
C {lab_pin.sym} 20 390 0 1 {name=p27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 360 0 1 {name=p28 sig_type=std_logic lab=avdd}
T {strong pull-up, enabled only once out has settled, so M3 never fights it} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 360 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=p29 sig_type=std_logic lab=outb}
C {lab_pin.sym} 540 330 0 1 {name=p30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 390 0 1 {name=p31 sig_type=std_logic lab=ya}
C {lab_pin.sym} 540 360 0 1 {name=p32 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 360 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 360 0 0 {name=p33 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1060 330 0 1 {name=p34 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1060 390 0 1 {name=p35 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 360 0 1 {name=p36 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 360 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 360 0 0 {name=p37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 330 0 1 {name=p38 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 390 0 1 {name=p39 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1580 360 0 1 {name=p40 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 360 0 0 {name=M7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 360 0 0 {name=p41 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2100 330 0 1 {name=p42 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2100 390 0 1 {name=p43 sig_type=std_logic lab=out}
C {lab_pin.sym} 2100 360 0 1 {name=p44 sig_type=std_logic lab=avdd}
T {output inverter, drives about 50 fF} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 360 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 360 0 0 {name=p45 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2620 330 0 1 {name=p46 sig_type=std_logic lab=out}
C {lab_pin.sym} 2620 390 0 1 {name=p47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 360 0 1 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=p49 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 690 0 1 {name=p50 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 750 0 1 {name=p51 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 720 0 1 {name=p52 sig_type=std_logic lab=avdd}
T {enables the strong pull-ups} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 720 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=p53 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 690 0 1 {name=p54 sig_type=std_logic lab=outb}
C {lab_pin.sym} 540 750 0 1 {name=p55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=p56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 720 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=p57 sig_type=std_logic lab=out}
C {lab_pin.sym} 1040 750 0 0 {name=p58 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p59 lab=avdd}
C {iopin.sym} -400 -540 0 0 {name=p60 lab=vdig}
C {iopin.sym} -400 -520 0 0 {name=p61 lab=vss}
C {ipin.sym} -400 -500 0 0 {name=p62 lab=in}
C {opin.sym} -400 -480 0 0 {name=p63 lab=out}
