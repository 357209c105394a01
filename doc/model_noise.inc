.. Written by potra/model_noise.py (make model-noise on commit 99dde57 with local changes).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference (uVrms)
     - Amplifier (uVrms)
     - Divider (uVrms)
     - Model total (uVrms)
     - Circuit (uVrms)
   * - tt
     - 32
     - 26
     - 27
     - 49
     - 50
   * - ss_cold
     - 25
     - 23
     - 29
     - 45
     - 46
   * - ff_hot
     - 39
     - 29
     - 24
     - 54
     - 55
