Design notes
============

Each note records a failure met while the circuit was designed, with its cause
and the fix that was taken. The newest note is last.

Enable buffer
-------------

No failure was met. The Schmitt input trips near 0.62 VIN rising and
0.34 VIN falling at tt (2.06 V and 1.14 V at 3.3 V), so the hysteresis is
far above the 100 mV that the enable ramp needs.

Bandgap latch state
-------------------

The core has a second stable state besides the zero-current one. Every mirror
leg sits in triode, VP and VN sit near VIN and the OTA input pair is out of its
common-mode range, so the OTA cannot pull VG back. The kick does not help,
because VBG is high and M6 holds the start-up released. An NMOS (M14, 20u/1u)
now pulls VP down whenever the string tap at 0.35 VBG is above its threshold.
In normal operation that tap sits at 0.34 V, so M14 stays below threshold.

Bandgap overshoot at wake
-------------------------

At wake VP carries twice the current of VN but had about the same
capacitance, so VP rose first. The OTA read that as VG too low, pulled VG
further down and VBG overshot to VIN. A 2 pF MIM capacitor (C3) on VP balances
the two slew rates.

Self-heating of npn13G2 at 85 C
--------------------------------

The operating point at 85 C stopped with "temperature limiting function
received NaN", raised by the npn13G2 thermal node. The units run at a few
microamperes, so their self-heating is under 0.1 K. Each instance now sets
``selft=0``, which removes the thermal resistance, and the operating point
converges at every corner.

Operating points of the whole regulator
---------------------------------------

Newton's method, gmin stepping and source stepping all failed on the whole
regulator at -40 C and 3.6 V, and at tt with the bandgap loop opened. The
bandgap also has a zero-current solution, so a plain operating point either
fails near it or lands on it. The DC and AC benches now find their operating
point by ngspice's transient method (``optran``), which starts from zero with
the supply ramped over 20 us, so every such run also exercises the start-up.
A DC sweep that follows such an operating point returns values near 0 V for
every step after the first (ngspice 45), so the load sweep is a loop of
operating points at 0, 2.5, 5, 7.5 and 10 mA.

Error amplifier lock-up
-----------------------

The first folded cascode had a tail larger than its folding sinks. When the
input pair steered the whole tail to one side, that branch's NMOS cascode lost
its current, and the amplifier stayed locked with its output at a rail. The
sinks now carry 15 uA each against a 14 uA tail, so each folding branch keeps
a positive current over the whole input range.

Error amplifier gain
--------------------

The first input pair (40u/2u) gave too little transconductance for the gain
resistor to set 35 dB. The pair is now 200u/1u, and the 78u rhigh gain
resistor to the replica keeps the gain near 35 dB with 49 to 52 degrees of
margin at ss_cold and 10 mA. A longer resistor raised the gain but took the
ss_cold margin under 45 degrees.

Pass gate dip at enable
-----------------------

The folding sinks are biased before the tail, so at enable VEA and then the
pass gate fell and VOUT jumped ahead of the soft-start. A keeper (RDY) now
holds VEA at VIN until a half-unit sink sees the tail current.

Buffer slew boost
-----------------

The first slew boost, an NMOS device, did not shorten the gate's rise after
a load release by a useful amount. The boost is now a PMOS across the
pull-up, about five times its size, turned on through an inverter when the
follower's sense finger loses its current.

Enable ramp bench stop time
---------------------------

The first enable ramp bench gave its stop time as an expression of ``vdd``,
which ngspice's ``tran`` command inside ``.control`` does not evaluate, so the
run stopped with an invalid TSTOP. The bench now runs to 3.7 ms, past the end
of the slowest ramp.

Start-up node below ground at enable
------------------------------------

At the 1 ns enable edge, node X of the start-up falls to -0.62 V (ff_hot) to
-0.68 V (ss_cold) and stays below -0.3 V for 10 ns to 55 ns, as the wake
benches show. ENB turns on M5, whose 100 um2 gate draws its channel charge
partly from X, and only the clamp's drain junction stops the fall. The kick
still fired and released at every corner. The next note gives the cause and
the fix.

Start-up node charge at enable
------------------------------

Moving M5's source to ENI and its gate to VSS did not remove the dip of X. It
grew to -0.88 V, and removing the clamp M7 made it worse, so the charge came
from M5 itself. The 0.5u/200u device gives up about 250 fC of channel charge
through its drain when its channel forms, against some 40 fF on X. M5 is now
0.3u/20u (6 um2), which dips X to -0.10 V to -0.13 V, at the cost of a lift
current near 1 uA that M6 sinks once the reference runs.

Soft-start through the error amplifier
--------------------------------------

A ramp on VREF bounds the wake inrush only if it is slow, and an RC slow
enough settles too late for the 10 us wake. The ramp now charges a capacitor
(SS) from a bias current, and SS drives a third input device of the error
amplifier beside the VREF device, so the lower of SS and VREF sets the output.
Four failures were met on the way.

* A 20u SS device could not take the tail from the 200u VREF device at a
  0.1 V difference in moderate inversion. It is now the size of M7.
* The tail's step when the amplifier is biased coupled SS up by 0.15 V
  through the SS device's gate, and the loop charged the output in a step. SS
  is now clamped until the tail is biased (RDY).
* The loop took hold of the ramp with a spike of 84 mA to 111 mA, because the
  pass gate had to fall from VIN through its threshold while SS already rose.
  The SS source's gate now follows its bias through an RC of about 0.3 us, so
  the ramp starts with no slope and the spike is gone (36 mA at tt).
* The input pair's wells sat on the tail, which rises with SS, so the wells
  coupled VREF up by up to 50 mV through the 900 kOhm string and VOUT
  overshot to 1.22 V. The input devices' wells are now on VIN.

The RC on VREF was removed, because its 1 pF held that coupled charge for
microseconds and it no longer sets the wake rate.

Bandgap overshoot with the larger OTA
-------------------------------------

With 1600 um2 OTA inputs, a 4:1 mirror and 4u/16u mirror units, VBG
overshot to 1.3 V at wake and settled in 5 us, so VREF was still high when SS
crossed it. The OTA inputs are now 800 um2, the tail two units, the mirror
units 8u/8u, the VG capacitor 1 pF and the VP balance capacitor six 1.35 pF
units, to match VP's four times larger current. VBG then settles within
3.5 us at tt.

Operating point at no load
--------------------------

ngspice keeps the end of the optran transient as the operating point. At no
load any charge left on the output decays only through the divider, with a
time constant of 43 ms, so a wake overshoot during the ramp read as a no-load
output of 1.39 V with the pass device off. The dc bench now starts at 10 mA and
sweeps down to 0 mA. A variant with a 10 us ramp fell into the zero-current
state after its first point, so the ramp stays at 20 us.

Singular matrix in the operating-point transient
------------------------------------------------

About one mismatch sample in a hundred stopped the optran transient with
"timestep too small" after a singular matrix at an npn13G2's inner collector
node. The dc bench now sets ``rshunt`` to 1 Tohm on every node, which takes
picoamperes and let the failing samples run.

Output after the bias trim
--------------------------

R1 and R2 were lengthened by 10% together to bring the quiescent current from
79 uA back to 72 uA. VBE3 at the lower current took VOUT 14 mV low, so R2 was
lengthened by a further 4% (39.2u segments), which also flattened the
temperature drift.

Wake time of an output that never rose
--------------------------------------

With the start-up's kick disabled, the output stayed near 0 V, yet the wake
measurement reported 34 us at tt, because the output settled at once within
2% of its own final level. An output that ends below 0.5 V now gets the run's
length after the enable edge as its wake time, a lower bound that fails the
50 us row. A first fix that stopped the measurement with an error instead was
not caught as a fault by the sign-off, which needs a figure that fails.

Self-heating in the extracted core
----------------------------------

The extracted netlist that the sign-off writes gives each npn13G2 only its
``nx``, so the kit's default ``selft=1`` came back, and the dc bench at ff_hot
stopped with "timestep too small" after "The temperature limiting function
received NaN". ``layout/pex_selft.py`` now adds ``selft=0`` to every npn13G2
of that netlist, as the schematic has it, and the core is signed off on the
result (``extracted`` in its configurations).

OTA loads in one row
--------------------

The first drawn OTA placed its loads as A B between dummies, because each load
was one finger in the schematic, so their centroids were apart. Each load is
now two fingers (4u/8u, ``ng=2``), drawn A B B A.

Reference overshoot on the extracted core
-----------------------------------------

VREF overshot at every wake, to 0.94 V at tt, 1.00 V at ss_cold and 0.82 V at
ff_hot against 0.60 V, and at ss_cold the kick fired a second time at 3.8 us.
The wiring of VN was not the cause. With every extracted wiring capacitor of
the core removed, VREF still peaked at 0.86 V at ss_cold, and the schematic
core at 0.82 V. Two effects added up.

* The kick pulled VG about 0.2 V past its final level (1.49 V against
  1.686 V at ss_cold). M6 releases on VBG, which follows the mirror current
  within about 0.2 us, but VG falls at about 2 V/us, so the release came after
  the overshoot. VG then stayed there for about a microsecond, because the
  OTA's NMOS inputs cannot act until VP and VN reach about 0.9 V, and the
  mirror ran at several times its final current. VBG peaked at 1.9 V.
* While VP and VN charged, VP rose 15% to 20% faster than VN. When both
  entered the OTA's input range, the OTA read that lead as too little current,
  pulled VG down once more and then back up past its final level. At ss_cold
  VBG fell to 0.81 V, below M6's threshold at -40 C, and the kick fired again.

A slower kick (L of 40 um) or a release on NB alone lowered the peak only to
0.92 V to 0.94 V at ss_cold, because VG kept moving while the release node charged.
The kick now pulls VG through a bound. A PMOS diode (M8, 24u/8u) is joined
to VG by M9 while X is high, so VG cannot fall below the level at which M8
carries the kick's current. At release VG is 1.660 V at ss_cold, 26 mV under
its final 1.686 V, and 0.04 V (tt) to 0.2 V (ff_hot) above its final level,
where the OTA completes the start. An inverter (M10, M11) with no static
current drives M9 from X. Two 1.35 pF MIM units on VP in the OTA (C1A,
C1B) match VP's charge rate to VN's. VREF then peaks at 0.648 V at tt,
0.633 V at ss_cold and 0.645 V at ff_hot, with one kick at every corner.

A third unit lowered the peak to 0.636 V at ff_hot and 0.625 V at tt, but
with it the planted start-up gate fault stopped in its first operating point
at ss_cold (timestep too small at the zero-current core), so the fault gave no
figure there and the sign-off does not count a crash as a catch. The OTA keeps
two units.

Start-up held by its own bound
------------------------------

With the bound in place and the release on VBG alone, the reference stayed
half started at ff_hot. The kick's current does not track the core's (5.6 uA
against 0.97 uA a mirror unit at ss_cold, 8.5 uA against 3.4 uA at ff_hot),
so at ff_hot the bound held the mirror well below its final current.
VBG rested at 0.65 V, M6 only partly beat the lift, and X settled near 2 V,
which weakened the kick further and held the state. A release device on NB
(M12, 16u/2u) now beats the lift from under a third of the final mirror
current at every corner, so X falls to ground and the OTA completes the
start from the bound. M6 on VBG is kept as a second release.

Start-up layout
---------------

The first layout of the bound and release devices failed LVS with NB and X
as one net, because X's Metal2 riser to M11's gate crossed the Metal2 that
joins M12's gates. X now turns beside M10 and rises left of M9's gate.

Error amplifier sweep of the model bench
----------------------------------------

The model's error amplifier bench first swept VFB in 0.2 mV steps. At tt and
ss_cold the sweep took about 20 s, but at ff_hot it ran for more than five
minutes without finishing, and the command was stopped. The cause inside
ngspice was not found. The sweep now takes 1 mV steps, which finish in 15 s
at ff_hot and still give at least five points across the input span that 0 to
10 mA needs (about 6 mV at ff_hot, 11 mV at ss_cold), where the gain is
fitted.

Operating points of the block benches
-------------------------------------

The bandgap bench finds VREF at -40, 27 and 85 C at each corner. In the
planted-fault run of the divider tap, the -40 C point at the ff_hot corner
(fast devices at 3.6 V) stopped with timestep too small on a singular matrix
at an inner base node of an npn13G2, although the same point had passed
before. Every block bench that holds the bandgap now gives each node a 1 TOhm
shunt, as the dc bench already did. The bandgap bench's first noise analysis
also gave no spectrum, because the supply source it names had no AC
magnitude. The bench now sets it before the analysis.

Correlated noise of the reference and the amplifier
---------------------------------------------------

The model sums the reference's density and the amplifier's input-referred
density in power, as if they were independent. They are not, because the
amplifier's bias current IB1 comes from the bandgap core, so the core's noise
reaches VOUT through both. At tt the model is 4% below the circuit's
``.noise`` (241 against 250 uVrms), but at ss_cold it is 21% above it (232
against 192 uVrms). At 10 Hz and ss_cold the bandgap bench gives 5.1 uV/rtHz
at VREF and the amplifier bench 1.1 uV/rtHz at its input, while the circuit
gives 4.0 uV/rtHz referred to VREF, which is their difference. A variant of
the bandgap bench with the amplifier's second input on a separate 0.6 V
source moved VREF's density by less than 4%, so the amplifier's input load
is not the cause. Cancellation of the core's noise between the two paths is
the likely cause, but it was not shown directly, and the model keeps the sum
in power. The noise figures carry no limit of the model's agreement.

VREF noise filter attempts
--------------------------

Two attempts at a filter on VREF met the stretch noise row but were not
taken into the design, so their failures are recorded here in short and in
full in the attempts at the output noise row.

* An rhigh divider switched at the bottom made the shutdown operating point
  singular, because rhigh at zero current leaves its inner node floating.
  The divider is switched at the top.
* A divider of four PMOS diodes does not divide VIN at -40 C, where the
  channels carry less than the junctions, so the supply detector tripped at
  1.5 V during the supply ramp and VREFF was held 9 mV high. An rhigh divider
  with comparator hysteresis replaced it.
* ngspice's 1 TOhm node shunts, three of them on VREFF, pulled it 4.8 mV low
  at -40 C through a 1.5 GOhm pseudo-resistor. The resistor was halved.
* At the handover VREF dipped 240 mV at ff_hot, because the buffer's mirror
  kept sinking current. Its mirror node is clamped when the buffer turns off.
* The operating point of the whole regulator, found by a transient from zero,
  still stops with timestep too small in about one run in six, and a 20 ns
  step moved the stops to other points without removing them. This is not
  fixed, and it is why that filter is not in the design.
* A plain 29 pF capacitor on the string tap, the third attempt, lowered the
  noise only to 107 uVrms and slowed VREF so much that the output was still at
  1.128 V at the end of the wake run. It was removed.

Metal in the R1 path
--------------------

The wire from the core's VN port to the Q2 array carries R1's current and
lies in series with R1, about 87 ohm of metal against R1's 50 kOhm (0.17%).
It lowers the PTAT term by about 140 uV of delta VBE, so VOUT sits about
0.6 mV lower than the schematic predicts. The extraction is of capacitance
only, so the simulated figures do not show this shift. The error is small
against the 60 mV band and is left in the drawn core, and a later drawing
should route VN so that its metal lies outside R1's current path.

Filter resistor on the tap
--------------------------

The first reference filter hung its 44 MOhm resistor between the string tap
and VREF. The resistor's distributed capacitance, about 0.7 pF, charged from
both ends at wake, and the half that came through the tap's 0.65 MOhm pulled
the tap 12 mV low for about 20 us. The switch opened while the tap was still
low, and VOUT settled at 1.180 V at tt against 1.190 V. The resistor now
hangs on the buffer's output, which charges it at wake, and a switch joins
that node to the tap once the buffer is off.

Start buffer in strong inversion
--------------------------------

The first start buffer had 20u/4u inputs, which at 7 uA a side run in strong
inversion with about 50 uS of transconductance. It followed the tap with a
time constant near 1 us and lagged it by tens of millivolts for most of the
wake. The inputs are now 40u/2u, with the same gate area for offset, and the
tail about 20 uA.

Loop margin with the filtered reference
---------------------------------------

With the error amplifier's reference input on the filter's 61 pF, the phase
margin at ss_cold and 10 mA fell from 66 to 48 degrees and the crossover rose
from 1.7 to 2.6 MHz. On the string tap, whose Thevenin resistance is
0.65 MOhm, the input device's gate had followed the tail above about
400 kHz, which halved the pair's transconductance at the crossover. The same
run with the amplifier's reference input moved back to the tap gave 65
degrees. The feed-forward capacitor across the upper divider half is now
0.5 pF (18 um by 18 um) instead of 1 pF, which gives 58 degrees at ss_cold
and 70 degrees at tt.

Enable ramp stop with the filter
--------------------------------

With the filter in place, the enable ramp at tt stopped at 2.1 ms with
"timestep too small" at an npn13G2 of the extracted core, as the kick fired.
A 1 TOhm shunt on every node, as the dc bench already had, let the run
finish. Every transient bench now sets it. Each shunt takes under a
picoampere at these levels, and the final output of the typical wake moved by
0.1 mV with it.
Supply dip and fast supply ramp at no load
------------------------------------------

With EN tied to VIN, a dip to 0.9 V left ENI high, because the Schmitt input
still reads 0.9 V as a high level. No clamp was asserted, so RDY stayed near
VIN and SS stayed near 0.9 V, and the start-up did not kick on the return.
SS was already above VREF while the reference came back with its overshoot,
and VOUT rose to 1.34 V (tt) and 1.37 V (ff_hot). On a 10 us supply ramp at
ff_hot the amplifier was biased from about 1.8 V, while the reference still
overshot, and VOUT ended at 1.28 V. At no load only the divider discharges
such an overshoot. Two changes fix both cases:

* A supply monitor in the enable buffer holds ENI low below about 1.9 V
  rising and 1.65 V falling, so every clamp resets during a dip and on a
  ramp. It needs no reference and is switched off with EN.
* SS is released about 3 us after RDY, by an RC of R5 and C9, so it ramps
  from zero after the reference has settled.

Supply monitor threshold over corners
-------------------------------------

The first detector had a PMOS load with its gate on SB. Its trip points
spread from 1.50 V (ff_hot) to 2.44 V (ss_cold) falling, because the load's
current rises with the square of VIN as the detector's does, so a small
change of either threshold moves the balance point a long way. The load is
now an 8.4 MOhm rhigh resistor, whose current follows VIN linearly, and the
detector is a 0.3u/30u NMOS that trips near 1.25 V of gate drive, where its
current barely changes with temperature. On a slow supply ramp of the
enable buffer alone, ENI now rises at 1.90 V to 2.05 V and falls at 1.63 V
to 1.75 V over tt, ss_cold, ff_hot, ss_hot and ff_cold. The monitor adds
1.3 uA to the quiescent current at tt.

With the hysteresis PMOS driven from the detector node, the hysteresis fell
to about 10 mV at ff_hot, because that node moves slowly through the PMOS
threshold. The PMOS is now driven from the buffered LOW signal.

Supply monitor at the start of a fast ramp
------------------------------------------

At the start of a 10 us supply ramp the detector node D was still near zero
from its shutdown reset when the logic began to work, so the monitor read a
good supply. ENI rose at 0.66 V, the start-up kicked at 0.7 V, and the
monitor reset everything again near 1 V. The tt run stopped there with
timestep too small at an npn13G2 of the core. C5 (about 50 fF from VIN to D)
now lifts D with a fast ramp, and R4 holds it on a slow one.

Soft-start delay
----------------

The first delay held the soft-start source off by pulling SSB to VIN, and
opened R4 from PB with a switch during the delay. While the RC node passed
the inverter threshold slowly, both switches conducted at once, so current
from VIN flowed into PB and starved the bias. RDY fell, the delay restarted,
and the amplifier's bias oscillated with a period of about 3.5 us.

The second delay left R4 on PB and released the SS clamp (M29) through two
inverters, so SS started at its full rate. The wake was clean, but the loop
bench at no load found its operating point 11 mV (tt) and 148 mV (ff_hot)
above regulation, with the pass gate at VIN and a loop gain below 1 at
10 Hz. A delay twice as long gave the same result. M29's gate now sits on the
RC node itself, so the clamp lets go over about a microsecond and SS starts
with no slope, as it did before the delay. The delay then runs from RDY
until RDYS falls to M29's threshold, and it adds 2.4 us (ff_hot) to 3.2 us
(tt) to the wake.

Output noise at ss_cold with the supply monitor
-----------------------------------------------

Found in the noise runs and not fixed. With the supply monitor and the
soft-start delay, the output noise at ss_cold rose from 192 uVrms to
254 uVrms, while tt stayed at 251 uVrms and ff_hot fell to 181 uVrms. The
operating point of the noise bench at ss_cold is the same to the last digit
printed (VOUT, VREF, VBG, SS, the pass gate and the start-up node). Either
change alone gives 246 uVrms (monitor only) or 257 uVrms (delay only), and
neither adds a path from its resistors to VOUT that a hand analysis finds.
The largest contributors are the same bandgap core and OTA devices in both
runs, each about 1.5 times larger at VOUT with the change, so the transfer
from the reference to VOUT in the noise analysis has changed, not the
sources. The cause of that was not found. With the reference filter in
place the output noise at ss_cold is 51 uVrms in the .ci/run sign-off run of
commit 4a9160d, so the difference no longer decides the row, but its cause is
still not known.

Schmitt stack nodes
-------------------

With the supply monitor and the filter in place, the supply step bench at tt
and 10 mA stopped with "timestep too small" at the Schmitt trigger's stack
node PS during the wake at 2.7 V. The stack nodes carried only junction
capacitance. A wire load of 5 fF on each of PS, NS and SB, which a drawn
Schmitt trigger would have, let the run finish.

Supply step and enable ramp runs that stopped
---------------------------------------------

The first supply step bench loaded VOUT with a 10 mA current source, which
drove the output below ground before the wake, and the run at ss_cold stopped
with "timestep too small" at VOUT. The load is now a resistor that draws the
row's current at 1.2 V. The enable ramp at tt stopped the same way at an
npn13G2 of the extracted core as the kick fired, with and without node
shunts, and at 100 ns steps it stopped at ff_hot instead, also with a gmin
of 1e-10 S. Its steps are now at most 40 ns, which finished the run at every
corner. EN now starts at 0.8 V, under the Schmitt trigger's falling threshold
at every corner, so that the run is about a fifth shorter. The
divider's model bench stopped in its operating-point transient at tt once the
filter was placed between the bandgap and the amplifier there. The filter is
left out of that bench, because the divider's figures do not depend on it.

Tap spike after the filter
--------------------------

Once the error amplifier's 200 um2 input gate moved from the string tap to the
filtered VREF, the tap carried only the start buffer's input, and the enable
edge's charge reached it through the string's 0.65 MOhm with little
capacitance to absorb it. The tap then peaked at 0.73 V at ff_hot about 0.1 us
after the edge, before VBG had risen. A 1 pF MIM load on the tap, in the
filter cell, takes the place of the gate's capacitance and brings the peak to
0.60 V (tt and ss_cold) and 0.62 V (ff_hot).

Supply step through the reference
---------------------------------

A supply step of 0.9 V in 1 us moved VOUT by +325 mV and -142 mV at ss_cold.
The step entered at the reference. At tt VBG moved by only 28 mV, but the
string tap jumped by 158 mV, because the error amplifier's input devices had
their wells on VIN and coupled the step into the tap's 0.65 MOhm, and the
loop passed the tap to VOUT at twice its size. The amplifier's bias and the
gate buffer followed VIN without a visible error. The reference filter now
holds the amplifier's input on 61 pF, and the input wells sit on their tail,
so the same step moves VOUT by at most 2.4 mV up and 4.5 mV down at 10 mA
(ss_cold), which is what the loop itself lets through.

Trim write through the reference filter
---------------------------------------

A code written to the fine string moved the tap at once, but VREF followed
only through the filter's 44 MOhm and 61 pF, so the output would have taken
milliseconds to reach a new code. A small cell (``trim_rearm``) now compares
each register output with its level shifter's latch. While they disagree,
which lasts only while the latch flips, it pulls a node low that fires a
one-shot of about 0.45 us, and the one-shot empties the filter's timer. The
start buffer then charges VREF to the new tap and hands over as after a wake.
The cell draws no static current and is held off in shutdown, where ENB
presets the shifters against a register that may still hold another code.

Level shifters on a slow supply ramp
------------------------------------

A 1 ms supply ramp with EN on VIN ended with two trim bits flipped, because
ngspice at its default truncation tolerance stepped across the supply
monitor's release in 0.1 us and settled the held latches in their other
state. Resolved in fine steps, the release moves the held nodes by under
1 mV. The shifter ramp bench therefore sets ``trtol=1``. Each input device
now sits under its enable switch rather than above it, which keeps the held
nodes within a few millivolts at a 1.8 V supply where the old order moved
them by up to 30 mV.

Operating point of the trim search
----------------------------------

The trim search first took the output at code 16 from an operating point
found by a transient (``optran``). That transient ends a few tens of
microseconds after the wake, with VREF still on the filter's charge. In
runs of the search's deck at tt while it was designed, leakage on VREF
behind the 44 MOhm pulled it about 2.6 mV below the tap,
so the settled output lies 4 mV lower (1.196 V against 1.200 V at 5 mA), and
the first point of every DC sweep carried the transient's state, up to 4 mV
away from the next point. The search now reaches its point by load steps
from no load, where Newton's method finds the settled state, and code 16 was
centred on that state by lengthening the lower trim piece (RTA, 22.84 um)
and shortening the upper one (RTB, 0.5 um, the kit's shortest). This leakage
is also a likely cause of the output's slow drift after a wake, which was
first put down to the soft-start. At light load the swept output also
depends on the sweep's direction by up to 4 mV (tt, 0 and 2.5 mA), which was
not isolated. The trim sweep runs upward from no load, as after a wake.

Register bench run time
-----------------------

The first gate-level register bench took 146 s of CPU, because a transient
step of 20 ps also capped the largest step. With a step of 1 ns it takes
about 24 s at each corner.

Trim bench operating point
--------------------------

The first trim bench spent about three minutes at ss_cold on its operating
point alone, before the enable edge, because with EN low the register's cells
sit at a supply of almost 0 V, and Newton's method and its gmin and source
stepping crawl through their floating nodes. A 1 us transient with the
sources held (``optran``) finds the same shutdown state in about 10 s.

Trim point and the load span
----------------------------

The trim search first chose the code that put VOUT nearest 1.200 V at 5 mA.
The output then spans about -6 mV to +21 mV about that point over 0 to
10 mA at tt, and in 5 of the 28 samples that a run of ``make
trim-mismatch`` on commit be728a9 finished at tt before it was stopped, the
no-load output reached 1.2251 V to 1.2262 V, above the trimmed limit of
1.225 V. The search now reads the output at 0, 2.5, 5, 7.5 and
10 mA at code 16 and chooses the code that centres that span on 1.200 V,
about four codes below code 16 at tt.

Sign-off run with the trimmed core
----------------------------------

The ``.ci/run`` of commit cb0e18a, the first with the trimmed core, met every
trim, shifter, register, logic and flow row, but the operating-point
transients of the loop, PSRR and bandgap loop benches at ff_hot stopped on
"timestep too small" or a singular matrix at inner nodes of npn13G2 units of
the extracted core, as did the model's divider bench at ff_hot and 7 of the
60 dc mismatch samples at ff_hot, so their rows were not measured. The loop,
PSRR and bandgap loop benches now give every node the 1 Tohm shunt that the
other benches carry, and then finish at ff_hot (phase margin 76 deg at 10 mA,
PSRR 66 dB at 1 kHz, bandgap loop 67 deg in ``signoff sim`` runs). The divider
bench and the dc samples already carry the shunt, and their stops are not
resolved yet. The same run took over an hour on 8 cores, against the 30
minutes that CI aims at, because each dc run now takes about 60 s.

Shorted dummy npn units
-----------------------

The 104 dummy npn13G2 units drawn around the Q1 and Q2 array have collector,
base, emitter and substrate on VSS. The schematic has no such device, and LVS
matches because netgen ignores a device whose terminals are all one net, but
the extracted netlist kept them. In the dc samples that stopped at ff_hot in
the ``.ci/run`` of commit cb0e18a, ngspice first reported singular pivots at
the dummies' inner emitter, base and collector nodes. With the dummies taken
out of copies of those netlists, all six stopped runs that were tried (five
dc samples and the model's divider bench at ff_hot) and the enable ramp at
ss_cold ran to the end. A dummy with every terminal on one net carries no
current in any analysis, so the simulation netlist of the extracted core now
leaves out every npn13G2 whose four terminals are one net
(``layout/pex_selft.py``); the layout keeps the dummies.

Steps of the operating-point transient
--------------------------------------

Without the dummies, 2 of the 30 dc samples at ff_hot and 3.6 V (samples 11
and 28 of a ``signoff sim`` run of the dc bench on commit c05c783 with the
change above) still stopped in the operating-point transient with "timestep
too small". The stops depend on the step: with steps of at most 200 ns,
14 of the same 30 stopped; with 50 ns, 2; with 20 ns, none (runs of copies of
the 30 decks). The dc, loop, PSRR, noise, bandgap loop and model benches now
take steps of at most 20 ns. A plain transient of the same decks with Gear
integration and the supply ramped by a source did not stop at 200 ns on
sample 5, where the operating-point transient did, and stopped with
trapezoidal integration, which suggests that ngspice's operating-point
transient does not use the configuration's Gear method; that was not
checked in ngspice's source. A plain transient with Gear integration in
place of the operating-point transient was tried for the dc bench and
stopped in 2 of the 6 runs at tt, each as EN crossed the supply monitor's
threshold during the supply ramp, with the core's npn13G2 units the
"trouble" (design review, finding 43).

The same trials showed that the dc bench's figures depend on the length of
its operating-point transient: with 50 us in place of 100 us, the output at
10 mA read 6 mV higher in samples 1 and 11 at ff_hot and at no load 0.3 mV
lower, while the step (20 ns or 50 ns) changed it by under 0.05 mV. Some
node of the regulator therefore keeps the transient's state through the DC
sweep, which fits the slow drift after a wake (design review, finding 44).
It is not found yet; the bench keeps 100 us.

One thread for each simulation
------------------------------

ngspice evaluated its devices on two threads unless told otherwise, so the
eight parallel runs of a sign-off ran sixteen threads on eight cores. Every
configuration now sets ``num_threads=1`` through its ``[spice] init``. A dc
run at tt on one thread took 36 s of CPU against 67 s on two threads
(elapsed 36 s against 34 s, single runs of one deck).

Starting guesses in place of the operating-point transient
----------------------------------------------------------

The dc bench spends almost all of its time in the 100 us operating-point
transient, and 180 of its 198 runs are mismatch samples, so a faster way to
the operating point was tried on copies of its decks. With ``.nodeset``
guesses for every named net of the instance, taken from the state that a
100 us transient reached at tt, 27 C and 3.6 V, Newton's method converged in
47 iterations (2.5 s against about 80 s), and the sweep gave the output at
7.5, 5, 2.5 and 0 mA of the ``.ci/run`` of commit cb0e18a to within 0.1 uV.
At 10 mA it read 1.19447 V against 1.19830 V there: the first point of a
sweep that follows the operating-point transient still carries part of the
transient's state, which also made that sweep's output rise from 7.5 to
10 mA. With guesses for only the 53 nets that hold a state, Newton's method
failed, and ngspice's gmin stepping then settled with a trim level shifter
balanced half-way (SEL0 and SEL4 both at 3.16 V), a wrong state that gave a
plausible output. With guesses for 793 nets, the core's named nets included,
every run at 27 C and 85 C at the three corners and both supplies converged
directly (46 to 61 iterations) with code 16 held, but at -40 C only the run
whose own state gave the guesses did; the other five fell back to the
transient after 13 000 iterations (130 s to 180 s), and their output at
10 mA then depended on the guesses by up to 4.6 mV. A third of the dc runs
are at -40 C (ss_cold's samples), so the guesses were not adopted.

Second sign-off run with the trimmed core
-----------------------------------------

The ``.ci/run`` of commit d4b2fa2 (the dummies left out, operating-point
transients in 20 ns steps, one thread for each run) measured every row that
the run of commit cb0e18a had lost: the dc samples at ff_hot, the loop, PSRR
and bandgap loop benches and the model at ff_hot. It lost six other runs to
the same "timestep too small" at the core's npn13G2 units instead: the
idle bench at tt (at the first time point of its operating point), the
enable ramp at ff_hot (1.419 ms, with EN at 2.22 V), the 1 ms supply ramp
at ss_cold (0.699 ms, VIN at 1.886 V, as the supply monitor's output rose),
dc sample 6 at tt and 2.7 V, and the trim search at ss_cold and in sample 4
at tt (both in operating-point transients). Its spec check took 4745 s on
8 cores while other simulations ran beside it. A waveform dump of the supply
ramp up to its stop shows every node of the core within a microvolt of
zero, the core held off by ENB, while the supply monitor's output rose
through 0.84 V: the stop comes as the start-up begins, before any current
flows in the core (design review, finding 43).

Which runs stop follows small changes of the deck: the same supply ramp
deck ran past the stop when only its stop time (0.72 ms), the node shunt
(1e10 ohm), gmin (1e-10 S) or the npn units' self-heating was changed, and
stopped at the same instant with a longer output list; the dc decks stopped
in 0, 2 and 14 of 30 samples at steps of 20, 50 and 200 ns. With
self-heating on in every npn unit (selft=1), all ten dc samples at ff_hot
that finished before the trial was ended stopped in the operating-point
transient, so the units' thermal network is not the way out. The cause is
not found; the pending list names the rows it leaves unmeasured.

Trim search check off by three codes in two samples
---------------------------------------------------

In the trim search's 10 samples at tt of the ``.ci/run`` of commit d4b2fa2,
the verifying run at the chosen code read 7.3 mV (sample 3) and 6.5 mV
(sample 8) above the output that the search had predicted for that code,
about three steps, where the other seven samples that finished agreed
within 0.08 mV. Both samples still met the trimmed rows (1.192 V to 1.215 V
over 0 to 10 mA). The verifying run starts from its own operating-point
transient, and this is the size of the transient-state offsets found in the
dc bench, but the cause was not checked.

Model bench after the dc bench's new table
------------------------------------------

The ``.ci/run`` of commit 0b5f7fe failed its spec check: the model bench
still read the dc bench's load column as ``i-sweep``, which the dc bench had
renamed ``iload`` when it began to drop its lead point (commit bf3f006), so
both model rows went unmeasured and the planted fault ``fault_divider_tap``
could catch nothing. The model bench reads ``iload`` now, and a table with
the old name fails its test.

Read against the dc bench's true operating point at 10 mA, the model then
missed the circuit by 4.7 mV at tt and 7.2 mV at ss_cold (``signoff sim`` of
the model bench on commit 0b5f7fe with that fix), where it had agreed within
0.7 mV with the lead point that still carried the transient's state. The
next two notes give the causes.

Node shunts and the reference filter
------------------------------------

Every bench gives each node a 1 Tohm shunt (``option rshunt=1e12``) against
floating inner nodes. In a dc analysis those shunts draw current through the
reference filter's 39 Mohm of rhigh from the filter's 30 nodes and the inner
nodes of its capacitors and resistors. At ss_cold the dc solution of the
model's bandgap bench held VREF 3.9 mV below the tap (0.6020 V against
0.6059 V); with 1000 Tohm shunts (``rshunt=1e15``) the two lay within
1.3 uV (0.6060883 V and 0.6060895 V). A probe in series with the filter's
last resistor read 28 pA into VREF. Through the divider, the dc bench's
output at ss_cold then lies about twice that drop low, some 7.8 mV (inferred
from the drop), and the trim search carries the same bias. In a transient of
a few milliseconds the same currents move VREF by microvolts only.

A weaker shunt is not free. With 1000 Tohm both dc runs at tt and 85 C
stopped in the operating-point transient with "timestep too small" at a Q2
unit, and with 100 Tohm the one at 2.7 V did too. With 10 Tohm the six dc
runs at tt all ran (``signoff sim`` of the dc bench at tt), reading 0.5 mV to
0.6 mV below the 1000 Tohm figures at -40 C and 27 C, but at ff_hot both
runs at 85 C and 8 of 20 mismatch samples stopped in the same way, and the
trim check's sweep at 85 C stopped at ff_hot. So every bench keeps 1 Tohm,
and the dc rows carry the bias: vout_low reads low by up to about 8 mV,
which is the safe side, and vout_high also reads low by as much, which is
not. At tt and 10 Tohm, the dc bench gave 1.1962 V to 1.2018 V at 10 mA and
at most 1.2274 V at no load (tt, 85 C, 2.7 V). The cause of the stops with a
weak shunt was not found.

The model's bandgap bench now takes VREF at each temperature from a dc point
that follows a lead point with 1 mA more load, as the dc bench does, in
place of the operating-point transient's end, which left VREF 0.77 mV below
its settled value at ss_cold. Both then see the shunts' bias alike, and the
model met the circuit within 0.88 mV at tt, 0.62 mV at ss_cold and 0.86 mV
at ff_hot (``signoff sim`` of the model bench at each corner, on the
netlist of the next note).

Floating resistor bodies
------------------------

Magic extracts the body of each rhigh resistor as a net of its own that no
device touches: its capacitance to the substrate, to the metal above and to
its own heads sits on that net, and the sign-off gives it a 1e15 ohm path to
ground. The drawn core has 98 such nets (read from Magic's ``.ext`` records,
which name each resistor's body and heads). Without the node shunt, the idle
bench's operating point was singular at one of them and stopped at its first
time point (tt, commit 0b5f7fe), so the idle bench now shunts its nodes like
the others. With copies of the netlist in which those nets were joined to
VSS, the three runs that had stopped with "timestep too small" at the core's
npn units as the start began ran to the end: the 1 ms supply ramp at ss_cold,
the enable ramp at ff_hot and the idle bench at tt without its shunt. The
supply ramp and the enable ramp also ran to the end with the schematic core. A body is the resistor
itself, so the simulation netlist of the drawn core now gives half of each
body's capacitance to each terminal of its resistor, and the body net goes
(``layout/pex_selft.py``). With that netlist the supply ramp at ss_cold, the
enable ramp at ff_hot and the idle bench at tt (with its shunt) ran to the
end in ``signoff sim`` runs of each bench at that corner. Which resistor owns
a body comes from the ``.ext`` records, matched to the netlist's resistors by
size and by the names of their heads; a first cut that guessed the owner
from the body's largest capacitances put 7 of the 98 bodies on a neighbour's
terminals, checked against those records. The whole run that followed still
stopped in three other runs (next but one note), so the floating bodies are
not the whole cause of the stops.

Before this was found, the supply ramp's stop was tried against other
settings in copies of its deck: with ``itl4=100``, with ``abstol=1e-10`` and
with trapezoidal integration it stopped at the same instant (0.6988 ms), and
with ``gmin=1e-14`` or ``chgtol=1e-12`` it ran on, which says little, as the
stops shift with small changes. The waveforms up to the stop show the supply
monitor's output rising through 0.84 V and ENI about to rise.

Trimmed output over temperature
-------------------------------

The trim check swept the trimmed output over load at the corner's own
temperature only. It now sweeps it at the corner's supply at -40 C, 27 C and
85 C, each sweep from its own operating-point transient and led by a point at
12.5 mA that is dropped; the search and the verifying run reach 5 mA by the
same load steps down from 12.5 mA. One sweep nested over temperature in
1 C steps from a single transient was tried in place of the three at
ff_hot, but Newton's method failed on steps back from 10 mA to no load and
ngspice fell back to a new operating-point transient each time; after four
minutes and four such fallbacks it was stopped. Its
operating-point transients take steps
of at most 20 ns over 100 us, as in the dc bench; with 50 ns steps over
30 us, 9 of 90 samples of the trim record had stopped in them.

Third sign-off run with the trimmed core
----------------------------------------

The ``.ci/run`` of commit ec08397 (clean clone, empty HOME, nothing else
running) took 58 minutes on 8 cores: 2428 s for the spec check and 855 s
for the planted faults, all three of which were caught. 52 of its 56 rows
were measured and met, among them every trimmed row at -40, 27 and 85 C at
each corner and in the 10 samples at tt (1.1830 V to 1.2191 V), the
quiescent current, both supply ramps at every corner and the model's
agreement (0.88 mV at worst). Three runs stopped with "timestep too small"
at the drawn core's npn13G2 units, where none had stopped in the run of
commit d4b2fa2: dc sample 30 at ff_hot and 3.6 V in its operating-point
transient, the slow supply ramp with EN on VIN at tt (0.574 ms, VIN at
1.894 V) and the enable ramp at tt (1.262 ms, EN at 2.061 V). In both ramps
the last points show the supply monitor or the Schmitt trigger switching and
ENI pulled a few tens of microvolts below ground just before it rises, as in
the stops of the earlier runs: the stop comes with the internal enable's
edge, which releases the core's clamps and starts it. The pending list
names the four rows these runs leave unmeasured. The run ended SIGNOFF FAIL
because those rows were not yet listed; the drawn cells' own configurations
were not reached.

Capacitance on the supply monitor's nodes
-----------------------------------------

The enable buffer's schematic gives its supply monitor's output OK, the
inverted LOW that feeds its hysteresis back through M16, and the node NP
between M9 and M13 no load beyond the devices' own capacitance, and the
schematic netlists carry no junction capacitance. In copies of the three
runs that stopped in the ``.ci/run`` of commit ec08397, a 10 fF wire load on
each of OK, LOW and NP let all three run to the end: the slow supply ramp at
tt (1.1995 V at 1.1 ms), the enable ramp at tt and dc sample 30 at ff_hot
and 3.6 V, while the unchanged copies stopped at the same instants as in the
run. As a control, 10 fF on an unrelated node of the error amplifier let the
supply ramp finish but not the enable ramp, so a small change alone can move
a stop. With the three loads drawn into a copy of the enable buffer's
schematic (``cparasitic`` of 10 fF on OK, LOW and NP, beside its other wire
loads), ``signoff sim`` of the benches that had lost runs met every row: the
slow supply ramp at tt (1.1995 V), the enable ramp at tt (no restart), and
all 66 dc runs at ff_hot, the 60 mismatch samples among them; the wake at tt
took 10.042 us, as before. That is a likely mend, not a proven one, and it is
not in the design yet: it changes every transient, so it goes in with the
next whole sign-off run.

Flow under a parallel make
--------------------------

``make -j4 netlists layout`` on a new checkout failed in the register's flow
with "No rule to make target ... 2_1_floorplan.sdc", because make's job
server passes into the stock flow's own make. ``make flow`` alone, or the
sequential ``make`` that ``.ci/run`` uses, builds it (48 s). The flow is left
as it is; build it without ``-j``.

Trim write after the handover
-----------------------------

A code written after the start buffer had handed over threw VOUT 40 mV to
95 mV high for a few microseconds at 10 mA, above 1.26 V in 8 of the 12 runs
of the ``trim_late`` bench on commit 4cb78c1 (codes 15 and 31, written 60 us
after the enable or from the settled state, three corners), up to 1.294 V at
ff_hot. The trim bench had written the code 24 us after the enable, while
the buffer still ran, so it never saw this.

The waveforms at tt (code 15 written 60 us after the enable) show two kicks
on the tap, which has only the string's 0.65 MOhm and about 1.2 pF. While
all five bits flip, the selector's rising gates lead its falling ones and
lift the tap by up to 40 mV (0.645 V peak in a copy with the filter's REARM
input tied low, so that nothing else moved). REARM then empties the timer,
OFF falls and the buffer's tail node jumps from 0.91 V to 1.6 V. M7 is
already off by then, so the tail's jump reaches the tap through the 80 um2
gate of the input device M2, and the tap rises to 0.70 V and takes about
1 us (tt) to 1.7 us (ss_cold) per time constant to come back. Meanwhile
BYP had closed within 30 ns, and the buffer copied the disturbed tap onto
VREF, which the loop doubled at VOUT. With the buffer off the tail leaks
down through the input pair, from 1.04 V just after the handover to 0.91 V
at 60 us and 0.75 V at 1 ms (tt), so the kick grew with the time since the
handover.

The fix keeps VREF away from the tap while the tap recovers. A node HOLD in
the reference filter follows OFF up at once through M20 and falls over about
6 us through the weak M21 once OFF is low, and M19 holds BYP low while HOLD
is high. At a wake OFF has never been high, so HOLD stays at zero and the
bypass closes from the start as before, and ENB empties HOLD in shutdown
(M22). The re-arm one-shot now lasts about 5 us (two 1.35 pF units and a
0.3u/60u sink) and keeps the timer empty meanwhile, so the bypass stays
closed for 8 us or more after the hold. In ``signoff sim`` of the
``trim_late`` bench with the hold, at all three corners, the bypass closed
6.5 us (ff_hot) to 7.6 us (ss_cold) after the write, the highest output was
1.2398 V (ff_hot, code 31), the glitch 0.27 mV to 0.63 mV and the settling
at most 10.5 us (ss_cold, code 31). A first cut that held the bypass with
REARM itself worked as well, but it would also have held the bypass open at
a wake whose shifters flip to a register that was still locked from before
the enable, and delayed that wake by the hold.

Node shunts in the dc points
----------------------------

The model met the dc bench within 0.9 mV because both read the output with
the same bias: in their dc points the 1 Tohm node shunts held VREF up to
3.9 mV below the tap (earlier note, "Node shunts and the reference
filter"). With the dc bench's points free of the bias (commit dab6413), the
whole circuit gave 1.1998 V at tt, 1.1973 V at ss_cold and 1.2059 V at
ff_hot at 10 mA, and the model, which still took VREF with the bias, missed
it by 4.69 mV, 7.47 mV and 2.80 mV, over the 5 mV of the specification at
ss_cold (``signoff sim`` of the model bench at the three corners).

The shunts cannot simply be weakened, because the operating-point transient
needs them: a copy of the dc bench with 1000 Tohm shunts from the start
stopped with "timestep too small" in 4 of its 18 runs over the corners'
supplies and temperatures (tt at 85 C, ff_hot at 3.6 V and 27 C or 85 C).
ngspice applies a changed ``rshunt`` at once, though, and a dc sweep can be
stopped after a point and resumed. Every dc sweep that follows an
operating-point transient (the dc bench, the model's bandgap bench, the trim
search and its check) now leads with two points that it drops, the first
the transient's state and the second a Newton solution with the 1 Tohm
shunts, and then resumes with 1000 Tohm shunts, so its other points are
Newton solutions without the bias. A first cut resumed right after the
transient's state, and in the ``.ci/run`` of commit 99dde57 Newton's method
failed from that state in trim sample 8 at tt (27 C sweep), and the
transient that ngspice then fell back on, with the weak shunts, stopped.
With the second lead point that sample ran through (``signoff sim`` of the
trim search with 10 samples at tt). At ss_cold and 10 mA that point lay
within 0.11 mV at the output of a sweep that followed a second transient
with 1000 Tohm shunts (1.19725 V against 1.19714 V), which is the
tolerance of Newton's method at a reltol of 1e-4. With the model's VREF
taken the same way the model met the circuit within 0.72 mV (ss_cold) to
0.95 mV (tt), and the trim search's verifying run met its prediction within
0.09 mV in its nominal run at each corner. Code 16 now
gives 1.2053 V at 5 mA, 3.3 V and 27 C at tt, where the biased search had
read 1.200 V, so the trim search chooses codes 10 and 11 at the three
corners in place of 16.

Bandgap loop at the transient's end state
-----------------------------------------

The bandgap loop bench took its AC operating point from the
operating-point transient, whose end state ngspice keeps as the operating
point. At that state the loop read 70.9 deg at tt. At the point that
Newton's method with gmin stepping converges it reads 46.4 deg at tt, 47.2 deg at ss_cold and
47.1 deg at ff_hot (unity gain at 211 kHz to 322 kHz), and 50.2 deg to
51.1 deg with the core's schematic in place of its extraction (the OTA's own
configuration). The output noise moved the same way, from 62 uVrms to
49.9 uVrms at tt. In copies of the loop and PSRR benches run from converged
points (with the shifters half-way, see below) the regulation loop's margin
and the PSRR at tt and ss_cold moved by under 1 deg and 0.2 dB. The cause
inside ngspice was not found.
The bandgap loop and noise benches now find a converged operating point
and no longer fall back on a transient. The bandgap loop's 46.4 deg leaves
1.4 deg to the limit, and no circuit change was made for it here.

The first converged noise runs at tt and ss_cold settled every trim level
shifter half-way (SEL and SELN both at 2.9 V at tt), because with both
inputs of a bit low a shifter holds either state, and gmin stepping found
the balanced one, as it had in the dc bench (earlier note, "Starting
guesses in place of the operating-point transient"). ``.nodeset`` values
on the latch nodes did not hold through the gmin stepping. The noise bench
now drives the register's outputs at code 16 from 1.2 V through 1 kohm, so
each shifter has one state.

Braced differences in a B-source
--------------------------------

The first cut of the ``trim_late`` bench drove TRIMN4 with
``v(vout) * {1 - bit4} * v(nwrite)``, and before the write its output sat
12 mV low at tt with REARM held high. ngspice pastes a braced expression
into a B-source's expression without parentheses, so the line read
``v(vout) * 1 - bit4 * v(nwrite)`` and held TRIMN4 at VOUT beside TRIM4,
which set both of bit 4's latch outputs high. The bench writes
``(1 - {bit4})`` now.
