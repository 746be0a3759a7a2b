v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_ref.sch   DAC reference current from filtered avdd
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Divider taps of avdd} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rd0 w=0.5u l=273u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vtop}
T {0.53 avdd: ramp top} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=Rd1 w=0.5u l=34.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l3 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 560 30 0 0 {name=l4 sig_type=std_logic lab=vcasp}
T {0.47 avdd: up cascode gate} 600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=Rd2 w=0.5u l=53.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l5 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1120 30 0 0 {name=l6 sig_type=std_logic lab=vexp}
T {0.378 avdd: centre while run is low} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=Rd3 w=0.5u l=74.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l7 sig_type=std_logic lab=vexp}
C {lab_pin.sym} 1680 30 0 0 {name=l8 sig_type=std_logic lab=vdump}
T {0.25 avdd: dump cascode gate} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 0 0 0 {name=Rd4 w=0.5u l=145u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l9 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 2240 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {300 kohm string, 11 uA at 3.3 V} 2280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=Rf0 w=0.5u l=580u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l11 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2800 30 0 0 {name=l12 sig_type=std_logic lab=vf}
T {own string, so restore charge stays off the reference} 2840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rf1 w=0.5u l=145u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l13 sig_type=std_logic lab=vf}
C {lab_pin.sym} 0 430 0 0 {name=l14 sig_type=std_logic lab=vss}
T {0.2 avdd, 60 kohm source} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 400 0 0 {name=Cf model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 560 370 0 0 {name=l15 sig_type=std_logic lab=vf}
C {lab_pin.sym} 560 430 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 pF: 120 ns filter, settles within 1 us} 600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 400 0 0 {name=Ctop model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l17 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1120 430 0 0 {name=l18 sig_type=std_logic lab=vss}
T {2 pF: holds vtop through each restore} 1160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 400 0 0 {name=Cexp model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 370 0 0 {name=l19 sig_type=std_logic lab=vexp}
C {lab_pin.sym} 1680 430 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 pF} 1720 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 400 0 0 {name=Ccasp model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 370 0 0 {name=l21 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 2240 430 0 0 {name=l22 sig_type=std_logic lab=vss}
T {1 pF: absorbs Mpc gate kicks} 2280 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=Cdump model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l23 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 2800 430 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1 pF} 2840 330 0 0 0.2 0.2 {}
T {Amplifier, PMOS input at 0.2 avdd} -60 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mb l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l25 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 770 0 1 {name=l26 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 830 0 1 {name=l27 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 800 0 1 {name=l28 sig_type=std_logic lab=avdd}
T {takes the 10 uA of ibp} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 800 0 0 {name=Mt l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 800 0 0 {name=l29 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 580 770 0 1 {name=l30 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 830 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 800 0 1 {name=l32 sig_type=std_logic lab=avdd}
T {5 uA tail} 600 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 800 0 0 {name=Ma1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 800 0 0 {name=l33 sig_type=std_logic lab=vf}
C {lab_pin.sym} 1140 770 0 1 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 830 0 1 {name=l35 sig_type=std_logic lab=na}
C {lab_pin.sym} 1140 800 0 1 {name=l36 sig_type=std_logic lab=tail}
T {input pair, own well, 0.2 avdd common mode} 1160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 800 0 0 {name=Ma2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 800 0 0 {name=l37 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1700 770 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 830 0 1 {name=l39 sig_type=std_logic lab=vga}
C {lab_pin.sym} 1700 800 0 1 {name=l40 sig_type=std_logic lab=tail}
T {feedback input} 1720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 800 0 0 {name=Ma3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 800 0 0 {name=l41 sig_type=std_logic lab=na}
C {lab_pin.sym} 2260 770 0 1 {name=l42 sig_type=std_logic lab=na}
C {lab_pin.sym} 2260 830 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 800 0 1 {name=l44 sig_type=std_logic lab=vss}
T {mirror load, long for offset} 2280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 800 0 0 {name=Ma4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 800 0 0 {name=l45 sig_type=std_logic lab=na}
C {lab_pin.sym} 2820 770 0 1 {name=l46 sig_type=std_logic lab=vga}
C {lab_pin.sym} 2820 830 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {output, drives the follower gate} 2840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cc model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l49 sig_type=std_logic lab=vga}
C {lab_pin.sym} 0 1230 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1 pF: dominant pole, 0.003% step overshoot} 40 1130 0 0 0.2 0.2 {}
T {Reference branch: vf across Rref} -60 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=Mr l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l51 sig_type=std_logic lab=vga}
C {lab_pin.sym} 20 1570 0 1 {name=l52 sig_type=std_logic lab=vps}
C {lab_pin.sym} 20 1630 0 1 {name=l53 sig_type=std_logic lab=vx}
C {lab_pin.sym} 20 1600 0 1 {name=l54 sig_type=std_logic lab=vss}
T {follower forces vf across Rref} 40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1600 0 0 {name=Rref w=1u l=343u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1570 0 0 {name=l55 sig_type=std_logic lab=vx}
C {lab_pin.sym} 560 1630 0 0 {name=l56 sig_type=std_logic lab=vss}
T {88 kohm: 7 uA at 3.3 V} 600 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1600 0 0 {name=Mps l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1600 0 0 {name=l57 sig_type=std_logic lab=vps}
C {lab_pin.sym} 1140 1570 0 1 {name=l58 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1140 1630 0 1 {name=l59 sig_type=std_logic lab=vps}
C {lab_pin.sym} 1140 1600 0 1 {name=l60 sig_type=std_logic lab=avdd}
T {takes the reference current} 1160 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=Mps2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1600 0 0 {name=l61 sig_type=std_logic lab=vps}
C {lab_pin.sym} 1700 1570 0 1 {name=l62 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1700 1630 0 1 {name=l63 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1700 1600 0 1 {name=l64 sig_type=std_logic lab=avdd}
T {four times Iref into the replica} 1720 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1600 0 0 {name=Rcn w=1u l=68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1570 0 0 {name=l65 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2240 1630 0 0 {name=l66 sig_type=std_logic lab=vbn}
T {raises vcn so idac sits near 0.4 V} 2280 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=Mnb l=5u w=48u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1600 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 1570 0 1 {name=l68 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 2820 1630 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1600 0 1 {name=l70 sig_type=std_logic lab=vss}
T {four units: 120 ns on vbn} 2840 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=Mnsw l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l71 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 20 1970 0 1 {name=l72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2030 0 1 {name=l73 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 20 2000 0 1 {name=l74 sig_type=std_logic lab=vss}
T {replica of the code switch} 40 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2000 0 0 {name=Cbn model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 560 1970 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 2030 0 0 {name=l76 sig_type=std_logic lab=vss}
T {10 pF: dilutes the unit gate kicks} 600 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2000 0 0 {name=Ccn model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 0 {name=l77 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1120 2030 0 0 {name=l78 sig_type=std_logic lab=vss}
T {0.5 pF} 1160 1930 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdig}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=ibp}
C {opin.sym} -400 -520 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 -500 0 0 {name=p5 lab=vcn}
C {opin.sym} -400 -480 0 0 {name=p6 lab=vtop}
C {opin.sym} -400 -460 0 0 {name=p7 lab=vcasp}
C {opin.sym} -400 -440 0 0 {name=p8 lab=vexp}
C {opin.sym} -400 -420 0 0 {name=p9 lab=vdump}
