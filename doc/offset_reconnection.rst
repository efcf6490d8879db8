Offset after reconnection
=========================

During calibration the post-amplifier's loop must be open for the differential signal, so that a trim step settles
in the collector RC instead of the closed-loop high-pass time constant. The feedback capacitors CF3/CF4 stay on the
emitter followers Q9/Q10 at all times. While cal_en is high, both follower inputs are switched from their own IF
pin to the midpoint of the two pins (RF7/RF8, 20 kohm rppd each, joined by SB). Each follower then carries its own
VBE, and a trim step moves both free plates together, so the bases see no differential feedback. When cal_en
falls, SF7/SF8 put each follower back on its pin and short RF7/RF8.

Failure
-------

In the first circuit the free plates were disconnected from the followers during calibration and held at the
midpoint of the follower outputs, with no differential between them. At reconnection they moved to the follower
outputs, which differ by the followers' own mismatch (14.6 mV in the worst sample of a second draw at tt). The step
coupled through CF3/CF4 onto the bases and reached the IF as about -10 mV, then decayed through the weak base bias
with a time constant near 1 us. That draw read 9.0 mV after calibration, and 3 of its 30 samples were worse after
calibration than before it, although the search itself had found the right code.

Fix
---

- The plates are never disconnected, and during calibration they sit at the follower outputs with the followers
  driven from the IF midpoint. At reconnection each plate moves by half the residual IF differential, which the
  search has already brought within half an LSB plus the comparator's offset.
- Through RF7/RF8 each IF pin supplies one follower base current during calibration as well as afterwards, so the
  switch-over moves no offset. A first cut that hung both followers on if_n during calibration left a shift of
  -0.3 to -0.45 mV on each of four samples at tt, about what one follower base current gives across the collector
  loads.
- The remaining step is the residual itself. After ready the IF starts near 0.3 of the settled offset and moves
  towards it with the closed-loop high-pass time constant (about 1.3 us at tt), never past it. The offset bench
  of the runs below therefore took the largest IF differential from ready to 5 us after ready, which reads the
  settled value within 1%, and printed the value at ready as offset_ready_mv. The bench now holds 3 us after ready
  and fits the settling with one exponential (see the note on CI time).

Results
-------

Schematic, offset bench at tt, 30 mismatch samples each (``signoff sim signoff/mixer.toml offset --corner tt
--samples 30 [--seed 2] -j 2`` and ``-j 3``). The bench prints, and the sign-off report lists for each sample, the offset before
calibration, the code, the offset of a second comparator on the macro's tail line (a separate draw, not the
comparator inside the macro), the offset at ready and the offset after calibration.

.. list-table::
   :header-rows: 1

   * - Draw
     - Before calibration
     - After calibration
     - At ready
     - Codes
   * - default
     - 0.32 to 16.4 mV
     - 0.21 to 4.12 mV
     - 0.04 to 1.25 mV
     - 13 to 18
   * - seed 2
     - 1.69 to 15.9 mV
     - 0.21 to 3.97 mV
     - 0.11 to 1.37 mV
     - 13 to 19

Notes on the two draws:

- Seven samples end above their offset before calibration (six in the default draw, one with seed 2). Each started
  under 2.2 mV, within the quantisation of the mid code, and ends under 2.2 mV.
- Seven samples end above 2.6 mV plus the second comparator's offset, by 0.03 to 1.5 mV (worst: 4.12 mV against
  2.65 mV in the default draw, 3.97 mV against 3.07 mV with seed 2). That comparator is not the one that made the
  decisions, so the bound is only indicative. Over the 60 samples the signed offset after calibration has a mean
  of 0.3 mV and a standard deviation of 1.8 mV, which is what a uniform residual of half an LSB (1.5 mV) and a
  comparator of 0.9 mV sigma give together. A per-sample check against the macro's own comparator needs that
  comparator's offset, which the bench does not yet measure.
- The largest offset after calibration is 4.12 mV, against the 10 mV limit.
- At ready the IF is at 0.04 to 1.37 mV, so no step appears at reconnection.
- The same draw gave 0.215 to 6.76 mV after calibration with the first circuit (the draws differ, because the
  added devices shift the mismatch sequence).

The figures were taken with a netlist in which the core and the IF filter were those of commit fcd5c98.
