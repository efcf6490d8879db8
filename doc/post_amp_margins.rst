Post-amplifier noise and linearity
==================================

The signed-off macro met every row of the specification with the core extracted, but with thin margins: IIP3
-1.86 dBm at slow and -2.05 dBm at ff transistors with wcs passives, -20 C and 1.575 V, and a noise figure of
13.54 dB at tt and 14.28 dB at fast. Both margins were lost mostly in the post-amplifier. We resized it and added
two rows of the project's own to signoff/mixer.toml: ``iip3_margin`` (IIP3 at least -1 dBm at every corner) and
``nf_dsb_corners`` (the noise estimate at most 14 dB at every corner). The aims were 13.0 dB at tt and -1 dBm at
slow and at the cold crossing above.

Changes
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
     - Reason
   * - SF7/SF8 (follower input switches)
     - pMOS 4u/0.13u
     - 40u/0.13u, 8 fingers
     - They sit in series with the follower bases inside the CF3/CF4 loop, so their channel noise reached the IF
       pins nearly one to one (2.8 of 22.6 noise shares at tt)
   * - CF1..CF4
     - 4.0 pF (51.6 um square)
     - 6.0 pF (63.2 um square)
     - The pair's base shot noise and the base-bias noise leave through them and fall as 1/CF^2
   * - RB7/RB8
     - 60 kohm
     - 40 kohm
     - Keeps (rpi || RB)(CF1 + CF3), the base settling after fast_settle falls, near its old 0.25 us against the
       16 clocks of SETTLE
   * - M5 (pair tail)
     - 20 units, 1.0 mA at tt
     - 27 units, 1.4 mA at tt
     - Output IP3 grows with the collector drop, which is the only lever left within the IF common mode's
       headroom

CF1/CF3 stays at 1, so the closed-loop gain and the loop's shape are unchanged apart from the larger A0. Rc stays at
498 ohm, so the trim DAC's steps at the IF pins are unchanged.

Noise
-----

The noise bench now holds the quad at the LO crest that lo_input delivers between the bases (0.176 V at tt) instead
of 0.59 V, which by itself moves the estimate from 13.54 to 13.59 dB at tt. Figures are from ``signoff sim
signoff/mixer.toml noise --corner CORNER`` on the extracted core, the other blocks as schematics, at commit
6a425b7 (attempt 1), after the pair tail change, and in the clean-clone CI run at bdbf922 with SB widened for the
calibration (design note "Calibration with the resized post-amplifier").

.. list-table::
   :header-rows: 1

   * - Circuit
     - tt
     - slow
     - fast
   * - signed-off macro, quad held at the crest
     - 13.59 dB
     - not run
     - 14.28 dB (held at 0.59 V)
   * - switches, CF and RB changed, pair tail 24 units
     - 12.94 dB
     - 12.42 dB
     - 13.80 dB
   * - pair tail 27 units
     - 12.95 dB
     - 12.42 dB
     - 13.80 dB
   * - final, SB widened as well (CI run at bdbf922)
     - 12.92 dB
     - 12.40 dB
     - 13.74 dB

The post-amplifier's own share at tt fell from 4.53 to 2.01 and the base-bias and base shot shares from 1.39 to
0.94. The quad (4.91) and the folding from 3 and 5 LO (3.48) are now the largest terms.

A quad device's own noise is present only while it conducts. The held run counts the on devices' noise in full,
and the frozen-phase term (share_quad_switching) counts the quad again at every LO level, including the levels
where it is fully switched. The double count is therefore at most the frozen-phase term: without it the estimate
reads 12.70 dB at tt and 13.49 dB at fast, so the printed figures are high by at most 0.25 and 0.31 dB on this
account. A transient with seeded noise sources would settle it and has not been run.

Linearity
---------

At slow the core alone gives about -0.42 dBm and the macro gave -1.86 dBm, so the post-amplifier's IM3 was about
0.4 of the total in power. Its output IP3 is 2 I_EE Rc' sqrt(1 + T). With Rc fixed by the trim range and the IF
common mode, more tail current raises both the drop and the loop gain T.

We first looked at the post-amplifier alone, driven at the quad collectors with two current tones at 10 and 12 MHz
in the macro held in reset. Its input intercept at slow peaked sharply near 23 units (7.8 V) and fell to 2.6 V at 26
units, while at tt and fast it rose steadily with the current. Without the trim DAC's current at the IF pins the
peak moved to a higher tail current, so the peak marks a collector level at which two IM3 terms of opposite sign
cancel. The whole macro did not follow that peak: its IM3 adds the core's and the post-amplifier's terms with their
own phases, so the attempts below were judged by the IIP3 bench itself.

IIP3 attempts
-------------

Each figure is the IIP3 bench's two-tone run (two -25 dBm tones, 1 us window from 0.3 us) with the listed pair tail,
the switch, CF and RB changes already in, extracted core, from a copy of the bench outside the project. The cold
crossing is ff transistors, hbt bcs, wcs passives, -20 C, 1.575 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pair tail
     - tt
     - slow
     - fast
     - cold crossing
   * - signed-off macro
     - 20 units
     - -0.49 dBm
     - -1.86 dBm
     - 1.19 dBm
     - -2.05 dBm
   * - 1
     - 24 units
     - 0.07 dBm
     - -0.98 dBm
     - 1.71 dBm
     - -1.55 dBm
   * - 2
     - 23 units, the post-amplifier's own optimum at slow
     - -0.05 dBm
     - -1.20 dBm
     - 1.62 dBm
     - -1.61 dBm
   * - 3
     - 25, 26, 27 and 28 units at slow; 26 and 27 at the cold crossing
     - 0.49 dBm (27)
     - -0.76, -0.56, -0.40, -0.30 dBm
     - 1.99 dBm (27)
     - -1.42, -1.32 dBm

We kept 27 units. Each further unit gains about 0.1 dB at slow for 0.07 mW, but brings the collectors about 3 mV
nearer to the bases. At slow the collectors sit at 1.06 V, 0.235 V under the bases, and the follower outputs at
0.20 V, where the follower tails have little headroom left, so we stopped there. The row ``iip3_margin`` is met at tt, slow and fast.
The cold crossing stays at -1.32 dBm against the -1 dBm aim after the three attempts above, and is listed in
signoff/pending. The specification's -2 dBm is met there with the core extracted, which it was not before.

The clean-clone CI run at bdbf922 (extracted core, other blocks schematic) gives IIP3 0.48, -0.40 and 2.02 dBm at
tt, slow and fast, gain 9.08, 9.84 and 7.99 dB, power 12.77 mW at tt, post-amplifier loop phase margin 58.0, 56.1
and 61.1 deg, and high-pass corner 0.124, 0.112 and 0.138 MHz. Eight mismatch samples at slow read -0.73 to
+0.15 dBm (record "IIP3 at slow over mismatch").

The tail change also shortened the IIP3 bench. The logic is now tied to its reset state through the kit's tie
cells instead of running in d_cosim, and the run stops at 1.3 us, reading from 0.3 us with the drift fitted out. On
the same runs the 0.3 us and 0.5 us windows agree within 0.04 dB. One run takes 6 to 7.5 minutes instead of 16.
