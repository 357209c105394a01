POTRA supply rejection at 10 mA
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

ven ensrc 0 dc {vdd}
ren ensrc en 1k
xdut vin 0 en vout potra
rload vout 0 120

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

alter vsup acmag=1
ac dec 20 10 10meg
let vout_re = real(v(vout))
let vout_im = imag(v(vout))
let vin_re = real(v(vin))
let vin_im = imag(v(vin))
wrdata psrr.txt vout_re vout_im vin_re vin_im
.endc
.end
