I/Q macro
=========

A low-IF receiver rejects its image (895 MHz for a 915 MHz signal and a 905 MHz LO) with an I/Q pair. The macro
mixer_iq puts two channels on one pair of RF pins, drives both quads from one LO buffer and a polyphase network,
and calibrates both IF offsets at every wake-up in the same clocks. The single macro mixer keeps its own sign-off.

::

  rf_p/rf_n -> rf_input -+-> channel I: mixer_core, core_tail, if_filter, post_amp, trim_dac, comparator -> ifi_p/ifi_n
                         +-> channel Q: the same ----------------------------------------------------> ifq_p/ifq_n
  lo_p/lo_n -> lo_buffer -> lo_quadrature (two polyphase stages) -> I and Q LO at each quad's bases
  bias (pd) -> both channels and the LO buffer
  cal_fsm_iq (both searches side by side) -> trim_i, trim_q, half, fast_settle, cal_en, comp_en, strobe, ready

The top level is hand-written SPICE (spice/mixer_iq.sp). Each channel is the single macro's signal path from the
pair's bases to its IF pins, so every leaf, its layout and its sizes are shared with mixer. The core in every
bench is the extracted drawn core, as in the single macro.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vcc, gnd, pd, clk, rst_n, ready
     -
     - as in the single macro
   * - rf_p, rf_n
     - in
     - RF input, one termination near 50 ohm a pin for both pairs
   * - lo_p, lo_n
     - in
     - LO input, 905 MHz, AC-coupled and not terminated (about 5 kohm a pin). The benches drive 0.4 Vpp open
       circuit a pin from 50 ohm with flat tops and 110 ps edges, as for the single macro
   * - ifi_p, ifi_n, ifq_p, ifq_n
     - out
     - I and Q IF, each loaded with 10 kohm and 1 pF in the benches

LO path
-------

The LO pins are AC-coupled to two emitter followers and are not terminated, so the full open-circuit swing of the
source reaches the followers. Each follower carries a second-order low-pass around it, because the polyphase
network turns the LO's third harmonic the wrong way for quadrature and the quads switch on zero crossings, not on
the fundamental. The followers feed the polyphase network through coupling capacitors. The network
has two rppd and MIM stages with their poles either side of 905 MHz, so the I/Q phase error of the RC spread is
scaled twice by (1 - x)/(1 + x). Both inputs of each polarity are tied, so each output sees an all-pass and the
I and Q amplitudes stay equal at any RC. The quad bases take their DC from vb_quad through the network's own
resistors, so no base network divides the LO again after the polyphase. The design notes "LO buffer and
quadrature network" and "LO buffer stability" give the sizes and the figures.

Calibration logic
-----------------

cal_fsm_iq instantiates the single macro's cal_fsm for channel I and the shared controls, and searches the Q code
on the same strobes with a second 5-bit register. The wake-up time is that of one channel. The logic sits behind
a pMOS header switched by pd, with clamped outputs, because every wake-up reruns both searches and no state needs
to survive power-down. The design note "I/Q calibration logic" gives its ports and flow results.

Rows
----

The rows are the project's own (signoff/mixer_iq.toml, corners tt, slow and fast of the locked corner file). The
single macro's iip3 row covers each channel's linearity in CI; the two-channel IIP3 is a record outside CI.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners
     - Bench
   * - iq_gain
     - least of the I and Q gains
     - at least 6 dB
     - all
     - iq
   * - iq_gain_error
     - I/Q amplitude ratio at the IF
     - at most 0.3 dB
     - all, and 2 fixed-seed mismatch samples at tt
     - iq
   * - iq_phase_error
     - I/Q phase at the IF less 90 degrees
     - at most 3 degrees
     - as above
     - iq
   * - iq_image_rejection
     - from the gain and phase errors
     - at least 30 dB
     - as above
     - iq
   * - iq_quadrature_sense
     - Q leads I at the IF for the 915 MHz tone
     - +1
     - all
     - iq
   * - iq_power
     - supply power once calibrated, the logic clocking
     - at most 30 mW
     - tt
     - iq_wake
   * - iq_lo_amplitude, iq_lo_balance, iq_lo_phase
     - LO fundamental at each quad's bases, both quads loading
     - at least 0.18 V peak, within 0.2 dB, within 2 degrees
     - all
     - lo_quadrature
   * - iq_nf
     - DSB noise figure of each channel
     - at most 14 dB
     - tt
     - iq_noise
   * - iq_rf_port
     - least real part, 0.1 to 6 GHz
     - at least 0 ohm
     - all
     - iq_rf_port
   * - iq_wake, iq_function
     - both channels calibrated and within 1 dB of final gain, and that gain
     - at most 3 us, at least 6 dB
     - all
     - iq_wake
   * - iq_offset
     - each channel after calibration
     - at most 10 mV
     - 3 mismatch samples at tt
     - iq_offset
   * - iq_pd_current
     - supply current asleep at 85 C
     - at most 1 uA
     - all
     - iq_powerdown
   * - iq_vce_powerdown, iq_vce_wake
     - largest collector-emitter voltage of any npn
     - at most 1.5 V
     - all
     - iq_powerdown, iq_wake
   * - iq_stability
     - phase margin of both post-amplifier loops and the bias loop
     - at least 45 degrees
     - all
     - iq_stability
   * - iq_lo_buffer_passive
     - least real part at the follower bases, 0.1 to 40 GHz, pins on 50 ohm and open
     - at least 0 ohm
     - all
     - lo_buffer
   * - iq_startup
     - bias cell with both channels and the LO buffer as its load
     - at most 1 us
     - all
     - iq_startup
   * - iq_model_irr
     - model's image rejection against the transistors'
     - within 3 dB
     - tt
     - iq_model
   * - iq_logic_bench, iq_logic_reset, iq_flow_violations, iq_slack_slow, iq_slack_fast
     - as the single macro's logic rows
     -
     - once
     - iq_logic, iq_flow

The LO buffer has no feedback loop, so its stability is judged by the real part at the follower bases, which an
emitter follower driving the capacitive network input can turn negative. The bias loop is opened in a second
bias cell carrying the loads of both channels.

Power
-----

.. list-table::
   :header-rows: 1

   * - Part at tt, 1.5 V
     - mA
   * - two channels with their tails, post-amplifiers and trim DACs, shared bias
     - 16.7
   * - LO buffer, network passive
     - 2.1
   * - total, logic tied to reset
     - 18.8 (28.15 mW)

The total is the iq bench's power at tt on the extracted core, with the logic tied to its reset state. The row
iq_power reads the wake bench after ready, where the logic clocks.
