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
* Give every node a 1 Tohm shunt, as the other benches do: without it the
* operating point was singular at the drawn core's floating resistor bodies
* (design notes, "Floating resistor bodies"). The shunts add
* at most a few nA to the supply current (shutdown at ff_hot read 0.035 uA
* with them, 0.032 uA in an earlier run without)
option rshunt=1e12
tran 5n 101u 0 50n
let isup = -i(vsup)
wrdata idle.txt isup
.endc
.end
