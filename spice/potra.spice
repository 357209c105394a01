* POTRA top level

* Trimmed regulator with the feedback node split: VFBA is the divider tap,
* VFBB the error amplifier's input. Loop benches put their Tian probe between
* the two. TRIM and TRIMN are the trim register's code at VOUT levels.
.subckt potra_trim_open VIN VSS EN VOUT VFBA VFBB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4
xen VIN VSS EN ENI ENB enable_buffer
xshift VIN VSS ENI ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4
+ SEL0 SEL1 SEL2 SEL3 SEL4 SELN0 SELN1 SELN2 SELN3 SELN4 trim_shifter
xrearm VIN VSS ENI TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4
+ SEL0 SEL1 SEL2 SEL3 SEL4 SELN0 SELN1 SELN2 SELN3 SELN4 REARM trim_rearm
xbg VIN VSS ENI ENB TAP IB1 IB2 SEL0 SEL1 SEL2 SEL3 SEL4 SELN0 SELN1 SELN2 SELN3 SELN4 bandgap
xfilter VIN VSS ENI ENB TAP VREF REARM reference_filter
xea VIN VSS ENI ENB VFBB VREF VEA IB1 error_amp
xbuf VIN VSS ENI ENB VEA GATE IB2 gate_buffer
xpass VIN VSS ENI GATE VOUT VFBA pass_stage
.ends potra_trim_open

* Trimmed regulator
.subckt potra_trim VIN VSS EN VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4
xcore VIN VSS EN VOUT VFB VFB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4
+ potra_trim_open
.ends potra_trim

* Regulator at code 16
* With both trim inputs of every bit low the shifters hold the code that ENB
* presets at every start.
.subckt potra_open VIN VSS EN VOUT VFBA VFBB
xcore VIN VSS EN VOUT VFBA VFBB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS potra_trim_open
.ends potra_open

.subckt potra VIN VSS EN VOUT
xcore VIN VSS EN VOUT VFB VFB VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS potra_trim_open
.ends potra
