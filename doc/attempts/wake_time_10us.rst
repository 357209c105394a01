Wake-up within 10 us (stretch row)
==================================

The soft-start that bounds the wake inrush to 80 mA charges its capacitor
from a bias current, which is PTAT over rhigh. That current is 0.54 times its
typical value at ss_cold and 1.8 times at ff_hot, so when the ramp is fast
enough to wake within 10 us at ss_cold, the inrush at ff_hot passes 80 mA. The
binding inrush row was kept, and the stretch row is missed at ss_cold.

Attempt 1
---------

Soft-start source of a quarter bias unit (1u/1u from the amplifier's bias
diode) into 1.5 pF, with a 0.3 us RC on the source's gate.
``signoff sim signoff/potra.toml wake --samples 0`` on the schematic: wake
6.17 us at tt, 11.87 us at ss_cold and 3.47 us at ff_hot, with an inrush of
36.5, 22.1 and 65.1 mA.

Attempt 2
---------

Soft-start source of one full bias unit (4u/1u, the same shape as the bias
diode, so its ratio holds over corners) into five 1.35 pF units.
``signoff sim signoff/potra.toml wake --samples 0`` on the schematic: wake
6.49 us at tt, 12.72 us at ss_cold and 3.58 us at ff_hot, with an inrush of
34.5, 20.9 and 62.0 mA. The ratio between the corners did not improve, so the
design went back to attempt 1.

Attempt 3
---------

Soft-start capacitor charged from VBG through a 2.7 MOhm rhigh resistor in
place of the bias current, so that its rate follows 1/R alone (a spread of 2.2
over the corners against 3.4) and falls as the load current rises.
``signoff sim signoff/potra.toml wake --schematic --samples 0`` on a scratch
copy of commit 317b30c with VBG brought out to the error amplifier: wake
9.92 us at tt, 14.82 us at ss_cold and 6.53 us at ff_hot, with an inrush of
59.2, 37.1 and 117.2 mA. The RC starts at its steepest, so the loop took hold
with a spike again, and the exponential tail slowed the wake. The design stays
at attempt 1, and the row stays missed at ss_cold with 12.1 us on the extracted
core.

After the reference rework
--------------------------

No fourth attempt at the soft-start's rate was made. The reference rework
that gave the clean starts moved the row further away. The bounded kick lets
the reference settle within 1% about 8 us after the enable at ss_cold, and the
soft-start now waits about 3 us after the amplifier's bias is ready, so that it
always ramps from zero after the reference. The wake therefore takes
10.0 us at tt, 15.7 us at ss_cold and 6.6 us at ff_hot in the
.ci/run sign-off run of commit 4a9160d. A soft-start of any rate cannot meet 10 us at ss_cold while the
reference alone needs about 8 us, so a further attempt must first make the
bounded start faster at ss_cold.
