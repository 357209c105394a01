.. Written by potra/characteristics.py from the .ci/run sign-off run of commit 4a9160d.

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
     - 1.186
     - 1.188
     - 1.195
     - V
     - core extracted, rest schematic
   * - Output voltage over load, supply and temperature
     - 0 to 10 mA, 2.7 V and 3.6 V, -40, 27 and 85 C
     - 1.181
     - 
     - 1.216
     - V
     - core extracted, rest schematic
   * - Output voltage under mismatch
     - mean less or plus 3 sigma of 30 samples, 0 to 10 mA
     - 1.164
     - 
     - 1.239
     - V
     - core extracted, rest schematic
   * - Output voltage after a supply ramp
     - VIN from 0 over 1 ms, EN tied to VIN
     - 1.187
     - 1.189
     - 1.195
     - V
     - core extracted, rest schematic
   * - Wake-up time
     - EN edge to within 2% of final, 120 ohm
     - 6.6
     - 10.0
     - 15.7
     - us
     - core extracted, rest schematic
   * - Output peak at wake-up
     - 120 ohm
     - 
     - 1.191
     - 1.197
     - V
     - core extracted, rest schematic
   * - Output peak at re-enable
     - no load, EN low for 2 us
     - 
     - 1.212
     - 1.221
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
     - 67
     - 67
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
     - 51
     - 57
     - 
     - dB
     - core extracted, rest schematic
   * - Output on a supply step
     - 2.7 V to 3.6 V in 1 us and back, 0 and 10 mA
     - 1.182
     - 
     - 1.220
     - V
     - core extracted, rest schematic
   * - Output after a supply dip
     - 0.9 V for 50 us, EN tied to VIN, 120 ohm
     - 1.186
     - 
     - 1.197
     - V
     - core extracted, rest schematic
   * - Output peak on a supply ramp
     - 10 us and 1 ms, EN tied to VIN, no load
     - 
     - 
     - 1.220
     - V
     - core extracted, rest schematic
   * - Reference peak at wake-up
     - string tap
     - 
     - 0.604
     - 0.625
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
     - 0.032
     - uA
     - core extracted, rest schematic
   * - Output noise
     - 10 Hz to 100 kHz, 10 mA
     - 51
     - 62
     - 71
     - uVrms
     - core extracted, rest schematic
   * - Output voltage, model
     - 10 mA
     - 1.1860
     - 1.1886
     - 1.1954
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
     - 0.6001
     - 0.6006
     - 0.6031
     - V
     - bandgap bench, core extracted
   * - VREF drift
     - box over -40 to 85 C
     - 50
     - 50
     - 55
     - ppm/K
     - bandgap bench, core extracted
   * - Output noise, model
     - 10 Hz to 100 kHz, 10 mA
     - 52
     - 57
     - 65
     - uVrms
     - model
