Tail ratios and finger width
============================

The first core tails were drawn as w=160u with 16 fingers (10 um each) against a reference unit of one 4 um finger.
At the same gate voltage a 10 um finger of this kit carries 2.9 units and an 8 um finger 2.24, not 2.5 and 2, so
the pair tails ran at 2.37 mA instead of 2.0 mA and every collector load dropped 18% more than planned (tt,
operating point of the core with the bias cell). Every tail is now built from 4 um fingers, one finger a unit, and
the pair tails give 2.03 mA. The unit also carries about 10% more at 0.9 V on its drain than at 0.45 V, which the
budgets of the blocks take into account.
