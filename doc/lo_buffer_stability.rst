LO buffer stability
===================

The LO buffer has no feedback loop. Its risk is the one-port kind: an emitter follower driving a capacitive load
(here the coupling capacitors into the polyphase network) shows a negative real part at its base, which a base
network of too little loss could turn into an oscillation.

Figure
------

The figure is the least real part, from 0.1 to 6 GHz, of the impedance at the follower bases (nodes bp and bn of
lo_buffer) with the buffer awake and loaded by the whole analog part of mixer_iq. An AC current is injected at
both bases, in antiphase and then in phase, and the least real part of either mode is kept. It is read twice:
with each LO pin on 50 ohm, as from lo_source, and with the pins open, which is the least favourable passive
source because only the base bias resistor then loads the node.

The figures come from the schematic and were printed by benches/lo_buffer.sp, run as
``signoff sim /tmp/lo-run/lo.toml lo_buffer --corner CORNER --out /tmp/lo-run/buf-CORNER`` with the scratch
configuration described in the design note "LO buffer and quadrature network", section Results.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - base_re_min_ohm, pins on 50 ohm (ohm)
     - 49.2
     - 49.3
     - 49.1
   * - base_re_open_min_ohm, pins open (ohm)
     - 1253
     - 996
     - 1521

The real part stays positive at every corner in both cases, so the buffer is stable from any passive source.

Follower input alone
--------------------

A scratch run at tt with a 0 V probe in series with one follower base gave the impedance looking into the
follower itself: -2.5 kohm in series with -j32 kohm at 905 MHz and -1.05 kohm in series with -j4.0 kohm at 6 GHz.
As a parallel conductance this is -60 uS at 6 GHz, about a third of the 190 uS that the 5.3 kohm base bias
resistor adds, so the node stays lossy with no base stopper. A series stopper would not help, because the
negative part sits behind a reactance many times larger.
