Output under mismatch
=====================

The first cut missed ``vout_high_mismatch`` at ff_hot (1.2609 V against
1.26 V) with 14 mV of output sigma, against 7 mV planned. Each attempt below
was judged by the whole circuit's sigma at ff_hot and 3.6 V (dc bench, highest
output over 0 to 10 mA, 100 samples).

Attempt 1
---------

Divider units widened to 2 um by 78 um, Q1 raised to 32 units at four times
Q2's current (M1 of four 8u/8u mirror units), OTA loads in strong inversion at
the mirror's density, error amplifier sinks and mirror at twice their length.
``make mismatch-split`` on commit 06c5237 gave 7.61 mV, with Q1 and Q2
(4.39 mV) and the OTA (3.98 mV) the largest groups. A 40-sample run of the OTA's
loads alone gave 2.86 mV of that.

Two ways to cut the OTA share were tried on the schematic and dropped, because
the bandgap loop lost its margin. OTA inputs of 80u/20u took the bandgap phase
margin to 43 degrees at ff_hot and VOUT to 1.29 V at wake. Loads of 8u/16u gave
50 degrees and a wake inrush of 80.5 mA at ff_hot. A mirror ratio of 8 (twice
the delta VBE gain) passed the quiescent current by a hair and rang at ff_hot.

Attempt 2
---------

Q2 raised to 256 units (delta VBE of VT ln 32), R1 to five segments, so the
core currents stay. The whole circuit's sigma fell to 5.15 mV (100 samples at
ff_hot and 3.6 V, ``signoff sim`` on the split configuration of the whole
circuit, run on the schematic before commit 19b482e), and to 5.81 mV in the
300-sample run of commit 19b482e. ``vout_high_mismatch`` is met there at
1.2387 V (ff_hot, 3.6 V). The split and the 300-sample runs are in the
mismatch record.
