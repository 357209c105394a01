.. Written by potra/model_noise.py (the model bench of the .ci/run sign-off run of commit 1f0853f).

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference (uVrms)
     - Amplifier (uVrms)
     - Divider (uVrms)
     - Model total (uVrms)
     - Circuit (uVrms)
   * - tt
     - 239
     - 25
     - 27
     - 242
     - 250
   * - ss_cold
     - 241
     - 22
     - 29
     - 244
     - 192
   * - ff_hot
     - 219
     - 27
     - 24
     - 222
     - 234
