Leakage of the calibration logic
================================

Simulated as synthesised standard cells at transistor level with pd high and the clock running, the calibration
logic drew 0.95 uA at ff, 85 C, 1.575 V, of which 0.84 uA was the synthesised core and 0.12 uA the clock gate and
interface cells (gate-level decks of the logic alone). A single sg13g2_dfrbpq_1 leaks 26 to 34 nA there, so no
reduction of the cell count could meet the power-down limit of 1 uA together with the analog blocks.

Fix
---

- The state machine no longer keeps the trim code asleep. Every wake-up runs the whole search anyway, so pd now
  resets the code to 16 together with the state.
- The synthesised core sits on a gated supply behind a header pMOS (w=80u, l=0.3u, 16 fingers), off while pd is
  high. It leaks 36 nA when off at ff, 85 C, and drops about 1 mV on average at 20 MHz.
- Each output is driven by an always-on sg13g2_nor2b_1 that holds it low while the core is asleep.
- The core's pd input falls 10 to 15 ns after pd (an RC of rppd and cap_cmim into a NAND2), so the core powers up
  in reset and is released once its supply is up.

The d_cosim wrapper carries the same always-on cells. The header exists only in the wrapper of the routed core,
because the d_cosim core has no supply pin. The powerdown bench runs the routed core at transistor level at every
corner at 85 C (note "Calibration logic through the OpenROAD flow").
