POTRA model block: bandgap with its loads
.include spice/bandgap.spice

* Supply path and enable
vsup vsrc 0 dc {vdd}
rsup vsrc vin 0.2
ven ensrc 0 dc {vdd}
ren ensrc en 1k
xen vin 0 en eni enb enable_buffer

* Reference at trim code 16 and its filter
xbg vin 0 eni enb tap ib1 ib2
+ 0 0 0 0 vin vin vin vin vin 0 bandgap
xfilter vin 0 eni enb tap vref 0 reference_filter

* Next stages as loads, with both amplifier inputs on VREF
xea vin 0 eni enb vref vref vea ib1 error_amp
xbuf vin 0 eni enb vea gate ib2 gate_buffer
xpass vin 0 eni gate vout vfb pass_stage
rload vout 0 120

* Lead load, 2 mA and 1 mA for the first two points of each sweep only
ilead vout 0 dc 0

.control
set wr_vecnames
set wr_singlescale
set noaskquit

* Find the operating point by a transient from zero, because the bandgap
* also has a zero-current solution.
* Steps of at most 20 ns, as in the dc bench, where 50 ns stopped some
* samples at ff_hot on "timestep too small".
optran 0 0 0 20n 100u 20u

* Give every node a 1 Tohm shunt in the transient, because an npn13G2's
* inner node floats while the supply ramps from zero.
option rshunt=1e12

* VREF and its noise at the corner's temperature. Each sweep leads with
* 2 mA and 1 mA more load and keeps its third point, because the first point
* is the transient's state. The sweep stops after the second and goes on with
* shunts a thousand times weaker, because the 1 Tohm shunts on the reference
* filter's nodes hold VREF up to 3.9 mV below the tap in a dc point, as in
* the dc bench.
stop after 2
dc ilead 2m 0 -1m
option rshunt=1e15
resume
delete all
let vref = v(vref)[2]
print vref > vref.txt

* Fine-string nodes, VREF at every trim code
let fs0 = v(xbg.xopen.xcore.fs0)[2]
let fs1 = v(xbg.xopen.xcore.fs1)[2]
let fs2 = v(xbg.xopen.xcore.fs2)[2]
let fs3 = v(xbg.xopen.xcore.fs3)[2]
let fs4 = v(xbg.xopen.xcore.fs4)[2]
let fs5 = v(xbg.xopen.xcore.fs5)[2]
let fs6 = v(xbg.xopen.xcore.fs6)[2]
let fs7 = v(xbg.xopen.xcore.fs7)[2]
let fs8 = v(xbg.xopen.xcore.fs8)[2]
let fs9 = v(xbg.xopen.xcore.fs9)[2]
let fs10 = v(xbg.xopen.xcore.fs10)[2]
let fs11 = v(xbg.xopen.xcore.fs11)[2]
let fs12 = v(xbg.xopen.xcore.fs12)[2]
let fs13 = v(xbg.xopen.xcore.fs13)[2]
let fs14 = v(xbg.xopen.xcore.fs14)[2]
let fs15 = v(xbg.xopen.xcore.fs15)[2]
let fs16 = v(xbg.xopen.xcore.fs16)[2]
let fs17 = v(xbg.xopen.xcore.fs17)[2]
let fs18 = v(xbg.xopen.xcore.fs18)[2]
let fs19 = v(xbg.xopen.xcore.fs19)[2]
let fs20 = v(xbg.xopen.xcore.fs20)[2]
let fs21 = v(xbg.xopen.xcore.fs21)[2]
let fs22 = v(xbg.xopen.xcore.fs22)[2]
let fs23 = v(xbg.xopen.xcore.fs23)[2]
let fs24 = v(xbg.xopen.xcore.fs24)[2]
let fs25 = v(xbg.xopen.xcore.fs25)[2]
let fs26 = v(xbg.xopen.xcore.fs26)[2]
let fs27 = v(xbg.xopen.xcore.fs27)[2]
let fs28 = v(xbg.xopen.xcore.fs28)[2]
let fs29 = v(xbg.xopen.xcore.fs29)[2]
let fs30 = v(xbg.xopen.xcore.fs30)[2]
let fs31 = v(xbg.xopen.xcore.fs31)[2]
print fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15 fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 > fine.txt
* Noise at a point that Newton's method converges, as in the noise bench
optran 1 1 1 0 0 0
option rshunt=1e12
alter vsup acmag=1
noise v(vref) vsup dec 20 10 100k
setplot noise1
let vref_noise = onoise_spectrum
wrdata vref_noise.txt vref_noise

* VREF at both ends of the temperature range and at room, each from its own
* operating-point transient
optran 0 0 0 20n 100u 20u
option temp=-40
option rshunt=1e12
stop after 2
dc ilead 2m 0 -1m
option rshunt=1e15
resume
delete all
let vref = v(vref)[2]
print vref > vref_cold.txt
option temp=27
option rshunt=1e12
stop after 2
dc ilead 2m 0 -1m
option rshunt=1e15
resume
delete all
let vref = v(vref)[2]
print vref > vref_room.txt
option temp=85
option rshunt=1e12
stop after 2
dc ilead 2m 0 -1m
option rshunt=1e15
resume
delete all
let vref = v(vref)[2]
print vref > vref_hot.txt
.endc
.end
