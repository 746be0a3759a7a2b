v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
driver.sch   balanced dead-time driver with low-side notch
========================================================} -400 -700 0 0 0.4 0.4 {}
T {Input gate} -60 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 20 -30 0 1 {name=p2 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=pvdd}
T {ab is low while pwm and run are high. Wide pull-up keeps the ab rise near its fall} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MPA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=p5 sig_type=std_logic lab=run}
C {lab_pin.sym} 540 -30 0 1 {name=p6 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 540 30 0 1 {name=p7 sig_type=std_logic lab=ab}
C {lab_pin.sym} 540 0 0 1 {name=p8 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNA1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=p9 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 1060 -30 0 1 {name=p10 sig_type=std_logic lab=ab}
C {lab_pin.sym} 1060 30 0 1 {name=p11 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1060 0 0 1 {name=p12 sig_type=std_logic lab=vss}
T {series pair} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MNA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=p13 sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 -30 0 1 {name=p14 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1580 30 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MPRB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=p17 sig_type=std_logic lab=run}
C {lab_pin.sym} 2100 -30 0 1 {name=p18 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 30 0 1 {name=p19 sig_type=std_logic lab=runb}
C {lab_pin.sym} 2100 0 0 1 {name=p20 sig_type=std_logic lab=pvdd}
T {minimum, static} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MNRB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=p21 sig_type=std_logic lab=run}
C {lab_pin.sym} 2620 -30 0 1 {name=p22 sig_type=std_logic lab=runb}
C {lab_pin.sym} 2620 30 0 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=p24 sig_type=std_logic lab=vss}
T {Delay d} -60 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MPD1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=p25 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 330 0 1 {name=p26 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 390 0 1 {name=p27 sig_type=std_logic lab=c1r}
C {lab_pin.sym} 20 360 0 1 {name=p28 sig_type=std_logic lab=pvdd}
T {Two equal inverting cells. Every pwm edge charges one node and discharges the other, so d is the same on both edges} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 360 0 0 {name=MND1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=p29 sig_type=std_logic lab=ab}
C {lab_pin.sym} 540 330 0 1 {name=p30 sig_type=std_logic lab=c1r}
C {lab_pin.sym} 540 390 0 1 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=p32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 360 0 0 {name=RD1 w=0.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 330 0 0 {name=p33 sig_type=std_logic lab=c1r}
C {lab_pin.sym} 1040 390 0 0 {name=p34 sig_type=std_logic lab=c1}
T {short rppd, d is mostly the delay of the two cells} 1100 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 360 0 0 {name=CD1 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 330 0 0 {name=p35 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1560 390 0 0 {name=p36 sig_type=std_logic lab=vss}
T {1.4 um square with the next gate} 1620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 360 0 0 {name=MPD2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 360 0 0 {name=p37 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2100 330 0 1 {name=p38 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 390 0 1 {name=p39 sig_type=std_logic lab=c2r}
C {lab_pin.sym} 2100 360 0 1 {name=p40 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 360 0 0 {name=MND2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 360 0 0 {name=p41 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2620 330 0 1 {name=p42 sig_type=std_logic lab=c2r}
C {lab_pin.sym} 2620 390 0 1 {name=p43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 360 0 1 {name=p44 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3120 360 0 0 {name=RD2 w=0.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 330 0 0 {name=p45 sig_type=std_logic lab=c2r}
C {lab_pin.sym} 3120 390 0 0 {name=p46 sig_type=std_logic lab=c2}
C {sg13g2_pr/cap_cmim.sym} 3640 360 0 0 {name=CD2 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 330 0 0 {name=p47 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3640 390 0 0 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MPD3 l=0.45u w=9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=p49 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 690 0 1 {name=p50 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 750 0 1 {name=p51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 720 0 1 {name=p52 sig_type=std_logic lab=pvdd}
T {same ratio as the cells, so c2 trips at the c1 level. pd is high while the high side is on} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 720 0 0 {name=MND3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=p53 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 690 0 1 {name=p54 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 750 0 1 {name=p55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=p56 sig_type=std_logic lab=vss}
T {Delay td} -60 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MPT1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1080 0 0 {name=p57 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1050 0 1 {name=p58 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 1110 0 1 {name=p59 sig_type=std_logic lab=e1r}
C {lab_pin.sym} 20 1080 0 1 {name=p60 sig_type=std_logic lab=pvdd}
T {reads c2 beside D3, so td starts where d ends} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1080 0 0 {name=MNT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1080 0 0 {name=p61 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 1050 0 1 {name=p62 sig_type=std_logic lab=e1r}
C {lab_pin.sym} 540 1110 0 1 {name=p63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1080 0 1 {name=p64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1080 0 0 {name=RT1 w=0.5u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1050 0 0 {name=p65 sig_type=std_logic lab=e1r}
C {lab_pin.sym} 1040 1110 0 0 {name=p66 sig_type=std_logic lab=e1}
T {16 kohm, sets most of td} 1100 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1080 0 0 {name=CT1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1050 0 0 {name=p67 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1560 1110 0 0 {name=p68 sig_type=std_logic lab=vss}
T {3 um square} 1620 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1080 0 0 {name=MPT3A l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1080 0 0 {name=p69 sig_type=std_logic lab=runb}
C {lab_pin.sym} 2100 1050 0 1 {name=p70 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 1110 0 1 {name=p71 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2100 1080 0 1 {name=p72 sig_type=std_logic lab=pvdd}
T {NOR with runb holds the low side off while run is low. Series PMOS at twice the width} 2140 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1080 0 0 {name=MPT3B l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1080 0 0 {name=p73 sig_type=std_logic lab=e1}
C {lab_pin.sym} 2620 1050 0 1 {name=p74 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2620 1110 0 1 {name=p75 sig_type=std_logic lab=pddb}
C {lab_pin.sym} 2620 1080 0 1 {name=p76 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1080 0 0 {name=MNT3A l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1080 0 0 {name=p77 sig_type=std_logic lab=e1}
C {lab_pin.sym} 3140 1050 0 1 {name=p78 sig_type=std_logic lab=pddb}
C {lab_pin.sym} 3140 1110 0 1 {name=p79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1080 0 1 {name=p80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1080 0 0 {name=MNT3B l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1080 0 0 {name=p81 sig_type=std_logic lab=runb}
C {lab_pin.sym} 3660 1050 0 1 {name=p82 sig_type=std_logic lab=pddb}
C {lab_pin.sym} 3660 1110 0 1 {name=p83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 1080 0 1 {name=p84 sig_type=std_logic lab=vss}
T {Notch length from copies of D1, D2 and T1} -60 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MPNB l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=p85 sig_type=std_logic lab=notch}
C {lab_pin.sym} 20 1410 0 1 {name=p86 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 1470 0 1 {name=p87 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1440 0 1 {name=p88 sig_type=std_logic lab=pvdd}
T {fast nb, the notch starts through the same number of gates as a pwm rise} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1440 0 0 {name=MNNB l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1440 0 0 {name=p89 sig_type=std_logic lab=notch}
C {lab_pin.sym} 540 1410 0 1 {name=p90 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 1470 0 1 {name=p91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=p92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1440 0 0 {name=MPNR l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1440 0 0 {name=p93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 1410 0 1 {name=p94 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 1470 0 1 {name=p95 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1060 1440 0 1 {name=p96 sig_type=std_logic lab=pvdd}
T {stands in for the input gate ahead of D1} 1100 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1440 0 0 {name=MNNR l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1440 0 0 {name=p97 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 1410 0 1 {name=p98 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1580 1470 0 1 {name=p99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1440 0 1 {name=p100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1440 0 0 {name=MPN1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1440 0 0 {name=p101 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2100 1410 0 1 {name=p102 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 1470 0 1 {name=p103 sig_type=std_logic lab=n1r}
C {lab_pin.sym} 2100 1440 0 1 {name=p104 sig_type=std_logic lab=pvdd}
T {nr rises like ab on a pwm fall, so every copy sees the edge of its original} 2140 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1440 0 0 {name=MNN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1440 0 0 {name=p105 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2620 1410 0 1 {name=p106 sig_type=std_logic lab=n1r}
C {lab_pin.sym} 2620 1470 0 1 {name=p107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1440 0 1 {name=p108 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3120 1440 0 0 {name=RN1 w=0.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 1410 0 0 {name=p109 sig_type=std_logic lab=n1r}
C {lab_pin.sym} 3120 1470 0 0 {name=p110 sig_type=std_logic lab=n1}
C {sg13g2_pr/cap_cmim.sym} 3640 1440 0 0 {name=CN1 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 3640 1410 0 0 {name=p111 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3640 1470 0 0 {name=p112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=p113 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 1770 0 1 {name=p114 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 1830 0 1 {name=p115 sig_type=std_logic lab=n2r}
C {lab_pin.sym} 20 1800 0 1 {name=p116 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1800 0 0 {name=MNN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1800 0 0 {name=p117 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 1770 0 1 {name=p118 sig_type=std_logic lab=n2r}
C {lab_pin.sym} 540 1830 0 1 {name=p119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1800 0 1 {name=p120 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1800 0 0 {name=RN2 w=0.5u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1770 0 0 {name=p121 sig_type=std_logic lab=n2r}
C {lab_pin.sym} 1040 1830 0 0 {name=p122 sig_type=std_logic lab=n2}
C {sg13g2_pr/cap_cmim.sym} 1560 1800 0 0 {name=CN2 model=cap_cmim w=1.4u l=1.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=p123 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1560 1830 0 0 {name=p124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1800 0 0 {name=MNN3D l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1800 0 0 {name=p125 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 1770 0 1 {name=p126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1830 0 1 {name=p127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1800 0 1 {name=p128 sig_type=std_logic lab=vss}
T {gate load of D3 on c2} 2140 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1800 0 0 {name=MNN3E l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1800 0 0 {name=p129 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2620 1770 0 1 {name=p130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1830 0 1 {name=p131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1800 0 1 {name=p132 sig_type=std_logic lab=vss}
T {gate load of the c2 inputs of the low-side enable} 2660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 1800 0 0 {name=MPN4 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1800 0 0 {name=p133 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3140 1770 0 1 {name=p134 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 3140 1830 0 1 {name=p135 sig_type=std_logic lab=n4r}
C {lab_pin.sym} 3140 1800 0 1 {name=p136 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1800 0 0 {name=MNN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1800 0 0 {name=p137 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3660 1770 0 1 {name=p138 sig_type=std_logic lab=n4r}
C {lab_pin.sym} 3660 1830 0 1 {name=p139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 1800 0 1 {name=p140 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 2160 0 0 {name=RN4 w=0.5u l=31u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2130 0 0 {name=p141 sig_type=std_logic lab=n4r}
C {lab_pin.sym} 0 2190 0 0 {name=p142 sig_type=std_logic lab=n4}
C {sg13g2_pr/cap_cmim.sym} 520 2160 0 0 {name=CN4 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 0 {name=p143 sig_type=std_logic lab=n4}
C {lab_pin.sym} 520 2190 0 0 {name=p144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2160 0 0 {name=MPN6A l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2160 0 0 {name=p145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2130 0 1 {name=p146 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 2190 0 1 {name=p147 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1060 2160 0 1 {name=p148 sig_type=std_logic lab=pvdd}
T {copy of the NOR restore} 1100 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2160 0 0 {name=MPN6B l=0.45u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2160 0 0 {name=p149 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1580 2130 0 1 {name=p150 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1580 2190 0 1 {name=p151 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1580 2160 0 1 {name=p152 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2160 0 0 {name=MNN6A l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2160 0 0 {name=p153 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2100 2130 0 1 {name=p154 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2100 2190 0 1 {name=p155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 2160 0 1 {name=p156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2160 0 0 {name=MNN6B l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2160 0 0 {name=p157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2130 0 1 {name=p158 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2620 2190 0 1 {name=p159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2160 0 1 {name=p160 sig_type=std_logic lab=vss}
T {Low-side enable} -60 2420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2520 0 0 {name=MPE1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2520 0 0 {name=p161 sig_type=std_logic lab=ab}
C {lab_pin.sym} 20 2490 0 1 {name=p162 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 2550 0 1 {name=p163 sig_type=std_logic lab=lonb}
C {lab_pin.sym} 20 2520 0 1 {name=p164 sig_type=std_logic lab=pvdd}
T {lonb is low only after pwm, d, td and any notch} 60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2520 0 0 {name=MPE2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2520 0 0 {name=p165 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 2490 0 1 {name=p166 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 540 2550 0 1 {name=p167 sig_type=std_logic lab=lonb}
C {lab_pin.sym} 540 2520 0 1 {name=p168 sig_type=std_logic lab=pvdd}
T {c2 keeps the low side off in pulses shorter than d + td} 580 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2520 0 0 {name=MPE3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2520 0 0 {name=p169 sig_type=std_logic lab=pddb}
C {lab_pin.sym} 1060 2490 0 1 {name=p170 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 2550 0 1 {name=p171 sig_type=std_logic lab=lonb}
C {lab_pin.sym} 1060 2520 0 1 {name=p172 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2520 0 0 {name=MPE4 l=0.45u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2520 0 0 {name=p173 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1580 2490 0 1 {name=p174 sig_type=std_logic lab=le}
C {lab_pin.sym} 1580 2550 0 1 {name=p175 sig_type=std_logic lab=lonb}
C {lab_pin.sym} 1580 2520 0 1 {name=p176 sig_type=std_logic lab=pvdd}
T {series pair, off from the notch rise until nd arrives. Sized for the notch length at tt} 1620 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2520 0 0 {name=MPE5 l=0.45u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 2520 0 0 {name=p177 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2100 2490 0 1 {name=p178 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 2550 0 1 {name=p179 sig_type=std_logic lab=le}
C {lab_pin.sym} 2100 2520 0 1 {name=p180 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2520 0 0 {name=MPE6 l=0.45u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 2520 0 0 {name=p181 sig_type=std_logic lab=pddb}
C {lab_pin.sym} 2620 2490 0 1 {name=p182 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2620 2550 0 1 {name=p183 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2620 2520 0 1 {name=p184 sig_type=std_logic lab=pvdd}
T {gate load, pddb and nd carry the same load} 2660 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 2520 0 0 {name=MNE1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 2520 0 0 {name=p185 sig_type=std_logic lab=ab}
C {lab_pin.sym} 3140 2490 0 1 {name=p186 sig_type=std_logic lab=lonb}
C {lab_pin.sym} 3140 2550 0 1 {name=p187 sig_type=std_logic lab=l1}
C {lab_pin.sym} 3140 2520 0 1 {name=p188 sig_type=std_logic lab=vss}
T {ab on top, so a pwm rise charges lonb alone} 3180 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 2520 0 0 {name=MNE2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2520 0 0 {name=p189 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3660 2490 0 1 {name=p190 sig_type=std_logic lab=l1}
C {lab_pin.sym} 3660 2550 0 1 {name=p191 sig_type=std_logic lab=l2}
C {lab_pin.sym} 3660 2520 0 1 {name=p192 sig_type=std_logic lab=vss}
T {notch pair next to pddb, so nd and pddb discharge nearly the same nodes} 3700 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=MNE3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2880 0 0 {name=p193 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 2850 0 1 {name=p194 sig_type=std_logic lab=l1}
C {lab_pin.sym} 20 2910 0 1 {name=p195 sig_type=std_logic lab=l2}
C {lab_pin.sym} 20 2880 0 1 {name=p196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2880 0 0 {name=MNE4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2880 0 0 {name=p197 sig_type=std_logic lab=pddb}
C {lab_pin.sym} 540 2850 0 1 {name=p198 sig_type=std_logic lab=l2}
C {lab_pin.sym} 540 2910 0 1 {name=p199 sig_type=std_logic lab=l3}
C {lab_pin.sym} 540 2880 0 1 {name=p200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2880 0 0 {name=MNE5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2880 0 0 {name=p201 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1060 2850 0 1 {name=p202 sig_type=std_logic lab=l3}
C {lab_pin.sym} 1060 2910 0 1 {name=p203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2880 0 1 {name=p204 sig_type=std_logic lab=vss}
T {High-side gate buffer} -60 3140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3240 0 0 {name=MPH1 l=0.45u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3240 0 0 {name=p205 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 3210 0 1 {name=p206 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 3270 0 1 {name=p207 sig_type=std_logic lab=h1}
C {lab_pin.sym} 20 3240 0 1 {name=p208 sig_type=std_logic lab=pvdd}
T {weak, its slow h1 edge sets the size of the H2 correction} 60 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3240 0 0 {name=MNH1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3240 0 0 {name=p209 sig_type=std_logic lab=pd}
C {lab_pin.sym} 540 3210 0 1 {name=p210 sig_type=std_logic lab=h1}
C {lab_pin.sym} 540 3270 0 1 {name=p211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3240 0 1 {name=p212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3240 0 0 {name=MPH2 l=0.45u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3240 0 0 {name=p213 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1060 3210 0 1 {name=p214 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 3270 0 1 {name=p215 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1060 3240 0 1 {name=p216 sig_type=std_logic lab=pvdd}
T {NMOS as wide as PMOS puts the H2 threshold low. h1 falls further before turn-on and rises less before turn-off, which cancels most of the VIN and temperature drift of the gp threshold points} 1100 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3240 0 0 {name=MNH2 l=0.45u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3240 0 0 {name=p217 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1580 3210 0 1 {name=p218 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1580 3270 0 1 {name=p219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3240 0 1 {name=p220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 3240 0 0 {name=MPH3 l=0.45u w=2000u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 3240 0 0 {name=p221 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2100 3210 0 1 {name=p222 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 3270 0 1 {name=p223 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2100 3240 0 1 {name=p224 sig_type=std_logic lab=pvdd}
T {pull-up stronger than pull-down, so the turn-off edge reaches the switch threshold as fast as the turn-on edge. gp edges about 0.3 ns into 30 pF} 2140 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 3240 0 0 {name=MNH3 l=0.45u w=1300u ng=130 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 3240 0 0 {name=p225 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2620 3210 0 1 {name=p226 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2620 3270 0 1 {name=p227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 3240 0 1 {name=p228 sig_type=std_logic lab=vss}
T {Low-side gate buffer} -60 3500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MPL1 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=p229 sig_type=std_logic lab=lonb}
C {lab_pin.sym} 20 3570 0 1 {name=p230 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 3630 0 1 {name=p231 sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 3600 0 1 {name=p232 sig_type=std_logic lab=pvdd}
T {weak NMOS sets the low-side turn-off delay equal to the high-side turn-on delay} 60 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3600 0 0 {name=MNL1 l=0.45u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3600 0 0 {name=p233 sig_type=std_logic lab=lonb}
C {lab_pin.sym} 540 3570 0 1 {name=p234 sig_type=std_logic lab=g1}
C {lab_pin.sym} 540 3630 0 1 {name=p235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3600 0 1 {name=p236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3600 0 0 {name=MPL2 l=0.45u w=36u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3600 0 0 {name=p237 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1060 3570 0 1 {name=p238 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 3630 0 1 {name=p239 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1060 3600 0 1 {name=p240 sig_type=std_logic lab=pvdd}
T {taper about x5} 1100 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3600 0 0 {name=MNL2 l=0.45u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 3600 0 0 {name=p241 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1580 3570 0 1 {name=p242 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1580 3630 0 1 {name=p243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 3600 0 1 {name=p244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 3600 0 0 {name=MPL3 l=0.45u w=180u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 3600 0 0 {name=p245 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2100 3570 0 1 {name=p246 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 3630 0 1 {name=p247 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2100 3600 0 1 {name=p248 sig_type=std_logic lab=pvdd}
T {pull-down stronger than pull-up, gn edges under 1 ns into 12 pF} 2140 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 3600 0 0 {name=MNL3 l=0.45u w=170u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 3600 0 0 {name=p249 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2620 3570 0 1 {name=p250 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2620 3630 0 1 {name=p251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 3600 0 1 {name=p252 sig_type=std_logic lab=vss}
T {Wire loads} -60 3860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3960 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3930 0 0 {name=p253 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 0 3990 0 0 {name=p254 sig_type=std_logic lab=vss}
T {input wire} 60 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 3960 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 3930 0 0 {name=p255 sig_type=std_logic lab=run}
C {lab_pin.sym} 520 3990 0 0 {name=p256 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 3960 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 3930 0 0 {name=p257 sig_type=std_logic lab=notch}
C {lab_pin.sym} 1040 3990 0 0 {name=p258 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 3960 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1560 3930 0 0 {name=p259 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1560 3990 0 0 {name=p260 sig_type=std_logic lab=vss}
T {gate wires to the switches} 1620 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 3960 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2080 3930 0 0 {name=p261 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2080 3990 0 0 {name=p262 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p263 lab=pvdd}
C {iopin.sym} -400 -540 0 0 {name=p264 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p265 lab=run}
C {ipin.sym} -400 -500 0 0 {name=p266 lab=pwm}
C {ipin.sym} -400 -480 0 0 {name=p267 lab=notch}
C {opin.sym} -400 -460 0 0 {name=p268 lab=gp}
C {opin.sym} -400 -440 0 0 {name=p269 lab=gn}
