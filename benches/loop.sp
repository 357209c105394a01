POTRA regulation loop gain by Tian's method
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

.param iload=0
ven ensrc 0 dc {vdd}
ren ensrc en 1k
xdut vin 0 en vout vfba vfbb potra_open
iload vout 0 dc {iload}

* Probe between the divider tap (a) and the amplifier input (b)
vprobe vfbb vfba dc 0 ac 1
iprobe 0 vfba dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

* Find the operating point by a transient from zero, because the bandgap also
* has a zero-current solution. Steps of at most 20 ns, as in the dc bench,
* where 50 ns stopped some samples at ff_hot on "timestep too small".
optran 0 0 0 20n 100u 20u

* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* in the operating-point transient and stop it on a singular matrix.
option rshunt=1e12

ac dec 20 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg
let va1_re = real(ac1.v(vfba))
let va1_im = imag(ac1.v(vfba))
let vb1_re = real(ac1.v(vfbb))
let vb1_im = imag(ac1.v(vfbb))
let ip1_re = real(ac1.i(vprobe))
let ip1_im = imag(ac1.i(vprobe))
let va2_re = real(v(vfba))
let va2_im = imag(v(vfba))
let vb2_re = real(v(vfbb))
let vb2_im = imag(v(vfbb))
let ip2_re = real(i(vprobe))
let ip2_im = imag(i(vprobe))
wrdata loop.txt va1_re va1_im vb1_re vb1_im ip1_re ip1_im va2_re va2_im vb2_re vb2_im ip2_re ip2_im
.endc
.end
