Extracted core against its schematic
====================================

The signal-path benches at each corner, once with the mixer core's schematic and once with its extracted netlist (capacitance only); every other block is its schematic in both runs.

Made by ``make extracted-vs-schematic`` on 2026-12-23 at commit 2c3333c, which ran::

    signoff sim signoff/mixer.toml gain iip3 noise rf_port --corner tt,slow,fast --samples 0 -j 5 --schematic --out build/records/extracted-vs-schematic/schematic
    signoff sim signoff/mixer.toml gain iip3 noise rf_port --corner tt,slow,fast --samples 0 -j 5 --out build/records/extracted-vs-schematic/extracted

signoff sim ended with exit code 1; its last line was: Not a sign-off. Schematic of bias, rf_input, lo_input, mixer_core, core_tail and 8 more; runs in build/records/extracted-vs-schematic/schematic/spec

signoff sim ended with exit code 1; its last line was: Not a sign-off. Schematic of bias, rf_input, lo_input, core_tail, if_filter and 7 more; runs in build/records/extracted-vs-schematic/extracted/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - fast schematic
     - fast extracted
     - slow schematic
     - slow extracted
     - tt schematic
     - tt extracted
   * - gain
     - at least 6
     - dB
     - 7.761 (schematic)
     - 7.79 (schematic)
     - 9.617 (schematic)
     - 9.572 (schematic)
     - 8.894 (schematic)
     - 8.885 (schematic)
   * - iip3
     - at least -2
     - dBm
     - 1.506 (schematic)
     - 1.192 (schematic)
     - -1.676 (schematic)
     - -1.86 (schematic)
     - -0.26 (schematic)
     - -0.4866 (schematic)
   * - nf_dsb
     - at most 14
     - dB
     - 14.38 (missed) (schematic)
     - 14.28 (missed) (schematic)
     - 13.05 (schematic)
     - 13.07 (schematic)
     - 13.58 (schematic)
     - 13.53 (schematic)
   * - nf_dsb_stretch
     - at most 11, stretch
     - dB
     - 14.38 (schematic)
     - 14.28 (schematic)
     - 13.05 (schematic)
     - 13.07 (schematic)
     - 13.58 (schematic)
     - 13.53 (schematic)
   * - quad_noise_3lo
     - reported
     - nV/rtHz
     - 1.482 (schematic)
     - 1.37 (schematic)
     - 1.337 (schematic)
     - 1.232 (schematic)
     - 1.406 (schematic)
     - 1.298 (schematic)
   * - quad_noise_5lo
     - reported
     - nV/rtHz
     - 1.257 (schematic)
     - 1.111 (schematic)
     - 1.052 (schematic)
     - 0.9365 (schematic)
     - 1.149 (schematic)
     - 1.02 (schematic)
   * - rf_port_passive
     - at least 0
     - ohm
     - 21.63 (schematic)
     - 20.36 (schematic)
     - 25.67 (schematic)
     - 24.08 (schematic)
     - 23.66 (schematic)
     - 22.25 (schematic)
   * - power
     - at most 14
     - mW
     - 14.72 (missed) (schematic)
     - 14.72 (missed) (schematic)
     - 10.23 (schematic)
     - 10.23 (schematic)
     - 12.29 (schematic)
     - 12.29 (schematic)
