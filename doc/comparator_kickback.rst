Comparator kickback at wake-up
==============================

``make crossings`` read vce_wake 1.59 V at ff transistors with wcs passives, -20 C and 1.575 V, over the
specification's 1.5 V. The worst device was an input npn of the comparator (xcomp.xqb1) during the search, for
0.45 ns at one strobe.

Cause
-----

When the strobe falls, the precharge devices pull the latch's input nodes back to vcc. The inversion channel of
each latch input device (MIA/MIB, 8 x 1 um, gate on the npn collector) rises with them and drives its gate, so the
collector, which has only its 6 kohm load and about 80 fF to ground, was kicked 0.6 V above vcc (2.04 V) while the
emitter sat at 0.54 V. At the four corners of CI the same kick gave 1.34 to 1.38 V.

Fix
---

Each collector gets 200 fF of cap_cmim to vcc (CKA/CKB, 11.5 x 11.5 um). The kick falls to about a third, and the
preamplifier's time constant grows from 0.5 to 2 ns, against the 50 ns between a trial bit and its strobe.

Results
-------

- ``signoff sim records/crossings.toml wake --corner fast_devices_slow_passives``: vce_wake 1.395 V, with the
  worst device now the post-amplifier's Q7 at the release of pd (0.26 us), wake-up 2.15 us and gain 10.2 dB
  (schematic, mixer core extracted). The case stays as the vce_wake row of that corner in records/crossings.toml.
- ``signoff sim signoff/mixer.toml offset --corner tt --samples 3``: the offsets after calibration of the first
  three samples moved by under 0.001 mV (2.095, 0.400, 0.779 mV).
