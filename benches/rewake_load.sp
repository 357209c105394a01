POTRA re-enable into 120 ohm after a short enable low pulse
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc

* EN high at 1 us, low for 2 us at 71 us, high again at 73 us
ven ensrc 0 pwl(0 0 1u 0 1.001u {vdd} 71u {vdd} 71.001u 0 73u 0 73.001u {vdd})
ren ensrc en 1k
xdut vin 0 en vout potra
rload vout 0 120

.control
set wr_vecnames
set wr_singlescale
tran 5n 143u 0 20n
let en = v(en)
let vout = v(vout)
let vref = v(xdut.xcore.vref)
let vreff = v(xdut.xcore.vreff)
wrdata rewake.txt en vout vref vreff
.endc
.end
