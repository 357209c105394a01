POTRA supply step from 2.7 V to 3.6 V in 1 us and back
.include spice/bandgap.spice
.include spice/potra.spice

.param iload=0

* Wake at 2.7 V, step up at 40 us and down at 100 us. The corner's supply is
* not used, because the step spans the whole supply range.
vsup vsrc 0 pwl(0 2.7 40u 2.7 41u 3.6 100u 3.6 101u 2.7)
lsup vsrc vl 1n
rsup vl vin 0.2
ven ensrc 0 pwl(0 0 1u 0 1.001u 2.7)
ren ensrc en 1k
xdut vin 0 en vout potra
cout vout vesr 100n
resr vesr 0 20m
* Take the load as a resistor, because a current source would drive VOUT below
* ground before the wake.
rload vout 0 {1.2 / max(iload, 1e-12)}

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
tran 5n 160u 0 20n
let vin = v(vin)
let vout = v(vout)
let vref = v(xdut.xcore.vref)
wrdata line_step.txt vin vout vref
.endc
.end
