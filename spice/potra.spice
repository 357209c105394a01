* POTRA top level

* Regulator with the feedback node split: VFBA is the divider tap, VFBB the
* error amplifier's input. Loop benches put their Tian probe between the two.
.subckt potra_open VIN VSS EN VOUT VFBA VFBB
xen VIN VSS EN ENI ENB enable_buffer
xbg VIN VSS ENI ENB VREF IB1 IB2 bandgap
xfilt VIN VSS ENI ENB NB PB VREF VREFF VLOW vref_filter
xea VIN VSS ENI ENB VFBB VREFF VEA IB1 NB PB VLOW error_amp
xbuf VIN VSS ENI ENB VEA GATE IB2 gate_buffer
xpass VIN VSS ENI GATE VOUT VFBA pass_stage
.ends potra_open

.subckt potra VIN VSS EN VOUT
xcore VIN VSS EN VOUT VFB VFB potra_open
.ends potra
