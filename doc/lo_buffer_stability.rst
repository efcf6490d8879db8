LO buffer stability
===================

The LO buffer has no loop for the loop benches to break. The only feedback is local, through the capacitor that
closes each follower's low-pass. Its risk is the one-port kind: an emitter follower driving a capacitive load (here
the coupling capacitors into the polyphase network and the feedback capacitor of its own low-pass) shows a negative
real part at its base, which a base network of too little loss could turn into an oscillation.

Figure
------

The figure is the least real part, from 0.1 to 6 GHz, of the impedance at the follower bases (nodes bp and bn of
lo_buffer) with the buffer awake and loaded by the whole analog part of mixer_iq. An AC current is injected at
both bases, in antiphase and then in phase, and the least real part of either mode is kept. It is read twice:
with each LO pin on 50 ohm, as from lo_source, and with the pins open, which is the least favourable passive
source because the filter's input arm then ends in the bias resistor alone.

The figures come from the extracted mixer core (capacitance only) with every other block from its schematic, and
were printed by benches/lo_buffer.sp, run as ``signoff sim signoff/mixer_iq.toml lo_buffer --corner CORNER --out
/tmp/lofix-buf-CORNER`` after ``make netlists``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - base_re_min_ohm, pins on 50 ohm (ohm)
     - 21.1
     - 13.1
     - 36.4
   * - base_re_open_min_ohm, pins open (ohm)
     - 13.2
     - 7.3
     - 24.4

The real part stays positive at every corner in both cases, so the buffer is stable from any passive source. The
margin is smaller than with plain followers (1253 ohm with the pins open at tt), because the Sallen-Key low-pass
around each follower needs a base node of high impedance. With no resistor at the base the real part with the pins
open was -17 ohm at tt (scratch run), and RDP and RDN (21 kohm from vcc) bring it back above zero. Any lower value
takes LO amplitude, which is already short at slow.

The table above is from the 6 GHz sweep. Swept to 40 GHz, the same version read -8.8 ohm (pins on 50 ohm) and
-9.9 ohm (open) at slow near 13 GHz. The bases are now reached through 1 kohm stoppers (RSTP, RSTN) from bp and
bn, where the testbench probes, and RDP and RDN are rhigh at about 59 kohm. With the 40 GHz sweep this gives
29.6 / 19.6 ohm at tt and 34.1 / 23.3 ohm at slow (pins on 50 ohm / open). The stopper damps the differential mode
above 10 GHz, and RDP is still needed for the common mode near 5 GHz (see the note "LO buffer and quadrature
network", section Base stopper).

Follower input alone
--------------------

A scratch run at tt with a 0 V probe in series with one follower base of the plain followers gave the impedance
looking into the follower itself: -2.5 kohm in series with -j32 kohm at 905 MHz and -1.05 kohm in series with
-j4.0 kohm at 6 GHz. As a parallel conductance this is -60 uS at 6 GHz. The 21 kohm of RDP adds 48 uS, and the
filter's arms and CGP add the rest of the loss that keeps the node positive.
