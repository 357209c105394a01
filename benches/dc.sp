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
* Newton's method lands on or fails near. The sweep starts above full load,
* because at no load any charge that the transient left on the output would
* decay through the divider alone over milliseconds. Steps of
* at most 20 ns, because with 50 ns the transient stopped on "timestep too
* small" in 2 of 30 mismatch samples at ff_hot and 3.6 V, and with 20 ns in
* none of the same 30.
optran 0 0 0 20n 100u 20u

* Give every node a 1 Tohm shunt in the transient, because an npn13G2's
* inner node floats while the supply ramps from zero: with weaker shunts the
* transient stopped in 4 of 18 runs over the corners' supplies and
* temperatures.
option rshunt=1e12

* Sweep the load down from 15 mA and keep 10 mA to 0 mA, because the first
* point of a sweep is the transient's state (design notes, "Starting guesses
* in place of the operating-point transient"). The sweep stops after the
* second point, which Newton's method reaches from that state, and goes on
* with shunts a thousand times weaker, because in a dc point the 1 Tohm
* shunts on the reference filter's nodes draw current through its 39 Mohm
* and hold VREF up to 3.9 mV below the tap (design notes, "Node shunts in
* the dc points").
stop after 2
dc iload 15m 0 -2.5m
option rshunt=1e15
resume
delete all
let swept = v(vout)
setplot new
compose iload values 10m 7.5m 5m 2.5m 0
let vout = dc1.swept[2,6]
setscale iload
wrdata dc.txt vout
.endc
.end
