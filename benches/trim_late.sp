POTRA trim write after the handover into 120 ohm
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

.param code=15 settled=0
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}

* Write 60 us after an EN edge at 2 us, or, with settled=1, 5 us into a
* run that starts from a 1 ms operating-point transient with EN high
.param enstart={settled * vdd}
.param twrite={62u - 57u * settled}
.param tstop={twrite + 25u}
.csparam settled={settled}
.csparam tstop={tstop}

ven ensrc 0 pwl(0 {enstart} 2u {enstart} 2.001u {vdd})
ren ensrc en 1k
xdut vin 0 en vout trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 potra_trim
rload vout 0 120

* Register outputs at VOUT's level through 1 kohm, code 16 until the write
vwrite nwrite 0 pwl(0 0 {twrite} 0 {twrite + 1n} 1)
btrim0 trim0_s 0 v = v(vout) * {bit0} * v(nwrite)
btrim1 trim1_s 0 v = v(vout) * {bit1} * v(nwrite)
btrim2 trim2_s 0 v = v(vout) * {bit2} * v(nwrite)
btrim3 trim3_s 0 v = v(vout) * {bit3} * v(nwrite)
btrim4 trim4_s 0 v = v(vout) * (1 - v(nwrite) + {bit4} * v(nwrite))
btrimn0 trimn0_s 0 v = v(vout) * (1 - {bit0} * v(nwrite))
btrimn1 trimn1_s 0 v = v(vout) * (1 - {bit1} * v(nwrite))
btrimn2 trimn2_s 0 v = v(vout) * (1 - {bit2} * v(nwrite))
btrimn3 trimn3_s 0 v = v(vout) * (1 - {bit3} * v(nwrite))
btrimn4 trimn4_s 0 v = v(vout) * (1 - {bit4}) * v(nwrite)
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
rtrim4 trim4_s trim4 1k
rtrimn0 trimn0_s trimn0 1k
rtrimn1 trimn1_s trimn1 1k
rtrimn2 trimn2_s trimn2 1k
rtrimn3 trimn3_s trimn3 1k
rtrimn4 trimn4_s trimn4 1k

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, as the wake bench does
option rshunt=1e12

* Settle the running state by a transient with the supply ramped over
* 20 us, because 1 ms in the 20 ns steps of the wake would take 50,000
* steps. The buffer has then been off for about 0.95 ms, and its tail has
* leaked down to about 0.75 V at tt, against 0.91 V 25 us after the handover.
if settled > 0.5
  optran 0 0 0 100n 1m 20u
end
tran 5n $&tstop 0 20n
let write = v(nwrite)
let vout = v(vout)
wrdata trim_late.txt write vout
.endc
.end
