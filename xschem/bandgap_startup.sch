v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p26 lab=ENI}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=ENB}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=VBG}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=VG}
T {lift, about 1 uA. Its gate area is kept to 6 um2 because the channel charge that its drain gives up at the enable edge pulls X below ground, and its source is switched by ENI so that no gate edge couples in.} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M5 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=p6 lab=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 20 -430 0 0 {name=p8 lab=ENI}
C {devices/lab_pin.sym} 20 -400 0 0 {name=p9 lab=VIN}
T {kick, L=20u limits it near 6 uA} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p10 lab=VG}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p11 lab=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=p12 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 0 {name=p13 lab=VSS}
T {release, beats M5 above 0.7 V} 40 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=p14 lab=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p15 lab=VBG}
C {devices/lab_pin.sym} 20 -170 0 0 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 0 {name=p17 lab=VSS}
T {X clamp} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=p18 lab=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=p19 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 0 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=p21 lab=VSS}
