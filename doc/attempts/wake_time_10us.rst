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

The reference rework that gave the clean starts moved the row further away.
The bounded kick settles the reference more slowly at ss_cold, and the
soft-start now waits for a delay of rhigh and MIM after the amplifier's bias
is ready, so that it always ramps from zero after the reference. The wake
takes 10.0 us at tt, 15.7 us at ss_cold and 6.6 us at ff_hot in the .ci/run
sign-off run of commit 4a9160d.

Attempt 4
---------

Two variants of the soft-start were run on a scratch copy of commit ae0371b
with ``signoff sim signoff/potra.toml wake --corner tt,ss_cold,ff_hot
--samples 0``, extracted core, and neither was taken into the design.

.. list-table::
   :header-rows: 1

   * - Variant
     - Wake, tt / ss_cold / ff_hot (us)
     - Inrush, tt / ss_cold / ff_hot (mA)
   * - Delay resistor R5 at a quarter (325 um), source M28 at twice its width
       (2u/1u)
     - 5.23 / 8.61 / 4.38
     - 70.2 / 37.3 / 133.4
   * - Delay resistor R5 at a quarter, source unchanged
     - 6.94 / 12.10 / 4.68
     - 40.2 / 23.8 / 76.8

The first variant wakes within 10 us at every corner, so the reference itself
does not stop a 10 us wake at ss_cold, but its inrush at ff_hot is 133 mA
against the 80 mA of wake_inrush, because the soft-start current still follows PTAT
bias over rhigh and is about 3.6 times larger at ff_hot than at ss_cold. The
second keeps the inrush under 80 mA and misses the row at ss_cold with
12.1 us. A rate that meets both needs a soft-start current that does not
follow PTAT bias, or the current limit of the protection plan, which would
bound the inrush at ff_hot.
