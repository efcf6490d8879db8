IIP3 at the slow corner
=======================

The first cut of the core missed the IIP3 limit of the specification (-2 dBm) at slow, where the gain is highest. The figures
below come from schematic runs of the whole signal path (bias cell, core, IF filter, post-amplifier) at slow with
two -25 dBm tones, the DAC, comparator and logic held in their reset state. IM3 is given at the quad collectors
(core) and at the IF pins, relative to each tone.

Cause
-----

The capacitively degenerated pair is not the limit. On its own, with ideal tails and resistive loads, it gives
-66 dBc at these tones. The distortion comes from the quad's emitters: the signal current that reaches X and Y was
about two thirds of the quad's bias current, so the quad's emitter resistance swings over the cycle and the share of
current lost into R1/R2 and C_X moves with it. For a fixed core gain the modulation depth is set by the gain over the
DC drop on R3/R4, so it can only be lowered by more drop or less gain. The post-amplifier adds about as much again.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Gain at slow
     - IM3 core / IF
     - IIP3 at slow
   * - 0
     - first cut: quad 0.5 mA per side into 511 ohm, R1 176 ohm, post-amplifier 0.8 mA
     - 11.7 dB
     - -44.5 / -41.3 dBc
     - -3.7 dBm
   * - 1
     - R1 down to 150 ohm, to keep the pair out of saturation
     - 10.6 dB
     - -42.6 / -39.4 dBc
     - -4.6 dBm
   * - 2
     - quad 1.0 mA per side into 400 ohm (0.4 V, possible once a capacitive divider halves the LO at the quad
       bases), C_EE 1.73 pF, post-amplifier 1 mA into 500 ohm
     - 11.8 dB
     - -47.8 / -42.9 dBc
     - -2.9 dBm
   * - 3
     - as 2, with CF3 = CF1 (x = 1) for more loop gain in the post-amplifier, and the bench at reltol 1e-4
     - 10.6 dB
     - -44.9 dBc at the IF pins
     - -1.84 dBm (met, signoff run of .ci/run)
   * - 4
     - as 3, with R3/R4 of rsil (403 ohm, 3100 ppm/K), so the gain falls cold; iip3 testbench copy that also
       saves the quad collectors, run with ``signoff sim`` at slow
     - 9.6 dB (drift fitted out)
     - -47.7 / -45.2 dBc
     - -1.69 dBm

Attempt 3 met the limit at slow by 0.16 dB only, with 6.9 dB of gain at fast, under the 7.5 dB that the
architecture keeps for extraction. Attempt 4 comes from the work on the gain window (see Gain window, Attempts),
which also found that at 1 mA per side the quad's current is no longer the main lever: the IM3 arises at X/Y.
