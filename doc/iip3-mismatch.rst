IIP3 at slow over mismatch
==========================

The IIP3 bench at the slow corner with 8 fixed-seed mismatch samples, against the specification's -2 dBm and the -1 dBm of the project's iip3_margin row.

Made by ``make iip3-mismatch`` on 2026-12-24 at commit 7259fee, which ran::

    signoff sim signoff/mixer.toml iip3 --corner slow --samples 8 -j 8 --out build/records/iip3-mismatch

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
     - -0.3982 (schematic)
   * - iip3_margin
     - at least -1
     - dBm
     - -0.3982 (schematic)

The table gives the nominal sample. Over the mismatch samples signoff sim printed each figure's least and greatest value and its sigma::

    iip3 slow mismatch: iip3_dbm=-0.72738..0.15404(sigma 0.276), iip3_low_dbm=-0.72738..0.15404(sigma 0.276), iip3_high_dbm=-0.47415..0.51887(sigma 0.308), pin_dbm=-24.255..-24.243(sigma 0.0039), im3_low_dbc=-48.796..-47.044(sigma 0.55), im3_high_dbc=-49.526..-47.551(sigma 0.615)
