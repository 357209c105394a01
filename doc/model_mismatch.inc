.. Written by potra/model_mismatch.py (make model-mismatch, simulated on commit d6c3689 with 30 and 300 samples at tt, reported on commit 3d13430).

.. list-table::
   :header-rows: 1

   * - Block parameter
     - Mean
     - Sigma
     - VOUT sigma alone (mV)
   * - VREF
     - 602.6 mV
     - 2.67 mV
     - 5.34
   * - amplifier offset Vos
     - -0.8311 mV
     - 1.19 mV
     - 2.38
   * - finite-gain term (VEA - Vbal) / A
     - -5.21 mV
     - 0.324 mV
     - 0.65
   * - divider ratio
     - 4.999e+05 ppm
     - 728 ppm
     - 1.74

Model, 100000 draws: mean 1.1933 V, sigma 6.12 mV (root sum of squares 6.13 mV), from 30 block samples.

Transistors, 300 samples: mean 1.1918 V, sigma 6.30 mV.
