POTRA output noise at 10 mA
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

ven ensrc 0 dc {vdd}
ren ensrc en 1k
xdut vin 0 en vout trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 potra_trim
rload vout 0 120

* Register outputs at code 16 from the core domain's 1.2 V through 1 kohm.
* With both inputs of a bit low a shifter holds either state, and Newton's
* method then settles it half-way, with every selector switch on.
vcore core 0 dc 1.2
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 core trim4 1k
rtrimn0 core trimn0 1k
rtrimn1 core trimn1 1k
rtrimn2 core trimn2 1k
rtrimn3 core trimn3 1k
rtrimn4 0 trimn4 1k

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
