POTRA enable rising at 1 V/ms into 120 ohm
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

* Start EN at 0.8 V, under the Schmitt trigger's falling threshold at every
* corner, and run 0.1 ms past the end of the ramp.
.csparam tstop={(vdd - 0.8) * 1m + 0.1m}
ven ensrc 0 pwl(0 0.8 {(vdd - 0.8) * 1m} {vdd})
ren ensrc en 1k
xdut vin 0 en vout potra
rload vout 0 120

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because an npn13G2's inner node can float
* while the core starts and stop the run on a singular matrix.
option rshunt=1e12
* Steps of at most 200 ns, 0.2 mV of EN: the enable edge and a restart move
* nodes fast enough to set smaller steps themselves, and with a cap of 40 ns
* the run at ss_cold took over 20 minutes in a sign-off run.
tran 20n $&tstop 0 200n
let en = v(en)
let eni = v(xdut.xcore.eni)
let vout = v(vout)
wrdata enable_ramp.txt en eni vout
.endc
.end
