CI time
=======

The specification aims CI at 30 minutes. The last clean-clone ``.ci/run`` (commit 445a83f, 8 cores, empty HOME)
took 2865 s: about 2 minutes for the build (the logic's flow is 70 s of it) and the tests, 1991 s for the benches
of signoff/mixer.toml, and 746 s for its three planted faults. A run at commit 7cc180b with the same figures
took 3058 s (2096 s and 833 s). signoff/mixer_core.toml runs beside it and takes
under a minute.

Where the time goes
-------------------

The figures are one-core times of single bench runs, from the sign-off logs of that run and of the runs named in
the design notes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - Core minutes
   * - offset
     - 30 samples at tt
     - 2.5
     - 75
   * - iip3
     - 3
     - 15
     - 45
   * - wake
     - 3
     - 13
     - 39
   * - model (the transistor gain deck beside the block runs)
     - 3
     - 12
     - 36
   * - gain
     - 3
     - 6.5
     - 20
   * - powerdown
     - 6 (each corner, and each at 85 C)
     - 1.8
     - 11
   * - the rest
     -
     -
     - about 10

That is about 236 core minutes, or 30 minutes on 8 cores with perfect packing, before the faults. signoff starts
the runs in the order of the specification's rows, so wake and model start last, and the faults run after the
benches. The DAC fault reruns the whole model bench at every corner, and its transistor gain deck alone takes
about 7 minutes.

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

Each remaining lever drops coverage that the specification asks for (samples, the 1 us two-tone window, the 3 us
wake-up with its gain, the transistor gain deck inside the model bench, or a fault). The CI time therefore stays
listed in signoff/pending with the figure above.
