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
C {devices/ipin.sym} -400 -200 0 0 {name=p34 lab=NB}
C {devices/iopin.sym} -400 -160 0 0 {name=p5 lab=VG}
T {lift, about 1 uA. Its gate area is kept to 6 um2 because the channel charge that its drain gives up at the enable edge pulls X below ground, and its source is switched by ENI so that no gate edge couples in.} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M5 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=p6 lab=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 20 -430 0 0 {name=p8 lab=ENI}
C {devices/lab_pin.sym} 20 -400 0 0 {name=p9 lab=VIN}
T {kick, L=20u limits it near 6 uA. It pulls VG only as far as M8 lets it.} 340 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p10 lab=VG}
C {devices/lab_pin.sym} 280 -200 0 0 {name=p11 lab=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=p12 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 0 {name=p13 lab=VSS}
T {release on VBG, beats M5 above 0.7 V} 40 -210 0 0 0.2 0.2 {}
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
T {bound, 24u/8u. At the kick's current it stops VG within about 30 mV of its final level or above it, so the mirror cannot overshoot while VP and VN are still too low for the OTA.} 640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M8 l=8u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=p35 lab=BOUND}
C {devices/lab_pin.sym} 580 -400 0 0 {name=p36 lab=BOUND}
C {devices/lab_pin.sym} 620 -430 0 0 {name=p37 lab=VIN}
C {devices/lab_pin.sym} 620 -400 0 0 {name=p38 lab=VIN}
T {bound switch, joins M8 to VG during the kick only} 640 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=p39 lab=BOUND}
C {devices/lab_pin.sym} 580 -200 0 0 {name=p40 lab=XB}
C {devices/lab_pin.sym} 620 -170 0 0 {name=p41 lab=VG}
C {devices/lab_pin.sym} 620 -200 0 0 {name=p42 lab=VIN}
T {inverter, drives M9 from X, no static current} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=p43 lab=VIN}
C {devices/lab_pin.sym} 580 0 0 0 {name=p44 lab=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=p45 lab=XB}
C {devices/lab_pin.sym} 620 0 0 0 {name=p46 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=p47 lab=XB}
C {devices/lab_pin.sym} 580 200 0 0 {name=p48 lab=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=p49 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 0 {name=p50 lab=VSS}
T {release on the mirror current, 16u/2u against the NB diode's two 4u/4u units, so it beats M5 from under a third of the final current} 340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M12 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=p51 lab=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=p52 lab=NB}
C {devices/lab_pin.sym} 320 30 0 0 {name=p53 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=p54 lab=VSS}
