Output noise (stretch row)
==========================

The reference sets the output noise. In the model bench of commit 40a06a1 it
gives 238 of the 250 uVrms at VOUT at tt, against 25 uVrms from the error
amplifier and 27 uVrms from the divider. Its density at the string tap is
6 uV/rtHz at 10 Hz with a flicker corner near 1 kHz and 0.38 uV/rtHz above,
and the loop passes it to VOUT with a gain of 2. The noise filter
(``vref_filter``) therefore sits between the bandgap's tap (VREF) and the error
amplifier's reference input, which now takes the filtered node (VREFF).

Filter
------

A single sg13_hv_nmos (M1, 0.5u/2u) in weak inversion joins VREF to VREFF,
with 20 pF of MIM from VREFF to VSS. M1's gate (NG) comes from a replica
(M2, ten units of M1) that carries 0.5 nA from the error amplifier's NB bias,
so M1 stays near 0.5 GOhm at every corner and the pole lies near 15 Hz. The
filter passes VREF to VREFF with no DC error other than the replica current
into the tap.

A pseudo-resistor of that value and 20 pF would take tens of milliseconds to
charge, so at wake a buffer drives VREFF instead. It is a five-transistor
follower (8 uA tail) whose output (BUF) reaches VREFF through the switch M15.
A handover delay then opens M15, turns the buffer off and ties BUF to VREF
through M17, so M15 is left with no voltage across it and its leakage is
negligible. M16, a half-size dummy on VREFF, takes back M15's channel charge.

The delay (CD, 1 pF) is charged from PB only while VIN is above about 2.4 V,
which a comparator of VIN/4 (four equal PMOS diodes) against VREF detects. Two
inverters of different thresholds read CD. The lower one ends a precharge of
NG (30 times the replica current) first, so that NG has settled when the higher
one opens M15 and turns the buffer off. The same supply signal (VLOW) holds the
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
