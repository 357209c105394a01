POTRA model block: bandgap with its loads
.include spice/bandgap.spice

* Supply path and enable
vsup vsrc 0 dc {vdd}
rsup vsrc vin 0.2
ven ensrc 0 dc {vdd}
ren ensrc en 1k
xen vin 0 en eni enb enable_buffer

* Reference and its filter
xbg vin 0 eni enb tap ib1 ib2
+ 0 0 0 0 vin vin vin vin vin 0 bandgap
xfilter vin 0 eni enb tap vref reference_filter

* Next stages as loads, with both amplifier inputs on VREF
xea vin 0 eni enb vref vref vea ib1 error_amp
xbuf vin 0 eni enb vea gate ib2 gate_buffer
xpass vin 0 eni gate vout vfb pass_stage
rload vout 0 120

.control
set wr_vecnames
set wr_singlescale
set noaskquit

* Find the operating point by a transient from zero, because the bandgap
* also has a zero-current solution.
optran 0 0 0 50n 100u 20u

* Give every node a 1 Tohm shunt, because an npn13G2's inner base node
* can float in the operating-point transient and stop it on a singular matrix.
option rshunt=1e12

* VREF and its noise at the corner's temperature
op
print v(vref) > vref.txt
alter vsup acmag=1
noise v(vref) vsup dec 20 10 100k
setplot noise1
let vref_noise = onoise_spectrum
wrdata vref_noise.txt vref_noise

* VREF at both ends of the temperature range and at room
option temp=-40
op
print v(vref) > vref_cold.txt
option temp=27
op
print v(vref) > vref_room.txt
option temp=85
op
print v(vref) > vref_hot.txt
.endc
.end
