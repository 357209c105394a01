v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=NB}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=OUT}
T {load, core mirror density at half a unit, strong inversion for offset} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M3 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=p7 lab=MIR}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p8 lab=MIR}
C {devices/lab_pin.sym} 20 -430 0 0 {name=p9 lab=VIN}
C {devices/lab_pin.sym} 20 -400 0 0 {name=p10 lab=VIN}
T {load, core mirror density at half a unit, strong inversion for offset} 340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M4 l=8u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 0 {name=p11 lab=OUT}
C {devices/lab_pin.sym} 280 -400 0 0 {name=p12 lab=MIR}
C {devices/lab_pin.sym} 320 -430 0 0 {name=p13 lab=VIN}
C {devices/lab_pin.sym} 320 -400 0 0 {name=p14 lab=VIN}
T {input, 800 um2 for offset} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p15 lab=MIR}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p16 lab=INP}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p17 lab=TAIL}
C {devices/lab_pin.sym} 20 -200 0 0 {name=p18 lab=VSS}
T {input, 800 um2 for offset} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M2 l=20u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p19 lab=OUT}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p20 lab=INN}
C {devices/lab_pin.sym} 320 -170 0 0 {name=p21 lab=TAIL}
C {devices/lab_pin.sym} 320 -200 0 0 {name=p22 lab=VSS}
T {tail unit, two match the NB diode} 190 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 0 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 0 {name=p23 lab=TAIL}
C {devices/lab_pin.sym} 130 0 0 0 {name=p24 lab=NB}
C {devices/lab_pin.sym} 170 30 0 0 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 170 0 0 0 {name=p26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=M5B l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=p29 lab=TAIL}
C {devices/lab_pin.sym} 430 0 0 0 {name=p30 lab=NB}
C {devices/lab_pin.sym} 470 30 0 0 {name=p31 lab=VSS}
C {devices/lab_pin.sym} 470 0 0 0 {name=p32 lab=VSS}
T {tail unit, two match the NB diode} 490 -50 0 0 0.2 0.2 {}
T {slew balance on VP, 1.35p unit. Two units on top of the core's six keep VP from leading VN while both charge below the pair's input range at wake.} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=C1A model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -430 0 0 {name=p33 lab=INN}
C {devices/lab_pin.sym} 600 -370 0 0 {name=p34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C1B model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=p35 lab=INN}
C {devices/lab_pin.sym} 600 -170 0 0 {name=p36 lab=VSS}
T {slew balance on VP, 1.35p unit} 640 -210 0 0 0.2 0.2 {}
