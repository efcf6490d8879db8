Model gain over the band
========================

Conversion gain of the real-number model from 902 to 928 MHz in 2 MHz steps, a -30 dBm tone with the 905 MHz LO and the logic in reset, as in the gain bench.

Made by ``make model-band`` on 2026-12-23 at commit b31f662, which ran::

    python3 scripts/model_records.py band --parameters build/records/model/bench/spec/model/tt/model.plusargs --out build/records/model

The model's parameters come from build/records/model/bench/spec/model/tt/model.plusargs, the model bench at tt on the extracted core. Every figure below is from the model.

The gain spans 8.01 to 9.19 dB over the band (1.18 dB) with the LO at 905 MHz, so the IF runs from 1 to 23 MHz.

.. list-table::
   :header-rows: 1

   * - RF (MHz)
     - IF (MHz)
     - Gain (dB)
   * - 902
     - 3
     - 9.136
   * - 904
     - 1
     - 9.188
   * - 906
     - 1
     - 9.186
   * - 908
     - 3
     - 9.136
   * - 910
     - 5
     - 9.093
   * - 912
     - 7
     - 9.041
   * - 914
     - 9
     - 8.965
   * - 916
     - 11
     - 8.872
   * - 918
     - 13
     - 8.762
   * - 920
     - 15
     - 8.632
   * - 922
     - 17
     - 8.491
   * - 924
     - 19
     - 8.343
   * - 926
     - 21
     - 8.182
   * - 928
     - 23
     - 8.012

The record took 14 model runs.
