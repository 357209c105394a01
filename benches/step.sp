POTRA load step 0 to 10 mA in 1 us
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 1k
xdut vin 0 en vout potra

* Load step after the wake-up has settled
vsense vout vload 0
iload vload 0 pwl(0 0 80u 0 81u 10m 130u 10m 131u 0)

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
tran 5n 180u 0 20n
let iload = i(vsense)
let vout = v(vout)
wrdata step.txt iload vout
.endc
.end
