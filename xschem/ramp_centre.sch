v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
ramp_centre.sch   Chopped integrator that centres the ramp
========================================================} -400 -820 0 0 0.3 0.3 {}
T {Input chopper} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mc1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {swaps at every turn with the bridge} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 0 0 0 {name=Mc2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 -30 0 1 {name=l6 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 580 30 0 1 {name=l7 sig_type=std_logic lab=g2}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=Mc3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l9 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1140 -30 0 1 {name=l10 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 1140 30 0 1 {name=l11 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1140 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=Mc4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l13 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1700 -30 0 1 {name=l14 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1700 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Sense pair} -60 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=Mst l=2u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l17 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 670 0 1 {name=l18 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 730 0 1 {name=l19 sig_type=std_logic lab=ts}
C {lab_pin.sym} 20 700 0 1 {name=l20 sig_type=std_logic lab=avdd}
T {2 uA, a fifth of the ibp diode} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 700 0 0 {name=Ms1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 700 0 0 {name=l21 sig_type=std_logic lab=g1}
C {lab_pin.sym} 580 670 0 1 {name=l22 sig_type=std_logic lab=ts}
C {lab_pin.sym} 580 730 0 1 {name=l23 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 700 0 1 {name=l24 sig_type=std_logic lab=ts}
T {small gate: a few fF moved per turn} 600 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 700 0 0 {name=Ms2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 700 0 0 {name=l25 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1140 670 0 1 {name=l26 sig_type=std_logic lab=ts}
C {lab_pin.sym} 1140 730 0 1 {name=l27 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1140 700 0 1 {name=l28 sig_type=std_logic lab=ts}
T {Output chopper into matched diodes} -60 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=Mo1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l29 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 1370 0 1 {name=l30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1430 0 1 {name=l31 sig_type=std_logic lab=nca}
C {lab_pin.sym} 20 1400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {both sides land on diode stacks at the same level} 40 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 1400 0 0 {name=Mo2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1400 0 0 {name=l33 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 1370 0 1 {name=l34 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 1430 0 1 {name=l35 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 580 1400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1400 0 0 {name=Mo3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1400 0 0 {name=l37 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1140 1370 0 1 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1140 1430 0 1 {name=l39 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 1140 1400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1400 0 0 {name=Mo4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1400 0 0 {name=l41 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1700 1370 0 1 {name=l42 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1700 1430 0 1 {name=l43 sig_type=std_logic lab=nca}
C {lab_pin.sym} 1700 1400 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1400 0 0 {name=Mna l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1400 0 0 {name=l45 sig_type=std_logic lab=nca}
C {lab_pin.sym} 2260 1370 0 1 {name=l46 sig_type=std_logic lab=nca}
C {lab_pin.sym} 2260 1430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {single diode, large area: mismatch after the chopper is not chopped} 2280 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=Mnb l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l53 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 20 1770 0 1 {name=l54 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 20 1830 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l56 sig_type=std_logic lab=vss}
T {Integrator} -60 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=Mxa l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2500 0 0 {name=l61 sig_type=std_logic lab=nca}
C {lab_pin.sym} 20 2470 0 1 {name=l62 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 2530 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2500 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 2500 0 0 {name=Mqa l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2500 0 0 {name=l65 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 580 2470 0 1 {name=l66 sig_type=std_logic lab=vint}
C {lab_pin.sym} 580 2530 0 1 {name=l67 sig_type=std_logic lab=xa}
C {lab_pin.sym} 580 2500 0 1 {name=l68 sig_type=std_logic lab=vss}
T {cascode from vbc: Mxa sees about the drain voltage of Mna} 600 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 2500 0 0 {name=Mxb l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2500 0 0 {name=l69 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 1140 2470 0 1 {name=l70 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1140 2530 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2500 0 0 {name=Mqb l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2500 0 0 {name=l73 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1700 2470 0 1 {name=l74 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 2530 0 1 {name=l75 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1700 2500 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 2500 0 0 {name=Mpb l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2500 0 0 {name=l77 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2260 2470 0 1 {name=l78 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2260 2530 0 1 {name=l79 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2260 2500 0 1 {name=l80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2900 0 0 {name=Mpv l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2900 0 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 2870 0 1 {name=l86 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2930 0 1 {name=l87 sig_type=std_logic lab=pv}
C {lab_pin.sym} 20 2900 0 1 {name=l88 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 2900 0 0 {name=Mpq l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2900 0 0 {name=l89 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 2870 0 1 {name=l90 sig_type=std_logic lab=pv}
C {lab_pin.sym} 580 2930 0 1 {name=l91 sig_type=std_logic lab=vint}
C {lab_pin.sym} 580 2900 0 1 {name=l92 sig_type=std_logic lab=avdd}
T {cascode from vbp: Mpv sees the drain voltage of Mpb} 600 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 2900 0 0 {name=Ci model=cap_cmim w=17.7u l=17.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 2870 0 0 {name=l93 sig_type=std_logic lab=vint}
C {lab_pin.sym} 1120 2930 0 0 {name=l94 sig_type=std_logic lab=vss}
T {0.47 pF: with the 0.36 us bleed, about 0.7 us to settle} 1160 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2900 0 0 {name=Mrs l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2900 0 0 {name=l95 sig_type=std_logic lab=runb}
C {lab_pin.sym} 1700 2870 0 1 {name=l96 sig_type=std_logic lab=vint}
C {lab_pin.sym} 1700 2930 0 1 {name=l97 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 2900 0 1 {name=l98 sig_type=std_logic lab=vss}
T {reset while run is low} 1720 2830 0 0 0.2 0.2 {}
T {Correction current} -60 3500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=Mkt l=10u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l99 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 3570 0 1 {name=l100 sig_type=std_logic lab=kt}
C {lab_pin.sym} 20 3630 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3600 0 1 {name=l102 sig_type=std_logic lab=vss}
T {0.34 uA: range several times the worst skew} 40 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 3600 0 0 {name=Mk1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3600 0 0 {name=l103 sig_type=std_logic lab=vint}
C {lab_pin.sym} 580 3570 0 1 {name=l104 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 580 3630 0 1 {name=l105 sig_type=std_logic lab=kt}
C {lab_pin.sym} 580 3600 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 3600 0 0 {name=Mk2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3600 0 0 {name=l107 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1140 3570 0 1 {name=l108 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 1140 3630 0 1 {name=l109 sig_type=std_logic lab=kt}
C {lab_pin.sym} 1140 3600 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3600 0 0 {name=Mkp1 l=9u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 3600 0 0 {name=l111 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1700 3570 0 1 {name=l112 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1700 3630 0 1 {name=l113 sig_type=std_logic lab=ramp_p}
C {lab_pin.sym} 1700 3600 0 1 {name=l114 sig_type=std_logic lab=avdd}
T {half of Mkt: no common-mode current} 1720 3530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 3600 0 0 {name=Mkp2 l=9u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3600 0 0 {name=l115 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2260 3570 0 1 {name=l116 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2260 3630 0 1 {name=l117 sig_type=std_logic lab=ramp_n}
C {lab_pin.sym} 2260 3600 0 1 {name=l118 sig_type=std_logic lab=avdd}
T {Wire loads} -60 4200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 4300 0 0 {name=Wg1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4270 0 0 {name=l119 sig_type=std_logic lab=g1}
C {lab_pin.sym} 0 4330 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 4300 0 0 {name=Wg2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 4270 0 0 {name=l121 sig_type=std_logic lab=g2}
C {lab_pin.sym} 560 4330 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 4300 0 0 {name=Wd1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 4270 0 0 {name=l123 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 4330 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 4300 0 0 {name=Wd2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 4270 0 0 {name=l125 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1680 4330 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 4300 0 0 {name=Wna model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 4270 0 0 {name=l127 sig_type=std_logic lab=nca}
C {lab_pin.sym} 2240 4330 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 4300 0 0 {name=Wnb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 4270 0 0 {name=l129 sig_type=std_logic lab=ncb}
C {lab_pin.sym} 2800 4330 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4700 0 0 {name=Wpb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4670 0 0 {name=l131 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 4730 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 4700 0 0 {name=Wvbc model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 4670 0 0 {name=l133 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 560 4730 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 4700 0 0 {name=Wvint model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1120 4670 0 0 {name=l135 sig_type=std_logic lab=vint}
C {lab_pin.sym} 1120 4730 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 4700 0 0 {name=Wkt model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1680 4670 0 0 {name=l137 sig_type=std_logic lab=kt}
C {lab_pin.sym} 1680 4730 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 4700 0 0 {name=Wts model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2240 4670 0 0 {name=l139 sig_type=std_logic lab=ts}
C {lab_pin.sym} 2240 4730 0 0 {name=l140 sig_type=std_logic lab=vss}
T {Cascode bias} -60 5100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5200 0 0 {name=Mbc l=2u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 5200 0 0 {name=l201 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 5170 0 1 {name=l202 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 5230 0 1 {name=l203 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 20 5200 0 1 {name=l204 sig_type=std_logic lab=avdd}
T {1 uA, a tenth of the ibp diode} 40 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 5200 0 0 {name=Mbn2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5200 0 0 {name=l205 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 580 5170 0 1 {name=l206 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 580 5230 0 1 {name=l207 sig_type=std_logic lab=bn}
C {lab_pin.sym} 580 5200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {two diodes: Mqa and Mqb sit one gate drop above Mna} 600 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 5200 0 0 {name=Mbn1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 5200 0 0 {name=l209 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1140 5170 0 1 {name=l210 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1140 5230 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 5200 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 5200 0 0 {name=Mbk l=10u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 5200 0 0 {name=l213 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 5170 0 1 {name=l214 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 5230 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 5200 0 1 {name=l216 sig_type=std_logic lab=vss}
T {about 1 uA from vbn} 1720 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 5200 0 0 {name=Mbp2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 5200 0 0 {name=l217 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2260 5170 0 1 {name=l218 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2260 5230 0 1 {name=l219 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2260 5200 0 1 {name=l220 sig_type=std_logic lab=avdd}
T {two diodes from avdd: keeps the stack off the 2.7 V floor} 2280 5130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 5200 0 0 {name=Mbp1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 5200 0 0 {name=l221 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2820 5170 0 1 {name=l222 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2820 5230 0 1 {name=l223 sig_type=std_logic lab=bp}
C {lab_pin.sym} 2820 5200 0 1 {name=l224 sig_type=std_logic lab=avdd}
C {sg13g2_pr/cap_cpara.sym} 3360 5200 0 0 {name=Wvbp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3360 5170 0 0 {name=l225 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3360 5230 0 0 {name=l226 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=avdd}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=ibp}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=runb}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=ga}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=gb}
C {iopin.sym} -400 -460 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=ramp_p}
C {iopin.sym} -400 -420 0 0 {name=p9 lab=ramp_n}
