Output noise (stretch row)
==========================

The reference sets the output noise. In the model bench of commit 40a06a1 it
gives 238 of the 250 uVrms at VOUT at tt, against 25 uVrms from the error
amplifier and 27 uVrms from the divider. Its density at the string tap is
6 uV/rtHz at 10 Hz with a flicker corner near 1 kHz and 0.38 uV/rtHz above,
and the loop passes it to VOUT with a gain of 2. The noise filter
(``vref_filter``) of the two attempts below sits between the bandgap's tap
(VREF) and the error amplifier's reference input, which takes the filtered
node (VREFF). It was designed after the review of a first proposal, whose
findings are in the design review (section VREF noise filter).

The filter of the first two attempts exists only on their commits (0ffd8c6
and 9d1107c, kept in the history by a merge that took none of their files),
for the reasons under the outcome of the first three attempts. A third attempt
with a plain capacitor on the tap is described after them. The fourth attempt,
a passive rhigh and MIM filter with a buffered start, meets the row and is in
the design.

Filter
------

A single sg13_hv_nmos (M1, 0.5u/2u) in weak inversion joins VREF to VREFF,
with 20 pF of MIM from VREFF to VSS. M1's gate (NG) comes from a replica
(M2, ten units of M1) that carries 0.5 nA from the error amplifier's NB bias,
so M1 stays near 0.5 GOhm at every corner and the pole lies near 15 Hz. The
filter passes VREF to VREFF with no DC error other than the replica current
into the tap. Right after the handover below, VREFF holds the buffer's offset
(about +1 mV at ff_hot) and the switch's charge, which decay through M1 with a
time constant near 10 ms.

A pseudo-resistor of that value and 20 pF would take tens of milliseconds to
charge, so at wake a buffer drives VREFF instead. It is a five-transistor
follower (8 uA tail) whose output (BUF) reaches VREFF through the switch M15.
A handover delay then opens M15, turns the buffer off and ties BUF to VREF
through M17, so M15 is left with no voltage across it and its leakage is
negligible. M16, a half-size dummy on VREFF, takes back M15's channel charge.

The delay (CD, 1 pF) is charged from PB only while VIN is above about 2.4 V,
which a comparator of VIN/4 (an rhigh divider, switched off at its top in
shutdown) against VREF detects. The comparator has about 70 mV of hysteresis
at VIN. Two inverters of different thresholds read CD. The lower one ends a
precharge of NG (30 times the replica current) first, so that NG has settled
when the higher one opens M15 and turns the buffer off. The same supply signal (VLOW) holds the
error amplifier's soft-start at VSS, so that the soft-start begins only where
the buffer has headroom. In shutdown BUF is clamped to VSS, which empties
VREFF through M15, and every bias node is clamped.

The error amplifier's three input devices now have their wells on the tail.
With the wells on VIN, their gate-to-well capacitance would couple VIN into
the high-impedance VREFF.

======  =========  ===================================================
Port    Direction  Description
======  =========  ===================================================
VIN     supply     input supply
VSS     supply     ground
ENI     input      enable
ENB     input      enable, complement
NB      input      the error amplifier's NMOS bias gate
PB      input      the error amplifier's PMOS bias gate
VREF    input      bandgap tap
VREFF   output     filtered reference to the error amplifier
VLOW    output     high while VIN is below about 2.4 V or in shutdown
======  =========  ===================================================

Attempt 1
---------

The filter as described, but with a divider of four equal PMOS diodes in place
of the rhigh divider and a comparator without hysteresis, on commit 0ffd8c6.
``signoff sim signoff/potra.toml BENCH --samples 0`` for each bench gave an
output noise of 51.6 uVrms at tt, 45.2 uVrms at ss_cold and 57.1 uVrms at
ff_hot, and the model bench predicted 43.2 and 60.2 uVrms at ss_cold and
ff_hot. Two faults remained.

* The diodes do not divide VIN at -40 C, where their channels carry less than
  their junctions. The divider's tap stayed near 0.62 V from VIN = 1.5 V up, so
  the handover came at 1.5 V during the 1 ms supply ramp, where the buffer had
  no headroom, and VREFF was held 9 mV high. The ramp bench ended at 1.2055 V
  at ss_cold against 1.1873 V before the filter.
* Three of the 24 runs that find their operating point by a transient (loop at
  ss_cold and 10 mA, dc at ss_cold, 27 C and 2.7 V and at ff_hot, 27 C and
  3.6 V) and the model bench at tt stopped with timestep too small, so their
  rows were not measured.

Attempt 2
---------

The divider became four rhigh units switched at the top, and the comparator's
weak sink is now dropped once VIN is high, on commit 9d1107c. The output noise
is met at every corner, and every row that was measured is met. The design is
still not clean, for two reasons.

* The operating-point transient of the whole regulator still stops with
  timestep too small in some runs, with a singular matrix at the inner nodes
  of the extracted core's npn13G2. On commit 9d1107c four of the 18 dc runs and
  the psrr run at ss_cold stopped. At 20 ns steps the psrr and loop runs all
  finished, but two other dc runs (tt, 85 C, 2.7 V and ff_hot, -40 C, 2.7 V)
  stopped, so the shorter step was not kept (commit eb5c060 goes back to
  50 ns). A run that stops gives its row no figure, which fails the sign-off.
* The regulation loop's phase margin at 10 mA fell from 66 to 48.5 degrees at
  ss_cold (75 to 65 degrees at tt), and its unity-gain frequency rose from 1.7
  to 2.6 MHz there. The likely cause is that the amplifier's reference input
  now sits on 20 pF, where the string tap it sat on before let it follow the
  tail at the crossover. The row's 45 degrees is still met, with little margin
  for mismatch.

The table gives every row at the three corners before the filter (commit
40a06a1, ``signoff sim signoff/potra.toml BENCH --samples 0`` on a copy of
that commit) and after it (attempt 2). In attempt 2 the benches with a
transient from the enable edge or the supply ramp ran on commit 9d1107c, or
on d8b0d39, whose circuit and transient benches are the same. The benches that
find their operating point by a transient (dc, loop, psrr, noise,
bandgap_loop, model) ran on d8b0d39, and dc and psrr also on 9d1107c. Each
ran as ``signoff sim signoff/potra.toml BENCH --samples 0``. The dc rows take
the worst of six supply and temperature points. Some points stopped in each of
the two dc runs of attempt 2, but never the same point in both, so every point
has a figure from one run or the other. The model bench predicts 50.9, 43.2 and 60.7 uVrms
of output noise at tt, ss_cold and ff_hot, within 4% of the circuit, with the
filtered reference's share at 34, 22 and 48 uVrms.

==========================  =============  =========  =======  ======  ==============  =======  ==============
Row                         Limit          Before tt  ss_cold  ff_hot  After tt        ss_cold  ff_hot
==========================  =============  =========  =======  ======  ==============  =======  ==============
output_noise (uVrms)        at most 80     250        192      234     50.7            44.8     61.4
regulation (V)              1.14 to 1.26   1.190      1.187    1.196   1.191           1.188    1.198
vout_low (V)                at least 1.14  1.187      1.187    1.189   1.186           1.186    1.189
vout_high (V)               at most 1.26   1.217      1.219    1.219   1.216           1.218    1.219
wake_time (us)              at most 50     6.18       12.10    3.33    6.39            11.58    3.43
start_ramp (V)              1.14 to 1.26   1.190      1.187    1.196   1.191           1.188    1.199
undershoot (mV)             at most 60     22.3       20.7     34.1    22.4            20.7     25.0
phase_margin (deg)          at least 45    74.9       66.4     77.8    65.2            48.5     79.9
bandgap_phase_margin (deg)  at least 45    69.5       67.0     67.4    68.1            65.3     70.0
psrr_1k (dB)                at least 40    53.4       49.0     57.9    57.7            53.0     61.0
quiescent_current (uA)      at most 80     72.1       n/a      n/a     74.5            n/a      n/a
shutdown_current (uA)       at most 1      n/a        n/a      0.032   n/a             n/a      0.033
model_agreement (mV)        at most 5      0.86       0.60     0.86    0.93            0.73     0.90
model_regulation (V)        1.14 to 1.26   1.191      1.188    1.197   1.191           1.188    1.199
wake_peak (V)               at most 1.26   1.192      1.188    1.218   1.195           1.189    1.208
rewake_peak (V)             at most 1.26   1.211      1.207    1.231   1.213           1.208    1.224
rewake_load_time (us)       at most 50     n/a        n/a      n/a     6.67            11.78    3.47
rewake_load_peak (V)        at most 1.26   n/a        n/a      n/a     1.195           1.189    1.208
kick_release (mV)           -100 to 100    35.6       30.9     34.3    35.6            30.9     34.3
enable_ramp (count)         at most 0      0          0        0       0               0        0
kick_dip (mV)               at least -300  -114       -100     -121    -71             -67      -72
wake_inrush (mA)            at most 80     37.3       22.1     72.6    40.9            23.7     76.3
==========================  =============  =========  =======  ======  ==============  =======  ==============

The cases of the filter's review were run as follows. A re-enable into
120 ohm after a 2 us enable low pulse is the own row ``rewake_load`` (bench
``benches/rewake_load.sp``), and VREFF restarts from VSS because the pulse
clears the delay. The 1 ms supply ramp ends at 1.188 V at ss_cold, with the
handover at VIN near 2.4 V. Leakage at ff_hot moves VREFF by -0.93 mV from VREF
at 85 C and 2.7 V in the dc bench's operating points, where ngspice's 1 TOhm
shunt on every node (three of them on VREFF, two inside the MIM models) is the
largest load. PSRR at 1 kHz rose at every corner, to 53.0 dB at ss_cold.

The mismatch rows were run with 10 samples in place of the configured 30, by
``signoff sim signoff/potra.toml dc --corner CORNER --samples 10`` on commit
eb5c060, and ``wake_time_mismatch`` with its 10 samples at tt by ``signoff sim
signoff/potra.toml wake --corner tt`` on d8b0d39.

=======  ======  ===============================  ===============================
Corner   Supply  vout_low, mean less 3 sigma       vout_high, mean plus 3 sigma
=======  ======  ===============================  ===============================
ff_hot   2.7 V   1.177 V (sigma 6.5 mV)           1.239 V (sigma 6.4 mV)
ff_hot   3.6 V   met, sigma 6.4 mV                met, sigma 6.3 mV
ss_cold  2.7 V   not measured, sample 2 stopped   not measured, sample 2 stopped
ss_cold  3.6 V   met, sigma 6.1 mV                met, sigma 5.8 mV
tt       2.7 V   not measured, 4 samples stopped  not measured, 4 samples stopped
tt       3.6 V   met, sigma 6.2 mV                met, sigma 6.0 mV
=======  ======  ===============================  ===============================

``wake_time_mismatch`` gave 6.95 us at worst (tt, sample 2) against 50 us.
Before the filter the CI run of commit 8247c9c gave 1.169 V (ss_cold, 2.7 V)
and 1.244 V (ff_hot, 2.7 V) over 30 samples. In the runs of eb5c060 three of
the six nominal dc points at tt and one at ff_hot stopped, the same four points
as in the run of 9d1107c, whose circuit is the same. The stops therefore follow
from the circuit and the corner, not from chance.

Not run: the mismatch rows with 30 samples, the planted faults, the
configurations of the three drawn cells (their benches now include the
filter's netlist), ``signoff run`` as a whole, ``make crossings`` and
``make mismatch-split``.

Attempt 3
---------

The third attempt drops the active filter and puts a plain capacitor on the
string tap, so the bandgap's own string resistance (about 0.65 MOhm at the tap,
estimated from its 43 units) forms the filter and nothing switches at wake.
Four MIM units of 70 um by 70 um (about 29 pF) were placed from VREF to VSS in
the top level, on a copy of commit bf012cd, and ``signoff sim
signoff/potra.toml noise --corner tt`` and ``signoff sim signoff/potra.toml
wake --corner tt --samples 0`` were run. The output noise fell to 107 uVrms at
tt, still above 80 uVrms, because the pole near 8 kHz leaves the reference's
flicker below 1 kHz untouched. The same capacitor slows VREF to an estimated
time constant near 20 us, so the output was still at 1.128 V at the end of the
71 us wake run, and ``regulation`` and ``wake_time`` were missed at tt. A
larger capacitor would lower the noise further and slow the wake more, so a
passive filter on the tap cannot meet both rows.

Outcome of the first three attempts
-----------------------------------

The filter meets the stretch row at every corner, but it is not taken into
the design. With it, the operating point of the whole regulator, which every
dc, loop, psrr, noise and model run finds by a transient from zero, stops with
timestep too small in about one run in six, on a singular matrix at inner
nodes of the extracted core's npn13G2. A stopped run gives its row no figure,
so the sign-off would fail at those points, and the 30-sample mismatch rows
could not be measured at tt and ss_cold at 2.7 V. The phase margin at
ss_cold and 10 mA also fell from 66 to 48.5 degrees, against 45.

The passive filter of attempt 3 cannot meet the row without breaking the wake
rows. The row therefore stays in the pending list, printed as missed with the
landed design's figure (250 uVrms at tt in the CI run of 1f0853f). The best
figure of the three attempts is 50.7 uVrms at tt (attempt 2), on a design
that is not landed. A filter that could land needs an operating point that
converges in every run (for example a start-up path for the filter that does
not depend on the wake sequence inside the transient) and the phase margin
back above 60 degrees at ss_cold.

Attempt 4
---------

The fourth attempt follows the plan's passive direction with a buffered
start, and it is in the design (``reference_filter``). A series rhigh resistor
of 44 MOhm (30 units of 0.5 um by 500 um) and 61 pF of MIM (45 units of 30 um
by 30 um) form a pole near 60 Hz between the string tap and the error
amplifier. At wake a five-transistor buffer charges the capacitor through a
switch across the resistor, and a timer opens the switch and then turns the
buffer off, so nothing floats and no pseudo-resistor is used. The error
amplifier's input wells sit on their tail, and the feed-forward capacitor is
0.5 pF, which brings the phase margin at ss_cold back to 58 degrees. The
proposal was reviewed before it was built (design review, section reference
filter with a start buffer).

The .ci/run sign-off run of commit 4a9160d gives an output noise of 62 uVrms
at tt, 51 uVrms at ss_cold and 71 uVrms at ff_hot from ``.noise`` on the
whole circuit with the core extracted, so the row is met at every corner. The
model bench of the same run gives 57, 52 and 65 uVrms, of which the filtered
reference gives 43, 36 and 53 uVrms (``doc/model_noise.inc``). A single
rhigh resistor was checked first in ``.noise`` and gives its thermal density
within 5% of 4kTR. Every other row of the sign-off is met in the same run,
with the phase margin at ss_cold and 10 mA at 58 degrees and PSRR at 1 kHz at
54 dB or more.

The operating points of every dc, loop, psrr, noise and model run converged
in that run, the 30-sample mismatch runs included, once the divider's model
bench was left without the filter (design notes, supply step and enable ramp
runs that stopped).
