v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=ENI}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=ENB}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=INN}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -400 10 0 0 {name=p8 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=p9 lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=p10 lab=PB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p11 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=p12 lab=VIN}
T {PMOS bias diode} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=1u w=56u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=p13 lab=TAIL}
C {devices/lab_pin.sym} 280 0 0 0 {name=p14 lab=PB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p15 lab=VIN}
C {devices/lab_pin.sym} 320 0 0 0 {name=p16 lab=VIN}
T {tail, 14 units, below the sink current} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=p17 lab=SA}
C {devices/lab_pin.sym} 580 0 0 0 {name=p18 lab=XA}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p19 lab=VIN}
C {devices/lab_pin.sym} 620 0 0 0 {name=p20 lab=VIN}
T {mirror input, 40 um2 for offset} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=p21 lab=SB}
C {devices/lab_pin.sym} 880 0 0 0 {name=p22 lab=XA}
C {devices/lab_pin.sym} 920 -30 0 0 {name=p23 lab=VIN}
C {devices/lab_pin.sym} 920 0 0 0 {name=p24 lab=VIN}
T {mirror output} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=p25 lab=RG}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p26 lab=RG}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=p27 lab=VIN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=p28 lab=VIN}
T {pass replica, sized to centre the load error} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M6 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=p29 lab=FA}
C {devices/lab_pin.sym} 280 200 0 0 {name=p30 lab=INP}
C {devices/lab_pin.sym} 320 170 0 0 {name=p31 lab=TAIL}
C {devices/lab_pin.sym} 320 200 0 0 {name=p32 lab=TAIL}
T {input pair, body on the tail so VIN does not couple into the filtered VREF} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M7 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=p33 lab=FB}
C {devices/lab_pin.sym} -20 200 0 0 {name=p34 lab=INN}
C {devices/lab_pin.sym} 20 170 0 0 {name=p35 lab=TAIL}
C {devices/lab_pin.sym} 20 200 0 0 {name=p36 lab=TAIL}
T {input pair, body on the tail} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M8 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=p37 lab=XA}
C {devices/lab_pin.sym} 580 200 0 0 {name=p38 lab=PBC}
C {devices/lab_pin.sym} 620 170 0 0 {name=p39 lab=SA}
C {devices/lab_pin.sym} 620 200 0 0 {name=p40 lab=VIN}
T {PMOS cascode} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M9 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=p41 lab=OUT}
C {devices/lab_pin.sym} 880 200 0 0 {name=p42 lab=PBC}
C {devices/lab_pin.sym} 920 170 0 0 {name=p43 lab=SB}
C {devices/lab_pin.sym} 920 200 0 0 {name=p44 lab=VIN}
T {PMOS cascode} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=p45 lab=VR}
C {devices/lab_pin.sym} 1180 200 0 0 {name=p46 lab=VR}
C {devices/lab_pin.sym} 1220 170 0 0 {name=p47 lab=RG}
C {devices/lab_pin.sym} 1220 200 0 0 {name=p48 lab=RG}
T {follower copy at the follower density} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=M11 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=p49 lab=XA}
C {devices/lab_pin.sym} 580 400 0 0 {name=p50 lab=IBIAS}
C {devices/lab_pin.sym} 620 430 0 0 {name=p51 lab=FA}
C {devices/lab_pin.sym} 620 400 0 0 {name=p52 lab=VSS}
T {NMOS cascode} 640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M12 l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=p53 lab=OUT}
C {devices/lab_pin.sym} 880 400 0 0 {name=p54 lab=IBIAS}
C {devices/lab_pin.sym} 920 430 0 0 {name=p55 lab=FB}
C {devices/lab_pin.sym} 920 400 0 0 {name=p56 lab=VSS}
T {NMOS cascode} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=p57 lab=IBIAS}
C {devices/lab_pin.sym} 0 430 0 0 {name=p58 lab=NB}
T {sets the sink drain voltage} 20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 400 0 0 {name=R2 w=0.5e-6 l=30e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 370 0 0 {name=p59 lab=PB}
C {devices/lab_pin.sym} 150 430 0 0 {name=p60 lab=PBC}
T {PMOS cascode bias} 170 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=R3 w=0.5e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=p61 lab=OUT}
C {devices/lab_pin.sym} 1200 430 0 0 {name=p62 lab=VR}
T {gain resistor, about 35 dB} 1220 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M13 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=p63 lab=NB}
C {devices/lab_pin.sym} -20 600 0 0 {name=p64 lab=NB}
C {devices/lab_pin.sym} 20 630 0 0 {name=p65 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=p66 lab=VSS}
T {IBIAS diode, L=4u for mirror match} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M14 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=p67 lab=PBC}
C {devices/lab_pin.sym} 280 600 0 0 {name=p68 lab=NB}
C {devices/lab_pin.sym} 320 630 0 0 {name=p69 lab=VSS}
C {devices/lab_pin.sym} 320 600 0 0 {name=p70 lab=VSS}
T {PMOS bias leg} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M15 l=4u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=p71 lab=FA}
C {devices/lab_pin.sym} 580 600 0 0 {name=p72 lab=NB}
C {devices/lab_pin.sym} 620 630 0 0 {name=p73 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=p74 lab=VSS}
T {folding sink, 240 um2 for offset} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M16 l=4u w=60u ng=15 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=p75 lab=FB}
C {devices/lab_pin.sym} 880 600 0 0 {name=p76 lab=NB}
C {devices/lab_pin.sym} 920 630 0 0 {name=p77 lab=VSS}
C {devices/lab_pin.sym} 920 600 0 0 {name=p78 lab=VSS}
T {folding sink, 240 um2 for offset} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M17 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=p79 lab=VR}
C {devices/lab_pin.sym} 1180 600 0 0 {name=p80 lab=NB}
C {devices/lab_pin.sym} 1220 630 0 0 {name=p81 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=p82 lab=VSS}
T {replica sink} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=p83 lab=OUT}
C {devices/lab_pin.sym} -20 800 0 0 {name=p84 lab=RDY}
C {devices/lab_pin.sym} 20 770 0 0 {name=p85 lab=VIN}
C {devices/lab_pin.sym} 20 800 0 0 {name=p86 lab=VIN}
T {Output keeper. It holds VEA at VIN until the tail is biased, because the folding sinks start first and would pull the pass gate down.} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=p87 lab=PB}
C {devices/lab_pin.sym} 280 800 0 0 {name=p88 lab=ENI}
C {devices/lab_pin.sym} 320 770 0 0 {name=p89 lab=VIN}
C {devices/lab_pin.sym} 320 800 0 0 {name=p90 lab=VIN}
T {bias clamp} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 0 {name=p91 lab=XA}
C {devices/lab_pin.sym} 580 800 0 0 {name=p93 lab=ENI}
C {devices/lab_pin.sym} 620 770 0 0 {name=p94 lab=VIN}
C {devices/lab_pin.sym} 620 800 0 0 {name=p95 lab=VIN}
T {mirror clamp} 640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=p96 lab=NB}
C {devices/lab_pin.sym} 880 800 0 0 {name=p97 lab=ENB}
C {devices/lab_pin.sym} 920 830 0 0 {name=p98 lab=VSS}
C {devices/lab_pin.sym} 920 800 0 0 {name=p99 lab=VSS}
T {bias clamp} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=p100 lab=FA}
C {devices/lab_pin.sym} 1180 800 0 0 {name=p101 lab=ENB}
C {devices/lab_pin.sym} 1220 830 0 0 {name=p102 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=p103 lab=VSS}
T {folding node clamp} 1240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=p104 lab=FB}
C {devices/lab_pin.sym} 1480 800 0 0 {name=p105 lab=ENB}
C {devices/lab_pin.sym} 1520 830 0 0 {name=p106 lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 0 {name=p107 lab=VSS}
T {folding node clamp} 1540 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=p108 lab=OUT}
C {devices/lab_pin.sym} 0 1030 0 0 {name=p109 lab=VSS}
T {VEA wire} 20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 1000 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 150 970 0 0 {name=p110 lab=FA}
C {devices/lab_pin.sym} 150 1030 0 0 {name=p111 lab=VSS}
T {FA wire} 170 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=p112 lab=FB}
C {devices/lab_pin.sym} 300 1030 0 0 {name=p113 lab=VSS}
T {FB wire} 320 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1000 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 450 970 0 0 {name=p114 lab=XA}
C {devices/lab_pin.sym} 450 1030 0 0 {name=p115 lab=VSS}
T {XA wire} 470 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 0 {name=p116 lab=VR}
C {devices/lab_pin.sym} 600 1030 0 0 {name=p117 lab=VSS}
T {replica wire} 620 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=p118 lab=RDY}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p119 lab=PB}
C {devices/lab_pin.sym} 20 1170 0 0 {name=p120 lab=VIN}
C {devices/lab_pin.sym} 20 1200 0 0 {name=p121 lab=VIN}
T {tail ready, one tail unit} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=M25 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=p122 lab=RDY}
C {devices/lab_pin.sym} 280 1200 0 0 {name=p123 lab=NB}
C {devices/lab_pin.sym} 320 1230 0 0 {name=p124 lab=VSS}
C {devices/lab_pin.sym} 320 1200 0 0 {name=p125 lab=VSS}
T {half-unit sink, trips at half the tail current} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=p126 lab=RDY}
C {devices/lab_pin.sym} 580 1200 0 0 {name=p127 lab=ENB}
C {devices/lab_pin.sym} 620 1230 0 0 {name=p128 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=p129 lab=VSS}
T {ready clamp} 640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M27 l=1u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 0 {name=p130 lab=FB}
C {devices/lab_pin.sym} -20 1400 0 0 {name=p131 lab=SS}
C {devices/lab_pin.sym} 20 1370 0 0 {name=p132 lab=TAIL}
C {devices/lab_pin.sym} 20 1400 0 0 {name=p133 lab=TAIL}
T {soft-start input, the size of M7 so that the lower of SS and INN steers the tail} 40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=M28 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1430 0 0 {name=p134 lab=SS}
C {devices/lab_pin.sym} 280 1400 0 0 {name=p135 lab=SSB}
C {devices/lab_pin.sym} 320 1370 0 0 {name=p136 lab=VIN}
C {devices/lab_pin.sym} 320 1400 0 0 {name=p137 lab=VIN}
T {Soft-start source, a quarter unit. Its gate follows PB through R4 and C8, so the bias step at enable does not reach SS.} 340 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=p138 lab=SS}
C {devices/lab_pin.sym} 580 1400 0 0 {name=p139 lab=RDYS}
C {devices/lab_pin.sym} 620 1430 0 0 {name=p140 lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 0 {name=p141 lab=VSS}
T {Soft-start clamp. It holds SS at VSS until the tail is biased and the reference has settled, because the tail edge couples SS up through M27 and the loop would then charge the output in a step. Its gate falls slowly with RDYS, so SS starts with no slope.} 640 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=C6 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1370 0 0 {name=p142 lab=SS}
C {devices/lab_pin.sym} 900 1430 0 0 {name=p143 lab=VSS}
T {soft-start ramp, 1.5 pF} 940 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=p144 lab=SS}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=p145 lab=VSS}
T {SS wire} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=p146 lab=RDYN}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=p147 lab=RDY}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=p148 lab=VIN}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=p149 lab=VIN}
T {ready inverter} 1540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1400 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=p150 lab=RDYN}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=p151 lab=RDY}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=p152 lab=VSS}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=p153 lab=VSS}
T {ready inverter} 1840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 1400 0 0 {name=R4 w=0.5e-6 l=100e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1370 0 0 {name=p154 lab=PB}
C {devices/lab_pin.sym} 2100 1430 0 0 {name=p155 lab=SSB}
T {soft-start delay, about 0.3 us with C8} 2140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1400 0 0 {name=C8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1370 0 0 {name=p156 lab=VIN}
C {devices/lab_pin.sym} 2400 1430 0 0 {name=p157 lab=SSB}
T {soft-start delay, 1 pF} 2440 1350 0 0 0.2 0.2 {}
T {Reference settling delay} 0 1600 0 0 0.3 0.3 {}
T {RDY reaches the soft-start clamp about 3 us late, so SS starts from zero after the reference has settled. An RC of rhigh and MIM sets the delay, so it does not follow the PTAT bias.} 0 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1800 0 0 {name=R5 w=0.5e-6 l=1300e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=p158 lab=RDYN}
C {devices/lab_pin.sym} 0 1830 0 0 {name=p159 lab=RDYS}
T {4.2 MOhm} 20 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=C9 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1770 0 0 {name=p160 lab=RDYS}
C {devices/lab_pin.sym} 300 1830 0 0 {name=p161 lab=VSS}
T {0.5 pF, 2.1 us with R5} 340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 0 {name=p162 lab=RDYS}
C {devices/lab_pin.sym} 580 1800 0 0 {name=p163 lab=ENI}
C {devices/lab_pin.sym} 620 1770 0 0 {name=p164 lab=VIN}
C {devices/lab_pin.sym} 620 1800 0 0 {name=p165 lab=VIN}
T {Delay reset. It charges C9 at once, so a short EN low still restarts the whole delay.} 640 1750 0 0 0.2 0.2 {}
