Comparator latch in power-down
==============================

The comparator keeps its decision between strobes in a NOR set-reset latch (held, held_n), whose output inverter
drives comp into the logic's input buffer. Asleep, strobe is low, so both set and reset inputs are low and the
latch keeps whatever state it has.

Failure
-------

The powerdown bench used to start from the operating-point solver with pd high. At slow, -20 C, 1.425 V both gmin
steppings failed and source stepping found the latch at its balance point, held and held_n both at 0.747 V. Its
gates, its output inverter and the logic's comp buffer then conducted from vcc to gnd, and the bench read
32.8 uA (rerun here before the fix, ``signoff sim signoff/mixer.toml powerdown --corner slow``). A transient
without device noise never leaves that point.

Fix
---

- The NOR that drives held has a third input, the inverse of comp_en. While comp_en is low (asleep, in reset and
  after ready) held is forced low, so held_n is high and comp rests low. comp_en rises at the start of WAKE, long
  before the first strobe, so the search is unchanged.
- The powerdown and wake benches now reach power-down from a supply ramp from 0 V with pd high, as at power-on,
  so no state asleep comes from the solver. The powerdown bench ramps in 0.2 us and the wake bench in 0.1 us
  (pd still falls at 0.2 us there).
- After the ramp, nodes that float asleep (emitters above an off tail, the core's coupling capacitors) settle
  through forward-biased junctions. At slow, -20 C this draws 0.69 uA averaged over 1 to 2 us, 0.22 uA over 2 to
  4 us, 0.09 uA over 4 to 6 us and 0.03 uA over 8 to 10 us (a 10 us run of the same deck). At fast, 85 C the
  current is 0.52 uA from 1 us on, because leakage settles those nodes at once. The bench therefore ran 5 us and
  averaged the current over the last microsecond. It now runs 3 us and averages over 2 to 3 us, because pd_current
  is judged at 85 C only, where that reads 0.117 uA at tt and 0.032 uA at slow against 0.116 and 0.023 uA over 4
  to 5 us. The largest collector-emitter voltage comes at the end of the ramp in both lengths.

Results
-------

Schematic, powerdown bench (``signoff sim signoff/mixer.toml powerdown --corner CORNER``, which also runs each
corner at 85 C for the pd_current row). The latch reads held = 0 V and held_n = vcc asleep at slow, -20 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_ua at its own temperature
     - idd_ua at 85 C
     - vce_max_v at its own temperature
     - vce_max_v at 85 C
   * - tt (27 C)
     - 0.024
     - 0.117
     - 0.74
     - 0.64
   * - slow (-20 C)
     - 0.101
     - 0.025
     - 0.84
     - 0.67
   * - fast (85 C)
     - 0.518
     - 0.518
     - 0.62
     - 0.62

Before the fix the same bench read 32.8 uA at slow, -20 C, and 0.119, 0.0178 and 0.529 uA at 85 C. The collector-
emitter voltages asleep are higher than the 0.43 V of the solver's state, because after a ramp a floating emitter
sits lower below its base than the leakage balance would put it. The limit is 1.5 V.
