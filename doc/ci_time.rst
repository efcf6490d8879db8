CI time
=======

The specification aims CI at 30 minutes. With the I/Q macro, the clean-clone ``.ci/run`` at commit 3cfad4e
(8 cores, empty HOME, no other load) took 2407 s: about 240 s for the build and the tests, then 1931 s for the
benches of signoff/mixer.toml and 378 s for its four faults, with signoff/mixer_iq.toml (1726 s of benches, 153 s
of faults) and signoff/mixer_core.toml running beside them. That is 607 s over the aim, so signoff/pending holds
ci_time. The CPU time was not measured. Both configurations ran side by side on 8 slots each, so every core was busy
for most of the run, which bounds it by 8 x 2407 s, about 321 core-minutes, and puts it well over the 200
core-minutes that the team keeps to. The runs' own times add up to 26,800 s with about two runs a core.

Before the I/Q macro, the run at commit bdbf922 took 1795 s: about 90 s for the build and the tests, then 1372 s
for the benches of signoff/mixer.toml and 334 s for its four planted faults.

I/Q macro
---------

Each run of the I/Q macro solves about twice the equations of the single macro. The table gives each run's time in
the CI run at 3cfad4e, with up to 16 runs at once on 8 cores, and the time-out of signoff/mixer_iq.toml. Quiet
runs in the main worktree, with two or three other runs on the machine, took 749 to 790 s for the wake bench at tt
and fast, 148 to 215 s for the iq bench, 327 s for the model bench and 105 to 115 s for an offset sample.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run in CI
     - Time-out
   * - iq_wake (2.7 us, reltol 3e-3)
     - 3
     - 1651 to 1720
     - 60 min
   * - iq_noise
     - 1
     - 745
     - 30 min
   * - iq_model (with the transistor iq deck)
     - 1
     - 709
     - 20 min
   * - iq (0.5 us, logic tied off)
     - 3 and 2 mismatch samples
     - 378 to 455
     - 20 min
   * - iq_offset (3 us after ready)
     - 3 samples at tt
     - 217 to 236
     - 20 min
   * - iq_powerdown
     - 3
     - 210 to 248
     - 30 min
   * - iq_flow
     - 1
     - 184
     - 10 min
   * - lo_quadrature, lo_buffer
     - 3 each
     - 74 to 164
     - 30 min
   * - iq_rf_port, iq_stability, iq_startup, iq_logic
     - 3 each, iq_logic once
     - 1 to 11
     - 30 min
   * - fault quadrature_branch_swap (iq bench)
     - 3
     - 135 to 149
     -

The single macro's runs in the same CI run: wake 657 to 745 s, iip3 1028 to 1083 s, offset 128 to 212 s a sample,
model 302 to 316 s, gain 320 to 354 s, powerdown 108 to 172 s.

Where the time goes
-------------------

Each ngspice run of the whole macro solves about 2250 equations. Loading the kit's models takes about 2 s, so the
time steps take nearly all of a run. Wherever the 905 MHz LO runs, the time step follows the LO edges (14 ps on the edges, 43 ps on the flat
tops). signoff starts the runs in the order of the specification's rows, on 8 slots, and each fault gets 2 cores.

The table gives each run's time in the CI run at bdbf922, with 8 runs at once, and the time-out that
signoff/mixer.toml sets (``minutes``; signoff's default is 30 minutes). Quiet runs of the same benches on this
machine took 600 to 740 s for the wake bench, 340 to 450 s for the IIP3 bench, about 100 s for the gain bench and
about 125 s for the model bench, so every time-out is at least three times the quiet run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run in CI
     - Time-out
   * - wake (2.7 us)
     - 3
     - 755 to 916
     - 40 min
   * - iip3 (1.3 us, reltol 1e-4, logic tied off)
     - 3
     - 385 to 420
     - 35 min
   * - model
     - 3
     - 227 to 239
     - 10 min
   * - flow
     - 1
     - 148
     - 10 min
   * - gain (0.5 us, logic tied off)
     - 3
     - 128 to 138
     - 10 min
   * - powerdown
     - 6
     - 64 to 114
     - 30 min
   * - noise
     - 3
     - 68 to 78
     - 30 min
   * - offset (3 us after ready)
     - 30 samples at tt
     - 62 to 82
     - 10 min
   * - logic
     - 1
     - 46
     - 30 min
   * - rf_port, if_chain, stability, startup
     - 3 each
     - 1 to 4
     - 30 min

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - The offset bench runs 7.5 us instead of 12.6 us and the wake bench 3.0 us, each saving only the nodes that
       its measures need (design review, case L7)
     - 2215 s at commit 895db42, before the model, the logic's bench and flow, and their faults
   * - 2
     - The two configurations run side by side. Listing the long benches first in signoff/mixer.toml was tried
       and had no effect, because signoff follows the order of the rows.
     - 3058 s at commit 7cc180b and 2865 s at commit 445a83f, with every part of the specification built
   * - 3
     - The offset bench's largest time step raised from 2 to 5 ns (three samples at tt, a working copy)
     - the same offsets within 0.001 mV and the same 2.5 minutes a sample, so the step bound does not set the
       run time. Not kept.
   * - 4
     - Each run shortened to what its figure needs, listed below
     - 1552 s at commit a162613
   * - 5
     - The IIP3 and gain benches tie the logic to its reset state with the kit's tie cells instead of running it in
       d_cosim, and the IIP3 run stops at 1.3 us and reads from 0.3 us (design note "Post-amplifier noise and
       linearity"): 385 to 420 s a run instead of 940 to 990 s
     - 1795 s at commit bdbf922, with three more noise runs, a longer offset hold, the model's wake-ups and a
       fourth fault added
   * - 6
     - The wake benches of both macros at reltol 3e-3 instead of 1e-3. At tt the single macro's gain moved by
       0.04 dB, its largest VCE by 8 mV and its wake time not at all, and the run took 465 s instead of 732 s. The
       I/Q wake bench took 749 to 790 s a run in the main worktree, where the first buffer at 1e-3 had taken 1783 s
       at tt.
     - part of the run at 3cfad4e
   * - 7
     - The I/Q macro's runs shortened to what each figure needs: one 0.5 us iq run gives gain, gain and phase
       error, image rejection and the sense of quadrature; two-channel IIP3 and the image run are records outside
       CI; noise and the model run at tt only; three offset samples
     - 2407 s at commit 3cfad4e, 607 s over the aim

The changes of attempt 4:

- The offset bench holds 2.0 us after ready instead of 5.2 us. ``python3 -m mixmeas offset`` fits one exponential
  to the IF from 0.1 us after ready and takes the larger of the largest IF magnitude after ready and the settled
  value. On five samples at tt the 2 us fit and a fit over the whole 5 us agree within 0.012 mV, and both read 0.005
  to 0.03 mV above the old 5 us reading, which was still settling. The second comparator is strobed only over the
  36 clock periods of its sweep, since its decisions had more than doubled the run time; its offset is now read in steps of
  0.33 mV instead of 0.09 mV.
- With the resized post-amplifier the offset bench holds 3 us after ready, because a 2 us hold left two samples
  of small residual unread (the note on calibration with the resized post-amplifier).
- The gain bench fits a cubic drift out of the IF together with the tone, as the IIP3 bench does, and reads 0.3 to
  0.5 us of a 0.5 us run. The post-amplifier's settling from its operating point had leaked into the 10 MHz bin and
  read 0.14 dB high (design note "Gain window"), so the gain row now prints the drift-free figure. The model bench
  runs the same deck and window.
- The wake bench runs 2.7 us and reads its gain over the last 0.2 us with the same fit (8.749 dB at tt against
  8.747 dB over the last 0.4 us without it).
- The powerdown bench runs 3 us and averages the supply current over 2 to 3 us (design note "Power-down from a
  power-on").
- The noise post-processing grouped its per-device contributions by a quadratic search over about 4300 names, 1.8 s
  a noise plot and 64 plots a run. It is now linear and gives the same sums; the noise bench takes 36 s instead of
  157 s, and the model bench runs it beside the block runs.
- The build's parts run side by side, and so do the tests and the sign-off.

Tried and not kept, each on the gain or IIP3 deck at tt from the run at 445a83f:

- A largest time step of 40 ps in place of 20 ps: gain within 0.002 dB, 10% faster. With 100 ps the run was no
  faster, because the LO edges then set the step. trtol 20 changed neither the time points nor the figures.
- reltol 1e-3 for the IIP3 deck: about 2.5 times faster, but IIP3 read 0.16 dB lower than with 1e-4, against 0.14 dB of
  margin at slow. A 30 ps step with 1e-4 read within 0.03 dB and saved under 10%.
