v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass stage} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=ENI}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=GATE}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VOUT}
C {devices/opin.sym} -400 -50 0 0 {name=p6 lab=VFB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1350u ng=135 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=p7 lab=VOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=p8 lab=GATE}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p9 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=p10 lab=VIN}
T {pass device, 135 fingers of 10u} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=p11 lab=GATE}
C {devices/lab_pin.sym} 280 0 0 0 {name=p12 lab=ENI}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p13 lab=VIN}
C {devices/lab_pin.sym} 320 0 0 0 {name=p14 lab=VIN}
T {gate pull-up} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=R1 w=2e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p15 lab=VOUT}
C {devices/lab_pin.sym} 600 30 0 0 {name=p16 lab=T1}
C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=R2 w=2e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=p17 lab=T1}
C {devices/lab_pin.sym} 700 30 0 0 {name=p18 lab=T2}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R3 w=2e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=p19 lab=T2}
C {devices/lab_pin.sym} 800 30 0 0 {name=p20 lab=T3}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R4 w=2e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p21 lab=T3}
C {devices/lab_pin.sym} 900 30 0 0 {name=p22 lab=VFB}
T {upper divider half} 600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 0 0 0 {name=R5 w=2e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=p23 lab=VFB}
C {devices/lab_pin.sym} 1000 30 0 0 {name=p24 lab=B1}
C {sg13g2_pr/rhigh.sym} 1100 0 0 0 {name=R6 w=2e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=p25 lab=B1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=p26 lab=B2}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R7 w=2e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=p27 lab=B2}
C {devices/lab_pin.sym} 1200 30 0 0 {name=p28 lab=B3}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=R8 w=2e-6 l=78e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=p29 lab=B3}
C {devices/lab_pin.sym} 1300 30 0 0 {name=p30 lab=VSS}
T {lower divider half, units interleaved with the upper half} 1000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=p31 lab=VOUT}
C {devices/lab_pin.sym} 600 230 0 0 {name=p32 lab=VFB}
T {feed-forward, 0.5 pF, cancels the tap pole and keeps 55 degrees at ss_cold with the filtered reference} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 0 {name=p33 lab=VFB}
C {devices/lab_pin.sym} 900 230 0 0 {name=p34 lab=VSS}
T {tap wire} 920 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 200 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=p35 lab=GATE}
C {devices/lab_pin.sym} 1100 230 0 0 {name=p36 lab=VSS}
T {gate wire} 1120 150 0 0 0.2 0.2 {}
