POTRA trim search at 27 C and 3.3 V over 0 to 10 mA
.include spice/bandgap.spice
.include spice/potra.spice
.include benches/board.inc
.temp 27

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

* Hold the search's supply whatever the corner's
alter vsup dc=3.3

* Find the operating point by a transient from zero with the supply ramped
* over 20 us, because the bandgap also has a zero-current solution. The
* transient ends with VREF still on the filter's charge, which leakage moves
* over milliseconds, so the points that count are reached by load steps,
* where Newton's method finds the state long after a wake. The sweep leads
* with points at 15 mA and 12.5 mA that are dropped, because the first point
* after the transient still carries part of its state (design notes, "Starting guesses
* in place of the operating-point transient"). Steps of at most 20 ns over
* 100 us, as in the dc bench: with 50 ns steps over 30 us, 9 of 90 samples
* of the trim record stopped with "timestep too small" in this transient.
optran 0 0 0 20n 100u 20u
* A 1 Tohm shunt on every node in the transient, and a thousand times
* weaker ones after the two lead points, as in the dc bench
option rshunt=1e12
stop after 2
dc iload 15m 0 -2.5m
option rshunt=1e15
resume
delete all

* Output at 0, 2.5, 5, 7.5 and 10 mA (points 5 to 1), and the divider tap and
* every fine-string node at 5 mA (point 3)
let vout_0 = v(vout)[6]
let vout_1 = v(vout)[5]
let vout_2 = v(vout)[4]
let vout_3 = v(vout)[3]
let vout_4 = v(vout)[2]
let vout = v(vout)[4]
let vfb = v(xdut.vfb)[4]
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
print vout vfb vout_0 vout_1 vout_2 vout_3 vout_4 > search_op.txt
print fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15 fs16 fs17 fs18 fs19 fs20 fs21 fs22 fs23 fs24 fs25 fs26 fs27 fs28 fs29 fs30 fs31 > search_fine.txt
.endc
.end
