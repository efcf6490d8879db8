Offset over 100 mismatch samples
================================

The offset bench at the typical corner with 100 mismatch samples in place of the 30 of CI.

Made by ``make offset-100`` on 2026-12-23 at commit 687f53d, which ran::

    signoff sim signoff/mixer.toml offset --corner tt --samples 100 -j 4 --out build/records/offset-100

signoff sim ended with exit code 0; its last line was: Not a sign-off. Schematic of comparator, bias, rf_input, lo_input, core_tail and 7 more; runs in build/records/offset-100/spec

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt sample 1
     - tt sample 2
     - tt sample 3
     - tt sample 4
     - tt sample 5
     - tt sample 6
     - tt sample 7
     - tt sample 8
     - tt sample 9
     - tt sample 10
     - tt sample 11
     - tt sample 12
     - tt sample 13
     - tt sample 14
     - tt sample 15
     - tt sample 16
     - tt sample 17
     - tt sample 18
     - tt sample 19
     - tt sample 20
     - tt sample 21
     - tt sample 22
     - tt sample 23
     - tt sample 24
     - tt sample 25
     - tt sample 26
     - tt sample 27
     - tt sample 28
     - tt sample 29
     - tt sample 30
     - tt sample 31
     - tt sample 32
     - tt sample 33
     - tt sample 34
     - tt sample 35
     - tt sample 36
     - tt sample 37
     - tt sample 38
     - tt sample 39
     - tt sample 40
     - tt sample 41
     - tt sample 42
     - tt sample 43
     - tt sample 44
     - tt sample 45
     - tt sample 46
     - tt sample 47
     - tt sample 48
     - tt sample 49
     - tt sample 50
     - tt sample 51
     - tt sample 52
     - tt sample 53
     - tt sample 54
     - tt sample 55
     - tt sample 56
     - tt sample 57
     - tt sample 58
     - tt sample 59
     - tt sample 60
     - tt sample 61
     - tt sample 62
     - tt sample 63
     - tt sample 64
     - tt sample 65
     - tt sample 66
     - tt sample 67
     - tt sample 68
     - tt sample 69
     - tt sample 70
     - tt sample 71
     - tt sample 72
     - tt sample 73
     - tt sample 74
     - tt sample 75
     - tt sample 76
     - tt sample 77
     - tt sample 78
     - tt sample 79
     - tt sample 80
     - tt sample 81
     - tt sample 82
     - tt sample 83
     - tt sample 84
     - tt sample 85
     - tt sample 86
     - tt sample 87
     - tt sample 88
     - tt sample 89
     - tt sample 90
     - tt sample 91
     - tt sample 92
     - tt sample 93
     - tt sample 94
     - tt sample 95
     - tt sample 96
     - tt sample 97
     - tt sample 98
     - tt sample 99
     - tt sample 100
   * - offset
     - at most 10
     - mV
     - 2.095 (schematic)
     - 0.3987 (schematic)
     - 0.7789 (schematic)
     - 2.755 (schematic)
     - 1.17 (schematic)
     - 1.72 (schematic)
     - 1.1 (schematic)
     - 0.8743 (schematic)
     - 1.078 (schematic)
     - 2.505 (schematic)
     - 4.702 (schematic)
     - 0.1206 (schematic)
     - 2.057 (schematic)
     - 4.67 (schematic)
     - 2.789 (schematic)
     - 0.4077 (schematic)
     - 2.04 (schematic)
     - 1.652 (schematic)
     - 1.793 (schematic)
     - 0.7577 (schematic)
     - 2.596 (schematic)
     - 1.106 (schematic)
     - 3.49 (schematic)
     - 0.545 (schematic)
     - 2.096 (schematic)
     - 0.9853 (schematic)
     - 0.4363 (schematic)
     - 1.069 (schematic)
     - 2.232 (schematic)
     - 1.383 (schematic)
     - 1.417 (schematic)
     - 1.362 (schematic)
     - 0.549 (schematic)
     - 1.08 (schematic)
     - 3.313 (schematic)
     - 1.787 (schematic)
     - 2.597 (schematic)
     - 3.878 (schematic)
     - 3.06 (schematic)
     - 0.1427 (schematic)
     - 0.6006 (schematic)
     - 3.036 (schematic)
     - 1.098 (schematic)
     - 1.01 (schematic)
     - 0.3506 (schematic)
     - 1.805 (schematic)
     - 1.638 (schematic)
     - 2.567 (schematic)
     - 1.738 (schematic)
     - 3.348 (schematic)
     - 0.4228 (schematic)
     - 0.6346 (schematic)
     - 0.6521 (schematic)
     - 2.713 (schematic)
     - 1.715 (schematic)
     - 3.767 (schematic)
     - 3.927 (schematic)
     - 0.7082 (schematic)
     - 1.145 (schematic)
     - 0.3462 (schematic)
     - 0.6443 (schematic)
     - 3.273 (schematic)
     - 2.491 (schematic)
     - 2.093 (schematic)
     - 1.9 (schematic)
     - 0.2037 (schematic)
     - 0.8709 (schematic)
     - 3.891 (schematic)
     - 1.467 (schematic)
     - 0.7273 (schematic)
     - 0.7182 (schematic)
     - 0.6853 (schematic)
     - 0.9656 (schematic)
     - 1.239 (schematic)
     - 2.61 (schematic)
     - 0.9029 (schematic)
     - 2.756 (schematic)
     - 2.231 (schematic)
     - 0.1343 (schematic)
     - 0.2744 (schematic)
     - 1.917 (schematic)
     - 3.062 (schematic)
     - 0.6647 (schematic)
     - 0.555 (schematic)
     - 1.093 (schematic)
     - 2.779 (schematic)
     - 1.566 (schematic)
     - 1.287 (schematic)
     - 1.878 (schematic)
     - 0.3461 (schematic)
     - 2.06 (schematic)
     - 3.17 (schematic)
     - 3.419 (schematic)
     - 1.483 (schematic)
     - 0.5568 (schematic)
     - 0.1494 (schematic)
     - 0.5673 (schematic)
     - 1.48 (schematic)
     - 0.2791 (schematic)
     - 2.202 (schematic)
   * - offset_precal
     - reported
     - mV
     - 1.913 (schematic)
     - 5.137 (schematic)
     - 15.36 (schematic)
     - 7.979 (schematic)
     - 0.9582 (schematic)
     - 1.574 (schematic)
     - 6.513 (schematic)
     - 4.623 (schematic)
     - 0.9342 (schematic)
     - 12.19 (schematic)
     - 1.694 (schematic)
     - 11.26 (schematic)
     - 2.022 (schematic)
     - 1.237 (schematic)
     - 7.378 (schematic)
     - 0.1025 (schematic)
     - 2.447 (schematic)
     - 7.562 (schematic)
     - 9.169 (schematic)
     - 5.925 (schematic)
     - 3.236 (schematic)
     - 20.86 (schematic)
     - 8.947 (schematic)
     - 5.596 (schematic)
     - 7.328 (schematic)
     - 10.33 (schematic)
     - 0.8266 (schematic)
     - 3.451 (schematic)
     - 3.307 (schematic)
     - 9.137 (schematic)
     - 1.986 (schematic)
     - 1.678 (schematic)
     - 0.7265 (schematic)
     - 5.608 (schematic)
     - 12.92 (schematic)
     - 1.759 (schematic)
     - 3.26 (schematic)
     - 9.698 (schematic)
     - 9.151 (schematic)
     - 5.773 (schematic)
     - 6.432 (schematic)
     - 8.452 (schematic)
     - 13.35 (schematic)
     - 0.9812 (schematic)
     - 5.654 (schematic)
     - 16.74 (schematic)
     - 7.61 (schematic)
     - 7.715 (schematic)
     - 12.37 (schematic)
     - 2.115 (schematic)
     - 0.2436 (schematic)
     - 6.19 (schematic)
     - 0.7813 (schematic)
     - 2.879 (schematic)
     - 6.694 (schematic)
     - 3.882 (schematic)
     - 4.492 (schematic)
     - 20.44 (schematic)
     - 4.234 (schematic)
     - 5.143 (schematic)
     - 11.13 (schematic)
     - 3.478 (schematic)
     - 3.069 (schematic)
     - 7.762 (schematic)
     - 2.021 (schematic)
     - 5.65 (schematic)
     - 0.9329 (schematic)
     - 15.54 (schematic)
     - 12.82 (schematic)
     - 0.7425 (schematic)
     - 4.415 (schematic)
     - 1.008 (schematic)
     - 4.782 (schematic)
     - 1.55 (schematic)
     - 2.834 (schematic)
     - 0.7506 (schematic)
     - 4.132 (schematic)
     - 2.615 (schematic)
     - 11.24 (schematic)
     - 10.31 (schematic)
     - 6.936 (schematic)
     - 3.137 (schematic)
     - 0.6656 (schematic)
     - 0.1251 (schematic)
     - 6.532 (schematic)
     - 7.408 (schematic)
     - 12.92 (schematic)
     - 14.61 (schematic)
     - 12.54 (schematic)
     - 6.058 (schematic)
     - 8.691 (schematic)
     - 12.86 (schematic)
     - 8.768 (schematic)
     - 1.812 (schematic)
     - 11.04 (schematic)
     - 9.546 (schematic)
     - 11.94 (schematic)
     - 1.627 (schematic)
     - 6.022 (schematic)
     - 2.323 (schematic)
