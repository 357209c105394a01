v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Schmitt input, trips near 0.6 VIN and 0.35 VIN} 0 -320 0 0 0.3 0.3 {}
T {stack, W=1u L=0.5u} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=p1 lab=VIN}
C {devices/lab_pin.sym} -20 -240 0 0 {name=p2 lab=EN}
C {devices/lab_pin.sym} 20 -240 0 0 {name=p3 lab=VIN}
C {devices/lab_pin.sym} 20 -210 0 0 {name=p4 lab=PS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p5 lab=PS}
C {devices/lab_pin.sym} -20 -140 0 0 {name=p6 lab=EN}
C {devices/lab_pin.sym} 20 -140 0 0 {name=p7 lab=VIN}
C {devices/lab_pin.sym} 20 -110 0 0 {name=p8 lab=SB}
T {hysteresis feedback, W=1u sets the upper trip} 200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -140 0 0 {name=M3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -170 0 0 {name=p9 lab=PS}
C {devices/lab_pin.sym} 140 -140 0 0 {name=p10 lab=SB}
C {devices/lab_pin.sym} 180 -140 0 0 {name=p11 lab=VIN}
C {devices/lab_pin.sym} 180 -110 0 0 {name=p12 lab=VSS}
T {stack, W=0.5u L=0.5u} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p13 lab=SB}
C {devices/lab_pin.sym} -20 0 0 0 {name=p14 lab=EN}
C {devices/lab_pin.sym} 20 0 0 0 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=p16 lab=NS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=p17 lab=NS}
C {devices/lab_pin.sym} -20 100 0 0 {name=p18 lab=EN}
C {devices/lab_pin.sym} 20 100 0 0 {name=p19 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 0 {name=p20 lab=VSS}
T {hysteresis feedback, W=0.5u sets the lower trip} 200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -30 0 0 {name=p21 lab=VIN}
C {devices/lab_pin.sym} 140 0 0 0 {name=p22 lab=SB}
C {devices/lab_pin.sym} 180 0 0 0 {name=p23 lab=VSS}
C {devices/lab_pin.sym} 180 30 0 0 {name=p24 lab=NS}
T {weak pull-down, about 0.5 uA with EN high} -240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=M7 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=p25 lab=EN}
C {devices/lab_pin.sym} -220 0 0 0 {name=p26 lab=VIN}
C {devices/lab_pin.sym} -180 0 0 0 {name=p27 lab=VSS}
C {devices/lab_pin.sym} -180 30 0 0 {name=p28 lab=PD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=M8 l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=p29 lab=PD}
C {devices/lab_pin.sym} -220 100 0 0 {name=p30 lab=VIN}
C {devices/lab_pin.sym} -180 100 0 0 {name=p31 lab=VSS}
C {devices/lab_pin.sym} -180 130 0 0 {name=p32 lab=VSS}
T {ENI driver, low while EN is low or the supply is low} 400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -240 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=p33 lab=VIN}
C {devices/lab_pin.sym} 380 -240 0 0 {name=p34 lab=SB}
C {devices/lab_pin.sym} 420 -240 0 0 {name=p35 lab=VIN}
C {devices/lab_pin.sym} 420 -210 0 0 {name=p36 lab=NP}
T {series pair at twice the width of a single pull-up} 440 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -170 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -200 0 0 {name=p60 lab=NP}
C {devices/lab_pin.sym} 380 -170 0 0 {name=p61 lab=LOW}
C {devices/lab_pin.sym} 420 -170 0 0 {name=p62 lab=VIN}
C {devices/lab_pin.sym} 420 -140 0 0 {name=p63 lab=ENI}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=M14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=p64 lab=ENI}
C {devices/lab_pin.sym} 480 -100 0 0 {name=p65 lab=LOW}
C {devices/lab_pin.sym} 520 -100 0 0 {name=p66 lab=VSS}
C {devices/lab_pin.sym} 520 -70 0 0 {name=p67 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=p37 lab=ENI}
C {devices/lab_pin.sym} 380 -100 0 0 {name=p38 lab=SB}
C {devices/lab_pin.sym} 420 -100 0 0 {name=p39 lab=VSS}
C {devices/lab_pin.sym} 420 -70 0 0 {name=p40 lab=VSS}
T {ENB driver} 600 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -240 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=p41 lab=VIN}
C {devices/lab_pin.sym} 580 -240 0 0 {name=p42 lab=ENI}
C {devices/lab_pin.sym} 620 -240 0 0 {name=p43 lab=VIN}
C {devices/lab_pin.sym} 620 -210 0 0 {name=p44 lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=p45 lab=ENB}
C {devices/lab_pin.sym} 580 -100 0 0 {name=p46 lab=ENI}
C {devices/lab_pin.sym} 620 -100 0 0 {name=p47 lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 0 {name=p48 lab=VSS}
T {wire loads to every block} 800 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 800 -200 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 0 {name=p49 lab=ENI}
C {devices/lab_pin.sym} 800 -170 0 0 {name=p50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 0 0 {name=p51 lab=ENB}
C {devices/lab_pin.sym} 900 -170 0 0 {name=p52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=p53 lab=EN}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=p54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=p900 lab=PS}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=p901 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=p902 lab=NS}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=p903 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=p904 lab=SB}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=p905 lab=VSS}
T {Schmitt stack wires. Without them the stack nodes carry only junction capacitance, and a wake at 2.7 V stopped with timestep too small at PS.} 1100 -320 0 0 0.2 0.2 {}
T {Supply monitor} 0 300 0 0 0.3 0.3 {}
T {Holds ENI low while VIN is below about 1.9 V rising and 1.65 V falling. It runs without the reference and is switched off with EN.} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=p68 lab=VIN}
C {devices/lab_pin.sym} -20 440 0 0 {name=p69 lab=SB}
C {devices/lab_pin.sym} 20 440 0 0 {name=p70 lab=VIN}
C {devices/lab_pin.sym} 20 470 0 0 {name=p71 lab=DT}
T {divider switch, open in shutdown} 40 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 440 0 0 {name=R1 w=0.5e-6 l=130e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 410 0 0 {name=p72 lab=DT}
C {devices/lab_pin.sym} 200 470 0 0 {name=p73 lab=H}
T {hysteresis segment} 220 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 560 0 0 {name=R2 w=0.5e-6 l=370e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 530 0 0 {name=p74 lab=H}
C {devices/lab_pin.sym} 200 590 0 0 {name=p75 lab=TAP}
T {tap at 0.62 VIN rising, 0.68 VIN falling} 220 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 680 0 0 {name=R3 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 650 0 0 {name=p76 lab=TAP}
C {devices/lab_pin.sym} 200 710 0 0 {name=p77 lab=VSS}
T {4.2 MOhm in all, 0.9 uA at 3.3 V} 220 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 560 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 530 0 0 {name=p78 lab=DT}
C {devices/lab_pin.sym} 400 590 0 0 {name=p79 lab=TAP}
T {Speed-up capacitor, about 0.1 pF. The tap must rise with DT when EN rises, or R4 lifts D first and ENI glitches low.} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 440 0 0 {name=M16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 0 {name=p80 lab=DT}
C {devices/lab_pin.sym} 580 440 0 0 {name=p81 lab=LOW}
C {devices/lab_pin.sym} 620 440 0 0 {name=p82 lab=VIN}
C {devices/lab_pin.sym} 620 470 0 0 {name=p83 lab=H}
T {shorts R1 once the supply is good} 640 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 440 0 0 {name=R4 w=0.5e-6 l=2600e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 410 0 0 {name=p84 lab=DT}
C {devices/lab_pin.sym} 800 470 0 0 {name=p85 lab=D}
T {Load of 8.4 MOhm. A resistor rather than a PMOS, so the trip current follows VIN linearly and the trip stays within about 0.15 V over corners.} 840 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=M17 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=p86 lab=D}
C {devices/lab_pin.sym} 780 600 0 0 {name=p87 lab=TAP}
C {devices/lab_pin.sym} 820 600 0 0 {name=p88 lab=VSS}
C {devices/lab_pin.sym} 820 630 0 0 {name=p89 lab=VSS}
T {Detector. Long and narrow, so it trips near 1.25 V of gate drive, where its current barely moves with temperature.} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 760 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 0 {name=p90 lab=D}
C {devices/lab_pin.sym} 780 760 0 0 {name=p91 lab=SB}
C {devices/lab_pin.sym} 820 760 0 0 {name=p92 lab=VSS}
C {devices/lab_pin.sym} 820 790 0 0 {name=p93 lab=VSS}
T {detector reset in shutdown} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 440 0 0 {name=M19 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 0 {name=p94 lab=VIN}
C {devices/lab_pin.sym} 1180 440 0 0 {name=p95 lab=D}
C {devices/lab_pin.sym} 1220 440 0 0 {name=p96 lab=VIN}
C {devices/lab_pin.sym} 1220 470 0 0 {name=p97 lab=OK}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 560 0 0 {name=M20 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=p98 lab=OK}
C {devices/lab_pin.sym} 1180 560 0 0 {name=p99 lab=D}
C {devices/lab_pin.sym} 1220 560 0 0 {name=p100 lab=VSS}
C {devices/lab_pin.sym} 1220 590 0 0 {name=p101 lab=VSS}
T {long inverter, little current while D moves slowly} 1240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 440 0 0 {name=M21 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 410 0 0 {name=p102 lab=VIN}
C {devices/lab_pin.sym} 1380 440 0 0 {name=p103 lab=OK}
C {devices/lab_pin.sym} 1420 440 0 0 {name=p104 lab=VIN}
C {devices/lab_pin.sym} 1420 470 0 0 {name=p105 lab=LOW}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 560 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 0 {name=p106 lab=LOW}
C {devices/lab_pin.sym} 1380 560 0 0 {name=p107 lab=OK}
C {devices/lab_pin.sym} 1420 560 0 0 {name=p108 lab=VSS}
C {devices/lab_pin.sym} 1420 590 0 0 {name=p109 lab=VSS}
T {supply-low driver} 1440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=p110 lab=VIN}
C {devices/lab_pin.sym} 1000 630 0 0 {name=p111 lab=D}
T {Power-up capacitor, about 50 fF. It lifts D with a fast supply ramp, which R4 alone is too slow to do, so the monitor reads a low supply from the start.} 1040 580 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p55 lab=VIN}
C {devices/iopin.sym} -400 -270 0 0 {name=p56 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p57 lab=EN}
C {devices/opin.sym} -400 -210 0 0 {name=p58 lab=ENI}
C {devices/opin.sym} -400 -180 0 0 {name=p59 lab=ENB}
