Mismatch record
===============

The output's mismatch is dominated by errors that the bandgap core refers to
its delta VBE, which reach VBG multiplied by (VBG - VBE3) / delta VBE, about
4.3 at 85 C, and VOUT by a further 1.26. The core therefore runs Q1 (32 units)
at four times the current of Q2 (256 units), a density ratio of 32, and every
npn13G2 unit is an instance of its own because the kit gives each instance
10% sigma of area. The divider's eight units are 2 um by 78 um, so its ratio
adds under 2 mV.

Split by device group
---------------------

``make mismatch-split`` writes a copy of every netlist in which all devices
but one group take ``mm_ok=0``, and runs the dc bench at ff_hot and 3.6 V
with 100 samples for each group and for the whole circuit.

.. include:: mismatch_split.inc

Each group's run draws its samples independently of the whole circuit's (the
per-sample correlation between the whole run and the sum of the groups' runs
is 0.14), so the two are separate estimates of the same variance. A sigma from
100 samples is uncertain by about 7%, and the whole circuit's 5.15 mV is low
against the 300-sample run below (5.81 mV at the same corner and supply). The
groups' variances add up to 118% of that run's, within 20%.

Confirmation with 300 samples
-----------------------------

Run outside CI with ``signoff sim signoff/potra.toml dc --corner CORNER
--samples 300`` on commit 19b482e (schematic). The sigma is that of the
highest output over 0 to 10 mA, and the limits are the specification's
(1.140 V to 1.260 V at mean less or plus three sigma).

======  ======  =======  ==========  ========  ==================  ==================
Corner  Supply  Samples  Sigma (mV)  Mean (V)  Mean - 3 sigma (V)  Mean + 3 sigma (V)
======  ======  =======  ==========  ========  ==================  ==================
ff_hot  2.7 V   300      5.84        1.2214    1.1799              1.2389
ff_hot  3.6 V   300      5.81        1.2213    1.1807              1.2387
tt      2.7 V   300      5.64        1.2128    1.1738              1.2298
tt      3.6 V   300      5.61        1.2127    1.1748              1.2296
======  ======  =======  ==========  ========  ==================  ==================

Sigma and Mean are those of the highest output, and Mean - 3 sigma is taken
from the lowest output's own mean and sigma.

The attempts that brought the sigma down from 14 mV are recorded under
"Output under mismatch" with the other attempts.
