POTRA reference start-up after the enable edge, no load
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

* EN edge of 1 ns at 1 us
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 1k
xdut vin 0 en vout potra

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
tran 5n 21u 0 20n
let en = v(en)
let vref = v(xdut.xcore.tap)
wrdata reference_wake.txt en vref
.endc
.end
