IIP3 at slow over mismatch
==========================

The IIP3 bench at the slow corner with 8 fixed-seed mismatch samples, against the specification's -2 dBm and the -1 dBm of the project's iip3_margin row.

Made by ``make iip3-mismatch`` on 2026-12-24 at commit 2b90f99, which ran::

    signoff sim signoff/mixer.toml iip3 --corner slow --samples 8 -j 4 --out build/records/iip3-mismatch

signoff sim ended with exit code 0; its last line was: Not a sign-off. Schematic of bias, rf_input, lo_input, core_tail, if_filter and 6 more; runs in build/records/iip3-mismatch/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - slow
   * - iip3
     - at least -2
     - dBm
     - -0.3981 (schematic)
   * - iip3_margin
     - at least -1
     - dBm
     - -0.3981 (schematic)
