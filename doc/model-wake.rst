Model wake-up time
==================

Wake-ups of the model from power-down with pd falling at points 2 ns apart over one 50 ns clock period, the -30 dBm RF tone switched on by ready, and the wake-up time taken as in the wake bench (IF tone within 1 dB of its final level, with ready).

Made by ``make model-wake`` on 2026-12-23 at commit b31f662, which ran::

    python3 scripts/model_records.py wake --parameters build/records/model/bench/spec/model/tt/model.plusargs --out build/records/model

The model's parameters come from build/records/model/bench/spec/model/tt/model.plusargs, the model bench at tt on the extracted core. Every figure below is from the model.

Over 25 wake-ups with pd falling at 0 to 48 ns into the clock period, the wake-up time spans 2.120 to 2.160 us (mean 2.140 us), against the specification's 3 us.

.. list-table::
   :header-rows: 1

   * - pd fall in the clock period (ns)
     - Ready (us)
     - Wake-up (us)
   * - 0
     - 2.025
     - 2.130
   * - 2
     - 2.023
     - 2.130
   * - 4
     - 2.021
     - 2.120
   * - 6
     - 2.019
     - 2.120
   * - 8
     - 2.017
     - 2.120
   * - 10
     - 2.015
     - 2.120
   * - 12
     - 2.013
     - 2.120
   * - 14
     - 2.061
     - 2.160
   * - 16
     - 2.059
     - 2.160
   * - 18
     - 2.057
     - 2.160
   * - 20
     - 2.055
     - 2.160
   * - 22
     - 2.053
     - 2.160
   * - 24
     - 2.051
     - 2.150
   * - 26
     - 2.049
     - 2.150
   * - 28
     - 2.047
     - 2.150
   * - 30
     - 2.045
     - 2.150
   * - 32
     - 2.043
     - 2.150
   * - 34
     - 2.041
     - 2.140
   * - 36
     - 2.039
     - 2.140
   * - 38
     - 2.037
     - 2.140
   * - 40
     - 2.035
     - 2.140
   * - 42
     - 2.033
     - 2.140
   * - 44
     - 2.031
     - 2.130
   * - 46
     - 2.029
     - 2.130
   * - 48
     - 2.027
     - 2.130

The record took 25 model runs.
