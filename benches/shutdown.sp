POTRA shutdown current, EN low
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

ven ensrc 0 dc 0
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
tran 10n 50u 0 100n
let isup = -i(vsup)

* Record the shutdown level of every internal node
let gate = v(xdut.xcore.gate)
let vea = v(xdut.xcore.vea)
let vg = v(xdut.xcore.xbg.vg)
let vp = v(xdut.xcore.xbg.xopen.vp)
let vn = v(xdut.xcore.xbg.xopen.vn)
let vbg = v(xdut.xcore.xbg.xopen.vbg)
let vref = v(xdut.xcore.vref)
let kick = v(xdut.xcore.xbg.xopen.xstartup.x)
let vout = v(vout)
wrdata shutdown.txt isup gate vea vg vp vn vbg vref kick vout
.endc
.end
