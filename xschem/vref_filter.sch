v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference noise filter} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=ENI}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=ENB}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=NB}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=PB}
C {devices/ipin.sym} -400 -20 0 0 {name=p7 lab=VREF}
C {devices/opin.sym} -400 10 0 0 {name=p8 lab=VREFF}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=VLOW}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p10 lab=VREFF}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 lab=NG}
C {devices/lab_pin.sym} 20 0 0 0 {name=p12 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=p13 lab=VREF}
T {filter resistor, near 0.5 GOhm at the replica's 0.5 nA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=5u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p14 lab=NG}
C {devices/lab_pin.sym} 280 0 0 0 {name=p15 lab=NG}
C {devices/lab_pin.sym} 320 0 0 0 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 320 30 0 0 {name=p17 lab=BUF}
T {replica, ten units of M1, source on BUF so its precharge never loads the tap} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p18 lab=VREFF}
C {devices/lab_pin.sym} 600 30 0 0 {name=p19 lab=VSS}
T {filter capacitor, 10 pF} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p20 lab=VREFF}
C {devices/lab_pin.sym} 900 30 0 0 {name=p21 lab=VSS}
T {20 pF in all, pole near 15 Hz} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p22 lab=NG}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p23 lab=ENB}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p24 lab=VSS}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p25 lab=VSS}
T {NG clamp, long to keep its leakage small against 0.5 nA} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 0 0 0 {name=C5 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=p26 lab=VREFF}
C {devices/lab_pin.sym} 1500 30 0 0 {name=p27 lab=VSS}
T {VREFF wire} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M4 l=32u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=p28 lab=QB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p29 lab=NB}
C {devices/lab_pin.sym} 1820 0 0 0 {name=p30 lab=VSS}
C {devices/lab_pin.sym} 1820 30 0 0 {name=p31 lab=VSS}
T {NB mirror at 1/128, about 16 nA} 1840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=p32 lab=VIN}
C {devices/lab_pin.sym} 2080 0 0 0 {name=p33 lab=QB}
C {devices/lab_pin.sym} 2120 0 0 0 {name=p34 lab=VIN}
C {devices/lab_pin.sym} 2120 30 0 0 {name=p35 lab=QB}
T {replica bias diode} 2140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M6 l=15u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=p36 lab=VIN}
C {devices/lab_pin.sym} -20 200 0 0 {name=p37 lab=QB}
C {devices/lab_pin.sym} 20 200 0 0 {name=p38 lab=VIN}
C {devices/lab_pin.sym} 20 230 0 0 {name=p39 lab=NG}
T {replica current at 1/30} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=p40 lab=VIN}
C {devices/lab_pin.sym} 280 200 0 0 {name=p41 lab=QB}
C {devices/lab_pin.sym} 320 200 0 0 {name=p42 lab=VIN}
C {devices/lab_pin.sym} 320 230 0 0 {name=p43 lab=NP}
T {precharge, 30 times the replica current} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=p44 lab=NP}
C {devices/lab_pin.sym} 580 200 0 0 {name=p45 lab=P1}
C {devices/lab_pin.sym} 620 200 0 0 {name=p46 lab=VIN}
C {devices/lab_pin.sym} 620 230 0 0 {name=p47 lab=NG}
T {precharge switch, long for low leakage into NG} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M45 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=p48 lab=VIN}
C {devices/lab_pin.sym} 880 200 0 0 {name=p49 lab=ENI}
C {devices/lab_pin.sym} 920 200 0 0 {name=p50 lab=VIN}
C {devices/lab_pin.sym} 920 230 0 0 {name=p51 lab=QB}
T {bias clamp} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M46 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=p52 lab=NP}
C {devices/lab_pin.sym} 1180 200 0 0 {name=p53 lab=ENB}
C {devices/lab_pin.sym} 1220 200 0 0 {name=p54 lab=VSS}
C {devices/lab_pin.sym} 1220 230 0 0 {name=p55 lab=VSS}
T {precharge clamp} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=p56 lab=NG}
C {devices/lab_pin.sym} 1500 230 0 0 {name=p57 lab=VSS}
T {NG wire} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1800 170 0 0 {name=p58 lab=BUF}
C {devices/lab_pin.sym} 1800 230 0 0 {name=p59 lab=VSS}
T {BUF wire} 1840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=M10 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=p60 lab=VIN}
C {devices/lab_pin.sym} 2080 200 0 0 {name=p61 lab=PB}
C {devices/lab_pin.sym} 2120 200 0 0 {name=p62 lab=VIN}
C {devices/lab_pin.sym} 2120 230 0 0 {name=p63 lab=BS}
T {tail, eight bias units, slews 20 pF at 0.4 V/us} 2140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M9 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=p64 lab=BS}
C {devices/lab_pin.sym} -20 400 0 0 {name=p65 lab=DONE}
C {devices/lab_pin.sym} 20 400 0 0 {name=p66 lab=VIN}
C {devices/lab_pin.sym} 20 430 0 0 {name=p67 lab=BT}
T {buffer enable} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=M48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=p68 lab=BT}
C {devices/lab_pin.sym} 280 400 0 0 {name=p69 lab=ENB}
C {devices/lab_pin.sym} 320 400 0 0 {name=p70 lab=VSS}
C {devices/lab_pin.sym} 320 430 0 0 {name=p71 lab=VSS}
T {buffer tail clamp} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M11 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=p72 lab=BT}
C {devices/lab_pin.sym} 580 400 0 0 {name=p73 lab=VREF}
C {devices/lab_pin.sym} 620 400 0 0 {name=p74 lab=VIN}
C {devices/lab_pin.sym} 620 430 0 0 {name=p75 lab=BA}
T {input on VREF, 40 um2 for offset} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=M12 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=p76 lab=BT}
C {devices/lab_pin.sym} 880 400 0 0 {name=p77 lab=BUF}
C {devices/lab_pin.sym} 920 400 0 0 {name=p78 lab=VIN}
C {devices/lab_pin.sym} 920 430 0 0 {name=p79 lab=BUF}
T {input on BUF, unity feedback} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M13 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=p80 lab=BA}
C {devices/lab_pin.sym} 1180 400 0 0 {name=p81 lab=BA}
C {devices/lab_pin.sym} 1220 400 0 0 {name=p82 lab=VSS}
C {devices/lab_pin.sym} 1220 430 0 0 {name=p83 lab=VSS}
T {mirror load, 32 um2 for offset} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=M14 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=p84 lab=BUF}
C {devices/lab_pin.sym} 1480 400 0 0 {name=p85 lab=BA}
C {devices/lab_pin.sym} 1520 400 0 0 {name=p86 lab=VSS}
C {devices/lab_pin.sym} 1520 430 0 0 {name=p87 lab=VSS}
T {mirror load} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=M53 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=p88 lab=BA}
C {devices/lab_pin.sym} 1780 400 0 0 {name=p89 lab=DONE}
C {devices/lab_pin.sym} 1820 400 0 0 {name=p90 lab=VSS}
C {devices/lab_pin.sym} 1820 430 0 0 {name=p91 lab=VSS}
T {Turns the mirror off with the tail. Else M14 keeps sinking from BUF, and through M17 from the tap, until BA decays.} 1840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=M15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=p92 lab=BUF}
C {devices/lab_pin.sym} 2080 400 0 0 {name=p93 lab=DB}
C {devices/lab_pin.sym} 2120 400 0 0 {name=p94 lab=VSS}
C {devices/lab_pin.sym} 2120 430 0 0 {name=p95 lab=VREFF}
T {connects the buffer to VREFF until DONE} 2140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=p96 lab=VREFF}
C {devices/lab_pin.sym} -20 600 0 0 {name=p97 lab=DONE}
C {devices/lab_pin.sym} 20 600 0 0 {name=p98 lab=VSS}
C {devices/lab_pin.sym} 20 630 0 0 {name=p99 lab=VREFF}
T {half-size dummy, takes back the channel charge of M15} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=p100 lab=BUF}
C {devices/lab_pin.sym} 280 600 0 0 {name=p101 lab=DONE}
C {devices/lab_pin.sym} 320 600 0 0 {name=p102 lab=VSS}
C {devices/lab_pin.sym} 320 630 0 0 {name=p103 lab=VREF}
T {holds BUF at VREF once the buffer is off, so M15 sees no voltage} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=p104 lab=BUF}
C {devices/lab_pin.sym} 580 600 0 0 {name=p105 lab=ENB}
C {devices/lab_pin.sym} 620 600 0 0 {name=p106 lab=VSS}
C {devices/lab_pin.sym} 620 630 0 0 {name=p107 lab=VSS}
T {Empties BUF, and VREFF through M15, in shutdown. It goes to VSS rather than VREF, so the 20 pF never hangs on the tap while the supply ramps.} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=M49 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=p108 lab=VIN}
C {devices/lab_pin.sym} 880 600 0 0 {name=p109 lab=ENB}
C {devices/lab_pin.sym} 920 600 0 0 {name=p110 lab=VIN}
C {devices/lab_pin.sym} 920 630 0 0 {name=p111 lab=DT}
T {Divider switch. It sits at the top, so that the divider rests at VSS in shutdown.} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R1 w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=p112 lab=DT}
C {devices/lab_pin.sym} 1200 630 0 0 {name=p113 lab=D1}
T {divider, 0.8 MOhm a unit, 1 uA at 3.3 V} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 600 0 0 {name=R2 w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=p114 lab=D1}
C {devices/lab_pin.sym} 1500 630 0 0 {name=p115 lab=D2}
T {divider} 1540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 600 0 0 {name=R3 w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=p116 lab=D2}
C {devices/lab_pin.sym} 1800 630 0 0 {name=p117 lab=D}
T {divider} 1840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 600 0 0 {name=R4 w=0.5e-6 l=300e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 570 0 0 {name=p118 lab=D}
C {devices/lab_pin.sym} 2100 630 0 0 {name=p119 lab=VSS}
T {divider, trips at VIN near 2.4 V} 2140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=p120 lab=VIN}
C {devices/lab_pin.sym} -20 800 0 0 {name=p121 lab=PB}
C {devices/lab_pin.sym} 20 800 0 0 {name=p122 lab=VIN}
C {devices/lab_pin.sym} 20 830 0 0 {name=p123 lab=CT}
T {comparator tail, a quarter unit} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=M47 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=p124 lab=CT}
C {devices/lab_pin.sym} 280 800 0 0 {name=p125 lab=ENB}
C {devices/lab_pin.sym} 320 800 0 0 {name=p126 lab=VSS}
C {devices/lab_pin.sym} 320 830 0 0 {name=p127 lab=VSS}
T {comparator tail clamp} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M21 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=p128 lab=CT}
C {devices/lab_pin.sym} 580 800 0 0 {name=p129 lab=D}
C {devices/lab_pin.sym} 620 800 0 0 {name=p130 lab=VIN}
C {devices/lab_pin.sym} 620 830 0 0 {name=p131 lab=CA}
T {input on the divider} 640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=p132 lab=CT}
C {devices/lab_pin.sym} 880 800 0 0 {name=p133 lab=VREF}
C {devices/lab_pin.sym} 920 800 0 0 {name=p134 lab=VIN}
C {devices/lab_pin.sym} 920 830 0 0 {name=p135 lab=CO}
T {input on VREF} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M23 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=p136 lab=CA}
C {devices/lab_pin.sym} 1180 800 0 0 {name=p137 lab=CA}
C {devices/lab_pin.sym} 1220 800 0 0 {name=p138 lab=VSS}
C {devices/lab_pin.sym} 1220 830 0 0 {name=p139 lab=VSS}
T {comparator load} 1240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=p140 lab=CO}
C {devices/lab_pin.sym} 1480 800 0 0 {name=p141 lab=CA}
C {devices/lab_pin.sym} 1520 800 0 0 {name=p142 lab=VSS}
C {devices/lab_pin.sym} 1520 830 0 0 {name=p143 lab=VSS}
T {comparator load} 1540 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=M25 l=16u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=p144 lab=CK}
C {devices/lab_pin.sym} 1780 800 0 0 {name=p145 lab=NB}
C {devices/lab_pin.sym} 1820 800 0 0 {name=p146 lab=VSS}
C {devices/lab_pin.sym} 1820 830 0 0 {name=p147 lab=VSS}
T {Weak sink of about 30 nA. It holds CO low while VIN is too low for the comparator to work.} 1840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=M54 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 770 0 0 {name=p148 lab=CO}
C {devices/lab_pin.sym} 2080 800 0 0 {name=p149 lab=VLOW}
C {devices/lab_pin.sym} 2120 800 0 0 {name=p150 lab=VSS}
C {devices/lab_pin.sym} 2120 830 0 0 {name=p151 lab=CK}
T {Drops the sink once VIN is high, which gives about 70 mV of hysteresis at VIN.} 2140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=p152 lab=CO}
C {devices/lab_pin.sym} -20 1000 0 0 {name=p153 lab=ENB}
C {devices/lab_pin.sym} 20 1000 0 0 {name=p154 lab=VSS}
C {devices/lab_pin.sym} 20 1030 0 0 {name=p155 lab=VSS}
T {comparator clamp} 40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=M27 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=p156 lab=VIN}
C {devices/lab_pin.sym} 280 1000 0 0 {name=p157 lab=CO}
C {devices/lab_pin.sym} 320 1000 0 0 {name=p158 lab=VIN}
C {devices/lab_pin.sym} 320 1030 0 0 {name=p159 lab=VLOW}
T {Low threshold, because CO rises only to the comparator's tail near 2 V.} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=M28 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=p160 lab=VLOW}
C {devices/lab_pin.sym} 580 1000 0 0 {name=p161 lab=CO}
C {devices/lab_pin.sym} 620 1000 0 0 {name=p162 lab=VSS}
C {devices/lab_pin.sym} 620 1030 0 0 {name=p163 lab=VSS}
T {low threshold} 640 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 970 0 0 {name=p164 lab=CO}
C {devices/lab_pin.sym} 900 1030 0 0 {name=p165 lab=VSS}
T {CO wire} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=M29 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=p166 lab=VIN}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=p167 lab=PB}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=p168 lab=VIN}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=p169 lab=CD}
T {delay current, about 90 nA} 1240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=p170 lab=CD}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=p171 lab=ENB}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=p172 lab=VSS}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=p173 lab=VSS}
T {delay reset in shutdown} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1000 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=p174 lab=CD}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=p175 lab=VLOW}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=p176 lab=VSS}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=p177 lab=VSS}
T {delay reset while VIN is low, far stronger than M29} 1840 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=C9 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 970 0 0 {name=p178 lab=CD}
C {devices/lab_pin.sym} 2100 1030 0 0 {name=p179 lab=VSS}
T {delay, 1 pF} 2140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=p180 lab=CD}
C {devices/lab_pin.sym} 0 1230 0 0 {name=p181 lab=VSS}
T {CD wire} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=M33 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=p182 lab=VIN}
C {devices/lab_pin.sym} 280 1200 0 0 {name=p183 lab=CD}
C {devices/lab_pin.sym} 320 1200 0 0 {name=p184 lab=VIN}
C {devices/lab_pin.sym} 320 1230 0 0 {name=p185 lab=P1B}
T {low threshold, ends the precharge first} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=M34 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=p186 lab=P1B}
C {devices/lab_pin.sym} 580 1200 0 0 {name=p187 lab=CD}
C {devices/lab_pin.sym} 620 1200 0 0 {name=p188 lab=VSS}
C {devices/lab_pin.sym} 620 1230 0 0 {name=p189 lab=VSS}
T {low threshold} 640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1200 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=p190 lab=VIN}
C {devices/lab_pin.sym} 880 1200 0 0 {name=p191 lab=P1B}
C {devices/lab_pin.sym} 920 1200 0 0 {name=p192 lab=VIN}
C {devices/lab_pin.sym} 920 1230 0 0 {name=p193 lab=P1}
T {precharge done} 940 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=p194 lab=P1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=p195 lab=P1B}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=p196 lab=VSS}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=p197 lab=VSS}
T {precharge done} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=M37 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=p198 lab=VIN}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=p199 lab=CD}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=p200 lab=VIN}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=p201 lab=X1}
T {High threshold, so NG settles between the precharge end and the handover.} 1540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=M38 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=p202 lab=X1}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=p203 lab=CD}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=p204 lab=VSS}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=p205 lab=VSS}
T {high threshold} 1840 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=M39 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=p206 lab=VIN}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=p207 lab=X1}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=p208 lab=VIN}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=p209 lab=X2}
T {sharpens the slow edge} 2140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=p210 lab=X2}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p211 lab=X1}
C {devices/lab_pin.sym} 20 1400 0 0 {name=p212 lab=VSS}
C {devices/lab_pin.sym} 20 1430 0 0 {name=p213 lab=VSS}
T {sharpens the slow edge} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=p214 lab=VIN}
C {devices/lab_pin.sym} 280 1400 0 0 {name=p215 lab=X2}
C {devices/lab_pin.sym} 320 1400 0 0 {name=p216 lab=VIN}
C {devices/lab_pin.sym} 320 1430 0 0 {name=p217 lab=DB}
T {opens M15 one gate delay before DONE} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=p218 lab=DB}
C {devices/lab_pin.sym} 580 1400 0 0 {name=p219 lab=X2}
C {devices/lab_pin.sym} 620 1400 0 0 {name=p220 lab=VSS}
C {devices/lab_pin.sym} 620 1430 0 0 {name=p221 lab=VSS}
T {opens M15 one gate delay before DONE} 640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1400 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 0 {name=p222 lab=VIN}
C {devices/lab_pin.sym} 880 1400 0 0 {name=p223 lab=DB}
C {devices/lab_pin.sym} 920 1400 0 0 {name=p224 lab=VIN}
C {devices/lab_pin.sym} 920 1430 0 0 {name=p225 lab=DONE}
T {handover done, buffer off} 940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=M44 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=p226 lab=DONE}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=p227 lab=DB}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=p228 lab=VSS}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=p229 lab=VSS}
T {handover done, buffer off} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=p230 lab=DONE}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=p231 lab=VSS}
T {DONE wire} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=p232 lab=DB}
C {devices/lab_pin.sym} 1800 1430 0 0 {name=p233 lab=VSS}
T {DB wire} 1840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=C13 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=p234 lab=X1}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=p235 lab=VSS}
T {X1 wire} 2140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=p236 lab=X2}
C {devices/lab_pin.sym} 0 1630 0 0 {name=p237 lab=VSS}
T {X2 wire} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 0 {name=p238 lab=P1}
C {devices/lab_pin.sym} 300 1630 0 0 {name=p239 lab=VSS}
T {P1 wire} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 0 {name=p240 lab=P1B}
C {devices/lab_pin.sym} 600 1630 0 0 {name=p241 lab=VSS}
T {P1B wire} 640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 900 1570 0 0 {name=p242 lab=VLOW}
C {devices/lab_pin.sym} 900 1630 0 0 {name=p243 lab=VSS}
T {VLOW wire} 940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=p244 lab=D}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=p245 lab=VSS}
T {D wire} 1240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=p246 lab=BA}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=p247 lab=VSS}
T {BA wire} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1600 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=p248 lab=BT}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=p249 lab=VSS}
T {BT wire} 1840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=C21 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1570 0 0 {name=p250 lab=CT}
C {devices/lab_pin.sym} 2100 1630 0 0 {name=p251 lab=VSS}
T {CT wire} 2140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=p252 lab=CA}
C {devices/lab_pin.sym} 0 1830 0 0 {name=p253 lab=VSS}
T {CA wire} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=p254 lab=QB}
C {devices/lab_pin.sym} 300 1830 0 0 {name=p255 lab=VSS}
T {QB wire} 340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=C24 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 0 {name=p256 lab=NP}
C {devices/lab_pin.sym} 600 1830 0 0 {name=p257 lab=VSS}
T {NP wire} 640 1750 0 0 0.2 0.2 {}
