Model IIP3 and P1dB against tone level
======================================

Two tones at 915 and 917 MHz and a single tone at 915 MHz, each stepped in level, with the model's noise off so that the IM3 tones stand clear of it.

Made by ``make model-linearity`` on 2026-12-23 at commit b31f662, which ran::

    python3 scripts/model_records.py linearity --parameters build/records/model/bench/spec/model/tt/model.plusargs --out build/records/model

The model's parameters come from build/records/model/bench/spec/model/tt/model.plusargs, the model bench at tt on the extracted core. Every figure below is from the model.

IIP3 from the two-tone runs at -40 to -20 dBm per tone: -1.55 to -1.33 dBm.

Input P1dB from the single-tone runs (1 dB steps from -25 dBm): -10 dBm, the first level more than 1 dB under the gain of 8.89 dB at -25 dBm.

3 two-tone levels gave no intercept: -40 dBm (IM3 tone at 8 MHz (2.46e-06 V) is within 20 dB of the numerical floor (8.63e-07 V), so it is unmeasurable (not infinite)); -37.5 dBm (IM3 tone at 8 MHz (4.93e-06 V) is within 20 dB of the numerical floor (1.13e-06 V), so it is unmeasurable (not infinite)); -35 dBm (IM3 tone at 8 MHz (1.06e-05 V) is within 20 dB of the numerical floor (1.48e-06 V), so it is unmeasurable (not infinite))

.. list-table::
   :header-rows: 1

   * - Tone (dBm)
     - Fundamental at the IF (mV)
     - IM3 at the IF (mV)
     - IIP3 (dBm)
   * - -40
     - nan
     - nan
     - nan
   * - -37.5
     - nan
     - nan
     - nan
   * - -35
     - nan
     - nan
     - nan
   * - -32.5
     - 29.59
     - 0.02375
     - -1.55
   * - -30
     - 39.39
     - 0.05455
     - -1.41
   * - -27.5
     - 52.36
     - 0.1271
     - -1.35
   * - -25
     - 69.44
     - 0.2983
     - -1.33
   * - -22.5
     - 91.69
     - 0.7035
     - -1.35
   * - -20
     - 120.1
     - 1.663
     - -1.41
   * - -17.5
     - 155.1
     - 3.937
     - -1.55
   * - -15
     - 194.7
     - 9.327
     - -1.80
   * - -12.5
     - 231
     - 21.97
     - -2.28
   * - -10
     - 255.2
     - 41.25
     - -2.09
   * - -7.5
     - 270.5
     - 58.95
     - -0.88
   * - -5
     - 279.7
     - 72.33
     - 0.87

The record took 46 model runs.
