Post-amplifier base common mode during the search
=================================================

The post-amplifier's bases are biased from vb_pair through RB7/RB8 (60 kohm each). During WAKE, M1/M2 hold them at
vb_pair. When fast_settle falls, each base drops by its own base current times RB, about 38 mV at tt, with the
common-mode time constant RB (CF1 + CF3), about 0.5 us. The differential mode settles faster, through rpi as well.

Failure
-------

The wake bench printed a base common-mode error of 17 to 168 mV between the start and the end of the search, with a
differential error of 0.02 mV, and no cause was known.

Cause
-----

With the LO running, the IF filter outputs carry a common-mode ripple at twice the LO and its harmonics (68 mV at
1.81 GHz and 47 mV at 3.62 GHz, 0.22 V peak to peak at tt), which CF1/CF2 pass to the bases almost whole. The bench
read the base common mode as a single sample at each instant, so it mostly measured where on that ripple the sample
fell. Averaged over 200 ns, the base common mode at tt moves from 1.384 V to 1.378 V during the search, the tail of
the base-current drop above.

Fix
---

The wake bench now averages the base common mode and differential over the 200 ns (181 LO periods) before the
start and the end of the search. The remaining common-mode change is real and small, and it does not reach the
differential path:

- the differential error over the search is 0.12 to 0.13 mV at the bases at every corner;
- the offset bench, which then read the IF from ready until 5 us later, saw no drift beyond the reconnection transient
  described in the note on the offset after reconnection (at tt, 60 samples);
- the gain after ready was read over 0.4 us from 0.34 us after ready at tt, where the base common mode is within
  a few millivolts of its final value.

Results
-------

Schematic, wake bench (``signoff sim signoff/mixer.toml wake --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - base_cm_v
     - base_cm_error_mv
     - base_diff_error_mv
     - gain_db
     - wake_us
     - vce_max_v
   * - tt
     - 1.376
     - 6.5
     - -0.13
     - 8.67
     - 2.15
     - 1.34
   * - slow
     - 1.303
     - 7.9
     - -0.12
     - 10.32
     - 2.15
     - 1.38
   * - fast
     - 1.452
     - 4.3
     - -0.13
     - 6.62
     - 2.09
     - 1.38

The gain after ready is 0.13 dB lower than with the first post-amplifier at every corner (8.81, 10.5 and 6.74 dB
before). Over the same 0.4 us window the first circuit's run at tt reads 8.81 dB, so the window is not the cause.
The if_chain bench puts 0.06 dB of it on the post-amplifier's closed-loop gain at 10 MHz (-2.04 dB against
-1.98 dB). We expect this comes from the higher loop gain now that the followers no longer drive the 40 kohm
midpoint divider and the series switches of the old circuit, but we have not run that apart. The rest is not yet
explained.
