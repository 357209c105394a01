POTRA trim level shifters: preset, write, hold, reset and re-enable
.param vcore=1.14
.csparam vhalf={vdd / 2}
.csparam vinput={vcore / 2}

* Supply path of the board
vsup vsrc 0 dc {vdd}
lsup vsrc vl 1n
rsup vl vin 0.2

* Enable high at 2 us, low at 20 us, high again at 28 us
ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd} 20u {vdd} 20.001u 0 28u 0 28.001u {vdd})
ren ensrc en 1k
xenable vin 0 en eni enb enable_buffer

* Register outputs
* Code 9 at 10 us, every output low from 15 us (core domain off), code 9
* again at 18 us and still driven when EN falls, code 22 at 24 us with EN low.
vtrim0 t0 0 pwl(0 0 10u 0 10.001u {vcore} 15u {vcore} 15.001u 0 18u 0 18.001u {vcore} 24u {vcore} 24.001u 0)
vtrim1 t1 0 pwl(0 0 24u 0 24.001u {vcore})
vtrim2 t2 0 pwl(0 0 24u 0 24.001u {vcore})
vtrim3 t3 0 pwl(0 0 10u 0 10.001u {vcore} 15u {vcore} 15.001u 0 18u 0 18.001u {vcore} 24u {vcore} 24.001u 0)
vtrim4 t4 0 pwl(0 0 24u 0 24.001u {vcore})
vtrimn0 tn0 0 pwl(0 0 24u 0 24.001u {vcore})
vtrimn1 tn1 0 pwl(0 0 10u 0 10.001u {vcore} 15u {vcore} 15.001u 0 18u 0 18.001u {vcore} 24u {vcore} 24.001u 0)
vtrimn2 tn2 0 pwl(0 0 10u 0 10.001u {vcore} 15u {vcore} 15.001u 0 18u 0 18.001u {vcore} 24u {vcore} 24.001u 0)
vtrimn3 tn3 0 pwl(0 0 24u 0 24.001u {vcore})
vtrimn4 tn4 0 pwl(0 0 10u 0 10.001u {vcore} 15u {vcore} 15.001u 0 18u 0 18.001u {vcore} 24u {vcore} 24.001u 0)
rtrim0 t0 trim0 1k
rtrim1 t1 trim1 1k
rtrim2 t2 trim2 1k
rtrim3 t3 trim3 1k
rtrim4 t4 trim4 1k
rtrimn0 tn0 trimn0 1k
rtrimn1 tn1 trimn1 1k
rtrimn2 tn2 trimn2 1k
rtrimn3 tn3 trimn3 1k
rtrimn4 tn4 trimn4 1k

* Shifters on a supply branch of their own, so their current is read alone
vshift vin vshifter dc 0
xshifter vshifter 0 eni enb trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4
+ sel0 sel1 sel2 sel3 sel4 seln0 seln1 seln2 seln3 seln4 trim_shifter

* Switch tree gates, 0.5u by 0.45u each, channels at the tap's level
vtree tree 0 0.6
xgate0 tree sel0 tree 0 sg13_hv_nmos w=8u l=0.45u ng=16
xgate1 tree sel1 tree 0 sg13_hv_nmos w=4u l=0.45u ng=8
xgate2 tree sel2 tree 0 sg13_hv_nmos w=2u l=0.45u ng=4
xgate3 tree sel3 tree 0 sg13_hv_nmos w=1u l=0.45u ng=2
xgate4 tree sel4 tree 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xgaten0 tree seln0 tree 0 sg13_hv_nmos w=8u l=0.45u ng=16
xgaten1 tree seln1 tree 0 sg13_hv_nmos w=4u l=0.45u ng=8
xgaten2 tree seln2 tree 0 sg13_hv_nmos w=2u l=0.45u ng=4
xgaten3 tree seln3 tree 0 sg13_hv_nmos w=1u l=0.45u ng=2
xgaten4 tree seln4 tree 0 sg13_hv_nmos w=0.5u l=0.45u ng=1

.control
tran 1n 34u 0 10n

* Decode the outputs, -1 unless every pair is complementary within 10% of VIN
let supply = v(vshifter)
let valid = 1
let code = 0
foreach bit 0 1 2 3 4
  let valid = valid * (abs(v(sel$bit) - v(seln$bit)) gt 0.8 * supply)
  let code = code + (v(sel$bit) gt v(seln$bit)) * 2^$bit
end
let code = valid * code - (1 - valid)

* Read the code in each state
meas tran code_preset find code at=9u
meas tran code_written find code at=14u
meas tran code_held find code at=17.9u
meas tran code_reset_driven find code at=23.9u
meas tran code_reset_changed find code at=27.9u
meas tran code_rewake find code at=33.9u

* Keep the reset code only if both register codes left it unchanged
let same = code_reset_driven eq code_reset_changed
let code_reset = same * code_reset_changed - (1 - same)
echo "code_reset = $&code_reset"

* Average the supply current of the shifters in each static state
let ishift = i(vshift) * 1e9
meas tran iq_disabled_na avg ishift from=1u to=1.9u
meas tran iq_preset_na avg ishift from=8u to=9.9u
meas tran iq_written_na avg ishift from=13u to=14.9u
meas tran iq_held_na avg ishift from=16.5u to=17.9u
meas tran iq_reset_driven_na avg ishift from=22u to=23.9u
meas tran iq_reset_changed_na avg ishift from=26u to=27.9u
meas tran iq_rewake_na avg ishift from=32u to=33.9u
compose iq_states values $&iq_disabled_na $&iq_preset_na $&iq_written_na $&iq_held_na $&iq_reset_driven_na $&iq_reset_changed_na $&iq_rewake_na
let iq = vecmax(iq_states)
echo "iq_na = $&iq"

* Time each output that switches on the write at 10 us from its input's edge
meas tran edge_0 when v(trim0)=$&vinput rise=1
meas tran edge_3 when v(trim3)=$&vinput rise=1
meas tran edge_4 when v(trimn4)=$&vinput rise=1
meas tran sel_0 when v(sel0)=$&vhalf rise=1 from=9.9u
meas tran seln_0 when v(seln0)=$&vhalf fall=1 from=9.9u
meas tran sel_3 when v(sel3)=$&vhalf rise=1 from=9.9u
meas tran seln_3 when v(seln3)=$&vhalf fall=1 from=9.9u
meas tran sel_4 when v(sel4)=$&vhalf fall=1 from=9.9u
meas tran seln_4 when v(seln4)=$&vhalf rise=1 from=9.9u
let delays = vector(6)
let delays[0] = sel_0 - edge_0
let delays[1] = seln_0 - edge_0
let delays[2] = sel_3 - edge_3
let delays[3] = seln_3 - edge_3
let delays[4] = sel_4 - edge_4
let delays[5] = seln_4 - edge_4
let delay = vecmax(delays) * 1e9
echo "delay_ns = $&delay"
.endc
.end
