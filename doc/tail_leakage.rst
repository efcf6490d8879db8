Tail leakage in power-down
==========================

With ntail at gnd, the nMOS tails of the core and the post-amplifier still conduct their subthreshold current, and
the npn above them, whose bases sit at vcc, supply it. A tail unit (w=4u, l=1u) leaks 52 nA at ff, 85 C with 1 V
on its drain, 17 nA at tt and 5 nA at ss, both at 85 C (single-device operating points). The core and the
post-amplifier hold about 150 units, so the macro would have drawn about 8 uA asleep at fast against the 1 uA limit.
Long channels leak more per micron than minimum-length ones in this kit (13 nA/um at l=1u, 2 nA/um at l=0.13u).

Fix
---

Each tail now sits on a minimum-length footer (3 um of width per tail unit, gate high while awake). Asleep, the
footer and the tail form a stack and the tail's source rises to about 0.11 V, which cuts the leakage of a unit from
52 nA to 1.8 nA at ff, 85 C. Awake, the footer drops 12 mV at the unit current. The bias cell's reference unit has
the same footer, so the mirror ratios are kept. The DAC and the comparator already open their tails with series
switches.

The powerdown bench (pd high, clk running, logic as routed standard cells) covers this at every corner at
85 C.
