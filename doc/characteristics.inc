.. Written by potra/characteristics.py from make signoff on commit aea79d8.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - From
   * - Output voltage
     - after wake-up, 120 ohm
     - 1.196
     - 1.198
     - 1.205
     - V
     - core extracted, rest schematic
   * - Output voltage over load, supply and temperature
     - 0 to 10 mA, 2.7 V and 3.6 V, -40, 27 and 85 C
     - 1.197
     - 
     - 1.230
     - V
     - core extracted, rest schematic
   * - Output voltage under mismatch
     - mean less or plus 3 sigma of 30 samples, 0 to 10 mA
     - not measured
     - 
     - not measured
     - V
     - not measured, in signoff/pending
   * - Output voltage after a supply ramp
     - VIN from 0 over 1 ms, EN tied to VIN
     - 1.197
     - 1.200
     - 1.205
     - V
     - core extracted, rest schematic
   * - Wake-up time
     - EN edge to within 2% of final, 120 ohm
     - 6.7
     - 10.0
     - 15.8
     - us
     - core extracted, rest schematic
   * - Output peak at wake-up
     - 120 ohm
     - 
     - 1.201
     - 1.208
     - V
     - core extracted, rest schematic
   * - Output peak at re-enable
     - no load, EN low for 2 us
     - 
     - 1.222
     - 1.231
     - V
     - core extracted, rest schematic
   * - Supply current at wake-up
     - peak, 120 ohm
     - 
     - 40
     - 73
     - mA
     - core extracted, rest schematic
   * - Undershoot
     - 0 to 10 mA in 1 us
     - 
     - 22
     - 25
     - mV
     - core extracted, rest schematic
   * - Phase margin
     - 0 and 10 mA
     - 58
     - 70 to 90
     - 
     - deg
     - core extracted, rest schematic
   * - Bandgap loop phase margin
     - 
     - 46
     - 46
     - 
     - deg
     - core extracted, rest schematic
   * - PSRR
     - 1 kHz, 10 mA
     - 54
     - 60
     - 
     - dB
     - core extracted, rest schematic
   * - PSRR
     - 10 kHz, 10 mA
     - 54
     - 60
     - 
     - dB
     - core extracted, rest schematic
   * - PSRR
     - 100 kHz, 10 mA
     - 50
     - 57
     - 
     - dB
     - core extracted, rest schematic
   * - Output on a supply step
     - 2.7 V to 3.6 V in 1 us and back, 0 and 10 mA
     - 1.192
     - 
     - 1.230
     - V
     - core extracted, rest schematic
   * - Output after a supply dip
     - 0.9 V for 50 us, EN tied to VIN, 120 ohm
     - 1.196
     - 
     - 1.208
     - V
     - core extracted, rest schematic
   * - Output peak on a supply ramp
     - 10 us and 1 ms, EN tied to VIN, no load
     - 
     - 
     - 1.231
     - V
     - core extracted, rest schematic
   * - Reference peak at wake-up
     - string tap
     - 
     - 0.607
     - 0.614
     - V
     - core extracted, rest schematic
   * - Quiescent current
     - enabled, no load, tt only
     - 
     - 72.9
     - 
     - uA
     - core extracted, rest schematic
   * - Shutdown current
     - EN low, ff_hot only
     - 
     - 
     - 0.035
     - uA
     - core extracted, rest schematic
   * - Output noise
     - 10 Hz to 100 kHz, 10 mA
     - 46
     - 50
     - 55
     - uVrms
     - core extracted, rest schematic
   * - Trimmed output
     - trimmed at 27 C, 3.3 V and 5 mA, then 0 to 10 mA
     - 1.185
     - 
     - 1.218
     - V
     - core extracted, rest schematic
   * - Trimmed output under mismatch
     - 10 samples at tt, 0 to 10 mA
     - not measured
     - 
     - not measured
     - V
     - not measured, in signoff/pending
   * - Trim settling
     - codes 0 and 31 to within 1 mV, 10 mA
     - 
     - 4.3 to 5.0
     - 6.8
     - us
     - core extracted, rest schematic
   * - Output move of code 0
     - over 16 designed steps of 2.08 mV
     - 0.94
     - 0.94
     - 
     - 
     - core extracted, rest schematic
   * - Output move of code 31
     - over 15 designed steps of 2.08 mV
     - 1.01
     - 1.04
     - 
     - 
     - core extracted, rest schematic
   * - Output glitch at a code change
     - outside the old-to-new span, 10 mA
     - 
     - 0.0 to 0.2
     - 0.3
     - mV
     - core extracted, rest schematic
   * - Trim settling after the handover
     - codes 15 and 31 written 60 us after EN or settled, 10 mA
     - 
     - 6.7 to 9.1
     - 10.5
     - us
     - core extracted, rest schematic
   * - Output through a write after the handover
     - codes 15 and 31, 10 mA
     - 1.195
     - 
     - 1.240
     - V
     - core extracted, rest schematic
   * - Output voltage, model
     - 10 mA
     - 1.1980
     - 1.2008
     - 1.2068
     - V
     - model
   * - Model against transistors
     - output at 10 mA, magnitude
     - 0.70
     - 0.94
     - 0.94
     - mV
     - model and transistors
   * - VREF
     - at the corner's temperature
     - 0.6061
     - 0.6067
     - 0.6088
     - V
     - bandgap bench, core extracted
   * - VREF drift
     - box over -40 to 85 C
     - 36
     - 36
     - 43
     - ppm/K
     - bandgap bench, core extracted
   * - Output noise, model
     - 10 Hz to 100 kHz, 10 mA
     - 45
     - 50
     - 54
     - uVrms
     - model
   * - Trim code, model
     - nearest 1.200 V at 5 mA
     - 10
     - 13
     - 15
     - 
     - model
   * - Trim step, model
     - mean over the 32 codes, 10 mA
     - 2.07
     - 2.09
     - 2.13
     - mV
     - model
