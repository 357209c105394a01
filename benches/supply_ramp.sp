POTRA start-up on a supply ramp at no load, EN tied to VIN
.include spice/bandgap.spice
.include spice/potra.spice

.param trise=10u
.csparam tstop={trise + 150u}

vsup vsrc 0 pwl(0 0 {trise} {vdd})
lsup vsrc vl 1n
rsup vl vin 0.2
xdut vin 0 vin vout potra
cout vout vesr 100n
resr vesr 0 20m

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
tran 5n $&tstop 0 100n
let vin = v(vin)
let vout = v(vout)
let vref = v(xdut.xcore.vref)
let kick = v(xdut.xcore.xbg.xopen.xstartup.x)
wrdata supply_ramp.txt vin vout vref kick
.endc
.end
