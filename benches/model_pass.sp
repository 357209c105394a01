POTRA model block: pass device into the output network
.include benches/board.inc

* Gate driven through the buffer's output resistance, output held at 1.2 V
vgate gatesrc 0 dc {vdd}
vstep gatestep gatesrc dc 0
rgate gatestep gate 1k noisy=0
vhold holdsrc 0 dc 1.2
rhold holdsrc vout 0.1 noisy=0
xpass vin 0 vin gate vout vfb pass_stage

.control
set wr_vecnames
set wr_singlescale
set noaskquit

* Sweep the gate down from the supply
dc vstep 0 -2 -5m
let gate = v(gate)
let iload = i(vhold)
wrdata pass_dc.txt gate iload
.endc
.end
