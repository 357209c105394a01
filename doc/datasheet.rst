POTRA datasheet
===============

POTRA is a 1.2 V low-dropout regulator for the core domain of a
microcontroller, built as hard IP on IHP SG13G2. It takes a 2.7 V to 3.6 V
supply and delivers up to 10 mA. When EN is low it draws well under 1 uA, and
when EN rises it is in regulation within about 16 us at every corner. Its bandgap
reference and the reference's three-transistor start-up are part of the IP,
so you need no external reference, bias or power-on-reset to use it.

Every device of the hard macro is one of the kit's sg13_hv MOS transistors,
npn13G2 bipolars, rhigh resistors or MIM capacitors. The trim register that
comes with it is logic for your core domain (see Trim). The bandgap core, its OTA and its start-up
are drawn in Magic, pass DRC and LVS, and every figure below is simulated with
those three blocks extracted from their layout.

Block diagram
-------------

::

   EN ──> enable_buffer ──ENI/ENB──> every block (clamps in shutdown)

          ┌──────────────────────── bandgap ────────────────────────┐
          │ bandgap_startup ──kick──> VG <── bandgap_ota <── VP, VN │
          │                           │                             │
          │                           v                             │
          │                      bandgap_core ──> VBG, TAP 0.6 V    │
          │                           └──> bias legs IB1, IB2       │
          └─────────────────────────────────────────────────────────┘

   TAP ──> reference_filter (44 MOhm, 61 pF, start buffer) ──> VREF

   VREF ──(-) error_amp ──VEA──> gate_buffer ──GATE──> pass_stage ──┬──> VOUT 1.2 V
   VFB  ──(+)                                                       │
     ^                                                              │
     └───────────────── 2:1 rhigh divider, feed-forward MIM ────────┘

The bandgap holds its string tap at 0.6 V, and a low-pass filter of about
60 Hz passes it to the error amplifier as VREF, which removes most of the
reference's noise and keeps supply steps off the output. The error amplifier
compares VREF with half
of the output, taken from an rhigh divider, and drives the gate of a
common-source PMOS pass device through a PMOS source follower. The follower
keeps the gate pole far above the loop's unity-gain frequency at full load,
so the output capacitor alone sets the dominant pole. At wake the error
amplifier follows the lower of VREF and a soft-start ramp (SS), which limits
the supply current while the output capacitor charges.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Range
     - Description
   * - VIN
     - 2.7 V to 3.6 V
     - Supply. It is also the logic level of EN.
   * - VSS
     - 0 V
     - Ground and substrate.
   * - EN
     - 0 V or VIN
     - High enables the regulator. Schmitt input with a weak pull-down.
   * - VOUT
     - 1.2 V, 0 to 10 mA
     - Regulated output. It needs the output capacitor below.
   * - TRIM0 to TRIM4
     - 0 V or VOUT
     - Trim code from the trim register, bit 0 the smallest step.
   * - TRIMN0 to TRIMN4
     - 0 V or VOUT
     - Complement of the trim code.

The trim pins belong to the trimmed top level (``potra_trim``). With both
inputs of every bit low, POTRA runs at code 16.

Using POTRA
-----------

Output capacitor
   Place 100 nF from VOUT to VSS with an ESR of at most 20 mohm. The
   capacitor sets the loop's dominant pole, so the phase margin in the table
   holds for this value. Every figure below was simulated with exactly this
   capacitor and ESR.

Supply path
   The figures include a supply path of 1 nH and 0.2 ohm from the source to
   VIN, which stands for a bond wire and the package. Keep the path to VIN
   at least this good, because no longer path was simulated.

Enable
   Drive EN to VIN to enable the regulator and to VSS to shut it down. The
   input is a Schmitt trigger with a weak pull-down, so a floating EN keeps
   POTRA off. EN may rise as slowly as 1 V/ms, and it may also be tied to VIN,
   in which case POTRA starts as the supply ramps. In shutdown every internal
   node is clamped, so each wake starts from the same state, including a
   re-enable while VOUT is still charged. A supply monitor keeps POTRA in
   shutdown while VIN is below about 1.9 V rising and 1.65 V falling, so a
   supply dip that collapses the reference gives a clean restart. The monitor
   is switched off with EN.

Wake-up
   When EN rises, the start-up kicks the bandgap into its working point, the
   reference settles, and a buffer charges the reference filter from the tap.
   A timer opens the filter's bypass 10 to 19 us after the enable and turns
   the buffer off about 35 us after it, which leaves the buffer's offset of about a
   millivolt on VREF until it decays with the filter's time constant of about
   3 ms. About 3 us after the error amplifier is biased the
   soft-start brings VOUT up from zero at a bounded rate. At
   the fast corner the supply current during wake stays under 80 mA with the
   100 nF capacitor and a 120 ohm load.

Load
   POTRA sources 0 to 10 mA. It has no current limit and no output discharge
   in shutdown, so keep the load within the range and expect VOUT to decay
   through the load once EN falls.

Trim
----

A five-bit code moves VREF by 1.04 mV a step and VOUT by 2.08 mV, and code 16
gives 1.205 V at 5 mA, 3.3 V and 27 C at the typical corner. Every start
begins at code 16. The code for your die is found once at test: at 27 C
and 3.3 V and code 16, measure VOUT at no load and at 10 mA, and take the code
whose step count brings the middle of the two nearest 1.200 V. The output
then spans 1.200 V within about ±15 mV over load.

POTRA comes with the trim register, a small block of synthesisable logic
(``rtl/trim_register.sv``) that you place in the core domain, powered from
VOUT, on your bus:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - Bus clock, up to 50 MHz.
   * - rst_n
     - in
     - Asynchronous reset, held low until VOUT is in regulation.
   * - we, wdata[7:0]
     - in
     - Write strobe and data, sampled on the rising clock edge.
   * - rdata[7:0]
     - out
     - {locked, armed, 1'b0, code[4:0]}.
   * - code[4:0], code_n[4:0]
     - out
     - To TRIM0 to TRIM4 and TRIMN0 to TRIMN4.

After reset the code is 16, unlocked and disarmed. Write the key 8'hA5 to arm
the register, then write the code in wdata[4:0]. While armed, the next write
loads wdata[4:0] and locks the register, whatever its upper bits, so a
repeated key locks code 5 until the next reset. No later write changes the
code until the next reset. A write sequence after the microcontroller's own
reset is:

1. Write 8'hA5.
2. Write the die's code.
3. Read rdata and check that bit 7 (locked) is set and bits 4 to 0 hold the
   code.

At 10 mA a written code reaches VOUT within the trim settling time in the
table below, because a code change re-arms the reference filter's start
buffer, which carries VREF to the new tap. A write more than about 35 us
after EN, once the buffer has handed over, restarts the buffer, and the
filter then waits about 6 us for the tap to recover before VREF follows, so
such a write takes the longer settling time of the table. At no load a downward code settles
only as the divider's 2.8 uA discharges the output capacitor, so a step of
20 mV takes about 0.7 ms.

The trim register's standard cells are the kit's thin-oxide 1.2 V devices.
They are the one exception to the rule that every device is sg13_hv or
npn13G2, because the kit has no 3.3 V standard cells. They lie in your core
domain, and the hard macro itself keeps sg13_hv and npn13G2 only.

Electrical characteristics
--------------------------

The table gives each figure at the three corners of the sign-off: tt (3.3 V,
27 C), ss_cold (slow devices, 2.7 V, -40 C) and ff_hot (fast devices, 3.6 V,
85 C). Typical is the tt figure. Minimum and maximum are over the three
corners and over the row's conditions, where it has any. Unless stated
otherwise, the load is 10 mA (120 ohm at wake), with the board above.

.. include:: characteristics.inc

Typical curves
--------------

The plots are written by ``potra/datasheet.py`` (``make datasheet``) from the
run tables of the same sign-off run as the table above.

.. image:: datasheet/wake.png
   :alt: Wake-up at tt, ss_cold and ff_hot

Wake-up into 120 ohm at the three corners. EN rises at 1 us.

.. image:: datasheet/load.png
   :alt: Output voltage over load

Output voltage over load, at each corner's temperature and at 2.7 V and
3.6 V.

.. image:: datasheet/supply.png
   :alt: Output voltage over supply

Output voltage over supply at 0 and 10 mA.

.. image:: datasheet/psrr.png
   :alt: Supply rejection over frequency

Supply rejection at 10 mA.

.. image:: datasheet/loop.png
   :alt: Loop gain and phase at 0 and 10 mA

Loop gain and phase at 0 and 10 mA, measured by Tian's method between the
divider tap and the amplifier input.

.. image:: datasheet/noise.png
   :alt: Output noise density with the model's split

Output noise density at tt and 10 mA, from the whole circuit's ``.noise``,
with the model's split by source.

.. image:: datasheet/vref.png
   :alt: VREF over temperature

VREF at -40 C, 27 C and 85 C at each corner, from the model's bandgap bench.

.. image:: datasheet/trim.png
   :alt: Output over trim code

Output at 10 mA over the trim code at each corner, from the model with the
fine-string nodes of its bandgap bench, and the settled output of the trim
bench at codes 0 and 31.

.. image:: datasheet/mismatch.png
   :alt: Output under mismatch, transistors and model

Output at 10 mA and tt under mismatch. The transistor histogram comes from
samples of the whole circuit, and the model's from the sigmas of its block
parameters (see Model below).

.. image:: bandgap_core.png
   :alt: Drawn bandgap core

The drawn bandgap core, 307 um by 223 um.

Model
-----

``potra/model.py`` explains the output from its blocks. The output at a load
is

.. math::

   V_{OUT} = \frac{V_{REF} + V_{OS} + (V_{EA} - V_{BAL}) / A}{\beta}

where VREF comes from the bandgap bench, taken at the reference filter's
output, VOS, VBAL and A from the error amplifier bench (with the gate buffer and pass gate as its load), VEA from the
pass device's gate level for the load and the buffer's level, and beta from
the divider bench. The output noise density is the sum in power of the
reference's, the amplifier's (input-referred) and the divider tap's densities,
each times the closed-loop transfer T / (1 + T) / beta, where the loop gain T
is the product of the three blocks' measured responses. The model bench
simulates the blocks and the whole circuit at the same corner and reports the
difference at 10 mA.

.. include:: model_noise.inc

.. include:: model_mismatch.inc

Changes from the source design
------------------------------

POTRA carries the regulator of "A Linear CMOS Low Drop-Out Voltage Regulator
in a 0.6 um CMOS Technology" (M. Maadi) to SG13G2. These are the changes.

8 V to 3.3 V devices
   The source design runs from 8 V in a 0.6 um process (Section III, Table
   II). POTRA uses the kit's 3.3 V sg13_hv devices and npn13G2 bipolars, so
   the collector-emitter voltages of the bandgap stay below 1.2 V and every
   device's headroom was recomputed for a 2.7 V supply.

Fixed 1.2 V output
   The source design has a user-selected 3 V or 5 V output with an external
   divider resistor (Section II.D). POTRA has a fixed 1.2 V output from an
   internal 2:1 rhigh divider with a feed-forward MIM capacitor.

The 0.6 V feedback point
   The source bandgap gives 1.16 V at its output (Section II.B). POTRA taps
   its bandgap's resistor string at 0.6 V, so the error amplifier's PMOS
   input pair works with its inputs near 0.6 V and the divider is 2:1.

The buffer
   The source design drives its 1000 um pass device straight from the folded
   cascode (Section II.D). POTRA puts a PMOS source follower between the error
   amplifier and the pass gate, so the gate pole stays well above the unity
   gain frequency at full load, and it holds the error amplifier's gain near
   35 dB with a resistor to a replica of the pass gate's level, so the output
   moves little between 0 and 10 mA.

Start-up, soft-start and enable
   The source design uses a three-transistor start-up for its bandgap
   (Section II.C), and POTRA keeps that technique. POTRA adds an enable with
   clamps on every internal node, a switched source and a current limit on
   the start-up kick so that it fires once at each wake and releases, and a
   soft-start ramp on the error amplifier that bounds the inrush current.
   The kick pulls the mirror gate only as far as a replica diode allows and
   is released on the mirror current, so the reference settles once, and a
   supply monitor restarts the whole sequence after a supply dip.

Reference filter
   The source design feeds its error amplifier straight from the bandgap.
   POTRA filters the reference at about 60 Hz with 44 MOhm of rhigh and
   61 pF of MIM (about 0.05 mm2 with the start buffer and timer), which
   brings the output noise from about 250 uVrms to under 80 uVrms and the
   supply rejection at 100 kHz from about 15 dB to above 50 dB.
   The bandgap uses an NMOS-input OTA where the source design has a PMOS
   mirror with an opamp (Section II.B), because a PMOS-input OTA cannot reach
   the mirror's gate level at 2.7 V.
