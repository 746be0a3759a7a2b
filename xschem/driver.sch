v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {========================================================
driver.sch   non-overlap logic and tapered gate drivers
========================================================} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p1 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 20 -30 0 1 {name=p2 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=pwmb}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=pvdd}
T {input inverter, light load on pwm} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=p5 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 540 -30 0 1 {name=p6 sig_type=std_logic lab=pwmb}
C {lab_pin.sym} 540 30 0 1 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=p9 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1060 -30 0 1 {name=p10 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 30 0 1 {name=p11 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 1060 0 0 1 {name=p12 sig_type=std_logic lab=pvdd}
T {low threshold near the NMOS threshold: gnl rises once the low side is off} 1100 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=p13 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1580 -30 0 1 {name=p14 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 1580 30 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MP3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=p17 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2100 -30 0 1 {name=p18 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 30 0 1 {name=p19 sig_type=std_logic lab=gphb}
C {lab_pin.sym} 2100 0 0 1 {name=p20 sig_type=std_logic lab=pvdd}
T {high threshold near pvdd less the PMOS threshold: gphb falls once the high side is off} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MN3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=p21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2620 -30 0 1 {name=p22 sig_type=std_logic lab=gphb}
C {lab_pin.sym} 2620 30 0 1 {name=p23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 0 0 1 {name=p24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 0 0 0 {name=MP4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 0 0 0 {name=p25 sig_type=std_logic lab=gphb}
C {lab_pin.sym} 3140 -30 0 1 {name=p26 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 3140 30 0 1 {name=p27 sig_type=std_logic lab=gd1}
C {lab_pin.sym} 3140 0 0 1 {name=p28 sig_type=std_logic lab=pvdd}
T {long-L pair sets the low-side dead time} 3180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 0 0 0 {name=MN4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 0 0 0 {name=p29 sig_type=std_logic lab=gphb}
C {lab_pin.sym} 3660 -30 0 1 {name=p30 sig_type=std_logic lab=gd1}
C {lab_pin.sym} 3660 30 0 1 {name=p31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 0 0 1 {name=p32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MP5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 360 0 0 {name=p33 sig_type=std_logic lab=gd1}
C {lab_pin.sym} 20 330 0 1 {name=p34 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 390 0 1 {name=p35 sig_type=std_logic lab=gd2}
C {lab_pin.sym} 20 360 0 1 {name=p36 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 360 0 0 {name=MN5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 360 0 0 {name=p37 sig_type=std_logic lab=gd1}
C {lab_pin.sym} 540 330 0 1 {name=p38 sig_type=std_logic lab=gd2}
C {lab_pin.sym} 540 390 0 1 {name=p39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 360 0 1 {name=p40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 360 0 0 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 360 0 0 {name=p41 sig_type=std_logic lab=gd2}
C {lab_pin.sym} 1060 330 0 1 {name=p42 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 390 0 1 {name=p43 sig_type=std_logic lab=gph}
C {lab_pin.sym} 1060 360 0 1 {name=p44 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 360 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 360 0 0 {name=p45 sig_type=std_logic lab=gd2}
C {lab_pin.sym} 1580 330 0 1 {name=p46 sig_type=std_logic lab=gph}
C {lab_pin.sym} 1580 390 0 1 {name=p47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 360 0 1 {name=p48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 360 0 0 {name=MP7a l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 360 0 0 {name=p49 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 2100 330 0 1 {name=p50 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 390 0 1 {name=p51 sig_type=std_logic lab=hon}
C {lab_pin.sym} 2100 360 0 1 {name=p52 sig_type=std_logic lab=pvdd}
T {high side allowed once the low side is off} 2140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 360 0 0 {name=MP7b l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 360 0 0 {name=p53 sig_type=std_logic lab=run}
C {lab_pin.sym} 2620 330 0 1 {name=p54 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2620 390 0 1 {name=p55 sig_type=std_logic lab=hon}
C {lab_pin.sym} 2620 360 0 1 {name=p56 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 360 0 0 {name=MP7c l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 360 0 0 {name=p57 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 3140 330 0 1 {name=p58 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 3140 390 0 1 {name=p59 sig_type=std_logic lab=hon}
C {lab_pin.sym} 3140 360 0 1 {name=p60 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 360 0 0 {name=MN7a l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 360 0 0 {name=p61 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 3660 330 0 1 {name=p62 sig_type=std_logic lab=hon}
C {lab_pin.sym} 3660 390 0 1 {name=p63 sig_type=std_logic lab=hon_s1}
C {lab_pin.sym} 3660 360 0 1 {name=p64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MN7b l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=p65 sig_type=std_logic lab=run}
C {lab_pin.sym} 20 690 0 1 {name=p66 sig_type=std_logic lab=hon_s1}
C {lab_pin.sym} 20 750 0 1 {name=p67 sig_type=std_logic lab=hon_s2}
C {lab_pin.sym} 20 720 0 1 {name=p68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 720 0 0 {name=MN7c l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 720 0 0 {name=p69 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 540 690 0 1 {name=p70 sig_type=std_logic lab=hon_s2}
C {lab_pin.sym} 540 750 0 1 {name=p71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 720 0 1 {name=p72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 720 0 0 {name=MP8a l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 720 0 0 {name=p73 sig_type=std_logic lab=pwmb}
C {lab_pin.sym} 1060 690 0 1 {name=p74 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 750 0 1 {name=p75 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1060 720 0 1 {name=p76 sig_type=std_logic lab=pvdd}
T {low side allowed once the high side is off} 1100 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 720 0 0 {name=MP8b l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 720 0 0 {name=p77 sig_type=std_logic lab=run}
C {lab_pin.sym} 1580 690 0 1 {name=p78 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1580 750 0 1 {name=p79 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1580 720 0 1 {name=p80 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 720 0 0 {name=MP8c l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 720 0 0 {name=p81 sig_type=std_logic lab=gph}
C {lab_pin.sym} 2100 690 0 1 {name=p82 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 750 0 1 {name=p83 sig_type=std_logic lab=lon}
C {lab_pin.sym} 2100 720 0 1 {name=p84 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 720 0 0 {name=MN8a l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 720 0 0 {name=p85 sig_type=std_logic lab=pwmb}
C {lab_pin.sym} 2620 690 0 1 {name=p86 sig_type=std_logic lab=lon}
C {lab_pin.sym} 2620 750 0 1 {name=p87 sig_type=std_logic lab=lon_s1}
C {lab_pin.sym} 2620 720 0 1 {name=p88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 720 0 0 {name=MN8b l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 720 0 0 {name=p89 sig_type=std_logic lab=run}
C {lab_pin.sym} 3140 690 0 1 {name=p90 sig_type=std_logic lab=lon_s1}
C {lab_pin.sym} 3140 750 0 1 {name=p91 sig_type=std_logic lab=lon_s2}
C {lab_pin.sym} 3140 720 0 1 {name=p92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 720 0 0 {name=MN8c l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 720 0 0 {name=p93 sig_type=std_logic lab=gph}
C {lab_pin.sym} 3660 690 0 1 {name=p94 sig_type=std_logic lab=lon_s2}
C {lab_pin.sym} 3660 750 0 1 {name=p95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 720 0 1 {name=p96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MP9 l=0.45u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1080 0 0 {name=p97 sig_type=std_logic lab=hon}
C {lab_pin.sym} 20 1050 0 1 {name=p98 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 1110 0 1 {name=p99 sig_type=std_logic lab=h1}
C {lab_pin.sym} 20 1080 0 1 {name=p100 sig_type=std_logic lab=pvdd}
T {taper about x5 a stage} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1080 0 0 {name=MN9 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1080 0 0 {name=p101 sig_type=std_logic lab=hon}
C {lab_pin.sym} 540 1050 0 1 {name=p102 sig_type=std_logic lab=h1}
C {lab_pin.sym} 540 1110 0 1 {name=p103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1080 0 1 {name=p104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1080 0 0 {name=MP10 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1080 0 0 {name=p105 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1060 1050 0 1 {name=p106 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 1110 0 1 {name=p107 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1060 1080 0 1 {name=p108 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1080 0 0 {name=MN10 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1080 0 0 {name=p109 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1580 1050 0 1 {name=p110 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1580 1110 0 1 {name=p111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1080 0 1 {name=p112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1080 0 0 {name=MP11 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1080 0 0 {name=p113 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2100 1050 0 1 {name=p114 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 1110 0 1 {name=p115 sig_type=std_logic lab=h3}
C {lab_pin.sym} 2100 1080 0 1 {name=p116 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1080 0 0 {name=MN11 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1080 0 0 {name=p117 sig_type=std_logic lab=h2}
C {lab_pin.sym} 2620 1050 0 1 {name=p118 sig_type=std_logic lab=h3}
C {lab_pin.sym} 2620 1110 0 1 {name=p119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1080 0 1 {name=p120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 1080 0 0 {name=MP12 l=0.45u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1080 0 0 {name=p121 sig_type=std_logic lab=h3}
C {lab_pin.sym} 3140 1050 0 1 {name=p122 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 3140 1110 0 1 {name=p123 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3140 1080 0 1 {name=p124 sig_type=std_logic lab=pvdd}
T {final stage: gp edges under 1.5 ns into 30 pF} 3180 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 1080 0 0 {name=MN12 l=0.45u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1080 0 0 {name=p125 sig_type=std_logic lab=h3}
C {lab_pin.sym} 3660 1050 0 1 {name=p126 sig_type=std_logic lab=gp}
C {lab_pin.sym} 3660 1110 0 1 {name=p127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3660 1080 0 1 {name=p128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1440 0 0 {name=MP13 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1440 0 0 {name=p129 sig_type=std_logic lab=lon}
C {lab_pin.sym} 20 1410 0 1 {name=p130 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 20 1470 0 1 {name=p131 sig_type=std_logic lab=l1}
C {lab_pin.sym} 20 1440 0 1 {name=p132 sig_type=std_logic lab=pvdd}
T {taper about x5 a stage} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1440 0 0 {name=MN13 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1440 0 0 {name=p133 sig_type=std_logic lab=lon}
C {lab_pin.sym} 540 1410 0 1 {name=p134 sig_type=std_logic lab=l1}
C {lab_pin.sym} 540 1470 0 1 {name=p135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1440 0 1 {name=p136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1440 0 0 {name=MP14 l=0.45u w=32u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1440 0 0 {name=p137 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1060 1410 0 1 {name=p138 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 1060 1470 0 1 {name=p139 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1060 1440 0 1 {name=p140 sig_type=std_logic lab=pvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1440 0 0 {name=MN14 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1440 0 0 {name=p141 sig_type=std_logic lab=l1}
C {lab_pin.sym} 1580 1410 0 1 {name=p142 sig_type=std_logic lab=l2}
C {lab_pin.sym} 1580 1470 0 1 {name=p143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1440 0 1 {name=p144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1440 0 0 {name=MP15 l=0.45u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 1440 0 0 {name=p145 sig_type=std_logic lab=l2}
C {lab_pin.sym} 2100 1410 0 1 {name=p146 sig_type=std_logic lab=pvdd}
C {lab_pin.sym} 2100 1470 0 1 {name=p147 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2100 1440 0 1 {name=p148 sig_type=std_logic lab=pvdd}
T {final stage: gn edges under 1.5 ns into 12 pF} 2140 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1440 0 0 {name=MN15 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1440 0 0 {name=p149 sig_type=std_logic lab=l2}
C {lab_pin.sym} 2620 1410 0 1 {name=p150 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2620 1470 0 1 {name=p151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1440 0 1 {name=p152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 1440 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3120 1410 0 0 {name=p153 sig_type=std_logic lab=pwm}
C {lab_pin.sym} 3120 1470 0 0 {name=p154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3640 1440 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3640 1410 0 0 {name=p155 sig_type=std_logic lab=run}
C {lab_pin.sym} 3640 1470 0 0 {name=p156 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=p157 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 1830 0 0 {name=p158 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1800 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=p159 sig_type=std_logic lab=gn}
C {lab_pin.sym} 520 1830 0 0 {name=p160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1800 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 0 {name=p161 sig_type=std_logic lab=gnl}
C {lab_pin.sym} 1040 1830 0 0 {name=p162 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1800 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=p163 sig_type=std_logic lab=gph}
C {lab_pin.sym} 1560 1830 0 0 {name=p164 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p165 lab=pvdd}
C {iopin.sym} -400 -540 0 0 {name=p166 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p167 lab=run}
C {ipin.sym} -400 -500 0 0 {name=p168 lab=pwm}
C {opin.sym} -400 -480 0 0 {name=p169 lab=gp}
C {opin.sym} -400 -460 0 0 {name=p170 lab=gn}
