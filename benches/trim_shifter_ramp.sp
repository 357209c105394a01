POTRA trim level shifters on a supply ramp, EN tied to VIN, register unpowered
.param trise=10u
.csparam tstop={1.1 * trise + 10u}
.csparam tcheck={1.1 * trise + 9u}
.csparam tmax={trise / 1000}

* Supply ramp through the board, EN on VIN
vsup vsrc 0 pwl(0 0 {trise} {vdd})
lsup vsrc vl 1n
rsup vl vin 0.2
xenable vin 0 vin eni enb enable_buffer

* Register outputs held low through their source resistance
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrimn0 trimn0 0 1k
rtrimn1 trimn1 0 1k
rtrimn2 trimn2 0 1k
rtrimn3 trimn3 0 1k
rtrimn4 trimn4 0 1k

* Shifters
xshifter vin 0 eni enb trim0 trim1 trim2 trim3 trim4 trimn0 trimn1 trimn2 trimn3 trimn4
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
* Tighten the truncation error, because at the default the solver stepped
* across the monitor's release in 0.1 us and flipped latches that hold.
option trtol=1
tran 1n $&tstop 0 $&tmax

* Decode the outputs, -1 unless every pair is complementary within 10% of VIN
let supply = v(vin)
let valid = 1
let code = 0
foreach bit 0 1 2 3 4
  let valid = valid * (abs(v(sel$bit) - v(seln$bit)) gt 0.8 * supply)
  let code = code + (v(sel$bit) gt v(seln$bit)) * 2^$bit
end
let code = valid * code - (1 - valid)
meas tran code_end find code at=$&tcheck

* Find where ENB last asserts the preset and where the monitor releases it
let preset = v(enb) - 0.5 * v(vin)
meas tran time_preset when preset=0 rise=last
meas tran time_release when preset=0 fall=last
meas tran preset_vin find v(vin) at=$&time_preset
meas tran release_vin find v(vin) at=$&time_release
.endc
.end
