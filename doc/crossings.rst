Crossings of the operating ranges
=================================

Each block's shortest bench at the corners that cross the specification's ranges: slow and fast process at the other end of the supply, and the passives against the transistors (records/crossings.toml).

Made by ``make crossings`` on 2026-12-23 at commit d762fc7, which ran::

    signoff sim records/crossings.toml startup rf_port if_chain stability powerdown gain iip3 wake --corner slow_high_supply,fast_low_supply,slow_devices_fast_passives,fast_devices_slow_passives --samples 0 -j 3 --out build/records/crossings

signoff sim ended with exit code 1; its last line was: Not a sign-off. Schematic of bias, rf_input, lo_input, core_tail, if_filter and 24 more; runs in build/records/crossings/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - slow_high_supply
     - fast_low_supply
     - slow_devices_fast_passives
     - fast_devices_slow_passives
     - slow_high_supply temp=85
     - fast_low_supply temp=85
     - slow_devices_fast_passives temp=85
     - fast_devices_slow_passives temp=85
   * - gain
     - at least 6
     - dB
     - 9.669 (schematic)
     - 7.72 (schematic)
     - 7.002 (schematic)
     - 10.3 (schematic)
     - not run
     - not run
     - not run
     - not run
   * - iip3
     - at least -2
     - dBm
     - -1.823 (schematic)
     - 1.197 (schematic)
     - 1.519 (schematic)
     - -2.05 (missed) (schematic)
     - not run
     - not run
     - not run
     - not run
   * - rf_port_passive
     - at least 0
     - ohm
     - 24.08 (schematic)
     - 20.36 (schematic)
     - 20.2 (schematic)
     - 24.25 (schematic)
     - not run
     - not run
     - not run
     - not run
   * - hp_corner
     - at most 2
     - MHz
     - 0.1439 (schematic)
     - 0.1786 (schematic)
     - 0.3636 (schematic)
     - 0.07909 (schematic)
     - not run
     - not run
     - not run
     - not run
   * - wake
     - at most 3
     - us
     - 2.15 (schematic)
     - 2.1 (schematic)
     - 2.1 (schematic)
     - 2.15 (schematic)
     - not run
     - not run
     - not run
     - not run
   * - function_typ
     - at least 6
     - dB
     - 9.567 (schematic)
     - 7.537 (schematic)
     - 6.859 (schematic)
     - 10.22 (schematic)
     - not run
     - not run
     - not run
     - not run
   * - function
     - at least 6
     - dB
     - 9.567 (schematic)
     - 7.537 (schematic)
     - 6.859 (schematic)
     - 10.22 (schematic)
     - not run
     - not run
     - not run
     - not run
   * - power
     - at most 14
     - mW
     - 11.68 (schematic)
     - 12.99 (schematic)
     - 12.66 (schematic)
     - 12.02 (schematic)
     - not run
     - not run
     - not run
     - not run
   * - pd_current
     - at most 1
     - uA
     - not run
     - not run
     - not run
     - not run
     - 0.02883 (schematic)
     - 0.4887 (schematic)
     - 0.02518 (schematic)
     - 0.5186 (schematic)
   * - vce_powerdown
     - at most 1.5
     - V
     - 0.8631 (schematic)
     - 0.6041 (schematic)
     - 0.6181 (schematic)
     - 0.8523 (schematic)
     - not run
     - not run
     - not run
     - not run
   * - vce_wake
     - at most 1.5
     - V
     - 1.457 (schematic)
     - 1.247 (schematic)
     - 1.23 (schematic)
     - 1.594 (missed) (schematic)
     - not run
     - not run
     - not run
     - not run
   * - startup
     - at most 1
     - us
     - 0.184 (schematic)
     - 0.8167 (schematic)
     - 0.3034 (schematic)
     - 0.1427 (schematic)
     - not run
     - not run
     - not run
     - not run
