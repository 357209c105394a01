POTRA re-enable at no load with the output still charged
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

* EN high at 1 us, low for 2 us at 71 us, high again at 73 us
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd} 71u {vdd} 71.001u 0 73u 0 73.001u {vdd})
ren ensrc en 1k
xdut vin 0 en vout potra

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
tran 5n 143u 0 20n
let en = v(en)
let vout = v(vout)
wrdata rewake.txt en vout
.endc
.end
