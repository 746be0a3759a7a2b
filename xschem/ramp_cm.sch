v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_cm.sch   Low-impedance common-mode node of the bridge
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Amplifier, NMOS input at 0.38 avdd} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mt l=5u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {3.4 uA, half a DAC unit} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=Mi1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=vexp}
C {lab_pin.sym} 580 -30 0 1 {name=l6 sig_type=std_logic lab=o1}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {weak inversion, tail stays saturated at 1.0 V in} 600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=Mi2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1140 -30 0 1 {name=l10 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1140 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=Ml1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1700 -30 0 1 {name=l14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1700 0 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {mirror load} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 0 0 0 {name=Ml2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=l17 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2260 -30 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2260 30 0 1 {name=l19 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2260 0 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {output reaches avdd - 0.3 V} 2280 -70 0 0 0.2 0.2 {}
T {Follower} -60 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=Mf l=0.5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l21 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 670 0 1 {name=l22 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 730 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sources the DAC current at about 1.5 mS} 40 630 0 0 0.2 0.2 {}
T {Compensation and decoupling} -60 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=Cc model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l29 sig_type=std_logic lab=vg}
C {lab_pin.sym} 0 1430 0 0 {name=l30 sig_type=std_logic lab=vss}
T {0.5 pF dominant pole} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1400 0 0 {name=Cd model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1370 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 560 1430 0 0 {name=l32 sig_type=std_logic lab=vss}
T {2 pF: takes the charge of each turn} 600 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1400 0 0 {name=Wvg model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l33 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1120 1430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1400 0 0 {name=Wo1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 0 {name=l35 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1680 1430 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1400 0 0 {name=Wtail model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 1370 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2240 1430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 1400 0 0 {name=Wvcm model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 1370 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2800 1430 0 0 {name=l40 sig_type=std_logic lab=vss}
T {runs to both sides of the bridge} 2840 1330 0 0 0.2 0.2 {}
T {Cascode bias} -60 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=Mrs l=5u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l201 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1970 0 1 {name=l202 sig_type=std_logic lab=xs}
C {lab_pin.sym} 20 2030 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l204 sig_type=std_logic lab=vss}
T {4 uA from vbn, so the drop across Rcas follows avdd} 40 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 2000 0 0 {name=Rcas w=0.5u l=480u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1970 0 0 {name=l205 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 560 2030 0 0 {name=l206 sig_type=std_logic lab=xs}
T {240 kohm: 3 uA puts xs about 0.23 avdd below vcm} 600 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2000 0 0 {name=Mrep l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2000 0 0 {name=l207 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1140 1970 0 1 {name=l208 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1140 2030 0 1 {name=l209 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1140 2000 0 1 {name=l210 sig_type=std_logic lab=vss}
T {replica of Mcas: idac sits near xs at every corner} 1160 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2000 0 0 {name=Mrp l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 2000 0 0 {name=l211 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1700 1970 0 1 {name=l212 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1700 2030 0 1 {name=l213 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1700 2000 0 1 {name=l214 sig_type=std_logic lab=avdd}
T {1 uA into the replica} 1720 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 2000 0 0 {name=Ccas model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1970 0 0 {name=l215 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2240 2030 0 0 {name=l216 sig_type=std_logic lab=vss}
T {1 pF: takes the Mcas gate kicks at the turns} 2280 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 2000 0 0 {name=Wxs model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 1970 0 0 {name=l217 sig_type=std_logic lab=xs}
C {lab_pin.sym} 2800 2030 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3360 2000 0 0 {name=Wvcas model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3360 1970 0 0 {name=l219 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 3360 2030 0 0 {name=l220 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=vbn}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vexp}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=ibp}
C {opin.sym} -400 -480 0 0 {name=p6 lab=vcas}
