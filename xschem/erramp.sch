v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
erramp.sch   two-stage Miller error amplifier
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Bias and sources} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M0 l=1u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {two 5u/1u units at 10 uA, Vov near 0.2 V} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=M5 l=1u w=5u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=avdd}
T {ten units: 50 uA tail} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 l=1u w=5u ng=1 m=30 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {thirty units: 150 uA for gm6 of 1.4 mS} 60 290 0 0 0.2 0.2 {}
T {Input pair, well on the tail} 540 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M1 l=0.6u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=tail}
T {gm/Id 13.5 at 25 uA, gm1 0.34 mS} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 150 0 0 {name=M2 l=0.6u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 120 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 180 0 1 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 150 0 1 {name=l20 sig_type=std_logic lab=tail}
T {matches M1} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M3 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l21 sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 270 0 1 {name=l22 sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {L 1u for first-stage gain} 660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=M4 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 450 0 0 {name=l25 sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 420 0 1 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 480 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matches M3} 660 440 0 0 0.2 0.2 {}
T {Output stage and compensation} 1140 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M6 l=0.55u w=9u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 -30 0 1 {name=l30 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {L 0.55u: 70 dB at ff_hot, second pole past 300 MHz} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=Rz w=1u l=13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1200 230 0 0 {name=l34 sig_type=std_logic lab=nz}
T {3.4 kohm: left-half-plane zero near the second pole} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 350 0 0 {name=Cc model=cap_cmim w=17.3u l=17.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 320 0 0 {name=l35 sig_type=std_logic lab=nz}
C {lab_pin.sym} 1200 380 0 0 {name=l36 sig_type=std_logic lab=out}
T {0.45 pF: GBW gm1/(2 pi Cc) near 120 MHz} 1240 340 0 0 0.2 0.2 {}
T {Run low holds out low} 1740 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=run}
C {lab_pin.sym} 1820 -30 0 1 {name=l38 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1820 30 0 1 {name=l39 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1820 0 0 1 {name=l40 sig_type=std_logic lab=avdd}
T {minimum inverter} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 150 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l41 sig_type=std_logic lab=run}
C {lab_pin.sym} 1820 120 0 1 {name=l42 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1820 180 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 150 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l45 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1820 270 0 1 {name=l46 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1820 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {turns M4 off, so M2 lifts n1 and M6 pulls out low} 1860 290 0 0 0.2 0.2 {}
T {Wire loads} 2340 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l49 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2400 30 0 0 {name=l50 sig_type=std_logic lab=vss}
T {from the bias cell} 2440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 150 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 120 0 0 {name=l51 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2400 180 0 0 {name=l52 sig_type=std_logic lab=vss}
T {vref from its pin} 2440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l53 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2400 330 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 450 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 420 0 0 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2400 480 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2400 630 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 750 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 720 0 0 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 2400 780 0 0 {name=l60 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p61 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p62 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p63 lab=ibp}
C {ipin.sym} -400 -540 0 0 {name=p64 lab=run}
C {ipin.sym} -400 -520 0 0 {name=p65 lab=inp}
C {ipin.sym} -400 -500 0 0 {name=p66 lab=inn}
C {opin.sym} -400 -480 0 0 {name=p67 lab=out}
