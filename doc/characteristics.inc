.. Written by potra/characteristics.py from make signoff on commit 1f0853f.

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
     - 1.187
     - 1.190
     - 1.196
     - V
     - core extracted, rest schematic
   * - Output voltage over load, supply and temperature
     - 0 to 10 mA, 2.7 V and 3.6 V, -40, 27 and 85 C
     - 1.187
     - 
     - 1.219
     - V
     - core extracted, rest schematic
   * - Output voltage under mismatch
     - mean less or plus 3 sigma of 30 samples, 0 to 10 mA
     - 1.169
     - 
     - 1.244
     - V
     - core extracted, rest schematic
   * - Output voltage after a supply ramp
     - VIN from 0 over 1 ms, EN tied to VIN
     - 1.187
     - 1.190
     - 1.196
     - V
     - core extracted, rest schematic
   * - Wake-up time
     - EN edge to within 2% of final, 120 ohm
     - 3.3
     - 6.2
     - 12.1
     - us
     - core extracted, rest schematic
   * - Output peak at wake-up
     - 120 ohm
     - 
     - 1.192
     - 1.218
     - V
     - core extracted, rest schematic
   * - Output peak at re-enable
     - no load, EN low for 2 us
     - 
     - 1.211
     - 1.231
     - V
     - core extracted, rest schematic
   * - Supply current at wake-up
     - peak, 120 ohm
     - 
     - 37
     - 73
     - mA
     - core extracted, rest schematic
   * - Undershoot
     - 0 to 10 mA in 1 us
     - 
     - 22
     - 34
     - mV
     - core extracted, rest schematic
   * - Phase margin
     - 0 and 10 mA
     - 66
     - 75 to 90
     - 
     - deg
     - core extracted, rest schematic
   * - Bandgap loop phase margin
     - 
     - 67
     - 69
     - 
     - deg
     - core extracted, rest schematic
   * - PSRR
     - 1 kHz, 10 mA
     - 49
     - 53
     - 
     - dB
     - core extracted, rest schematic
   * - Quiescent current
     - enabled, no load, tt only
     - 
     - 72.1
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
     - 192
     - 250
     - 250
     - uVrms
     - core extracted, rest schematic
   * - Output voltage, model
     - 10 mA
     - 1.1879
     - 1.1909
     - 1.1970
     - V
     - model
   * - Model against transistors
     - output at 10 mA, magnitude
     - 0.67
     - 0.90
     - 0.90
     - mV
     - model and transistors
   * - VREF
     - at the corner's temperature
     - 0.6008
     - 0.6014
     - 0.6036
     - V
     - bandgap bench, core extracted
   * - VREF drift
     - box over -40 to 85 C
     - 36
     - 36
     - 44
     - ppm/K
     - bandgap bench, core extracted
   * - Output noise, model
     - 10 Hz to 100 kHz, 10 mA
     - 222
     - 242
     - 244
     - uVrms
     - model
