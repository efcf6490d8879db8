Gain window
===========

The core gain follows R3 times C_EE, and the IIP3 at the corners with the highest gain sits close to the
specification's -2 dBm. A drawn core loses some gain to its wiring, so we want at least 7.5 dB on the schematic at
the low end and at least -1 dBm IIP3 at the high end, with the power at typical kept under 14 mW. The window is
judged at four corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - Supply, temperature
     - Aim
   * - fast
     - ff, hbt bcs
     - bcs
     - 1.575 V, 85 C
     - gain at least 7.5 dB
   * - slow_devices_fast_passives
     - ss, hbt wcs
     - bcs
     - 1.425 V, 85 C
     - gain at least 7.5 dB
   * - slow
     - ss, hbt wcs
     - wcs
     - 1.425 V, -20 C
     - IIP3 at least -1 dBm
   * - fast_devices_slow_passives
     - ff, hbt bcs
     - wcs
     - 1.575 V, -20 C
     - IIP3 at least -1 dBm

The two crossings are defined with the other crossings of the specification's ranges under records/.

Where the spread comes from
---------------------------

We ran a shortened copy of the gain testbench at tt with one corner setting moved at a time. The copy stops the
transient at 0.45 us, saves the quad collectors, the quad bases, X/Y and the pair collectors as well, and reads the
gain over 0.25 to 0.45 us after a cubic drift has been fitted out of the IF together with the tones (the same fit
that the iip3 testbench uses). The copy and its corner list were working files outside the repository. They were
run as ``signoff sim CONFIG gshort --corner CORNER``, with CONFIG including signoff/mixer.toml and adding one corner
for each setting. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Setting moved from tt
     - Gain (dB)
     - Change (dB)
     - Core, RF pins to quad collectors (dB)
     - Post-amplifier (dB)
   * - none (tt)
     - 8.77
     -
     - 10.67
     - -1.90
   * - res bcs / wcs
     - 7.93 / 9.49
     - -0.84 / +0.72
     - 9.83 / 11.39
     - -1.90 / -1.90
   * - cap bcs / wcs
     - 7.95 / 9.47
     - -0.82 / +0.69
     - 9.86 / 11.36
     - -1.90 / -1.89
   * - hbt bcs / wcs
     - 9.02 / 8.51
     - +0.24 / -0.26
     - 10.85 / 10.47
     - -1.84 / -1.96
   * - MOS ff / ss
     - 8.82 / 8.73
     - +0.04 / -0.05
     - 10.70 / 10.63
     - -1.89 / -1.91
   * - -20 C / 85 C
     - 9.37 / 7.99
     - +0.59 / -0.78
     - 11.03 / 10.17
     - -1.66 / -2.18
   * - 1.425 V / 1.575 V
     - 8.74 / 8.81
     - -0.03 / +0.04
     - 10.64 / 10.69
     - -1.90 / -1.88
   * - fast / slow
     - 6.68 / 10.45
     -
     - 8.78 / 12.19
     - -2.10 / -1.74

The changes add up to within 0.1 dB of the fast and slow figures. Between fast and slow, R3 against C_EE gives
3.1 dB, temperature 1.4 dB (0.9 dB in the core, where the quad's 1/gm at X grows hot, and 0.5 dB in the
post-amplifier, whose A0 falls as 1/VT), the npn corner 0.5 dB, and supply and MOS corner under 0.1 dB each. The
LO at the quad bases reads 228 to 231 mV peak differential at every one of these corners, so the LO drive plays no
part. Summed the same way, the two crossings span 6.0 to 11.05 dB, since each takes the temperature and npn
corner that the passives do not.

Note that the gain testbench reads about 0.15 dB high. The IF carries a differential drift of 61 mV at the start of
the run that decays with a time constant near 0.9 us (the post-amplifier's high-pass settling from its operating
point), and it leaks into the 10 MHz bin of the 1 us window. At tt the testbench prints 8.93 dB for this circuit,
while the same waveform with the drift fitted out gives 8.78 dB. Every "gain" figure of the shortened runs below
has the drift removed, and the testbench figures are listed apart.

IM3 at each node
----------------

The shortened copy of the iip3 testbench (identical to it apart from the saved nodes) also reads the IM3 tones at
913 and 919 MHz against the RF tones at the pair bases, the pair collectors and X/Y, and the IF IM3 at the quad
collectors (core) and at the IF pins. At slow, with the first circuit: core IIP3 -0.42 dBm and IF IIP3 -1.84 dBm,
so the post-amplifier costs about 1.4 dB. With R3 of attempt 3 at fast_devices_slow_passives the bases carry
-93.5 dBc, the pair collectors -46.1 dBc and X/Y -43.0 dBc, against -48.1 dBc at the quad collectors. The
distortion therefore arises at X/Y, where the quad's emitter impedance moves with the signal and the share of
current lost into C_X and back through C1 into R1 moves with it. The input is clean.

Attempts
--------

Every row is from the schematic. Gain is from the shortened gain copy with the drift removed, IIP3 from the
shortened iip3 copy (the testbench's post at the IF pins), power from the gain copy at tt. The crossings are
slow_devices_fast_passives (sdfp) and fast_devices_slow_passives (fdsp).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Gain fast / sdfp (dB)
     - Gain slow / fdsp (dB)
     - IIP3 slow / fdsp (dBm)
     - Power tt (mW)
   * - 0
     - first circuit (quad 1 mA per side into 401 ohm rppd)
     - 6.68 / 6.0 (sum of the table above)
     - 10.45 / 11.05 (sum)
     - -1.84 / -2.04
     - 12.29
   * - 1
     - quad tails 28 units (1.4 mA per side), 0.46 mA of the quad current from pMOS bleed sources at the quad
       collectors (mirrored from ntail), R3 unchanged
     - not run / 5.77 (tt 8.68)
     - not run
     - -1.77 / -1.92
     - 13.55
   * - 2
     - as 1, with R3 as 221 ohm rppd in series with 223 ohm rsil (444 ohm, about 1600 ppm/K)
     - 7.90 / 7.17 (tt 9.51)
     - 10.71 / 11.32
     - not run
     - 13.55
   * - 3
     - first circuit with R3/R4 all rsil (403 ohm, 3100 ppm/K): +1.44 dB at 85 C and -1.37 dB at -20 C against
       the core's own -0.78 and +0.59 dB
     - 7.65 / 6.97 (tt 8.83)
     - 9.60 / 10.28
     - -1.69 / -1.82
     - 12.29

Attempt 1 bought 1 dB of core IM3 and 0.1 dB of IIP3 for 1.3 mW, and it lost gain at sdfp, because the larger tails
load X with more drain capacitance and run with only 0.35 V on their drains there. The quad's current is no longer
the lever that it was at 0.5 mA (see IIP3 at the slow corner, Cause). Attempt 2 shows that a larger R3 lifts both ends
alike. Attempt 3 is kept: it needs no current and no new port, it narrows the spread over the four corners from
5.0 dB to 3.3 dB, and it moves IIP3 at the two cold corners up by 0.15 and 0.2 dB, because the post-amplifier sees
less signal there. R3 drops 0.47 V at 85 C instead of 0.4 V, and at sdfp the quad collectors sit 0.10 V under the
quad bases at rest (0.979 V against 1.080 V).

Still missed, on the schematic:

- gain at slow_devices_fast_passives, 6.97 dB against the 7.5 dB aim (the specification's limit of 6 dB is met);
- IIP3 at slow and at fast_devices_slow_passives, -1.69 and -1.82 dBm against the -1 dBm aim (the specification's
  -2 dBm is met at both).

Lifting the whole window by 0.55 dB with R3 alone (as attempt 2 did) would meet the gain aim at sdfp, and would
bring IIP3 at fdsp back to about -2 dBm. The next levers are at X/Y and in the post-amplifier: a smaller C_X or a
larger R1 (less current lost beside the quad, at a cost in folding noise or pair headroom), and more loop gain in the
post-amplifier, which costs 1.6 to 2.3 dB of gain and about 1.4 dB of IIP3.

Testbenches with attempt 3
--------------------------

The testbenches of signoff/mixer.toml were run one at a time with ``signoff sim signoff/mixer.toml BENCH --corner
CORNER -j 1`` (the crossings with the crossings configuration under records/ in place of signoff/mixer.toml), on
the schematic core with its estimated wire loads and the post-amplifier of that time (before its calibration rework). The
gain figures carry the drift described above.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - tt
     - slow
     - fast
     - sdfp
     - fdsp
   * - gain
     - gain_db
     - 8.99
     - 9.72
     - 7.85
     - 7.10
     - 10.39
   * - gain
     - power_mw
     - 12.29
     - 10.23
     - 14.72
     - 12.66
     - 12.03
   * - iip3
     - iip3_dbm
     - -0.31
     - -1.69
     - 1.45
     - 1.73
     - -1.82
   * - rf_port
     - re_min_ohm
     - 23.1
     -
     -
     -
     -
   * - if_chain
     - hp_corner_mhz (pa_gain_db)
     - 0.162 (-1.98)
     -
     -
     -
     -
   * - noise
     - nf_dsb_db (share of R3/R4)
     - 13.05 (1.15)
     -
     -
     -
     -
   * - stability
     - pm_deg (post-amplifier, bias)
     - 57.7 (57.7, 70.4)
     -
     -
     -
     -
   * - startup
     - settle_us
     - 0.314
     -
     -
     -
     -

The powerdown testbench of that version stopped on a vector of the bias cell (xbias.sense, which is a port of the
cell there), so vce_powerdown was not read from it. The wake testbench (vce_wake) was not run. Each gain run took 330 to 460 s and
each iip3 run 680 to 1050 s on one core.

With the drawn core
-------------------

The same R3/R4 were also run in a copy of the repository that simulates the extracted mixer core and holds the
reworked post-amplifier, with the same commands (gain and IIP3 testbench figures, drift included in the gain):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - sdfp
     - fdsp
   * - gain_db
     - 8.88
     - not run
     - 7.79
     - 7.00
     - not run
   * - power_mw
     - 12.29
     -
     - 14.72
     - 12.66
     -
   * - iip3_dbm
     - not run
     - -1.86
     - not run
     - not run
     - -2.05

IIP3 at fdsp is under the specification's -2 dBm there by 0.05 dB. That version was not run without the rsil
loads, so the share of the drawn core and of the post-amplifier rework in the 0.17 to 0.23 dB lost against the
table above is not known. The powerdown testbench stopped there on the same vector.

Testbench time
--------------

Neither deck was shortened. The gain needs no more than a 200 ns window once the drift is fitted out, but the
post-processing of the gain testbench fits no drift, so a shorter window would read up to 0.4 dB off (0.25 to
0.45 us gave 8.45 to 9.10 dB at tt for a true 8.78 dB). The IIP3 row is defined over a 1 us window, and its 0.5 us
lead-in could only be cut together with the window start in signoff/mixer.toml.

The gain testbench has since taken the drift fit (``--baseline 3``, a cubic fitted with the IF tone, as in the IIP3
testbench) and reads 0.3 to 0.5 us of a 0.5 us run. On the waveform of the 1.5 us run at tt the fit gives 8.748 dB
over 0.5 to 1.5 us and 8.737 dB over 0.3 to 0.5 us, against 8.885 dB without it, so the gain row now prints the
drift-free figure (see the note on CI time).
