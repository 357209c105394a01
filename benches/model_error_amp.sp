POTRA model block: error amplifier loaded by the gate buffer
.include spice/bandgap.spice

* Supply path, enable and the bandgap for bias
vsup vsrc 0 dc {vdd}
rsup vsrc vin 0.2
ven ensrc 0 dc {vdd}
ren ensrc en 1k
xen vin 0 en eni enb enable_buffer

* Reference at trim code 16
xbg vin 0 eni enb vbg ib1 ib2
+ 0 0 0 0 vin vin vin vin vin 0 bandgap

* Inputs through the source impedance of the reference and of the divider
* tap. The resistors are noiseless, because the model counts the divider's
* noise on its own.
vref refsrc 0 dc {vref_in}
rref refsrc inn 100k noisy=0
vfb fbsrc 0 dc {vref_in} ac 1
vstep fbstep fbsrc dc 0
rfb fbstep inp 100k noisy=0

* Amplifier, buffer and the pass gate as its load
xea vin 0 eni enb inp inn vea ib1 error_amp
xbuf vin 0 eni enb vea gate ib2 gate_buffer
xpass vin 0 eni gate vout vtap pass_stage
rload vout 0 120

.control
set wr_vecnames
set wr_singlescale
set noaskquit

* Find the operating point by a transient from zero, because the bandgap
* also has a zero-current solution.
* Steps of at most 20 ns, as in the dc bench, where 50 ns stopped some
* samples at ff_hot on "timestep too small".
optran 0 0 0 20n 100u 20u

* Give every node a 1 Tohm shunt, because an npn13G2's inner base node
* can float in the operating-point transient and stop it on a singular matrix.
option rshunt=1e12

* Sweep the feedback input across the reference
dc vstep -30m 30m 1m
let vfb = v(inp)
let vea = v(vea)
let replica = v(xea.vr)
let gate = v(gate)
wrdata error_amp_dc.txt vfb vea replica gate

* Gain to the pass gate and input-referred noise with the inputs equal
op
ac dec 20 10 10meg
let gate_re = real(v(gate)/v(inp))
let gate_im = imag(v(gate)/v(inp))
wrdata error_amp_ac.txt gate_re gate_im
noise v(gate) vfb dec 20 10 100k
setplot noise1
let ea_noise = inoise_spectrum
wrdata error_amp_noise.txt ea_noise
.endc
.end
