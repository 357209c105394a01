POTRA output noise at 10 mA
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

* Give every node a 1 Tohm shunt, because an npn13G2's inner emitter node can
* float in the operating-point transient and stop it on a singular matrix.
* Its noise current is about 0.1 fA per root hertz, far below any device's.
option rshunt=1e12

alter vsup acmag=1
noise v(vout) vsup dec 20 10 100k
setplot noise1
let onoise = onoise_spectrum
wrdata noise.txt onoise
.endc
.end
