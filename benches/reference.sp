POTRA reference over temperature, regulator closed at 5 mA
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

ven ensrc 0 dc {vdd}
ren ensrc en 1k
xdut vin 0 en vout potra
iload vout 0 dc 5m

.control
* Find the operating point by a transient from zero, because the bandgap also
* has a zero-current solution.
optran 0 0 0 50n 100u 20u
option rshunt=1e12
op
let vref = v(xdut.xcore.tap)
print vref
.endc
.end
