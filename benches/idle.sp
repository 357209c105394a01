POTRA quiescent current, enabled at no load
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 1k
xdut vin 0 en vout potra

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, because the drawn core's floating metal
* and an npn13G2's inner node leave the operating point singular; at most
* 3.6 V over 1 Tohm at each of a few hundred nodes, about 1 nA in all
option rshunt=1e12
tran 5n 101u 0 50n
let isup = -i(vsup)
wrdata idle.txt isup
.endc
.end
