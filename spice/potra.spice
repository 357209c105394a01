* POTRA top level

* Regulator with the feedback node split: VFBA is the divider tap, VFBB the
* error amplifier's input. Loop benches put their Tian probe between the two.
.subckt potra_open VIN VSS EN VOUT VFBA VFBB
xen VIN VSS EN ENI ENB enable_buffer
* Trim code 16 until the level shifters are in
xbg VIN VSS ENI ENB TAP IB1 IB2
+ VSS VSS VSS VSS VIN VIN VIN VIN VIN VSS bandgap
xfilter VIN VSS ENI ENB TAP VREF reference_filter
xea VIN VSS ENI ENB VFBB VREF VEA IB1 error_amp
xbuf VIN VSS ENI ENB VEA GATE IB2 gate_buffer
xpass VIN VSS ENI GATE VOUT VFBA pass_stage
.ends potra_open

.subckt potra VIN VSS EN VOUT
xcore VIN VSS EN VOUT VFB VFB potra_open
.ends potra
