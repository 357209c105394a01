POTRA enable rising at 1 V/ms into 120 ohm
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

ven ensrc 0 pwl(0 0 {vdd*1m} {vdd})
ren ensrc en 1k
xdut vin 0 en vout potra
rload vout 0 120

.control
set wr_vecnames
set wr_singlescale
* Run past the end of the slowest ramp (3.6 V), because tran takes no expressions
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
tran 20n 3.7m 0 40n
let en = v(en)
let eni = v(xdut.xcore.eni)
let vout = v(vout)
wrdata enable_ramp.txt en eni vout
.endc
.end
