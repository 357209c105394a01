* bandgap reference

* Open loop, VG split
* The mirror gate is split into VGO (OTA output) and VGI (core mirror gate,
* start-up kick) so that loop benches can insert a Tian probe between them.
.subckt bandgap_open VIN VSS ENI ENB VREF IB1 IB2 VGO VGI
+ SEL0 SEL1 SEL2 SEL3 SEL4 SELN0 SELN1 SELN2 SELN3 SELN4
xcore VIN VSS ENI ENB VGI NB VP VN VBG VREF IB1 IB2
+ SEL0 SEL1 SEL2 SEL3 SEL4 SELN0 SELN1 SELN2 SELN3 SELN4 bandgap_core
xota VIN VSS NB VN VP VGO bandgap_ota
xstartup VIN VSS ENI ENB VBG NB VGI bandgap_startup
.ends bandgap_open

* Closed loop
.subckt bandgap VIN VSS ENI ENB VREF IB1 IB2
+ SEL0 SEL1 SEL2 SEL3 SEL4 SELN0 SELN1 SELN2 SELN3 SELN4
xopen VIN VSS ENI ENB VREF IB1 IB2 VG VG
+ SEL0 SEL1 SEL2 SEL3 SEL4 SELN0 SELN1 SELN2 SELN3 SELN4 bandgap_open
.ends bandgap
