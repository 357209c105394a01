POTRA trimmed output, verified at 27 C and swept over load and temperature
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc
.temp 27

* Corner supply, read back in the control block
vcorner corner 0 dc {vdd}
rcorner corner 0 1meg

ven ensrc 0 dc 3.3
ren ensrc en 1k
xdut vin 0 en vout trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4 potra_trim
iload vout 0 dc 5m

* Code pins, each held at VOUT or VSS as the register's outputs would be
rup0 vout trim0 {rup0}
rdn0 trim0 0 {rdn0}
rup1 vout trim1 {rup1}
rdn1 trim1 0 {rdn1}
rup2 vout trim2 {rup2}
rdn2 trim2 0 {rdn2}
rup3 vout trim3 {rup3}
rdn3 trim3 0 {rdn3}
rup4 vout trim4 {rup4}
rdn4 trim4 0 {rdn4}
rupn0 vout trimn0 {rupn0}
rdnn0 trimn0 0 {rdnn0}
rupn1 vout trimn1 {rupn1}
rdnn1 trimn1 0 {rdnn1}
rupn2 vout trimn2 {rupn2}
rdnn2 trimn2 0 {rdnn2}
rupn3 vout trimn3 {rupn3}
rdnn3 trimn3 0 {rdnn3}
rupn4 vout trimn4 {rupn4}
rdnn4 trimn4 0 {rdnn4}

.control
set wr_vecnames
set wr_singlescale
set noaskquit

* Verify the code at the search's conditions
alter vsup dc=3.3
* Reach 5 mA by the search's load steps down from 15 mA, from the same
* operating-point transient (see the search's deck)
optran 0 0 0 20n 100u 20u
* A 1 Tohm shunt on every node in the transient, and a thousand times
* weaker ones after the two lead points, as in the dc bench
option rshunt=1e12
stop after 2
dc iload 15m 5m -2.5m
option rshunt=1e15
resume
delete all
let vout = v(vout)[4]
let corner_vdd = v(corner)[4]
let fs0 = v(xdut.xcore.xbg.xopen.xcore.fs0)[4]
let fs1 = v(xdut.xcore.xbg.xopen.xcore.fs1)[4]
let fs2 = v(xdut.xcore.xbg.xopen.xcore.fs2)[4]
let fs3 = v(xdut.xcore.xbg.xopen.xcore.fs3)[4]
let fs4 = v(xdut.xcore.xbg.xopen.xcore.fs4)[4]
let fs5 = v(xdut.xcore.xbg.xopen.xcore.fs5)[4]
let fs6 = v(xdut.xcore.xbg.xopen.xcore.fs6)[4]
let fs7 = v(xdut.xcore.xbg.xopen.xcore.fs7)[4]
let fs8 = v(xdut.xcore.xbg.xopen.xcore.fs8)[4]
let fs9 = v(xdut.xcore.xbg.xopen.xcore.fs9)[4]
let fs10 = v(xdut.xcore.xbg.xopen.xcore.fs10)[4]
let fs11 = v(xdut.xcore.xbg.xopen.xcore.fs11)[4]
let fs12 = v(xdut.xcore.xbg.xopen.xcore.fs12)[4]
let fs13 = v(xdut.xcore.xbg.xopen.xcore.fs13)[4]
let fs14 = v(xdut.xcore.xbg.xopen.xcore.fs14)[4]
let fs15 = v(xdut.xcore.xbg.xopen.xcore.fs15)[4]
let fs16 = v(xdut.xcore.xbg.xopen.xcore.fs16)[4]
let fs17 = v(xdut.xcore.xbg.xopen.xcore.fs17)[4]
let fs18 = v(xdut.xcore.xbg.xopen.xcore.fs18)[4]
let fs19 = v(xdut.xcore.xbg.xopen.xcore.fs19)[4]
let fs20 = v(xdut.xcore.xbg.xopen.xcore.fs20)[4]
let fs21 = v(xdut.xcore.xbg.xopen.xcore.fs21)[4]
let fs22 = v(xdut.xcore.xbg.xopen.xcore.fs22)[4]
let fs23 = v(xdut.xcore.xbg.xopen.xcore.fs23)[4]
let fs24 = v(xdut.xcore.xbg.xopen.xcore.fs24)[4]
let fs25 = v(xdut.xcore.xbg.xopen.xcore.fs25)[4]
let fs26 = v(xdut.xcore.xbg.xopen.xcore.fs26)[4]
let fs27 = v(xdut.xcore.xbg.xopen.xcore.fs27)[4]
let fs28 = v(xdut.xcore.xbg.xopen.xcore.fs28)[4]
let fs29 = v(xdut.xcore.xbg.xopen.xcore.fs29)[4]
let fs30 = v(xdut.xcore.xbg.xopen.xcore.fs30)[4]
let fs31 = v(xdut.xcore.xbg.xopen.xcore.fs31)[4]
print vout > verify_op.txt
print fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15 fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 > verify_fine.txt

* Sweep the load down at the corner's supply at -40 C, 27 C and 85 C. Each
* sweep starts from its own operating-point transient, leads with points at
* 15 mA and 12.5 mA that are dropped, and keeps 10 mA to 0 mA.
alter vsup dc=$&corner_vdd
alter ven dc=$&corner_vdd
option temp=-40
option rshunt=1e12
stop after 2
dc iload 15m 0 -2.5m
option rshunt=1e15
resume
delete all
let swept = v(vout)
setplot new
compose iload values 10m 7.5m 5m 2.5m 0
let vout = dc2.swept[2,6]
setscale iload
wrdata trim_sweep_m40.txt vout
option temp=27
option rshunt=1e12
stop after 2
dc iload 15m 0 -2.5m
option rshunt=1e15
resume
delete all
let swept = v(vout)
setplot new
compose iload values 10m 7.5m 5m 2.5m 0
let vout = dc3.swept[2,6]
setscale iload
wrdata trim_sweep_27.txt vout
option temp=85
option rshunt=1e12
stop after 2
dc iload 15m 0 -2.5m
option rshunt=1e15
resume
delete all
let swept = v(vout)
setplot new
compose iload values 10m 7.5m 5m 2.5m 0
let vout = dc4.swept[2,6]
setscale iload
wrdata trim_sweep_85.txt vout
.endc
.end
