POTRA model block: divider loaded by the amplifier input
.include spice/bandgap.spice

* Supply path, enable and the bandgap that biases the amplifier
vsup vsrc 0 dc {vdd}
rsup vsrc vin 0.2
ven ensrc 0 dc {vdd}
ren ensrc en 1k
xen vin 0 en eni enb enable_buffer

* Reference at trim code 16
xbg vin 0 eni enb vref ib1 ib2
+ 0 0 0 0 vin vin vin vin vin 0 bandgap

* Output held at its nominal value, pass device off
vout outsrc 0 dc 1.2 ac 1
rout outsrc vout 1 noisy=0
xpass vin 0 0 gate vout vfb pass_stage

* Amplifier input on the tap
xea vin 0 eni enb vfb vref vea ib1 error_amp

.control
set wr_vecnames
set wr_singlescale
set noaskquit

* Find the operating point by a transient from zero, because the bandgap
* also has a zero-current solution.
* Steps of at most 20 ns, as in the dc bench, where 50 ns stopped some
* samples at ff_hot on "timestep too small".
optran 0 0 0 20n 100u 20u

* Give every node a 1 Tohm shunt, because an npn13G2's inner base node
* can float in the operating-point transient and stop it on a singular matrix.
option rshunt=1e12

* Ratio, its frequency response and the tap's noise
op
print v(vfb) v(vout) > divider.txt
ac dec 20 10 10meg
let ratio_re = real(v(vfb)/v(vout))
let ratio_im = imag(v(vfb)/v(vout))
wrdata divider_ac.txt ratio_re ratio_im
noise v(vfb) vout dec 20 10 100k
setplot noise1
let tap_noise = onoise_spectrum
wrdata divider_noise.txt tap_noise
.endc
.end
