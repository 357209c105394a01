POTRA output over load, 0 to 10 mA
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

ven ensrc 0 dc {vdd}
ren ensrc en 1k
xdut vin 0 en vout potra
iload vout 0 dc 0

.control
set wr_vecnames
set wr_singlescale

* Find the operating point by a transient from zero with the supply ramped
* over 20 us, because the bandgap also has a zero-current solution that
* Newton's method lands on or fails near. Start at full load, because the
* transient's end is taken as the first point, and at no load any charge left
* on the output decays through the divider alone over milliseconds. Steps of
* at most 20 ns, because with 50 ns the transient stopped on "timestep too
* small" in 2 of 30 mismatch samples at ff_hot and 3.6 V, and with 20 ns in
* none of the same 30.
optran 0 0 0 20n 100u 20u

* Give every node a 1 Tohm shunt, because an npn13G2's inner collector node
* floats while the supply ramps from zero and the transient then stopped with
* a singular matrix in about one sample of a hundred.
option rshunt=1e12

* Sweep the load down from 10 mA
dc iload 10m 0 -2.5m
let vout = v(vout)
wrdata dc.txt vout
.endc
.end
