POTRA bandgap loop gain by Tian's method
.include spice/bandgap.spice
.include benches/board.inc

* Bandgap with its own enable and its real loads, the regulator closed
ven ensrc 0 dc {vdd}
ren ensrc en 1k
xen vin 0 en eni enb enable_buffer

* Reference at trim code 16
xbg vin 0 eni enb tap ib1 ib2 vgo vgi
+ 0 0 0 0 vin vin vin vin vin 0 bandgap_open
xfilter vin 0 eni enb tap vref 0 reference_filter
xea vin 0 eni enb vfb vref vea ib1 error_amp
xbuf vin 0 eni enb vea gate ib2 gate_buffer
xpass vin 0 eni gate vout vfb pass_stage
rload vout 0 120

* Probe between the amplifier output (a) and the mirror gates (b)
vprobe vgi vgo dc 0 ac 1
iprobe 0 vgo dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

* Find the operating point by Newton's method with gmin and source
* stepping, and never by a transient, because the small-signal loop at a
* transient's end state read 71 deg where the converged point gives about
* 47 deg (design notes, "Bandgap loop at the transient's end state").
optran 1 1 1 0 0 0

* Give every node a 1 Tohm shunt against floating inner nodes
option rshunt=1e12

ac dec 20 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg
let va1_re = real(ac1.v(vgo))
let va1_im = imag(ac1.v(vgo))
let vb1_re = real(ac1.v(vgi))
let vb1_im = imag(ac1.v(vgi))
let ip1_re = real(ac1.i(vprobe))
let ip1_im = imag(ac1.i(vprobe))
let va2_re = real(v(vgo))
let va2_im = imag(v(vgo))
let vb2_re = real(v(vgi))
let vb2_im = imag(v(vgi))
let ip2_re = real(i(vprobe))
let ip2_im = imag(i(vprobe))
wrdata bandgap_loop.txt va1_re va1_im vb1_re vb1_im ip1_re ip1_im va2_re va2_im vb2_re vb2_im ip2_re ip2_im
.endc
.end
