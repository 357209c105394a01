Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases through it by hand on the kit's model files. A second reading of the
plan added the last case. Each case below was taken into the design, and the
table names the bench or row of ``signoff/potra.toml`` (or its locked limits)
that covers it. Where a row is not met yet it is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A PMOS-input five-transistor bandgap OTA cannot drive VG. At tt the
       mirror needs VG near 2.55 V but the OTA output stops near 1.2 V, so the
       core runs away until M2 leaves saturation.
     - serious
     - NMOS-input OTA with a PMOS load at the mirror's current density, VP and
       VN lifted to near 1 V
     - ``bandgap_phase_margin``, ``vout_low`` and ``vout_high`` at every corner
   * - 2
     - A VBG of 1.2 V is far from the npn13G2 core's zero-TC point near
       1.09 V, so the output drifts by +0.37 mV/K, which is -25 mV at -40 C and
       +21 mV at 85 C against a 4 mV allowance.
     - serious
     - VBG at the core's own zero-TC point, found by a temperature sweep of the
       core, and VREF tapped at 0.6 V from a string of 2 MOhm or more
     - ``vout_low`` and ``vout_high`` at -40, 27 and 85 C
   * - 3
     - The mismatch budget was worked at 27 C with the wrong gain and without
       Q3. At ff_hot with G = 9.5 and n = 8 the 3 sigma term is 37 mV and the
       total 64 mV.
     - serious
     - Budget at 85 C, 2:1 mirror (G near 6.2), n = 16, Q3 of 8 units, large
       OTA inputs and R1 area, 20% of the 3 sigma term kept spare
     - ``vout_low_mismatch`` and ``vout_high_mismatch`` at three corners
   * - 4
     - The amplifier's gain resistor returned to the mirror's diode node gives
       a finite-gain offset of 2 VSG(pass) / A, about 30 mV low at mid-load.
     - serious
     - Return the resistor to a replica of VEA at 5 mA, so the error is centred
       over the load range
     - ``vout_low``, ``vout_high``
   * - 5
     - At ss_cold and 10 mA the loop falls to 12 to 36 degrees, because the
       follower and amplifier form a complex pair near 6 MHz and the VFB pole
       was not counted.
     - serious
     - Loop budgeted at ss_cold, VEA under 60 fF, buffer in moderate
       inversion, feed-forward MIM across the upper divider half
     - ``phase_margin`` at 0 and 10 mA at every corner
   * - 6
     - With M6 on VP the start-up cannot release at ss_cold, because VP is
       0.74 V there against a 0.8 V threshold. M4 then holds VG low and VOUT
       tracks VIN.
     - serious
     - M6 gate on VBG, M5 a small defined current
     - ``start_ramp``, ``wake_time``, own row ``kick_release``
   * - 7
     - The kick turns the pass device fully on at wake, so VOUT overshoots by
       0.1 V at tt and 0.25 V at ff_hot and stays above 1.26 V for about 3 ms
       at no load.
     - serious
     - Soft-start ramp on a third input of the error amplifier (see row 15),
       current-limited kick, gate held at VIN until the buffer is biased
     - own rows ``wake_peak`` and ``rewake_peak``
   * - 8
     - EN has no hysteresis. On an EN rising at 1 V/ms the wake inrush moves
       the inverter threshold by 8 to 15 mV and the reference restarts.
     - moderate
     - Schmitt-trigger input with at least 100 mV of hysteresis
     - own row ``enable_ramp`` at every corner
   * - 9
     - The output noise is about 120 uVrms against the 80 uVrms stretch row,
       because nothing band-limits VREF below the loop bandwidth.
     - moderate
     - A noise filter on VREF with a timed fast-charge bypass, after the
       binding rows are met
     - ``output_noise`` (stretch)
   * - 10
     - The quiescent budget left out the OTA and the bias legs, and the buffer
       needs twice the planned current.
     - moderate
     - Budget rebuilt at 67 uA typical
     - ``quiescent_current``
   * - 11
     - Separate lift resistors under Q1 and Q2 turn mirror mismatch into
       output error. At 85 C each drops about 0.45 V, so 0.1% of M1/M2 error
       moves ΔVBE by 0.45 mV and VOUT by 3.1 mV, and the 3 sigma total
       reaches 67 mV against 60 mV.
     - serious
     - The emitters of Q1 and Q2 are joined and lifted through one shared
       rhigh resistor, whose drop is common to VP and VN and cancels
     - ``make case-lift`` (at 85 C a 0.1% mirror error moves VBG by 0.21 mV
       with the shared lift and by 3.2 mV with separate lifts),
       ``vout_low_mismatch`` and ``vout_high_mismatch``

The first whole circuit was read as netlists and waveforms in a second review,
which found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The divider dominates the output's mismatch. Its eight rhigh units of
       0.5 um by 18.5 um have 1.6% sigma each, which gives 7 mV of sigma at
       VOUT at ff_hot, and ``vout_high_mismatch`` misses by 0.9 mV.
     - serious
     - Units 2 um by 78 um with the same resistance (0.4% a unit)
     - ``make mismatch-split`` (divider row of the mismatch table),
       ``vout_low_mismatch``, ``vout_high_mismatch``
   * - 13
     - Errors referred to the core's delta VBE reach VBG multiplied by about
       6. The OTA, Q1 and Q2 and the M2 to M3 mirror together give 8 to 10 mV
       of sigma at VOUT.
     - serious
     - Q1 of 32 units at four times Q2's current (M1 of four mirror units),
       mirror units of 8u by 8u at 0.35 V overdrive, OTA loads in strong
       inversion, larger folding sinks and mirror in the error amplifier
     - the mismatch table, the mismatch rows, the 300-sample runs in the
       mismatch record
   * - 14
     - Start-up node X falls to -0.62 V to -0.68 V for 10 to 55 ns at every
       enable edge, so the clamp's drain junction injects electrons into the
       substrate that the npn13G2 collectors share.
     - moderate
     - M5's gate area cut from 100 um2 to 6 um2, its source on ENI and its
       gate on VSS, so no gate edge couples into X
     - own row ``kick_dip`` (at least -300 mV) at every corner
   * - 15
     - The wake inrush is 65 mA to 220 mA from the supply, because the
       0.3 us soft-start on VREF is short against the output's charge time and
       the pass gate falls to 0.7 V during wake.
     - moderate
     - A soft-start capacitor charged by a bias current drives a third input
       device of the error amplifier, and the lower of it and VREF sets the
       output. The source's gate follows its bias through an RC, so the ramp
       starts with no slope, and the clamp releases only once the tail is
       biased.
     - own row ``wake_inrush`` (at most 80 mA) at every corner,
       ``wake_time_10us``
   * - 16
     - The typical wake-up plot spans 71 us while the wake is over in 8 us,
       and shows no EN.
     - minor
     - The plot shows the first 15 us with EN, VREF, VOUT and the pass gate
     - the README plot, written by ``potra/plot.py``

VREF noise filter
-----------------

A noise filter on VREF was proposed for the stretch noise row: an NMOS
pseudo-resistor of two 0.5u/10u devices with their gates at VSS, 5 pF of MIM,
a transmission-gate bypass held closed until an RC delay after the error
amplifier's ready signal, and a clamp on the filtered node. Before it was
built it was reviewed by one reviewer who had no part in it and was given only
the requirements, the plan and the proposal. The reviewer worked the wake,
start-up, accuracy and leakage cases by hand and with small ngspice decks of
single kit devices, but did not simulate the regulator. The filter was then
built with every fix below in two attempts, which are recorded in the attempts
at the output noise row. Neither is in the landed design, because the whole
regulator's operating point then fails to converge in about one run in six.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - With its gates at VSS the pseudo-resistor simulates at 2e15 ohm, so
       the filtered node has no DC path once the bypass opens and leakage
       sets it. At ff, 85 C and 2.7 V it falls at 1.4 V/s, at ff, 27 C and
       3.6 V it rises at 0.55 V/s, and VOUT settles at twice the floating
       value.
     - serious
     - Bias the filter device's gate from a replica of ten units fed 0.5 nA,
       so it stays near 0.5 GOhm at every corner. No PMOS in the bypass and
       no clamp on the filtered node.
     - attempts 1 and 2, dc rows and the leakage case at ff_hot (VREFF within
       0.93 mV of VREF)
   * - 18
     - The reference input's gate-to-well capacitance (well on VIN) couples
       VIN into the filtered node at -27.5 dB, so PSRR at 1 kHz falls to about
       21 dB.
     - serious
     - The error amplifier's input wells on their tail
     - attempt 2, ``psrr_1k`` (53.0 dB at ss_cold)
   * - 19
     - The delay RC has no reset, so after a 2 us EN low pulse the bypass
       stays open and the filtered node stays at the 0 V of its clamp. VOUT
       does not recover.
     - serious
     - The delay capacitor is emptied in shutdown and the filtered node is
       emptied through the switch
     - attempt 2, own rows ``rewake_load_time`` and ``rewake_load_peak``
       (re-enable into 120 ohm after a 2 us low pulse)
   * - 20
     - During the 1 ms supply ramp the delay runs out while VIN is only 54 to
       72 mV above the ready level, before the bandgap has headroom, so the
       filter holds a low VREF.
     - moderate
     - The delay runs only while a comparator of VIN/4 against VREF reports
       VIN above about 2.4 V, and the same signal holds the soft-start
     - attempt 2, ``start_ramp`` (1.188 V at ss_cold)
   * - 21
     - Charge injection when the bypass opens moves the filtered node by -0.7
       to -2.0 mV.
     - minor
     - NMOS switch with a half-size dummy, opened while the buffer still
       drives the node
     - attempt 2, dc rows
   * - 22
     - The filter's 3 us time constant adds up to 11.7 us to the wake at tt.
     - minor
     - A buffer drives the filtered node during wake and hands over to the
       pseudo-resistor after the delay
     - attempt 2, ``wake_time`` (6.39 us at tt, 11.58 us at ss_cold)

Review of the drawn core
------------------------

The landed design with its core, OTA and start-up drawn was run from a clean
clone and read as layout and waveforms. Supply and enable cases that no row
named were run on the same design. The findings below were taken into the
design, and each names the row or record that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - VREF overshoots at every wake on the extracted core (0.94 V at tt,
       1.00 V at ss_cold, 0.83 V at ff_hot against 0.60 V), and at ss_cold the
       kick fires a second time at 4 us. The extraction was blamed, but the
       cause lies in the start-up (design notes, reference overshoot at wake).
     - serious
     - The kick pulls VG only as far as a replica diode allows and is
       released on the mirror current, and the OTA balances VP's slew
     - own rows ``vref_peak`` (at most 0.66 V) and ``kick_count`` (exactly
       one) at every corner
   * - 24
     - A supply step of 0.9 V in 1 us moves VOUT by +325 mV and -142 mV,
       because VIN couples into the high-impedance string tap through the
       error amplifier's input wells and the loop doubles it.
     - serious
     - The amplifier's reference comes from a 0.1 kHz filter with 61 pF, and
       its input wells sit on their tail
     - own rows ``line_step_high`` and ``line_step_low`` at 0 and 10 mA at
       every corner, with ``rise_mv`` and ``fall_mv``
   * - 25
     - At no load a 10 us supply ramp ends at 1.283 V and the return from a
       dip to 0.9 V peaks at 1.51 V, because the reference and the soft-start
       do not restart and only the divider discharges an overshoot.
     - serious
     - A supply monitor holds the enable low while VIN is below about 2 V,
       so every supply event begins as a wake, and the soft-start waits for
       the amplifier's bias
     - own rows ``supply_ramp_peak`` and ``supply_ramp_end`` (10 us and 1 ms
       at no load), ``supply_dip_peak`` and ``supply_dip_end`` at every
       corner
   * - 26
     - R1 and R2 are built from different rhigh units, so a global width shift
       of the poly moves their ratio and VOUT by about -1.6 mV for each 10 nm.
     - moderate
     - Not built yet, listed in ``signoff/pending``
     - the drawn core's LVS and ``make mismatch-split`` once built
   * - 27
     - About 87 ohm of metal lies in R1's current path and lowers VOUT by
       about 0.6 mV, which the capacitance-only extraction does not show.
     - minor
     - Recorded, and left in the drawn core
     - design notes, metal in the R1 path

Reference filter with a start buffer
------------------------------------

The filter of the low-noise reference was proposed as a series rhigh resistor
of about 27 MOhm and 60 pF of MIM between the string tap and the error
amplifier, a five-transistor buffer that charges the capacitor at wake
through a switch across the resistor, and a timer that ends the bypass. One
reviewer who had no part in it was given the requirements, the plan and the
proposal only, worked the wake, supply ramp, supply dip, re-enable, leakage,
PSRR and supply step cases at three corners by hand and with ngspice decks of
single kit devices and ideal sources, and did not simulate the regulator. The
built filter (``xschem/reference_filter.py``) takes the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 40
     - A 1 uA timer current into 1 pF ends the bypass 1 to 3 us after the
       enable, while VREF is near 0.2 V, and the filter then charges over
       milliseconds, so every wake fails.
     - serious
     - The timer is charged by a 0.3u/100u PMOS into 4 pF, which ends the
       bypass 10 us (ff_hot) to 19 us (ss_cold) after the enable and turns the
       buffer off 33 to 38 us after it
     - ``wake_time`` and ``regulation`` at every corner
   * - 41
     - With EN tied to VIN nothing resets the timer on a slow supply ramp or a
       dip to 0.9 V, so the bypass ends before the core holds 0.6 V, and VOUT
       returns up to 59 mV low.
     - serious
     - The supply monitor holds ENI low below about 2 V, which resets the
       timer and closes the bypass
     - ``start_ramp``, ``supply_ramp_end``, ``supply_dip_end``
   * - 42
     - Through the filter a trim code written to the tap would reach VOUT only
       after milliseconds, against the 20 us of the trimmed bandgap's plan.
     - serious
     - A trim write re-arms the bypass. ``trim_rearm`` sees a register output
       that disagrees with its shifter and empties the timer
     - ``trim_settle`` at every corner
   * - 43
     - The input devices' wells on VIN couple VIN into the filtered node at
       -49 dB, which leaves little room for the 40 dB PSRR row.
     - moderate
     - The three input devices of the error amplifier have their wells on the
       tail
     - ``psrr_1k`` (54.3 dB at ss_cold), ``line_step_high``
   * - 44
     - One signal opens the switch and stops the buffer's tail, so the tail
       can drop while the switch still conducts and step VREF by up to
       -3.4 mV.
     - moderate
     - The timer is read at two thresholds. The switch opens at the lower
       one, and the buffer stops at the higher one, about 20 us later
     - ``regulation`` and the dc rows
   * - 45
     - A buffer with 28 uS of transconductance settles VREF to 2% only after
       9.5 us at tt and 15.3 us at ss_cold.
     - minor
     - A tail of about 20 uA and 40u/2u inputs, so the buffer follows the tap
       within a few microseconds
     - ``wake_time``, ``wake_time_10us``
   * - 46
     - rhigh's temperature coefficient and corners move the pole to 159 Hz at
       ff_hot, where the plan's table predicts about 76 uVrms.
     - minor
     - 44 MOhm of rhigh (30 units) and 61 pF, so the pole lies near 60 Hz at
       tt and near 100 Hz at ff_hot
     - ``output_noise`` at every corner
   * - 47
     - The current budget leaves about 3 uA for the filter's bias and the
       supply monitor.
     - minor
     - The buffer and the timer draw current only during wake, and the
       monitor's detector stays under 1 uA
     - ``quiescent_current``
   * - 48
     - The filter's area is not stated. It is about 0.05 mm2.
     - minor
     - Stated in the datasheet
     - the datasheet

Review of the trim and protection plan
--------------------------------------

The plan's trimmed bandgap and its protection and status modes were reviewed
before they were built by one reviewer who had no part in them and was given
the requirements and the whole plan. The reviewer worked the new sections by
hand and with ngspice decks of single kit devices. The rows below are those
of the trim and its budget. The protection and status modes are not built
yet, and the rows on them are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 49
     - A trim search of five to seven whole-regulator operating points for
       each sample and corner costs 26 to 79 minutes on 8 cores for 30
       samples at three corners, and a gate-level register with a
       free-running 50 MHz clock costs about 34 s of CPU for each simulated
       microsecond.
     - serious
     - One operating point at code 16 gives every fine-string node, so the
       code follows from it, and one run verifies it. The trim bench clocks
       the register only in a burst of ten edges. The 30-sample record is a
       make target
     - ``trimmed_low``, ``trimmed_high`` and their mismatch rows;
       ``make trim-mismatch``
   * - 50
     - A written code cannot reach VOUT within 20 us at no load. Downward,
       only the divider's 2.8 uA discharges 100 nF, so 22 mV takes about
       0.8 ms.
     - moderate
     - The settling row is stated at 10 mA, and the datasheet gives the
       no-load figure
     - ``trim_settle``; datasheet
   * - 51
     - Code 16 at the old tap gives 1.190 V to 1.195 V at 5 mA, so the code-31
       row has only 4% margin and the upward reach is 1.9 to 2.7 sigma.
     - moderate
     - Code 16 gives 1.200 V at 5 mA and tt, and the fine string spans 1.5
       units, about 1 mV a code at VREF
     - ``trim_low_step``, ``trim_high_step``
   * - 52
     - The shifters' preset fails with EN tied to VIN, and during a short EN
       low the preset fights the register's inputs.
     - moderate
     - ENB, which follows VIN below the supply monitor's release, presets
       code 16, and ENI cuts the inputs off meanwhile, so the preset never
       fights the register
     - ``shifter_ramp_preset``, ``shifter_reset``, ``shifter_rewake``
   * - 53
     - The register's standard cells are thin-oxide 1.2 V devices, where the
       specification names sg13_hv and npn13G2.
     - moderate
     - The register is delivered as synthesisable logic for the core domain
       that it trims, because the kit has no 3.3 V standard cells. The hard
       macro keeps sg13_hv and npn13G2, and the datasheet states the
       exception
     - datasheet
   * - 54
     - The quiescent budget leaves 7.9 uA for every new bias, not the 13 uA
       that the plan's budget line implies.
     - moderate
     - The trim's shifters and re-arm cell draw no static current. The
       current limit and power-good must keep within 3 uA and 2 uA
     - ``quiescent_current``, ``shifter_current``
   * - 55
     - Power-good released at 93% of 1.2 V is below the 1.14 V band.
     - minor
     - Not built yet. Power-good is planned to release at 1.16 V rising with
       20 mV of hysteresis
     - listed in ``signoff/pending``
   * - 56
     - Each switching of the selector injects charge into VREF, a glitch near
       5 mV for about 0.5 us.
     - minor
     - The switches are 0.3u/0.45u, about 0.8 fC a side at 3.3 V, and the
       filter lies between the tree and the amplifier
     - ``trim_glitch`` (printed)
   * - 57
     - A code written after the handover restarts the start buffer, whose
       input gate lifts the tap to 0.70 V, and VOUT peaked at 1.294 V.
     - serious
     - A hold keeps the bypass open about 6 us after a restart
     - ``trim_late_high``, ``trim_late_low``
   * - 58
     - The model and the dc bench shared the node shunts' bias, and the
       bandgap loop read 71 deg at a transient's end state against 46 deg
       converged.
     - moderate
     - Dc points without the bias, converged small-signal points
     - ``model_agreement``, ``bandgap_phase_margin``
