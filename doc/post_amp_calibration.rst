Calibration with the resized post-amplifier
===========================================

The post-amplifier was resized for noise and linearity. The calibration switches SF7/SF8 are 40u/0.13u with 8
fingers (4u before), CF1 to CF4 are 6.0 pF (63.2 um square MIM, 4.0 pF before), the base resistors RB7/RB8 are 40
kohm (60 kohm before) and the pair tail M5 has 23 units (about 1.15 mA at tt, 20 units before). The calibration
sequence is unchanged: WAKE holds the bases at vb_pair for 8 clocks, SETTLE lets them free for 16 clocks, the search
takes 10 clocks with the half-LSB cell on, and RECONNECT closes the loop 4 clocks before ready.

Every figure below is from commit 707cf61 with the mixer core extracted (capacitance only) and every other block
its schematic, except the offset run with a 3 us hold, which is from commit b3bb23b (the same circuit). Runs
marked "working copy" are decks that ``signoff sim`` wrote for one sample, copied to a scratch folder with more
nodes saved, and run there with ngspice, some with one change named in the table.

Wake-up and offset
------------------

Wake bench (``signoff sim signoff/mixer.toml wake --corner CORNER``, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_us
     - gain_db
     - vce_max_v
     - base_cm_v
     - base_cm_error_mv
     - base_diff_error_mv
   * - tt
     - 2.15
     - 8.88
     - 1.32
     - 1.383
     - 5.1
     - -0.11
   * - slow
     - 2.15
     - 9.58
     - 1.36
     - 1.310
     - 6.2
     - -0.09
   * - fast
     - 2.10
     - 7.78
     - 1.38
     - 1.458
     - 3.5
     - -0.11

Wake-up time is unchanged, and the gain after ready is 0.1 to 0.17 dB higher than with the first sizes (8.75, 9.48
and 7.61 dB). The worst VCE is the post-amplifier's Q9 at ready at tt, its Q7 at the release of pd at slow, and the
bias cell's Q21 at the release of pd at fast.

Offset bench at tt, 30 mismatch samples (``signoff sim signoff/mixer.toml offset --corner tt -j 3``):

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 us hold after ready
     - 3 us hold after ready
   * - offset after calibration
     - 0.046 to 5.38 mV on 28 samples, 2 not measured
     - 0.046 to 5.38 mV on 30 samples
   * - offset before calibration
     - 0.26 to 24.5 mV
     - 0.26 to 24.5 mV
   * - offset at ready
     - 0.010 to 1.68 mV
     - 0.010 to 1.68 mV
   * - codes
     - 13 to 21
     - 13 to 21

With the 2 us hold the post-processing could not read samples 1 and 22. Their residuals are small (0.12 and 0.34 mV
in a working copy run to 8 us), and at that size a second, slower part of the settling after ready (time constant
near 2 us) is not negligible, so the single-exponential fit gave 2.3 and 3.8 us and the measure refused the value.
The bench now holds 3 us and reads every sample. The worst is sample 26 (5.38 mV), and samples 1 and 22 read 0.13
and 0.46 mV. Samples 5, 15, 16 and 20 end above their offset before calibration (by 0.05 to 0.2 mV, each under 3.8
mV). On the working copies of samples 1, 9, 10, 22 and 26 the offset read over a 3 us hold is within 0.012 mV of
the one read over 5.7 us.

Charge injection at the cal_en edge
-----------------------------------

When cal_en falls, SF7/SF8 turn on and SB turns off. We ran samples 26, 9 and 10 (the three worst after
calibration) in working copies with SF7/SF8 at 40u and at 4u (same fingers, so the same mismatch draw) and took the
difference as the part that the wider switches inject.

.. list-table::
   :header-rows: 1

   * - Sample
     - IF step, -2 ns to +50 ns
     - Injected part at +20 to +700 ns
     - Largest injected part, first 2.4 ns
     - Residual after calibration
   * - 26
     - +0.46 mV
     - -0.004 to -0.007 mV
     - 0.77 mV
     - -5.38 mV
   * - 9
     - +0.13 mV
     - -0.003 to -0.005 mV
     - 0.50 mV
     - +4.21 mV
   * - 10
     - +4.32 mV
     - +0.002 to +0.003 mV
     - 0.80 mV
     - -3.90 mV

- The lasting part is under 0.01 mV at the IF (the difference covers 36 of the 40 um, so scaled to 40 um it is
  still under 0.01 mV), 0.13% of the residual or less. The switches short each follower
  input to its own pin, so their channel charge leaves through the collector loads within about 2 ns.
- The base common mode dips by about 90 mV for 0.4 ns at the edge (10 mV with 4u switches). The base difference
  moves by under 0.001 mV more than with 4u switches.
- The step at the edge itself is the half-LSB cell turning off and the follower plates moving by half the
  residual, both seen at about 0.3 of their settled size because the loop is closed from then on.

Base settling against SETTLE
----------------------------

When fast_settle falls, each base drops by its own base current times RB. The common mode settles with RB (CF1 +
CF3), about 500 ns, as before. The difference settles through rpi as well, and with the larger CF1/CF3 it now takes
longer. We fitted one exponential to the base difference of sample 26 between 0.1 us after fast_settle falls and
the start of the search (working copies at tt and, with the same seed, at the slow and fast corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - Time constant
     - Base step
     - Left at search start (base / IF)
     - Left at search end (base)
     - IF per base difference
   * - tt
     - 297 ns
     - 2.47 mV
     - 0.17 mV / 1.44 mV
     - 0.031 mV
     - 8.6
   * - slow
     - 326 ns
     - 2.44 mV
     - 0.21 mV / 1.96 mV
     - 0.046 mV
     - 9.2
   * - fast
     - 275 ns
     - 2.33 mV
     - 0.13 mV / 0.99 mV
     - 0.021 mV
     - 7.7

SETTLE (800 ns) is 2.5 time constants at slow, against the 5 that the design review asked for (case 8). Samples 9 and 10 at tt have
time constants of 312 and 293 ns and leave 0.07 and 0.12 mV at the base. The wake bench runs without mismatch,
so its base_diff_error_mv (-0.09 to -0.11 mV) shows the search's own disturbance described below, not this
settling.

To bring the part left at search start under 0.1 LSB (0.5 mV at the IF, 0.055 mV at the base) at slow, SETTLE
must be 3.8 time constants, 25 clocks. That costs 0.45 us of wake-up (about 2.6 us, against the specification's
3 us). SETTLE of 24 clocks, which we ran, leaves about 0.57 mV at the IF at slow. The next section shows that a
longer SETTLE alone is not enough.

IF settling during the search and after ready
---------------------------------------------

The worst samples of the 30 show what the design review saw with another draw: the IF at ready is near 0.3 of
the offset that it reaches about 4 us later. For sample 26:

.. list-table::
   :header-rows: 1

   * - Instant
     - IF
     - Base difference
   * - fast_settle falls (0.76 us)
     - 42.4 mV
     - -0.11 mV
   * - pre-calibration read (1.56 us)
     - 22.7 mV
     - -2.43 mV
   * - last strobe (2.01 us)
     - -1.28 mV
     - -2.46 mV
   * - cal_en falls (2.06 us)
     - -1.49 mV
     - -2.48 mV
   * - ready (2.26 us)
     - -1.54 mV
     - -2.18 mV
   * - 8 us
     - -5.34 mV
     - -2.61 mV

We separated the causes with working copies:

- Nothing new arises after ready. With cal_en kept high after the search (half-LSB cell off), the IF settles in
  the open loop to -5.26 mV, against -5.34 mV with the loop closed. After ready the IF only approaches the same
  value with the closed-loop high-pass time constant (1.2 to 1.3 us), starting near 0.3 of it, as a trim step
  does in the closed loop. The charge injection above is under 0.01 mV.
- During the search the loop is not quite open. The follower inputs are joined by SB (1u/0.13u, about 2 kohm)
  and fed from the pins by RF7/RF8 (20 kohm each), so 5.3% of every IF step reaches the follower outputs and 2.1%
  reaches the bases through CF3. Each trim step is therefore seen at its strobe at about 85% of its size, and the
  rest arrives with the base time constant of about 300 ns, while a bit is decided every 100 ns. At the end of
  the search of sample 26 the base was still 0.13 mV (1.1 mV at the IF) from its final value.
- The base settling left over from SETTLE adds to this, as in the previous section.
- The bases' common mode moves 2 mV during the search but reaches the difference only through mismatch, and the
  runs with a wider SB below read the right code with the same common-mode drift. The comparator's kickback was
  not measured apart.

Samples rerun with one change each (working copies, tt):

.. list-table::
   :header-rows: 1

   * - Sample
     - As drawn
     - SETTLE 24
     - SETTLE 48
     - SB 10u/0.13u, 2 fingers
     - SB 10u and SETTLE 24
   * - 26
     - code 21, -5.38 mV
     - code 20, -0.03 mV
     - code 20, -0.03 mV
     - code 20, -0.03 mV
     - code 20, -0.03 mV
   * - 10
     - code 20, -3.90 mV
     - code 20, -3.90 mV
     - code 19, +1.41 mV
     - code 19, +1.41 mV
     - code 19, +1.41 mV
   * - 9
     - code 16, +4.21 mV
     - code 16, +4.21 mV
     - code 16, +4.21 mV
     - code 17, -0.87 mV
     - code 16, +4.21 mV
   * - 22
     - code 15, +0.34 mV
     -
     -
     - code 15, +0.34 mV
     -

With SB ten times wider the part of an IF step that reaches the bases falls from 2.1% to 0.21%, and samples 26
and 10 find the code whose residual is under half an LSB (the LSB is 5.1 to 5.4 mV in these samples) without a
longer SETTLE. A longer SETTLE alone fixes sample 26 at 24 clocks and sample 10 only at 48 clocks, which the
wake-up limit does not allow. Sample 9 needs 1.7 mV of error in its last decision to choose code 16 (+4.21 mV)
over code 17 (-0.87 mV). The wider SB gave code 17, but the wider SB with SETTLE 24 gave code 16 again, so about
1.7 mV comes from elsewhere in this sample, most likely the comparator's own offset (0.9 mV sigma), which the
bench does not measure.

Wider SB
--------

SB is now 10u/0.13u with 2 fingers, so that the loop is open during the search. It is off in operation, where it
adds about 10 to 15 fF of overlap and junction capacitance on each follower input. SETTLE stays at 16 clocks,
because the wider SB alone brings the two worst samples to the right code and a longer SETTLE costs 0.45 us of
wake-up. Figures with the wider SB, extracted core, at the commit that made it (``signoff sim
signoff/mixer.toml BENCH --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - slow
     - fast
   * - offset after calibration, worst of 30 samples
     - 3.87 mV
     - not run
     - not run
   * - offset before calibration, largest of 30
     - 26.5 mV
     - not run
     - not run
   * - wake_us
     - 2.15
     - 2.15
     - 2.10
   * - base_diff_error_mv over the search
     - -0.039
     - -0.035
     - -0.038
   * - gain after wake-up
     - 9.09 dB
     - 9.84 dB
     - 8.00 dB
   * - post-amplifier loop phase margin
     - 58.0 deg
     - 56.1 deg
     - 61.1 deg
   * - noise figure estimate
     - not rerun
     - not rerun
     - 13.74 dB

The base difference that moves during the search fell from about 0.11 to 0.04 mV at every corner. One sample of
the 30 (sample 22, 0.10 mV at ready) drifts by a few hundredths of a millivolt per microsecond through the whole
hold, too slowly for the fit to find its settled value. The offset measure now takes such a sample when the fit
leaves less than 0.5 mV to go, and then counts the last magnitude plus all of that, 0.29 mV here. A larger drift is
still refused.

Seed 26 with the first sizes read -3.01 mV (code 20) at slow and -6.47 mV (code 22) at fast in working copies.
CI runs mismatch at tt only, so these are outside the offset row. We did not rerun them with the wider SB.
