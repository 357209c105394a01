POTRA trim write into 120 ohm
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc
.include build/trim_register.spice

.param code=0
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}

* EN edge of 1 ns at 1 us
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd})
ren ensrc en 1k
xdut vin 0 en vout trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 potra_trim
rload vout 0 120

* Register on VOUT, as in the core domain
xreg vout 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 trim_register

* Bus timing as unit waveforms: reset released at 24 us, then ten clock
* edges at 50 MHz from 25 us. The key is sampled on the third rising edge
* and the code on the fourth, with data changing on falling edges.
vreset nreset 0 pwl(0 0 24u 0 24.001u 1)
vclock nclock 0 pwl(0 0 25.0000u 0 25010.0n 0 25010.2n 1 25020.0n 1 25020.2n 0 25030.0n 0 25030.2n 1
+ 25040.0n 1 25040.2n 0 25050.0n 0 25050.2n 1 25060.0n 1 25060.2n 0 25070.0n 0 25070.2n 1 25080.0n 1
+ 25080.2n 0 25090.0n 0 25090.2n 1 25100.0n 1 25100.2n 0 25110.0n 0 25110.2n 1 25120.0n 1 25120.2n 0
+ 25130.0n 0 25130.2n 1 25140.0n 1 25140.2n 0 25150.0n 0 25150.2n 1 25160.0n 1 25160.2n 0 25170.0n 0
+ 25170.2n 1 25180.0n 1 25180.2n 0 25190.0n 0 25190.2n 1 25200.0n 1 25200.2n 0)
vkey nkey 0 pwl(0 0 25040.0n 0 25040.2n 1 25060.0n 1 25060.2n 0)
vcode ncode 0 pwl(0 0 25060.0n 0 25060.2n 1 25080.0n 1 25080.2n 0)
vcodenumber ncodenumber 0 dc {code}

* Drive the bus from VOUT's level through 100 ohm
breset rst_s 0 v = v(vout) * v(nreset)
bclock clk_s 0 v = v(vout) * v(nclock)
bwrite we_s 0 v = v(vout) * (v(nkey) + v(ncode))
bdata0 wdata0_s 0 v = v(vout) * (v(nkey) + {bit0} * v(ncode))
bdata1 wdata1_s 0 v = v(vout) * {bit1} * v(ncode)
bdata2 wdata2_s 0 v = v(vout) * (v(nkey) + {bit2} * v(ncode))
bdata3 wdata3_s 0 v = v(vout) * {bit3} * v(ncode)
bdata4 wdata4_s 0 v = v(vout) * {bit4} * v(ncode)
bdata5 wdata5_s 0 v = v(vout) * v(nkey)
bdata7 wdata7_s 0 v = v(vout) * v(nkey)
rreset rst_s rst_n 100
rclock clk_s clk 100
rwrite we_s we 100
rbus0 wdata0_s wdata0 100
rbus1 wdata1_s wdata1 100
rbus2 wdata2_s wdata2 100
rbus3 wdata3_s wdata3 100
rbus4 wdata4_s wdata4 100
rbus5 wdata5_s wdata5 100
rbus6 wdata6 0 100
rbus7 wdata7_s wdata7 100

.control
set wr_vecnames
set wr_singlescale
* Give every node a 1 Tohm shunt, as the wake bench does
option rshunt=1e12

* Find the shutdown state by a short transient, because Newton's method and
* its stepping take minutes at ss_cold with the register's cells at 0 V.
optran 0 0 0 10n 1u 0
tran 5n 47u 0 20n
let clk = v(clk)
let we = v(we)
let vout = v(vout)
let code = v(ncodenumber)
let rdata0 = v(rdata0)
let rdata1 = v(rdata1)
let rdata2 = v(rdata2)
let rdata3 = v(rdata3)
let rdata4 = v(rdata4)
let vref = v(xdut.xcore.vref)
wrdata trim.txt clk we vout code rdata0 rdata1 rdata2 rdata3 rdata4 vref
.endc
.end
