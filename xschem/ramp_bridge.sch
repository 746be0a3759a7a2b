v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_bridge.sch   DAC bridge across the floating ramp capacitor
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Run inverter at avdd} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mrip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=runb}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=avdd}
T {drives the hold and reset switches} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=Mrin l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=run}
C {lab_pin.sym} 580 -30 0 1 {name=l6 sig_type=std_logic lab=runb}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Bridge} -60 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=Mcas l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l9 sig_type=std_logic lab=gcas}
C {lab_pin.sym} 20 670 0 1 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 730 0 1 {name=l11 sig_type=std_logic lab=idac}
C {lab_pin.sym} 20 700 0 1 {name=l12 sig_type=std_logic lab=vss}
T {keeps the DAC node still, so a turn moves only ib} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 700 0 0 {name=Mdp l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 700 0 0 {name=l13 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 670 0 1 {name=l14 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 580 730 0 1 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 700 0 1 {name=l16 sig_type=std_logic lab=vss}
T {DAC side while r falls, about 0.4 kohm} 600 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 700 0 0 {name=Mdn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 700 0 0 {name=l17 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1140 670 0 1 {name=l18 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 1140 730 0 1 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1140 700 0 1 {name=l20 sig_type=std_logic lab=vss}
T {copy of Mdp for the rising half} 1160 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 700 0 0 {name=Mcp l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 700 0 0 {name=l21 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1700 670 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 730 0 1 {name=l23 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 1700 700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ties ramp_p to vcm while r rises} 1720 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 700 0 0 {name=Mcn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 700 0 0 {name=l25 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2260 670 0 1 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2260 730 0 1 {name=l27 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 2260 700 0 1 {name=l28 sig_type=std_logic lab=vss}
T {copy of Mcp for the falling half} 2280 630 0 0 0.2 0.2 {}
T {Hold while run is low} -60 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=Mhp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l29 sig_type=std_logic lab=runb}
C {lab_pin.sym} 20 1370 0 1 {name=l30 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 1430 0 1 {name=l31 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 20 1400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {r = 0 while run is low} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1400 0 0 {name=Mhn l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1400 0 0 {name=l33 sig_type=std_logic lab=runb}
C {lab_pin.sym} 580 1370 0 1 {name=l34 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 1430 0 1 {name=l35 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 580 1400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1400 0 0 {name=Mdump l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1400 0 0 {name=l37 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1140 1370 0 1 {name=l38 sig_type=std_logic lab=idump}
C {lab_pin.sym} 1140 1430 0 1 {name=l39 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1140 1400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {ties idac to the dump while run is low, so idac stays near its run level} 1160 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=Mcasd l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1400 0 0 {name=l101 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1700 1370 0 1 {name=l102 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 1430 0 1 {name=l103 sig_type=std_logic lab=idump}
C {lab_pin.sym} 1700 1400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {copy of Mcas, holds the dump node near idac} 1720 1330 0 0 0.2 0.2 {}
T {Ramp capacitor} -60 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=Ca model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l41 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 0 2130 0 0 {name=l42 sig_type=std_logic lab=ramp_n}
T {1 pF, top plate on ramp_p} 40 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 2100 0 0 {name=Cb model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 560 2070 0 0 {name=l43 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 560 2130 0 0 {name=l44 sig_type=std_logic lab=ramp_p}
T {anti-parallel, so both nodes see one bottom plate} 600 2030 0 0 0.2 0.2 {}
T {Wire and plate loads} -60 2700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2800 0 0 {name=Wp model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l45 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 0 2830 0 0 {name=l46 sig_type=std_logic lab=vss}
T {bottom plate and wiring} 40 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 2800 0 0 {name=Wn model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 560 2770 0 0 {name=l47 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 560 2830 0 0 {name=l48 sig_type=std_logic lab=vss}
T {bottom plate and wiring} 600 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 2800 0 0 {name=Widac model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1120 2770 0 0 {name=l49 sig_type=std_logic lab=idac}
C {lab_pin.sym} 1120 2830 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2800 0 0 {name=Wib model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 2770 0 0 {name=l51 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1680 2830 0 0 {name=l52 sig_type=std_logic lab=vss}
T {short: between the bridge switches} 1720 2730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 2800 0 0 {name=Wga model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 2770 0 0 {name=l53 sig_type=std_logic lab=ga}
C {lab_pin.sym} 2240 2830 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 2800 0 0 {name=Wgb model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 2770 0 0 {name=l55 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2800 2830 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=Wrunb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l57 sig_type=std_logic lab=runb}
C {lab_pin.sym} 0 3230 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 3200 0 0 {name=Widump model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 560 3170 0 0 {name=l105 sig_type=std_logic lab=idump}
C {lab_pin.sym} 560 3230 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1400 0 0 {name=Mhb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1400 0 0 {name=l201 sig_type=std_logic lab=runb}
C {lab_pin.sym} 2260 1370 0 1 {name=l202 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2260 1430 0 1 {name=l203 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2260 1400 0 1 {name=l204 sig_type=std_logic lab=vss}
T {ib on vcm while run is low, so it never floats at a turn} 2280 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1400 0 0 {name=Mgs l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1400 0 0 {name=l205 sig_type=std_logic lab=run}
C {lab_pin.sym} 2820 1370 0 1 {name=l206 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2820 1430 0 1 {name=l207 sig_type=std_logic lab=gcas}
C {lab_pin.sym} 2820 1400 0 1 {name=l208 sig_type=std_logic lab=vss}
T {cascode gate from vcas while run is high} 2840 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 1400 0 0 {name=Mgo l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3340 1400 0 0 {name=l209 sig_type=std_logic lab=runb}
C {lab_pin.sym} 3380 1370 0 1 {name=l210 sig_type=std_logic lab=gcas}
C {lab_pin.sym} 3380 1430 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 1400 0 1 {name=l212 sig_type=std_logic lab=vss}
T {Mcas off by its gate while run is low} 3400 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 2100 0 0 {name=Rb w=0.5u l=330u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2070 0 0 {name=l213 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 1120 2130 0 0 {name=l214 sig_type=std_logic lab=ramp_n}
T {170 kohm bleed: 0.36 us with the ramp capacitor, damps the centring loop} 1160 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 3200 0 0 {name=Wgcas model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 3170 0 0 {name=l215 sig_type=std_logic lab=gcas}
C {lab_pin.sym} 1120 3230 0 0 {name=l216 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=run}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=ga}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=gb}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=idac}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=ramp_p}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=ramp_n}
C {opin.sym} -400 -420 0 0 {name=p9 lab=runb}
C {iopin.sym} -400 -400 0 0 {name=p10 lab=idump}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=vcas}
