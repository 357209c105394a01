.. Written by potra/model_noise.py (the .ci/run sign-off run of commit 4a9160d).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference (uVrms)
     - Amplifier (uVrms)
     - Divider (uVrms)
     - Model total (uVrms)
     - Circuit (uVrms)
   * - tt
     - 43
     - 26
     - 27
     - 57
     - 62
   * - ss_cold
     - 36
     - 23
     - 29
     - 52
     - 51
   * - ff_hot
     - 53
     - 29
     - 24
     - 65
     - 71
