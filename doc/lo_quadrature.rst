LO buffer and quadrature network
================================

The I/Q macro drives both switching quads from one LO buffer (lo_buffer) and one passive quadrature network
(lo_quadrature). The buffer is a pair of emitter followers that take lo_p/lo_n through on-chip coupling capacitors.
Each follower closes a unity-gain Sallen-Key low-pass around itself, so the flat-topped LO reaches the network as a
near sine. The network is two RC polyphase stages of rppd and MIM, fed from the followers through a second pair of
coupling capacitors and biased from vb_quad through the network's own resistors, so the quad bases need no further
base network and the LO is not divided again after the polyphase.

The pins are not terminated. Each filter input is held at vcc by 5.3 kohm, so the pins see about 5 kohm in parallel
with the coupling capacitor and the full open-circuit swing of the source reaches the filter. A terminated input
would halve the swing, and the network's loss would then need a gain stage ahead of the followers.

Low-pass ahead of the network
-----------------------------

The 50 ohm source and RSP form the first arm of the filter and RTP the second. CFP returns the follower's own
emitter to the middle node, and CGP with the base capacitance closes the filter at the base. The source's 50 ohm is
part of the first arm, which is why RSP is 1.23 kohm rather than a round number. The filter puts the 3rd harmonic of
the LO at least 28 dB under the fundamental at the quad bases at every corner (table below), against 16 dB
without it.

The filter relies on the follower's gain being close to one. Its Q therefore depends on the base node staying at
high impedance, and any resistor at the base lowers the LO. The bias resistor RBP sits at the filter input for this
reason. The follower bases are reached through a 1 kohm stopper (RSTP) from the filter's base node bp, and RDP
(rhigh, about 59 kohm) damps bp itself. Both keep the real part at bp positive to 40 GHz with the pins open (see
the note "LO buffer stability").

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - CIP, CIN
     - MIM 48 x 48 um, 3.46 pF
     - input coupling, 51 ohm at 905 MHz, small against the filter
   * - RBP, RBN (buffer)
     - rppd 1 x 20 um, 5.3 kohm
     - filter input and base at vcc, awake and asleep
   * - RSP, RSN
     - rppd 1 x 4.5 um, 1.23 kohm
     - first arm of the low-pass, with the 50 ohm source
   * - RTP, RTN
     - rppd 1 x 6 um, 1.61 kohm
     - second arm of the low-pass, to the base
   * - CFP, CFN
     - MIM 14 x 14 um, 296 fF
     - feedback arm from the emitter, sets the peaking
   * - CGP, CGN
     - MIM 3.5 x 3.5 um, 19 fF
     - base to ground, sets the Q with the base capacitance
   * - RSTP, RSTN
     - rppd 1 x 3.6 um, 1.0 kohm
     - base stopper, holds the real part at bp above 0 from 10 to 40 GHz
   * - RDP, RDN
     - rhigh 0.5 x 20 um, 59 kohm
     - damping of the common mode near 5 GHz, rhigh for its small area
   * - QP1/QP2, QN1/QN2
     - two npn13G2 units a follower
     - 1.0 mA a follower at tt with the sinks below
   * - MSP, MSN
     - nMOS 96/1 um, 24 fingers
     - 24 tail units on ntail
   * - MFP, MFN
     - nMOS 24/0.3 um, 6 fingers
     - footer opened by pd, long to hold the leakage asleep
   * - CCP, CCN
     - MIM 60 x 60 um, 5.41 pF
     - network coupling, 33 ohm at 905 MHz
   * - RBP, RBN (network)
     - rppd 1 x 16 um, 4.2 kohm
     - vb_quad to the network inputs
   * - CDEC
     - MIM 40 x 40 um, 2.4 pF
     - decoupling of vb_quad, as in lo_input
   * - R10 to R13, C10 to C13
     - rppd 1 x 3.08 um (850 ohm), MIM 12.5 x 12.5 um (236 fF)
     - stage 1, pole at 794 MHz at tt
   * - R20 to R23, C20 to C23
     - rppd 1 x 4.72 um (1.27 kohm), MIM 9 x 9 um (123 fF)
     - stage 2, pole at 1.02 GHz at tt

Both network inputs of each polarity are tied (lo_bp feeds phases 0 and 1, lo_bn phases 2 and 3), so each stage
is an all-pass for each output and the amplitudes of I and Q stay equal at any RC. The error appears as a phase
error, which each stage scales by (1 - x)/(1 + x). The two poles are placed either side of 905 MHz so that the
product stays small over the RC spread of the kit (0.82 to 1.20 of typical for rppd x MIM from fast to slow). The
network runs at 0.85 of its first impedance, because the extracted quad bases load each line with about 170 fF
(wire load included) against the 105 fF of the schematic. Stage 2 is at 1.5 times the impedance of stage 1 to load
it less. I leads Q.

Results
-------

The figures of this section are those of the Sallen-Key version before the base stopper was added. The section
"Base stopper" gives the present buffer, and the I/Q rows of the CI run are in the datasheet.

The figures come from the extracted mixer core (capacitance only), with every other block from its schematic, the
whole analog part of mixer_iq as the load and the logic held in reset. They were printed by the testbench
benches/lo_quadrature.sp, run as ``signoff sim signoff/mixer_iq.toml lo_quadrature --corner CORNER --out
/tmp/lofix-lo-CORNER`` after ``make netlists``. The testbench fits each differential LO at 905 MHz and at its 3rd
harmonic over the last 18 periods of a 40 ns transient, and reads the last rising and falling zero crossings of I
and Q.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Target
   * - lo_least_peak_v (V)
     - 0.1746
     - 0.1458
     - 0.1932
     - at least 0.18
   * - lo_balance_db (dB)
     - -0.003
     - -0.003
     - -0.004
     - within 0.2
   * - lo_phase_error_deg (deg)
     - -0.43
     - 0.69
     - 0.43
     - within 2
   * - lo_h3_dbc (dBc)
     - -30.3
     - -33.2
     - -28.1
     -
   * - lo_crossing_error_deg (deg)
     - -1.16
     - 2.17
     - -3.15
     -
   * - supply_ma (mA)
     - 18.81
     - 16.42
     - 21.47
     -

The LO misses the 0.18 V of the iq_lo_amplitude row at tt and slow. The same row read 0.163 V at tt on the
extracted core before this change, so it was already missed there (see the design notes). The quads still give
8.4 dB of gain at tt and 9.1 dB at slow, but the row is open. More amplitude needs either less damping at the
follower bases, which the stability margin does not allow as the buffer stands, or more drive into a
lower-impedance network within the 1.3 mW left under 29.5 mW. The crossing error is printed for diagnosis and is
not a row. It does not track the IF phase error (fast has the largest crossing error and the smallest IF error).

The I/Q figures at the IF outputs come from the iq testbench on the same netlists, run as ``signoff sim
signoff/mixer_iq.toml iq --corner CORNER --samples 0 --out /tmp/lofix-iq`` and, for the two fixed-seed mismatch
samples at tt, ``signoff sim signoff/mixer_iq.toml iq --corner tt --samples 2 --out /tmp/lofix-mm``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - sample 1
     - sample 2
     - Limit
   * - gain_db (dB)
     - 8.42
     - 9.08
     - 7.38
     - 8.55
     - 8.40
     - at least 6
   * - gain_error_db (dB)
     - 0.092
     - 0.063
     - 0.064
     - 0.081
     - 0.096
     - at most 0.3
   * - phase_error_deg (deg)
     - 0.47
     - 2.37
     - 0.02
     - 0.56
     - 0.48
     - at most 3
   * - image_rejection_db (dB)
     - 43.5
     - 33.5
     - 48.7
     - 43.4
     - 43.2
     - at least 30
   * - power_mw (mW)
     - 28.15
     - 23.35
     - 33.74
     - 28.97
     - 28.16
     - at most 30 at tt

Phase error at the IF
---------------------

The first version of the buffer (plain followers, 18 sink units behind an 8 um footer) gave the LO fundamentals at
the quad bases within 0.004 dB and 0.56 degrees of quadrature at tt, but the iq testbench on the extracted core gave
5.77 degrees of phase error and 25.9 dB of image rejection. Scratch runs at tt (copies of the generated decks, the
quad-base waveforms written out and fitted in Python) traced it:

.. list-table::
   :header-rows: 1

   * - Run at tt, first version
     - phase_error_deg
     - image_rejection_db
   * - as built
     - 5.77
     - 25.9
   * - quad bases driven by ideal quadrature sines of the same amplitude, network removed
     - 0.11
     - 49.3
   * - LO source replaced by a pure sine of the same fundamental, buffer and network as built
     - 1.29
     - 38.9

The channels themselves are in quadrature, and most of the error comes from the harmonics of the flat-topped LO.
The source carries its 3rd harmonic at -11.8 dBc, and the followers passed it to the network at -14.3 dBc. Each
polyphase output is an all-pass, so the harmonic reached the quads at -16 dBc, but in the wrong sequence: Q's 3rd
harmonic sat 150 degrees from where a copy of I delayed by a quarter period would have it. I and Q therefore had
different shapes, and their zero crossings were 72 degrees apart while the fundamentals were 89.4 degrees apart. The
quads switch hard enough to follow the crossings in part, which gave the 5.77 degrees. The followers did not slew
at tt (fall 2.3 V/ns against the 1.0 V/ns of the fundamental), so more pull-down current alone would not have
fixed it.

The fix is the Sallen-Key low-pass around each follower, which costs no current. It brings the phase error at tt
to 0.47 degrees and the image rejection to 43.5 dB (table above).

At slow a second effect remains. Scratch runs at slow showed that the buffer, not the source harmonics, sets most of
what is left:

.. list-table::
   :header-rows: 1

   * - Run at slow, with the filter
     - phase_error_deg
   * - quad bases driven by ideal quadrature sines
     - 0.26
   * - network driven by ideal sines at lo_bp/lo_bn, buffer removed
     - 0.84
   * - pure sine at the pins, buffer and network as built
     - 2.96
   * - as built
     - 3.30
   * - as built, sinks doubled (48 units a side)
     - 2.12
   * - as built, sinks fed from an ideal copy of ntail
     - 3.32

These runs had 3.5 pF network coupling capacitors and no resistor at the bases. Doubling the sinks helps but
costs about 2 mA, and ntail is not the path. The version in the tables (5.4 pF coupling capacitors, RDP and RDN at
the bases) gives 2.37 degrees at slow, inside the 3 degree limit but above the 1.5 degrees aimed for. A likely
mechanism is base current of one quad at the IF that develops a voltage across the network's resistors and reaches
the other quad's bases, which a lower impedance at the drive nodes at 10 MHz would reduce. It has not been isolated.

Power
-----

The buffer draws 2.09 mA at tt (awake_current_ma of the lo_buffer testbench, below) and the network draws
nothing, against the 2.5 mA allowed. The iq testbench gives 28.15 mW for the whole macro at tt with the logic in
reset, against 27.13 mW before the change.

Power-down
----------

The follower bases stay at vcc through their bias resistors, and the footers open, so the emitters float up to
within a weak VBE of vcc instead of being pulled to ground. Figures from benches/lo_buffer.sp on the extracted core,
run as ``signoff sim signoff/mixer_iq.toml lo_buffer --corner CORNER --out /tmp/lofix-buf-CORNER``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Target
   * - pd_current_na, buffer asleep (nA)
     - 0.51
     - 0.021
     - 25.7
     - well under 100 at fast, 85 C
   * - vce_asleep_v, followers (V)
     - 0.43
     - 0.45
     - 0.41
     - at most 1.5
   * - vce_wake_v, followers (V)
     - 0.85
     - 0.90
     - 0.80
     - at most 1.5
   * - awake_current_ma, buffer (mA)
     - 2.09
     - 1.82
     - 2.36
     -

The current asleep is read from the operating point with pd high. After a supply ramp the emitters first sit
within a few tens of mV of vcc and only drift down to that operating point on the sink leakage, over
milliseconds, so a transient window reads the charging current of the network's coupling capacitors instead.

Base stopper
------------

After the lo_buffer testbench was extended to sweep to 40 GHz, the version with RDP at 21 kohm (rppd) read
-8.8 ohm at bp with the pins on 50 ohm and -9.9 ohm with them open at slow, both near 13 GHz. The same version gave
0.146 V at the quads at slow. We replaced the shunt damping by a 1 kohm stopper between bp and the follower bases
and moved RDP to rhigh at about 59 kohm. Scratch runs at slow (copies of the generated decks with the buffer edited
and ideal stoppers) gave:

.. list-table::
   :header-rows: 1

   * - Base network at slow
     - lo_least_peak_v (V)
     - least real part, 50 ohm / open (ohm)
   * - RDP 21 kohm rppd, no stopper
     - 0.146
     - -8.8 / -9.9
   * - no RDP, stopper 100 ohm
     - 0.187
     - -18.9 / -23.4 (common mode, 7 GHz)
   * - no RDP, stopper 500 ohm
     - 0.184
     - -3.5 / -12.2 (common mode, 5 GHz)
   * - RDP 38 kohm rppd, stopper 500 ohm
     - 0.141
     - 7.5 / 4.2
   * - RDP 37 kohm rhigh, stopper 500 ohm
     - 0.169
     - 8.4 / 2.8
   * - RDP 60 kohm rhigh, stopper 1 kohm
     - 0.172
     - 25.2 / 14.9
   * - RDP 120 kohm rhigh, stopper 1 kohm
     - 0.172
     - 20.2 / 9.4

The stopper alone clears the differential mode but leaves the common mode negative near 5 to 7 GHz, where the
shunt at bp is the effective damping. A long rppd shunt costs most of the LO through its own capacitance at bp, so
RDP is now rhigh of a few square microns.

The figures below come from the extracted mixer core (capacitance only), with every other block from its
schematic, run as ``signoff sim signoff/mixer_iq.toml lo_quadrature lo_buffer --corner CORNER`` and ``signoff sim
signoff/mixer_iq.toml iq --corner CORNER`` after ``make netlists``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Target
   * - lo_least_peak_v (V)
     - 0.2071
     - 0.1688
     - 0.2264
     - at least 0.18
   * - lo_phase_error_deg (deg)
     - -0.41
     - 0.71
     - 0.44
     - within 2
   * - base_re_min_ohm (ohm)
     - 29.6
     - 34.1
     - 29.3
     - above 0
   * - base_re_open_min_ohm (ohm)
     - 19.6
     - 23.3
     - 19.9
     - above 0
   * - pd_current_na (nA)
     - 0.51
     - 0.021
     - 25.7
     - well under 100 at fast, 85 C
   * - vce_wake_v (V)
     - 0.86
     - 0.90
     - 0.80
     - at most 1.5
   * - phase_error_deg, iq (deg)
     - 0.98
     - 2.66
     - 0.54
     - at most 3
   * - image_rejection_db, iq (dB)
     - 39.8
     - 32.6
     - 44.6
     - at least 30
   * - gain_error_db, iq (dB)
     - 0.097
     - 0.067
     - 0.061
     - at most 0.3
   * - power_mw, iq (mW)
     - 28.17
     - 23.36
     - 33.76
     - at most 29.6 at tt

The LO still misses 0.18 V at slow (0.169 V, against 0.146 V before), and the base margin is now positive over
the full 40 GHz sweep. Closing the rest at slow needs either a filter tuned higher, so that its peak stays near
905 MHz at the slow RC, or a lower-impedance network with more follower current.

Design notes and failures
-------------------------

- The LO at the quads was 0.203 V at tt on the schematic but 0.163 V on the extracted core, because the layout adds
  about 65 fF a line at the quad bases (about 170 fF a line in all). The earlier results of this note were from the
  schematic only, which hid the shortfall.
- With footers of 60 um a side the buffer leaked 86 nA at fast, 85 C, and 8 um footers degenerated the sinks to
  1.42 mA for the buffer. Footers of 24 um at 0.3 um leaked 190 nA at fast, because the longer device has the
  lower threshold. The footers are now 16 um at 0.13 um (25.7 nA), and the sinks have 24 units.
- A first filter with 250 ohm and 350 ohm arms and a 1.2 pF feedback capacitor gave only 0.112 V at the quads at
  tt. The feedback capacitor loaded the emitter, the follower's gain fell to 0.8, and the filter no longer peaked.
  Higher arms with smaller capacitors keep the emitter load light.
- Driving each sink's gate from the other emitter through 0.6 pF (a push-pull pull-down) raised the LO at slow but
  gave 7.6 degrees of phase error at slow, so it was removed.
- Moving the 5.3 kohm bias resistor to the base damped the filter and took the LO to 0.113 V at tt. With the bias
  at the filter input and no resistor at the base, the real part at the base went to -17 ohm with the pins open.
  RDP at 21 kohm is the compromise.
- The first draft of the network fed two of stage 1's capacitors from the wrong input and took stage 2's
  capacitors from the following phase, so the stages did not rotate the same way. An AC run of that draft on the
  quad load (scratch run) gave 82.4 degrees between I and Q at tt and 71.6 degrees at fast with equal amplitudes.
  Each capacitor of both stages now comes from the preceding phase.
