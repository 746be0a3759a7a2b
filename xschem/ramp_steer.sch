v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_steer.sch   plateau timing, steering and up source
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Delay of up} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdig}
T {minimum inverter} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=up}
C {lab_pin.sym} 580 -30 0 1 {name=l6 sig_type=std_logic lab=upb}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half the PMOS width} 600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=Rdl w=0.5u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l9 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1120 30 0 0 {name=l10 sig_type=std_logic lab=dly}
T {3 kohm} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=Cdl model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l11 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1680 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {40 fF: 0.3 ns plateau delay} 1720 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=l13 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2260 -30 0 1 {name=l14 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2260 30 0 1 {name=l15 sig_type=std_logic lab=upd}
C {lab_pin.sym} 2260 0 0 1 {name=l16 sig_type=std_logic lab=vdig}
T {trips near vdig/2} 2280 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l17 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2820 -30 0 1 {name=l18 sig_type=std_logic lab=upd}
C {lab_pin.sym} 2820 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {half the PMOS width} 2840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l21 sig_type=std_logic lab=upd}
C {lab_pin.sym} 20 370 0 1 {name=l22 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=updb}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=vdig}
T {inverts the delayed up} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 400 0 0 {name=l25 sig_type=std_logic lab=upd}
C {lab_pin.sym} 580 370 0 1 {name=l26 sig_type=std_logic lab=updb}
C {lab_pin.sym} 580 430 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half the PMOS width} 600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 400 0 0 {name=Mi4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 400 0 0 {name=l29 sig_type=std_logic lab=dly2}
C {lab_pin.sym} 1140 370 0 1 {name=l30 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1140 430 0 1 {name=l31 sig_type=std_logic lab=updd}
C {lab_pin.sym} 1140 400 0 1 {name=l32 sig_type=std_logic lab=vdig}
T {one more stage: the DAC starts after the restore ends} 1160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=Mi4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 400 0 0 {name=l33 sig_type=std_logic lab=dly2}
C {lab_pin.sym} 1700 370 0 1 {name=l34 sig_type=std_logic lab=updd}
C {lab_pin.sym} 1700 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {half the PMOS width} 1720 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 400 0 0 {name=Rdl2 w=0.5u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 370 0 0 {name=l201 sig_type=std_logic lab=updb}
C {lab_pin.sym} 2240 430 0 0 {name=l202 sig_type=std_logic lab=dly2}
T {3 kohm} 2280 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 400 0 0 {name=Cdl2 model=cap_cmim w=6.0u l=6.0u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 370 0 0 {name=l203 sig_type=std_logic lab=dly2}
C {lab_pin.sym} 2800 430 0 0 {name=l204 sig_type=std_logic lab=vss}
T {55 fF: lengthens the top turn towards the valley turn, where the up source first recharges y and yd} 2840 330 0 0 0.2 0.2 {}
T {Down half and plateau pulses} -60 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mdp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l37 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 770 0 1 {name=l38 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 20 830 0 1 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 800 0 1 {name=l40 sig_type=std_logic lab=vdig}
T {down-half gate} 40 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=Mdp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 800 0 0 {name=l41 sig_type=std_logic lab=updd}
C {lab_pin.sym} 580 770 0 1 {name=l42 sig_type=std_logic lab=x1}
C {lab_pin.sym} 580 830 0 1 {name=l43 sig_type=std_logic lab=dn}
C {lab_pin.sym} 580 800 0 1 {name=l44 sig_type=std_logic lab=vdig}
T {series pair, twice minimum} 600 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 800 0 0 {name=l45 sig_type=std_logic lab=up}
C {lab_pin.sym} 1140 770 0 1 {name=l46 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1140 830 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 800 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum} 1160 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 800 0 0 {name=l49 sig_type=std_logic lab=updd}
C {lab_pin.sym} 1700 770 0 1 {name=l50 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1700 830 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum} 1720 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 800 0 0 {name=Mtp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 800 0 0 {name=l53 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2260 770 0 1 {name=l54 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2260 830 0 1 {name=l55 sig_type=std_logic lab=tpb}
C {lab_pin.sym} 2260 800 0 1 {name=l56 sig_type=std_logic lab=vdig}
T {drives the restore coupling cap} 2280 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 800 0 0 {name=Mtp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 800 0 0 {name=l57 sig_type=std_logic lab=upd}
C {lab_pin.sym} 2820 770 0 1 {name=l58 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 2820 830 0 1 {name=l59 sig_type=std_logic lab=tpb}
C {lab_pin.sym} 2820 800 0 1 {name=l60 sig_type=std_logic lab=vdig}
T {parallel pair} 2840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mtn1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l61 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 1170 0 1 {name=l62 sig_type=std_logic lab=tpb}
C {lab_pin.sym} 20 1230 0 1 {name=l63 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 1200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {series pair, wide for the 300 fF load} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=Mtn2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1200 0 0 {name=l65 sig_type=std_logic lab=upd}
C {lab_pin.sym} 580 1170 0 1 {name=l66 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 1230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {series pair} 600 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1200 0 0 {name=Mvp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1200 0 0 {name=l69 sig_type=std_logic lab=up}
C {lab_pin.sym} 1140 1170 0 1 {name=l70 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1140 1230 0 1 {name=l71 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1140 1200 0 1 {name=l72 sig_type=std_logic lab=vdig}
T {drives the sampler coupling cap} 1160 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=Mvp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1200 0 0 {name=l73 sig_type=std_logic lab=updb}
C {lab_pin.sym} 1700 1170 0 1 {name=l74 sig_type=std_logic lab=vdig}
C {lab_pin.sym} 1700 1230 0 1 {name=l75 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 1700 1200 0 1 {name=l76 sig_type=std_logic lab=vdig}
T {parallel pair} 1720 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1200 0 0 {name=Mvn1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1200 0 0 {name=l77 sig_type=std_logic lab=up}
C {lab_pin.sym} 2260 1170 0 1 {name=l78 sig_type=std_logic lab=vpb}
C {lab_pin.sym} 2260 1230 0 1 {name=l79 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2260 1200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {series pair, wide for the 500 fF load} 2280 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=Mvn2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l81 sig_type=std_logic lab=updb}
C {lab_pin.sym} 2820 1170 0 1 {name=l82 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2820 1230 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {series pair} 2840 1130 0 0 0.2 0.2 {}
T {DAC steering} -60 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Msd l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l85 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1570 0 1 {name=l86 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 1630 0 1 {name=l87 sig_type=std_logic lab=idac}
C {lab_pin.sym} 20 1600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {DAC to the ramp in the down half, 8 mV drop} 40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1600 0 0 {name=Msu1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1600 0 0 {name=l89 sig_type=std_logic lab=up}
C {lab_pin.sym} 580 1570 0 1 {name=l90 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 1630 0 1 {name=l91 sig_type=std_logic lab=idac}
C {lab_pin.sym} 580 1600 0 1 {name=l92 sig_type=std_logic lab=vss}
T {DAC to the up diode otherwise} 600 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1600 0 0 {name=Msu2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1600 0 0 {name=l93 sig_type=std_logic lab=updd}
C {lab_pin.sym} 1140 1570 0 1 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1140 1630 0 1 {name=l95 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1140 1600 0 1 {name=l96 sig_type=std_logic lab=vss}
T {keeps the DAC on the diode until the down half starts} 1160 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=Mcr l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1600 0 0 {name=l97 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1700 1570 0 1 {name=l98 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1700 1630 0 1 {name=l99 sig_type=std_logic lab=na}
C {lab_pin.sym} 1700 1600 0 1 {name=l100 sig_type=std_logic lab=vss}
T {cascode: keeps the lv switches under 0.6 V} 1720 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1600 0 0 {name=Mcp l=0.45u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1600 0 0 {name=l101 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2260 1570 0 1 {name=l102 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2260 1630 0 1 {name=l103 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2260 1600 0 1 {name=l104 sig_type=std_logic lab=vss}
T {same as Mcr} 2280 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1600 0 0 {name=Mtr l=2u w=17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1600 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 1570 0 1 {name=l106 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2820 1630 0 1 {name=l107 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2820 1600 0 1 {name=l108 sig_type=std_logic lab=vss}
T {a third of the DAC current keeps Mpd biased in the down half} 2840 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=Mtw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l109 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 1970 0 1 {name=l110 sig_type=std_logic lab=nt}
C {lab_pin.sym} 20 2030 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2000 0 1 {name=l112 sig_type=std_logic lab=vss}
T {trickle switch, down half only} 40 1930 0 0 0.2 0.2 {}
T {Up source} -60 2300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=Mpd l=1u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l113 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 2370 0 1 {name=l114 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2430 0 1 {name=l115 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 2400 0 1 {name=l116 sig_type=std_logic lab=avdd}
T {up diode} 40 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2400 0 0 {name=Mpu l=1u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2400 0 0 {name=l117 sig_type=std_logic lab=pd}
C {lab_pin.sym} 580 2370 0 1 {name=l118 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 580 2430 0 1 {name=l119 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 2400 0 1 {name=l120 sig_type=std_logic lab=avdd}
T {up source, 1:1, always conducting} 600 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 2400 0 0 {name=Mpc l=0.45u w=25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2400 0 0 {name=l121 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1140 2370 0 1 {name=l122 sig_type=std_logic lab=y}
C {lab_pin.sym} 1140 2430 0 1 {name=l123 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1140 2400 0 1 {name=l124 sig_type=std_logic lab=avdd}
T {up cascode, off when y is pulled down} 1160 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2400 0 0 {name=Mrun l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2400 0 0 {name=l125 sig_type=std_logic lab=run}
C {lab_pin.sym} 1700 2370 0 1 {name=l126 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1700 2430 0 1 {name=l127 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1700 2400 0 1 {name=l128 sig_type=std_logic lab=vss}
T {opens the ramp while run is low} 1720 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 2400 0 0 {name=Mpx l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2400 0 0 {name=l129 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 2260 2370 0 1 {name=l130 sig_type=std_logic lab=y}
C {lab_pin.sym} 2260 2430 0 1 {name=l131 sig_type=std_logic lab=yd}
C {lab_pin.sym} 2260 2400 0 1 {name=l132 sig_type=std_logic lab=avdd}
T {takes the up current while up is low} 2280 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2400 0 0 {name=Mdv1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 2400 0 0 {name=l133 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2820 2370 0 1 {name=l134 sig_type=std_logic lab=yd}
C {lab_pin.sym} 2820 2430 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 2400 0 1 {name=l136 sig_type=std_logic lab=vss}
T {dump switch} 2840 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=Cr model=cap_cmim w=32.66u l=32.66u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l137 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 0 2830 0 0 {name=l138 sig_type=std_logic lab=vss}
T {1.6 pF: 1 V in a half period at 59 to 70 uA} 40 2730 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdig}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=up}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=idac}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=vcn}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=vcasp}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=vdump}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=run}
C {iopin.sym} -400 -400 0 0 {name=p10 lab=ramp}
C {opin.sym} -400 -380 0 0 {name=p11 lab=tpb}
C {opin.sym} -400 -360 0 0 {name=p12 lab=vpb}
