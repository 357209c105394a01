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

* Find the operating point by Newton's method with gmin and source
* stepping, and never by a transient, because the small-signal circuit at a
* transient's end state misreads the bandgap (design notes, "Bandgap loop at
* the transient's end state").
optran 1 1 1 0 0 0

* Give every node a 1 Tohm shunt against floating inner nodes. Its noise
* current is about 0.1 fA per root hertz, far below any device's.
option rshunt=1e12

alter vsup acmag=1
noise v(vout) vsup dec 20 10 100k
setplot noise1
let onoise = onoise_spectrum
wrdata noise.txt onoise
.endc
.end
