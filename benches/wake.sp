POTRA wake-up into 120 ohm
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

* EN edge of 1 ns at 1 us
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 1k
xdut vin 0 en vout potra
rload vout 0 120

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
tran 5n 71u 0 20n
let en = v(en)
let vout = v(vout)
let vref = v(xdut.xcore.tap)
let gate = v(xdut.xcore.gate)
let kick = v(xdut.xcore.xbg.xopen.xstartup.x)
let isup = -i(vsup)
wrdata wake.txt en vout vref gate kick isup
.endc
.end
