POTRA model block: pass device response at full load
.include benches/board.inc

* Gate held where the pass device gives the full load into 120 ohm
vgate gatesrc 0 dc {gate_load} ac 1
rgate gatesrc gate 1k noisy=0
xpass vin 0 vin gate vout vfb pass_stage
rload vout 0 120

.control
set wr_vecnames
set wr_singlescale
set noaskquit

op
print v(vout) > pass_op.txt
ac dec 20 10 10meg
let pass_re = real(v(vout)/v(gate))
let pass_im = imag(v(vout)/v(gate))
wrdata pass_ac.txt pass_re pass_im
.endc
.end
