POTRA start-up on a 1 ms supply ramp, EN tied to VIN
.include spice/bandgap.spice
.include spice/potra.spice

vsup vsrc 0 pwl(0 0 1m {vdd})
lsup vsrc vl 1n
rsup vl vin 0.2
xdut vin 0 vin vout potra
cout vout vesr 100n
resr vesr 0 20m
rload vout 0 120

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
tran 20n 1.1m 0 200n
let vin = v(vin)
let vout = v(vout)
let vref = v(xdut.xcore.vref)
let gate = v(xdut.xcore.gate)
let kick = v(xdut.xcore.xbg.xopen.xstartup.x)
wrdata ramp.txt vin vout vref gate kick
.endc
.end
