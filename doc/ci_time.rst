CI time
=======

The specification aims CI at 30 minutes. The clean-clone ``.ci/run`` at commit a162613 (8 cores, empty HOME) took
1552 s: 81 s for the build, then 1215 s for the benches of signoff/mixer.toml and 253 s for its three planted
faults, with the tests and signoff/mixer_core.toml running beside them. Every row and fault gave the same verdict as
in the 2865 s run at commit 445a83f. A second clean-clone run at commit e222df9, which changes documentation and
signoff/pending only, gave the same figures in 1625 s.

Where the time goes
-------------------

Each ngspice run of the whole macro solves about 2250 equations, and loading the HBT and MOS models takes 80% of
its time. Wherever the 905 MHz LO runs, the time step follows the LO edges (14 ps on the edges, 43 ps on the flat
tops), so those runs cost about 4 minutes a microsecond on a loaded machine. signoff starts the runs in the order
of the specification's rows, on 8 slots, and each fault gets 2 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run (a162613)
     - Seconds a run (445a83f)
   * - iip3 (1.5 us, reltol 1e-4)
     - 3
     - 940 to 990
     - 980 to 1050
   * - wake (2.7 us)
     - 3
     - 670 to 760
     - 870 to 940
   * - offset
     - 30 samples at tt
     - about 60
     - about 140
   * - model
     - 3
     - 140 to 180
     - 510 to 560
   * - gain
     - 3
     - 140 to 170
     - 460 to 530
   * - powerdown
     - 6
     - 55 to 70
     - 100 to 155
   * - noise
     - 1
     - 36
     - 157

The wake bench starts once the offset samples have been handed out, at 446 s, and ends last, at 1214 s. The DAC
fault reruns the model bench at three corners on its 2 cores, 250 s.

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
