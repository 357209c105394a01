POTRA trim register, gate level, key and code writes at 50 MHz
.include build/trim_register.spice

* Run the core domain at the bottom of VOUT's band, whatever the corner's VIN
.param vcore=1.14
vcore vdd 0 dc {vcore}

* Bus driver
* Every input is driven from a PWL source through 1 kOhm with 0.2 ns edges,
* as a bus driver would. The clock runs only for ten rising edges (60 ns to
* 240 ns), because a free-running clock costs about 34 s of CPU a microsecond.
vclk clksrc 0 pwl(0 0 60n 0 60.2n {vcore} 70n {vcore} 70.2n 0 80n 0 80.2n {vcore} 90n {vcore} 90.2n 0
+ 100n 0 100.2n {vcore} 110n {vcore} 110.2n 0 120n 0 120.2n {vcore} 130n {vcore} 130.2n 0
+ 140n 0 140.2n {vcore} 150n {vcore} 150.2n 0 160n 0 160.2n {vcore} 170n {vcore} 170.2n 0
+ 180n 0 180.2n {vcore} 190n {vcore} 190.2n 0 200n 0 200.2n {vcore} 210n {vcore} 210.2n 0
+ 220n 0 220.2n {vcore} 230n {vcore} 230.2n 0 240n 0 240.2n {vcore} 250n {vcore} 250.2n 0)
rclk clksrc clk 1k

* Release reset at 30 ns, ahead of the first edge
vrst rstsrc 0 pwl(0 0 30n 0 30.2n {vcore})
rrst rstsrc rst_n 1k

* Writes, changed on falling edges: key and code 9 at the edges of 80 ns
* and 100 ns, then key and code 28, a second key and code 3 after the lock
vwe wesrc 0 pwl(0 0 70n 0 70.2n {vcore} 110n {vcore} 110.2n 0 130n 0 130.2n {vcore} 210n {vcore} 210.2n 0)
rwe wesrc we 1k
vwdata0 wdsrc0 0 pwl(0 0 70n 0 70.2n {vcore} 110n {vcore} 110.2n 0 130n 0 130.2n {vcore} 150n {vcore}
+ 150.2n 0 170n 0 170.2n {vcore} 210n {vcore} 210.2n 0)
vwdata1 wdsrc1 0 pwl(0 0 190n 0 190.2n {vcore} 210n {vcore} 210.2n 0)
vwdata2 wdsrc2 0 pwl(0 0 70n 0 70.2n {vcore} 90n {vcore} 90.2n 0 130n 0 130.2n {vcore} 190n {vcore} 190.2n 0)
vwdata3 wdsrc3 0 pwl(0 0 90n 0 90.2n {vcore} 110n {vcore} 110.2n 0 150n 0 150.2n {vcore} 170n {vcore} 170.2n 0)
vwdata4 wdsrc4 0 pwl(0 0 150n 0 150.2n {vcore} 170n {vcore} 170.2n 0)
vwdata5 wdsrc5 0 pwl(0 0 70n 0 70.2n {vcore} 90n {vcore} 90.2n 0 130n 0 130.2n {vcore} 150n {vcore}
+ 150.2n 0 170n 0 170.2n {vcore} 190n {vcore} 190.2n 0)
vwdata6 wdsrc6 0 dc 0
vwdata7 wdsrc7 0 pwl(0 0 70n 0 70.2n {vcore} 90n {vcore} 90.2n 0 130n 0 130.2n {vcore} 150n {vcore}
+ 150.2n 0 170n 0 170.2n {vcore} 190n {vcore} 190.2n 0)
rwdata0 wdsrc0 wdata0 1k
rwdata1 wdsrc1 wdata1 1k
rwdata2 wdsrc2 wdata2 1k
rwdata3 wdsrc3 wdata3 1k
rwdata4 wdsrc4 wdata4 1k
rwdata5 wdsrc5 wdata5 1k
rwdata6 wdsrc6 wdata6 1k
rwdata7 wdsrc7 wdata7 1k

xdut vdd 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ code0 code1 code2 code3 code4 code_n0 code_n1 code_n2 code_n3 code_n4 trim_register

* Loads
* The code lines drive the level shifters' input pairs, and rdata the bus.
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccoden0 code_n0 0 10f
ccoden1 code_n1 0 10f
ccoden2 code_n2 0 10f
ccoden3 code_n3 0 10f
ccoden4 code_n4 0 10f
crdata0 rdata0 0 20f
crdata1 rdata1 0 20f
crdata2 rdata2 0 20f
crdata3 rdata3 0 20f
crdata4 rdata4 0 20f
crdata5 rdata5 0 20f
crdata6 rdata6 0 20f
crdata7 rdata7 0 20f

.csparam vcore={vcore}

.control
save v(clk) v(rst_n) v(we) v(code0) v(code1) v(code2) v(code3) v(code4) v(rdata6) v(rdata7)
tran 1n 260n

* Read the code at half VDD after the first write and at the end
meas tran written0 find v(code0) at=118n
meas tran written1 find v(code1) at=118n
meas tran written2 find v(code2) at=118n
meas tran written3 find v(code3) at=118n
meas tran written4 find v(code4) at=118n
meas tran locked0 find v(code0) at=258n
meas tran locked1 find v(code1) at=258n
meas tran locked2 find v(code2) at=258n
meas tran locked3 find v(code3) at=258n
meas tran locked4 find v(code4) at=258n
let half = vcore / 2
let code_written = (written0 gt half) + 2 * (written1 gt half) + 4 * (written2 gt half) + 8 * (written3 gt half) + 16 * (written4 gt half)
let code_locked = (locked0 gt half) + 2 * (locked1 gt half) + 4 * (locked2 gt half) + 8 * (locked3 gt half) + 16 * (locked4 gt half)
print code_written
print code_locked
.endc
.end
