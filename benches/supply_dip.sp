POTRA supply dip to 0.9 V for 50 us into 120 ohm, EN tied to VIN
.include spice/bandgap.spice
.include spice/potra.spice

* Ramp in 10 us, dip from 60 us with edges of 1 us
vsup vsrc 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 0.9 111u 0.9 112u {vdd})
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
tran 5n 220u 0 20n
let vin = v(vin)
let vout = v(vout)
let vref = v(xdut.xcore.vref)
let kick = v(xdut.xcore.xbg.xopen.xstartup.x)
wrdata supply_dip.txt vin vout vref kick
.endc
.end
