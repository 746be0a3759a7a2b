v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
pwmcomp.sch   chopped PWM comparator with hysteresis
========================================================} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -30 0 1 {name=p2 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=avdd}
T {diode on ibp: W/L for 10 uA at Vov about 0.3 V} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MT1 l=1u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=p5 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 540 -30 0 1 {name=p6 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 540 30 0 1 {name=p7 sig_type=std_logic lab=t1}
C {lab_pin.sym} 540 0 0 1 {name=p8 sig_type=std_logic lab=avdd}
T {tail of the vc pair, 80 uA} 580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MT2 l=1u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=p9 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1060 -30 0 1 {name=p10 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 30 0 1 {name=p11 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1060 0 0 1 {name=p12 sig_type=std_logic lab=avdd}
T {tail of the ramp pair, 80 uA} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MH l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=p13 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1580 -30 0 1 {name=p14 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 30 0 1 {name=p15 sig_type=std_logic lab=th}
C {lab_pin.sym} 1580 0 0 1 {name=p16 sig_type=std_logic lab=avdd}
T {long narrow copy of ibp: a fraction of a microamp sets the hysteresis} 1620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=M1A l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=p17 sig_type=std_logic lab=vc}
C {lab_pin.sym} 2100 -30 0 1 {name=p18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2100 30 0 1 {name=p19 sig_type=std_logic lab=x}
C {lab_pin.sym} 2100 0 0 1 {name=p20 sig_type=std_logic lab=t1}
T {W/L for 40 uA a side, small gate charge on the swapped gates} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=M1B l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=p21 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 2620 -30 0 1 {name=p22 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2620 30 0 1 {name=p23 sig_type=std_logic lab=y}
C {lab_pin.sym} 2620 0 0 1 {name=p24 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 0 0 0 {name=M2A l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 0 0 0 {name=p25 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 3140 -30 0 1 {name=p26 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3140 30 0 1 {name=p27 sig_type=std_logic lab=x}
C {lab_pin.sym} 3140 0 0 1 {name=p28 sig_type=std_logic lab=t2}
T {ramp pair, same size: its offset is common to A and B} 3180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 0 0 0 {name=M2B l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 0 0 0 {name=p29 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 3660 -30 0 1 {name=p30 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3660 30 0 1 {name=p31 sig_type=std_logic lab=y}
C {lab_pin.sym} 3660 0 0 1 {name=p32 sig_type=std_logic lab=t2}
C {sg13g2_pr/cap_cmim.sym} 4160 0 0 0 {name=CN model=cap_cmim w=6.5u l=6.5u m=1 spiceprefix=X}
C {lab_pin.sym} 4160 -30 0 0 {name=p301 sig_type=std_logic lab=t2}
C {lab_pin.sym} 4160 30 0 0 {name=p302 sig_type=std_logic lab=ramp}
T {about 65 fF, half the capacitance on t2. It feeds the ramp slope into t2, so the pair
current no longer depends on the ramp direction and A and B pulses keep the same width} 4220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MIP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=p33 sig_type=std_logic lab=chop}
C {lab_pin.sym} 20 330 0 1 {name=p34 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 390 0 1 {name=p35 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 20 360 0 1 {name=p36 sig_type=std_logic lab=avdd}
T {switch phases from matched inverters} 60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 360 0 0 {name=MIN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=p37 sig_type=std_logic lab=chop}
C {lab_pin.sym} 540 330 0 1 {name=p38 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 540 390 0 1 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 360 0 0 {name=MIP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 360 0 0 {name=p41 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1060 330 0 1 {name=p42 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 390 0 1 {name=p43 sig_type=std_logic lab=chopd}
C {lab_pin.sym} 1060 360 0 1 {name=p44 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 360 0 0 {name=MIN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 360 0 0 {name=p45 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1580 330 0 1 {name=p46 sig_type=std_logic lab=chopd}
C {lab_pin.sym} 1580 390 0 1 {name=p47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 360 0 1 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 360 0 0 {name=MSNA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 360 0 0 {name=p49 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 2100 330 0 1 {name=p50 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 2100 390 0 1 {name=p51 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 2100 360 0 1 {name=p52 sig_type=std_logic lab=vss}
T {four equal switches: each vcen edge has a mirror twin} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 360 0 0 {name=MSPA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 360 0 0 {name=p53 sig_type=std_logic lab=chopd}
C {lab_pin.sym} 2620 330 0 1 {name=p54 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 2620 390 0 1 {name=p55 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 2620 360 0 1 {name=p56 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 360 0 0 {name=MSNA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 360 0 0 {name=p57 sig_type=std_logic lab=chopd}
C {lab_pin.sym} 3140 330 0 1 {name=p58 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 3140 390 0 1 {name=p59 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 3140 360 0 1 {name=p60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 360 0 0 {name=MSPA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 360 0 0 {name=p61 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 3660 330 0 1 {name=p62 sig_type=std_logic lab=g2a}
C {lab_pin.sym} 3660 390 0 1 {name=p63 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 3660 360 0 1 {name=p64 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MSNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=p65 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 20 690 0 1 {name=p66 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 20 750 0 1 {name=p67 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 720 0 1 {name=p68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 720 0 0 {name=MSPB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=p69 sig_type=std_logic lab=chopd}
C {lab_pin.sym} 540 690 0 1 {name=p70 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 540 750 0 1 {name=p71 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 540 720 0 1 {name=p72 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 720 0 0 {name=MSNB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=p73 sig_type=std_logic lab=chopd}
C {lab_pin.sym} 1060 690 0 1 {name=p74 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 1060 750 0 1 {name=p75 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 1060 720 0 1 {name=p76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 720 0 0 {name=MSPB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 720 0 0 {name=p77 sig_type=std_logic lab=chopb}
C {lab_pin.sym} 1580 690 0 1 {name=p78 sig_type=std_logic lab=g2b}
C {lab_pin.sym} 1580 750 0 1 {name=p79 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 1580 720 0 1 {name=p80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/rppd.sym} 2080 720 0 0 {name=R1 w=0.5u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 690 0 0 {name=p81 sig_type=std_logic lab=x}
C {lab_pin.sym} 2080 750 0 0 {name=p82 sig_type=std_logic lab=vss}
T {17 kohm with 80 uA a side puts x and y near 1.3 V. The second stage keeps its headroom
at -40 C and 2.7 V, so the two chop edges of pwm take the same time} 2140 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 720 0 0 {name=R2 w=0.5u l=32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 690 0 0 {name=p83 sig_type=std_logic lab=y}
C {lab_pin.sym} 2600 750 0 0 {name=p84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 720 0 0 {name=MH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 720 0 0 {name=p85 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 3140 690 0 1 {name=p86 sig_type=std_logic lab=th}
C {lab_pin.sym} 3140 750 0 1 {name=p87 sig_type=std_logic lab=x}
C {lab_pin.sym} 3140 720 0 1 {name=p88 sig_type=std_logic lab=avdd}
T {steers the hysteresis current to the winning side} 3180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 720 0 0 {name=MH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 720 0 0 {name=p89 sig_type=std_logic lab=pwmb}
C {lab_pin.sym} 3660 690 0 1 {name=p90 sig_type=std_logic lab=th}
C {lab_pin.sym} 3660 750 0 1 {name=p91 sig_type=std_logic lab=y}
C {lab_pin.sym} 3660 720 0 1 {name=p92 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1080 0 0 {name=p93 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 1050 0 1 {name=p94 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 1110 0 1 {name=p95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 1080 0 1 {name=p96 sig_type=std_logic lab=avdd}
T {10 uA into the NMOS bias diode} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1080 0 0 {name=MND l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1080 0 0 {name=p97 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 1050 0 1 {name=p98 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 1110 0 1 {name=p99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1080 0 1 {name=p100 sig_type=std_logic lab=vss}
T {NMOS bias diode, W/L for 10 uA} 580 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1080 0 0 {name=MT3 l=1u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1080 0 0 {name=p101 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 1050 0 1 {name=p102 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1060 1110 0 1 {name=p103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1080 0 1 {name=p104 sig_type=std_logic lab=vss}
T {tail of the second stage} 1100 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1080 0 0 {name=M3A l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1080 0 0 {name=p105 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 1050 0 1 {name=p106 sig_type=std_logic lab=m}
C {lab_pin.sym} 1580 1110 0 1 {name=p107 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1580 1080 0 1 {name=p108 sig_type=std_logic lab=vss}
T {W/L for 20 uA a side, light o1 node} 1620 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1080 0 0 {name=M3B l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1080 0 0 {name=p109 sig_type=std_logic lab=y}
C {lab_pin.sym} 2100 1050 0 1 {name=p110 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2100 1110 0 1 {name=p111 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2100 1080 0 1 {name=p112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1080 0 0 {name=M4A l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1080 0 0 {name=p113 sig_type=std_logic lab=m}
C {lab_pin.sym} 2620 1050 0 1 {name=p114 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2620 1110 0 1 {name=p115 sig_type=std_logic lab=m}
C {lab_pin.sym} 2620 1080 0 1 {name=p116 sig_type=std_logic lab=avdd}
T {mirror load, W/L for 20 uA} 2660 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 1080 0 0 {name=M4B l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1080 0 0 {name=p117 sig_type=std_logic lab=m}
C {lab_pin.sym} 3140 1050 0 1 {name=p118 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3140 1110 0 1 {name=p119 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3140 1080 0 1 {name=p120 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 1080 0 0 {name=MIP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1080 0 0 {name=p121 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3660 1050 0 1 {name=p122 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3660 1110 0 1 {name=p123 sig_type=std_logic lab=o2}
C {lab_pin.sym} 3660 1080 0 1 {name=p124 sig_type=std_logic lab=avdd}
T {high threshold balances the rise and fall delays} 3700 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MIN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=p125 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 1410 0 1 {name=p126 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 1470 0 1 {name=p127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=p128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1440 0 0 {name=MIP4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1440 0 0 {name=p129 sig_type=std_logic lab=o2}
T {input devices next to o3 and gate devices next to the rails, so o3 carries only two small drains} 560 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1410 0 1 {name=p130 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 540 1470 0 1 {name=p131 sig_type=std_logic lab=o3}
C {lab_pin.sym} 540 1440 0 1 {name=p132 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1440 0 0 {name=MIN4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1440 0 0 {name=p133 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1060 1410 0 1 {name=p134 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1060 1470 0 1 {name=p135 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 1060 1440 0 1 {name=p136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1440 0 0 {name=MIP5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 1440 0 0 {name=p137 sig_type=std_logic lab=o3}
C {lab_pin.sym} 1580 1410 0 1 {name=p138 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1470 0 1 {name=p139 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 1580 1440 0 1 {name=p140 sig_type=std_logic lab=avdd}
T {drives the driver input and its wire} 1620 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1440 0 0 {name=MIN5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 1440 0 0 {name=p141 sig_type=std_logic lab=o3}
C {lab_pin.sym} 2100 1410 0 1 {name=p142 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 2100 1470 0 1 {name=p143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 1440 0 1 {name=p144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1440 0 0 {name=MIP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1440 0 0 {name=p145 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 2620 1410 0 1 {name=p146 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2620 1470 0 1 {name=p147 sig_type=std_logic lab=pwmb}
C {lab_pin.sym} 2620 1440 0 1 {name=p148 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 1440 0 0 {name=MIN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1440 0 0 {name=p149 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 3140 1410 0 1 {name=p150 sig_type=std_logic lab=pwmb}
C {lab_pin.sym} 3140 1470 0 1 {name=p151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 1440 0 1 {name=p152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3640 1440 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3640 1410 0 0 {name=p153 sig_type=std_logic lab=vc}
C {lab_pin.sym} 3640 1470 0 0 {name=p154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=p155 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 0 1830 0 0 {name=p156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1800 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=p157 sig_type=std_logic lab=vcen}
C {lab_pin.sym} 520 1830 0 0 {name=p158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=p159 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1040 1830 0 0 {name=p160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1800 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=p161 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 1560 1830 0 0 {name=p162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 1800 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 1770 0 0 {name=p163 sig_type=std_logic lab=x}
C {lab_pin.sym} 2080 1830 0 0 {name=p164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 1800 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 1770 0 0 {name=p165 sig_type=std_logic lab=y}
C {lab_pin.sym} 2600 1830 0 0 {name=p166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 1800 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3120 1770 0 0 {name=p167 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3120 1830 0 0 {name=p168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2160 0 0 {name=MGP l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2160 0 0 {name=p201 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 2130 0 1 {name=p202 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2190 0 1 {name=p203 sig_type=std_logic lab=o3p}
C {lab_pin.sym} 20 2160 0 1 {name=p204 sig_type=std_logic lab=avdd}
T {gated pull-up of o3, off while gp is high. Twice MIP4, so the series pair drives o3 like a single 2 um device} 60 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2160 0 0 {name=MGN l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2160 0 0 {name=p205 sig_type=std_logic lab=gn}
C {lab_pin.sym} 540 2130 0 1 {name=p206 sig_type=std_logic lab=o3n}
C {lab_pin.sym} 540 2190 0 1 {name=p207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2160 0 1 {name=p208 sig_type=std_logic lab=vss}
T {gated pull-down of o3, off while gn is low} 580 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2160 0 0 {name=MEP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2160 0 0 {name=p209 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1060 2130 0 1 {name=p210 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 2190 0 1 {name=p211 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1060 2160 0 1 {name=p212 sig_type=std_logic lab=avdd}
T {local copies of chop, so the swap switches carry no extra load} 1100 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2160 0 0 {name=MEN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2160 0 0 {name=p213 sig_type=std_logic lab=chop}
C {lab_pin.sym} 1580 2130 0 1 {name=p214 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1580 2190 0 1 {name=p215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 2160 0 1 {name=p216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2160 0 0 {name=MEP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 2160 0 0 {name=p217 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2100 2130 0 1 {name=p218 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 2100 2190 0 1 {name=p219 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2100 2160 0 1 {name=p220 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2160 0 0 {name=MEN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2160 0 0 {name=p221 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2620 2130 0 1 {name=p222 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2620 2190 0 1 {name=p223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2160 0 1 {name=p224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 2160 0 0 {name=MS1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 2160 0 0 {name=p225 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 3140 2130 0 1 {name=p226 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3140 2190 0 1 {name=p227 sig_type=std_logic lab=s1i}
C {lab_pin.sym} 3140 2160 0 1 {name=p228 sig_type=std_logic lab=avdd}
T {10 uA copy of MB. A chop edge charges s1 or s2 from this current, so the hold follows the bias
current as the first stage does, and not the inverter speed, which varies twofold over the corners} 3180 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 2160 0 0 {name=MS1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2160 0 0 {name=p229 sig_type=std_logic lab=gb}
C {lab_pin.sym} 3660 2130 0 1 {name=p230 sig_type=std_logic lab=s1i}
C {lab_pin.sym} 3660 2190 0 1 {name=p231 sig_type=std_logic lab=s1}
C {lab_pin.sym} 3660 2160 0 1 {name=p232 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2520 0 0 {name=p233 sig_type=std_logic lab=gb}
C {lab_pin.sym} 20 2490 0 1 {name=p234 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 2550 0 1 {name=p235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2520 0 1 {name=p236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 2520 0 0 {name=CS1 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2490 0 0 {name=p237 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 2550 0 0 {name=p238 sig_type=std_logic lab=vss}
T {about 3.4 fF against 2.2 fF on s2. The A-to-B release comes about 0.2 ns after the B-to-A release,
which makes up for the slower falling edge of the chop level shifter} 580 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2520 0 0 {name=MS2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2520 0 0 {name=p239 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1060 2490 0 1 {name=p240 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 2550 0 1 {name=p241 sig_type=std_logic lab=s2i}
C {lab_pin.sym} 1060 2520 0 1 {name=p242 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2520 0 0 {name=MS2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2520 0 0 {name=p243 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1580 2490 0 1 {name=p244 sig_type=std_logic lab=s2i}
C {lab_pin.sym} 1580 2550 0 1 {name=p245 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1580 2520 0 1 {name=p246 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2520 0 0 {name=MS2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2520 0 0 {name=p247 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2100 2490 0 1 {name=p248 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 2550 0 1 {name=p249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 2520 0 1 {name=p250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 2520 0 0 {name=CS2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2490 0 0 {name=p251 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2600 2550 0 0 {name=p252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 2520 0 0 {name=MDP3 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 2520 0 0 {name=p253 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3140 2490 0 1 {name=p254 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3140 2550 0 1 {name=p255 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3140 2520 0 1 {name=p256 sig_type=std_logic lab=avdd}
T {low threshold, so the starved ramp on s2 trips it near the NMOS threshold at any avdd} 3180 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 2520 0 0 {name=MDN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2520 0 0 {name=p257 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3660 2490 0 1 {name=p258 sig_type=std_logic lab=s3}
C {lab_pin.sym} 3660 2550 0 1 {name=p259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 2520 0 1 {name=p260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=MDP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2880 0 0 {name=p261 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 2850 0 1 {name=p262 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 2910 0 1 {name=p263 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 20 2880 0 1 {name=p264 sig_type=std_logic lab=avdd}
T {drives both hold gates} 60 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2880 0 0 {name=MDN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2880 0 0 {name=p265 sig_type=std_logic lab=s3}
C {lab_pin.sym} 540 2850 0 1 {name=p266 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 540 2910 0 1 {name=p267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2880 0 1 {name=p268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2880 0 0 {name=MAP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2880 0 0 {name=p269 sig_type=std_logic lab=gc}
C {lab_pin.sym} 1060 2850 0 1 {name=p270 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1060 2910 0 1 {name=p271 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 2880 0 1 {name=p272 sig_type=std_logic lab=avdd}
T {gn is low from an A-to-B chop edge until the delay has run out} 1100 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2880 0 0 {name=MAP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 2880 0 0 {name=p273 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 1580 2850 0 1 {name=p274 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 2910 0 1 {name=p275 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1580 2880 0 1 {name=p276 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2880 0 0 {name=MAN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 2880 0 0 {name=p277 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2100 2850 0 1 {name=p278 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2100 2910 0 1 {name=p279 sig_type=std_logic lab=nandm}
C {lab_pin.sym} 2100 2880 0 1 {name=p280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2880 0 0 {name=MAN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2880 0 0 {name=p281 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 2620 2850 0 1 {name=p282 sig_type=std_logic lab=nandm}
C {lab_pin.sym} 2620 2910 0 1 {name=p283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2880 0 1 {name=p284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 2880 0 0 {name=MOP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 2880 0 0 {name=p285 sig_type=std_logic lab=gc}
C {lab_pin.sym} 3140 2850 0 1 {name=p286 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 3140 2910 0 1 {name=p287 sig_type=std_logic lab=norm}
C {lab_pin.sym} 3140 2880 0 1 {name=p288 sig_type=std_logic lab=avdd}
T {gp is high from a B-to-A chop edge until the delay has run out} 3180 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 2880 0 0 {name=MOP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2880 0 0 {name=p289 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 3660 2850 0 1 {name=p290 sig_type=std_logic lab=norm}
C {lab_pin.sym} 3660 2910 0 1 {name=p291 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3660 2880 0 1 {name=p292 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3240 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3240 0 0 {name=p293 sig_type=std_logic lab=gc}
C {lab_pin.sym} 20 3210 0 1 {name=p294 sig_type=std_logic lab=gp}
C {lab_pin.sym} 20 3270 0 1 {name=p295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3240 0 1 {name=p296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3240 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3240 0 0 {name=p297 sig_type=std_logic lab=cdb}
C {lab_pin.sym} 540 3210 0 1 {name=p298 sig_type=std_logic lab=gp}
C {lab_pin.sym} 540 3270 0 1 {name=p299 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3240 0 1 {name=p300 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 3240 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 3210 0 0 {name=p301 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1040 3270 0 0 {name=p302 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 3240 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1560 3210 0 0 {name=p303 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1560 3270 0 0 {name=p304 sig_type=std_logic lab=vss}
T {A chop edge swaps the ramp pair at once, but o3 may follow the flip only once the delay on s1 or s2 has run out.
The flip is over by then at every duty, so both chop edges of pwm are timed by the release and not by levels
that the duty sets in the first stage. Note that a B half-pulse shorter than the hold (about 1.5 ns) is lost.} 0 3420 0 0 0.25 0.25 {}
C {iopin.sym} -400 -560 0 0 {name=p169 lab=avdd}
C {iopin.sym} -400 -540 0 0 {name=p170 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p171 lab=ibp}
C {ipin.sym} -400 -500 0 0 {name=p172 lab=chop}
C {ipin.sym} -400 -480 0 0 {name=p173 lab=vc}
C {ipin.sym} -400 -460 0 0 {name=p174 lab=ramp}
C {ipin.sym} -400 -440 0 0 {name=p175 lab=vcen}
C {opin.sym} -400 -420 0 0 {name=p176 lab=pwm}
