LO buffer and quadrature network
================================

The I/Q macro drives both switching quads from one LO buffer (lo_buffer) and one passive quadrature network
(lo_quadrature). The buffer is a pair of emitter followers that take lo_p/lo_n through on-chip coupling capacitors.
The network is two RC polyphase stages of rppd and MIM, fed from the followers through a second pair of coupling
capacitors and biased from vb_quad through the network's own resistors, so the quad bases need no further base
network and the LO is not divided again after the polyphase.

The pins are not terminated. Each follower base is held at vcc by 5.3 kohm, so the pins see about 5 kohm in
parallel with the coupling capacitor and the full open-circuit swing of the source reaches the followers. A
terminated input would halve the swing, and the network's loss would then need a gain stage ahead of the
followers.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - CIP, CIN
     - MIM 30 x 30 um, 1.35 pF
     - input coupling, 130 ohm at 905 MHz against the base bias
   * - RBP, RBN (buffer)
     - rppd 1 x 20 um, 5.3 kohm
     - base at vcc, awake and asleep
   * - QP1/QP2, QN1/QN2
     - two npn13G2 units a follower
     - 0.7 mA a follower at tt with the footers below
   * - MSP, MSN
     - nMOS 72/1 um, 18 fingers
     - 18 tail units on ntail, above the 0.56 mA peak that the network draws
   * - MFP, MFN
     - nMOS 8/0.13 um, 2 fingers
     - footer opened by pd, narrow to hold the leakage asleep
   * - CCP, CCN
     - MIM 40 x 40 um, 2.4 pF
     - network coupling, 73 ohm at 905 MHz
   * - RBP, RBN (network)
     - rppd 1 x 8 um, 2.1 kohm
     - vb_quad to the network inputs, driven from the followers so it costs no LO
   * - CDEC
     - MIM 40 x 40 um, 2.4 pF
     - decoupling of vb_quad, as in lo_input
   * - R10 to R13, C10 to C13
     - rppd 1 x 3.62 um (1.0 kohm), MIM 11.5 x 11.5 um (200 fF)
     - stage 1, pole at 796 MHz at tt
   * - R20 to R23, C20 to C23
     - rppd 1 x 5.55 um (1.5 kohm), MIM 8.3 x 8.3 um (104 fF)
     - stage 2, pole at 1.02 GHz at tt

Both network inputs of each polarity are tied (lo_bp feeds phases 0 and 1, lo_bn phases 2 and 3), so each stage
is an all-pass for each output and the amplitudes of I and Q stay equal at any RC. The error appears as a phase
error, which each stage scales by (1 - x)/(1 + x). The two poles are placed either side of 905 MHz so that the
product stays small over the RC spread of the kit (0.82 to 1.20 of typical for rppd x MIM from fast to slow). The
quad bases add about 105 fF a line, wire load included, which only scales the wanted output because every phase
carries the same load. Stage 2 is at 1.5 times the impedance of stage 1 to load it less. I leads Q.

Results
-------

The figures come from the schematic (build/netlist from `make netlists`) with the whole analog part of mixer_iq as
the load and the logic held in reset. They were printed by the testbench benches/lo_quadrature.sp, run as
``signoff sim /tmp/lo-run/lo.toml lo_quadrature --corner CORNER --out /tmp/lo-run/CORNER`` with a scratch
configuration that includes signoff/mixer_iq.limits.toml, lists lo_buffer and lo_quadrature with the cells of
signoff/mixer.toml, and declares the bench with ``deck = "benches/lo_quadrature.sp"``. spice/cal_logic_iq.sp and
spice/cal_logic_iq_routed.sp were one-line stand-ins for those runs. The testbench fits each differential LO at
905 MHz over the last 18 periods of a 40 ns transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Target
   * - lo_i_peak_v (V)
     - 0.2031
     - 0.1949
     - 0.2082
     - at least 0.18
   * - lo_q_peak_v (V)
     - 0.2032
     - 0.1950
     - 0.2083
     - at least 0.18
   * - lo_balance_db (dB)
     - -0.004
     - -0.004
     - -0.005
     - within 0.2
   * - lo_phase_error_deg (deg)
     - -0.62
     - 0.30
     - 0.46
     - within 2
   * - supply_ma (mA)
     - 18.19
     - 15.91
     - 20.74
     -

The fundamental of the open-circuit LO is 0.49 V peak between the pins (lo_source's flat-topped 0.4 Vpp a pin),
so the buffer and network together lose 7.7 dB at tt, 8.0 dB at slow and 7.4 dB at fast. Of this, the network
accounts for about 5.7 dB and the followers and coupling capacitors for the rest.

Power
-----

The buffer draws 1.42 mA at tt (awake_current_ma of the lo_buffer testbench, below) and the network draws
nothing, against the 2.5 mA allowed. The whole analog part draws 18.19 mA at tt, 27.3 mW at 1.5 V, with the
logic's share still to be added when cal_logic_iq lands.

Power-down
----------

The follower bases stay at vcc through their bias resistors, and the footers open, so the emitters float up to
within a weak VBE of vcc instead of being pulled to ground. Figures from benches/lo_buffer.sp, run as
``signoff sim /tmp/lo-run/lo.toml lo_buffer --corner CORNER --out /tmp/lo-run/buf-CORNER`` (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Target
   * - pd_current_na, buffer asleep (nA)
     - 0.31
     - 0.018
     - 13.7
     - well under 100 at fast, 85 C
   * - vce_asleep_v, followers (V)
     - 0.41
     - 0.44
     - 0.39
     - at most 1.5
   * - vce_wake_v, followers (V)
     - 0.84
     - 0.88
     - 0.78
     - at most 1.5
   * - awake_current_ma, buffer (mA)
     - 1.42
     - 1.23
     - 1.59
     -

The current asleep is read from the operating point with pd high. After a supply ramp the emitters first sit
within a few tens of mV of vcc and only drift down to that operating point on the sink leakage, over
milliseconds, so a transient window reads the charging current of the network's coupling capacitors instead.

Design notes and failures
-------------------------

- With footers of 60 um a side, near the project's usual 3 um a tail unit, the buffer leaked 86 nA at fast, 85 C
  (operating point of a scratch run). The footers were narrowed to 8 um, which gives 13.7 nA. The
  footer now drops enough to degenerate the sink, so the buffer draws 1.42 mA at tt instead of the 1.8 mA that the
  18 units would give, and the LO at the quads fell by about 5% (0.214 V to 0.203 V at tt). The LO still holds
  0.18 V at slow with 8% to spare. A wider footer with a longer sink, or a sink unit of its own on the bias line,
  would restore the mirror ratio.
- The first draft of the network fed two of stage 1's capacitors from the wrong input and took stage 2's
  capacitors from the following phase, so the stages did not rotate the same way. An AC run of that draft on the
  quad load (scratch run) gave 82.4 degrees between I and Q at tt and 71.6 degrees at fast with equal amplitudes.
  Each capacitor of both stages now comes from the preceding phase.
